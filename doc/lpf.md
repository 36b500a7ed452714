# Loop filter

The loop filter (lpf) is a second-order passive network on vctrl: the zero resistor R in series with C1, and C2 in parallel with both. R is four res_high_po segments of W = 1.41 um and L = 14.31 um, 3.57 kOhm each, 14.3 kOhm in all. C1 is 20 cap_mim_m3_1 units of 28.57 um square, 1.65 pF each and 33.0 pF in all, placed as separate instances. The lpf holds no C2 of its own. C2 is the capacitance that the rest of the loop puts on vctrl: the pump's follower, switches and dummies, the v2i's input, the lpf's own force switch and the wires of the top level, 0.25 to 0.31 pF at the lock points. The zero lies at 1/(2 pi R C1) = 0.34 MHz and the pole near 1/(2 pi R C2) = 36 to 44 MHz.

The pump copies the ring current, so the loop gain Icp·Kvco/N equals γ·Gm·fref/k and barely moves over the lock points, ratios and supplies (see the phase-domain model). The filter is set for that gain. R sets the bandwidth, 2.4 MHz at the typical lock point. The zero is held by the filter_zero row, 0.25 to 0.52 MHz at every corner, and the kit's resistor and MIM corners move it by 0.75 and 1.35 times between the typical and the slow and fast corners, so the typical zero can only lie between about 0.335 and 0.385 MHz. It is put near the low end, because the fast corner, where the zero rises toward the crossover, holds the least margin. At a given zero the margin then depends on C2 and the crossover. The v2i's lag (its pole at 16 to 23 MHz), the pole of C2 and the half-period sampling delay take about 18 degrees at the crossover, so at the fast corner's worst lock point the margin can reach only about 62.7 degrees, with a crossover near 2.3 to 2.6 MHz and C2 as small as the loop allows.

The model fits the filter at each lock point on vctrl with the pump, bias, v2i and wires attached and idle (see the phase-domain model). Fitted on the lpf alone, the earlier filter of 13.0 kOhm, 36.4 pF and a 0.25 pF C2 unit missed phase_margin_design at the fast and slow corners once the 0.23 to 0.30 pF beside it was counted (see the note on the capacitance on vctrl). Its C2 unit is removed, and R is 1.10 times larger with C1 at 20 of its 22 units, which keeps R·C1 and the zero and raises the bandwidth by about 10 %. A smaller C2 carries more of each comparison's charge on vctrl as ripple, so the model's reference spur estimate at tt_27c_1v80 rises from -68.8 to -89.1 dBc (the earlier filter with the same capacitance on vctrl, commit bfbd411) to -64.6 to -84.8 dBc over the lock points. The transistor loop bench measures the spur itself and was not rerun with this filter.

A force input holds vctrl at vmid for the band search. A res_high_po divider from vdd (R5, R6) sets vmid to 0.472 vdd, 0.85 V at 1.8 V, and its bottom end is switched by MN1, so it draws current only while force is high. Two nfet_01v8_lvt switches connect vmid to vctrl (MN3) and to the C1 node (MN4), so C1 charges through the divider's 3 kOhm Thevenin resistance and not through R.

## Ports

| Port | Direction | Function |
|---|---|---|
| vctrl | inout | control voltage, pump output |
| force | in | high: vctrl held at vmid |
| vdd, vss | inout | supply |

## Force low

With force low, MN1 is off and vmid rests at vdd through R5. The gates of MN3 and MN4 are at vss while their sources sit at vctrl or at the C1 node, at least 0.45 V, so both switches see a reverse gate-source voltage and leak only through their junctions. When force falls, the channel charge of MN3 and MN4 moves vctrl by about 0.3 mV.

## Results

Bench lpf (benches/lpf.sp), `signoff sim signoff/berylpll.toml lpf --corner tt_27c_1v80,ss_125c_1v71,ff_m40c_1v89 -j 1` on commit 9d80b30, schematic with estimated wire loads. The supply current while forced comes from the first filter's runs and does not depend on R, C1 or C2. The settling time is measured from the force edge until vctrl stays within 5 mV of its final value, starting from both ends of the control window with C1 and vctrl at the same voltage. The zero is taken from the ratio of the C1 node voltage to vctrl at 0.36 MHz.

| Figure | tt, 27 C, 1.80 V | ss, 125 C, 1.71 V | ff, -40 C, 1.89 V |
|---|---|---|---|
| vmid (V) | 0.851 | 0.810 | 0.891 |
| settling from 1.25 V / 0.45 V (us) | 0.51 / 0.48 | 0.78 / 0.62 | 0.34 / 0.34 |
| step after force falls, from 1.25 V / 0.45 V (mV) | -0.35 / -0.36 | -0.29 / -0.29 | -0.46 / -0.46 |
| current out of the filter at 0.45 and 1.25 V, force low (nA) | -0.001 / -0.003 | -0.18 / -0.18 | -0.001 / -0.002 |
| zero (MHz) | 0.337 | 0.251 | 0.455 |
| supply current while forced (uA) | 150 | 120 | 187 |

The zero moves with the kit's resistor and MIM corners, which the slow and fast corners take at their high and low ends. At the slow corner it lies 0.6 % above filter_zero's 0.25 MHz, so R·C1 cannot grow without moving that row. Because vmid is a fraction of vdd, it moves by 42 mV over the supply range. Without a C2 unit the force switch's channel charge moves vctrl by 0.03 mV more when force falls.

The filter that the pump sees, fitted by the model bench below 5 MHz at each lock point (`signoff sim signoff/berylpll.toml model --corner CORNER` on commit 9d80b30, model fitted to the schematic with the extracted ring core):

| Figure | tt_27c_1v80 | ss_125c_1v71 | ff_m40c_1v89 |
|---|---|---|---|
| lpf alone: R, C1, C2 | 14.29 kOhm, 33.05 pF, 0.019 pF | 17.07 kOhm, 37.09 pF, 0.021 pF | 11.97 kOhm, 29.22 pF, 0.018 pF |
| on vctrl: C2 at the lock points (pF) | 0.252 to 0.309 | 0.257 to 0.308 | 0.248 to 0.308 |
| of it beside the lpf (pF) | 0.232 to 0.290 | 0.236 to 0.287 | 0.230 to 0.290 |
| least phase margin, row phase_margin_design (deg) | 63.67 | 62.63 | 62.40 |
| bandwidth at the design points (MHz) | 2.23 to 2.49 | 2.22 to 2.55 | 2.28 to 2.42 |

The capacitance beside the lpf is largest at the lowest vctrl of a corner (0.29 pF at 0.47 to 0.54 V), where the pump's follower and the v2i's input sit closest to their thresholds.

The fault lpf_zero_resistor_quarter of signoff/berylpll.toml (tests/faults/lpf_zero_resistor_quarter.patch) puts a second vc1 label between R1 and R2, so the zero resistor is R1 alone. Applied with `git apply` to a copy of the project at commit 9d80b30 and netlisted, the model bench (`signoff sim signoff/berylpll.toml model --corner tt_27c_1v80`) read 1.18 to 1.20 MHz of bandwidth against the row's 1.5 MHz and 23.9 to 25.2 degrees of phase_margin_design, so spec:bandwidth fails as the fault expects. The filter on vctrl read R of 3.6 kOhm at every lock point.
