# logic: pull-in winds up where a band stops at its window end

In a development run of the 3 % overlap case with bands held flat above 1.25 V, and a target 0.3 % below the top of band 3, the loop did not lock within the 300-cycle ACQUIRE time-out and the sequencer set search_fail at 11.9 µs. The per-cycle model of the same loop showed why. Pulled in from vmid, vctrl overshot past 1.25 V, where the band gave no more frequency, ran to the 1.8 V rail and needed about 420 reference cycles to come back. With the band following vctrl up to 1.45 V, the same model run overshoots to 1.30 V and has stopped slipping after 53 cycles.

No change was made to the logic. The v2i keeps its gain for at least 0.2 V above the control window (the row v2i_mirror_headroom), and the testbench's 3 % overlap plan follows vctrl to 1.45 V for that reason. A v2i that lost that headroom would bring the failure back, and the logic testbench would then show it as search_fail in its 3 % overlap case.
