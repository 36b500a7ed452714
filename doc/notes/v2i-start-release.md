# v2i: bypass released before pf had settled

With the start of the first filtered design, the ring current was 2.6, 2.7 and 3.7 % fast 4 us after en at tt, ss and ff, and 4.0 % at ss and -40 C (the model bench's start-up deck, `signoff sim signoff/berylpll.toml model`, in runs before commit e06bb5a). When en rose, pref and pf stood at vdd and the bias block's 25 uA alone pulled C20 and the cell gates down. The start-up timer drew its current from vbn, and so from pf, and released the bypass of the filter while pf was still about 12 mV from pref (at ff pref undershot to 0.507 V against a final 0.537 V). The remainder then decayed through 4 Mohm into 25 pF, with a time constant of about 90 us. The model's start-up deck had not shown it, because it stopped at 3 us and took its last sample as the final value.

The fix has two parts. A pulse of about 0.15 us after en (M26 to M29 with R11 and C4) turns on M41, which pulls pref, and pf through the closed bypass, below their level, so that the offset diode lifts both from below at its own rate. The timer is now an RC (C3 of 0.53 pF discharged through R17 to R20, 3.8 Mohm, gated by en), which releases the bypass 1.9 to 3.4 us after en, after pref has settled. The row v2i_start_error reads the ring current at 4 us against the operating point of the same circuit, not against the end of the run. It gives +0.017 to +0.041 % at the three corners and +0.339 % at ss and -40 C (`signoff sim signoff/berylpll.toml v2i --corner CORNER -j 1` on commit 85829ed, schematic, the ring fitted to the extracted core). A copy with the earlier timer gives 65.7 % and a copy without M41 gives 2.06 % at tt_27c_1v80 (see the v2i page).
