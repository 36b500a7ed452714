# ring_core: the mode analysis against an inverter ring

The alpha bench holds a ring of the ring_core unit inverters at the vring of the 800 MHz point, scales every node load with 1 + alpha, and starts it from power-up and from the mode-2 pattern at each alpha of the sweep. It compares the mode and the frequency ratio f(alpha)/f(0) with ffring.

## What failed

Against the single-pole analysis (Analysis and Speed Optimization of Feed-Forward Ring Oscillators, section II.1, equations (5) and (6)) the ring ran 10.0 to 46.6 % off the predicted ratio over the three corners, with a mode-1 speed-up of 1.47 to 1.52 at alpha 2.5 where the analysis gives 1.94. Where the analysis predicts mode 2 at alpha 0.3 the ring latched into a static state at tt_27c_1v80 and ff_m40c_1v89, and at alpha 0.8, where it predicts mode 3, the ring found no steady mode at any corner.

## Cause

At the held vring (1.02 to 1.14 V) the balanced point of the unit inverter lies below both thresholds. At tt_27c_1v80 it sits at 0.54 V with vth near 0.73 V for both devices, so the stage gain of 11 to 14 that .op gives is a subthreshold figure. The small-signal time constant there (62 fF of node capacitance over 2.0 uS of gds, 31 ns, from the bench's dc table and .op) would put the plain ring at 3.7 MHz against the 494 MHz of the bench, so the ring is a switching ring and only the ratio form of equation (6) carried over. With its output at the balanced point, the inverter delivers less than a tenth of its full current for inputs between 0.29 and 0.78 V, so each node moves only once its driving input is well past the middle.

No gain correction of the single-pole analysis moves its frequency. Both inverters of a stage see the same amplitude, so a describing function compresses them alike, and alpha and the phase condition of equation (4) stay as they were. The limit of hard switching shows what the soft onset of the current does instead. With ideal current switches the mode-1 ring runs as fast as the plain ring, because the feedforward inverter starts every transition and the direct inverter joins it before the crossing. In mode 2 the feedforward inverter opposes every transition, which gives (1 - alpha)/(1 + alpha). The bench lies between the switching limit and the linear one.

Neither the second pole nor the feedforward inverter's own load accounts for the gap. Each bench node is a single pole whose gate, drain and linear load all scale with 1 + alpha, and the gate-drain overlaps are the only coupling between nodes. In a development run of the model on the tt_27c_1v80 figures of the bench, dropping the overlaps moved the predicted ratios by at most 3 %, dropping the node load by at most 4 %, and drawing the feedforward inverter as alpha times the direct one (without its narrow-width difference) by at most 7 %.

At alpha 0.3 the direct and feedforward inverters of a node fight whenever their inputs disagree. At tt_27c_1v80 the ring stops at 0.736, 0.000, 1.080, 0.035 and 0.762 V on ph0 to ph4. The direct inverter of ph4 pulls up from a low input while the feedforward inverter, with a high input, pulls down at 0.3 of its strength and leaves 0.76 V. The direct inverter of ph0 sees that degraded high and the feedforward inverter sees a low input, which holds ph0 at 0.74 V. Every loop of the ring passes through a node on a rail, where the small-signal gain is near zero, so the state is stable. An analysis about the balanced point cannot see it.

At alpha 0.8 modes 1 and 3 both have a loop gain above 1. The ring fires mostly in the mode-1 order, but every few cycles one tap misses an edge, and the pattern never settles.

## Fix

ffring now carries a large-signal model of the ring. Each node obeys C dv(k)/dt = i_direct(v(k-1), v(k)) + i_feedforward(v(k-2), v(k)), where each inverter's output current is its static characteristic from a dc sweep of the same devices at the corner and vring, and C holds the bench's load, the gate (cgg and cgso) and drain junction (capbd) capacitance from .op at the balanced point and the gate-drain overlap (cgdo) between nodes. The model is integrated from the bench's two starts and judged by the same rule as the bench, which counts a ring as latched when no tap moves by 5 % of vring after 40 ns. Nothing in it is fitted to the ratio. The single-pole analysis remains its linear special case, and the mode margins at alpha 2.5 (ring_mode1_gain and ring_mode23_gain) still come from it.

The table gives the bench (schematic) and the model from `signoff sim signoff/berylpll.toml alpha` at each corner. Each cell holds the mode from both starts and f(alpha)/f(0), "latch" for a static state and "none" for no steady mode.

| alpha | tt_27c_1v80 bench | model | ss_125c_1v71 bench | model | ff_m40c_1v89 bench | model | single-pole |
|---|---|---|---|---|---|---|---|
| 0 | 2 | 2 | 2 | 2 | 2 | 2 | 1 |
| 0.1 | 2, 0.756 | 2, 0.742 | 2, 0.784 | 2, 0.772 | 2, 0.711 | 2, 0.696 | 0.871 |
| 0.2 | 2, 0.535 | 2, 0.514 | 2, 0.579 | 2, 0.561 | 2, 0.391 | 2, 0.394 | 0.732 |
| 0.3 | latch | latch | none | none | latch | latch | 0.581 |
| 0.8 | none | none | none | none | none | none | 0.424 |
| 1.5 | 1, 1.613 | 1, 1.536 | 1, 1.688 | 1, 1.612 | 1, 1.562 | 1, 1.487 | 2.789 |
| 2.0 | 1, 1.544 | 1, 1.489 | 1, 1.597 | 1, 1.545 | 1, 1.519 | 1, 1.464 | 2.236 |
| 2.5 | 1, 1.479 | 1, 1.438 | 1, 1.518 | 1, 1.482 | 1, 1.470 | 1, 1.430 | 1.944 |
| 2.6 | 1, 1.467 | 1, 1.429 | 1, 1.504 | 1, 1.470 | 1, 1.461 | 1, 1.423 | 1.902 |

The mode agrees at every alpha and corner, and the largest ratio error is 4.99 % at tt_27c_1v80, 4.67 % at ss_125c_1v71 and 5.03 % at ff_m40c_1v89, all at alpha 1.5. The model's absolute frequency lies up to 7 % above the bench, because .op gives the gate capacitance of devices below threshold. ring_core itself stays in mode 1 from every start of the ring bench, but the frequency figures of the single-pole analysis must not be used for the loop, which takes its oscillator gain from the ring bench.
