v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {tapered buffer into the link driver} -200 -440 0 0 0.3 0.3 {}
T {w 1.5/3: input under 7 fF on the restorer} -20 -60 0 0 0.2 0.2 {}
T {w 4/8: taper about 2.7} 280 -60 0 0 0.2 0.2 {}
T {w 10/24: p/n 2.4 here offsets the last stage} 580 -60 0 0 0.2 0.2 {}
T {w 26/62.4: edges under 90 ps at ss into 0.5 pF} 880 -60 0 0 0.2 0.2 {}
T {estimated wire loads, 2 fF per 10 um of metal1} -30 -10 0 0 0.3 0.3 {}
N -200 -200 -20 -200 {lab=in}
N -20 -260 -20 -140 {lab=in}
N 20 -230 20 -170 {lab=taper1}
N 20 -290 20 -310 {lab=vdd}
N 20 -110 20 -90 {lab=vss}
N 20 -260 40 -260 {lab=vdd}
N 20 -140 40 -140 {lab=vss}
N 20 -200 280 -200 {lab=taper1}
N 280 -260 280 -140 {lab=taper1}
N 320 -230 320 -170 {lab=taper2}
N 320 -290 320 -310 {lab=vdd}
N 320 -110 320 -90 {lab=vss}
N 320 -260 340 -260 {lab=vdd}
N 320 -140 340 -140 {lab=vss}
N 320 -200 580 -200 {lab=taper2}
N 580 -260 580 -140 {lab=taper2}
N 620 -230 620 -170 {lab=taper3}
N 620 -290 620 -310 {lab=vdd}
N 620 -110 620 -90 {lab=vss}
N 620 -260 640 -260 {lab=vdd}
N 620 -140 640 -140 {lab=vss}
N 620 -200 880 -200 {lab=taper3}
N 880 -260 880 -140 {lab=taper3}
N 920 -230 920 -170 {lab=out}
N 920 -290 920 -310 {lab=vdd}
N 920 -110 920 -90 {lab=vss}
N 920 -260 940 -260 {lab=vdd}
N 920 -140 940 -140 {lab=vss}
N 920 -200 1200 -200 {lab=out}
N 0 50 0 30 {lab=in}
N 150 50 150 30 {lab=taper1}
N 300 50 300 30 {lab=taper2}
N 450 50 450 30 {lab=taper3}
N 600 50 600 30 {lab=out}
N -30 140 600 140 {lab=vss}
N 0 110 0 140 {lab=vss}
N 150 110 150 140 {lab=vss}
N 300 110 300 140 {lab=vss}
N 450 110 450 140 {lab=vss}
N 600 110 600 140 {lab=vss}
C {ipin.sym} -200 -200 0 0 {name=p1 lab=in}
C {opin.sym} 1200 -200 0 0 {name=p2 lab=out}
C {iopin.sym} -200 -360 0 1 {name=p3 lab=vdd}
C {iopin.sym} -200 -320 0 1 {name=p4 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 -260 0 0 {name=MP1 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" as="'int((nf+2)/2)*W/nf*0.29'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 -140 0 0 {name=MN1 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" as="'int((nf+2)/2)*W/nf*0.29'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -310 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 20 -90 0 0 {name=l2 lab=vss}
C {lab_pin.sym} 40 -260 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 40 -140 0 1 {name=l4 lab=vss}
C {lab_wire.sym} 150 -200 0 0 {name=l5 lab=taper1}
C {sky130_fd_pr/pfet_01v8.sym} 300 -260 0 0 {name=MP2 L=0.15 W=8 nf=2 mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" as="'int((nf+2)/2)*W/nf*0.29'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 300 -140 0 0 {name=MN2 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" as="'int((nf+2)/2)*W/nf*0.29'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -310 0 0 {name=l6 lab=vdd}
C {lab_pin.sym} 320 -90 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 340 -260 0 1 {name=l8 lab=vdd}
C {lab_pin.sym} 340 -140 0 1 {name=l9 lab=vss}
C {lab_wire.sym} 450 -200 0 0 {name=l10 lab=taper2}
C {sky130_fd_pr/pfet_01v8.sym} 600 -260 0 0 {name=MP3 L=0.15 W=24 nf=8 mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" as="'int((nf+2)/2)*W/nf*0.29'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 600 -140 0 0 {name=MN3 L=0.15 W=10 nf=4 mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" as="'int((nf+2)/2)*W/nf*0.29'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -310 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 620 -90 0 0 {name=l12 lab=vss}
C {lab_pin.sym} 640 -260 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 640 -140 0 1 {name=l14 lab=vss}
C {lab_wire.sym} 750 -200 0 0 {name=l15 lab=taper3}
C {sky130_fd_pr/pfet_01v8.sym} 900 -260 0 0 {name=MP4 L=0.15 W=62.4 nf=16 mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" as="'int((nf+2)/2)*W/nf*0.29'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 900 -140 0 0 {name=MN4 L=0.15 W=26 nf=8 mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" as="'int((nf+2)/2)*W/nf*0.29'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -310 0 0 {name=l16 lab=vdd}
C {lab_pin.sym} 920 -90 0 0 {name=l17 lab=vss}
C {lab_pin.sym} 940 -260 0 1 {name=l18 lab=vdd}
C {lab_pin.sym} 940 -140 0 1 {name=l19 lab=vss}
C {capa.sym} 0 80 0 0 {name=C1 m=1 value=1f}
C {capa.sym} 150 80 0 0 {name=C2 m=1 value=1f}
C {capa.sym} 300 80 0 0 {name=C3 m=1 value=2f}
C {capa.sym} 450 80 0 0 {name=C4 m=1 value=4f}
C {capa.sym} 600 80 0 0 {name=C5 m=1 value=6f}
C {lab_pin.sym} 0 30 0 0 {name=l20 lab=in}
C {lab_pin.sym} 150 30 0 0 {name=l21 lab=taper1}
C {lab_pin.sym} 300 30 0 0 {name=l22 lab=taper2}
C {lab_pin.sym} 450 30 0 0 {name=l23 lab=taper3}
C {lab_pin.sym} 600 30 0 0 {name=l24 lab=out}
C {lab_pin.sym} -30 140 0 0 {name=l25 lab=vss}
