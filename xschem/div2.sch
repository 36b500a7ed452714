v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {input latch} -100 -520 0 0 0.3 0.3 {}
T {precharge stage} 650 -520 0 0 0.3 0.3 {}
T {output latch} 1250 -520 0 0 0.3 0.3 {}
T {output drivers} 1850 -520 0 0 0.3 0.3 {}
T {estimated wire loads, 2 fF per 10 um of metal1} -60 30 0 0 0.3 0.3 {}
T {w 1.5: cuts the pull-up in reset, so M5 never fights it} 30 -378 0 0 0.2 0.2 {}
T {w 1.5: three in series} 30 -298 0 0 0.2 0.2 {}
T {w 1: clock load kept small} 30 -218 0 0 0.2 0.2 {}
T {w 0.5: one device alone} 30 -118 0 0 0.2 0.2 {}
T {w 0.5: holds first low in reset} 290 -118 0 0 0.2 0.2 {}
T {w 0.8: precharge within half a cycle} 730 -298 0 0 0.2 0.2 {}
T {w 1: fast evaluate, two in series} 730 -198 0 0 0.2 0.2 {}
T {w 1: fast evaluate, two in series} 730 -118 0 0 0.2 0.2 {}
T {w 1.2: drives state, feedback and M13, M14} 1330 -298 0 0 0.2 0.2 {}
T {w 0.8: two in series} 1330 -198 0 0 0.2 0.2 {}
T {w 0.8: two in series} 1330 -118 0 0 0.2 0.2 {}
T {w 0.42: holds state low with the clock stopped} 1430 -80 0 0 0.2 0.2 {}
T {w 1.68: the only load on state} 1930 -308 0 0 0.2 0.2 {}
T {w 0.84: p/n 2} 1930 -188 0 0 0.2 0.2 {}
T {w 3: 30 fF of div678 clock and wire} 2230 -308 0 0 0.2 0.2 {}
T {w 1.5: p/n 2} 2230 -188 0 0 0.2 0.2 {}
T {w 0.84: drives M19, M20 only} 2230 -48 0 0 0.2 0.2 {}
T {w 0.42: minimum} 2230 72 0 0 0.2 0.2 {}
T {w 3: as M15} 2530 -48 0 0 0.2 0.2 {}
T {w 1.5: as M16} 2530 72 0 0 0.2 0.2 {}
T {q_b has a branch of its own, so that its load never slows q} 2200 250 0 0 0.2 0.2 {}
N 20 -430 20 -450 {lab=vdd}
N 20 -370 20 -350 {}
N 20 -290 20 -270 {}
N 20 -210 20 -170 {lab=first}
N 20 -110 20 -90 {lab=vss}
N 20 -400 40 -400 {lab=vdd}
N 20 -320 40 -320 {lab=vdd}
N 20 -240 40 -240 {lab=vdd}
N 20 -140 40 -140 {lab=vss}
N -20 -400 -50 -400 {lab=rst}
N -20 -240 -50 -240 {lab=clk}
N 20 -190 640 -190 {lab=first}
N 280 -190 280 -170 {lab=first}
N 280 -110 280 -90 {lab=vss}
N 280 -140 300 -140 {lab=vss}
N 240 -140 210 -140 {lab=rst}
N 640 -190 640 -220 {lab=first}
N 640 -220 680 -220 {lab=first}
N 720 -350 720 -370 {lab=vdd}
N 720 -320 740 -320 {lab=vdd}
N 680 -320 650 -320 {lab=clk}
N 720 -290 720 -250 {lab=second}
N 720 -270 1280 -270 {lab=second}
N 720 -220 740 -220 {lab=vss}
N 720 -190 720 -170 {}
N 720 -140 740 -140 {lab=vss}
N 680 -140 650 -140 {lab=clk}
N 720 -110 720 -90 {lab=vss}
N 1280 -320 1280 -220 {lab=second}
N 1320 -350 1320 -370 {lab=vdd}
N 1320 -320 1340 -320 {lab=vdd}
N 1320 -290 1320 -250 {lab=state}
N 1320 -270 1880 -270 {lab=state}
N 1320 -220 1340 -220 {lab=vss}
N 1320 -190 1320 -170 {}
N 1320 -140 1340 -140 {lab=vss}
N 1280 -140 1250 -140 {lab=clk}
N 1320 -110 1320 -90 {lab=vss}
N 1580 -170 1580 -270 {lab=state}
N 1540 -140 1510 -140 {lab=rst}
N 1580 -110 1580 -90 {lab=vss}
N 1580 -140 1600 -140 {lab=vss}
N 1700 -270 1700 -40 {lab=state}
N 1700 -40 -120 -40 {lab=state}
N -120 -40 -120 -320 {lab=state}
N -120 -320 -20 -320 {lab=state}
N -120 -140 -20 -140 {lab=state}
N 1880 -330 1880 -210 {lab=state}
N 1920 -300 1920 -240 {lab=state_b}
N 1920 -360 1920 -380 {lab=vdd}
N 1920 -180 1920 -160 {lab=vss}
N 1920 -330 1940 -330 {lab=vdd}
N 1920 -210 1940 -210 {lab=vss}
N 1920 -270 2180 -270 {lab=state_b}
N 2180 -330 2180 -210 {lab=state_b}
N 2220 -300 2220 -240 {lab=q}
N 2220 -360 2220 -380 {lab=vdd}
N 2220 -180 2220 -160 {lab=vss}
N 2220 -330 2240 -330 {lab=vdd}
N 2220 -210 2240 -210 {lab=vss}
N 2220 -270 2800 -270 {lab=q}
N 2100 -270 2100 -10 {lab=state_b}
N 2100 -10 2180 -10 {lab=state_b}
N 2180 -70 2180 50 {lab=state_b}
N 2220 -40 2220 20 {lab=copy}
N 2220 -100 2220 -120 {lab=vdd}
N 2220 80 2220 100 {lab=vss}
N 2220 -70 2240 -70 {lab=vdd}
N 2220 50 2240 50 {lab=vss}
N 2220 -10 2480 -10 {lab=copy}
N 2480 -70 2480 50 {lab=copy}
N 2520 -40 2520 20 {lab=q_b}
N 2520 -100 2520 -120 {lab=vdd}
N 2520 80 2520 100 {lab=vss}
N 2520 -70 2540 -70 {lab=vdd}
N 2520 50 2540 50 {lab=vss}
N 2520 -10 2800 -10 {lab=q_b}
N 0 90 0 70 {lab=clk}
N 120 90 120 70 {lab=first}
N 240 90 240 70 {lab=second}
N 360 90 360 70 {lab=state}
N 480 90 480 70 {lab=state_b}
N 600 90 600 70 {lab=copy}
N 720 90 720 70 {lab=q}
N 840 90 840 70 {lab=q_b}
N 0 150 0 180 {lab=vss}
N 120 150 120 180 {lab=vss}
N 240 150 240 180 {lab=vss}
N 360 150 360 180 {lab=vss}
N 480 150 480 180 {lab=vss}
N 600 150 600 180 {lab=vss}
N 720 150 720 180 {lab=vss}
N 840 150 840 180 {lab=vss}
N -30 180 840 180 {lab=vss}
C {ipin.sym} -400 -480 0 0 {name=p1 lab=clk}
C {ipin.sym} -400 -440 0 0 {name=p2 lab=rst}
C {opin.sym} 2800 -270 0 0 {name=p3 lab=q}
C {opin.sym} 2800 -10 0 0 {name=p4 lab=q_b}
C {iopin.sym} -400 -400 0 1 {name=p5 lab=vdd}
C {iopin.sym} -400 -360 0 1 {name=p6 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 -400 0 0 {name=M1 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" as="'int((nf+2)/2)*W/nf*0.29'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 0 -320 0 0 {name=M2 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" as="'int((nf+2)/2)*W/nf*0.29'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 0 -240 0 0 {name=M3 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" as="'int((nf+2)/2)*W/nf*0.29'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 -140 0 0 {name=M4 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" as="'int((nf+2)/2)*W/nf*0.29'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -450 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 20 -90 0 0 {name=l2 lab=vss}
C {lab_pin.sym} 40 -400 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 40 -320 0 1 {name=l4 lab=vdd}
C {lab_pin.sym} 40 -240 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 40 -140 0 1 {name=l6 lab=vss}
C {lab_pin.sym} -50 -400 0 0 {name=l7 lab=rst}
C {lab_pin.sym} -50 -240 0 0 {name=l8 lab=clk}
C {lab_wire.sym} 400 -190 0 0 {name=l9 lab=first}
C {sky130_fd_pr/nfet_01v8.sym} 260 -140 0 0 {name=M5 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" as="'int((nf+2)/2)*W/nf*0.29'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 -90 0 0 {name=l10 lab=vss}
C {lab_pin.sym} 300 -140 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 210 -140 0 0 {name=l12 lab=rst}
C {sky130_fd_pr/pfet_01v8.sym} 700 -320 0 0 {name=M6 L=0.15 W=0.8 nf=1 mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" as="'int((nf+2)/2)*W/nf*0.29'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 700 -220 0 0 {name=M7 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" as="'int((nf+2)/2)*W/nf*0.29'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 700 -140 0 0 {name=M8 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" as="'int((nf+2)/2)*W/nf*0.29'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -370 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 740 -320 0 1 {name=l14 lab=vdd}
C {lab_pin.sym} 650 -320 0 0 {name=l15 lab=clk}
C {lab_pin.sym} 740 -220 0 1 {name=l16 lab=vss}
C {lab_pin.sym} 740 -140 0 1 {name=l17 lab=vss}
C {lab_pin.sym} 650 -140 0 0 {name=l18 lab=clk}
C {lab_pin.sym} 720 -90 0 0 {name=l19 lab=vss}
C {lab_wire.sym} 1000 -270 0 0 {name=l20 lab=second}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -320 0 0 {name=M9 L=0.15 W=1.2 nf=1 mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" as="'int((nf+2)/2)*W/nf*0.29'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -220 0 0 {name=M10 L=0.15 W=0.8 nf=1 mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" as="'int((nf+2)/2)*W/nf*0.29'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -140 0 0 {name=M11 L=0.15 W=0.8 nf=1 mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" as="'int((nf+2)/2)*W/nf*0.29'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 -370 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} 1340 -320 0 1 {name=l22 lab=vdd}
C {lab_pin.sym} 1340 -220 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 1340 -140 0 1 {name=l24 lab=vss}
C {lab_pin.sym} 1250 -140 0 0 {name=l25 lab=clk}
C {lab_pin.sym} 1320 -90 0 0 {name=l26 lab=vss}
C {lab_wire.sym} 1450 -270 0 0 {name=l27 lab=state}
C {sky130_fd_pr/nfet_01v8.sym} 1560 -140 0 0 {name=M12 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" as="'int((nf+2)/2)*W/nf*0.29'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1510 -140 0 0 {name=l28 lab=rst}
C {lab_pin.sym} 1580 -90 0 0 {name=l29 lab=vss}
C {lab_pin.sym} 1600 -140 0 1 {name=l30 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1900 -330 0 0 {name=M13 L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" as="'int((nf+2)/2)*W/nf*0.29'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1900 -210 0 0 {name=M14 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" as="'int((nf+2)/2)*W/nf*0.29'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 -380 0 0 {name=l31 lab=vdd}
C {lab_pin.sym} 1920 -160 0 0 {name=l32 lab=vss}
C {lab_pin.sym} 1940 -330 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 1940 -210 0 1 {name=l34 lab=vss}
C {lab_wire.sym} 2050 -270 0 0 {name=l35 lab=state_b}
C {sky130_fd_pr/pfet_01v8.sym} 2200 -330 0 0 {name=M15 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" as="'int((nf+2)/2)*W/nf*0.29'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2200 -210 0 0 {name=M16 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" as="'int((nf+2)/2)*W/nf*0.29'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 -380 0 0 {name=l36 lab=vdd}
C {lab_pin.sym} 2220 -160 0 0 {name=l37 lab=vss}
C {lab_pin.sym} 2240 -330 0 1 {name=l38 lab=vdd}
C {lab_pin.sym} 2240 -210 0 1 {name=l39 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2200 -70 0 0 {name=M17 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" as="'int((nf+2)/2)*W/nf*0.29'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2200 50 0 0 {name=M18 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" as="'int((nf+2)/2)*W/nf*0.29'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 -120 0 0 {name=l40 lab=vdd}
C {lab_pin.sym} 2220 100 0 0 {name=l41 lab=vss}
C {lab_pin.sym} 2240 -70 0 1 {name=l42 lab=vdd}
C {lab_pin.sym} 2240 50 0 1 {name=l43 lab=vss}
C {lab_wire.sym} 2350 -10 0 0 {name=l44 lab=copy}
C {sky130_fd_pr/pfet_01v8.sym} 2500 -70 0 0 {name=M19 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" as="'int((nf+2)/2)*W/nf*0.29'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2500 50 0 0 {name=M20 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" as="'int((nf+2)/2)*W/nf*0.29'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 -120 0 0 {name=l45 lab=vdd}
C {lab_pin.sym} 2520 100 0 0 {name=l46 lab=vss}
C {lab_pin.sym} 2540 -70 0 1 {name=l47 lab=vdd}
C {lab_pin.sym} 2540 50 0 1 {name=l48 lab=vss}
C {capa.sym} 0 120 0 0 {name=C1 m=1 value=2f}
C {capa.sym} 120 120 0 0 {name=C2 m=1 value=0.6f}
C {capa.sym} 240 120 0 0 {name=C3 m=1 value=0.6f}
C {capa.sym} 360 120 0 0 {name=C4 m=1 value=0.8f}
C {capa.sym} 480 120 0 0 {name=C5 m=1 value=0.8f}
C {capa.sym} 600 120 0 0 {name=C6 m=1 value=0.4f}
C {capa.sym} 720 120 0 0 {name=C7 m=1 value=1f}
C {capa.sym} 840 120 0 0 {name=C8 m=1 value=1f}
C {lab_pin.sym} 0 70 0 0 {name=l49 lab=clk}
C {lab_pin.sym} 120 70 0 0 {name=l50 lab=first}
C {lab_pin.sym} 240 70 0 0 {name=l51 lab=second}
C {lab_pin.sym} 360 70 0 0 {name=l52 lab=state}
C {lab_pin.sym} 480 70 0 0 {name=l53 lab=state_b}
C {lab_pin.sym} 600 70 0 0 {name=l54 lab=copy}
C {lab_pin.sym} 720 70 0 0 {name=l55 lab=q}
C {lab_pin.sym} 840 70 0 0 {name=l56 lab=q_b}
C {lab_pin.sym} -30 180 0 0 {name=l57 lab=vss}
