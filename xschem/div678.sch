v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {ratio decode} -1250 -760 0 0 0.3 0.3 {}
T {stage 0 with the ratio feedback} -50 -760 0 0 0.3 0.3 {}
T {stage 1} 1700 -760 0 0 0.3 0.3 {}
T {stage 2 with the state repair term} 3150 -760 0 0 0.3 0.3 {}
T {it takes q1 | q0 & q2, which equals q1 in every counting state and leads any other state back into the count} 3150 -725 0 0 0.2 0.2 {}
T {stage 3} 4960 -760 0 0 0.3 0.3 {}
T {count bit inverters} 6380 -760 0 0 0.3 0.3 {}
T {fb driver} 6380 -230 0 0 0.3 0.3 {}
T {estimated wire loads, 2 fF per 10 um of metal1} -1140 40 0 0 0.3 0.3 {}
T {w 0.84: minimum, static or light load} -1170 -418 0 0 0.2 0.2 {}
T {w 0.42: p/n 2} -1170 -298 0 0 0.2 0.2 {}
T {w 0.84: static} -870 -498 0 0 0.2 0.2 {}
T {w 0.84: static} -870 -418 0 0 0.2 0.2 {}
T {w 0.42: static} -870 -298 0 0 0.2 0.2 {}
T {w 0.42: static} -590 -298 0 0 0.2 0.2 {}
T {w 0.84: minimum, static or light load} -350 -418 0 0 0.2 0.2 {}
T {w 0.42: p/n 2} -350 -298 0 0 0.2 0.2 {}
T {w 0.84: minimum, static or light load} -1170 -118 0 0 0.2 0.2 {}
T {w 0.42: p/n 2} -1170 2 0 0 0.2 0.2 {}
T {w 1.5: cuts the pull-up in reset} 30 -618 0 0 0.2 0.2 {}
T {w 1.2: four in series} 30 -538 0 0 0.2 0.2 {}
T {w 1.2: four in series} 30 -458 0 0 0.2 0.2 {}
T {w 1.5: fourth in series} 30 -378 0 0 0.2 0.2 {}
T {w 1.2: four in series} 330 -538 0 0 0.2 0.2 {}
T {w 1.2: four in series} 330 -458 0 0 0.2 0.2 {}
T {w 0.8: two in series} 30 -278 0 0 0.2 0.2 {}
T {w 0.8: two in series} 30 -198 0 0 0.2 0.2 {}
T {w 0.8: two in series} 330 -278 0 0 0.2 0.2 {}
T {w 0.8: two in series} 330 -198 0 0 0.2 0.2 {}
T {w 0.42: holds first low in reset} 630 -278 0 0 0.2 0.2 {}
T {w 0.8: precharge within half a cycle} 930 -418 0 0 0.2 0.2 {}
T {w 1: evaluates ahead of the output latch} 930 -298 0 0 0.2 0.2 {}
T {w 1: as MN02} 930 -218 0 0 0.2 0.2 {}
T {w 1: drives two or three gates} 1230 -418 0 0 0.2 0.2 {}
T {w 0.6: as MN04} 1230 -218 0 0 0.2 0.2 {}
T {MN04, w 0.6: weaker than MN02 and MN03,} 1000 -160 0 0 0.2 0.2 {}
T {to keep the dip on a held high small} 1000 -140 0 0 0.2 0.2 {}
T {MN06, w 0.42: holds state with the clock stopped} 1000 -115 0 0 0.2 0.2 {}
T {w 1.2: two in series} 1830 -458 0 0 0.2 0.2 {}
T {w 1.2: in series with the data device} 1830 -378 0 0 0.2 0.2 {}
T {w 0.42: holds first high in reset} 2130 -378 0 0 0.2 0.2 {}
T {w 0.84: two in series} 1830 -278 0 0 0.2 0.2 {}
T {w 0.84: cuts the pull-down in reset} 1830 -198 0 0 0.2 0.2 {}
T {output latch as stage 0} 2360 -150 0 0 0.2 0.2 {}
T {w 0.42: holds state with the clock stopped} 2960 -560 0 0 0.2 0.2 {}
T {w 1.5: cuts the pull-up in reset} 3290 -618 0 0 0.2 0.2 {}
T {w 1.2: three in series} 3290 -518 0 0 0.2 0.2 {}
T {w 1.2: in series with the data devices} 3290 -378 0 0 0.2 0.2 {}
T {w 1.2: four in series} 3590 -538 0 0 0.2 0.2 {}
T {w 1.2: four in series} 3590 -458 0 0 0.2 0.2 {}
T {w 0.84: two in series} 3290 -278 0 0 0.2 0.2 {}
T {w 0.84: two in series} 3290 -198 0 0 0.2 0.2 {}
T {w 0.84: two in series} 3590 -198 0 0 0.2 0.2 {}
T {w 0.42: holds first low in reset} 3890 -278 0 0 0.2 0.2 {}
T {output latch as stage 0} 4160 -150 0 0 0.2 0.2 {}
T {MN26, w 0.42: holds state with the clock stopped} 4460 -130 0 0 0.2 0.2 {}
T {input latch as stage 1} 5060 -150 0 0 0.2 0.2 {}
T {output latch as stage 0} 5620 -150 0 0 0.2 0.2 {}
T {w 0.42: holds state with the clock stopped} 6220 -560 0 0 0.2 0.2 {}
T {w 0.84: minimum, static or light load} 6470 -418 0 0 0.2 0.2 {}
T {w 0.42: p/n 2} 6470 -298 0 0 0.2 0.2 {}
T {w 0.84: minimum, static or light load} 6850 -418 0 0 0.2 0.2 {}
T {w 0.42: p/n 2} 6850 -298 0 0 0.2 0.2 {}
T {w 1.2: drives MPF2, MNF2 and stage 2} 6470 -118 0 0 0.2 0.2 {}
T {w 0.6: p/n 2} 6470 2 0 0 0.2 0.2 {}
T {w 2.4: 20 fF of fb wire and pfd input} 6850 -118 0 0 0.2 0.2 {}
T {w 1.2: p/n 2} 6850 2 0 0 0.2 0.2 {}
N -1220 -440 -1220 -320 {lab=ratio1}
N -1220 -380 -1250 -380 {lab=ratio1}
N -1180 -410 -1180 -350 {lab=use_q2}
N -1180 -380 -1100 -380 {lab=use_q2}
N -1180 -470 -1180 -490 {lab=vdd}
N -1180 -290 -1180 -270 {lab=vss}
N -1180 -440 -1160 -440 {lab=vdd}
N -1180 -320 -1160 -320 {lab=vss}
N -880 -550 -880 -570 {lab=vdd}
N -880 -490 -880 -470 {}
N -880 -410 -880 -350 {lab=use_q3_b}
N -880 -380 -400 -380 {lab=use_q3_b}
N -600 -350 -600 -380 {lab=use_q3_b}
N -880 -290 -880 -270 {lab=vss}
N -600 -290 -600 -270 {lab=vss}
N -920 -520 -950 -520 {lab=ratio0}
N -920 -440 -950 -440 {lab=ratio1}
N -920 -320 -950 -320 {lab=ratio0}
N -640 -320 -670 -320 {lab=ratio1}
N -880 -520 -860 -520 {lab=vdd}
N -880 -440 -860 -440 {lab=vdd}
N -880 -320 -860 -320 {lab=vss}
N -600 -320 -580 -320 {lab=vss}
N -400 -440 -400 -320 {lab=use_q3_b}
N -360 -410 -360 -350 {lab=use_q3}
N -360 -380 -260 -380 {lab=use_q3}
N -360 -470 -360 -490 {lab=vdd}
N -360 -290 -360 -270 {lab=vss}
N -360 -440 -340 -440 {lab=vdd}
N -360 -320 -340 -320 {lab=vss}
N -1220 -140 -1220 -20 {lab=rst}
N -1220 -80 -1250 -80 {lab=rst}
N -1180 -110 -1180 -50 {lab=rst_b}
N -1180 -80 -1100 -80 {lab=rst_b}
N -1180 -170 -1180 -190 {lab=vdd}
N -1180 10 -1180 30 {lab=vss}
N -1180 -140 -1160 -140 {lab=vdd}
N -1180 -20 -1160 -20 {lab=vss}
N 20 -670 20 -690 {lab=vdd}
N 20 -610 20 -590 {}
N 20 -600 320 -600 {}
N 320 -600 320 -590 {}
N 20 -530 20 -510 {}
N 320 -530 320 -520 {}
N 320 -510 320 -520 {}
N 320 -520 20 -520 {}
N 20 -450 20 -430 {}
N 320 -450 320 -440 {}
N 320 -440 20 -440 {}
N 20 -370 20 -330 {lab=first0}
N 20 -350 840 -350 {lab=first0}
N 320 -330 320 -350 {lab=first0}
N 620 -330 620 -350 {lab=first0}
N 20 -270 20 -250 {}
N 320 -270 320 -250 {}
N 20 -190 20 -170 {lab=vss}
N 320 -190 320 -170 {lab=vss}
N 620 -270 620 -250 {lab=vss}
N 20 -640 40 -640 {lab=vdd}
N 20 -560 40 -560 {lab=vdd}
N 20 -480 40 -480 {lab=vdd}
N 20 -400 40 -400 {lab=vdd}
N 320 -560 340 -560 {lab=vdd}
N 320 -480 340 -480 {lab=vdd}
N 20 -300 40 -300 {lab=vss}
N 20 -220 40 -220 {lab=vss}
N 320 -300 340 -300 {lab=vss}
N 320 -220 340 -220 {lab=vss}
N 620 -300 640 -300 {lab=vss}
N -20 -640 -50 -640 {lab=rst}
N -20 -560 -50 -560 {lab=use_q2}
N -20 -480 -50 -480 {lab=use_q3}
N -20 -400 -50 -400 {lab=clk}
N 280 -560 250 -560 {lab=state2}
N 280 -480 250 -480 {lab=state3_b}
N -20 -300 -50 -300 {lab=use_q2}
N -20 -220 -50 -220 {lab=state2}
N 280 -300 250 -300 {lab=use_q3}
N 280 -220 250 -220 {lab=state3_b}
N 580 -300 550 -300 {lab=rst}
N 840 -350 840 -320 {lab=first0}
N 840 -320 880 -320 {lab=first0}
N 920 -470 920 -490 {lab=vdd}
N 920 -410 920 -350 {lab=second0}
N 920 -380 1180 -380 {lab=second0}
N 920 -290 920 -270 {}
N 920 -210 920 -190 {lab=vss}
N 1180 -440 1180 -320 {lab=second0}
N 1220 -470 1220 -490 {lab=vdd}
N 1220 -410 1220 -350 {lab=state0}
N 1220 -380 1680 -380 {lab=state0}
N 1220 -290 1220 -270 {}
N 1220 -210 1220 -190 {lab=vss}
N 1480 -270 1480 -380 {lab=state0}
N 1480 -210 1480 -190 {lab=vss}
N 920 -440 940 -440 {lab=vdd}
N 920 -320 940 -320 {lab=vss}
N 920 -240 940 -240 {lab=vss}
N 1220 -440 1240 -440 {lab=vdd}
N 1220 -320 1240 -320 {lab=vss}
N 1220 -240 1240 -240 {lab=vss}
N 1480 -240 1500 -240 {lab=vss}
N 880 -440 850 -440 {lab=clk}
N 880 -240 850 -240 {lab=clk}
N 1180 -240 1150 -240 {lab=clk}
N 1440 -240 1410 -240 {lab=rst}
N 1680 -480 1680 -300 {lab=state0}
N 1680 -480 1780 -480 {lab=state0}
N 1680 -300 1780 -300 {lab=state0}
N 1820 -510 1820 -530 {lab=vdd}
N 1820 -450 1820 -430 {}
N 1820 -370 1820 -330 {lab=first1}
N 1820 -350 2300 -350 {lab=first1}
N 2120 -370 2120 -350 {lab=first1}
N 2120 -430 2120 -450 {lab=vdd}
N 1820 -270 1820 -250 {}
N 1820 -190 1820 -170 {lab=vss}
N 2300 -350 2300 -320 {lab=first1}
N 2300 -320 2340 -320 {lab=first1}
N 1780 -400 1750 -400 {lab=clk}
N 1780 -220 1750 -220 {lab=rst_b}
N 2080 -400 2050 -400 {lab=rst_b}
N 1820 -480 1840 -480 {lab=vdd}
N 1820 -400 1840 -400 {lab=vdd}
N 1820 -300 1840 -300 {lab=vss}
N 1820 -220 1840 -220 {lab=vss}
N 2120 -400 2140 -400 {lab=vdd}
N 2380 -470 2380 -490 {lab=vdd}
N 2380 -410 2380 -350 {lab=second1}
N 2380 -380 2640 -380 {lab=second1}
N 2380 -290 2380 -270 {}
N 2380 -210 2380 -190 {lab=vss}
N 2640 -440 2640 -320 {lab=second1}
N 2680 -470 2680 -490 {lab=vdd}
N 2680 -410 2680 -350 {lab=state1}
N 2680 -380 3140 -380 {lab=state1}
N 2680 -290 2680 -270 {}
N 2680 -210 2680 -190 {lab=vss}
N 2940 -490 2940 -380 {lab=state1}
N 2940 -550 2940 -570 {lab=vdd}
N 2380 -440 2400 -440 {lab=vdd}
N 2380 -320 2400 -320 {lab=vss}
N 2380 -240 2400 -240 {lab=vss}
N 2680 -440 2700 -440 {lab=vdd}
N 2680 -320 2700 -320 {lab=vss}
N 2680 -240 2700 -240 {lab=vss}
N 2940 -520 2960 -520 {lab=vdd}
N 2340 -440 2310 -440 {lab=clk}
N 2340 -240 2310 -240 {lab=clk}
N 2640 -240 2610 -240 {lab=clk}
N 2900 -520 2870 -520 {lab=rst_b}
N 3140 -540 3140 -300 {lab=state1}
N 3140 -540 3240 -540 {lab=state1}
N 3140 -300 3240 -300 {lab=state1}
N 3280 -670 3280 -690 {lab=vdd}
N 3280 -610 3280 -570 {}
N 3280 -600 3580 -600 {}
N 3580 -600 3580 -590 {}
N 3580 -530 3580 -510 {}
N 3280 -510 3280 -430 {}
N 3580 -450 3580 -440 {}
N 3580 -440 3280 -440 {}
N 3280 -370 3280 -330 {lab=first2}
N 3280 -350 4100 -350 {lab=first2}
N 3880 -330 3880 -350 {lab=first2}
N 3280 -270 3280 -250 {}
N 3580 -250 3580 -260 {}
N 3580 -260 3280 -260 {}
N 3280 -190 3280 -170 {lab=vss}
N 3580 -190 3580 -170 {lab=vss}
N 3880 -270 3880 -250 {lab=vss}
N 4100 -350 4100 -320 {lab=first2}
N 4100 -320 4140 -320 {lab=first2}
N 3240 -640 3210 -640 {lab=rst}
N 3240 -400 3210 -400 {lab=clk}
N 3540 -560 3510 -560 {lab=state0_b}
N 3540 -480 3510 -480 {lab=state2_b}
N 3240 -220 3210 -220 {lab=state0_b}
N 3540 -220 3510 -220 {lab=state2_b}
N 3840 -300 3810 -300 {lab=rst}
N 3280 -640 3300 -640 {lab=vdd}
N 3280 -540 3300 -540 {lab=vdd}
N 3280 -400 3300 -400 {lab=vdd}
N 3580 -560 3600 -560 {lab=vdd}
N 3580 -480 3600 -480 {lab=vdd}
N 3280 -300 3300 -300 {lab=vss}
N 3280 -220 3300 -220 {lab=vss}
N 3580 -220 3600 -220 {lab=vss}
N 3880 -300 3900 -300 {lab=vss}
N 4180 -470 4180 -490 {lab=vdd}
N 4180 -410 4180 -350 {lab=second2}
N 4180 -380 4440 -380 {lab=second2}
N 4180 -290 4180 -270 {}
N 4180 -210 4180 -190 {lab=vss}
N 4440 -440 4440 -320 {lab=second2}
N 4480 -470 4480 -490 {lab=vdd}
N 4480 -410 4480 -350 {lab=state2}
N 4480 -380 4940 -380 {lab=state2}
N 4480 -290 4480 -270 {}
N 4480 -210 4480 -190 {lab=vss}
N 4740 -270 4740 -380 {lab=state2}
N 4740 -210 4740 -190 {lab=vss}
N 4180 -440 4200 -440 {lab=vdd}
N 4180 -320 4200 -320 {lab=vss}
N 4180 -240 4200 -240 {lab=vss}
N 4480 -440 4500 -440 {lab=vdd}
N 4480 -320 4500 -320 {lab=vss}
N 4480 -240 4500 -240 {lab=vss}
N 4740 -240 4760 -240 {lab=vss}
N 4140 -440 4110 -440 {lab=clk}
N 4140 -240 4110 -240 {lab=clk}
N 4440 -240 4410 -240 {lab=clk}
N 4700 -240 4670 -240 {lab=rst}
N 4940 -480 4940 -300 {lab=state2}
N 4940 -480 5040 -480 {lab=state2}
N 4940 -300 5040 -300 {lab=state2}
N 5080 -510 5080 -530 {lab=vdd}
N 5080 -450 5080 -430 {}
N 5080 -370 5080 -330 {lab=first3}
N 5080 -350 5560 -350 {lab=first3}
N 5340 -370 5340 -350 {lab=first3}
N 5340 -430 5340 -450 {lab=vdd}
N 5080 -270 5080 -250 {}
N 5080 -190 5080 -170 {lab=vss}
N 5560 -350 5560 -320 {lab=first3}
N 5560 -320 5600 -320 {lab=first3}
N 5040 -400 5010 -400 {lab=clk}
N 5040 -220 5010 -220 {lab=rst_b}
N 5300 -400 5270 -400 {lab=rst_b}
N 5080 -480 5100 -480 {lab=vdd}
N 5080 -400 5100 -400 {lab=vdd}
N 5080 -300 5100 -300 {lab=vss}
N 5080 -220 5100 -220 {lab=vss}
N 5340 -400 5360 -400 {lab=vdd}
N 5640 -470 5640 -490 {lab=vdd}
N 5640 -410 5640 -350 {lab=second3}
N 5640 -380 5900 -380 {lab=second3}
N 5640 -290 5640 -270 {}
N 5640 -210 5640 -190 {lab=vss}
N 5900 -440 5900 -320 {lab=second3}
N 5940 -470 5940 -490 {lab=vdd}
N 5940 -410 5940 -350 {lab=state3}
N 5940 -380 6400 -380 {lab=state3}
N 5940 -290 5940 -270 {}
N 5940 -210 5940 -190 {lab=vss}
N 6200 -490 6200 -380 {lab=state3}
N 6200 -550 6200 -570 {lab=vdd}
N 5640 -440 5660 -440 {lab=vdd}
N 5640 -320 5660 -320 {lab=vss}
N 5640 -240 5660 -240 {lab=vss}
N 5940 -440 5960 -440 {lab=vdd}
N 5940 -320 5960 -320 {lab=vss}
N 5940 -240 5960 -240 {lab=vss}
N 6200 -520 6220 -520 {lab=vdd}
N 5600 -440 5570 -440 {lab=clk}
N 5600 -240 5570 -240 {lab=clk}
N 5900 -240 5870 -240 {lab=clk}
N 6160 -520 6130 -520 {lab=rst_b}
N 6400 -440 6400 -320 {lab=state3}
N 6440 -410 6440 -350 {lab=state3_b}
N 6440 -380 6560 -380 {lab=state3_b}
N 6440 -470 6440 -490 {lab=vdd}
N 6440 -290 6440 -270 {lab=vss}
N 6440 -440 6460 -440 {lab=vdd}
N 6440 -320 6460 -320 {lab=vss}
N 6780 -440 6780 -320 {lab=state2}
N 6780 -380 6750 -380 {lab=state2}
N 6820 -410 6820 -350 {lab=state2_b}
N 6820 -380 6940 -380 {lab=state2_b}
N 6820 -470 6820 -490 {lab=vdd}
N 6820 -290 6820 -270 {lab=vss}
N 6820 -440 6840 -440 {lab=vdd}
N 6820 -320 6840 -320 {lab=vss}
N 6400 -140 6400 -20 {lab=state0}
N 6400 -80 6370 -80 {lab=state0}
N 6440 -110 6440 -50 {lab=state0_b}
N 6440 -80 6780 -80 {lab=state0_b}
N 6440 -170 6440 -190 {lab=vdd}
N 6440 10 6440 30 {lab=vss}
N 6440 -140 6460 -140 {lab=vdd}
N 6440 -20 6460 -20 {lab=vss}
N 6780 -140 6780 -20 {lab=state0_b}
N 6820 -110 6820 -50 {lab=fb}
N 6820 -80 7000 -80 {lab=fb}
N 6820 -170 6820 -190 {lab=vdd}
N 6820 10 6820 30 {lab=vss}
N 6820 -140 6840 -140 {lab=vdd}
N 6820 -20 6840 -20 {lab=vss}
N -1100 110 -1100 90 {lab=clk}
N -970 110 -970 60 {lab=rst}
N -840 110 -840 90 {lab=rst_b}
N -710 110 -710 60 {lab=use_q2}
N -580 110 -580 90 {lab=use_q3}
N -450 110 -450 60 {lab=first0}
N -320 110 -320 90 {lab=first1}
N -190 110 -190 60 {lab=first2}
N -60 110 -60 90 {lab=first3}
N 70 110 70 60 {lab=second0}
N 200 110 200 90 {lab=second1}
N 330 110 330 60 {lab=second2}
N 460 110 460 90 {lab=second3}
N 590 110 590 60 {lab=state0}
N 720 110 720 90 {lab=state1}
N 850 110 850 60 {lab=state2}
N 980 110 980 90 {lab=state3}
N 1110 110 1110 60 {lab=state3_b}
N 1240 110 1240 90 {lab=state2_b}
N 1370 110 1370 60 {lab=state0_b}
N 1500 110 1500 90 {lab=fb}
N -1130 200 1500 200 {lab=vss}
N -1100 170 -1100 200 {lab=vss}
N -970 170 -970 200 {lab=vss}
N -840 170 -840 200 {lab=vss}
N -710 170 -710 200 {lab=vss}
N -580 170 -580 200 {lab=vss}
N -450 170 -450 200 {lab=vss}
N -320 170 -320 200 {lab=vss}
N -190 170 -190 200 {lab=vss}
N -60 170 -60 200 {lab=vss}
N 70 170 70 200 {lab=vss}
N 200 170 200 200 {lab=vss}
N 330 170 330 200 {lab=vss}
N 460 170 460 200 {lab=vss}
N 590 170 590 200 {lab=vss}
N 720 170 720 200 {lab=vss}
N 850 170 850 200 {lab=vss}
N 980 170 980 200 {lab=vss}
N 1110 170 1110 200 {lab=vss}
N 1240 170 1240 200 {lab=vss}
N 1370 170 1370 200 {lab=vss}
N 1500 170 1500 200 {lab=vss}
C {ipin.sym} -1600 -640 0 0 {name=p1 lab=clk}
C {ipin.sym} -1600 -600 0 0 {name=p2 lab=rst}
C {ipin.sym} -1600 -560 0 0 {name=p3 lab=ratio0}
C {ipin.sym} -1600 -520 0 0 {name=p4 lab=ratio1}
C {opin.sym} 7000 -80 0 0 {name=p5 lab=fb}
C {iopin.sym} -1600 -480 0 1 {name=p6 lab=vdd}
C {iopin.sym} -1600 -440 0 1 {name=p7 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -1200 -440 0 0 {name=MPD1 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" as="'int((nf+2)/2)*W/nf*0.29'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -1200 -320 0 0 {name=MND1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" as="'int((nf+2)/2)*W/nf*0.29'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -1250 -380 0 0 {name=l1 lab=ratio1}
C {lab_pin.sym} -1100 -380 0 1 {name=l2 lab=use_q2}
C {lab_pin.sym} -1180 -490 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} -1180 -270 0 0 {name=l4 lab=vss}
C {lab_pin.sym} -1160 -440 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} -1160 -320 0 1 {name=l6 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -900 -520 0 0 {name=MPD2 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" as="'int((nf+2)/2)*W/nf*0.29'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -900 -440 0 0 {name=MPD3 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" as="'int((nf+2)/2)*W/nf*0.29'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -900 -320 0 0 {name=MND2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" as="'int((nf+2)/2)*W/nf*0.29'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -620 -320 0 0 {name=MND3 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" as="'int((nf+2)/2)*W/nf*0.29'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -880 -570 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} -880 -270 0 0 {name=l8 lab=vss}
C {lab_pin.sym} -600 -270 0 0 {name=l9 lab=vss}
C {lab_pin.sym} -950 -520 0 0 {name=l10 lab=ratio0}
C {lab_pin.sym} -950 -440 0 0 {name=l11 lab=ratio1}
C {lab_pin.sym} -950 -320 0 0 {name=l12 lab=ratio0}
C {lab_pin.sym} -670 -320 0 0 {name=l13 lab=ratio1}
C {lab_pin.sym} -860 -520 0 1 {name=l14 lab=vdd}
C {lab_pin.sym} -860 -440 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} -860 -320 0 1 {name=l16 lab=vss}
C {lab_pin.sym} -580 -320 0 1 {name=l17 lab=vss}
C {lab_wire.sym} -760 -380 0 0 {name=l18 lab=use_q3_b}
C {sky130_fd_pr/pfet_01v8.sym} -380 -440 0 0 {name=MPD4 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" as="'int((nf+2)/2)*W/nf*0.29'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -380 -320 0 0 {name=MND4 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" as="'int((nf+2)/2)*W/nf*0.29'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -260 -380 0 1 {name=l19 lab=use_q3}
C {lab_pin.sym} -360 -490 0 0 {name=l20 lab=vdd}
C {lab_pin.sym} -360 -270 0 0 {name=l21 lab=vss}
C {lab_pin.sym} -340 -440 0 1 {name=l22 lab=vdd}
C {lab_pin.sym} -340 -320 0 1 {name=l23 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -1200 -140 0 0 {name=MPD5 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" as="'int((nf+2)/2)*W/nf*0.29'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -1200 -20 0 0 {name=MND5 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" as="'int((nf+2)/2)*W/nf*0.29'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -1250 -80 0 0 {name=l24 lab=rst}
C {lab_pin.sym} -1100 -80 0 1 {name=l25 lab=rst_b}
C {lab_pin.sym} -1180 -190 0 0 {name=l26 lab=vdd}
C {lab_pin.sym} -1180 30 0 0 {name=l27 lab=vss}
C {lab_pin.sym} -1160 -140 0 1 {name=l28 lab=vdd}
C {lab_pin.sym} -1160 -20 0 1 {name=l29 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 -640 0 0 {name=MP00 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" as="'int((nf+2)/2)*W/nf*0.29'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 0 -560 0 0 {name=MP01 L=0.15 W=1.2 nf=1 mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" as="'int((nf+2)/2)*W/nf*0.29'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 0 -480 0 0 {name=MP07 L=0.15 W=1.2 nf=1 mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" as="'int((nf+2)/2)*W/nf*0.29'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 0 -400 0 0 {name=MP09 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" as="'int((nf+2)/2)*W/nf*0.29'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 300 -560 0 0 {name=MP02 L=0.15 W=1.2 nf=1 mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" as="'int((nf+2)/2)*W/nf*0.29'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 300 -480 0 0 {name=MP08 L=0.15 W=1.2 nf=1 mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" as="'int((nf+2)/2)*W/nf*0.29'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 -300 0 0 {name=MN01 L=0.15 W=0.8 nf=1 mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" as="'int((nf+2)/2)*W/nf*0.29'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 -220 0 0 {name=MN07 L=0.15 W=0.8 nf=1 mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" as="'int((nf+2)/2)*W/nf*0.29'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 300 -300 0 0 {name=MN08 L=0.15 W=0.8 nf=1 mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" as="'int((nf+2)/2)*W/nf*0.29'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 300 -220 0 0 {name=MN09 L=0.15 W=0.8 nf=1 mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" as="'int((nf+2)/2)*W/nf*0.29'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 600 -300 0 0 {name=MN00 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" as="'int((nf+2)/2)*W/nf*0.29'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -690 0 0 {name=l30 lab=vdd}
C {lab_pin.sym} 20 -170 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 320 -170 0 0 {name=l32 lab=vss}
C {lab_pin.sym} 620 -250 0 0 {name=l33 lab=vss}
C {lab_pin.sym} 40 -640 0 1 {name=l34 lab=vdd}
C {lab_pin.sym} 40 -560 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 40 -480 0 1 {name=l36 lab=vdd}
C {lab_pin.sym} 40 -400 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} 340 -560 0 1 {name=l38 lab=vdd}
C {lab_pin.sym} 340 -480 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 40 -300 0 1 {name=l40 lab=vss}
C {lab_pin.sym} 40 -220 0 1 {name=l41 lab=vss}
C {lab_pin.sym} 340 -300 0 1 {name=l42 lab=vss}
C {lab_pin.sym} 340 -220 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 640 -300 0 1 {name=l44 lab=vss}
C {lab_pin.sym} -50 -640 0 0 {name=l45 lab=rst}
C {lab_pin.sym} -50 -560 0 0 {name=l46 lab=use_q2}
C {lab_pin.sym} -50 -480 0 0 {name=l47 lab=use_q3}
C {lab_pin.sym} -50 -400 0 0 {name=l48 lab=clk}
C {lab_pin.sym} 250 -560 0 0 {name=l49 lab=state2}
C {lab_pin.sym} 250 -480 0 0 {name=l50 lab=state3_b}
C {lab_pin.sym} -50 -300 0 0 {name=l51 lab=use_q2}
C {lab_pin.sym} -50 -220 0 0 {name=l52 lab=state2}
C {lab_pin.sym} 250 -300 0 0 {name=l53 lab=use_q3}
C {lab_pin.sym} 250 -220 0 0 {name=l54 lab=state3_b}
C {lab_pin.sym} 550 -300 0 0 {name=l55 lab=rst}
C {lab_wire.sym} 200 -350 0 0 {name=l56 lab=first0}
C {sky130_fd_pr/pfet_01v8.sym} 900 -440 0 0 {name=MP03 L=0.15 W=0.8 nf=1 mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" as="'int((nf+2)/2)*W/nf*0.29'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 900 -320 0 0 {name=MN02 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" as="'int((nf+2)/2)*W/nf*0.29'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 900 -240 0 0 {name=MN03 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" as="'int((nf+2)/2)*W/nf*0.29'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -440 0 0 {name=MP04 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" as="'int((nf+2)/2)*W/nf*0.29'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -320 0 0 {name=MN04 L=0.15 W=0.6 nf=1 mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" as="'int((nf+2)/2)*W/nf*0.29'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -240 0 0 {name=MN05 L=0.15 W=0.6 nf=1 mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" as="'int((nf+2)/2)*W/nf*0.29'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1460 -240 0 0 {name=MN06 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" as="'int((nf+2)/2)*W/nf*0.29'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -490 0 0 {name=l57 lab=vdd}
C {lab_pin.sym} 920 -190 0 0 {name=l58 lab=vss}
C {lab_pin.sym} 1220 -490 0 0 {name=l59 lab=vdd}
C {lab_pin.sym} 1220 -190 0 0 {name=l60 lab=vss}
C {lab_pin.sym} 1480 -190 0 0 {name=l61 lab=vss}
C {lab_pin.sym} 940 -440 0 1 {name=l62 lab=vdd}
C {lab_pin.sym} 940 -320 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 940 -240 0 1 {name=l64 lab=vss}
C {lab_pin.sym} 1240 -440 0 1 {name=l65 lab=vdd}
C {lab_pin.sym} 1240 -320 0 1 {name=l66 lab=vss}
C {lab_pin.sym} 1240 -240 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 1500 -240 0 1 {name=l68 lab=vss}
C {lab_pin.sym} 850 -440 0 0 {name=l69 lab=clk}
C {lab_pin.sym} 850 -240 0 0 {name=l70 lab=clk}
C {lab_pin.sym} 1150 -240 0 0 {name=l71 lab=clk}
C {lab_pin.sym} 1410 -240 0 0 {name=l72 lab=rst}
C {lab_wire.sym} 1050 -380 0 0 {name=l73 lab=second0}
C {lab_wire.sym} 1350 -380 0 0 {name=l74 lab=state0}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -480 0 0 {name=MP11 L=0.15 W=1.2 nf=1 mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" as="'int((nf+2)/2)*W/nf*0.29'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -400 0 0 {name=MP12 L=0.15 W=1.2 nf=1 mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" as="'int((nf+2)/2)*W/nf*0.29'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -300 0 0 {name=MN11 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" as="'int((nf+2)/2)*W/nf*0.29'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -220 0 0 {name=MN10 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" as="'int((nf+2)/2)*W/nf*0.29'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2100 -400 0 0 {name=MP10 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" as="'int((nf+2)/2)*W/nf*0.29'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -530 0 0 {name=l75 lab=vdd}
C {lab_pin.sym} 2120 -450 0 0 {name=l76 lab=vdd}
C {lab_pin.sym} 1820 -170 0 0 {name=l77 lab=vss}
C {lab_pin.sym} 1750 -400 0 0 {name=l78 lab=clk}
C {lab_pin.sym} 1750 -220 0 0 {name=l79 lab=rst_b}
C {lab_pin.sym} 2050 -400 0 0 {name=l80 lab=rst_b}
C {lab_pin.sym} 1840 -480 0 1 {name=l81 lab=vdd}
C {lab_pin.sym} 1840 -400 0 1 {name=l82 lab=vdd}
C {lab_pin.sym} 1840 -300 0 1 {name=l83 lab=vss}
C {lab_pin.sym} 1840 -220 0 1 {name=l84 lab=vss}
C {lab_pin.sym} 2140 -400 0 1 {name=l85 lab=vdd}
C {lab_wire.sym} 2200 -350 0 0 {name=l86 lab=first1}
C {sky130_fd_pr/pfet_01v8.sym} 2360 -440 0 0 {name=MP13 L=0.15 W=0.8 nf=1 mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" as="'int((nf+2)/2)*W/nf*0.29'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2360 -320 0 0 {name=MN12 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" as="'int((nf+2)/2)*W/nf*0.29'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2360 -240 0 0 {name=MN13 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" as="'int((nf+2)/2)*W/nf*0.29'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2660 -440 0 0 {name=MP14 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" as="'int((nf+2)/2)*W/nf*0.29'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2660 -320 0 0 {name=MN14 L=0.15 W=0.6 nf=1 mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" as="'int((nf+2)/2)*W/nf*0.29'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2660 -240 0 0 {name=MN15 L=0.15 W=0.6 nf=1 mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" as="'int((nf+2)/2)*W/nf*0.29'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2920 -520 0 0 {name=MP16 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" as="'int((nf+2)/2)*W/nf*0.29'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2380 -490 0 0 {name=l87 lab=vdd}
C {lab_pin.sym} 2380 -190 0 0 {name=l88 lab=vss}
C {lab_pin.sym} 2680 -490 0 0 {name=l89 lab=vdd}
C {lab_pin.sym} 2680 -190 0 0 {name=l90 lab=vss}
C {lab_pin.sym} 2940 -570 0 0 {name=l91 lab=vdd}
C {lab_pin.sym} 2400 -440 0 1 {name=l92 lab=vdd}
C {lab_pin.sym} 2400 -320 0 1 {name=l93 lab=vss}
C {lab_pin.sym} 2400 -240 0 1 {name=l94 lab=vss}
C {lab_pin.sym} 2700 -440 0 1 {name=l95 lab=vdd}
C {lab_pin.sym} 2700 -320 0 1 {name=l96 lab=vss}
C {lab_pin.sym} 2700 -240 0 1 {name=l97 lab=vss}
C {lab_pin.sym} 2960 -520 0 1 {name=l98 lab=vdd}
C {lab_pin.sym} 2310 -440 0 0 {name=l99 lab=clk}
C {lab_pin.sym} 2310 -240 0 0 {name=l100 lab=clk}
C {lab_pin.sym} 2610 -240 0 0 {name=l101 lab=clk}
C {lab_pin.sym} 2870 -520 0 0 {name=l102 lab=rst_b}
C {lab_wire.sym} 2510 -380 0 0 {name=l103 lab=second1}
C {lab_wire.sym} 2800 -380 0 0 {name=l104 lab=state1}
C {sky130_fd_pr/pfet_01v8.sym} 3260 -640 0 0 {name=MP20 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" as="'int((nf+2)/2)*W/nf*0.29'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 3260 -540 0 0 {name=MP21 L=0.15 W=1.2 nf=1 mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" as="'int((nf+2)/2)*W/nf*0.29'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 3260 -400 0 0 {name=MP22 L=0.15 W=1.2 nf=1 mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" as="'int((nf+2)/2)*W/nf*0.29'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 3560 -560 0 0 {name=MP27 L=0.15 W=1.2 nf=1 mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" as="'int((nf+2)/2)*W/nf*0.29'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 3560 -480 0 0 {name=MP28 L=0.15 W=1.2 nf=1 mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" as="'int((nf+2)/2)*W/nf*0.29'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3260 -300 0 0 {name=MN21 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" as="'int((nf+2)/2)*W/nf*0.29'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3260 -220 0 0 {name=MN27 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" as="'int((nf+2)/2)*W/nf*0.29'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3560 -220 0 0 {name=MN28 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" as="'int((nf+2)/2)*W/nf*0.29'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3860 -300 0 0 {name=MN20 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" as="'int((nf+2)/2)*W/nf*0.29'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3280 -690 0 0 {name=l105 lab=vdd}
C {lab_pin.sym} 3280 -170 0 0 {name=l106 lab=vss}
C {lab_pin.sym} 3580 -170 0 0 {name=l107 lab=vss}
C {lab_pin.sym} 3880 -250 0 0 {name=l108 lab=vss}
C {lab_pin.sym} 3210 -640 0 0 {name=l109 lab=rst}
C {lab_pin.sym} 3210 -400 0 0 {name=l110 lab=clk}
C {lab_pin.sym} 3510 -560 0 0 {name=l111 lab=state0_b}
C {lab_pin.sym} 3510 -480 0 0 {name=l112 lab=state2_b}
C {lab_pin.sym} 3210 -220 0 0 {name=l113 lab=state0_b}
C {lab_pin.sym} 3510 -220 0 0 {name=l114 lab=state2_b}
C {lab_pin.sym} 3810 -300 0 0 {name=l115 lab=rst}
C {lab_pin.sym} 3300 -640 0 1 {name=l116 lab=vdd}
C {lab_pin.sym} 3300 -540 0 1 {name=l117 lab=vdd}
C {lab_pin.sym} 3300 -400 0 1 {name=l118 lab=vdd}
C {lab_pin.sym} 3600 -560 0 1 {name=l119 lab=vdd}
C {lab_pin.sym} 3600 -480 0 1 {name=l120 lab=vdd}
C {lab_pin.sym} 3300 -300 0 1 {name=l121 lab=vss}
C {lab_pin.sym} 3300 -220 0 1 {name=l122 lab=vss}
C {lab_pin.sym} 3600 -220 0 1 {name=l123 lab=vss}
C {lab_pin.sym} 3900 -300 0 1 {name=l124 lab=vss}
C {lab_wire.sym} 3700 -350 0 0 {name=l125 lab=first2}
C {sky130_fd_pr/pfet_01v8.sym} 4160 -440 0 0 {name=MP23 L=0.15 W=0.8 nf=1 mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" as="'int((nf+2)/2)*W/nf*0.29'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 4160 -320 0 0 {name=MN22 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" as="'int((nf+2)/2)*W/nf*0.29'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 4160 -240 0 0 {name=MN23 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" as="'int((nf+2)/2)*W/nf*0.29'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 4460 -440 0 0 {name=MP24 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" as="'int((nf+2)/2)*W/nf*0.29'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 4460 -320 0 0 {name=MN24 L=0.15 W=0.6 nf=1 mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" as="'int((nf+2)/2)*W/nf*0.29'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 4460 -240 0 0 {name=MN25 L=0.15 W=0.6 nf=1 mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" as="'int((nf+2)/2)*W/nf*0.29'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 4720 -240 0 0 {name=MN26 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" as="'int((nf+2)/2)*W/nf*0.29'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4180 -490 0 0 {name=l126 lab=vdd}
C {lab_pin.sym} 4180 -190 0 0 {name=l127 lab=vss}
C {lab_pin.sym} 4480 -490 0 0 {name=l128 lab=vdd}
C {lab_pin.sym} 4480 -190 0 0 {name=l129 lab=vss}
C {lab_pin.sym} 4740 -190 0 0 {name=l130 lab=vss}
C {lab_pin.sym} 4200 -440 0 1 {name=l131 lab=vdd}
C {lab_pin.sym} 4200 -320 0 1 {name=l132 lab=vss}
C {lab_pin.sym} 4200 -240 0 1 {name=l133 lab=vss}
C {lab_pin.sym} 4500 -440 0 1 {name=l134 lab=vdd}
C {lab_pin.sym} 4500 -320 0 1 {name=l135 lab=vss}
C {lab_pin.sym} 4500 -240 0 1 {name=l136 lab=vss}
C {lab_pin.sym} 4760 -240 0 1 {name=l137 lab=vss}
C {lab_pin.sym} 4110 -440 0 0 {name=l138 lab=clk}
C {lab_pin.sym} 4110 -240 0 0 {name=l139 lab=clk}
C {lab_pin.sym} 4410 -240 0 0 {name=l140 lab=clk}
C {lab_pin.sym} 4670 -240 0 0 {name=l141 lab=rst}
C {lab_wire.sym} 4310 -380 0 0 {name=l142 lab=second2}
C {lab_wire.sym} 4600 -380 0 0 {name=l143 lab=state2}
C {sky130_fd_pr/pfet_01v8.sym} 5060 -480 0 0 {name=MP31 L=0.15 W=1.2 nf=1 mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" as="'int((nf+2)/2)*W/nf*0.29'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 5060 -400 0 0 {name=MP32 L=0.15 W=1.2 nf=1 mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" as="'int((nf+2)/2)*W/nf*0.29'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 5060 -300 0 0 {name=MN31 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" as="'int((nf+2)/2)*W/nf*0.29'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 5060 -220 0 0 {name=MN30 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" as="'int((nf+2)/2)*W/nf*0.29'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 5320 -400 0 0 {name=MP30 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" as="'int((nf+2)/2)*W/nf*0.29'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5080 -530 0 0 {name=l144 lab=vdd}
C {lab_pin.sym} 5340 -450 0 0 {name=l145 lab=vdd}
C {lab_pin.sym} 5080 -170 0 0 {name=l146 lab=vss}
C {lab_pin.sym} 5010 -400 0 0 {name=l147 lab=clk}
C {lab_pin.sym} 5010 -220 0 0 {name=l148 lab=rst_b}
C {lab_pin.sym} 5270 -400 0 0 {name=l149 lab=rst_b}
C {lab_pin.sym} 5100 -480 0 1 {name=l150 lab=vdd}
C {lab_pin.sym} 5100 -400 0 1 {name=l151 lab=vdd}
C {lab_pin.sym} 5100 -300 0 1 {name=l152 lab=vss}
C {lab_pin.sym} 5100 -220 0 1 {name=l153 lab=vss}
C {lab_pin.sym} 5360 -400 0 1 {name=l154 lab=vdd}
C {lab_wire.sym} 5200 -350 0 0 {name=l155 lab=first3}
C {sky130_fd_pr/pfet_01v8.sym} 5620 -440 0 0 {name=MP33 L=0.15 W=0.8 nf=1 mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" as="'int((nf+2)/2)*W/nf*0.29'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 5620 -320 0 0 {name=MN32 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" as="'int((nf+2)/2)*W/nf*0.29'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 5620 -240 0 0 {name=MN33 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" as="'int((nf+2)/2)*W/nf*0.29'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 5920 -440 0 0 {name=MP34 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" as="'int((nf+2)/2)*W/nf*0.29'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 5920 -320 0 0 {name=MN34 L=0.15 W=0.6 nf=1 mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" as="'int((nf+2)/2)*W/nf*0.29'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 5920 -240 0 0 {name=MN35 L=0.15 W=0.6 nf=1 mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" as="'int((nf+2)/2)*W/nf*0.29'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 6180 -520 0 0 {name=MP36 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" as="'int((nf+2)/2)*W/nf*0.29'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5640 -490 0 0 {name=l156 lab=vdd}
C {lab_pin.sym} 5640 -190 0 0 {name=l157 lab=vss}
C {lab_pin.sym} 5940 -490 0 0 {name=l158 lab=vdd}
C {lab_pin.sym} 5940 -190 0 0 {name=l159 lab=vss}
C {lab_pin.sym} 6200 -570 0 0 {name=l160 lab=vdd}
C {lab_pin.sym} 5660 -440 0 1 {name=l161 lab=vdd}
C {lab_pin.sym} 5660 -320 0 1 {name=l162 lab=vss}
C {lab_pin.sym} 5660 -240 0 1 {name=l163 lab=vss}
C {lab_pin.sym} 5960 -440 0 1 {name=l164 lab=vdd}
C {lab_pin.sym} 5960 -320 0 1 {name=l165 lab=vss}
C {lab_pin.sym} 5960 -240 0 1 {name=l166 lab=vss}
C {lab_pin.sym} 6220 -520 0 1 {name=l167 lab=vdd}
C {lab_pin.sym} 5570 -440 0 0 {name=l168 lab=clk}
C {lab_pin.sym} 5570 -240 0 0 {name=l169 lab=clk}
C {lab_pin.sym} 5870 -240 0 0 {name=l170 lab=clk}
C {lab_pin.sym} 6130 -520 0 0 {name=l171 lab=rst_b}
C {lab_wire.sym} 5770 -380 0 0 {name=l172 lab=second3}
C {lab_wire.sym} 6060 -380 0 0 {name=l173 lab=state3}
C {sky130_fd_pr/pfet_01v8.sym} 6420 -440 0 0 {name=MPI1 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" as="'int((nf+2)/2)*W/nf*0.29'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 6420 -320 0 0 {name=MNI1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" as="'int((nf+2)/2)*W/nf*0.29'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6560 -380 0 1 {name=l174 lab=state3_b}
C {lab_pin.sym} 6440 -490 0 0 {name=l175 lab=vdd}
C {lab_pin.sym} 6440 -270 0 0 {name=l176 lab=vss}
C {lab_pin.sym} 6460 -440 0 1 {name=l177 lab=vdd}
C {lab_pin.sym} 6460 -320 0 1 {name=l178 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 6800 -440 0 0 {name=MPI2 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" as="'int((nf+2)/2)*W/nf*0.29'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 6800 -320 0 0 {name=MNI2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" as="'int((nf+2)/2)*W/nf*0.29'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6750 -380 0 0 {name=l179 lab=state2}
C {lab_pin.sym} 6940 -380 0 1 {name=l180 lab=state2_b}
C {lab_pin.sym} 6820 -490 0 0 {name=l181 lab=vdd}
C {lab_pin.sym} 6820 -270 0 0 {name=l182 lab=vss}
C {lab_pin.sym} 6840 -440 0 1 {name=l183 lab=vdd}
C {lab_pin.sym} 6840 -320 0 1 {name=l184 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 6420 -140 0 0 {name=MPF1 L=0.15 W=1.2 nf=1 mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" as="'int((nf+2)/2)*W/nf*0.29'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 6420 -20 0 0 {name=MNF1 L=0.15 W=0.6 nf=1 mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" as="'int((nf+2)/2)*W/nf*0.29'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6370 -80 0 0 {name=l185 lab=state0}
C {lab_pin.sym} 6440 -190 0 0 {name=l186 lab=vdd}
C {lab_pin.sym} 6440 30 0 0 {name=l187 lab=vss}
C {lab_pin.sym} 6460 -140 0 1 {name=l188 lab=vdd}
C {lab_pin.sym} 6460 -20 0 1 {name=l189 lab=vss}
C {lab_wire.sym} 6600 -80 0 0 {name=l190 lab=state0_b}
C {sky130_fd_pr/pfet_01v8.sym} 6800 -140 0 0 {name=MPF2 L=0.15 W=2.4 nf=1 mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" as="'int((nf+2)/2)*W/nf*0.29'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 6800 -20 0 0 {name=MNF2 L=0.15 W=1.2 nf=1 mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" as="'int((nf+2)/2)*W/nf*0.29'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6820 -190 0 0 {name=l191 lab=vdd}
C {lab_pin.sym} 6820 30 0 0 {name=l192 lab=vss}
C {lab_pin.sym} 6840 -140 0 1 {name=l193 lab=vdd}
C {lab_pin.sym} 6840 -20 0 1 {name=l194 lab=vss}
C {capa.sym} -1100 140 0 0 {name=C1 m=1 value=6f}
C {capa.sym} -970 140 0 0 {name=C2 m=1 value=4f}
C {capa.sym} -840 140 0 0 {name=C3 m=1 value=4f}
C {capa.sym} -710 140 0 0 {name=C4 m=1 value=1f}
C {capa.sym} -580 140 0 0 {name=C5 m=1 value=1f}
C {capa.sym} -450 140 0 0 {name=C6 m=1 value=0.6f}
C {capa.sym} -320 140 0 0 {name=C7 m=1 value=0.6f}
C {capa.sym} -190 140 0 0 {name=C8 m=1 value=0.6f}
C {capa.sym} -60 140 0 0 {name=C9 m=1 value=0.6f}
C {capa.sym} 70 140 0 0 {name=C10 m=1 value=0.6f}
C {capa.sym} 200 140 0 0 {name=C11 m=1 value=0.6f}
C {capa.sym} 330 140 0 0 {name=C12 m=1 value=0.6f}
C {capa.sym} 460 140 0 0 {name=C13 m=1 value=0.6f}
C {capa.sym} 590 140 0 0 {name=C14 m=1 value=1.5f}
C {capa.sym} 720 140 0 0 {name=C15 m=1 value=1.5f}
C {capa.sym} 850 140 0 0 {name=C16 m=1 value=1.5f}
C {capa.sym} 980 140 0 0 {name=C17 m=1 value=0.8f}
C {capa.sym} 1110 140 0 0 {name=C18 m=1 value=1.5f}
C {capa.sym} 1240 140 0 0 {name=C19 m=1 value=1f}
C {capa.sym} 1370 140 0 0 {name=C20 m=1 value=1.5f}
C {capa.sym} 1500 140 0 0 {name=C21 m=1 value=1f}
C {lab_pin.sym} -1100 90 0 0 {name=l195 lab=clk}
C {lab_pin.sym} -970 60 0 0 {name=l196 lab=rst}
C {lab_pin.sym} -840 90 0 0 {name=l197 lab=rst_b}
C {lab_pin.sym} -710 60 0 0 {name=l198 lab=use_q2}
C {lab_pin.sym} -580 90 0 0 {name=l199 lab=use_q3}
C {lab_pin.sym} -450 60 0 0 {name=l200 lab=first0}
C {lab_pin.sym} -320 90 0 0 {name=l201 lab=first1}
C {lab_pin.sym} -190 60 0 0 {name=l202 lab=first2}
C {lab_pin.sym} -60 90 0 0 {name=l203 lab=first3}
C {lab_pin.sym} 70 60 0 0 {name=l204 lab=second0}
C {lab_pin.sym} 200 90 0 0 {name=l205 lab=second1}
C {lab_pin.sym} 330 60 0 0 {name=l206 lab=second2}
C {lab_pin.sym} 460 90 0 0 {name=l207 lab=second3}
C {lab_pin.sym} 590 60 0 0 {name=l208 lab=state0}
C {lab_pin.sym} 720 90 0 0 {name=l209 lab=state1}
C {lab_pin.sym} 850 60 0 0 {name=l210 lab=state2}
C {lab_pin.sym} 980 90 0 0 {name=l211 lab=state3}
C {lab_pin.sym} 1110 60 0 0 {name=l212 lab=state3_b}
C {lab_pin.sym} 1240 90 0 0 {name=l213 lab=state2_b}
C {lab_pin.sym} 1370 60 0 0 {name=l214 lab=state0_b}
C {lab_pin.sym} 1500 90 0 0 {name=l215 lab=fb}
C {lab_pin.sym} -1130 200 0 0 {name=l216 lab=vss}
