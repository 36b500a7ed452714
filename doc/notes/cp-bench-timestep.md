# cp bench: time step and net charge

With a 20 ps maximum step the pulsed run stopped at 85 ns with "Timestep too small" at the typical and slow corners when vctrl started at 0.45 V. In a development copy of the pulsed run at typical, the net charge per cycle also moved by 0.16 fC between a 2 ps and a 25 ps maximum step. The bench now starts each run at its steady state and integrates over the second cycle of a 40 ns run with a 5 ps maximum step, which agrees with a 1 ps step within 0.01 fC under trap integration. Gear integration at the same step reads 0.07 fC higher, and ngspice without the hsa behaviour that signoff sets reads 0.05 fC lower, so a net charge below about 0.1 fC is at the edge of what these runs resolve.
