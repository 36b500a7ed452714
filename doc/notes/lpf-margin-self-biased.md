# lpf: phase margin of the first filter on the self-biased pump

With the pump current taken from the ring current, the first release's filter (13.4 kOhm, 33 pF, 1.05 pF) held the specification's 55 degrees but not the design target of 62. The model bench at tt_27c_1v80 on the first copy of the v2i (k = 26) gave 1.94 to 2.41 MHz and 57.9 to 61.2 degrees over the lock points with vdd of 1.71 to 1.89 V (`signoff sim signoff/berylpll.toml model --corner tt_27c_1v80`, extracted ring core, schematic of every other block, recorded with commit 58180da). The zero cannot move far, because filter_zero holds it between 0.25 and 0.52 MHz at the slow and fast corners, and the bandwidth is set at 2 MHz, so the pole at 11.7 MHz, the half-period sampling delay and the v2i's lag take the margin.

C2 of 0.50 pF and R of 14.0 kOhm with C1 unchanged gave at least 63.9 degrees at tt_27c_1v80 and 63.2 at ss_125c_1v71 at the mismatch-cancelling codes (the same command at both corners, recorded with commit 58180da). After the v2i's copy moved to k = 24 and the pump took its new mirrors, the gain rose by about 12 %, the bandwidth at the typical lock point to 2.25 MHz, and the fast corner, where the zero lies 1.35 times higher, fell to 61.7 degrees (the same command at ff_m40c_1v89, recorded with commit 58180da). R is now 13.0 kOhm for 2 MHz, C1 22 units (36.4 pF) to keep the zero at 0.34 MHz, and C2 0.40 pF, which the model predicted at 62.4 to 62.7 degrees at ff_m40c_1v89 from the measured gains of that run. The results of the model page give the runs with this filter.

The v2i that followed (every cell degenerated, the amplifier compensated) no longer peaks above the loop's band, and the peak had lent the margin 0.3 to 0.9 degrees. With C2 of 0.40 pF the fast corner then read 61.8 degrees at the mismatch-cancelling codes (`signoff sim signoff/berylpll.toml model --corner ff_m40c_1v89`, recorded with commit 8e2f5d9). R and C1 cannot take the zero lower, because the slow corner's zero already lies at 0.252 MHz against filter_zero's 0.25, so C2 went to 0.25 pF (one 11.03 um square unit), which the model predicted at 62.6 degrees from the gains of that run. Counted with the capacitance that the rest of the loop puts on vctrl, that filter missed the margin again, and the C2 unit went (see the note on the capacitance on vctrl beside the filter).
