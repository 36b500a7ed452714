v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {band bank of one ring node: bits of 1, 2 and 4 switched MIM units, band b leaves 7 - b units on the node} -120 -320 0 0 0.3 0.3 {}
T {bit 0} -20 -240 0 0 0.3 0.3 {}
T {bit 1} 380 -240 0 0 0.3 0.3 {}
T {bit 2} 900 -240 0 0 0.3 0.3 {}
T {units 3.69 um square on bit 0, 3.72 um on bit 1 and 3.8 um on bit 2, about 0.16 of the fixed node load each:
the larger units of bits 1 and 2 even out the band overlap at the steps from band 3 to 4 and from 5 to 6} -120 260 0 0 0.2 0.2 {}
T {bottom plate (c1, metal3) toward the switch, so its substrate capacitance is in series with an open unit} -120 320 0 0 0.2 0.2 {}
T {switch n 1/0.15 per unit, 1.0 kohm at typical and 1.5 kohm at the slow corner} -120 350 0 0 0.2 0.2 {}
T {keeper n 0.42/1: weak, on while its bit is open, holds the open plate between vss and vring} -120 380 0 0 0.2 0.2 {}
C {iopin.sym} -120 -120 0 1 {name=p1 lab=node}
C {ipin.sym} -300 -40 0 0 {name=p2 lab=connect0}
C {ipin.sym} -300 0 0 0 {name=p3 lab=connect1}
C {ipin.sym} -300 40 0 0 {name=p4 lab=connect2}
C {ipin.sym} -300 80 0 0 {name=p5 lab=keep0}
C {ipin.sym} -300 120 0 0 {name=p6 lab=keep1}
C {ipin.sym} -300 160 0 0 {name=p7 lab=keep2}
C {iopin.sym} -300 200 0 1 {name=p8 lab=vss}
N -120 -120 0 -120 {lab=node}
N 0 -120 160 -120 {lab=node}
N 160 -120 400 -120 {lab=node}
N 400 -120 520 -120 {lab=node}
N 520 -120 680 -120 {lab=node}
N 680 -120 920 -120 {lab=node}
N 920 -120 1040 -120 {lab=node}
N 1040 -120 1160 -120 {lab=node}
N 1160 -120 1280 -120 {lab=node}
N 1280 -120 1440 -120 {lab=node}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -60 0 0 {name=Cu0_0 model=cap_mim_m3_1 W=3.69 L=3.69 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -20 70 0 0 {name=Msw0_0 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 0 -120 0 -90 {lab=node}
N 0 -30 0 0 {lab=plate0}
N 0 0 0 40 {lab=plate0}
N -40 70 -40 140 {lab=connect0}
C {lab_pin.sym} -40 140 0 0 {name=l1 lab=connect0}
C {lab_pin.sym} 0 100 2 0 {name=l2 lab=vss}
C {lab_pin.sym} 0 70 2 0 {name=l3 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 140 -60 0 0 {name=Mkeep0 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 160 -120 160 -90 {lab=node}
N 160 -30 160 0 {lab=plate0}
N 0 0 160 0 {lab=plate0}
C {lab_pin.sym} 120 -60 0 0 {name=l4 lab=keep0}
C {lab_pin.sym} 160 -60 2 0 {name=l5 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 -60 0 0 {name=Cu1_0 model=cap_mim_m3_1 W=3.72 L=3.72 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 380 70 0 0 {name=Msw1_0 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 400 -120 400 -90 {lab=node}
N 400 -30 400 0 {lab=plate1}
N 400 0 400 40 {lab=plate1}
N 360 70 360 140 {lab=connect1}
C {lab_pin.sym} 400 100 2 0 {name=l6 lab=vss}
C {lab_pin.sym} 400 70 2 0 {name=l7 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 -60 0 0 {name=Cu1_1 model=cap_mim_m3_1 W=3.72 L=3.72 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 500 70 0 0 {name=Msw1_1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 520 -120 520 -90 {lab=node}
N 520 -30 520 0 {lab=plate1}
N 520 0 520 40 {lab=plate1}
N 480 70 480 140 {lab=connect1}
C {lab_pin.sym} 520 100 2 0 {name=l8 lab=vss}
C {lab_pin.sym} 520 70 2 0 {name=l9 lab=vss}
N 360 140 480 140 {lab=connect1}
C {lab_pin.sym} 360 140 0 0 {name=l10 lab=connect1}
N 400 0 520 0 {lab=plate1}
C {sky130_fd_pr/nfet_01v8.sym} 660 -60 0 0 {name=Mkeep1 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 680 -120 680 -90 {lab=node}
N 680 -30 680 0 {lab=plate1}
N 520 0 680 0 {lab=plate1}
C {lab_pin.sym} 640 -60 0 0 {name=l11 lab=keep1}
C {lab_pin.sym} 680 -60 2 0 {name=l12 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 920 -60 0 0 {name=Cu2_0 model=cap_mim_m3_1 W=3.8 L=3.8 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 900 70 0 0 {name=Msw2_0 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 920 -120 920 -90 {lab=node}
N 920 -30 920 0 {lab=plate2}
N 920 0 920 40 {lab=plate2}
N 880 70 880 140 {lab=connect2}
C {lab_pin.sym} 920 100 2 0 {name=l13 lab=vss}
C {lab_pin.sym} 920 70 2 0 {name=l14 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 -60 0 0 {name=Cu2_1 model=cap_mim_m3_1 W=3.8 L=3.8 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1020 70 0 0 {name=Msw2_1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1040 -120 1040 -90 {lab=node}
N 1040 -30 1040 0 {lab=plate2}
N 1040 0 1040 40 {lab=plate2}
N 1000 70 1000 140 {lab=connect2}
C {lab_pin.sym} 1040 100 2 0 {name=l15 lab=vss}
C {lab_pin.sym} 1040 70 2 0 {name=l16 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1160 -60 0 0 {name=Cu2_2 model=cap_mim_m3_1 W=3.8 L=3.8 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1140 70 0 0 {name=Msw2_2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1160 -120 1160 -90 {lab=node}
N 1160 -30 1160 0 {lab=plate2}
N 1160 0 1160 40 {lab=plate2}
N 1120 70 1120 140 {lab=connect2}
C {lab_pin.sym} 1160 100 2 0 {name=l17 lab=vss}
C {lab_pin.sym} 1160 70 2 0 {name=l18 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1280 -60 0 0 {name=Cu2_3 model=cap_mim_m3_1 W=3.8 L=3.8 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1260 70 0 0 {name=Msw2_3 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1280 -120 1280 -90 {lab=node}
N 1280 -30 1280 0 {lab=plate2}
N 1280 0 1280 40 {lab=plate2}
N 1240 70 1240 140 {lab=connect2}
C {lab_pin.sym} 1280 100 2 0 {name=l19 lab=vss}
C {lab_pin.sym} 1280 70 2 0 {name=l20 lab=vss}
N 880 140 1000 140 {lab=connect2}
N 1000 140 1120 140 {lab=connect2}
N 1120 140 1240 140 {lab=connect2}
C {lab_pin.sym} 880 140 0 0 {name=l21 lab=connect2}
N 920 0 1040 0 {lab=plate2}
N 1040 0 1160 0 {lab=plate2}
N 1160 0 1280 0 {lab=plate2}
C {sky130_fd_pr/nfet_01v8.sym} 1420 -60 0 0 {name=Mkeep2 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1440 -120 1440 -90 {lab=node}
N 1440 -30 1440 0 {lab=plate2}
N 1280 0 1440 0 {lab=plate2}
C {lab_pin.sym} 1400 -60 0 0 {name=l22 lab=keep2}
C {lab_pin.sym} 1440 -60 2 0 {name=l23 lab=vss}
