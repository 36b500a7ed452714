# Loop filter

The loop filter (lpf) is a second-order passive network on vctrl: the zero resistor R in series with C1, and C2 in parallel with both. R is four res_high_po segments of W = 1.41 um and L = 12.9 um, 3.25 kOhm each, 13.0 kOhm in all. C1 is 22 cap_mim_m3_1 units of 28.57 um square, 1.65 pF each and 36.4 pF in all, placed as separate instances. C2 is one 11.03 um square unit of 0.25 pF. The zero lies at 1/(2 pi R C1) = 0.34 MHz and the pole at 1/(2 pi R C1 C2/(C1 + C2)) = 49 MHz.

The pump copies the ring current, so the loop gain Icp·Kvco/N equals γ·Gm·fref/k and barely moves over the lock points, ratios and supplies (see the phase-domain model). The filter is set for that gain. R sets the bandwidth, 2 MHz at the typical lock point. The zero is held by the filter_zero row, 0.25 to 0.52 MHz at every corner, and the kit's resistor and MIM corners move it by 0.75 and 1.35 times between the typical and the slow and fast corners, so the typical zero can only lie between about 0.335 and 0.385 MHz. It is put near the low end, because the fast corner, where the zero rises toward the crossover, holds the least margin. At a given bandwidth and zero the margin then depends on C2 alone. The first release's 1.05 pF put the pole at 11.7 MHz and gave 57.9 to 61.2 degrees at tt_27c_1v80 on the self-biased pump, under the design target of 62, and 0.40 pF with R of 13.0 kOhm still gave 61.8 degrees at ff_m40c_1v89 once the v2i's amplifier no longer peaked (see the note on the margin of the first filter on the self-biased pump). At 0.25 pF the pole lies at 49 MHz. A smaller C2 carries more of each comparison's charge on vctrl as ripple, so it was not taken lower than the margin at the fast corner needs, and the reference spur is checked on the loop bench.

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

Bench lpf (benches/lpf.sp), `signoff sim signoff/berylpll.toml lpf --corner tt_27c_1v80,ss_125c_1v71,ff_m40c_1v89 -j 1 --out /tmp/model/lpf2` with the filter above, schematic with estimated wire loads. The supply current while forced comes from the first filter's runs and does not depend on R, C1 or C2. The settling time is measured from the force edge until vctrl stays within 5 mV of its final value, starting from both ends of the control window with C1 and C2 at the same voltage. The zero is taken from the ratio of the C1 node voltage to vctrl at 0.36 MHz.

| Figure | tt, 27 C, 1.80 V | ss, 125 C, 1.71 V | ff, -40 C, 1.89 V |
|---|---|---|---|
| vmid (V) | 0.851 | 0.810 | 0.891 |
| settling from 1.25 V / 0.45 V (us) | 0.50 / 0.57 | 0.68 / 0.86 | 0.38 / 0.38 |
| step after force falls (mV) | -0.33 | -0.27 | -0.43 |
| current out of the filter at 0.45 and 1.25 V, force low (nA) | -0.003 | -0.18 | -0.002 |
| zero (MHz) | 0.337 | 0.252 | 0.455 |
| supply current while forced (uA) | 150 | 120 | 187 |

The zero moves with the kit's resistor and MIM corners, which the slow and fast corners take at their high and low ends. At the slow corner it lies 0.6 % above filter_zero's 0.25 MHz, so R·C1 cannot grow further without moving that row. The longer charge of the larger C1 through the divider adds 0.06 us to the settling time at the slow corner. Because vmid is a fraction of vdd, it moves by 42 mV over the supply range.

The fault lpf_zero_resistor_quarter of signoff/berylpll.toml (tests/faults/lpf_zero_resistor_quarter.patch) puts a second vc1 label between R1 and R2, so the zero resistor is R1 alone. Applied with `git apply` to a copy of the project and netlisted, the model bench at tt_27c_1v80 (out folder /tmp/model/fault_tt2) read 1.12 to 1.14 MHz of bandwidth against the row's 1.5 MHz and 23.2 to 24.0 degrees of margin, so spec:bandwidth fails as the fault expects.
