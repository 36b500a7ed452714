# v2i: output conductance of the bleed sink

The first bleed sink was a single nfet_01v8 of 40/2 at x. Its output conductance added to the transconductance (about 8 %), and with the level-shift current taken from an uncascoded slice whose drain sits at vctrl, the offset equivalent drifted from 1.588 V at -40 C to 1.675 V at 125 C at typical in a development run of bias and v2i together (schematic), although the reference current times Rv was flat within 0.3 %. The sink is now a low-voltage cascode whose diode sees the same drain voltage (0.15 V), and the shift current comes from a cascoded slice. The same run then gave 1.615, 1.624 and 1.628 V, and the gm matched 12/Rv within 1 %.
