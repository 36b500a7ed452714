# cp: leakage through the enable switches while off

With en low the drain-side enable switches (MPE, MNE) sat at zero gate-source voltage with up to 1.3 V across them. The cp bench at the crossing corner ff, 125 C, 1.71 V (schematic) gave off_leak_na up to 316 nA with one pump switch held on, which would move a held vctrl by 9 mV per microsecond. MNO now pulls the up array's drain to vss and MPO pulls the sink's drain to vdd while en is low, which reverse-biases both enable switches. The same run then gave 0.14 nA.
