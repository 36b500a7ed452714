# logic: overlap_3pct with a pump that follows vctrl

Once the per-cycle model took the pump current from the ring current, the logic bench's overlap_3pct case failed on the parameter file of a tt_27c_1v80 model run (`python3 tb/run.py --params model_params.json`). With the target 0.3 % below the top of band 3, the loop must pull vctrl to about 1.44 V, and the case's band tables are flat above 1.45 V. The first curve scaled UP and DN together by the mean of the two currents, which rises by 15 % from 0.85 to 1.25 V. The pull-in then overshot into the flat part of the table, wound up toward the rail and timed out, six searches in a row. The same file with the curve held flat above 0.85 V passed.

The mean hid the pump's headroom. Above 1.25 V the UP sources lose their drain voltage while DN keeps rising with the ring current (at 1.6 V, 34.1 uA of UP against 49.5 uA of DN in the same run), so the upward pull is weaker than the mean says. pump_curve now holds UP at code 8 and DN separately, each read with the v2i's ipump at the typical band's vring, and the cycle model takes each from its own curve. overlap_3pct then locks on both sides, and all 18 cases pass on that file.
