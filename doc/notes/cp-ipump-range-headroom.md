# cp: gain lost at the top of the ipump range

With ipump in place of the fixed reference the pump kept the devices sized for 38.5 uA: 4/1 nfet mirrors (MNR, MN1, MN3), up units of 2/2, a 4/0.35 up switch and an 8/0.15 enable switch. At 60 uA and ss, 125 C, 1.71 V the mirrors ran at about 0.4 V of overdrive, so the down sink fell to 0.911 of ipump at vctrl = 0.45 V with 0.37 V across it, and the up array was left 0.30 V of source-drain voltage at 1.25 V after 160 mV across the two switches, which gave 0.894 of ipump. A copy of the cp bench with that schematic misses pump_gain at ss_125c_1v71 (`signoff sim signoff/berylpll.toml cp --corner ss_125c_1v71` on that copy in a run before commit cfa77db, schematic) while pump_up_current, pump_down_current and pump_mismatch still pass at 40 uA.

The mirrors are now 4/4 units (MNR and MN3 of 16, MN1 of 8) and the up devices 6/3 units, which keeps both sources near 0.2 V of saturation voltage at 60 uA with about 0.16 V to spare, and the long devices hold the copy within 2 % over their drain range. The up switches are 8/0.35 and the enable switch 16/0.15, which bring the drop to 85 mV at 60 uA and 1.25 V at ss. The cp bench then gives a gain of 0.970 to 1.026 over 25 to 60 uA, the window and the three corners (`signoff sim signoff/berylpll.toml cp` at each corner in a run before commit e6fb1de, with the later changes for the net charge, the trim legs and the slow, cold corner).
