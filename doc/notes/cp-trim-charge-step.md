# cp: trimmed net charge after the resize

The first resize for the ipump range (larger mirrors and up switches, follower as before) met every current row but missed pump_net_charge_trimmed at tt_27c_1v80 with 0.365 fC at code 9 against 0.3 fC (`signoff sim signoff/berylpll.toml cp` in a run before commit cfa77db, schematic). One trim code moved the net charge per cycle by 0.86 fC, against 0.61 fC before, although it moves the dc current by the same 3 %.

The extra charge comes from the follower. Away from balance the difference between the up and down currents flows into vrep while both switches are idle, so vrep settles off vctrl by the follower's output resistance times that difference, and the larger drain capacitance of the new sources (pu0 and pd0) is shared onto vctrl at each pulse. At code 15 and typical the offset reached 60 mV. Development runs of the pulsed case on the same deck showed the step rising to 1.39 fC with a weaker n tail and falling to 0.74 fC with the old switch sizes.

The reference branch now runs at half of ipump (MN1 of 8 units into MP1 of 17), and the current saved goes to the n follower tail (MA5 of 8 units, half of ipump), with input pairs twice as wide (MA1, MA2 20/2 and MB1, MB2 40/2). The step fell to 0.58 to 0.67 fC over the three corners, the trimmed charge to 0.14 fC at tt, and the idle power to 170 uW at ff_m40c_1v89 (the same command at each corner in a run before commit cfa77db).

Later development runs on the pump fed by the v2i and the pfd showed that the charge shared from pu0 and pd0 is not the main route, and that the follower's input gates on vctrl and its static offset carry most of the extra step (see the note on the follower gates and the trim step).
