# Ring core

The ring core (ring_core) is a five-stage feedforward ring oscillator fed by a current into vring. Each node ph(i) drives a direct inverter into ph(i+1) and a feedforward inverter into ph(i+2). The feedforward inverter has 5 units against the direct inverter's 2, so alpha is 2.5, and the ring runs in mode 1, in which adjacent taps are 2π/5 apart and ph(i+1) rises 0.8 T after ph(i). The sources and n-wells of the pull-ups are on vring and the pull-downs are on vss. The ring has no bias of its own, so its frequency follows the current that the v2i delivers into vring, and vring settles wherever the inverters draw that current.

Every node carries a bank of seven MIM units in three bits of 1, 2 and 4 units. A bit whose band input is low connects its units to vss, so band b leaves 7 - b units on each node and band 7 is the fastest.

The sheet (xschem/ring_core.sch) places five instances of one stage (xschem/ring_core_stage.sch) and five of one bank (xschem/ring_core_bank.sch), wired node to node: the direct outputs run along the top of the stages, the feedforward outputs below them, and the wraps to ph0 and ph1 across the top. Both child sheets are netlisted into build/netlist/ring_core.spice. Every node sees the same devices, and in the layout the same wire, so the five node loads are equal.

## Ports

| Port | Direction | Function |
|---|---|---|
| vring | inout | ring supply, fed by the v2i current (0.81 to 1.14 mA across the control window at typical, 0.70 to 0.97 mA at ss_125c_1v71, 0.93 to 1.32 mA at ff_m40c_1v89, at vring = 1.1 V) |
| band0, band1, band2 | in | band code, full swing from vdd, static while the loop runs |
| ph0 to ph4 | out | taps, 0 to vring, each loaded by one restorer |
| vdd | inout | supply of the band drivers |
| vss | inout | ground |

## Devices

| Group | Devices | Size | Reason |
|---|---|---|---|
| direct inverter | 2 units of nfet_01v8 and pfet_01v8 | n 2.7/0.15 um, p 5.4/0.15 um | pull-up twice the pull-down keeps the taps symmetric |
| feedforward inverter | 5 units of the same | as above | alpha 2.5 |
| band unit | cap_mim_m3_1 | 3.69, 3.72 and 3.8 um square on bits 0, 1 and 2, 29 to 31 fF nominal | sets the band range and shares the overlap between the band steps |
| band switch | nfet_01v8, one per unit | 1/0.15 um | 1.0 kohm at typical and 1.5 kohm at the slow corner |
| keeper | nfet_01v8, one per bit and node | 0.42/1 um | weak, holds an open plate at the node mean |
| band drivers | two kit inv_1 per bit, from vdd | | connect(k) is the inverse of band(k), keep(k) its copy |

The ring devices are at minimum length. At twice the minimum the ring cannot reach the band-7 target at the slow corner with the same vring headroom, and an nfet_01v8_lvt pull-down against a standard pull-up skews the taps, so the standard devices are used on both sides. The units are narrower than the first cut's 3/0.15 and 6/0.15, which takes fixed load off every node and speeds up band 7 far more than band 0, whose load is mostly MIM (a development run with units 0.85 as wide raised band 7 by 7.1 % and band 0 by 1.3 % at typical). Every device is a single-finger unit, repeated where more width is needed, because several multi-finger combinations at L = 0.15 um fail the model parameter check at the slow and fast corners.

A unit is connected by its switch. When a bit is open, the plate between the MIM unit and its switch would float and follow the node through the unit, and after a band change it could swing below vss, forward-bias the switch drain and turn the switch on. The keeper of that bit is on while the bit is open and ties the plate to its node, so the plate stays between vss and vring. When the bit is connected the keeper is off. The MIM bottom plates (metal3) face the switches, so their substrate capacitance is in series with an open unit.

The schematic carries no wire loads. Until the core was drawn it held estimates from a floorplan sketch (the ring_core floorplan note), 20 fF on each node, 50 fF on vring and 25 fF on each band gate line, and every schematic figure on this page was run with them. The extracted layout now stands in for them (section Layout).

## Layout

layout/ring_core.tcl draws the core in Magic from the kit's device generators and its inv_1 and tap cells, and `make layout` writes build/layout/ring_core.gds. The five stages sit in one folded row of tiles 14.5 um wide, in the order 0, 4, 1, 3, 2, so that neighbours in the ring lie at most two tiles apart, and each stage stands above the bank of its own input node. A stage is one seven-finger pfet above one seven-finger nfet, with the diffusion regions in the order source, direct drain, source, feedforward drain, and so on, so that two fingers drive the direct output and five the feedforward output. The five node tracks run in metal2 over the stages, each between two vss shields, and all five have the same length. Every gate strap, drain strap and bank strap crosses all five tracks and has a via on its own node's track only, so every node carries the same drawn wire. Some node always reaches from the first tile to the last, whatever the order, so the tracks run the whole row and the order changes no length.

Under each stage, below the vss rail, lie the bank's switches and keepers in one row, the six band lines in metal2 and then the MIM units, the four units of bit 2 in the left column and the two of bit 1 above the unit of bit 0 in the right. The band decode sits at the left end under the vss rail. The pfets share one n-well, tied to vring by a tap strip under the vring rail. Every other device stands on the substrate, which is tapped to vss along the vss rail, the only ground. Every port is labelled in the top cell, ph0 to ph4 on their tracks in metal2 and the others on metal1.

![drawn ring core](plots/ring_core_layout.png)

`signoff run signoff/ring_core.toml --only drc,lvs,pex -v` finds no error in Magic's full rules or in the kit's KLayout deck, matches 167 devices and 11 ports against the schematic, and gives ring_core.area_um2 = 3254.7 (82.2 by 39.6 um) and 436.3 fF of wiring in all. The table gives the drawn length and the wiring capacitance of each net (extracted layout). The drawn length is the centre-line length of the metal that the script draws for the node, vias and the devices' own contacts left out, and `make layout` prints it in build/layout/ring_core.log. It is 63.7 um of track, 5.1 um of gate strap, four drain straps of 1.35 um and 31.5 um from the bank to the track. The capacitance comes from build/extracted/ring_core.spice, written by `signoff extract signoff/ring_core.toml ring_core`, and sums every capacitor with the net on either terminal, whatever the other terminal is (vss, vring, another node or a bottom plate), with `awk '/^C/ {c[$2] += $4; c[$3] += $4} END {for (n in c) print n, c[n] * 1e15}' build/extracted/ring_core.spice`.

| Net | Drawn length (um) | Wiring (fF) |
|---|---|---|
| ph0 | 105.7 | 48.9 |
| ph1 | 105.7 | 48.4 |
| ph2 | 105.7 | 48.8 |
| ph3 | 105.7 | 48.8 |
| ph4 | 105.7 | 48.8 |
| connect0, connect1, connect2 | | 21.4, 21.7, 20.1 |
| keep0, keep1, keep2 | | 21.7, 23.3, 22.7 |
| vring | | 111.1 |

Of each node's wiring, about 20 fF goes to vss, over half of it to the shields, 8.3 to 9.8 fF to vring and 13.5 fF to the node's own bottom plates, beside the MIM units. The two lower tracks (ph0 and ph1) see a little more vss and the three over the pfets a little more vring, and the five totals lie within 1.2 %. The section Extracted against schematic gives the ring bench on the extracted core, and the figures in the other sections are still those of the schematic with its estimated wire loads.

## Modes

By the linear mode analysis (Analysis and Speed Optimization of Feed-Forward Ring Oscillators, section II.1), the per-stage gain of mode 1 is A(0.809 alpha - 0.309)/(1 + alpha) and that of modes 2 and 3 is A(0.809 - 0.309 alpha)/(1 + alpha), where A is the inverter gain. At alpha 2.5 these are 0.49 A and 0.0104 A. For the ring core's unit inverter the gain that .op gives with vring held at the level of the 800 MHz point lies between 8.05 (ff_m40c_1v89) and 13.88 (ss_125c_1v71), so mode 1 has a stage gain of at least 3.94 and modes 2 and 3 at most 0.145, against the limits of 2 and 0.5 (alpha bench, `signoff sim signoff/berylpll.toml alpha` at each corner, schematic).

The ring bench starts the ring, with the real bias and v2i, from five states in every band at both ends of the window: the mode-2 pattern cos(k 4 pi/5 + phi) at phi = 0, 2 pi/15 and 4 pi/15, vring rising from 0 V with a 2 fC kick on ph0, and the balanced point followed by charge kicks in two rounds of the mode-2 and two of the mode-3 firing order. The middle of the window is started from the pattern at phi = 0. All 88 starts ended in mode 1 at each of the three corners (ring bench, `signoff sim`, schematic). A step of 2 pi/5 in phi renumbers the taps, so the phases are chosen inside one such step. An earlier development run of the first cut from 36 random node voltages at the three corners also ended in mode 1 every time.

The single-pole analysis overstates the mode-1 speed-up and misses the latch and the unsteady ring at small alpha, because at the held vring the inverters' balanced point lies below threshold and the ring switches rather than oscillating linearly (see the alpha sweep note). ffring therefore also carries a large-signal model of the ring, built from the inverters' dc characteristic and their .op capacitances at the corner. The alpha bench holds a ring of the ring core's unit inverters (n 2.7/0.15, p 5.4/0.15) at the vring of the 800 MHz point, scales every node load with 1 + alpha, starts it from power-up and from the mode-2 pattern, and holds it to that model, judging both over 64 periods of band 4 after 32. The table gives the mode (the same from both starts) and f(alpha)/f(0), bench (schematic) against model, from `signoff sim signoff/berylpll.toml alpha` at each corner. "latch" is a static state and "none" means no steady mode.

| alpha | tt_27c_1v80 bench | model | ss_125c_1v71 bench | model | ff_m40c_1v89 bench | model | single-pole |
|---|---|---|---|---|---|---|---|
| 0 | 2 | 2 | 2 | 2 | 2 | 2 | 1 |
| 0.1 | 2, 0.759 | 2, 0.746 | 2, 0.787 | 2, 0.775 | 2, 0.723 | 2, 0.710 | 0.871 |
| 0.2 | 2, 0.544 | 2, 0.524 | 2, 0.586 | 2, 0.569 | 2, 0.466 | 2, 0.447 | 0.732 |
| 0.3 | latch | latch | 2, 0.345 | 2, 0.332 | latch | latch | 0.581 |
| 0.8 | none | none | none | none | none | none | 0.424 |
| 1.5 | 1, 1.623 | 1, 1.550 | 1, 1.692 | 1, 1.621 | 1, 1.577 | 1, 1.506 | 2.789 |
| 2.0 | 1, 1.552 | 1, 1.500 | 1, 1.600 | 1, 1.552 | 1, 1.531 | 1, 1.479 | 2.236 |
| 2.5 | 1, 1.486 | 1, 1.448 | 1, 1.521 | 1, 1.487 | 1, 1.479 | 1, 1.441 | 1.944 |
| 2.6 | 1, 1.474 | 1, 1.438 | 1, 1.507 | 1, 1.475 | 1, 1.469 | 1, 1.433 | 1.902 |

The mode agrees at every alpha and corner, and the ratio within 4.8 %. ring_core never leaves mode 1, and the loop takes its oscillator gain from the ring chain, not from either analysis.

## Bands

The table gives each band at the ends of the control window from the ring bench, which runs the real bias, v2i, ring core and five restorers together at a held vctrl (schematic with estimated wire loads, `signoff sim signoff/berylpll.toml ring` at each corner). The bench holds vring through the operating point at the level where it settles, so that the v2i starts as it runs, and reads the frequency over six cycles after four. The v2i current scales as 1/res_high_po, and the MIM units and the devices move the same way, so the window moves down at the slow corner and up at the fast corner.

| Band | tt_27c_1v80 (MHz) | ss_125c_1v71 (MHz) | ff_m40c_1v89 (MHz) |
|---|---|---|---|
| 0 | 434 to 570 | 345 to 448 | 566 to 747 |
| 1 | 469 to 616 | 374 to 487 | 608 to 802 |
| 2 | 519 to 680 | 416 to 541 | 668 to 880 |
| 3 | 569 to 746 | 459 to 598 | 725 to 956 |
| 4 | 667 to 874 | 543 to 707 | 844 to 1111 |
| 5 | 752 to 984 | 618 to 804 | 937 to 1233 |
| 6 | 883 to 1152 | 736 to 953 | 1084 to 1422 |
| 7 | 1031 to 1338 | 874 to 1121 | 1238 to 1619 |

| Figure | tt_27c_1v80 | ss_125c_1v71 | ff_m40c_1v89 |
|---|---|---|---|
| f_low_mhz, band 0 at vctrl 0.45 V | 434.45 | 344.54 | 566.20 |
| f_high_mhz, band 7 at vctrl 1.25 V | 1338.22 | 1121.02 | 1618.75 |
| overlap_min_pct | 11.39 | 8.98 | 13.29 |
| kvco_mhz_per_v, band 0 to band 7 | 170 to 384 | 130 to 308 | 226 to 476 |
| band and vctrl for 800 MHz | 4, 0.952 V | 6, 0.678 V | 2, 0.937 V |
| vring at 800 MHz (V) | 1.114 | 1.014 | 1.163 |
| v2i and ring supply power at 800 MHz (mW) | 2.175 | 1.601 | 2.634 |
| restorer power near 800 MHz (mW) | 0.635 | 0.615 | 0.755 |
| restorer duty (%) | 50.27 to 50.29 | 49.60 to 50.36 | 49.97 to 50.19 |
| mode at every band, window end and start | 1 | 1 | 1 |
| ngspice CPU time (s) | 256 | 268 | 288 |

band_low, ring_band_low_schematic and ring_band_high_schematic hold at every corner, and 800 MHz lies inside the bands everywhere. The first cut missed the last two at the fast and slow corners (see the note on the band range over the corners and the attempts recorded for band_low and ring_band_high_schematic). The margins are thin: 2.4 % below 580 MHz at the fast corner and 1.9 % above 1100 MHz at the slow corner.

A band spans 28 to 32 % across the window, against the 41 % of the current ratio at typical, because vring rises by about 5 % from one end of the window to the other and the crossover share of the current grows with it. The oscillator gain is correspondingly below f/(vctrl + 1.50 V), and the loop must be set from the kvco_mhz_per_v figures of the bench.

## Extracted against schematic

The ring bench was run at each corner on the extracted core (`signoff sim signoff/berylpll.toml ring --corner CORNER`, Magic's extraction with wiring capacitance and no resistance) and on the bare schematic (the same command with `--schematic`), which has no wire loads since the core was drawn. Both sets of runs were made before commit 6031ba2, which drew the core and first recorded these figures. Bias, v2i and restorers are schematic in both. The table gives the extracted frequency over the schematic one at the low end, the middle and the high end of the window (vctrl 0.45, 0.85 and 1.25 V), each from the bench's line for the start from the mode-2 pattern at phase 0.

| Band | tt_27c_1v80 | ss_125c_1v71 | ff_m40c_1v89 |
|---|---|---|---|
| 0 | 0.887 / 0.887 / 0.887 | 0.901 / 0.901 / 0.900 | 0.870 / 0.871 / 0.872 |
| 1 | 0.873 / 0.873 / 0.874 | 0.888 / 0.888 / 0.887 | 0.856 / 0.857 / 0.858 |
| 2 | 0.865 / 0.865 / 0.865 | 0.881 / 0.880 / 0.878 | 0.848 / 0.849 / 0.849 |
| 3 | 0.852 / 0.853 / 0.853 | 0.868 / 0.867 / 0.865 | 0.835 / 0.836 / 0.837 |
| 4 | 0.839 / 0.839 / 0.839 | 0.855 / 0.854 / 0.852 | 0.822 / 0.822 / 0.823 |
| 5 | 0.814 / 0.815 / 0.815 | 0.831 / 0.829 / 0.828 | 0.798 / 0.799 / 0.800 |
| 6 | 0.796 / 0.797 / 0.798 | 0.813 / 0.812 / 0.811 | 0.781 / 0.782 / 0.783 |
| 7 | 0.769 / 0.771 / 0.773 | 0.786 / 0.787 / 0.788 | 0.756 / 0.758 / 0.760 |

The ratio hardly moves across the window, because the wiring is a fixed load on every node, and it falls from band 0 to band 7 as the MIM load that the wiring adds to shrinks. The slow corner loses least, since its MIM units and device capacitances are at their high end. Against the schematic with estimated wire loads (20 fF a node), the extracted core reaches 0.908 of the 1121.3 MHz at the top of band 7 at ss_125c_1v71 and 0.934 of the 566.5 MHz at the bottom of band 0 at ff_m40c_1v89. The bare schematic would miss band_low at ff_m40c_1v89 (608.1 MHz), which the extracted core meets.

| Figure | tt_27c_1v80 | ss_125c_1v71 | ff_m40c_1v89 |
|---|---|---|---|
| f_low_mhz, band 0 at vctrl 0.45 V, extracted / schematic | 410.26 / 462.76 | 328.60 / 364.66 | 529.26 / 608.14 |
| f_high_mhz, band 7 at vctrl 1.25 V, extracted / schematic | 1202.32 / 1555.6 | 1018.52 / 1291.7 | 1440.54 / 1895.4 |
| overlap_min_pct, extracted / schematic | 11.81 / 9.24 | 9.32 / 6.96 | 13.55 / 11.50 |
| kvco_mhz_per_v, band 0 to band 7, extracted | 161 to 348 | 123 to 281 | 212 to 428 |
| band and vctrl for 800 MHz, extracted | 5, 0.875 V | 6, 0.935 V | 3, 0.948 V |
| vring at 800 MHz, extracted (V) | 1.100 | 1.030 | 1.156 |
| v2i and ring supply power at 800 MHz, extracted (mW) | 2.131 | 1.784 | 2.683 |
| restorer power near 800 MHz, extracted (mW) | 0.649 | 0.573 | 0.754 |
| restorer duty, extracted (%) | 50.32 to 50.36 | 49.60 to 50.20 | 50.10 to 50.19 |
| mode at every band, window end and start, extracted | 1 | 1 | 1 |
| ngspice CPU time, extracted / schematic (s) | 359 / 271 | 311 / 219 | 414 / 285 |

The extracted runs shared eight cores with eight other simulations, so their CPU times read high.

On the extracted core every band row and ring_headroom hold at every corner, ring_overlap_typical holds at typical (11.81 % against 10 %) and ring_v2i_power at typical (2.131 mW against 2.5 mW). The overlap grows over the schematic because the fast bands lose more than the slow ones. The drift bench on the extracted core (`signoff sim signoff/berylpll.toml drift --corner CORNER`, run before commit 6031ba2) gave vctrl of 0.753 to 0.969 V at tt_27c_1v80, 0.829 to 1.056 V at ss_125c_1v71 and 0.534 to 1.113 V at ff_m40c_1v89, inside the window of 0.45 to 1.25 V.

## Band drift

The drift bench (`python3 -m berylpll.characterise drift`, row band_drift) keeps the corner's process, supply and passives and moves only the temperature. It runs every band at vmid at -40 C and at 125 C, picks the band that the logic's search would pick at one extreme for 600, 700 and 800 MHz, and solves the vctrl that gives the target in that band at the other extreme. Every figure is from the real bias, v2i and ring at a held vctrl (schematic).

| Figure | tt_27c_1v80 | ss_125c_1v71 | ff_m40c_1v89 |
|---|---|---|---|
| vctrl range over the six cases (V) | 0.538 to 1.122 | 0.560 to 1.231 | 0.592 to 1.109 |

The window is 0.45 to 1.25 V. The worst case at the slow corner is 800 MHz in band 5, found at -40 C 7.4 % below its target at vmid and run at 125 C, where the band is 3.7 % slower still.

## Crossing corners

The earlier ring bench, which fed vring from an ideal 0.84 to 1.16 mA with 50 fF beside it, was run once on the first cut at the crossings that the specification's ranges allow (schematic), and the table below keeps those figures. The present ring bench, with the real bias and v2i and the present sizes, was run again at the same four crossings (`make crossings` with CROSSING_BENCHES="v2i lpf ring", the third pass of the crossings page, run before commit db5f2cc, schematic). Every start of every band ended in mode 1, band 0 reached down to 349.0 to 543.6 MHz and band 7 up to 1201.5 to 1473.2 MHz, the overlap was at least 9.18 % and vring stayed at or below 1.250 V. The crossings page gives every figure.

| Figure | ss, -40 C, 1.71 V, res and cap high | ff, 125 C, 1.71 V, res and cap low | ss, 125 C, 1.71 V, res and cap low | ff, -40 C, 1.89 V, res and cap high |
|---|---|---|---|---|
| f_low_mhz | 395.2 | 559.0 | 503.9 | 447.7 |
| f_high_mhz | 1223.0 | 1365.0 | 1221.5 | 1395.6 |
| overlap_min_pct | 10.41 | 13.38 | 13.44 | 9.10 |
| vctrl for 800 MHz (V) | 0.896 | 0.858 | 0.833 | 0.891 |
| vring at 800 MHz (V) | 1.232 | 0.934 | 1.042 | 1.123 |
| restorer duty (%) | 48.96 to 51.98 | 48.49 to 48.76 | 49.58 to 49.65 | 50.50 to 50.55 |

The slow and cold crossing is the worst case for headroom, because the thresholds rise at -40 C and the ring needs more vring to carry its current. It left 78 mV below the 1.31 V limit on the first cut, and 60 mV with the present sizes.

## Core bench

The core bench (`python3 -m berylpll.characterise core`) holds the drawn core alone to the specification's row core_mode in signoff/ring_core.toml: mode 1 at every band, at both ends of its drive current and from every start state. The core is the only cell of signoff/ring_core.toml, so signoff gives the bench the extracted core alone, and the bench includes the bias, v2i and restorer schematics that `make netlist` writes into build/netlist as its fixture. It first runs the real bias and v2i at the corner with vctrl at 0.45 and 1.25 V and vring swept, as the ring bench does, for the current that they deliver into vring and the v2i's output capacitance at 1 GHz. The ring core, loaded by its five restorers and their 25 fF clock loads, is then fed by a bench current source in place of the v2i, with that capacitance on vring, so vring floats to the level at which the ring draws the current. The current is read from the sweep at the vring expected for the deck, and the deck is run again if the current at the vring where the ring settles differs from it by more than 0.5 %. The source falls to zero over the last 0.2 V below vdd, so that a latched ring, which draws no current, cannot charge vring without bound.

Every band at both ends is started from the five states of the ring bench: the mode-2 pattern at phi = 0, 2 pi/15 and 4 pi/15, vring rising from 0 V with a 2 fC kick on ph0, and the charge kicks in the mode-2 and mode-3 firing orders. The five starts of one band and end are successive transients of one deck, sized from the band below as in the ring bench, and a frequency guess more than 10 % off reruns the deck. The first deck (band 0 at 0.45 V) is sized from 520 MHz per mA of drive, and only there does a record that holds too few cycles run once more at the rate of its edges (see the core bench retiming note). The bench prints `mode = N` for each of the 80 cases, after a comment that gives the band, the window end with its current, the start, the frequency and vring, and it names the netlists and the ngspice CPU time in comments.

The table gives the figures of `signoff sim signoff/ring_core.toml core --corner tt_27c_1v80,ss_125c_1v71,ff_m40c_1v89 -j 3`, once on the extracted layout of the core (with the schematic bias, v2i and restorers) and once with `--schematic`. The schematic of the core has lost its estimated wire loads, so its frequencies lie above those of the ring bench on this page. The CPU times are those of the three corners run side by side.

| Figure | tt_27c_1v80 | ss_125c_1v71 | ff_m40c_1v89 |
|---|---|---|---|
| v2i current at vctrl 0.45 and 1.25 V (mA) | 0.806, 1.136 | 0.697, 0.974 | 0.930, 1.324 |
| v2i output capacitance (pF) | 0.83 | 0.91 | 0.76 |
| mode in all 80 cases, extracted layout | 1 | 1 | 1 |
| band 0 at 0.45 V, extracted layout (MHz) | 410.2 | 328.6 | 529.1 |
| band 7 at 1.25 V, extracted layout (MHz) | 1202.2 | 1018.5 | 1440.2 |
| vring over all cases, extracted layout (V) | 1.062 to 1.130 | 0.987 to 1.059 | 1.113 to 1.177 |
| ngspice CPU time, extracted layout (s) | 134 | 124 | 144 |
| mode in all 80 cases, schematic | 1 | 1 | 1 |
| band 0 at 0.45 V, schematic (MHz) | 462.7 | 364.5 | 608.0 |
| band 7 at 1.25 V, schematic (MHz) | 1555.6 | 1291.6 | 1895.0 |
| ngspice CPU time, schematic (s) | 126 | 107 | 133 |

The extracted core runs at 0.87 to 0.90 of the schematic in band 0 and at 0.76 to 0.79 in band 7, where the fixed wiring is a larger share of the node load. A development run at tt_27c_1v80 on a copy of the extracted netlist with the feedforward inverter of stage 2 landing on ph3 instead of ph4 printed mode 0 in all 80 cases and took 134 s.

## Phase spacing under mismatch

The ring_mismatch bench (`python3 -m berylpll.characterise mismatch`) holds the five phases to the specification's stretch row phase_spacing, which limits the adjacent-phase spacing error at 800 MHz to 8 ps at 3 sigma over 30 mismatch samples at typical. Signoff runs it once for each sample with its own seed, and its header then loads the kit's mismatch section in place of the corner's. The bench runs the real bias and v2i, the ring core (its extraction wherever signoff gives it) and the five restorers with their 25 fF loads, the circuit of the ring bench. Every sample finds its own 800 MHz point, because the v2i's mismatch moves it. The band is picked by the logic's search at vctrl 0.85 V and vctrl is then solved by secant steps to within 0.5 % of 800 MHz, both with the ring bench's runs of 50 steps a cycle.

One more run at that point starts from the mode-2 pattern, settles for 12 cycles and reads 8 more at 100 steps a cycle. Every run of a sample has the same netlist and header, with only other source values and stop times, so all of them draw the same devices. The spacing of a pair is the mean time from a rising edge of out(i+1) to the next rising edge of out(i) at vdd/2, and its error is that spacing less T/5, where T is the mean period of the five outputs. The bench prints the five errors at the outputs and at the taps (at vring/2) in comments, and as `spacing_error_ps` the largest magnitude of the five output errors.

A statistic row takes exactly one value a sample, and signoff judges the mean less 3 sigma and the mean plus 3 sigma of the samples against the limit. The largest magnitude stands for all five pairs and is never negative, so the mean plus 3 sigma bounds the worst pair of a part. A signed error of one pair would leave the other four out, and its mean less 3 sigma could be read as a sign error.

The restorers' inputs are AC coupled through Rb and Cc (1.3 ns), and they start charged to the forced pattern. The 12 settling cycles are over ten of these time constants. In a 40-cycle development run at tt_27c_1v80 without mismatch, the errors moved by less than 0.01 ps after the tenth cycle, and sample 1 gave the same errors within 0.03 ps at 100 and at 400 steps a cycle.

The mismatch was checked on the devices themselves. A deck with signoff's header of sample 1, sample 2 and the corner without mismatch printed the delvto that the kit's models give some devices of the extracted core (X1, X2 and X14) and the first nfet of a restorer. Without mismatch every delvto was 0. With seed 1 they were -4.2, 15.9 and -3.7 mV in the core and 68.0 mV in the restorer, and with seed 2 9.8, 3.1 and 3.8 mV and -53.8 mV. A second deck with seed 1 printed the same values. The bench itself, run again at samples 1 and 2 into another folder, printed the same lines at each sample.

### Results

`signoff sim signoff/berylpll.toml ring_mismatch --corner tt_27c_1v80 --samples 30 -j 4` ran on the extracted core with the schematic bias, v2i and restorers. Every sample ran in mode 1 in band 5, at 796.7 to 803.2 MHz. The values of `spacing_error_ps` follow (ps).

| Sample | +0 | +1 | +2 | +3 | +4 | +5 | +6 | +7 | +8 | +9 |
|---|---|---|---|---|---|---|---|---|---|---|
| 1 | 30.82 | 39.46 | 43.62 | 32.09 | 29.75 | 19.00 | 26.77 | 21.55 | 26.68 | 15.25 |
| 11 | 24.97 | 34.27 | 24.56 | 21.84 | 34.03 | 17.49 | 34.59 | 26.11 | 50.14 | 37.26 |
| 21 | 27.14 | 41.55 | 17.88 | 32.55 | 30.80 | 10.64 | 21.37 | 23.64 | 38.21 | 25.46 |

| Figure | Value |
|---|---|
| mean of the samples (ps) | 28.65 |
| sigma (ps) | 8.98 |
| 3 sigma (ps) | 26.93 |
| mean plus 3 sigma, judged (ps) | 55.58 |
| mean less 3 sigma (ps) | 1.72 |
| one signed pair at the outputs, sigma over all 150 pairs (ps) | 18.89 |
| one signed pair at the taps, sigma over all 150 pairs (ps) | 4.65 |
| largest tap error of a sample, mean plus 3 sigma (ps) | 15.56 |
| no mismatch, largest output error (ps) | 1.93 |
| vctrl for 800 MHz over the samples (V) | 0.763 to 1.052 |
| ngspice CPU time a sample (s) | 21 to 37, 25 on average |

The stretch row phase_spacing is missed, with 55.58 ps against 8 ps. Most of the error comes from the restorers, whose small input inverter and replica (0.42/0.15 and 0.84/0.15 um) shift the input crossing of each tap by their threshold mismatch. Read at the taps, the ring would still miss the row with 15.56 ps. The run without mismatch (the same bench with the header of the corner, run outside signoff) found band 5 at vctrl 0.871 V, and the extracted layout there leaves at most 1.93 ps at the outputs and 1.47 ps at the taps.

The 30 samples took 762 s of ngspice CPU time in all and 3.5 minutes at four jobs on a shared machine, so they fit about two minutes of eight cores. The vctrl of the 800 MHz point spreads over 0.29 V with the v2i's mismatch (0.871 V without it), inside the control window of 0.45 to 1.25 V.

## Simulation cost

The bench runs every start of one band and window end as successive transients of one ngspice deck, sized in cycles of the frequency that the band below predicts: four cycles of settling and six of measurement at 50 steps a cycle for the frequency, and five and four at 35 steps a cycle for each mode start. A guess more than 10 % off reruns the deck. One microsecond of the chain costs about 150 s of one core at 800 MHz, and the bench took 256 to 288 s of one core a corner.
