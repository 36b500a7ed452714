# cp: idle power over the project's 200 uW

Since the pump was recentred on 38.5 uA the cp drew 223.4 uW at ff_m40c_1v89 and 199.6 uW at tt_27c_1v80, with en high and both switches idle, against its own 200 uW row. About 1 Icp flows through the up array into the down sink, 1 Icp through the pmos reference branch (MN1 into MP1), and 0.97 Icp through the two follower tails.

Halving the reference branch (MN1 of 2/1, MP1 of 17 units) saved 37 uW, but MN1 no longer matched the 4/1 nbias diode and the down sink. The up current at code 8 fell by 2.5 % at tt_27c_1v80 and by 4.5 % at ss_125c_1v71 while it held at ff_m40c_1v89, and the net charge at code 8 moved from -0.50 to -1.23 fC at ss, outside the row of 1 fC (development runs of the cp deck on the working netlists with the project's ngspice settings).

The follower tails were halved instead (MA5 1/1, MB5 of 8 units, a quarter of Icp each). They set no ratio. The cp bench (`signoff sim signoff/berylpll.toml cp`, schematic) then gave 169.2, 152.1 and 188.1 uW at tt, ss and ff, with the currents, mismatch and trim unchanged and the net charge per cycle moved by less than 0.15 fC.
