v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {enable} -1900 -1340 0 0 0.3 0.3 {}
T {offset reference core} -1400 -1070 0 0 0.3 0.3 {}
T {offset reference output} 100 -1070 0 0 0.3 0.3 {}
T {core amplifier} -1640 -320 0 0 0.3 0.3 {}
T {start-up} -900 -320 0 0 0.3 0.3 {}
T {estimated wire loads} -1540 190 0 0 0.3 0.3 {}
T {inverter, minimum} -1550 -1240 0 0 0.2 0.2 {}
T {core off} -1860 -975 0 0 0.2 0.2 {}
T {6 uA a branch, l = 4 for gain} -1450 -880 0 0 0.2 0.2 {}
T {1 : 8 emitters} -1700 -620 0 0 0.2 0.2 {}
T {240k, vbe/r1 share} -1340 -665 0 0 0.2 0.2 {}
T {sets the ptat share for a flat i*r} -1000 -610 0 0 0.2 0.2 {}
T {half current for the cascode bias} 850 -880 0 0 0.2 0.2 {}
T {rails low when off} 100 -550 0 0 0.2 0.2 {}
T {6 uA diode} 290 -550 0 0 0.2 0.2 {}
T {pref sinks 4x the core current} 540 -550 0 0 0.2 0.2 {}
T {pref independent of vdd} 560 -790 0 0 0.2 0.2 {}
T {long: about 1 V} 850 -560 0 0 0.2 0.2 {}
T {same density as the core: no offset} -1800 -200 0 0 0.2 0.2 {}
T {native pair works at vbe} -1800 20 0 0 0.2 0.2 {}
T {6 uA tail} -1290 120 0 0 0.2 0.2 {}
T {1 pF: dominant pole on pg} -1070 -235 0 0 0.2 0.2 {}
T {weak pull-up} -740 -200 0 0 0.2 0.2 {}
T {off until qa nears vbe} -740 20 0 0 0.2 0.2 {}
T {pulls pg down until the core runs} -220 -170 0 0 0.2 0.2 {}
N -1900 -1160 -1720 -1160 {lab=en}
N -1720 -1220 -1720 -1100 {lab=en}
N -1680 -1190 -1680 -1130 {lab=en_b}
N -1680 -1160 -1560 -1160 {lab=en_b}
N -1680 -1250 -1680 -1280 {lab=vdd}
N -1680 -1070 -1680 -1040 {lab=vss}
N -1680 -1220 -1650 -1220 {lab=vdd}
N -1680 -1100 -1650 -1100 {lab=vss}
N -1900 -1000 820 -1000 {lab=vdd}
N -1740 -900 780 -900 {lab=pg}
N -1640 -980 -1640 -1000 {lab=vdd}
N -1640 -920 -1640 -900 {lab=pg}
N -1680 -950 -1700 -950 {lab=en}
N -1640 -950 -1610 -950 {lab=vdd}
N -1480 -830 -1480 -1000 {lab=vdd}
N -1520 -800 -1520 -900 {lab=pg}
N -1480 -800 -1450 -800 {lab=vdd}
N -1030 -830 -1030 -1000 {lab=vdd}
N -1070 -800 -1070 -900 {lab=pg}
N -1030 -800 -1000 -800 {lab=vdd}
N 400 -830 400 -1000 {lab=vdd}
N 360 -800 360 -900 {lab=pg}
N 400 -800 430 -800 {lab=vdd}
N 820 -830 820 -1000 {lab=vdd}
N 780 -800 780 -900 {lab=pg}
N 820 -800 850 -800 {lab=vdd}
N -1480 -770 -1480 -630 {lab=qa}
N -1480 -700 -1350 -700 {lab=qa}
N -1350 -700 -1350 -630 {lab=qa}
N -1480 -570 -1480 -350 {lab=vss}
N -1520 -600 -1520 -350 {lab=vss}
N -1350 -570 -1350 -350 {lab=vss}
N -1370 -600 -1370 -350 {lab=vss}
N -1030 -770 -1030 -710 {lab=qb}
N -1030 -740 -1180 -740 {lab=qb}
N -1180 -740 -1180 -630 {lab=qb}
N -1180 -570 -1180 -350 {lab=vss}
N -1200 -600 -1200 -350 {lab=vss}
N -1050 -680 -1050 -350 {lab=vss}
N -1030 -650 -1030 -510 {lab=qe}
N -1030 -510 -110 -510 {lab=qe}
N -950 -480 -950 -510 {lab=qe}
N -990 -450 -990 -350 {lab=vss}
N -950 -420 -950 -350 {lab=vss}
N -830 -480 -830 -510 {lab=qe}
N -870 -450 -870 -350 {lab=vss}
N -830 -420 -830 -350 {lab=vss}
N -710 -480 -710 -510 {lab=qe}
N -750 -450 -750 -350 {lab=vss}
N -710 -420 -710 -350 {lab=vss}
N -590 -480 -590 -510 {lab=qe}
N -630 -450 -630 -350 {lab=vss}
N -590 -420 -590 -350 {lab=vss}
N -470 -480 -470 -510 {lab=qe}
N -510 -450 -510 -350 {lab=vss}
N -470 -420 -470 -350 {lab=vss}
N -350 -480 -350 -510 {lab=qe}
N -390 -450 -390 -350 {lab=vss}
N -350 -420 -350 -350 {lab=vss}
N -230 -480 -230 -510 {lab=qe}
N -270 -450 -270 -350 {lab=vss}
N -230 -420 -230 -350 {lab=vss}
N -110 -480 -110 -510 {lab=qe}
N -150 -450 -150 -350 {lab=vss}
N -110 -420 -110 -350 {lab=vss}
N -1900 -350 1120 -350 {lab=vss}
N 100 -600 70 -600 {lab=en_b}
N 140 -600 170 -600 {lab=vss}
N 140 -570 140 -350 {lab=vss}
N 140 -630 140 -660 {lab=nb}
N 140 -660 400 -660 {lab=nb}
N 400 -660 460 -660 {lab=nb}
N 400 -770 400 -630 {lab=nb}
N 400 -600 370 -600 {lab=vss}
N 400 -570 400 -350 {lab=vss}
N 440 -600 480 -600 {lab=nb}
N 460 -600 460 -660 {lab=nb}
N 520 -600 550 -600 {lab=vss}
N 520 -570 520 -350 {lab=vss}
N 520 -690 520 -630 {}
N 520 -720 490 -720 {lab=vss}
N 560 -720 820 -720 {lab=ncas}
N 520 -750 1240 -750 {lab=pref}
N 820 -770 820 -630 {lab=ncas}
N 780 -600 780 -660 {lab=ncas}
N 780 -660 820 -660 {lab=ncas}
N 820 -600 850 -600 {lab=vss}
N 820 -570 820 -350 {lab=vss}
N 820 -660 1120 -660 {lab=ncas}
N 1120 -630 1120 -660 {lab=ncas}
N 1080 -600 1050 -600 {lab=en_b}
N 1120 -600 1150 -600 {lab=vss}
N 1120 -570 1120 -350 {lab=vss}
N -1520 -250 -780 -250 {lab=vdd}
N -1460 -180 -1460 -250 {lab=vdd}
N -1200 -180 -1200 -250 {lab=vdd}
N -1420 -150 -1240 -150 {}
N -1400 -150 -1400 -100 {}
N -1400 -100 -1460 -100 {}
N -1460 -150 -1490 -150 {lab=vdd}
N -1200 -150 -1170 -150 {lab=vdd}
N -1460 -120 -1460 -60 {}
N -1200 -120 -1200 -60 {lab=pg}
N -1460 -30 -1430 -30 {lab=vss}
N -1200 -30 -1230 -30 {lab=vss}
N -1500 -30 -1530 -30 {lab=qb}
N -1160 -30 -1130 -30 {lab=qa}
N -1460 0 -1460 30 {}
N -1200 0 -1200 30 {}
N -1460 30 -1200 30 {}
N -1330 60 -1330 30 {}
N -1370 90 -1400 90 {lab=nb}
N -1330 90 -1300 90 {lab=vss}
N -1330 120 -1330 150 {lab=vss}
N -1200 -90 -980 -90 {lab=pg}
N -1060 -180 -1060 -250 {lab=vdd}
N -1060 -120 -1060 -90 {lab=pg}
N -780 -180 -780 -250 {lab=vdd}
N -820 -150 -850 -150 {lab=en_b}
N -780 -150 -750 -150 {lab=vdd}
N -780 -120 -780 -60 {lab=su}
N -820 -30 -850 -30 {lab=qa}
N -780 -30 -750 -30 {lab=vss}
N -780 0 -780 50 {lab=vss}
N -780 -90 -280 -90 {lab=su}
N -480 -60 -480 -90 {lab=su}
N -440 -30 -410 -30 {lab=en_b}
N -480 -30 -510 -30 {lab=vss}
N -480 0 -480 50 {lab=vss}
N -280 -30 -280 -90 {lab=su}
N -240 -60 -240 -120 {lab=pg}
N -240 -30 -210 -30 {lab=vss}
N -240 0 -240 50 {lab=vss}
N -780 50 -240 50 {lab=vss}
N -1500 270 -1500 240 {lab=pref}
N -1200 270 -1200 240 {lab=pg}
N -1050 270 -1050 240 {lab=nb}
N -900 270 -900 240 {lab=qa}
N -750 270 -750 240 {lab=qb}
N -1530 360 -750 360 {lab=vss}
N -1500 330 -1500 360 {lab=vss}
N -1200 330 -1200 360 {lab=vss}
N -1050 330 -1050 360 {lab=vss}
N -900 330 -900 360 {lab=vss}
N -750 330 -750 360 {lab=vss}
C {ipin.sym} -1900 -1160 0 0 {name=p1 lab=en}
C {iopin.sym} 1240 -750 0 0 {name=p3 lab=pref}
C {iopin.sym} -1900 -1000 0 1 {name=p4 lab=vdd}
C {iopin.sym} -1900 -350 0 1 {name=p5 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -1700 -1220 0 0 {name=M1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" as="'int((nf+2)/2)*W/nf*0.29'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -1700 -1100 0 0 {name=M2 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" as="'int((nf+2)/2)*W/nf*0.29'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -1560 -1160 0 1 {name=l1 lab=en_b}
C {lab_pin.sym} -1680 -1280 0 0 {name=l2 lab=vdd}
C {lab_pin.sym} -1680 -1040 0 0 {name=l3 lab=vss}
C {lab_pin.sym} -1650 -1220 0 1 {name=l4 lab=vdd}
C {lab_pin.sym} -1650 -1100 0 1 {name=l5 lab=vss}
C {lab_pin.sym} -1740 -900 0 0 {name=l6 lab=pg}
C {sky130_fd_pr/pfet_01v8.sym} -1660 -950 0 0 {name=M3 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" as="'int((nf+2)/2)*W/nf*0.29'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -1700 -950 0 0 {name=l7 lab=en}
C {lab_pin.sym} -1610 -950 0 1 {name=l8 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -1500 -800 0 0 {name=M10 L=4 W=20 nf=4 mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" as="'int((nf+2)/2)*W/nf*0.29'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -1450 -800 0 1 {name=l9 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -1050 -800 0 0 {name=M11 L=4 W=20 nf=4 mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" as="'int((nf+2)/2)*W/nf*0.29'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -1000 -800 0 1 {name=l10 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 380 -800 0 0 {name=M12 L=4 W=20 nf=4 mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" as="'int((nf+2)/2)*W/nf*0.29'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 430 -800 0 1 {name=l11 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 -800 0 0 {name=M13 L=4 W=10 nf=2 mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" as="'int((nf+2)/2)*W/nf*0.29'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 850 -800 0 1 {name=l12 lab=vdd}
C {sky130_fd_pr/pnp_05v5.sym} -1500 -600 0 0 {name=Q1 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} -1350 -600 0 0 {name=R1 W=0.5 L=370 model=res_high_po spiceprefix=X mult=1}
C {lab_wire.sym} -1420 -700 0 0 {name=l13 lab=qa}
C {sky130_fd_pr/res_high_po.sym} -1030 -680 0 0 {name=R2 W=0.5 L=28 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} -1180 -600 0 0 {name=R3 W=0.5 L=370 model=res_high_po spiceprefix=X mult=1}
C {lab_wire.sym} -1100 -740 0 0 {name=l14 lab=qb}
C {lab_wire.sym} -700 -510 0 0 {name=l15 lab=qe}
C {sky130_fd_pr/pnp_05v5.sym} -970 -450 0 0 {name=Q2 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {sky130_fd_pr/pnp_05v5.sym} -850 -450 0 0 {name=Q3 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {sky130_fd_pr/pnp_05v5.sym} -730 -450 0 0 {name=Q4 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {sky130_fd_pr/pnp_05v5.sym} -610 -450 0 0 {name=Q5 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {sky130_fd_pr/pnp_05v5.sym} -490 -450 0 0 {name=Q6 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {sky130_fd_pr/pnp_05v5.sym} -370 -450 0 0 {name=Q7 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {sky130_fd_pr/pnp_05v5.sym} -250 -450 0 0 {name=Q8 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {sky130_fd_pr/pnp_05v5.sym} -130 -450 0 0 {name=Q9 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 120 -600 0 0 {name=M4 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" as="'int((nf+2)/2)*W/nf*0.29'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 70 -600 0 0 {name=l16 lab=en_b}
C {lab_pin.sym} 170 -600 0 1 {name=l17 lab=vss}
C {lab_wire.sym} 250 -660 0 0 {name=l18 lab=nb}
C {sky130_fd_pr/nfet_01v8.sym} 420 -600 0 1 {name=M30 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" as="'int((nf+2)/2)*W/nf*0.29'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 370 -600 0 0 {name=l19 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 500 -600 0 0 {name=M31 L=2 W=8 nf=1 mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" as="'int((nf+2)/2)*W/nf*0.29'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 550 -600 0 1 {name=l20 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 540 -720 0 1 {name=M32 L=1 W=20 nf=1 mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" as="'int((nf+2)/2)*W/nf*0.29'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 490 -720 0 0 {name=l21 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 -600 0 0 {name=M33 L=10 W=1 nf=1 mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" as="'int((nf+2)/2)*W/nf*0.29'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 850 -600 0 1 {name=l22 lab=vss}
C {lab_wire.sym} 960 -660 0 0 {name=l23 lab=ncas}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -600 0 0 {name=M5 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" as="'int((nf+2)/2)*W/nf*0.29'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1050 -600 0 0 {name=l24 lab=en_b}
C {lab_pin.sym} 1150 -600 0 1 {name=l25 lab=vss}
C {lab_pin.sym} -1520 -250 0 0 {name=l26 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -1440 -150 0 1 {name=M22 L=4 W=10 nf=2 mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" as="'int((nf+2)/2)*W/nf*0.29'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -1490 -150 0 0 {name=l27 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -1220 -150 0 0 {name=M23 L=4 W=10 nf=2 mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" as="'int((nf+2)/2)*W/nf*0.29'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -1170 -150 0 1 {name=l28 lab=vdd}
C {sky130_fd_pr/nfet_03v3_nvt.sym} -1480 -30 0 0 {name=M20 L=0.9 W=10 nf=1 mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" as="'int((nf+2)/2)*W/nf*0.29'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {sky130_fd_pr/nfet_03v3_nvt.sym} -1180 -30 0 1 {name=M21 L=0.9 W=10 nf=1 mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" as="'int((nf+2)/2)*W/nf*0.29'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} -1430 -30 0 1 {name=l29 lab=vss}
C {lab_pin.sym} -1230 -30 0 0 {name=l77 lab=vss}
C {lab_pin.sym} -1530 -30 0 0 {name=l30 lab=qb}
C {lab_pin.sym} -1130 -30 0 1 {name=l31 lab=qa}
C {sky130_fd_pr/nfet_01v8.sym} -1350 90 0 0 {name=M24 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" as="'int((nf+2)/2)*W/nf*0.29'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -1400 90 0 0 {name=l32 lab=nb}
C {lab_pin.sym} -1300 90 0 1 {name=l33 lab=vss}
C {lab_pin.sym} -1330 150 0 0 {name=l34 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} -1060 -150 0 0 {name=C1 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} -980 -90 0 1 {name=l35 lab=pg}
C {sky130_fd_pr/pfet_01v8.sym} -800 -150 0 0 {name=M25 L=20 W=1 nf=1 mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" as="'int((nf+2)/2)*W/nf*0.29'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -850 -150 0 0 {name=l36 lab=en_b}
C {lab_pin.sym} -750 -150 0 1 {name=l37 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -800 -30 0 0 {name=M26 L=1 W=10 nf=1 mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" as="'int((nf+2)/2)*W/nf*0.29'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -850 -30 0 0 {name=l38 lab=qa}
C {lab_pin.sym} -750 -30 0 1 {name=l39 lab=vss}
C {lab_wire.sym} -600 -90 0 0 {name=l40 lab=su}
C {sky130_fd_pr/nfet_01v8.sym} -460 -30 0 1 {name=M28 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" as="'int((nf+2)/2)*W/nf*0.29'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -410 -30 0 1 {name=l41 lab=en_b}
C {lab_pin.sym} -510 -30 0 0 {name=l42 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -260 -30 0 0 {name=M27 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" as="'int((nf+2)/2)*W/nf*0.29'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -240 -120 0 1 {name=l43 lab=pg}
C {lab_pin.sym} -210 -30 0 1 {name=l44 lab=vss}
C {lab_pin.sym} -780 50 0 0 {name=l45 lab=vss}
C {capa.sym} -1500 300 0 0 {name=C10 m=1 value=20f}
C {capa.sym} -1200 300 0 0 {name=C12 m=1 value=4f}
C {capa.sym} -1050 300 0 0 {name=C13 m=1 value=4f}
C {capa.sym} -900 300 0 0 {name=C14 m=1 value=2f}
C {capa.sym} -750 300 0 0 {name=C15 m=1 value=2f}
C {lab_pin.sym} -1500 240 0 0 {name=l70 lab=pref}
C {lab_pin.sym} -1200 240 0 0 {name=l72 lab=pg}
C {lab_pin.sym} -1050 240 0 0 {name=l73 lab=nb}
C {lab_pin.sym} -900 240 0 0 {name=l74 lab=qa}
C {lab_pin.sym} -750 240 0 0 {name=l75 lab=qb}
C {lab_pin.sym} -1530 360 0 0 {name=l76 lab=vss}
