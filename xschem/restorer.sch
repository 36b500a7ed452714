v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {tap restorer} -400 -560 0 0 0.4 0.4 {}
T {3 um square coupling cap, several times the inverter gate} -320 -370 0 0 0.2 0.2 {}
T {about 50 kohm, a linear bias path keeps the half-wave symmetry of the tap} 30 -150 0 0 0.2 0.2 {}
T {replica of the first inverter sets bias at its switching point} 160 5 0 0 0.2 0.2 {}
T {small first stage, its crossover current flows all cycle} 120 -490 0 0 0.2 0.2 {}
T {p to n ratios of the last two stages trimmed for 50% duty into 20 fF} 480 -470 0 0 0.2 0.2 {}
T {vring is not connected inside the restorer} -400 -170 0 0 0.2 0.2 {}
T {estimated wire loads} 270 110 0 0 0.3 0.3 {}
N -400 -320 -230 -320 {lab=in}
N -170 -320 180 -320 {lab=x}
N 180 -380 180 -260 {lab=x}
N 220 -350 220 -290 {lab=y}
N 220 -410 220 -430 {lab=vdd}
N 220 -230 220 -210 {lab=vss}
N 220 -380 240 -380 {lab=vdd}
N 220 -260 240 -260 {lab=vss}
N 220 -320 480 -320 {lab=y}
N 480 -380 480 -260 {lab=y}
N 520 -350 520 -290 {lab=z}
N 520 -410 520 -430 {lab=vdd}
N 520 -230 520 -210 {lab=vss}
N 520 -380 540 -380 {lab=vdd}
N 520 -260 540 -260 {lab=vss}
N 520 -320 780 -320 {lab=z}
N 780 -380 780 -260 {lab=z}
N 820 -350 820 -290 {lab=out}
N 820 -410 820 -430 {lab=vdd}
N 820 -230 820 -210 {lab=vss}
N 820 -380 840 -380 {lab=vdd}
N 820 -260 840 -260 {lab=vss}
N 820 -320 1000 -320 {lab=out}
N 0 -320 0 -230 {lab=x}
N -20 -200 -40 -200 {lab=vss}
N 0 -170 0 0 {lab=bias}
N 0 0 80 0 {lab=bias}
N 80 0 120 0 {lab=bias}
N 80 -60 80 60 {lab=bias}
N 120 -30 120 30 {lab=bias}
N 120 -90 120 -110 {lab=vdd}
N 120 90 120 110 {lab=vss}
N 120 -60 140 -60 {lab=vdd}
N 120 60 140 60 {lab=vss}
N 300 170 300 150 {lab=x}
N 450 170 450 150 {lab=y}
N 600 170 600 150 {lab=z}
N 750 170 750 150 {lab=out}
N 270 260 750 260 {lab=vss}
N 300 230 300 260 {lab=vss}
N 450 230 450 260 {lab=vss}
N 600 230 600 260 {lab=vss}
N 750 230 750 260 {lab=vss}
C {ipin.sym} -400 -320 0 0 {name=p1 lab=in}
C {opin.sym} 1000 -320 0 0 {name=p2 lab=out}
C {iopin.sym} -400 -200 0 1 {name=p3 lab=vring}
C {iopin.sym} -400 -120 0 1 {name=p4 lab=vdd}
C {iopin.sym} -400 -80 0 1 {name=p5 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} -200 -320 1 0 {name=Cc model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_wire.sym} 100 -320 0 0 {name=l1 lab=x}
C {sky130_fd_pr/res_high_po.sym} 0 -200 0 0 {name=Rb W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -40 -200 0 0 {name=l2 lab=vss}
C {lab_wire.sym} 40 0 0 0 {name=l3 lab=bias}
C {sky130_fd_pr/pfet_01v8.sym} 100 -60 0 0 {name=Mrp L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 100 60 0 0 {name=Mrn L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 -110 0 0 {name=l4 lab=vdd}
C {lab_pin.sym} 120 110 0 0 {name=l5 lab=vss}
C {lab_pin.sym} 140 -60 0 1 {name=l6 lab=vdd}
C {lab_pin.sym} 140 60 0 1 {name=l7 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 -380 0 0 {name=M1p L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 200 -260 0 0 {name=M1n L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -430 0 0 {name=l8 lab=vdd}
C {lab_pin.sym} 220 -210 0 0 {name=l9 lab=vss}
C {lab_pin.sym} 240 -380 0 1 {name=l10 lab=vdd}
C {lab_pin.sym} 240 -260 0 1 {name=l11 lab=vss}
C {lab_wire.sym} 350 -320 0 0 {name=l12 lab=y}
C {sky130_fd_pr/pfet_01v8.sym} 500 -380 0 0 {name=M2p L=0.15 W=1.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 500 -260 0 0 {name=M2n L=0.15 W=0.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 -430 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 520 -210 0 0 {name=l14 lab=vss}
C {lab_pin.sym} 540 -380 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 540 -260 0 1 {name=l16 lab=vss}
C {lab_wire.sym} 650 -320 0 0 {name=l17 lab=z}
C {sky130_fd_pr/pfet_01v8.sym} 800 -380 0 0 {name=M3p L=0.15 W=2.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 800 -260 0 0 {name=M3n L=0.15 W=1.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -430 0 0 {name=l18 lab=vdd}
C {lab_pin.sym} 820 -210 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 840 -380 0 1 {name=l20 lab=vdd}
C {lab_pin.sym} 840 -260 0 1 {name=l21 lab=vss}
C {capa.sym} 300 200 0 0 {name=Cw1 m=1 value=2f}
C {capa.sym} 450 200 0 0 {name=Cw2 m=1 value=1f}
C {capa.sym} 600 200 0 0 {name=Cw3 m=1 value=1f}
C {capa.sym} 750 200 0 0 {name=Cw4 m=1 value=2f}
C {lab_pin.sym} 300 150 0 0 {name=l22 lab=x}
C {lab_pin.sym} 450 150 0 0 {name=l23 lab=y}
C {lab_pin.sym} 600 150 0 0 {name=l24 lab=z}
C {lab_pin.sym} 750 150 0 0 {name=l25 lab=out}
C {lab_pin.sym} 270 260 0 0 {name=l26 lab=vss}
