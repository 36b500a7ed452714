# band_low

The first cut started band 0 at 611.8 MHz at ff_m40c_1v89 against the specification's 600 MHz and the project's own target of 580 MHz (ring_band_low_schematic). The ring bench of that cut fed vring from an ideal current. With the real bias, v2i and ring run together the first cut gives 611.4 MHz at ff_m40c_1v89 and 471.5 MHz at tt_27c_1v80 (development runs of the ring bench on the first-cut netlists, schematic).

The cause is the corner spread of the ring frequency, not the ring alone. The v2i current follows 1/res_high_po, and at the fast corner the resistors, the MIM units and the devices all move the frequency up together, so band 0 at 0.45 V runs 1.30 times its typical frequency at the fast corner and band 7 at 1.25 V runs 0.84 times its typical frequency at the slow corner. No kit resistor moves against res_high_po between these corners without a temperature coefficient that would break band_drift, so the bands were widened instead: the whole range from band 0 at 0.45 V to band 7 at 1.25 V must reach about 3.0 at typical, against 2.77 in the first cut, while adjacent bands keep 10 % of overlap at typical.

Every attempt below was run at held vctrl with the real bias, v2i, ring core and restorers (the ring bench's running start, berylpll.characterise.chain), schematic with estimated wire loads. ring_band_high_schematic was mended by the same changes and is recorded beside this file.

## Attempt 1

The v2i transconductance was raised from 0.401 to 0.412 mA/V (rv 89.5 um instead of 92 um) and its offset equivalent lowered from 1.66 to 1.54 V (M14 and M15 of 330 um instead of 390 um, 6.5 offset cells instead of 7), which widens each band's span. The ring units were narrowed to 0.9 of their width (n 2.7/0.15, p 5.4/0.15), which takes fixed load off every node, and the MIM units grew from 3.6 to 3.85 um.

| Figure | Value |
|---|---|
| band 0 at 0.45 V, ff_m40c_1v89 | 558.7 MHz |
| band 7 at 1.25 V, ss_125c_1v71 | 1130.5 MHz |
| least overlap at tt_27c_1v80 | 9.78 % (bands 6 and 7) |

band_low was met, but the overlap fell below the project's 10 % at typical.

## Attempt 2

The transconductance went to 0.415 mA/V (rv 88.9 um) and the offset equivalent to 1.49 V (M14 and M15 of 300 um, 6.3 offset cells in all), the largest span that keeps v2i_gm at most 0.5 mA/V and v2i_offset at least 1.4 V at the fast corner. The units were sized per bit (3.75, 3.8 and 3.9 um on bits 0, 1 and 2), because the steps from band 3 to 4 and from band 5 to 6 lose more overlap than the bit-0 steps.

| Figure | Value |
|---|---|
| band 0 at 0.45 V, ff_m40c_1v89 | 551.1 MHz |
| band 7 at 1.25 V, ss_125c_1v71 | 1121.9 MHz |
| least overlap at tt_27c_1v80 | 10.78 % (bands 5 and 6) |

Every row was met, with more range than the rows need.

## Attempt 3

rv was set to 89.2 um (0.414 mA/V, 0.493 mA/V at the fast corner), and the unit sizes were fitted to the band frequencies of attempt 2 for a range of about 3.05 at typical. Units of 3.65, 3.68 and 3.76 um gave 573.2 MHz at ff_m40c_1v89, 1121.0 MHz at ss_125c_1v71 and 11.66 % of overlap at typical. The units were then given 2 % more capacitance (3.69, 3.72 and 3.8 um) to leave 2 % of margin at the fast corner. That design is the schematic.

| Figure | Run | Value |
|---|---|---|
| f_low_mhz, ff_m40c_1v89 | `signoff sim signoff/berylpll.toml ring --corner ff_m40c_1v89` | 566.20 MHz |
| f_low_mhz, tt_27c_1v80 | `signoff sim signoff/berylpll.toml ring --corner tt_27c_1v80` | 434.45 MHz |
| overlap_min_pct, tt_27c_1v80 | the same run | 11.39 % |

band_low and ring_band_low_schematic are met on the schematic.
