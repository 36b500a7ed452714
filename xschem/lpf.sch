v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {zero resistor, 14.3 kohm} -450 -700 0 0 0.3 0.3 {}
T {3.57 kohm each} -380 -530 0 0 0.2 0.2 {}
T {c1, 20 units of 1.65 pf, 28.57 um square} 200 -680 0 0 0.3 0.3 {}
T {no c2 of its own: the pump, v2i and wires put 0.23 to 0.30 pf on vctrl} -600 -500 0 0 0.2 0.2 {}
T {force switches, vmid sits at vdd while off} 1280 -700 0 0 0.3 0.3 {}
T {lvt 8/0.15: charges c1 without the 13 kohm} 1280 -480 0 0 0.2 0.2 {}
T {lvt 8/0.15: on at the slow cold corner,} 1560 -670 0 0 0.2 0.2 {}
T {reverse vgs while off} 1560 -650 0 0 0.2 0.2 {}
T {vmid divider, 150 ua while forced} 1800 -760 0 0 0.3 0.3 {}
T {with r6 sets vmid/vdd to 0.472} 1940 -580 0 0 0.2 0.2 {}
T {3 kohm thevenin with r5} 1940 -460 0 0 0.2 0.2 {}
T {8/0.15: small against the divider} 1940 -340 0 0 0.2 0.2 {}
T {estimated wire loads, 2 ff per 10 um of metal} 200 -170 0 0 0.3 0.3 {}
N -640 -600 -430 -600 {lab=vctrl}
N -370 -600 -280 -600 {}
N -220 -600 -130 -600 {}
N -70 -600 20 -600 {}
N 80 -600 1360 -600 {lab=vc1}
N 1360 -600 1360 -590 {lab=vc1}
N -400 -580 -400 -560 {lab=vss}
N -250 -580 -250 -560 {lab=vss}
N -100 -580 -100 -560 {lab=vss}
N 50 -580 50 -560 {lab=vss}
N -430 -560 50 -560 {lab=vss}
N 150 -600 150 -400 {lab=vc1}
N 150 -400 1100 -400 {lab=vc1}
N 200 -530 200 -600 {lab=vc1}
N 300 -530 300 -600 {lab=vc1}
N 400 -530 400 -600 {lab=vc1}
N 500 -530 500 -600 {lab=vc1}
N 600 -530 600 -600 {lab=vc1}
N 700 -530 700 -600 {lab=vc1}
N 800 -530 800 -600 {lab=vc1}
N 900 -530 900 -600 {lab=vc1}
N 1000 -530 1000 -600 {lab=vc1}
N 1100 -530 1100 -600 {lab=vc1}
N 200 -470 200 -440 {lab=vss}
N 300 -470 300 -440 {lab=vss}
N 400 -470 400 -440 {lab=vss}
N 500 -470 500 -440 {lab=vss}
N 600 -470 600 -440 {lab=vss}
N 700 -470 700 -440 {lab=vss}
N 800 -470 800 -440 {lab=vss}
N 900 -470 900 -440 {lab=vss}
N 1000 -470 1000 -440 {lab=vss}
N 1100 -470 1100 -440 {lab=vss}
N 200 -440 1100 -440 {lab=vss}
N 200 -330 200 -400 {lab=vc1}
N 300 -330 300 -400 {lab=vc1}
N 400 -330 400 -400 {lab=vc1}
N 500 -330 500 -400 {lab=vc1}
N 600 -330 600 -400 {lab=vc1}
N 700 -330 700 -400 {lab=vc1}
N 800 -330 800 -400 {lab=vc1}
N 900 -330 900 -400 {lab=vc1}
N 1000 -330 1000 -400 {lab=vc1}
N 1100 -330 1100 -400 {lab=vc1}
N 200 -270 200 -240 {lab=vss}
N 300 -270 300 -240 {lab=vss}
N 400 -270 400 -240 {lab=vss}
N 500 -270 500 -240 {lab=vss}
N 600 -270 600 -240 {lab=vss}
N 700 -270 700 -240 {lab=vss}
N 800 -270 800 -240 {lab=vss}
N 900 -270 900 -240 {lab=vss}
N 1000 -270 1000 -240 {lab=vss}
N 1100 -270 1100 -240 {lab=vss}
N 200 -240 1100 -240 {lab=vss}
N 1320 -560 1290 -560 {lab=force}
N 1360 -560 1390 -560 {lab=vss}
N 1620 -590 1620 -610 {lab=vctrl}
N 1580 -560 1550 -560 {lab=force}
N 1620 -560 1650 -560 {lab=vss}
N 1360 -530 1360 -500 {lab=vmid}
N 1620 -530 1620 -500 {lab=vmid}
N 1360 -500 1860 -500 {lab=vmid}
N 1860 -590 1860 -610 {lab=vdd}
N 1860 -530 1860 -500 {lab=vmid}
N 1840 -560 1810 -560 {lab=vss}
N 1860 -500 1860 -470 {lab=vmid}
N 1860 -410 1860 -380 {}
N 1840 -440 1810 -440 {lab=vss}
N 1820 -350 1790 -350 {lab=force}
N 1860 -320 1860 -300 {lab=vss}
N 1860 -350 1890 -350 {lab=vss}
N 200 -70 200 -90 {lab=vctrl}
N 320 -70 320 -90 {lab=vc1}
N 440 -70 440 -90 {lab=vmid}
N 560 -70 560 -90 {lab=force}
N 200 -10 200 20 {lab=vss}
N 320 -10 320 20 {lab=vss}
N 440 -10 440 20 {lab=vss}
N 560 -10 560 20 {lab=vss}
N 170 20 560 20 {lab=vss}
C {iopin.sym} -640 -600 0 1 {name=p1 lab=vctrl}
C {ipin.sym} -640 -760 0 0 {name=p2 lab=force}
C {iopin.sym} -640 -840 0 1 {name=p3 lab=vdd}
C {iopin.sym} -640 -800 0 1 {name=p4 lab=vss}
C {sky130_fd_pr/res_high_po.sym} -400 -600 3 0 {name=R1 W=1.41 L=14.31 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} -250 -600 3 0 {name=R2 W=1.41 L=14.31 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} -100 -600 3 0 {name=R3 W=1.41 L=14.31 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 50 -600 3 0 {name=R4 W=1.41 L=14.31 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -430 -560 0 0 {name=l1 lab=vss}
C {lab_wire.sym} 120 -600 0 0 {name=l3 lab=vc1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 -500 0 0 {name=C1 model=cap_mim_m3_1 W=28.57 L=28.57 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 -500 0 0 {name=C2 model=cap_mim_m3_1 W=28.57 L=28.57 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 -500 0 0 {name=C3 model=cap_mim_m3_1 W=28.57 L=28.57 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 -500 0 0 {name=C4 model=cap_mim_m3_1 W=28.57 L=28.57 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 -500 0 0 {name=C5 model=cap_mim_m3_1 W=28.57 L=28.57 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 -500 0 0 {name=C6 model=cap_mim_m3_1 W=28.57 L=28.57 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 -500 0 0 {name=C7 model=cap_mim_m3_1 W=28.57 L=28.57 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 -500 0 0 {name=C8 model=cap_mim_m3_1 W=28.57 L=28.57 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 -500 0 0 {name=C9 model=cap_mim_m3_1 W=28.57 L=28.57 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 -500 0 0 {name=C10 model=cap_mim_m3_1 W=28.57 L=28.57 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 -300 0 0 {name=C11 model=cap_mim_m3_1 W=28.57 L=28.57 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 -300 0 0 {name=C12 model=cap_mim_m3_1 W=28.57 L=28.57 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 -300 0 0 {name=C13 model=cap_mim_m3_1 W=28.57 L=28.57 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 -300 0 0 {name=C14 model=cap_mim_m3_1 W=28.57 L=28.57 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 -300 0 0 {name=C15 model=cap_mim_m3_1 W=28.57 L=28.57 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 -300 0 0 {name=C16 model=cap_mim_m3_1 W=28.57 L=28.57 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 -300 0 0 {name=C17 model=cap_mim_m3_1 W=28.57 L=28.57 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 -300 0 0 {name=C18 model=cap_mim_m3_1 W=28.57 L=28.57 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 -300 0 0 {name=C19 model=cap_mim_m3_1 W=28.57 L=28.57 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 -300 0 0 {name=C20 model=cap_mim_m3_1 W=28.57 L=28.57 MF=1 spiceprefix=X}
C {lab_pin.sym} 1100 -440 0 1 {name=l4 lab=vss}
C {lab_pin.sym} 1100 -240 0 1 {name=l5 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1340 -560 0 0 {name=MN4 L=0.15 W=8 nf=1 mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" as="'int((nf+2)/2)*W/nf*0.29'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1290 -560 0 0 {name=l6 lab=force}
C {lab_pin.sym} 1390 -560 0 1 {name=l7 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 -560 0 0 {name=MN3 L=0.15 W=8 nf=1 mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" as="'int((nf+2)/2)*W/nf*0.29'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 -610 0 0 {name=l8 lab=vctrl}
C {lab_pin.sym} 1550 -560 0 0 {name=l9 lab=force}
C {lab_pin.sym} 1650 -560 0 1 {name=l10 lab=vss}
C {lab_wire.sym} 1500 -500 0 0 {name=l11 lab=vmid}
C {sky130_fd_pr/res_high_po.sym} 1860 -560 0 0 {name=R5 W=0.69 L=12.3 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1860 -610 0 0 {name=l12 lab=vdd}
C {lab_pin.sym} 1810 -560 0 0 {name=l13 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1860 -440 0 0 {name=R6 W=0.69 L=10.67 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1810 -440 0 0 {name=l14 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1840 -350 0 0 {name=MN1 L=0.15 W=8 nf=1 mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" as="'int((nf+2)/2)*W/nf*0.29'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1790 -350 0 0 {name=l15 lab=force}
C {lab_pin.sym} 1860 -300 0 0 {name=l16 lab=vss}
C {lab_pin.sym} 1890 -350 0 1 {name=l17 lab=vss}
C {capa.sym} 200 -40 0 0 {name=CW1 m=1 value=10f}
C {capa.sym} 320 -40 0 0 {name=CW2 m=1 value=40f}
C {capa.sym} 440 -40 0 0 {name=CW3 m=1 value=6f}
C {capa.sym} 560 -40 0 0 {name=CW4 m=1 value=4f}
C {lab_pin.sym} 200 -90 0 0 {name=l18 lab=vctrl}
C {lab_pin.sym} 320 -90 0 0 {name=l19 lab=vc1}
C {lab_pin.sym} 440 -90 0 0 {name=l20 lab=vmid}
C {lab_pin.sym} 560 -90 0 0 {name=l21 lab=force}
C {lab_pin.sym} 170 20 0 0 {name=l22 lab=vss}
