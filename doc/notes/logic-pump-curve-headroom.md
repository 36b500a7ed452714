# logic: overlap_3pct with a pump that follows vctrl

Once the per-cycle model took the pump current from the ring current, the logic bench's overlap_3pct case failed on the parameter file of a tt_27c_1v80 model run (`python3 tb/run.py --params model_params.json`). With the target 0.3 % below the top of band 3, the loop must pull vctrl to about 1.44 V, and the case's band tables are flat above 1.45 V. The first curve scaled UP and DN together by the mean of the two currents, which rises by 15 % from 0.85 to 1.25 V. The pull-in then overshot into the flat part of the table, wound up toward the rail and timed out, six searches in a row. The same file with the curve held flat above 0.85 V passed.

The mean hid the pump's headroom. Above 1.25 V the UP sources lose their drain voltage while DN keeps rising with the ring current (at 1.6 V, 34.1 uA of UP against 49.5 uA of DN in the same run), so the upward pull is weaker than the mean says. pump_curve now holds UP at code 8 and DN separately, each read with the v2i's ipump at the typical band's vring, and the cycle model takes each from its own curve. overlap_3pct then locks on both sides, and all 18 cases pass on that file.

The case stays marginal. On the typical file of the k = 24 v2i with its start time set to 0.9 us (to leave the start-up problem of the note on the v2i's start time aside), the target-below side fails again: band 3 is searched, the pull-in from vmid winds vctrl to the rail in the case's flat table above 1.45 V, and the count is off by more than one when ACQUIRE ends, so the sequencer searches again five times. A stand-alone run of the per-cycle model in band 3 winds up to the rail in the same way with the fixed pump of the first release, with the first filter and with both curves, and takes about 300 cycles to come back, so whether the case passes is decided by where vctrl lies at the time-out rather than by the pump's shape.
