# bias: trapezoidal ringing back with the v2i's start circuit

With the v2i's start circuit of commit e06bb5a (the pull-down M41 on pref, the bypass switch M18 released by an rc timer), bias_settle read 1.888 us at ff_m40c_1v89 against its limit of 1 us (`signoff sim signoff/berylpll.toml bias --corner ff_m40c_1v89` on commit 0b9819e, schematic), while tt and ss stayed within it.

## Cause

The current through vpref alternated from one 0.5 ns step to the next, 29.22 and 28.83 uA around a settled 29.03 uA (1.4 % peak to peak), from about 0.6 us after en to the end of the run. This is the same numerical mode as in the note on settling read on a ringing ammeter: the capacitances on both sides of the ammeter, now with the junctions of M41 and M18 among them, and the trapezoidal rule does not damp it. When the bypass opens at 2.09 us the switch's edge excites it again past 1 %, and the last sample outside 1 % falls there. The node voltages do not ring: pref stays at 0.5372 V and pf at 0.5369 V through the release. The figure also follows ngspice's settings; the same deck without the settings that signoff writes gave 0.33 us.

## Fix

The bench's transient now uses Gear integration (`.option method=gear` in benches/bias.sp), which damps the mode. The circuit's own step at the release is then 28.90 to 29.09 uA, within 1 %. The settling figures are 0.36, 0.52 and 0.24 us at tt_27c_1v80, ss_125c_1v71 and ff_m40c_1v89, and the other bias rows are unchanged (`signoff sim signoff/berylpll.toml bias -j 3` on commit a0241b2, schematic). The 100 ohm of wire resistance in series with vpref stays.
