# Ring core

The ring core (ring_core) is a five-stage feedforward ring oscillator fed by a current into vring. Each node ph(i) drives a direct inverter into ph(i+1) and a feedforward inverter into ph(i+2). The feedforward inverter is 2.5 times as wide at the same length, so alpha is 2.5, and the ring runs in mode 1, in which adjacent taps are 2π/5 apart and ph(i+1) rises 0.8 T after ph(i). The sources and n-wells of the pull-ups are on vring and the pull-downs are on vss. The ring has no bias of its own, so its frequency follows the current that the v2i delivers into vring, and vring settles wherever the inverters draw that current.

Every node carries a bank of seven equal MIM units in three bits of 1, 2 and 4 units. A bit whose band input is low connects its units to vss, so band b leaves 7 - b units on each node and band 7 is the fastest.

## Ports

| Port | Direction | Function |
|---|---|---|
| vring | inout | ring supply, fed by the v2i current (0.85 to 1.17 mA across the control window at typical, 0.73 to 1.00 mA at ss_125c_1v71, 0.98 to 1.36 mA at ff_m40c_1v89) |
| band0, band1, band2 | in | band code, full swing from vdd, static while the loop runs |
| ph0 to ph4 | out | taps, 0 to vring, each loaded by one restorer |
| vdd | inout | supply of the band drivers |
| vss | inout | ground |

## Devices

| Group | Devices | Size | Reason |
|---|---|---|---|
| direct inverter | 2 units of nfet_01v8 and pfet_01v8 | n 3/0.15 um, p 6/0.15 um | pull-up twice the pull-down keeps the taps symmetric |
| feedforward inverter | 5 units of the same | as above | alpha 2.5 |
| band unit | cap_mim_m3_1 | 3.6 x 3.6 um, 28 fF nominal | about 0.14 of the fixed node load |
| band switch | nfet_01v8, one per unit | 1/0.15 um | 1.0 kohm at typical and 1.5 kohm at the slow corner |
| keeper | nfet_01v8, one per bit and node | 0.42/1 um | weak, holds an open plate at the node mean |
| band drivers | two kit inv_1 per bit, from vdd | | connect(k) is the inverse of band(k), keep(k) its copy |

The ring devices are at minimum length. At twice the minimum the ring cannot reach the band-7 target at the slow corner with the same vring headroom, and an nfet_01v8_lvt pull-down against a standard pull-up skews the taps, so the standard devices are used on both sides. Every device is a single-finger unit, repeated where more width is needed, because several multi-finger combinations at L = 0.15 um fail the model parameter check at the slow and fast corners.

A unit is connected by its switch. When a bit is open, the plate between the MIM unit and its switch would float and follow the node through the unit, and after a band change it could swing below vss, forward-bias the switch drain and turn the switch on. The keeper of that bit is on while the bit is open and ties the plate to its node, so the plate stays between vss and vring. When the bit is connected the keeper is off. The MIM bottom plates (metal3) face the switches, so their substrate capacitance is in series with an open unit.

The wire loads are estimated from a floorplan sketch (see the ring_core floorplan note): 20 fF on each node, 50 fF on vring and 25 fF on each band gate line, written as plain capacitors in the schematic.

## Modes

By the linear mode analysis (Analysis and Speed Optimization of Feed-Forward Ring Oscillators, section II.1), the per-stage gain of mode 1 is A(0.809 alpha - 0.309)/(1 + alpha) and that of modes 2 and 3 is A(0.809 - 0.309 alpha)/(1 + alpha), where A is the inverter gain. At alpha 2.5 these are 0.49 A and 0.0104 A. The inverter gain that .op gives with vring held at the level of the 800 MHz point lies between 7.8 (ff_m40c_1v89) and 13.7 (ss_125c_1v71), so mode 1 has a stage gain of at least 3.8 and modes 2 and 3 at most 0.14, against the limits of 2 and 0.5.

The ring bench starts the ring from power-up in every band at both ends and the middle of the window, from five phases of the mode-2 pattern and from a train of charge kicks in the mode-2 and mode-3 firing orders, at bands 0 and 7 at both window ends. Every start ended in mode 1 at all three corners, within a few cycles. A further development run from 36 random node voltages at the three corners also ended in mode 1 every time.

The linear analysis predicts the mode wherever the inverter ring oscillates, but it overstates the mode-1 speed-up. The alpha bench holds a ring of the same unit inverters at the vring of the 800 MHz point, scales every node load with 1 + alpha, and starts it from power-up and from the mode-2 pattern. The table gives the mode it settled in and its frequency over that of the plain ring (schematic). "none" means a static latch or no steady mode.

| alpha | predicted mode | tt_27c_1v80 | ss_125c_1v71 | ff_m40c_1v89 | analysis f/f(0) |
|---|---|---|---|---|---|
| 0 | 2 | 2 | 2 | 2 | 1 |
| 0.1 | 2 | 2, 0.755 | 2, 0.787 | 2, 0.699 | 0.871 |
| 0.2 | 2 | 2, 0.534 | 2, 0.587 | none | 0.732 |
| 0.3 | 2 | none | 2, 0.352 | none | 0.581 |
| 0.8 | 3 | none | none | none | 0.424 |
| 1.5 | 1 | 1, 1.612 | 1, 1.696 | 1, 1.531 | 2.789 |
| 2.0 | 1 | 1, 1.543 | 1, 1.599 | 1, 1.496 | 2.236 |
| 2.5 | 1 | 1, 1.479 | 1, 1.517 | 1, 1.454 | 1.944 |
| 2.6 | 1 | 1, 1.467 | 1, 1.503 | 1, 1.446 | 1.902 |

The mode rows of this bench fail between alpha 0.2 and 0.8, and its frequency rows hold within 20 % only at alpha 0.1 and, at the slow corner, 0.2 (see the alpha sweep note). Neither failure touches ring_core, which never leaves mode 1, but the analysis must not be used for the oscillator's frequency or gain.

## Bands

The table gives each band at the ends of the control window, from the ring bench with the real bias and v2i (schematic with estimated wire loads, every tap loaded by a restorer). At each corner the bench solves bias and v2i at vctrl = 0.45, 0.85 and 1.25 V with vring held at the level where the ring settles, and feeds the ring with that current and the v2i's output capacitance. The v2i current scales as 1/res_high_po, so the window moves down at the slow corner and up at the fast corner.

| Band | tt_27c_1v80 (MHz) | ss_125c_1v71 (MHz) | ff_m40c_1v89 (MHz) |
|---|---|---|---|
| 0 | 472 to 609 | 376 to 480 | 612 to 793 |
| 1 | 508 to 655 | 407 to 520 | 654 to 848 |
| 2 | 557 to 719 | 449 to 574 | 714 to 925 |
| 3 | 608 to 784 | 493 to 631 | 772 to 1000 |
| 4 | 692 to 891 | 565 to 722 | 871 to 1127 |
| 5 | 771 to 992 | 637 to 813 | 958 to 1238 |
| 6 | 889 to 1141 | 743 to 945 | 1088 to 1403 |
| 7 | 1020 to 1304 | 866 to 1094 | 1224 to 1574 |

| Figure | tt_27c_1v80 | ss_125c_1v71 | ff_m40c_1v89 |
|---|---|---|---|
| v2i current at vctrl 0.45 / 1.25 V (mA) | 0.846 / 1.167 | 0.731 / 1.001 | 0.975 / 1.359 |
| v2i output capacitance on vring (pF) | 0.84 | 0.92 | 0.78 |
| f_low_mhz, band 0 at vctrl 0.45 V | 471.65 | 375.54 | 611.76 |
| f_high_mhz, band 7 at vctrl 1.25 V | 1303.62 | 1093.76 | 1573.99 |
| overlap_min_pct | 11.63 | 9.13 | 13.82 |
| band and vctrl for 800 MHz | 4, 0.873 V | 6, 0.669 V | 2, 0.767 V |
| vring at 800 MHz (V) | 1.092 | 0.999 | 1.138 |
| ring power at 800 MHz, vring times iring (mW) | 1.11 | 0.80 | 1.28 |
| restorer duty (%) | 50.19 to 50.45 | 49.61 to 49.68 | 50.25 to 50.40 |
| mode at every point | 1 | 1 | 1 |

At ff_m40c_1v89 the bottom of band 0 lies above the 600 MHz of band_low, and at ss_125c_1v71 the top of band 7 lies below the 1100 MHz that ring_band_high_schematic keeps for extraction. Both follow the spread of the v2i current, not the ring (see the ring bench window ends note). 800 MHz stays inside the bands at every corner.

A band spans 26 to 30 % across the window, not the 37 to 39 % of the current ratio, because vring rises by about 5 % from one end of the window to the other and the crossover share of the current grows with it. The unit is therefore 0.14 of the fixed node load rather than 0.25, which keeps 10 % of overlap at typical. The oscillator gain is correspondingly lower than f/(vctrl + 1.65 V). The bench prints kvco_mhz_per_v for every band as the mean slope across the window (249 MHz/V in band 4 at typical, 131 to 438 MHz/V over the bands and corners), and the loop must be set from those figures.

## Crossing corners

The earlier ring bench, which fed vring from an ideal 0.84 to 1.16 mA with 50 fF beside it, was run once at the crossings that the specification's ranges allow (schematic). Every point stayed in mode 1. The crossings have not been repeated with the real bias and v2i.

| Figure | ss, -40 C, 1.71 V, res and cap high | ff, 125 C, 1.71 V, res and cap low | ss, 125 C, 1.71 V, res and cap low | ff, -40 C, 1.89 V, res and cap high |
|---|---|---|---|---|
| f_low_mhz | 395.2 | 559.0 | 503.9 | 447.7 |
| f_high_mhz | 1223.0 | 1365.0 | 1221.5 | 1395.6 |
| overlap_min_pct | 10.41 | 13.38 | 13.44 | 9.10 |
| vctrl for 800 MHz (V) | 0.896 | 0.858 | 0.833 | 0.891 |
| vring at 800 MHz (V) | 1.232 | 0.934 | 1.042 | 1.123 |
| restorer duty (%) | 48.96 to 51.98 | 48.49 to 48.76 | 49.58 to 49.65 | 50.50 to 50.55 |

The slow and cold crossing is the worst case for headroom, because the thresholds rise at -40 C and the ring needs more vring to carry its current. It leaves 78 mV below the 1.31 V limit.

## Simulation cost

One transient of the ring with its five restorers runs at about 60 s of one core for each simulated microsecond at 800 MHz (trap, at most 20 ps a step). The ring bench makes three dc runs of bias and v2i and 48 such ring runs of 40 to 50 ns, and took 250 to 289 s of one core at a corner with the three corners running side by side. The real v2i is not run in the transient because it takes over 100 ns to recover when the ring starts, which would make every run four times as long.
