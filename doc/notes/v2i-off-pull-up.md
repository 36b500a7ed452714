# v2i: pf lifted only to vdd less a threshold with en low

With en low, M3 pulled pref to vdd and the nfet bypass M18 took pf with it, but an nfet passes a high level only up to vdd less its threshold, with the body effect on top. pf stopped there and the offset cells stayed partly on. The ring current was still 29 % of its running value 0.2 us after en fell and 4 % after 1.9 us (the model bench's start-up deck, `signoff sim signoff/berylpll.toml model`, in runs before commit e06bb5a), so the ring and the pump's reference kept running after the loop was disabled.

M9, a pfet of 4/0.15 whose gate is en, now joins pf to pref while en is low, so pf reaches vdd itself, and M3 is 4/0.15 to lift both quickly. With en high M9's gate sits over 1 V above both nodes, and its leakage lands on pref, which the bias block holds, rather than on the 4 Mohm node. The row v2i_off_current gives 0.014, 0.033 and 0.018 % at tt, ss and ff (`signoff sim signoff/berylpll.toml v2i --corner CORNER -j 1` on commit 85829ed, schematic). A copy with the en-low network of before M9 gives 5.57 % at tt_27c_1v80. A copy that keeps M3 and M18 at 4/0.15 and drops M9 gives 0.43 %, which meets the row on a subthreshold tail, so M9 stays.
