v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {one ring stage: the node on in drives the next node through the direct inverter
and the node after it through the feedforward inverter} -160 -240 0 0 0.3 0.3 {}
T {direct inverter, 2 units} 420 0 0 0 0.3 0.3 {}
T {units of n 2.7/0.15 and p 5.4/0.15, the p twice the n for taps at 50 % duty} 420 40 0 0 0.2 0.2 {}
T {minimum length: longer gates or wider units cost band 7 its 1100 MHz at the slow corner} 420 70 0 0 0.2 0.2 {}
T {sources and n-wells of the p units on vring, which the v2i feeds} 420 100 0 0 0.2 0.2 {}
T {feedforward inverter, 5 units} 420 680 0 0 0.3 0.3 {}
T {the same units, so alpha = 5 / 2 = 2.5} 420 720 0 0 0.2 0.2 {}
T {single-finger units, repeated: nf > 1 at L = 0.15 fails the model check at ss and ff} 420 750 0 0 0.2 0.2 {}
C {ipin.sym} -160 -80 0 0 {name=p1 lab=in}
C {opin.sym} 320 60 0 0 {name=p2 lab=direct}
C {opin.sym} 320 740 0 0 {name=p3 lab=skip}
C {iopin.sym} -160 -160 0 1 {name=p4 lab=vring}
C {iopin.sym} -160 -120 0 1 {name=p5 lab=vss}
N -160 -80 -60 -80 {lab=in}
N -60 -80 -60 0 {lab=in}
N -60 0 -60 120 {lab=in}
N -60 120 -60 280 {lab=in}
N -60 280 -60 400 {lab=in}
N -60 400 -60 680 {lab=in}
N -60 680 -60 800 {lab=in}
N -60 800 -60 960 {lab=in}
N -60 960 -60 1080 {lab=in}
N -60 1080 -60 1240 {lab=in}
N -60 1240 -60 1360 {lab=in}
N -60 1360 -60 1520 {lab=in}
N -60 1520 -60 1640 {lab=in}
N -60 1640 -60 1800 {lab=in}
N -60 1800 -60 1920 {lab=in}
N 120 60 320 60 {lab=direct}
N 120 60 120 340 {lab=direct}
N 120 740 320 740 {lab=skip}
N 120 740 120 1020 {lab=skip}
N 120 1020 120 1300 {lab=skip}
N 120 1300 120 1580 {lab=skip}
N 120 1580 120 1860 {lab=skip}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=Mdp0 L=0.15 W=5.4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 120 0 0 {name=Mdn0 L=0.15 W=2.7 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N -20 0 -60 0 {lab=in}
N -20 120 -60 120 {lab=in}
N 20 30 20 60 {lab=direct}
N 20 60 20 90 {lab=direct}
N 20 60 120 60 {lab=direct}
C {lab_pin.sym} 20 -30 2 0 {name=l1 lab=vring}
C {lab_pin.sym} 20 0 2 0 {name=l2 lab=vring}
C {lab_pin.sym} 20 150 2 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 120 2 0 {name=l4 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 280 0 0 {name=Mdp1 L=0.15 W=5.4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=Mdn1 L=0.15 W=2.7 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N -20 280 -60 280 {lab=in}
N -20 400 -60 400 {lab=in}
N 20 310 20 340 {lab=direct}
N 20 340 20 370 {lab=direct}
N 20 340 120 340 {lab=direct}
C {lab_pin.sym} 20 250 2 0 {name=l5 lab=vring}
C {lab_pin.sym} 20 280 2 0 {name=l6 lab=vring}
C {lab_pin.sym} 20 430 2 0 {name=l7 lab=vss}
C {lab_pin.sym} 20 400 2 0 {name=l8 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 680 0 0 {name=Mfp0 L=0.15 W=5.4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=Mfn0 L=0.15 W=2.7 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N -20 680 -60 680 {lab=in}
N -20 800 -60 800 {lab=in}
N 20 710 20 740 {lab=skip}
N 20 740 20 770 {lab=skip}
N 20 740 120 740 {lab=skip}
C {lab_pin.sym} 20 650 2 0 {name=l9 lab=vring}
C {lab_pin.sym} 20 680 2 0 {name=l10 lab=vring}
C {lab_pin.sym} 20 830 2 0 {name=l11 lab=vss}
C {lab_pin.sym} 20 800 2 0 {name=l12 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 960 0 0 {name=Mfp1 L=0.15 W=5.4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 1080 0 0 {name=Mfn1 L=0.15 W=2.7 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N -20 960 -60 960 {lab=in}
N -20 1080 -60 1080 {lab=in}
N 20 990 20 1020 {lab=skip}
N 20 1020 20 1050 {lab=skip}
N 20 1020 120 1020 {lab=skip}
C {lab_pin.sym} 20 930 2 0 {name=l13 lab=vring}
C {lab_pin.sym} 20 960 2 0 {name=l14 lab=vring}
C {lab_pin.sym} 20 1110 2 0 {name=l15 lab=vss}
C {lab_pin.sym} 20 1080 2 0 {name=l16 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 1240 0 0 {name=Mfp2 L=0.15 W=5.4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 1360 0 0 {name=Mfn2 L=0.15 W=2.7 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N -20 1240 -60 1240 {lab=in}
N -20 1360 -60 1360 {lab=in}
N 20 1270 20 1300 {lab=skip}
N 20 1300 20 1330 {lab=skip}
N 20 1300 120 1300 {lab=skip}
C {lab_pin.sym} 20 1210 2 0 {name=l17 lab=vring}
C {lab_pin.sym} 20 1240 2 0 {name=l18 lab=vring}
C {lab_pin.sym} 20 1390 2 0 {name=l19 lab=vss}
C {lab_pin.sym} 20 1360 2 0 {name=l20 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 1520 0 0 {name=Mfp3 L=0.15 W=5.4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 1640 0 0 {name=Mfn3 L=0.15 W=2.7 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N -20 1520 -60 1520 {lab=in}
N -20 1640 -60 1640 {lab=in}
N 20 1550 20 1580 {lab=skip}
N 20 1580 20 1610 {lab=skip}
N 20 1580 120 1580 {lab=skip}
C {lab_pin.sym} 20 1490 2 0 {name=l21 lab=vring}
C {lab_pin.sym} 20 1520 2 0 {name=l22 lab=vring}
C {lab_pin.sym} 20 1670 2 0 {name=l23 lab=vss}
C {lab_pin.sym} 20 1640 2 0 {name=l24 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 1800 0 0 {name=Mfp4 L=0.15 W=5.4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 1920 0 0 {name=Mfn4 L=0.15 W=2.7 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N -20 1800 -60 1800 {lab=in}
N -20 1920 -60 1920 {lab=in}
N 20 1830 20 1860 {lab=skip}
N 20 1860 20 1890 {lab=skip}
N 20 1860 120 1860 {lab=skip}
C {lab_pin.sym} 20 1770 2 0 {name=l25 lab=vring}
C {lab_pin.sym} 20 1800 2 0 {name=l26 lab=vring}
C {lab_pin.sym} 20 1950 2 0 {name=l27 lab=vss}
C {lab_pin.sym} 20 1920 2 0 {name=l28 lab=vss}
