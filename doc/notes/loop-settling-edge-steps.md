# Settling run: behavioural fb edge between long time steps

The first settling runs placed the behavioural fb edge wherever ngspice's time steps happened to
fall. With a 1 ns largest step the first fb edge moved by 370 ps against a 100 ps step, and the
second phase error read -1065 ps where a 10 ps step gives -1909 ps. At a 100 ps largest step the
settled phase error still wandered by about 5 ps from cycle to cycle, and by 25 ps once the edge
drove a copy of the div678 output stage. The run then took 5.8 to 7.8 minutes.

Cause: an edge computed from a smooth phase node gives the truncation-error control nothing to
see before it, and ngspice did not reject a long step that jumped across it. A test deck showed
the same for a 7 GHz sine under a 1 ns Gaussian window, which ngspice stepped through at 0.5 to
1 ns. The XSPICE square source sets breakpoints at its own edges, but it integrates its frequency
to first order (146 ps behind after 21 cycles of a slow ramp at 2 ns steps) and stopped with
"timestep too small" at some edges, depending on the largest step.

Fix: the fb phase is integrated on a capacitor by the simulator, a tanh edge of about 60 ps drives
a copy of the div678 output stage, and a dummy PWL source places a breakpoint every 100 ps inside
windows about each reference edge (-2.5 to +2 ns for the first 75 cycles, then -0.6 to +1.6 ns).
Every edge of the loop lies inside those windows, and the bench fails if an fb edge leaves one.
Over the first 150 ns the paced run stays within 5 ps of a run at a fixed 10 ps step, the settled
error holds to 0.1 ps, and 3.5 us takes 4.5 minutes of one core at tt_27c_1v80.
