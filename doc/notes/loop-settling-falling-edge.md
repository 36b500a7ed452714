# Settling run: unpaced fb fall gave a false DN at the fast corner

After C2 was cut to 1.05 pF, the settling run at ff_m40c_1v89 stopped with 29 fb edges outside the
paced windows, the first at 1048 ns. The loop had settled to 18 ps by 967 ns. Then, at 1017 ns,
vctrl fell by 0.28 V within 10 ns, fb came 1.4 ns late at the next edge, and the loop settled again
over about 800 ns. The same disturbance came back at 1867 and 3127 ns.

Cause: the pacer placed breakpoints only about the rising edges. fb falls half a period later,
where ngspice took one 0.68 ns step across the whole 60 ps tanh edge and its copy of the div678
output stage, just as the reference source's own fall forced a breakpoint. DN turned on at that
fall, which a falling edge cannot do in the circuit. The run saved no node inside the pfd, so the
path of the false edge was not seen. The earlier runs at this corner passed with the same circuit
blocks because their steps fell elsewhere.

Fix: the pacer places the same windows half a period after each reference edge, so that every
fb edge, rising and falling, is taken in steps of at most 100 ps.

With the fix, `signoff sim signoff/berylpll.toml loop --corner CORNER` at the three corners on
commit 87279ca kept every fb edge inside its window and met every row but
loop_early_balance, with 10.9 ps of hold error at ff_m40c_1v89. The settling run took 9 to 10 minutes
of one core on a loaded machine, about as long as the failed run at the same corner.
