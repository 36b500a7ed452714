# cp: trim legs short of pbias at low ipump, fast and hot

The crossing corner ff, 125 C, 1.71 V gave a trim step of only 2.17 % and an up gain of 0.934 at ipump = 25 uA, both outside their rows (`signoff sim doc/crossings/crossings.toml cp` in a run before commit cfa77db, schematic). At that corner and current the up devices need only 0.33 V of source-gate voltage, so pbias sits at 1.38 V. The minimum lvt switch MNK then passed pbias with 0.33 V of gate drive and a body effect, in weak inversion, against the off-state leakage of the minimum MPK that holds the gate at vdd when the bit is low. A leg's gate settled 38 mV above pbias and the leg lost a third of its current.

MNK is now 1.68/0.15 and MPK 0.42/1, which cuts the leakage and raises the switch's drive. In a dc run of the cp alone at that corner (schematic) the leg gate then sits 25 uV from pbias and the trim step is 3.00 to 3.01 % at 25, 40 and 60 uA.
