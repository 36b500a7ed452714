# v2i: longer amplifier tails starved the folded cascode

To cut their flicker noise the amplifier tails M52 and M53 were made 24/4 in place of 6/1 while their diode M71 stayed 6/1. At the longer length the mirror ratio was no longer 1: the tails carried 24 uA against 24 uA in the folding sources, the output branch had no current, and the v2i delivered no transconductance (development run of the v2i deck at tt_27c_1v80, ngspice on the working netlists).

The whole vbn line is now at L = 4 um: M71 24/4, the tails 24/4, M75 14.4/4 for vcas and M77 36/4 for vbp, so every copy keeps the ratio of the first design.
