# cp: vrep follower offset at the window ends

The first follower used input pairs of L = 0.5 um and mirrors of L = 1 um. A dc sweep of the cp alone at typical, both switches idle, showed vrep about 24 mV above vctrl at 0.45 V and 15 mV below it at 1.25 V, and wider input devices did not reduce it, because the offset came from drain-induced barrier lowering between input devices at very different drain voltages. Pairs and mirrors of L = 2 um brought it to about 16 mV and 10 mV. The rest is trimmed with the pump mismatch at the lock point.
