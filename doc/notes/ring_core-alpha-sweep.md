# ring_core: the linear mode analysis against an inverter ring

The alpha bench holds a ring of the ring_core unit inverters at the vring of the 800 MHz point and compares it with the linear mode analysis (Analysis and Speed Optimization of Feed-Forward Ring Oscillators, section II.1). At tt_27c_1v80 (schematic) the mode predicted from the .op stage gain held at alpha 0, 0.1, 0.2 (mode 2) and 1.5 to 2.6 (mode 1). At alpha 0.3 the ring latched into a static state with two nodes near mid-supply from every start, and at alpha 0.8 it wandered without a steady mode instead of settling in mode 3. At ff_m40c_1v89 the latch already appears at alpha 0.2. The frequency ratio f(alpha)/f(0) came out 13 to 45 % below the analysis, 24 % at alpha 2.5, because the inverters swing rail to rail and the linear single-pole stage overstates the mode-1 speed-up (1.48 measured against 1.94). The analysis is right about the mode wherever the ring does oscillate, and ring_core at alpha 2.5 stays in mode 1 from every start that the ring bench tries, but its frequency figures must not be used for the loop. The loop takes its oscillator gain from the ring bench.
