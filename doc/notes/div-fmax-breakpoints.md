# div_fmax bench stalled on coinciding clock edges

The first div_fmax deck drove div678 from a second pulse source at half the ring frequency with no delay, so its edges fell on the ring clock's edges. At 2.5 GHz in tt_27c_1v80 ngspice stopped with "timestep too small" at 31.2 ns, because rounding put two breakpoints about 1e-24 s apart. The half-rate source now starts a quarter of a ring period late and the run completes at every frequency of the ladder.
