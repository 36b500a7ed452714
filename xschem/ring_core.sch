v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {five-stage feedforward ring, alpha 2.5: stage i drives node i+1 through its direct inverter (along the top of the stages)
and node i+2 through its feedforward inverter, 2.5 times as strong (below the stages); the wraps to ph0 and ph1 run across the top} -420 -760 0 0 0.35 0.35 {}
T {the ring has no bias of its own: the v2i feeds vring, and vring settles where the five stages draw that current} -420 -660 0 0 0.25 0.25 {}
T {band b leaves 7 - b units on every node, band 7 is the fastest} 0 560 0 0 0.3 0.3 {}
T {connect(k) is the inverse of band(k) and keep(k) its copy, full swing from vdd} -420 1160 0 0 0.25 0.25 {}
N 0 -300 0 -250 {lab=ph0}
N 0 -250 0 -160 {lab=ph0}
N 0 -160 0 0 {lab=ph0}
N 0 0 0 200 {lab=ph0}
N 700 -300 700 -250 {lab=ph1}
N 700 -250 700 -160 {lab=ph1}
N 700 -160 700 -20 {lab=ph1}
N 700 -20 700 0 {lab=ph1}
N 700 0 700 200 {lab=ph1}
N 1400 -300 1400 -160 {lab=ph2}
N 1400 -160 1400 -20 {lab=ph2}
N 1400 -20 1400 0 {lab=ph2}
N 1400 0 1400 120 {lab=ph2}
N 1400 120 1400 200 {lab=ph2}
N 2100 -300 2100 -160 {lab=ph3}
N 2100 -160 2100 -20 {lab=ph3}
N 2100 -20 2100 0 {lab=ph3}
N 2100 0 2100 150 {lab=ph3}
N 2100 150 2100 200 {lab=ph3}
N 2800 -300 2800 -160 {lab=ph4}
N 2800 -160 2800 -20 {lab=ph4}
N 2800 -20 2800 0 {lab=ph4}
N 2800 0 2800 120 {lab=ph4}
N 2800 120 2800 200 {lab=ph4}
N 0 0 150 0 {lab=ph0}
N 700 0 850 0 {lab=ph1}
N 1400 0 1550 0 {lab=ph2}
N 2100 0 2250 0 {lab=ph3}
N 2800 0 2950 0 {lab=ph4}
N 350 -20 700 -20 {lab=ph1}
N 1050 -20 1400 -20 {lab=ph2}
N 1750 -20 2100 -20 {lab=ph3}
N 2450 -20 2800 -20 {lab=ph4}
N 3150 -20 3250 -20 {lab=ph0}
N 3250 -400 3250 -20 {lab=ph0}
N 0 -400 3250 -400 {lab=ph0}
N 0 -400 0 -300 {lab=ph0}
N 350 20 400 20 {lab=ph2}
N 400 20 400 120 {lab=ph2}
N 400 120 1400 120 {lab=ph2}
N 1050 20 1100 20 {lab=ph3}
N 1100 20 1100 150 {lab=ph3}
N 1100 150 2100 150 {lab=ph3}
N 1750 20 1800 20 {lab=ph4}
N 1800 20 1800 120 {lab=ph4}
N 1800 120 2800 120 {lab=ph4}
N 2450 20 2500 20 {lab=ph0}
N 2500 20 2500 180 {lab=ph0}
N 2500 180 3300 180 {lab=ph0}
N 3300 -450 3300 180 {lab=ph0}
N -60 -450 3300 -450 {lab=ph0}
N -60 -450 -60 -250 {lab=ph0}
N -60 -250 0 -250 {lab=ph0}
N 3150 20 3180 20 {lab=ph1}
N 3180 20 3180 210 {lab=ph1}
N 3180 210 3350 210 {lab=ph1}
N 3350 -500 3350 210 {lab=ph1}
N 760 -500 3350 -500 {lab=ph1}
N 760 -500 760 -250 {lab=ph1}
N 700 -250 760 -250 {lab=ph1}
N -400 700 -300 700 {lab=band0}
N -220 700 -160 700 {lab=connect0}
N -160 700 -100 700 {lab=connect0}
N -160 670 -160 700 {lab=connect0}
N -20 700 10 700 {lab=keep0}
N 10 700 40 700 {lab=keep0}
N -400 860 -300 860 {lab=band1}
N -220 860 -160 860 {lab=connect1}
N -160 860 -100 860 {lab=connect1}
N -160 830 -160 860 {lab=connect1}
N -20 860 10 860 {lab=keep1}
N 10 860 40 860 {lab=keep1}
N -400 1020 -300 1020 {lab=band2}
N -220 1020 -160 1020 {lab=connect2}
N -160 1020 -100 1020 {lab=connect2}
N -160 990 -160 1020 {lab=connect2}
N -20 1020 10 1020 {lab=keep2}
N 10 1020 40 1020 {lab=keep2}
C {iopin.sym} -400 -420 0 1 {name=p1 lab=vring}
C {ipin.sym} -400 700 0 0 {name=p2 lab=band0}
C {ipin.sym} -400 860 0 0 {name=p3 lab=band1}
C {ipin.sym} -400 1020 0 0 {name=p4 lab=band2}
C {opin.sym} 0 -300 0 0 {name=p5 lab=ph0}
C {opin.sym} 700 -300 0 0 {name=p6 lab=ph1}
C {opin.sym} 1400 -300 0 0 {name=p7 lab=ph2}
C {opin.sym} 2100 -300 0 0 {name=p8 lab=ph3}
C {opin.sym} 2800 -300 0 0 {name=p9 lab=ph4}
C {iopin.sym} -400 -380 0 1 {name=p10 lab=vdd}
C {iopin.sym} -400 -340 0 1 {name=p11 lab=vss}
C {xschem/ring_core_stage.sym} 250 0 0 0 {name=xstage0}
C {xschem/ring_core_stage.sym} 950 0 0 0 {name=xstage1}
C {xschem/ring_core_stage.sym} 1650 0 0 0 {name=xstage2}
C {xschem/ring_core_stage.sym} 2350 0 0 0 {name=xstage3}
C {xschem/ring_core_stage.sym} 3050 0 0 0 {name=xstage4}
C {lab_pin.sym} 250 -80 2 0 {name=l1 lab=vring}
C {lab_pin.sym} 250 80 2 0 {name=l2 lab=vss}
C {lab_pin.sym} 950 -80 2 0 {name=l3 lab=vring}
C {lab_pin.sym} 950 80 2 0 {name=l4 lab=vss}
C {lab_pin.sym} 1650 -80 2 0 {name=l5 lab=vring}
C {lab_pin.sym} 1650 80 2 0 {name=l6 lab=vss}
C {lab_pin.sym} 2350 -80 2 0 {name=l7 lab=vring}
C {lab_pin.sym} 2350 80 2 0 {name=l8 lab=vss}
C {lab_pin.sym} 3050 -80 2 0 {name=l9 lab=vring}
C {lab_pin.sym} 3050 80 2 0 {name=l10 lab=vss}
C {xschem/ring_core_bank.sym} 0 320 0 0 {name=xbank0}
C {xschem/ring_core_bank.sym} 700 320 0 0 {name=xbank1}
C {xschem/ring_core_bank.sym} 1400 320 0 0 {name=xbank2}
C {xschem/ring_core_bank.sym} 2100 320 0 0 {name=xbank3}
C {xschem/ring_core_bank.sym} 2800 320 0 0 {name=xbank4}
C {lab_pin.sym} -100 245 0 0 {name=l16 lab=connect0}
C {lab_pin.sym} -100 275 0 0 {name=l17 lab=connect1}
C {lab_pin.sym} -100 305 0 0 {name=l18 lab=connect2}
C {lab_pin.sym} -100 335 0 0 {name=l19 lab=keep0}
C {lab_pin.sym} -100 365 0 0 {name=l20 lab=keep1}
C {lab_pin.sym} -100 395 0 0 {name=l21 lab=keep2}
C {lab_pin.sym} 0 440 2 0 {name=l22 lab=vss}
C {lab_pin.sym} 600 245 0 0 {name=l23 lab=connect0}
C {lab_pin.sym} 600 275 0 0 {name=l24 lab=connect1}
C {lab_pin.sym} 600 305 0 0 {name=l25 lab=connect2}
C {lab_pin.sym} 600 335 0 0 {name=l26 lab=keep0}
C {lab_pin.sym} 600 365 0 0 {name=l27 lab=keep1}
C {lab_pin.sym} 600 395 0 0 {name=l28 lab=keep2}
C {lab_pin.sym} 700 440 2 0 {name=l29 lab=vss}
C {lab_pin.sym} 1300 245 0 0 {name=l30 lab=connect0}
C {lab_pin.sym} 1300 275 0 0 {name=l31 lab=connect1}
C {lab_pin.sym} 1300 305 0 0 {name=l32 lab=connect2}
C {lab_pin.sym} 1300 335 0 0 {name=l33 lab=keep0}
C {lab_pin.sym} 1300 365 0 0 {name=l34 lab=keep1}
C {lab_pin.sym} 1300 395 0 0 {name=l35 lab=keep2}
C {lab_pin.sym} 1400 440 2 0 {name=l36 lab=vss}
C {lab_pin.sym} 2000 245 0 0 {name=l37 lab=connect0}
C {lab_pin.sym} 2000 275 0 0 {name=l38 lab=connect1}
C {lab_pin.sym} 2000 305 0 0 {name=l39 lab=connect2}
C {lab_pin.sym} 2000 335 0 0 {name=l40 lab=keep0}
C {lab_pin.sym} 2000 365 0 0 {name=l41 lab=keep1}
C {lab_pin.sym} 2000 395 0 0 {name=l42 lab=keep2}
C {lab_pin.sym} 2100 440 2 0 {name=l43 lab=vss}
C {lab_pin.sym} 2700 245 0 0 {name=l44 lab=connect0}
C {lab_pin.sym} 2700 275 0 0 {name=l45 lab=connect1}
C {lab_pin.sym} 2700 305 0 0 {name=l46 lab=connect2}
C {lab_pin.sym} 2700 335 0 0 {name=l47 lab=keep0}
C {lab_pin.sym} 2700 365 0 0 {name=l48 lab=keep1}
C {lab_pin.sym} 2700 395 0 0 {name=l49 lab=keep2}
C {lab_pin.sym} 2800 440 2 0 {name=l50 lab=vss}
C {sky130_stdcells/inv_1.sym} -260 700 0 0 {name=xconnect0 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {sky130_stdcells/inv_1.sym} -60 700 0 0 {name=xkeep0 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -160 670 2 0 {name=l51 lab=connect0}
C {lab_pin.sym} 40 700 2 0 {name=l53 lab=keep0}
C {sky130_stdcells/inv_1.sym} -260 860 0 0 {name=xconnect1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {sky130_stdcells/inv_1.sym} -60 860 0 0 {name=xkeep1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -160 830 2 0 {name=l55 lab=connect1}
C {lab_pin.sym} 40 860 2 0 {name=l57 lab=keep1}
C {sky130_stdcells/inv_1.sym} -260 1020 0 0 {name=xconnect2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {sky130_stdcells/inv_1.sym} -60 1020 0 0 {name=xkeep2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -160 990 2 0 {name=l59 lab=connect2}
C {lab_pin.sym} 40 1020 2 0 {name=l61 lab=keep2}
