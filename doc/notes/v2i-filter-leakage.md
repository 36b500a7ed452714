# v2i: leakage through the offset filter

The first filter on the offset reference pulled its filtered gate line pf to vdd with its own pfet (1/0.15, gate on en) while the block was off. At 125 C that device leaked 2.1 nA through the 2 Mohm filter resistor of that version, which held pf 5 mV above pref, and the offset cells lost 5 % of their current. The offset equivalent at ss_125c_1v71 fell from 1.537 to 1.463 V (development run of the v2i deck with ngspice on the working netlists), enough to take band 7 under 1100 MHz at the slow corner.

The pull-up is gone. While en is low the start-up switch M18 is closed, so pf follows pref, which M3 lifts to vdd. Nothing else on pf carries a dc current, and the filtered line now sits within 0.2 mV of pref at every corner.
