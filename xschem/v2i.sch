v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {v2i: the amplifier holds x about 0.18 V below vctrl across rv, the reference cell carries x/rv,
and 2 copies of it plus 24 units of the filtered offset reference flow into vring through degenerated, cascoded pfet cells} -1900 -720 0 0 0.35 0.35 {}
T {amplifier} -1900 -560 0 0 0.3 0.3 {}
T {folded cascode with a native nfet_03v3_nvt pair (16/0.9), which works with inputs from 0.3 V to above 1.45 V} -1900 -520 0 0 0.2 0.2 {}
T {r3 (3 um) degenerates the pair and keeps its gm from following temperature, 25 uA tails} -1900 -495 0 0 0.2 0.2 {}
T {folding sources 20/2 over 0.16 V of r54, r55 (r76 for the vbp diode): resistor noise instead of channel noise, small drains on fa and fb} -1900 -470 0 0 0.2 0.2 {}
T {mirror 1/1 over 0.1 V of r59, r61 (r73 lifts vbnc to match), cascodes 20/0.5: little capacitance on oa, so the mirror pole stays above the loop} -1900 -445 0 0 0.2 0.2 {}
T {reference cell and level shift} -900 -560 0 0 0.3 0.3 {}
T {m30 and m31 are cascoded and degenerated as array cells, so their vsd and source drop match the array} -900 -520 0 0 0.2 0.2 {}
T {rv (r1) about 4.8 kohm of res_high_po: gm = 2 / rv, 0.413 mA/V at typical} -900 -495 0 0 0.2 0.2 {}
T {a 3 uA slice of pf (m40, 52/8 over r40, no cascode) through r2 sets x 0.17 to 0.19 V below vctrl, room for m30 and m31 up to vctrl = 1.45 V at 1.71 V} -900 -470 0 0 0.2 0.2 {}
T {c1 (20 pF) bypasses r2 above 130 khz, so the slice reaches the ring only at the copy ratio} -900 -445 0 0 0.2 0.2 {}
T {m30: four cells, half of the vctrl array, so the noise of the reference cell and rv is copied twice} -900 -420 0 0 0.2 0.2 {}
T {cells into vring} 160 -560 0 0 0.3 0.3 {}
T {m10 and m11: diode of the 25 uA offset reference from the bias block, with r10 in its source like an offset unit, r10 trimmed for the offset equivalent} 160 -520 0 0 0.2 0.2 {}
T {offset: m12, m14 and m16, 24 units of ten 5.5/1 fingers on pf, each unit over 0.12 V of res_high_po (r12, r14, r16)} 160 -495 0 0 0.2 0.2 {}
T {vctrl: m32 and m34, 24 units of eight 5.5/1 fingers on g, each over res_high_po (0.075 V at vmid, 0.12 V at 1.25 V)} 160 -470 0 0 0.2 0.2 {}
T {every cell keeps its own cascode, so the copy does not follow vring. source resistors take the cells' effective gm/id to 7 to 9 /V, as far as the headroom rows allow} 160 -445 0 0 0.2 0.2 {}
T {local bias from pf} -500 880 0 0 0.3 0.3 {}
T {vbn 17 uA, vbnc about 1.15 V, vbp 39 uA, m70 and m72 over r70 and r72 like the offset units} -500 920 0 0 0.2 0.2 {}
T {m74 (6/2 at 8 uA) sets vcas 1.35 V below vdd through r8 and r9, room for the degenerated cells and for the input pair at 1.45 V} -500 945 0 0 0.2 0.2 {}
T {c2 (2.9 pF) holds vcas to vdd against steps on vring} -500 970 0 0 0.2 0.2 {}
T {enable} -1900 1380 0 0 0.3 0.3 {}
T {en low: m3 (4/0.15) and m4 lift pref and g, m9 and m18 take pf to vdd with pref, m5 to m7 rest vcas, vbn and vbnc at vss,
and m8 opens the supply of the vcas diode. vcas starting from vss gives a fast start} -1500 1440 0 0 0.2 0.2 {}
T {estimated wire loads on vctrl, g, x, xs, fa, fb, oa, pref, pf, vcas and vring at 2 ff per 10 um:
g runs 300 um along the cells (60 ff), x and xs 150 and 200 um from the reference cell to rv, c1 and the pair (30 and 40 ff),
fa, fb 60 um and oa 40 um inside the amplifier (12 and 8 ff)} -500 1010 0 0 0.2 0.2 {}
T {offset and cascode bias filters} -440 180 0 0 0.3 0.3 {}
T {r4 to r7, 4 mohm: with c20 (25 pf of mim to vdd) and the cell gates on pf, a 1.2 khz low pass on the offset reference} -440 220 0 0 0.2 0.2 {}
T {r8 and r9, 2 mohm: keep the noise of m75 and the swing of g off vcas} -440 245 0 0 0.2 0.2 {}
T {m18 (4/0.15) and m19 (1/0.15) short both filters while tsw is high; m18 is wide so that pf keeps up with pref after the pull-down} -440 460 0 0 0.2 0.2 {}
T {start-up timer} 400 140 0 0 0.3 0.3 {}
T {m20 holds t at vdd while en is low, then m21 (gated by en) lets c3 (0.53 pf) discharge through r17 to r20 (3.8 mohm):} 400 180 0 0 0.2 0.2 {}
T {tsw falls 1.9 to 3.4 us after en, after pref and pf have settled; an rc of res_high_po and mim slows with the diode's own settling} 400 205 0 0 0.2 0.2 {}
T {ipump: m36 (one offset unit, 55/1 over r36) and m38 (one vctrl unit, 44/1 over r38) under one cascode m37 (99/0.5):
exactly 1/24 of the ring cells by count, about 40 uA at the 800 mhz lock point} 1480 -520 0 0 0.2 0.2 {}
T {source degeneration, res_high_po, every unit over its own resistor (mult) so the ratios hold by count} 2080 -330 0 0 0.3 0.3 {}
T {reference cell and vctrl units (r30, r32, r34, r38), offset units (r12, r14, r16, r36)} 2080 -290 0 0 0.2 0.2 {}
T {m10, the slice, the local bias and the folding sources} 2080 -30 0 0 0.2 0.2 {}
T {amplifier mirror and its vbnc diode} 2080 570 0 0 0.2 0.2 {}
T {wire loads of the amplifier nodes} 2640 870 0 0 0.2 0.2 {}
T {off pull-up} 200 580 0 0 0.3 0.3 {}
T {m9 (4/0.15, gate en) joins pf to pref while en is low, so m3 lifts both to vdd and the cells stop within 0.2 us;} 200 620 0 0 0.2 0.2 {}
T {with en high its gate sits over 1 v above both, and what it leaks lands on pref, not on the 4 mohm node} 200 645 0 0 0.2 0.2 {}
T {start pull-down} 960 500 0 0 0.3 0.3 {}
T {r11 (1 mohm) and c4 (0.2 pf) delay en by about 0.15 us, and the nor m26 to m29 gives pd for that long after en rises} 960 540 0 0 0.2 0.2 {}
T {m41 (2/0.15) pulls pref, and pf through m18, below their level during pd, so that the offset diode m10 lifts both from below:} 960 565 0 0 0.2 0.2 {}
T {25 ua from the bias block alone would take 1.4 to 2.9 us to pull pf's 25 pf down from vdd} 960 590 0 0 0.2 0.2 {}
N -1780 -170 -1780 -130 {lab=fa}
N -1780 -130 -1780 -90 {lab=fa}
N -1780 -130 -1680 -130 {lab=fa}
N -1680 -130 -1680 120 {lab=fa}
N -1380 -170 -1380 -130 {lab=fb}
N -1380 -130 -1380 -90 {lab=fb}
N -1480 -130 -1380 -130 {lab=fb}
N -1480 -130 -1480 120 {lab=fb}
N -1620 60 -1590 60 {lab=vctrl}
N -1590 60 -1560 60 {lab=vctrl}
N -1560 60 -1560 150 {lab=vctrl}
N -1560 150 -1520 150 {lab=vctrl}
N -1860 150 -1720 150 {lab=xg}
N -1900 -300 -1900 150 {lab=xs}
N -1900 -300 -660 -300 {lab=xs}
N -660 -300 -660 40 {lab=xs}
N -660 40 -600 40 {lab=xs}
N -1680 180 -1680 230 {lab=sa}
N -1680 230 -1580 230 {lab=sa}
N -1680 230 -1680 370 {lab=sa}
N -1480 180 -1480 290 {lab=sb}
N -1580 290 -1480 290 {lab=sb}
N -1480 290 -1480 370 {lab=sb}
N -1780 -30 -1780 480 {lab=oa}
N -1780 480 -1780 530 {lab=oa}
N -1780 590 -1780 650 {lab=na}
N -1880 480 -1780 480 {lab=oa}
N -1880 480 -1880 680 {lab=oa}
N -1880 680 -1820 680 {lab=oa}
N -1880 680 -1880 780 {lab=oa}
N -1880 780 -1460 780 {lab=oa}
N -1460 680 -1460 780 {lab=oa}
N -1460 680 -1420 680 {lab=oa}
N -1380 590 -1380 650 {lab=nb}
N -1380 -30 -1380 0 {lab=g}
N -1380 0 -1380 530 {lab=g}
N -1380 0 -1200 0 {lab=g}
N -1200 0 -1200 30 {lab=g}
N -1200 -100 -1200 0 {lab=g}
N -1200 -270 -1200 -100 {lab=g}
N -1200 -100 -1100 -100 {lab=g}
N -1200 -270 -840 -270 {lab=g}
N -840 -270 860 -270 {lab=g}
N 860 -270 1020 -270 {lab=g}
N -840 -200 -820 -200 {lab=g}
N -840 -270 -840 -200 {lab=g}
N -780 -170 -780 -90 {lab=s0}
N -780 -30 -780 100 {lab=x}
N -780 100 -780 170 {lab=x}
N -780 100 -700 100 {lab=x}
N -700 100 -600 100 {lab=x}
N -600 100 -480 100 {lab=x}
N -600 40 -500 40 {lab=xs}
N -500 40 -480 40 {lab=xs}
N -500 -170 -500 40 {lab=xs}
N 220 -170 220 -90 {lab=so}
N 220 -30 220 0 {lab=pref}
N 220 0 220 160 {lab=pref}
N 220 160 320 160 {lab=pref}
N 140 160 220 160 {lab=pref}
N 320 130 320 160 {lab=pref}
N 420 -170 420 -130 {lab=sao}
N 420 -130 420 -90 {lab=sao}
N 580 -170 580 -130 {lab=sao}
N 580 -130 580 -90 {lab=sao}
N 420 -130 580 -130 {lab=sao}
N 740 -170 740 -130 {lab=sao}
N 740 -130 740 -90 {lab=sao}
N 580 -130 740 -130 {lab=sao}
N 740 -30 740 40 {lab=vring}
N 860 -270 860 -200 {lab=g}
N 1020 -270 1020 -200 {lab=g}
N 900 -170 900 -130 {lab=sat}
N 900 -130 900 -90 {lab=sat}
N 1060 -170 1060 -130 {lab=sat}
N 1060 -130 1060 -90 {lab=sat}
N 900 -130 1060 -130 {lab=sat}
N 420 -30 420 40 {lab=vring}
N 580 -30 580 40 {lab=vring}
N 900 -30 900 40 {lab=vring}
N 1060 -30 1060 40 {lab=vring}
N 420 40 580 40 {lab=vring}
N 580 40 740 40 {lab=vring}
N 740 40 900 40 {lab=vring}
N 900 40 1060 40 {lab=vring}
N 1060 40 1260 40 {lab=vring}
N 1260 40 1300 40 {lab=vring}
N -1680 1030 -1680 1080 {lab=vbn}
N -1680 1080 -1680 1120 {lab=vbn}
N -1740 1150 -1720 1150 {lab=vbn}
N -1740 1080 -1740 1150 {lab=vbn}
N -1740 1080 -1680 1080 {lab=vbn}
N -1680 1080 -1620 1080 {lab=vbn}
N -1380 1030 -1380 1080 {lab=vbnc}
N -1380 1080 -1380 1120 {lab=vbnc}
N -1440 1150 -1420 1150 {lab=vbnc}
N -1440 1080 -1440 1150 {lab=vbnc}
N -1440 1080 -1380 1080 {lab=vbnc}
N -1380 1080 -1320 1080 {lab=vbnc}
N -1080 900 -1080 970 {lab=vdc}
N -1080 1030 -1080 1080 {lab=vcd}
N -1080 1080 -1080 1120 {lab=vcd}
N -1140 1000 -1120 1000 {lab=vcd}
N -1140 1000 -1140 1080 {lab=vcd}
N -1140 1080 -1080 1080 {lab=vcd}
N -1080 1080 -1040 1080 {lab=vcd}
N -1000 1080 -900 1080 {lab=vcas}
N -680 1030 -680 1080 {lab=vbp}
N -680 1080 -680 1120 {lab=vbp}
N -740 1000 -720 1000 {lab=vbp}
N -740 1000 -740 1080 {lab=vbp}
N -740 1080 -680 1080 {lab=vbp}
N -680 1080 -620 1080 {lab=vbp}
N -1760 1450 -1720 1450 {lab=en}
N -1760 1450 -1760 1510 {lab=en}
N -1760 1510 -1760 1570 {lab=en}
N -1760 1570 -1720 1570 {lab=en}
N -1860 1510 -1760 1510 {lab=en}
N -1680 1480 -1680 1510 {lab=en_b}
N -1680 1510 -1680 1540 {lab=en_b}
N -1680 1510 -1600 1510 {lab=en_b}
N -420 300 -380 300 {lab=pref}
N -320 300 -280 300 {lab=rf1}
N -220 300 -180 300 {lab=rf2}
N -120 300 -80 300 {lab=rf3}
N -20 300 60 300 {lab=pf}
N 60 300 100 300 {lab=pf}
N -420 520 -380 520 {lab=vcd}
N -320 520 -280 520 {lab=rc1}
N -220 520 -140 520 {lab=vcas}
N 470 280 470 350 {lab=t}
N 470 350 470 420 {lab=t}
N 470 350 540 350 {lab=t}
N 540 350 610 350 {lab=t}
N 610 300 630 300 {lab=t}
N 610 300 610 350 {lab=t}
N 610 350 610 420 {lab=t}
N 610 420 630 420 {lab=t}
N 670 330 670 360 {lab=tb}
N 670 360 670 390 {lab=tb}
N 670 360 770 360 {lab=tb}
N 770 300 790 300 {lab=tb}
N 770 300 770 360 {lab=tb}
N 770 360 770 420 {lab=tb}
N 770 420 790 420 {lab=tb}
N 830 330 830 360 {lab=tsw}
N 830 360 830 390 {lab=tsw}
N 830 360 900 360 {lab=tsw}
N 1020 -270 1640 -270 {lab=g}
N 1640 -270 1640 -200 {lab=g}
N 1520 -170 1520 -130 {lab=sap}
N 1680 -170 1680 -130 {lab=sap}
N 1520 -130 1680 -130 {lab=sap}
N 1520 -130 1520 -90 {lab=sap}
N 1520 -30 1520 40 {lab=ipump}
N -1900 150 -1860 150 {}
N 1320 680 1320 720 {}
N 1320 780 1320 840 {}
N 1320 810 1480 810 {}
N 1480 810 1480 840 {}
C {ipin.sym} -1620 60 0 0 {name=p1 lab=vctrl}
C {ipin.sym} -1860 1510 0 0 {name=p2 lab=en}
C {iopin.sym} 220 0 0 0 {name=p3 lab=pref}
C {iopin.sym} 1300 40 0 0 {name=p4 lab=vring}
C {iopin.sym} 1520 40 0 0 {name=p7 lab=ipump}
C {iopin.sym} -1900 -380 0 1 {name=p5 lab=vdd}
C {iopin.sym} -1900 -340 0 1 {name=p6 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -1800 -200 0 0 {name=M54 L=2 W=20 nf=4 mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" as="'int((nf+2)/2)*W/nf*0.29'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -1780 -230 2 0 {name=l1 lab=s54}
C {lab_pin.sym} -1780 -200 2 0 {name=l2 lab=vdd}
C {lab_pin.sym} -1820 -200 0 0 {name=l3 lab=vbp}
C {sky130_fd_pr/pfet_01v8.sym} -1400 -200 0 0 {name=M55 L=2 W=20 nf=4 mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" as="'int((nf+2)/2)*W/nf*0.29'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -1380 -230 2 0 {name=l4 lab=s55}
C {lab_pin.sym} -1380 -200 2 0 {name=l5 lab=vdd}
C {lab_pin.sym} -1420 -200 0 0 {name=l6 lab=vbp}
C {sky130_fd_pr/pfet_01v8.sym} -1800 -60 0 0 {name=M56 L=0.5 W=20 nf=4 mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" as="'int((nf+2)/2)*W/nf*0.29'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -1780 -60 2 0 {name=l7 lab=vdd}
C {lab_pin.sym} -1820 -60 0 0 {name=l8 lab=vcas}
C {sky130_fd_pr/pfet_01v8.sym} -1400 -60 0 0 {name=M57 L=0.5 W=20 nf=4 mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" as="'int((nf+2)/2)*W/nf*0.29'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -1380 -60 2 0 {name=l9 lab=vdd}
C {lab_pin.sym} -1420 -60 0 0 {name=l10 lab=vcas}
C {sky130_fd_pr/nfet_03v3_nvt.sym} -1700 150 0 0 {name=M50 L=0.9 W=16 nf=4 mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" as="'int((nf+2)/2)*W/nf*0.29'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} -1680 150 2 0 {name=l11 lab=vss}
C {sky130_fd_pr/nfet_03v3_nvt.sym} -1500 150 0 0 {name=M51 L=0.9 W=16 nf=4 mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" as="'int((nf+2)/2)*W/nf*0.29'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} -1480 150 2 0 {name=l12 lab=vss}
C {capa.sym} -1590 90 0 0 {name=C15 m=1 value=4f}
C {lab_pin.sym} -1590 120 0 0 {name=l13 lab=vss}
C {sky130_fd_pr/res_high_po.sym} -1580 260 0 0 {name=R3 W=0.35 L=3 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -1600 260 0 0 {name=l14 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -1700 400 0 0 {name=M52 L=4 W=36 nf=1 mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" as="'int((nf+2)/2)*W/nf*0.29'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -1720 400 0 0 {name=l15 lab=vbn}
C {lab_pin.sym} -1680 430 2 0 {name=l16 lab=vss}
C {lab_pin.sym} -1680 400 2 0 {name=l17 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -1500 400 0 0 {name=M53 L=4 W=36 nf=1 mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" as="'int((nf+2)/2)*W/nf*0.29'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -1520 400 0 0 {name=l18 lab=vbn}
C {lab_pin.sym} -1480 430 2 0 {name=l19 lab=vss}
C {lab_pin.sym} -1480 400 2 0 {name=l20 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -1800 560 0 0 {name=M58 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" as="'int((nf+2)/2)*W/nf*0.29'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -1820 560 0 0 {name=l21 lab=vbnc}
C {lab_pin.sym} -1780 560 2 0 {name=l22 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -1800 680 0 0 {name=M59 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" as="'int((nf+2)/2)*W/nf*0.29'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -1780 710 2 0 {name=l23 lab=s59}
C {lab_pin.sym} -1780 680 2 0 {name=l24 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -1400 560 0 0 {name=M60 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" as="'int((nf+2)/2)*W/nf*0.29'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -1420 560 0 0 {name=l25 lab=vbnc}
C {lab_pin.sym} -1380 560 2 0 {name=l26 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -1400 680 0 0 {name=M61 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" as="'int((nf+2)/2)*W/nf*0.29'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -1380 710 2 0 {name=l27 lab=s61}
C {lab_pin.sym} -1380 680 2 0 {name=l28 lab=vss}
C {capa.sym} -1200 60 0 0 {name=C11 m=1 value=60f}
C {lab_pin.sym} -1200 90 2 0 {name=l29 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -1120 -130 0 0 {name=M4 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" as="'int((nf+2)/2)*W/nf*0.29'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -1100 -160 2 0 {name=l30 lab=vdd}
C {lab_pin.sym} -1100 -130 2 0 {name=l31 lab=vdd}
C {lab_pin.sym} -1140 -130 0 0 {name=l32 lab=en}
C {sky130_fd_pr/pfet_01v8.sym} -800 -200 0 0 {name=M30 L=1 W=528 nf=96 mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" as="'int((nf+2)/2)*W/nf*0.29'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -780 -230 2 0 {name=l33 lab=s30}
C {lab_pin.sym} -780 -200 2 0 {name=l34 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} -800 -60 0 0 {name=M31 L=0.5 W=528 nf=96 mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" as="'int((nf+2)/2)*W/nf*0.29'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -780 -60 2 0 {name=l35 lab=vdd}
C {lab_pin.sym} -820 -60 0 0 {name=l36 lab=vcas}
C {sky130_fd_pr/res_high_po.sym} -780 200 0 0 {name=R1 W=2 L=28.74 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -780 230 2 0 {name=l37 lab=vss}
C {lab_pin.sym} -800 200 0 0 {name=l38 lab=vss}
C {capa.sym} -700 130 0 0 {name=C14 m=1 value=30f}
C {lab_pin.sym} -700 160 2 0 {name=l39 lab=vss}
C {sky130_fd_pr/res_high_po.sym} -600 70 0 0 {name=R2 W=1 L=192 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -620 70 0 0 {name=l40 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} -480 70 2 0 {name=C1 model=cap_mim_m3_1 W=100 L=100 MF=1 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -520 -200 0 0 {name=M40 L=8 W=52 nf=1 mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" as="'int((nf+2)/2)*W/nf*0.29'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -500 -230 2 0 {name=l41 lab=s40}
C {lab_pin.sym} -500 -200 2 0 {name=l42 lab=vdd}
C {lab_pin.sym} -540 -200 0 0 {name=l43 lab=pf}
C {sky130_fd_pr/pfet_01v8.sym} 200 -200 0 0 {name=M10 L=1 W=47.45 nf=10 mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" as="'int((nf+2)/2)*W/nf*0.29'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -230 2 0 {name=l68 lab=s10}
C {lab_pin.sym} 220 -200 2 0 {name=l69 lab=vdd}
C {lab_pin.sym} 180 -200 0 0 {name=l70 lab=pref}
C {sky130_fd_pr/pfet_01v8.sym} 200 -60 0 0 {name=M11 L=0.5 W=47.45 nf=10 mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" as="'int((nf+2)/2)*W/nf*0.29'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -60 2 0 {name=l71 lab=vdd}
C {lab_pin.sym} 180 -60 0 0 {name=l72 lab=vcas}
C {capa.sym} 140 190 0 0 {name=C12 m=1 value=10f}
C {lab_pin.sym} 140 220 2 0 {name=l73 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 100 0 0 {name=M3 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" as="'int((nf+2)/2)*W/nf*0.29'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 70 2 0 {name=l74 lab=vdd}
C {lab_pin.sym} 320 100 2 0 {name=l75 lab=vdd}
C {lab_pin.sym} 280 100 0 0 {name=l76 lab=en}
C {sky130_fd_pr/pfet_01v8.sym} 400 -200 0 0 {name=M12 L=1 W=550 nf=100 mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" as="'int((nf+2)/2)*W/nf*0.29'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -230 2 0 {name=l77 lab=s12}
C {lab_pin.sym} 420 -200 2 0 {name=l78 lab=vdd}
C {lab_pin.sym} 380 -200 0 0 {name=l79 lab=pf}
C {sky130_fd_pr/pfet_01v8.sym} 400 -60 0 0 {name=M13 L=0.5 W=550 nf=100 mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" as="'int((nf+2)/2)*W/nf*0.29'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -60 2 0 {name=l80 lab=vdd}
C {lab_pin.sym} 380 -60 0 0 {name=l81 lab=vcas}
C {sky130_fd_pr/pfet_01v8.sym} 560 -200 0 0 {name=M14 L=1 W=550 nf=100 mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" as="'int((nf+2)/2)*W/nf*0.29'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 -230 2 0 {name=l82 lab=s14}
C {lab_pin.sym} 580 -200 2 0 {name=l83 lab=vdd}
C {lab_pin.sym} 540 -200 0 0 {name=l84 lab=pf}
C {sky130_fd_pr/pfet_01v8.sym} 560 -60 0 0 {name=M15 L=0.5 W=550 nf=100 mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" as="'int((nf+2)/2)*W/nf*0.29'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 -60 2 0 {name=l85 lab=vdd}
C {lab_pin.sym} 540 -60 0 0 {name=l86 lab=vcas}
C {sky130_fd_pr/pfet_01v8.sym} 720 -200 0 0 {name=M16 L=1 W=220 nf=40 mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" as="'int((nf+2)/2)*W/nf*0.29'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 -230 2 0 {name=l145 lab=s16}
C {lab_pin.sym} 740 -200 2 0 {name=l146 lab=vdd}
C {lab_pin.sym} 700 -200 0 0 {name=l147 lab=pf}
C {sky130_fd_pr/pfet_01v8.sym} 720 -60 0 0 {name=M17 L=0.5 W=220 nf=40 mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" as="'int((nf+2)/2)*W/nf*0.29'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 -60 2 0 {name=l148 lab=vdd}
C {lab_pin.sym} 700 -60 0 0 {name=l149 lab=vcas}
C {sky130_fd_pr/pfet_01v8.sym} 880 -200 0 0 {name=M32 L=1 W=528 nf=96 mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" as="'int((nf+2)/2)*W/nf*0.29'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 900 -230 2 0 {name=l87 lab=s32}
C {lab_pin.sym} 900 -200 2 0 {name=l88 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 880 -60 0 0 {name=M33 L=0.5 W=528 nf=96 mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" as="'int((nf+2)/2)*W/nf*0.29'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 900 -60 2 0 {name=l89 lab=vdd}
C {lab_pin.sym} 860 -60 0 0 {name=l90 lab=vcas}
C {sky130_fd_pr/pfet_01v8.sym} 1040 -200 0 0 {name=M34 L=1 W=528 nf=96 mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" as="'int((nf+2)/2)*W/nf*0.29'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 -230 2 0 {name=l91 lab=s34}
C {lab_pin.sym} 1060 -200 2 0 {name=l92 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1040 -60 0 0 {name=M35 L=0.5 W=528 nf=96 mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" as="'int((nf+2)/2)*W/nf*0.29'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 -60 2 0 {name=l93 lab=vdd}
C {lab_pin.sym} 1020 -60 0 0 {name=l94 lab=vcas}
C {capa.sym} 1260 70 0 0 {name=C10 m=1 value=30f}
C {lab_pin.sym} 1260 100 2 0 {name=l99 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -1700 1000 0 0 {name=M70 L=1 W=31 nf=6 mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" as="'int((nf+2)/2)*W/nf*0.29'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -1680 970 2 0 {name=l100 lab=s70}
C {lab_pin.sym} -1680 1000 2 0 {name=l101 lab=vdd}
C {lab_pin.sym} -1720 1000 0 0 {name=l102 lab=pf}
C {sky130_fd_pr/nfet_01v8.sym} -1700 1150 0 0 {name=M71 L=4 W=24 nf=1 mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" as="'int((nf+2)/2)*W/nf*0.29'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -1680 1180 2 0 {name=l103 lab=vss}
C {lab_pin.sym} -1680 1150 2 0 {name=l104 lab=vss}
C {lab_pin.sym} -1620 1080 2 0 {name=l105 lab=vbn}
C {sky130_fd_pr/pfet_01v8.sym} -1400 1000 0 0 {name=M72 L=1 W=6.5 nf=1 mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" as="'int((nf+2)/2)*W/nf*0.29'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -1380 970 2 0 {name=l106 lab=s72}
C {lab_pin.sym} -1380 1000 2 0 {name=l107 lab=vdd}
C {lab_pin.sym} -1420 1000 0 0 {name=l108 lab=pf}
C {sky130_fd_pr/nfet_01v8.sym} -1400 1150 0 0 {name=M73 L=6 W=1 nf=1 mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" as="'int((nf+2)/2)*W/nf*0.29'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -1380 1180 2 0 {name=l109 lab=s73}
C {lab_pin.sym} -1380 1150 2 0 {name=l110 lab=vss}
C {lab_pin.sym} -1320 1080 2 0 {name=l111 lab=vbnc}
C {sky130_fd_pr/pfet_01v8.sym} -1100 870 0 0 {name=M8 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" as="'int((nf+2)/2)*W/nf*0.29'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -1080 840 2 0 {name=l112 lab=vdd}
C {lab_pin.sym} -1080 870 2 0 {name=l113 lab=vdd}
C {lab_pin.sym} -1120 870 0 0 {name=l114 lab=en_b}
C {sky130_fd_pr/pfet_01v8.sym} -1100 1000 0 0 {name=M74 L=2 W=6 nf=1 mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" as="'int((nf+2)/2)*W/nf*0.29'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -1080 1000 2 0 {name=l115 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -1100 1150 0 0 {name=M75 L=4 W=14.4 nf=1 mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" as="'int((nf+2)/2)*W/nf*0.29'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -1120 1150 0 0 {name=l116 lab=vbn}
C {lab_pin.sym} -1080 1180 2 0 {name=l117 lab=vss}
C {lab_pin.sym} -1080 1150 2 0 {name=l118 lab=vss}
C {lab_pin.sym} -1040 1080 2 0 {name=l150 lab=vcd}
C {sky130_fd_pr/cap_mim_m3_1.sym} -1000 1110 2 0 {name=C2 model=cap_mim_m3_1 W=38 L=38 MF=1 spiceprefix=X}
C {lab_pin.sym} -1000 1140 2 0 {name=l119 lab=vdd}
C {capa.sym} -900 1110 0 0 {name=C13 m=1 value=10f}
C {lab_pin.sym} -900 1140 2 0 {name=l120 lab=vss}
C {lab_pin.sym} -900 1080 2 0 {name=l121 lab=vcas}
C {sky130_fd_pr/pfet_01v8.sym} -700 1000 0 0 {name=M76 L=2 W=20 nf=4 mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" as="'int((nf+2)/2)*W/nf*0.29'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -680 970 2 0 {name=l122 lab=s76}
C {lab_pin.sym} -680 1000 2 0 {name=l123 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -700 1150 0 0 {name=M77 L=4 W=60 nf=1 mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" as="'int((nf+2)/2)*W/nf*0.29'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -720 1150 0 0 {name=l124 lab=vbn}
C {lab_pin.sym} -680 1180 2 0 {name=l125 lab=vss}
C {lab_pin.sym} -680 1150 2 0 {name=l126 lab=vss}
C {lab_pin.sym} -620 1080 2 0 {name=l127 lab=vbp}
C {sky130_fd_pr/nfet_01v8.sym} -1600 1300 0 0 {name=M6 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" as="'int((nf+2)/2)*W/nf*0.29'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -1580 1270 2 0 {name=l128 lab=vbn}
C {lab_pin.sym} -1620 1300 0 0 {name=l129 lab=en_b}
C {lab_pin.sym} -1580 1330 2 0 {name=l130 lab=vss}
C {lab_pin.sym} -1580 1300 2 0 {name=l131 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -1300 1300 0 0 {name=M7 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" as="'int((nf+2)/2)*W/nf*0.29'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -1280 1270 2 0 {name=l132 lab=vbnc}
C {lab_pin.sym} -1320 1300 0 0 {name=l133 lab=en_b}
C {lab_pin.sym} -1280 1330 2 0 {name=l134 lab=vss}
C {lab_pin.sym} -1280 1300 2 0 {name=l135 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -1000 1300 0 0 {name=M5 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" as="'int((nf+2)/2)*W/nf*0.29'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -980 1270 2 0 {name=l136 lab=vcas}
C {lab_pin.sym} -1020 1300 0 0 {name=l137 lab=en_b}
C {lab_pin.sym} -980 1330 2 0 {name=l138 lab=vss}
C {lab_pin.sym} -980 1300 2 0 {name=l139 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -1700 1450 0 0 {name=M1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" as="'int((nf+2)/2)*W/nf*0.29'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -1680 1420 2 0 {name=l140 lab=vdd}
C {lab_pin.sym} -1680 1450 2 0 {name=l141 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -1700 1570 0 0 {name=M2 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" as="'int((nf+2)/2)*W/nf*0.29'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -1680 1600 2 0 {name=l142 lab=vss}
C {lab_pin.sym} -1680 1570 2 0 {name=l143 lab=vss}
C {lab_pin.sym} -1600 1510 2 0 {name=l144 lab=en_b}
C {lab_pin.sym} -420 300 0 0 {name=l151 lab=pref}
C {sky130_fd_pr/res_high_po.sym} -350 300 3 0 {name=R4 W=0.35 L=1000 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} -250 300 3 0 {name=R5 W=0.35 L=1000 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} -150 300 3 0 {name=R6 W=0.35 L=1000 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} -50 300 3 0 {name=R7 W=0.35 L=1000 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 60 300 2 0 {name=l152 lab=pf}
C {lab_pin.sym} -350 320 0 0 {name=l153 lab=vss}
C {lab_pin.sym} -250 320 0 0 {name=l154 lab=vss}
C {lab_pin.sym} -150 320 0 0 {name=l155 lab=vss}
C {lab_pin.sym} -50 320 0 0 {name=l156 lab=vss}
C {capa.sym} 100 330 0 0 {name=C16 m=1 value=20f}
C {lab_pin.sym} 100 360 2 0 {name=l157 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -200 400 0 0 {name=M18 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" as="'int((nf+2)/2)*W/nf*0.29'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 370 2 0 {name=l158 lab=pref}
C {lab_pin.sym} -220 400 0 0 {name=l159 lab=tsw}
C {lab_pin.sym} -180 430 2 0 {name=l160 lab=pf}
C {lab_pin.sym} -180 400 2 0 {name=l161 lab=vss}
C {lab_pin.sym} -420 520 0 0 {name=l162 lab=vcd}
C {sky130_fd_pr/res_high_po.sym} -350 520 3 0 {name=R8 W=0.35 L=1000 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} -250 520 3 0 {name=R9 W=0.35 L=1000 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -140 520 2 0 {name=l163 lab=vcas}
C {lab_pin.sym} -350 540 0 0 {name=l164 lab=vss}
C {lab_pin.sym} -250 540 0 0 {name=l165 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -200 620 0 0 {name=M19 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" as="'int((nf+2)/2)*W/nf*0.29'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 590 2 0 {name=l166 lab=vcd}
C {lab_pin.sym} -220 620 0 0 {name=l167 lab=tsw}
C {lab_pin.sym} -180 650 2 0 {name=l168 lab=vcas}
C {lab_pin.sym} -180 620 2 0 {name=l169 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 450 250 0 0 {name=M20 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" as="'int((nf+2)/2)*W/nf*0.29'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 470 220 2 0 {name=l170 lab=vdd}
C {lab_pin.sym} 470 250 2 0 {name=l171 lab=vdd}
C {lab_pin.sym} 430 250 0 0 {name=l172 lab=en}
C {sky130_fd_pr/nfet_01v8.sym} 450 450 0 0 {name=M21 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" as="'int((nf+2)/2)*W/nf*0.29'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 430 450 0 0 {name=l173 lab=en}
C {lab_pin.sym} 470 480 2 0 {name=l174 lab=tr}
C {lab_pin.sym} 470 450 2 0 {name=l175 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 540 380 0 0 {name=C3 model=cap_mim_m3_1 W=16.3 L=16.3 MF=1 spiceprefix=X}
C {lab_pin.sym} 540 410 2 0 {name=l176 lab=vss}
C {lab_wire.sym} 510 350 0 0 {name=l177 lab=t}
C {sky130_fd_pr/pfet_01v8.sym} 650 300 0 0 {name=M22 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" as="'int((nf+2)/2)*W/nf*0.29'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 670 270 2 0 {name=l178 lab=vdd}
C {lab_pin.sym} 670 300 2 0 {name=l179 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 650 420 0 0 {name=M23 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" as="'int((nf+2)/2)*W/nf*0.29'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 670 450 2 0 {name=l180 lab=vss}
C {lab_pin.sym} 670 420 2 0 {name=l181 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 810 300 0 0 {name=M24 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" as="'int((nf+2)/2)*W/nf*0.29'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 830 270 2 0 {name=l182 lab=vdd}
C {lab_pin.sym} 830 300 2 0 {name=l183 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 810 420 0 0 {name=M25 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" as="'int((nf+2)/2)*W/nf*0.29'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 830 450 2 0 {name=l184 lab=vss}
C {lab_pin.sym} 830 420 2 0 {name=l185 lab=vss}
C {lab_pin.sym} 900 360 2 0 {name=l186 lab=tsw}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -200 0 0 {name=M36 L=1 W=55 nf=10 mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" as="'int((nf+2)/2)*W/nf*0.29'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -230 2 0 {name=l300 lab=s36}
C {lab_pin.sym} 1520 -200 2 0 {name=l301 lab=vdd}
C {lab_pin.sym} 1480 -200 0 0 {name=l302 lab=pf}
C {sky130_fd_pr/pfet_01v8.sym} 1660 -200 0 0 {name=M38 L=1 W=44 nf=8 mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" as="'int((nf+2)/2)*W/nf*0.29'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1680 -230 2 0 {name=l303 lab=s38}
C {lab_pin.sym} 1680 -200 2 0 {name=l304 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -60 0 0 {name=M37 L=0.5 W=99 nf=18 mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" as="'int((nf+2)/2)*W/nf*0.29'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -60 2 0 {name=l306 lab=vdd}
C {lab_pin.sym} 1480 -60 0 0 {name=l307 lab=vcas}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 400 0 0 {name=C20 model=cap_mim_m3_1 W=112 L=112 MF=1 spiceprefix=X}
C {lab_pin.sym} 2100 370 2 0 {name=l901 lab=vdd}
C {lab_pin.sym} 2100 430 2 0 {name=l902 lab=pf}
C {sky130_fd_pr/res_high_po.sym} 2100 -200 0 0 {name=R30 W=1 L=19.62 model=res_high_po spiceprefix=X mult=12}
C {lab_pin.sym} 2100 -230 2 0 {name=l901 lab=vdd}
C {lab_pin.sym} 2100 -170 2 0 {name=l902 lab=s30}
C {lab_pin.sym} 2080 -200 0 0 {name=l903 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2240 -200 0 0 {name=R32 W=1 L=19.62 model=res_high_po spiceprefix=X mult=12}
C {lab_pin.sym} 2240 -230 2 0 {name=l904 lab=vdd}
C {lab_pin.sym} 2240 -170 2 0 {name=l905 lab=s32}
C {lab_pin.sym} 2220 -200 0 0 {name=l906 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2380 -200 0 0 {name=R34 W=1 L=19.62 model=res_high_po spiceprefix=X mult=12}
C {lab_pin.sym} 2380 -230 2 0 {name=l907 lab=vdd}
C {lab_pin.sym} 2380 -170 2 0 {name=l908 lab=s34}
C {lab_pin.sym} 2360 -200 0 0 {name=l909 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2520 -200 0 0 {name=R38 W=1 L=19.62 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2520 -230 2 0 {name=l910 lab=vdd}
C {lab_pin.sym} 2520 -170 2 0 {name=l911 lab=s38}
C {lab_pin.sym} 2500 -200 0 0 {name=l912 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2660 -200 0 0 {name=R12 W=1 L=11.11 model=res_high_po spiceprefix=X mult=10}
C {lab_pin.sym} 2660 -230 2 0 {name=l913 lab=vdd}
C {lab_pin.sym} 2660 -170 2 0 {name=l914 lab=s12}
C {lab_pin.sym} 2640 -200 0 0 {name=l915 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2800 -200 0 0 {name=R14 W=1 L=11.11 model=res_high_po spiceprefix=X mult=10}
C {lab_pin.sym} 2800 -230 2 0 {name=l916 lab=vdd}
C {lab_pin.sym} 2800 -170 2 0 {name=l917 lab=s14}
C {lab_pin.sym} 2780 -200 0 0 {name=l918 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2940 -200 0 0 {name=R16 W=1 L=11.11 model=res_high_po spiceprefix=X mult=4}
C {lab_pin.sym} 2940 -230 2 0 {name=l919 lab=vdd}
C {lab_pin.sym} 2940 -170 2 0 {name=l920 lab=s16}
C {lab_pin.sym} 2920 -200 0 0 {name=l921 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 3080 -200 0 0 {name=R36 W=1 L=11.11 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3080 -230 2 0 {name=l922 lab=vdd}
C {lab_pin.sym} 3080 -170 2 0 {name=l923 lab=s36}
C {lab_pin.sym} 3060 -200 0 0 {name=l924 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2100 100 0 0 {name=R10 W=1 L=13.16 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2100 70 2 0 {name=l925 lab=vdd}
C {lab_pin.sym} 2100 130 2 0 {name=l926 lab=s10}
C {lab_pin.sym} 2080 100 0 0 {name=l927 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2240 100 0 0 {name=R40 W=1 L=104.6 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2240 70 2 0 {name=l928 lab=vdd}
C {lab_pin.sym} 2240 130 2 0 {name=l929 lab=s40}
C {lab_pin.sym} 2220 100 0 0 {name=l930 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2380 100 0 0 {name=R70 W=1 L=20.8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2380 70 2 0 {name=l931 lab=vdd}
C {lab_pin.sym} 2380 130 2 0 {name=l932 lab=s70}
C {lab_pin.sym} 2360 100 0 0 {name=l933 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2520 100 0 0 {name=R72 W=1 L=104.6 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2520 70 2 0 {name=l934 lab=vdd}
C {lab_pin.sym} 2520 130 2 0 {name=l935 lab=s72}
C {lab_pin.sym} 2500 100 0 0 {name=l936 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2660 100 0 0 {name=R54 W=1 L=14.28 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2660 70 2 0 {name=l937 lab=vdd}
C {lab_pin.sym} 2660 130 2 0 {name=l938 lab=s54}
C {lab_pin.sym} 2640 100 0 0 {name=l939 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2800 100 0 0 {name=R55 W=1 L=14.28 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2800 70 2 0 {name=l940 lab=vdd}
C {lab_pin.sym} 2800 130 2 0 {name=l941 lab=s55}
C {lab_pin.sym} 2780 100 0 0 {name=l942 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2940 100 0 0 {name=R76 W=1 L=14.28 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2940 70 2 0 {name=l943 lab=vdd}
C {lab_pin.sym} 2940 130 2 0 {name=l944 lab=s76}
C {lab_pin.sym} 2920 100 0 0 {name=l945 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2100 700 0 0 {name=R59 W=1 L=50.8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2100 670 2 0 {name=l946 lab=s59}
C {lab_pin.sym} 2100 730 2 0 {name=l947 lab=vss}
C {lab_pin.sym} 2080 700 0 0 {name=l948 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2240 700 0 0 {name=R61 W=1 L=50.8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2240 670 2 0 {name=l949 lab=s61}
C {lab_pin.sym} 2240 730 2 0 {name=l950 lab=vss}
C {lab_pin.sym} 2220 700 0 0 {name=l951 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2380 700 0 0 {name=R73 W=1 L=103.15 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2380 670 2 0 {name=l952 lab=s73}
C {lab_pin.sym} 2380 730 2 0 {name=l953 lab=vss}
C {lab_pin.sym} 2360 700 0 0 {name=l954 lab=vss}
C {lab_pin.sym} -1780 -170 2 0 {name=l955 lab=fa}
C {lab_pin.sym} -1380 -170 2 0 {name=l956 lab=fb}
C {lab_pin.sym} -1880 480 0 0 {name=l957 lab=oa}
C {capa.sym} 2660 1000 0 0 {name=C17 m=1 value=12f}
C {lab_pin.sym} 2660 970 2 0 {name=l958 lab=fa}
C {lab_pin.sym} 2660 1030 2 0 {name=l959 lab=vss}
C {capa.sym} 2780 1000 0 0 {name=C18 m=1 value=12f}
C {lab_pin.sym} 2780 970 2 0 {name=l960 lab=fb}
C {lab_pin.sym} 2780 1030 2 0 {name=l961 lab=vss}
C {capa.sym} 2900 1000 0 0 {name=C19 m=1 value=8f}
C {lab_pin.sym} 2900 970 2 0 {name=l962 lab=oa}
C {lab_pin.sym} 2900 1030 2 0 {name=l963 lab=vss}
C {capa.sym} 3020 1000 0 0 {name=C22 m=1 value=40f}
C {lab_pin.sym} 3020 970 2 0 {name=l964 lab=xs}
C {lab_pin.sym} 3020 1030 2 0 {name=l965 lab=vss}
C {lab_pin.sym} -1860 150 0 0 {name=l1051 lab=xs}
C {sky130_fd_pr/res_high_po.sym} 600 650 0 0 {name=R17 W=0.35 L=1000 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 620 2 0 {name=l1000 lab=tr}
C {lab_pin.sym} 600 680 2 0 {name=l1001 lab=tr1}
C {lab_pin.sym} 580 650 0 0 {name=l1002 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 700 650 0 0 {name=R18 W=0.35 L=1000 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 700 620 2 0 {name=l1003 lab=tr1}
C {lab_pin.sym} 700 680 2 0 {name=l1004 lab=tr2}
C {lab_pin.sym} 680 650 0 0 {name=l1005 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 800 650 0 0 {name=R19 W=0.35 L=1000 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 620 2 0 {name=l1006 lab=tr2}
C {lab_pin.sym} 800 680 2 0 {name=l1007 lab=tr3}
C {lab_pin.sym} 780 650 0 0 {name=l1008 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 900 650 0 0 {name=R20 W=0.35 L=1000 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 900 620 2 0 {name=l1009 lab=tr3}
C {lab_pin.sym} 900 680 2 0 {name=l1010 lab=vss}
C {lab_pin.sym} 880 650 0 0 {name=l1011 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 800 0 0 {name=M9 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" as="'int((nf+2)/2)*W/nf*0.29'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 770 2 0 {name=l1020 lab=pref}
C {lab_pin.sym} 280 800 0 0 {name=l1021 lab=en}
C {lab_pin.sym} 320 830 2 0 {name=l1022 lab=pf}
C {lab_pin.sym} 320 800 2 0 {name=l1023 lab=vdd}
C {sky130_fd_pr/res_high_po.sym} 1000 700 0 0 {name=R11 W=0.35 L=1000 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1000 670 2 0 {name=l1030 lab=en}
C {lab_pin.sym} 1000 730 2 0 {name=l1031 lab=ed}
C {lab_pin.sym} 980 700 0 0 {name=l1032 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 760 0 0 {name=C4 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 1100 730 2 0 {name=l1033 lab=ed}
C {lab_pin.sym} 1100 790 2 0 {name=l1034 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1300 650 0 0 {name=M26 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" as="'int((nf+2)/2)*W/nf*0.29'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 620 2 0 {name=l1035 lab=vdd}
C {lab_pin.sym} 1280 650 0 0 {name=l1036 lab=en_b}
C {lab_pin.sym} 1320 650 2 0 {name=l1037 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1300 750 0 0 {name=M27 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" as="'int((nf+2)/2)*W/nf*0.29'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 750 0 0 {name=l1038 lab=ed}
C {lab_pin.sym} 1320 750 2 0 {name=l1039 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1300 870 0 0 {name=M28 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" as="'int((nf+2)/2)*W/nf*0.29'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1460 870 0 0 {name=M29 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" as="'int((nf+2)/2)*W/nf*0.29'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 870 0 0 {name=l1040 lab=en_b}
C {lab_pin.sym} 1320 900 2 0 {name=l1041 lab=vss}
C {lab_pin.sym} 1320 870 2 0 {name=l1042 lab=vss}
C {lab_pin.sym} 1440 870 0 0 {name=l1043 lab=ed}
C {lab_pin.sym} 1480 900 2 0 {name=l1044 lab=vss}
C {lab_pin.sym} 1480 870 2 0 {name=l1045 lab=vss}
C {lab_pin.sym} 1480 810 2 0 {name=l1046 lab=pd}
C {sky130_fd_pr/nfet_01v8.sym} 1650 870 0 0 {name=M41 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" as="'int((nf+2)/2)*W/nf*0.29'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1670 840 2 0 {name=l1047 lab=pref}
C {lab_pin.sym} 1630 870 0 0 {name=l1048 lab=pd}
C {lab_pin.sym} 1670 900 2 0 {name=l1049 lab=vss}
C {lab_pin.sym} 1670 870 2 0 {name=l1050 lab=vss}
