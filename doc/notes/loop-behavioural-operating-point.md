# Development loop: lost preset in the behavioural run

The first behavioural loop run (every leaf a stand-in) started with vctrl near 0 V although the deck preset it to
0.85 V, and the loop never locked in 1.5 us. The operating point had failed: the stand-in oscillator integrates
its frequency on a capacitor with no DC path, and the dummy restorer outputs and the div2 outputs were left with
nothing but their wire capacitors once the oscillator group was replaced. ngspice fell back to its transient
operating point and dropped the `.ic` values.

Fix: the behavioural run presets the integrator with `.ic` as well and leaves out the wire loads of the nets that
the stand-in removes. The same run then settled from the 2 ns start error as the hand calculation of the loop
predicts (about 80 ps left after 1.2 us).
