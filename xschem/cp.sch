v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {enable} -1360 -860 0 0 0.3 0.3 {}
T {vrep follower, complementary pairs for the whole window} -1100 -1070 0 0 0.3 0.3 {}
T {pmos reference} -300 -1110 0 0 0.3 0.3 {}
T {up source, 0.76 icp plus 3, 6, 12 and 24 % legs} 300 -1070 0 0 0.3 0.3 {}
T {up switches} -130 -670 0 0 0.3 0.3 {}
T {down switches} -130 -465 0 0 0.3 0.3 {}
T {down sink} -330 -270 0 0 0.3 0.3 {}
T {estimated wire loads, 2 ff per 10 um of metal} -1140 20 0 0 0.3 0.3 {}
T {twice minimum, static} -1240 -800 0 0 0.2 0.2 {}
T {minimum, static} -1240 -605 0 0 0.2 0.2 {}
T {8/2 lvt: keeps ma1 saturated at 1.25 v} -1100 -870 0 0 0.2 0.2 {}
T {matches ma3} -560 -860 0 0 0.2 0.2 {}
T {20/2: n pair for the top, long against dibl offset, wide for gm} -1140 -725 0 0 0.2 0.2 {}
T {matches ma1} -520 -740 0 0 0.2 0.2 {}
T {12 units of mnr: three quarters of ipump, for gm against the idle up/down difference} -690 -615 0 0 0.2 0.2 {}
T {8 units of 6/3: a quarter of icp} -690 -525 0 0 0.2 0.2 {}
T {40/2: p pair for the bottom, wide for gm} -1100 -330 0 0 0.2 0.2 {}
T {matches mb1} -520 -350 0 0 0.2 0.2 {}
T {4/2: long for a low mirror error} -1100 -190 0 0 0.2 0.2 {}
T {matches mb3} -560 -185 0 0 0.2 0.2 {}
T {0.46 pf: holds vrep while one source is switched} -300 -635 0 0 0.2 0.2 {}
T {17 units of 6/3 on half of ipump: half a unit over 33/2 because the source runs at higher vsd} -560 -1045 0 0 0.2 0.2 {}
T {25 units of 6/3, long for output resistance: 0.375 v of vsd is enough at 60 ua, 1.25 v, ss} 40 -965 0 0 0.2 0.2 {}
T {8 units of mnr: the reference branch runs at half of ipump} -330 -745 0 0 0.2 0.2 {}
T {16/0.15 on the drain side: 25 mv at 60 ua, 1.25 v} 40 -655 0 0 0.2 0.2 {}
T {1/0.3: dumps the source while off, so mpe sees reverse vgs} 300 -625 0 0 0.2 0.2 {}
T {same as msu, so pu stays put} -150 -520 0 0 0.2 0.2 {}
T {8/0.35: 60 mv drop at 60 ua, 1.25 v, ss} 200 -525 0 0 0.2 0.2 {}
T {half of msu: cancels its feedthrough} 540 -525 0 0 0.2 0.2 {}
T {same as msd, so pd stays put} -150 -365 0 0 0.2 0.2 {}
T {2/0.15: under 30 mv drop at 0.45 v} 200 -355 0 0 0.2 0.2 {}
T {half of msd: cancels its feedthrough} 500 -355 0 0 0.2 0.2 {}
T {4/0.15 on the drain side, regular vt for low leakage} 40 -305 0 0 0.2 0.2 {}
T {2/0.3: feeds the sink while off, so mne sees reverse vgs} 330 -205 0 0 0.2 0.2 {}
T {same as mnr, so the sink holds within 2 % down to 0.37 v} 40 -90 0 0 0.2 0.2 {}
T {1 unit: 3 % leg} 840 -965 0 0 0.2 0.2 {}
T {2 units: 6 % leg} 1240 -965 0 0 0.2 0.2 {}
T {4 units: 12 % leg} 1640 -965 0 0 0.2 0.2 {}
T {8 units: 24 % leg} 2040 -965 0 0 0.2 0.2 {}
T {0.42/1, static: long, so its leakage cannot lift the leg gate off pbias} 600 -800 0 0 0.2 0.2 {}
T {1.68/0.15 lvt: passes pbias up to 1.38 v at 25 ua, ff, 125 c} 600 -600 0 0 0.2 0.2 {}
T {5/5 mim, about 55 ff on pu0: takes about 0.15 fc off the untrimmed net charge} 160 -760 0 0 0.2 0.2 {}
N -1500 -1000 2020 -1000 {lab=vdd}
N -1500 -700 -1320 -700 {lab=en}
N -1320 -760 -1320 -640 {lab=en}
N -1280 -730 -1280 -670 {lab=en_b}
N -1280 -700 -1180 -700 {lab=en_b}
N -1280 -790 -1280 -810 {lab=vdd}
N -1280 -610 -1280 -590 {lab=vss}
N -1280 -760 -1250 -760 {lab=vdd}
N -1280 -640 -1250 -640 {lab=vss}
N -860 -930 -860 -1000 {lab=vdd}
N -600 -930 -600 -1000 {lab=vdd}
N -820 -900 -640 -900 {}
N -800 -900 -800 -850 {}
N -800 -850 -860 -850 {}
N -860 -900 -890 -900 {lab=vdd}
N -600 -900 -570 -900 {lab=vdd}
N -860 -870 -860 -790 {}
N -600 -870 -600 -790 {lab=vrep}
N -900 -760 -930 -760 {lab=vctrl}
N -860 -760 -830 -760 {lab=vss}
N -600 -760 -630 -760 {lab=vss}
N -560 -760 -540 -760 {lab=vrep}
N -540 -760 -540 -820 {lab=vrep}
N -600 -820 -400 -820 {lab=vrep}
N -860 -730 -860 -700 {}
N -600 -730 -600 -700 {}
N -860 -700 -600 -700 {}
N -730 -670 -730 -700 {}
N -770 -640 -800 -640 {lab=ipump}
N -730 -640 -700 -640 {lab=vss}
N -730 -610 -730 -590 {lab=vss}
N -730 -510 -730 -530 {lab=vdd}
N -770 -480 -800 -480 {lab=pbias}
N -730 -480 -700 -480 {lab=vdd}
N -730 -450 -730 -420 {}
N -860 -420 -600 -420 {}
N -860 -420 -860 -400 {}
N -600 -420 -600 -400 {}
N -900 -370 -930 -370 {lab=vctrl}
N -860 -370 -830 -370 {lab=vdd}
N -600 -370 -630 -370 {lab=vdd}
N -560 -370 -540 -370 {lab=vrep}
N -540 -370 -540 -300 {lab=vrep}
N -860 -340 -860 -260 {}
N -600 -340 -600 -260 {lab=vrep}
N -600 -300 -400 -300 {lab=vrep}
N -820 -230 -640 -230 {}
N -800 -230 -800 -290 {}
N -800 -290 -860 -290 {}
N -860 -230 -890 -230 {lab=vss}
N -600 -230 -570 -230 {lab=vss}
N -860 -200 -860 -180 {lab=vss}
N -600 -200 -600 -180 {lab=vss}
N -400 -820 -400 -300 {lab=vrep}
N -400 -480 -180 -480 {lab=vrep}
N -320 -730 -320 -760 {lab=vrep}
N -320 -760 -400 -760 {lab=vrep}
N -320 -670 -320 -650 {lab=vss}
N -160 -930 -160 -1000 {lab=vdd}
N 0 -930 0 -1000 {lab=vdd}
N -120 -900 -40 -900 {lab=pbias}
N -80 -900 -80 -850 {lab=pbias}
N -80 -850 -160 -850 {lab=pbias}
N -160 -900 -190 -900 {lab=vdd}
N 0 -900 30 -900 {lab=vdd}
N -160 -870 -160 -860 {lab=pd1}
N -160 -850 -160 -810 {lab=pbias}
N -240 -970 -240 -980 {lab=pd1}
N -240 -910 -240 -890 {lab=pbias}
N -280 -940 -300 -940 {lab=vss}
N -240 -940 -220 -940 {lab=vdd}
N -160 -830 -190 -830 {lab=pbias}
N -120 -780 -90 -780 {lab=ipump}
N -160 -780 -190 -780 {lab=vss}
N -160 -750 -160 -730 {lab=vss}
N 0 -870 0 -730 {lab=pu0}
N 0 -840 2020 -840 {lab=pu0}
N -40 -700 -70 -700 {lab=en_b}
N 0 -700 30 -700 {lab=vdd}
N 400 -730 400 -840 {lab=pu0}
N 360 -700 330 -700 {lab=en_b}
N 400 -700 430 -700 {lab=vss}
N 400 -670 400 -650 {lab=vss}
N 0 -670 0 -620 {lab=pu}
N -180 -620 180 -620 {lab=pu}
N -180 -620 -180 -590 {lab=pu}
N 180 -620 180 -590 {lab=pu}
N -220 -560 -250 -560 {lab=up}
N -180 -560 -150 -560 {lab=vdd}
N 220 -560 250 -560 {lab=up_b}
N 180 -560 150 -560 {lab=vdd}
N -180 -530 -180 -430 {lab=vrep}
N 180 -530 180 -430 {lab=vctrl}
N 180 -480 2160 -480 {lab=vctrl}
N 460 -590 460 -610 {lab=vctrl}
N 460 -530 460 -480 {lab=vctrl}
N 500 -560 530 -560 {lab=up}
N 460 -560 430 -560 {lab=vdd}
N -220 -400 -250 -400 {lab=dn_b}
N -180 -400 -150 -400 {lab=vss}
N 220 -400 250 -400 {lab=dn}
N 180 -400 150 -400 {lab=vss}
N 460 -430 460 -480 {lab=vctrl}
N 460 -370 460 -350 {lab=vctrl}
N 500 -400 530 -400 {lab=dn_b}
N 460 -400 430 -400 {lab=vss}
N -180 -370 -180 -340 {lab=pd}
N 180 -370 180 -340 {lab=pd}
N -180 -340 180 -340 {lab=pd}
N 0 -340 0 -290 {lab=pd}
N -40 -260 -70 -260 {lab=en}
N 0 -260 30 -260 {lab=vss}
N 0 -230 0 -150 {lab=pd0}
N 0 -180 220 -180 {lab=pd0}
N 220 -240 220 -260 {lab=vdd}
N 260 -210 290 -210 {lab=en}
N 220 -210 190 -210 {lab=vdd}
N -40 -120 -70 -120 {lab=ipump}
N 0 -120 30 -120 {lab=vss}
N 0 -90 0 -70 {lab=vss}
N 820 -930 820 -1000 {lab=vdd}
N 820 -870 820 -840 {lab=pu0}
N 820 -900 850 -900 {lab=vdd}
N 780 -900 780 -700 {}
N 660 -700 780 -700 {}
N 660 -730 660 -670 {}
N 660 -790 660 -810 {lab=vdd}
N 660 -610 660 -590 {lab=pbias}
N 620 -760 620 -640 {lab=trim0}
N 620 -700 590 -700 {lab=trim0}
N 660 -760 690 -760 {lab=vdd}
N 660 -640 690 -640 {lab=vss}
N 1220 -930 1220 -1000 {lab=vdd}
N 1220 -870 1220 -840 {lab=pu0}
N 1220 -900 1250 -900 {lab=vdd}
N 1180 -900 1180 -700 {}
N 1060 -700 1180 -700 {}
N 1060 -730 1060 -670 {}
N 1060 -790 1060 -810 {lab=vdd}
N 1060 -610 1060 -590 {lab=pbias}
N 1020 -760 1020 -640 {lab=trim1}
N 1020 -700 990 -700 {lab=trim1}
N 1060 -760 1090 -760 {lab=vdd}
N 1060 -640 1090 -640 {lab=vss}
N 1620 -930 1620 -1000 {lab=vdd}
N 1620 -870 1620 -840 {lab=pu0}
N 1620 -900 1650 -900 {lab=vdd}
N 1580 -900 1580 -700 {}
N 1460 -700 1580 -700 {}
N 1460 -730 1460 -670 {}
N 1460 -790 1460 -810 {lab=vdd}
N 1460 -610 1460 -590 {lab=pbias}
N 1420 -760 1420 -640 {lab=trim2}
N 1420 -700 1390 -700 {lab=trim2}
N 1460 -760 1490 -760 {lab=vdd}
N 1460 -640 1490 -640 {lab=vss}
N 2020 -930 2020 -1000 {lab=vdd}
N 2020 -870 2020 -840 {lab=pu0}
N 2020 -900 2050 -900 {lab=vdd}
N 1980 -900 1980 -700 {}
N 1860 -700 1980 -700 {}
N 1860 -730 1860 -670 {}
N 1860 -790 1860 -810 {lab=vdd}
N 1860 -610 1860 -590 {lab=pbias}
N 1820 -760 1820 -640 {lab=trim3}
N 1820 -700 1790 -700 {lab=trim3}
N 1860 -760 1890 -760 {lab=vdd}
N 1860 -640 1890 -640 {lab=vss}
N -1100 70 -1100 50 {lab=vctrl}
N -980 70 -980 50 {lab=pu}
N -860 70 -860 50 {lab=pu0}
N -740 70 -740 50 {lab=pd}
N -620 70 -620 50 {lab=pd0}
N -500 70 -500 50 {lab=vrep}
N -380 70 -380 50 {lab=pbias}
N -260 70 -260 50 {lab=ipump}
N -140 70 -140 50 {lab=up}
N -20 70 -20 50 {lab=up_b}
N 100 70 100 50 {lab=dn}
N 220 70 220 50 {lab=dn_b}
N -1130 160 220 160 {lab=vss}
N -1100 130 -1100 160 {lab=vss}
N -980 130 -980 160 {lab=vss}
N -860 130 -860 160 {lab=vss}
N -740 130 -740 160 {lab=vss}
N -620 130 -620 160 {lab=vss}
N -500 130 -500 160 {lab=vss}
N -380 130 -380 160 {lab=vss}
N -260 130 -260 160 {lab=vss}
N -140 130 -140 160 {lab=vss}
N -20 130 -20 160 {lab=vss}
N 100 130 100 160 {lab=vss}
N 220 130 220 160 {lab=vss}
N 140 -810 140 -840 {lab=pu0}
N 140 -750 140 -730 {lab=vss}
C {ipin.sym} -1500 -900 0 0 {name=p1 lab=up}
C {ipin.sym} -1500 -850 0 0 {name=p2 lab=up_b}
C {ipin.sym} -1500 -800 0 0 {name=p3 lab=dn}
C {ipin.sym} -1500 -750 0 0 {name=p4 lab=dn_b}
C {ipin.sym} -1500 -700 0 0 {name=p5 lab=en}
C {ipin.sym} -1500 -650 0 0 {name=p6 lab=trim0}
C {ipin.sym} -1500 -600 0 0 {name=p7 lab=trim1}
C {ipin.sym} -1500 -550 0 0 {name=p8 lab=trim2}
C {ipin.sym} -1500 -500 0 0 {name=p9 lab=trim3}
C {iopin.sym} -1500 -450 0 0 {name=p10 lab=ipump}
C {iopin.sym} 2160 -480 0 0 {name=p11 lab=vctrl}
C {iopin.sym} -1500 -1000 0 1 {name=p12 lab=vdd}
C {iopin.sym} -1500 -400 0 1 {name=p13 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -1300 -760 0 0 {name=MP5 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" as="'int((nf+2)/2)*W/nf*0.29'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -1300 -640 0 0 {name=MN5 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" as="'int((nf+2)/2)*W/nf*0.29'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -1180 -700 0 1 {name=l1 lab=en_b}
C {lab_pin.sym} -1280 -810 0 0 {name=l2 lab=vdd}
C {lab_pin.sym} -1280 -590 0 0 {name=l3 lab=vss}
C {lab_pin.sym} -1250 -760 0 1 {name=l4 lab=vdd}
C {lab_pin.sym} -1250 -640 0 1 {name=l5 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -840 -900 0 1 {name=MA3 L=2 W=8 nf=1 mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" as="'int((nf+2)/2)*W/nf*0.29'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -890 -900 0 0 {name=l6 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -620 -900 0 0 {name=MA4 L=2 W=8 nf=1 mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" as="'int((nf+2)/2)*W/nf*0.29'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -570 -900 0 1 {name=l7 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -880 -760 0 0 {name=MA1 L=2 W=20 nf=1 mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" as="'int((nf+2)/2)*W/nf*0.29'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -930 -760 0 0 {name=l8 lab=vctrl}
C {lab_pin.sym} -830 -760 0 1 {name=l9 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -580 -760 0 1 {name=MA2 L=2 W=20 nf=1 mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" as="'int((nf+2)/2)*W/nf*0.29'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -630 -760 0 0 {name=l10 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -750 -640 0 0 {name=MA5 L=4 W=48 nf=12 mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" as="'int((nf+2)/2)*W/nf*0.29'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -800 -640 0 0 {name=l11 lab=ipump}
C {lab_pin.sym} -700 -640 0 1 {name=l12 lab=vss}
C {lab_pin.sym} -730 -590 0 0 {name=l13 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -750 -480 0 0 {name=MB5 L=3 W=48 nf=8 mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" as="'int((nf+2)/2)*W/nf*0.29'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -730 -530 0 0 {name=l14 lab=vdd}
C {lab_pin.sym} -800 -480 0 0 {name=l15 lab=pbias}
C {lab_pin.sym} -700 -480 0 1 {name=l16 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -880 -370 0 0 {name=MB1 L=2 W=40 nf=1 mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" as="'int((nf+2)/2)*W/nf*0.29'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -930 -370 0 0 {name=l17 lab=vctrl}
C {lab_pin.sym} -830 -370 0 1 {name=l18 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -580 -370 0 1 {name=MB2 L=2 W=40 nf=1 mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" as="'int((nf+2)/2)*W/nf*0.29'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -630 -370 0 0 {name=l19 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -840 -230 0 1 {name=MB3 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" as="'int((nf+2)/2)*W/nf*0.29'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -890 -230 0 0 {name=l20 lab=vss}
C {lab_pin.sym} -860 -180 0 0 {name=l21 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -620 -230 0 0 {name=MB4 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" as="'int((nf+2)/2)*W/nf*0.29'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -570 -230 0 1 {name=l22 lab=vss}
C {lab_pin.sym} -600 -180 0 0 {name=l23 lab=vss}
C {lab_wire.sym} -300 -480 0 0 {name=l24 lab=vrep}
C {sky130_fd_pr/cap_mim_m3_1.sym} -320 -700 0 0 {name=C1 model=cap_mim_m3_1 W=15 L=15 MF=1 spiceprefix=X}
C {lab_pin.sym} -320 -650 0 0 {name=l25 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -140 -900 0 1 {name=MP1 L=3 W=102 nf=17 mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" as="'int((nf+2)/2)*W/nf*0.29'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -190 -900 0 0 {name=l26 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -20 -900 0 0 {name=MP3 L=3 W=150 nf=25 mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" as="'int((nf+2)/2)*W/nf*0.29'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 30 -900 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} -190 -830 0 0 {name=l28 lab=pbias}
C {sky130_fd_pr/nfet_01v8.sym} -140 -780 0 1 {name=MN1 L=4 W=32 nf=8 mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" as="'int((nf+2)/2)*W/nf*0.29'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -90 -780 0 1 {name=l29 lab=ipump}
C {lab_pin.sym} -190 -780 0 0 {name=l30 lab=vss}
C {lab_pin.sym} -160 -730 0 0 {name=l31 lab=vss}
C {lab_wire.sym} 100 -840 0 0 {name=l32 lab=pu0}
C {sky130_fd_pr/pfet_01v8.sym} -20 -700 0 0 {name=MPE L=0.15 W=16 nf=1 mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" as="'int((nf+2)/2)*W/nf*0.29'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -70 -700 0 0 {name=l33 lab=en_b}
C {lab_pin.sym} 30 -700 0 1 {name=l34 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 380 -700 0 0 {name=MNO L=0.3 W=1 nf=1 mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" as="'int((nf+2)/2)*W/nf*0.29'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 330 -700 0 0 {name=l35 lab=en_b}
C {lab_pin.sym} 430 -700 0 1 {name=l36 lab=vss}
C {lab_pin.sym} 400 -650 0 0 {name=l37 lab=vss}
C {lab_wire.sym} 100 -620 0 0 {name=l38 lab=pu}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -200 -560 0 0 {name=MSUB L=0.35 W=8 nf=1 mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" as="'int((nf+2)/2)*W/nf*0.29'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -250 -560 0 0 {name=l39 lab=up}
C {lab_pin.sym} -150 -560 0 1 {name=l40 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -560 0 1 {name=MSU L=0.35 W=8 nf=1 mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" as="'int((nf+2)/2)*W/nf*0.29'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 250 -560 0 1 {name=l41 lab=up_b}
C {lab_pin.sym} 150 -560 0 0 {name=l42 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 480 -560 0 1 {name=MDU L=0.35 W=4 nf=1 mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" as="'int((nf+2)/2)*W/nf*0.29'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 460 -610 0 0 {name=l43 lab=vctrl}
C {lab_pin.sym} 530 -560 0 1 {name=l44 lab=up}
C {lab_pin.sym} 430 -560 0 0 {name=l45 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -200 -400 0 0 {name=MSDB L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" as="'int((nf+2)/2)*W/nf*0.29'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -250 -400 0 0 {name=l46 lab=dn_b}
C {lab_pin.sym} -150 -400 0 1 {name=l47 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 -400 0 1 {name=MSD L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" as="'int((nf+2)/2)*W/nf*0.29'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 250 -400 0 1 {name=l48 lab=dn}
C {lab_pin.sym} 150 -400 0 0 {name=l49 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 480 -400 0 1 {name=MDD L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" as="'int((nf+2)/2)*W/nf*0.29'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 460 -350 0 0 {name=l50 lab=vctrl}
C {lab_pin.sym} 530 -400 0 1 {name=l51 lab=dn_b}
C {lab_pin.sym} 430 -400 0 0 {name=l52 lab=vss}
C {lab_wire.sym} 100 -340 0 0 {name=l53 lab=pd}
C {sky130_fd_pr/nfet_01v8.sym} -20 -260 0 0 {name=MNE L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" as="'int((nf+2)/2)*W/nf*0.29'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -70 -260 0 0 {name=l54 lab=en}
C {lab_pin.sym} 30 -260 0 1 {name=l55 lab=vss}
C {lab_wire.sym} 100 -180 0 0 {name=l56 lab=pd0}
C {sky130_fd_pr/pfet_01v8.sym} 240 -210 0 1 {name=MPO L=0.3 W=2 nf=1 mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" as="'int((nf+2)/2)*W/nf*0.29'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -260 0 0 {name=l57 lab=vdd}
C {lab_pin.sym} 290 -210 0 1 {name=l58 lab=en}
C {lab_pin.sym} 190 -210 0 0 {name=l59 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -20 -120 0 0 {name=MN3 L=4 W=64 nf=16 mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" as="'int((nf+2)/2)*W/nf*0.29'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -70 -120 0 0 {name=l60 lab=ipump}
C {lab_pin.sym} 30 -120 0 1 {name=l61 lab=vss}
C {lab_pin.sym} 0 -70 0 0 {name=l62 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 -900 0 0 {name=MPT0 L=3 W=6 nf=1 mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" as="'int((nf+2)/2)*W/nf*0.29'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 850 -900 0 1 {name=l63 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 640 -760 0 0 {name=MPK0 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" as="'int((nf+2)/2)*W/nf*0.29'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 640 -640 2 1 {name=MNK0 L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" as="'int((nf+2)/2)*W/nf*0.29'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 660 -810 0 0 {name=l64 lab=vdd}
C {lab_pin.sym} 660 -590 0 0 {name=l65 lab=pbias}
C {lab_pin.sym} 590 -700 0 0 {name=l66 lab=trim0}
C {lab_pin.sym} 690 -760 0 1 {name=l67 lab=vdd}
C {lab_pin.sym} 690 -640 0 1 {name=l68 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 -900 0 0 {name=MPT1 L=3 W=12 nf=2 mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" as="'int((nf+2)/2)*W/nf*0.29'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1250 -900 0 1 {name=l69 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1040 -760 0 0 {name=MPK1 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" as="'int((nf+2)/2)*W/nf*0.29'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 -640 2 1 {name=MNK1 L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" as="'int((nf+2)/2)*W/nf*0.29'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1060 -810 0 0 {name=l70 lab=vdd}
C {lab_pin.sym} 1060 -590 0 0 {name=l71 lab=pbias}
C {lab_pin.sym} 990 -700 0 0 {name=l72 lab=trim1}
C {lab_pin.sym} 1090 -760 0 1 {name=l73 lab=vdd}
C {lab_pin.sym} 1090 -640 0 1 {name=l74 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 -900 0 0 {name=MPT2 L=3 W=24 nf=4 mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" as="'int((nf+2)/2)*W/nf*0.29'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1650 -900 0 1 {name=l75 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1440 -760 0 0 {name=MPK2 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" as="'int((nf+2)/2)*W/nf*0.29'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1440 -640 2 1 {name=MNK2 L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" as="'int((nf+2)/2)*W/nf*0.29'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1460 -810 0 0 {name=l76 lab=vdd}
C {lab_pin.sym} 1460 -590 0 0 {name=l77 lab=pbias}
C {lab_pin.sym} 1390 -700 0 0 {name=l78 lab=trim2}
C {lab_pin.sym} 1490 -760 0 1 {name=l79 lab=vdd}
C {lab_pin.sym} 1490 -640 0 1 {name=l80 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 -900 0 0 {name=MPT3 L=3 W=48 nf=8 mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" as="'int((nf+2)/2)*W/nf*0.29'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2050 -900 0 1 {name=l81 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1840 -760 0 0 {name=MPK3 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" as="'int((nf+2)/2)*W/nf*0.29'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1840 -640 2 1 {name=MNK3 L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" as="'int((nf+2)/2)*W/nf*0.29'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1860 -810 0 0 {name=l82 lab=vdd}
C {lab_pin.sym} 1860 -590 0 0 {name=l83 lab=pbias}
C {lab_pin.sym} 1790 -700 0 0 {name=l84 lab=trim3}
C {lab_pin.sym} 1890 -760 0 1 {name=l85 lab=vdd}
C {lab_pin.sym} 1890 -640 0 1 {name=l86 lab=vss}
C {capa.sym} -1100 100 0 0 {name=CW1 m=1 value=6f}
C {capa.sym} -980 100 0 0 {name=CW2 m=1 value=4f}
C {capa.sym} -860 100 0 0 {name=CW3 m=1 value=4f}
C {capa.sym} -740 100 0 0 {name=CW4 m=1 value=4f}
C {capa.sym} -620 100 0 0 {name=CW5 m=1 value=2f}
C {capa.sym} -500 100 0 0 {name=CW6 m=1 value=8f}
C {capa.sym} -380 100 0 0 {name=CW7 m=1 value=12f}
C {capa.sym} -260 100 0 0 {name=CW8 m=1 value=8f}
C {capa.sym} -140 100 0 0 {name=CW9 m=1 value=4f}
C {capa.sym} -20 100 0 0 {name=CW10 m=1 value=4f}
C {capa.sym} 100 100 0 0 {name=CW11 m=1 value=4f}
C {capa.sym} 220 100 0 0 {name=CW12 m=1 value=4f}
C {lab_pin.sym} -1100 50 0 0 {name=l87 lab=vctrl}
C {lab_pin.sym} -980 50 0 0 {name=l88 lab=pu}
C {lab_pin.sym} -860 50 0 0 {name=l89 lab=pu0}
C {lab_pin.sym} -740 50 0 0 {name=l90 lab=pd}
C {lab_pin.sym} -620 50 0 0 {name=l91 lab=pd0}
C {lab_pin.sym} -500 50 0 0 {name=l92 lab=vrep}
C {lab_pin.sym} -380 50 0 0 {name=l93 lab=pbias}
C {lab_pin.sym} -260 50 0 0 {name=l94 lab=ipump}
C {lab_pin.sym} -140 50 0 0 {name=l95 lab=up}
C {lab_pin.sym} -20 50 0 0 {name=l96 lab=up_b}
C {lab_pin.sym} 100 50 0 0 {name=l97 lab=dn}
C {lab_pin.sym} 220 50 0 0 {name=l98 lab=dn_b}
C {lab_pin.sym} -1130 160 0 0 {name=l99 lab=vss}
T {reference} -1400 -300 0 0 0.3 0.3 {}
T {mnr, 16 units of 4/4: 0.7 v at 60 ua at ss, long so that its copies hold over their drain range} -1400 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -1300 -180 0 0 {name=MNR L=4 W=64 nf=16 mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" as="'int((nf+2)/2)*W/nf*0.29'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -1320 -180 0 0 {name=l200 lab=ipump}
C {lab_pin.sym} -1280 -210 0 1 {name=l201 lab=ipump}
C {lab_pin.sym} -1280 -180 0 1 {name=l202 lab=vss}
C {lab_pin.sym} -1280 -150 0 1 {name=l203 lab=vss}
C {lab_pin.sym} -160 -860 0 0 {name=l204 lab=pd1}
C {sky130_fd_pr/pfet_01v8.sym} -260 -940 0 0 {name=MPD L=0.15 W=8 nf=1 mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" as="'int((nf+2)/2)*W/nf*0.29'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -240 -980 0 0 {name=l205 lab=pd1}
C {lab_pin.sym} -240 -890 0 0 {name=l206 lab=pbias}
C {lab_pin.sym} -300 -940 0 0 {name=l207 lab=vss}
C {lab_pin.sym} -220 -940 0 1 {name=l208 lab=vdd}
T {8/0.15, always on: half of mpe, so mp1 loses the same vsd as the up array} -560 -1020 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 140 -780 0 0 {name=CU model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 140 -730 0 0 {name=l212 lab=vss}
