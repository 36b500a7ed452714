# v2i: folding sources in triode at the operating point (open)

An operating point of bias and v2i at tt_27c_1v80, vctrl 0.85 V and vring held at 1.1 V (a development deck built from the held deck of bench v2i, schematic, commit 7361303) puts the folding sources M54 and M55 in triode: vbp sits at 0.19 V, so each has 1.45 V of source-gate voltage, and the folding node fa sits at 1.50 V, one cascode source-gate voltage above vcas (0.44 V), which leaves M54 only 0.14 V of source-drain voltage against a vdsat of 0.35 V. Its output conductance is 174 uS against a transconductance of 100 uS, so the folding source is a resistor of about 5.7 kOhm in series with R54 rather than a current source, and its current (32 uA) is set by R54 and that resistance, not by vbp.

Cause: vbp comes from M76, a copy of M54 over R76, fed by M77 (60/4 on vbn), which sinks 40 uA, more than the copy would carry at the folding current; the pfet_01v8's threshold of about 1.08 V at this length then pulls vbp down to where M77 leaves triode. The cascode bias vcas, shared with the cells, sets fa.

Effect: the folding nodes see a lower impedance than the design intends, so the amplifier's gain is lower and its offset depends more on R54 and R55. Every row of the v2i bench is still met at every corner (v2i_loop_margin, v2i_lag, v2i_offset and the others), so this was found by reading the operating point, not by a missed row.

Fix, not built yet: size M77 to the folding current (or M76 wider) so that vbp sits one saturated source-gate voltage below s76, and give fa the headroom of a saturated source, either with a lower cascode bias for the folding cascodes M56 and M57 than the cells' vcas or with a smaller drop on R54 and R55. The v2i's rows would then be run again at every corner.
