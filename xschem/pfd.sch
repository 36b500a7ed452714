v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {input buffers} -1500 -800 0 0 0.3 0.3 {}
T {phase-frequency detector and its reset loop} -1100 -840 0 0 0.3 0.3 {}
T {output drivers} -60 -1020 0 0 0.3 0.3 {}
T {arbiter and capture} -1480 300 0 0 0.3 0.3 {}
T {slip detector} 900 300 0 0 0.3 0.3 {}
T {estimated wire loads, 2 fF per 10 um of metal1 and metal2} -1100 860 0 0 0.3 0.3 {}
T {buf_16: wide devices hold the arbiter offset under mismatch} -1480 -745 0 0 0.2 0.2 {}
T {buf_16: twin of x1, same four loads} -1480 -385 0 0 0.2 0.2 {}
T {inv_1: static} -1420 -260 0 0 0.2 0.2 {}
T {dfrtp_1: light clock load} -1090 -735 0 0 0.2 0.2 {}
T {dfrtp_1: twin of x3} -1060 -385 0 0 0.2 0.2 {}
T {a21oi_1: one stage in the reset loop, light load on up_q and dn_q} -860 -490 0 0 0.2 0.2 {}
T {w 4: fast end of the pulse} -250 -765 0 0 0.2 0.2 {}
T {w 1: slow start trims the pulse} -250 -615 0 0 0.2 0.2 {}
T {w 3.2: up_b path, set against the pass gate} 400 -905 0 0 0.2 0.2 {}
T {w 1.2: aligns the up_b rising edge} 400 -735 0 0 0.2 0.2 {}
T {w 2: pass gate in place of an inverter delay} 360 -640 0 0 0.2 0.2 {}
T {w 1.7: aligns the up rising edge} 360 -420 0 0 0.2 0.2 {}
T {w 6: drives the pump switch gates} 840 -905 0 0 0.2 0.2 {}
T {w 3: half the pmos} 840 -735 0 0 0.2 0.2 {}
T {twin of the up_b driver} 840 -625 0 0 0.2 0.2 {}
T {w 3: half the pmos} 840 -455 0 0 0.2 0.2 {}
T {w 2.5: cross pair pulls the crossings together} 1150 -870 0 0 0.2 0.2 {}
T {w 1: weaker than the driver} 1150 -520 0 0 0.2 0.2 {}
T {twin of the cross pair} 1560 -870 0 0 0.2 0.2 {}
T {twin, same width} 1560 -520 0 0 0.2 0.2 {}
T {w 4: fast end of the pulse} -250 -185 0 0 0.2 0.2 {}
T {w 1: slow start trims the pulse} -250 -35 0 0 0.2 0.2 {}
T {w 3.2: dn_b path, set against the pass gate} 400 -325 0 0 0.2 0.2 {}
T {w 1.2: aligns the dn_b rising edge} 400 -155 0 0 0.2 0.2 {}
T {w 2: pass gate in place of an inverter delay} 360 -60 0 0 0.2 0.2 {}
T {w 1.7: aligns the dn rising edge} 360 160 0 0 0.2 0.2 {}
T {w 4: drives the pump switch gates} 840 -325 0 0 0.2 0.2 {}
T {w 2: half the pmos} 840 -155 0 0 0.2 0.2 {}
T {twin of the dn_b driver} 840 -45 0 0 0.2 0.2 {}
T {w 2: half the pmos} 840 125 0 0 0.2 0.2 {}
T {w 1.7: cross pair pulls the crossings together} 1150 -290 0 0 0.2 0.2 {}
T {w 0.7: weaker than the driver} 1150 60 0 0 0.2 0.2 {}
T {twin of the cross pair} 1560 -290 0 0 0.2 0.2 {}
T {twin, same width} 1560 60 0 0 0.2 0.2 {}
T {nand2_1: falls when ref rises first} -1480 395 0 0 0.2 0.2 {}
T {nand2_1: twin of x7} -1480 535 0 0 0.2 0.2 {}
T {and2_1: rises with the later input} -1480 675 0 0 0.2 0.2 {}
T {and2_1: pins swapped to balance x9} -1480 795 0 0 0.2 0.2 {}
T {waits for the arbiter} -860 720 0 0 0.2 0.2 {}
T {delay cell} -700 745 0 0 0.2 0.2 {}
T {holds early past the next ref edge} -540 720 0 0 0.2 0.2 {}
T {dfrtp_1: load twin of x14} -280 640 0 0 0.2 0.2 {}
T {dfrtp_1: holds the decision} 220 640 0 0 0.2 0.2 {}
T {buf_2: drives the logic} 450 630 0 0 0.2 0.2 {}
T {delay cells: about 1 ns of threshold} 940 370 0 0 0.2 0.2 {}
T {inv_1: clocks at each comparison} 1420 310 0 0 0.2 0.2 {}
T {nand2_1: an output still high} 1420 560 0 0 0.2 0.2 {}
T {dfrtp_1: slip level} 1700 590 0 0 0.2 0.2 {}
T {buf_2: drives the logic} 1900 430 0 0 0.2 0.2 {}
N -1500 -680 -1440 -680 {lab=ref}
N -1360 -680 -1090 -680 {lab=ref_buf}
N -1500 -420 -1440 -420 {lab=fb}
N -1360 -420 -1090 -420 {lab=fb_buf}
N -1500 -300 -1440 -300 {lab=en}
N -1360 -300 -1300 -300 {lab=en_b}
N -1090 -660 -1110 -660 {lab=vdd}
N -1090 -440 -1110 -440 {lab=vdd}
N -780 -560 -1160 -560 {lab=clear_b}
N -1160 -640 -1160 -460 {lab=clear_b}
N -1160 -640 -1090 -640 {lab=clear_b}
N -1160 -460 -1090 -460 {lab=clear_b}
N -910 -680 -80 -680 {lab=up_q}
N -520 -680 -520 -600 {lab=up_q}
N -520 -600 -620 -600 {lab=up_q}
N -910 -420 -480 -420 {lab=dn_q}
N -480 -560 -480 -100 {lab=dn_q}
N -480 -560 -620 -560 {lab=dn_q}
N -480 -100 -80 -100 {lab=dn_q}
N -620 -520 -600 -520 {lab=en_b}
N -80 -740 -80 -620 {lab=up_q}
N -40 -710 -40 -650 {lab=up_n}
N -40 -770 -40 -790 {lab=vdd}
N -40 -590 -40 -570 {lab=vss}
N -40 -740 -20 -740 {lab=vdd}
N -40 -620 -20 -620 {lab=vss}
N -40 -680 140 -680 {lab=up_n}
N 140 -820 140 -400 {lab=up_n}
N 140 -820 240 -820 {lab=up_n}
N 240 -880 240 -760 {lab=up_n}
N 280 -850 280 -790 {lab=up_a}
N 280 -910 280 -930 {lab=vdd}
N 280 -730 280 -710 {lab=vss}
N 280 -880 300 -880 {lab=vdd}
N 280 -760 300 -760 {lab=vss}
N 280 -820 680 -820 {lab=up_a}
N 680 -880 680 -760 {lab=up_a}
N 720 -850 720 -790 {lab=up_b}
N 720 -910 720 -930 {lab=vdd}
N 720 -730 720 -710 {lab=vss}
N 720 -880 740 -880 {lab=vdd}
N 720 -760 740 -760 {lab=vss}
N 720 -820 1860 -820 {lab=up_b}
N 140 -620 230 -620 {lab=up_n}
N 140 -400 230 -400 {lab=up_n}
N 290 -620 340 -620 {lab=up_t}
N 340 -620 340 -400 {lab=up_t}
N 290 -400 340 -400 {lab=up_t}
N 260 -580 260 -560 {lab=vss}
N 260 -440 260 -460 {lab=vdd}
N 260 -620 260 -640 {lab=vdd}
N 260 -400 260 -380 {lab=vss}
N 340 -540 680 -540 {lab=up_t}
N 680 -600 680 -480 {lab=up_t}
N 720 -570 720 -510 {lab=up}
N 720 -630 720 -650 {lab=vdd}
N 720 -450 720 -430 {lab=vss}
N 720 -600 740 -600 {lab=vdd}
N 720 -480 740 -480 {lab=vss}
N 720 -540 1860 -540 {lab=up}
N 1180 -740 1180 -620 {lab=up_b}
N 1220 -710 1220 -650 {lab=up}
N 1220 -770 1220 -790 {lab=vdd}
N 1220 -590 1220 -570 {lab=vss}
N 1220 -740 1240 -740 {lab=vdd}
N 1220 -620 1240 -620 {lab=vss}
N 1120 -820 1120 -680 {lab=up_b}
N 1120 -680 1180 -680 {lab=up_b}
N 1220 -680 1280 -680 {lab=up}
N 1280 -680 1280 -540 {lab=up}
N 1540 -740 1540 -620 {lab=up}
N 1580 -710 1580 -650 {lab=up_b}
N 1580 -770 1580 -790 {lab=vdd}
N 1580 -590 1580 -570 {lab=vss}
N 1580 -740 1600 -740 {lab=vdd}
N 1580 -620 1600 -620 {lab=vss}
N 1480 -540 1480 -680 {lab=up}
N 1480 -680 1540 -680 {lab=up}
N 1580 -680 1640 -680 {lab=up_b}
N 1640 -680 1640 -820 {lab=up_b}
N -80 -160 -80 -40 {lab=dn_q}
N -40 -130 -40 -70 {lab=dn_n}
N -40 -190 -40 -210 {lab=vdd}
N -40 -10 -40 10 {lab=vss}
N -40 -160 -20 -160 {lab=vdd}
N -40 -40 -20 -40 {lab=vss}
N -40 -100 140 -100 {lab=dn_n}
N 140 -240 140 180 {lab=dn_n}
N 140 -240 240 -240 {lab=dn_n}
N 240 -300 240 -180 {lab=dn_n}
N 280 -270 280 -210 {lab=dn_a}
N 280 -330 280 -350 {lab=vdd}
N 280 -150 280 -130 {lab=vss}
N 280 -300 300 -300 {lab=vdd}
N 280 -180 300 -180 {lab=vss}
N 280 -240 680 -240 {lab=dn_a}
N 680 -300 680 -180 {lab=dn_a}
N 720 -270 720 -210 {lab=dn_b}
N 720 -330 720 -350 {lab=vdd}
N 720 -150 720 -130 {lab=vss}
N 720 -300 740 -300 {lab=vdd}
N 720 -180 740 -180 {lab=vss}
N 720 -240 1860 -240 {lab=dn_b}
N 140 -40 230 -40 {lab=dn_n}
N 140 180 230 180 {lab=dn_n}
N 290 -40 340 -40 {lab=dn_t}
N 340 -40 340 180 {lab=dn_t}
N 290 180 340 180 {lab=dn_t}
N 260 0 260 20 {lab=vss}
N 260 140 260 120 {lab=vdd}
N 260 -40 260 -60 {lab=vdd}
N 260 180 260 200 {lab=vss}
N 340 40 680 40 {lab=dn_t}
N 680 -20 680 100 {lab=dn_t}
N 720 10 720 70 {lab=dn}
N 720 -50 720 -70 {lab=vdd}
N 720 130 720 150 {lab=vss}
N 720 -20 740 -20 {lab=vdd}
N 720 100 740 100 {lab=vss}
N 720 40 1860 40 {lab=dn}
N 1180 -160 1180 -40 {lab=dn_b}
N 1220 -130 1220 -70 {lab=dn}
N 1220 -190 1220 -210 {lab=vdd}
N 1220 -10 1220 10 {lab=vss}
N 1220 -160 1240 -160 {lab=vdd}
N 1220 -40 1240 -40 {lab=vss}
N 1120 -240 1120 -100 {lab=dn_b}
N 1120 -100 1180 -100 {lab=dn_b}
N 1220 -100 1280 -100 {lab=dn}
N 1280 -100 1280 40 {lab=dn}
N 1540 -160 1540 -40 {lab=dn}
N 1580 -130 1580 -70 {lab=dn_b}
N 1580 -190 1580 -210 {lab=vdd}
N 1580 -10 1580 10 {lab=vss}
N 1580 -160 1600 -160 {lab=vdd}
N 1580 -40 1600 -40 {lab=vss}
N 1480 40 1480 -100 {lab=dn}
N 1480 -100 1540 -100 {lab=dn}
N 1580 -100 1640 -100 {lab=dn_b}
N 1640 -100 1640 -240 {lab=dn_b}
N -1060 380 -1130 380 {lab=ref_buf}
N -1060 540 -1130 540 {lab=fb_buf}
N -940 400 140 400 {lab=arbiter_ref}
N -940 520 -400 520 {lab=arbiter_fb}
N -900 400 -900 455 {lab=arbiter_ref}
N -900 455 -1080 455 {lab=arbiter_ref}
N -1080 455 -1080 500 {lab=arbiter_ref}
N -1080 500 -1060 500 {lab=arbiter_ref}
N -920 520 -920 445 {lab=arbiter_fb}
N -920 445 -1100 445 {lab=arbiter_fb}
N -1100 445 -1100 420 {lab=arbiter_fb}
N -1100 420 -1060 420 {lab=arbiter_fb}
N -1060 660 -1090 660 {lab=ref_buf}
N -1060 700 -1090 700 {lab=fb_buf}
N -1060 780 -1090 780 {lab=fb_buf}
N -1060 820 -1090 820 {lab=ref_buf}
N -940 800 -880 800 {lab=inputs_high_mirror}
N -940 680 -860 680 {lab=inputs_high}
N -780 680 -700 680 {}
N -620 680 -540 680 {}
N -460 680 180 680 {lab=capture}
N -320 680 -320 600 {lab=capture}
N -320 600 -290 600 {lab=capture}
N 180 680 180 600 {lab=capture}
N 180 600 210 600 {lab=capture}
N -400 520 -400 580 {lab=arbiter_fb}
N -400 580 -290 580 {lab=arbiter_fb}
N 140 400 140 580 {lab=arbiter_ref}
N 140 580 210 580 {lab=arbiter_ref}
N -290 560 -310 560 {lab=en}
N 210 560 190 560 {lab=en}
N -110 600 -80 600 {lab=early_mirror}
N 390 600 440 600 {}
N 520 600 700 600 {lab=early}
N 960 420 930 420 {lab=up_n}
N 1040 420 1120 420 {}
N 1200 420 1280 420 {}
N 1360 420 1390 420 {}
N 1390 420 1390 460 {}
N 1390 460 1440 460 {}
N 960 540 930 540 {lab=dn_n}
N 1040 540 1120 540 {}
N 1200 540 1280 540 {}
N 1360 540 1410 540 {}
N 1410 540 1410 500 {}
N 1410 500 1440 500 {}
N 1560 480 1600 480 {lab=late}
N 1600 480 1600 500 {lab=late}
N 1600 500 1670 500 {lab=late}
N 1460 360 1430 360 {lab=clear_b}
N 1540 360 1640 360 {lab=outputs_high}
N 1640 360 1640 480 {lab=outputs_high}
N 1640 480 1670 480 {lab=outputs_high}
N 1670 520 1670 560 {lab=en}
N 1850 480 1900 480 {}
N 1980 480 2100 480 {lab=slip}
N -1100 970 -1100 950 {lab=ref_buf}
N -990 970 -990 920 {lab=fb_buf}
N -880 970 -880 950 {lab=up_q}
N -770 970 -770 920 {lab=dn_q}
N -660 970 -660 950 {lab=clear_b}
N -550 970 -550 920 {lab=up_n}
N -440 970 -440 950 {lab=dn_n}
N -330 970 -330 920 {lab=up_a}
N -220 970 -220 950 {lab=up_t}
N -110 970 -110 920 {lab=dn_a}
N 0 970 0 950 {lab=dn_t}
N 110 970 110 920 {lab=up}
N 220 970 220 950 {lab=up_b}
N 330 970 330 920 {lab=dn}
N 440 970 440 950 {lab=dn_b}
N 550 970 550 920 {lab=arbiter_ref}
N 660 970 660 950 {lab=arbiter_fb}
N 770 970 770 920 {lab=inputs_high}
N 880 970 880 950 {lab=inputs_high_mirror}
N 990 970 990 920 {lab=capture}
N 1100 970 1100 950 {lab=early}
N 1210 970 1210 920 {lab=late}
N 1320 970 1320 950 {lab=outputs_high}
N 1430 970 1430 920 {lab=slip}
N -1130 1060 1430 1060 {lab=vss}
N -1100 1030 -1100 1060 {lab=vss}
N -990 1030 -990 1060 {lab=vss}
N -880 1030 -880 1060 {lab=vss}
N -770 1030 -770 1060 {lab=vss}
N -660 1030 -660 1060 {lab=vss}
N -550 1030 -550 1060 {lab=vss}
N -440 1030 -440 1060 {lab=vss}
N -330 1030 -330 1060 {lab=vss}
N -220 1030 -220 1060 {lab=vss}
N -110 1030 -110 1060 {lab=vss}
N 0 1030 0 1060 {lab=vss}
N 110 1030 110 1060 {lab=vss}
N 220 1030 220 1060 {lab=vss}
N 330 1030 330 1060 {lab=vss}
N 440 1030 440 1060 {lab=vss}
N 550 1030 550 1060 {lab=vss}
N 660 1030 660 1060 {lab=vss}
N 770 1030 770 1060 {lab=vss}
N 880 1030 880 1060 {lab=vss}
N 990 1030 990 1060 {lab=vss}
N 1100 1030 1100 1060 {lab=vss}
N 1210 1030 1210 1060 {lab=vss}
N 1320 1030 1320 1060 {lab=vss}
N 1430 1030 1430 1060 {lab=vss}
C {ipin.sym} -1500 -680 0 0 {name=p1 lab=ref}
C {ipin.sym} -1500 -420 0 0 {name=p2 lab=fb}
C {ipin.sym} -1500 -300 0 0 {name=p3 lab=en}
C {opin.sym} 1860 -540 0 0 {name=p4 lab=up}
C {opin.sym} 1860 -820 0 0 {name=p5 lab=up_b}
C {opin.sym} 1860 40 0 0 {name=p6 lab=dn}
C {opin.sym} 1860 -240 0 0 {name=p7 lab=dn_b}
C {opin.sym} 700 600 0 0 {name=p8 lab=early}
C {opin.sym} 2100 480 0 0 {name=p9 lab=slip}
C {iopin.sym} -1500 -200 0 1 {name=p10 lab=vdd}
C {iopin.sym} -1500 -160 0 1 {name=p11 lab=vss}
C {sky130_stdcells/buf_16.sym} -1400 -680 0 0 {name=x1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {sky130_stdcells/buf_16.sym} -1400 -420 0 0 {name=x2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_wire.sym} -1250 -680 0 0 {name=l1 lab=ref_buf}
C {lab_wire.sym} -1250 -420 0 0 {name=l2 lab=fb_buf}
C {sky130_stdcells/inv_1.sym} -1400 -300 0 0 {name=x6 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -1300 -300 0 1 {name=l3 lab=en_b}
C {sky130_stdcells/dfrtp_1.sym} -1000 -660 0 0 {name=x3 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {sky130_stdcells/dfrtp_1.sym} -1000 -440 2 1 {name=x4 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -1110 -660 0 0 {name=l4 lab=vdd}
C {lab_pin.sym} -1110 -440 0 0 {name=l5 lab=vdd}
C {sky130_stdcells/a21oi_1.sym} -700 -560 0 1 {name=x5 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -600 -520 0 1 {name=l6 lab=en_b}
C {lab_wire.sym} -900 -560 0 0 {name=l7 lab=clear_b}
C {lab_wire.sym} -300 -680 0 0 {name=l8 lab=up_q}
C {lab_wire.sym} -700 -420 0 0 {name=l9 lab=dn_q}
C {sky130_fd_pr/pfet_01v8.sym} -60 -740 0 0 {name=M1 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" as="'int((nf+2)/2)*W/nf*0.29'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -60 -620 0 0 {name=M2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" as="'int((nf+2)/2)*W/nf*0.29'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -40 -790 0 0 {name=l10 lab=vdd}
C {lab_pin.sym} -40 -570 0 0 {name=l11 lab=vss}
C {lab_pin.sym} -20 -740 0 1 {name=l12 lab=vdd}
C {lab_pin.sym} -20 -620 0 1 {name=l13 lab=vss}
C {lab_wire.sym} 60 -680 0 0 {name=l14 lab=up_n}
C {sky130_fd_pr/pfet_01v8.sym} 260 -880 0 0 {name=M3 L=0.15 W=3.2 nf=1 mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" as="'int((nf+2)/2)*W/nf*0.29'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 260 -760 0 0 {name=M4 L=0.15 W=1.2 nf=1 mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" as="'int((nf+2)/2)*W/nf*0.29'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 -930 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 280 -710 0 0 {name=l16 lab=vss}
C {lab_pin.sym} 300 -880 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 300 -760 0 1 {name=l18 lab=vss}
C {lab_wire.sym} 500 -820 0 0 {name=l19 lab=up_a}
C {sky130_fd_pr/pfet_01v8.sym} 700 -880 0 0 {name=M7 L=0.15 W=6 nf=1 mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" as="'int((nf+2)/2)*W/nf*0.29'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 700 -760 0 0 {name=M8 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" as="'int((nf+2)/2)*W/nf*0.29'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -930 0 0 {name=l20 lab=vdd}
C {lab_pin.sym} 720 -710 0 0 {name=l21 lab=vss}
C {lab_pin.sym} 740 -880 0 1 {name=l22 lab=vdd}
C {lab_pin.sym} 740 -760 0 1 {name=l23 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 260 -600 3 0 {name=M5 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" as="'int((nf+2)/2)*W/nf*0.29'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 260 -420 1 0 {name=M6 L=0.15 W=1.7 nf=1 mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" as="'int((nf+2)/2)*W/nf*0.29'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 260 -560 0 0 {name=l24 lab=vss}
C {lab_pin.sym} 260 -460 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} 260 -640 0 0 {name=l26 lab=vdd}
C {lab_pin.sym} 260 -380 0 0 {name=l27 lab=vss}
C {lab_wire.sym} 500 -540 0 0 {name=l28 lab=up_t}
C {sky130_fd_pr/pfet_01v8.sym} 700 -600 0 0 {name=M9 L=0.15 W=6 nf=1 mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" as="'int((nf+2)/2)*W/nf*0.29'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 700 -480 0 0 {name=M10 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" as="'int((nf+2)/2)*W/nf*0.29'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -650 0 0 {name=l29 lab=vdd}
C {lab_pin.sym} 720 -430 0 0 {name=l30 lab=vss}
C {lab_pin.sym} 740 -600 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} 740 -480 0 1 {name=l32 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -740 0 0 {name=M11 L=0.15 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" as="'int((nf+2)/2)*W/nf*0.29'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -620 0 0 {name=M12 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" as="'int((nf+2)/2)*W/nf*0.29'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -790 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} 1220 -570 0 0 {name=l34 lab=vss}
C {lab_pin.sym} 1240 -740 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 1240 -620 0 1 {name=l36 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1560 -740 0 0 {name=M13 L=0.15 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" as="'int((nf+2)/2)*W/nf*0.29'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1560 -620 0 0 {name=M14 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" as="'int((nf+2)/2)*W/nf*0.29'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 -790 0 0 {name=l37 lab=vdd}
C {lab_pin.sym} 1580 -570 0 0 {name=l38 lab=vss}
C {lab_pin.sym} 1600 -740 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 1600 -620 0 1 {name=l40 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -60 -160 0 0 {name=M15 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" as="'int((nf+2)/2)*W/nf*0.29'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -60 -40 0 0 {name=M16 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" as="'int((nf+2)/2)*W/nf*0.29'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -40 -210 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} -40 10 0 0 {name=l42 lab=vss}
C {lab_pin.sym} -20 -160 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} -20 -40 0 1 {name=l44 lab=vss}
C {lab_wire.sym} 60 -100 0 0 {name=l45 lab=dn_n}
C {sky130_fd_pr/pfet_01v8.sym} 260 -300 0 0 {name=M17 L=0.15 W=3.2 nf=1 mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" as="'int((nf+2)/2)*W/nf*0.29'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 260 -180 0 0 {name=M18 L=0.15 W=1.2 nf=1 mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" as="'int((nf+2)/2)*W/nf*0.29'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 -350 0 0 {name=l46 lab=vdd}
C {lab_pin.sym} 280 -130 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 300 -300 0 1 {name=l48 lab=vdd}
C {lab_pin.sym} 300 -180 0 1 {name=l49 lab=vss}
C {lab_wire.sym} 500 -240 0 0 {name=l50 lab=dn_a}
C {sky130_fd_pr/pfet_01v8.sym} 700 -300 0 0 {name=M21 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" as="'int((nf+2)/2)*W/nf*0.29'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 700 -180 0 0 {name=M22 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" as="'int((nf+2)/2)*W/nf*0.29'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -350 0 0 {name=l51 lab=vdd}
C {lab_pin.sym} 720 -130 0 0 {name=l52 lab=vss}
C {lab_pin.sym} 740 -300 0 1 {name=l53 lab=vdd}
C {lab_pin.sym} 740 -180 0 1 {name=l54 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 260 -20 3 0 {name=M19 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" as="'int((nf+2)/2)*W/nf*0.29'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 260 160 1 0 {name=M20 L=0.15 W=1.7 nf=1 mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" as="'int((nf+2)/2)*W/nf*0.29'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 260 20 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 260 120 0 0 {name=l56 lab=vdd}
C {lab_pin.sym} 260 -60 0 0 {name=l57 lab=vdd}
C {lab_pin.sym} 260 200 0 0 {name=l58 lab=vss}
C {lab_wire.sym} 500 40 0 0 {name=l59 lab=dn_t}
C {sky130_fd_pr/pfet_01v8.sym} 700 -20 0 0 {name=M23 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" as="'int((nf+2)/2)*W/nf*0.29'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 700 100 0 0 {name=M24 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" as="'int((nf+2)/2)*W/nf*0.29'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -70 0 0 {name=l60 lab=vdd}
C {lab_pin.sym} 720 150 0 0 {name=l61 lab=vss}
C {lab_pin.sym} 740 -20 0 1 {name=l62 lab=vdd}
C {lab_pin.sym} 740 100 0 1 {name=l63 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -160 0 0 {name=M25 L=0.15 W=1.7 nf=1 mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" as="'int((nf+2)/2)*W/nf*0.29'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -40 0 0 {name=M26 L=0.15 W=0.7 nf=1 mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" as="'int((nf+2)/2)*W/nf*0.29'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -210 0 0 {name=l64 lab=vdd}
C {lab_pin.sym} 1220 10 0 0 {name=l65 lab=vss}
C {lab_pin.sym} 1240 -160 0 1 {name=l66 lab=vdd}
C {lab_pin.sym} 1240 -40 0 1 {name=l67 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1560 -160 0 0 {name=M27 L=0.15 W=1.7 nf=1 mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" as="'int((nf+2)/2)*W/nf*0.29'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1560 -40 0 0 {name=M28 L=0.15 W=0.7 nf=1 mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" as="'int((nf+2)/2)*W/nf*0.29'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 -210 0 0 {name=l68 lab=vdd}
C {lab_pin.sym} 1580 10 0 0 {name=l69 lab=vss}
C {lab_pin.sym} 1600 -160 0 1 {name=l70 lab=vdd}
C {lab_pin.sym} 1600 -40 0 1 {name=l71 lab=vss}
C {sky130_stdcells/nand2_1.sym} -1000 400 0 0 {name=x7 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {sky130_stdcells/nand2_1.sym} -1000 520 2 1 {name=x8 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -1130 380 0 0 {name=l72 lab=ref_buf}
C {lab_pin.sym} -1130 540 0 0 {name=l73 lab=fb_buf}
C {lab_wire.sym} -600 400 0 0 {name=l74 lab=arbiter_ref}
C {lab_wire.sym} -600 520 0 0 {name=l75 lab=arbiter_fb}
C {sky130_stdcells/and2_1.sym} -1000 680 0 0 {name=x9 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {sky130_stdcells/and2_1.sym} -1000 800 0 0 {name=x10 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -1090 660 0 0 {name=l76 lab=ref_buf}
C {lab_pin.sym} -1090 700 0 0 {name=l77 lab=fb_buf}
C {lab_pin.sym} -1090 780 0 0 {name=l78 lab=fb_buf}
C {lab_pin.sym} -1090 820 0 0 {name=l79 lab=ref_buf}
C {lab_pin.sym} -880 800 0 1 {name=l80 lab=inputs_high_mirror}
C {lab_wire.sym} -900 680 0 0 {name=l81 lab=inputs_high}
C {sky130_stdcells/clkdlybuf4s50_1.sym} -820 680 0 0 {name=x11 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {sky130_stdcells/clkdlybuf4s50_1.sym} -660 680 0 0 {name=x12 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {sky130_stdcells/clkdlybuf4s50_1.sym} -500 680 0 0 {name=x13 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_wire.sym} 0 680 0 0 {name=l82 lab=capture}
C {sky130_stdcells/dfrtp_1.sym} -200 580 2 1 {name=x15 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {sky130_stdcells/dfrtp_1.sym} 300 580 2 1 {name=x14 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -310 560 0 0 {name=l83 lab=en}
C {lab_pin.sym} 190 560 0 0 {name=l84 lab=en}
C {lab_pin.sym} -80 600 0 1 {name=l85 lab=early_mirror}
C {sky130_stdcells/buf_2.sym} 480 600 0 0 {name=x16 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {sky130_stdcells/clkdlybuf4s50_1.sym} 1000 420 0 0 {name=x17 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {sky130_stdcells/clkdlybuf4s50_1.sym} 1160 420 0 0 {name=x18 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {sky130_stdcells/clkdlybuf4s50_1.sym} 1320 420 0 0 {name=x19 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {sky130_stdcells/clkdlybuf4s50_1.sym} 1000 540 0 0 {name=x20 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {sky130_stdcells/clkdlybuf4s50_1.sym} 1160 540 0 0 {name=x21 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {sky130_stdcells/clkdlybuf4s50_1.sym} 1320 540 0 0 {name=x22 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 930 420 0 0 {name=l86 lab=up_n}
C {lab_pin.sym} 930 540 0 0 {name=l87 lab=dn_n}
C {sky130_stdcells/nand2_1.sym} 1500 480 0 0 {name=x23 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_wire.sym} 1580 480 0 0 {name=l88 lab=late}
C {sky130_stdcells/inv_1.sym} 1500 360 0 0 {name=x24 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1430 360 0 0 {name=l89 lab=clear_b}
C {lab_wire.sym} 1590 360 0 0 {name=l90 lab=outputs_high}
C {sky130_stdcells/dfrtp_1.sym} 1760 500 0 0 {name=x25 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1670 560 0 0 {name=l91 lab=en}
C {sky130_stdcells/buf_2.sym} 1940 480 0 0 {name=x26 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {capa.sym} -1100 1000 0 0 {name=C1 m=1 value=3f}
C {capa.sym} -990 1000 0 0 {name=C2 m=1 value=3f}
C {capa.sym} -880 1000 0 0 {name=C3 m=1 value=2f}
C {capa.sym} -770 1000 0 0 {name=C4 m=1 value=2f}
C {capa.sym} -660 1000 0 0 {name=C5 m=1 value=2f}
C {capa.sym} -550 1000 0 0 {name=C6 m=1 value=2f}
C {capa.sym} -440 1000 0 0 {name=C7 m=1 value=2f}
C {capa.sym} -330 1000 0 0 {name=C8 m=1 value=1f}
C {capa.sym} -220 1000 0 0 {name=C9 m=1 value=1f}
C {capa.sym} -110 1000 0 0 {name=C10 m=1 value=1f}
C {capa.sym} 0 1000 0 0 {name=C11 m=1 value=1f}
C {capa.sym} 110 1000 0 0 {name=C12 m=1 value=2f}
C {capa.sym} 220 1000 0 0 {name=C13 m=1 value=2f}
C {capa.sym} 330 1000 0 0 {name=C14 m=1 value=2f}
C {capa.sym} 440 1000 0 0 {name=C15 m=1 value=2f}
C {capa.sym} 550 1000 0 0 {name=C16 m=1 value=1f}
C {capa.sym} 660 1000 0 0 {name=C17 m=1 value=1f}
C {capa.sym} 770 1000 0 0 {name=C18 m=1 value=1f}
C {capa.sym} 880 1000 0 0 {name=C19 m=1 value=1f}
C {capa.sym} 990 1000 0 0 {name=C20 m=1 value=2f}
C {capa.sym} 1100 1000 0 0 {name=C21 m=1 value=2f}
C {capa.sym} 1210 1000 0 0 {name=C22 m=1 value=1f}
C {capa.sym} 1320 1000 0 0 {name=C23 m=1 value=1f}
C {capa.sym} 1430 1000 0 0 {name=C24 m=1 value=2f}
C {lab_pin.sym} -1100 950 0 0 {name=l92 lab=ref_buf}
C {lab_pin.sym} -990 920 0 0 {name=l93 lab=fb_buf}
C {lab_pin.sym} -880 950 0 0 {name=l94 lab=up_q}
C {lab_pin.sym} -770 920 0 0 {name=l95 lab=dn_q}
C {lab_pin.sym} -660 950 0 0 {name=l96 lab=clear_b}
C {lab_pin.sym} -550 920 0 0 {name=l97 lab=up_n}
C {lab_pin.sym} -440 950 0 0 {name=l98 lab=dn_n}
C {lab_pin.sym} -330 920 0 0 {name=l99 lab=up_a}
C {lab_pin.sym} -220 950 0 0 {name=l100 lab=up_t}
C {lab_pin.sym} -110 920 0 0 {name=l101 lab=dn_a}
C {lab_pin.sym} 0 950 0 0 {name=l102 lab=dn_t}
C {lab_pin.sym} 110 920 0 0 {name=l103 lab=up}
C {lab_pin.sym} 220 950 0 0 {name=l104 lab=up_b}
C {lab_pin.sym} 330 920 0 0 {name=l105 lab=dn}
C {lab_pin.sym} 440 950 0 0 {name=l106 lab=dn_b}
C {lab_pin.sym} 550 920 0 0 {name=l107 lab=arbiter_ref}
C {lab_pin.sym} 660 950 0 0 {name=l108 lab=arbiter_fb}
C {lab_pin.sym} 770 920 0 0 {name=l109 lab=inputs_high}
C {lab_pin.sym} 880 950 0 0 {name=l110 lab=inputs_high_mirror}
C {lab_pin.sym} 990 920 0 0 {name=l111 lab=capture}
C {lab_pin.sym} 1100 950 0 0 {name=l112 lab=early}
C {lab_pin.sym} 1210 920 0 0 {name=l113 lab=late}
C {lab_pin.sym} 1320 950 0 0 {name=l114 lab=outputs_high}
C {lab_pin.sym} 1430 920 0 0 {name=l115 lab=slip}
C {lab_pin.sym} -1130 1060 0 0 {name=l116 lab=vss}
