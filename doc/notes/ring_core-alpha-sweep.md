# ring_core: the mode analysis against an inverter ring

The alpha bench holds a ring of the ring_core unit inverters (n 2.7/0.15, p 5.4/0.15 since the band repair) at the vring of the 800 MHz point, scales every node load with 1 + alpha, and starts it from power-up and from the mode-2 pattern at each alpha of the sweep. It compares the mode and the frequency ratio f(alpha)/f(0) with the large-signal model of ffring, run from the same two starts.

Every run, on the bench and in the model, is counted in periods of band 4 at the held vring. It settles for 32 periods and is judged over the next 64, in steps of a hundredth of a period (10.19 ps at ff_m40c_1v89, 12.92 ps at tt_27c_1v80 and 15.96 ps at ss_125c_1v71). The outcome is judged by one rule for both:

| Outcome | Rule over the judged window |
|---|---|
| latch | no tap moves by 5 % of vring |
| mode 1 to 4 | every tap rises through vring/2 at least six times, and measure.ring_mode names one mode after skipping two edges |
| no steady mode | every tap rises at least six times, and measure.ring_mode names no single mode |
| run too short (fails) | the ring moves, and a tap rises fewer than six times |
| step too long (fails) | a mode runs at fewer than 50 steps a cycle |

Six edges fit in the window for any mode faster than 0.094 of the held frequency (59 MHz at ss_125c_1v71, 73 MHz at tt_27c_1v80 and 92 MHz at ff_m40c_1v89). The fastest mode gets 88 steps a cycle (mode 1 at ss_125c_1v71). The bench takes about 1.5 minutes of one core a corner.

## Results

The table gives the bench (schematic) against the model from `signoff sim signoff/berylpll.toml alpha --corner CORNER -j 1` at each corner, with the unit inverter n 2.7/0.15, p 5.4/0.15. Each cell holds the mode, the same from both starts, and f(alpha)/f(0). "latch" is a static state and "none" is no steady mode.

| alpha | tt_27c_1v80 bench | model | ss_125c_1v71 bench | model | ff_m40c_1v89 bench | model | single-pole |
|---|---|---|---|---|---|---|---|
| 0 | 2 | 2 | 2 | 2 | 2 | 2 | 1 |
| 0.1 | 2, 0.759 | 2, 0.746 | 2, 0.787 | 2, 0.775 | 2, 0.723 | 2, 0.710 | 0.871 |
| 0.2 | 2, 0.544 | 2, 0.524 | 2, 0.586 | 2, 0.569 | 2, 0.466 | 2, 0.447 | 0.732 |
| 0.3 | latch | latch | 2, 0.345 | 2, 0.332 | latch | latch | 0.581 |
| 0.8 | none | none | none | none | none | none | 0.424 |
| 1.5 | 1, 1.623 | 1, 1.550 | 1, 1.692 | 1, 1.621 | 1, 1.577 | 1, 1.506 | 2.789 |
| 2.0 | 1, 1.552 | 1, 1.500 | 1, 1.600 | 1, 1.552 | 1, 1.531 | 1, 1.479 | 2.236 |
| 2.5 | 1, 1.486 | 1, 1.448 | 1, 1.521 | 1, 1.487 | 1, 1.479 | 1, 1.441 | 1.944 |
| 2.6 | 1, 1.474 | 1, 1.438 | 1, 1.507 | 1, 1.475 | 1, 1.469 | 1, 1.433 | 1.902 |

The outcome agrees at every alpha, start and corner. The largest ratio error is 4.69 % at tt_27c_1v80, 4.39 % at ss_125c_1v71 and 4.74 % at ff_m40c_1v89, all at alpha 1.5. The plain ring runs at 490.0, 420.6 and 588.4 MHz on the bench and at 517.2, 448.2 and 615.0 MHz in the model. Over the sweep the model's absolute frequency lies from 0.2 % below to 6.6 % above the bench, because .op gives the gate capacitance of devices below threshold. At alpha 2.5 the single-pole analysis gives a mode-1 stage gain of 5.535, 6.793 and 3.940 and a mode-2 and mode-3 stage gain of 0.1178, 0.1446 and 0.0839 (tt, ss and ff), from the stage gain that .op gives.

At alpha 0.8 the state differs by corner but not between bench and model. At ss_125c_1v71 every tap repeats a group of four rising edges every 12.3 ns, which is steady but holds no single mode. At tt_27c_1v80 and ff_m40c_1v89 the edges never settle into a pattern.

ring_core itself stays in mode 1 from every start of the ring bench. The frequency figures of the single-pole analysis must not be used for the loop, which takes its oscillator gain from the ring bench.

## Single-pole analysis against the ring

Against the single-pole analysis (Analysis and Speed Optimization of Feed-Forward Ring Oscillators, section II.1, equations (5) and (6)) the first cut's ring (unit n 3/0.15, p 6/0.15) ran 10.0 to 46.6 % off the predicted ratio over the three corners, with a mode-1 speed-up of 1.47 to 1.52 at alpha 2.5 where the analysis gives 1.94. Where the analysis predicts mode 2 at alpha 0.3 the ring latched at tt_27c_1v80 and ff_m40c_1v89, and at alpha 0.8, where it predicts mode 3, the ring found no steady mode at any corner.

At the held vring (1.03 to 1.15 V) the balanced point of the unit inverter lies below both thresholds. With the first cut's unit at tt_27c_1v80 it sat at 0.54 V with vth near 0.73 V for both devices, so the stage gain of 11 to 14 that .op gives is a subthreshold figure. The small-signal time constant there (62 fF of node capacitance over 2.0 uS of gds, 31 ns) would put the plain ring at 3.7 MHz against the 494 MHz of the bench, so the ring is a switching ring and only the ratio form of equation (6) carried over. With its output at the balanced point, the inverter delivers less than a tenth of its full current for inputs between 0.29 and 0.78 V, so each node moves only once its driving input is well past the middle.

No gain correction of the single-pole analysis moves its frequency. Both inverters of a stage see the same amplitude, so a describing function compresses them alike, and alpha and the phase condition of equation (4) stay as they were. The limit of hard switching shows what the soft onset of the current does instead. With ideal current switches the mode-1 ring runs as fast as the plain ring, because the feedforward inverter starts every transition and the direct inverter joins it before the crossing. In mode 2 the feedforward inverter opposes every transition, which gives (1 - alpha)/(1 + alpha). The bench lies between the switching limit and the linear one.

Neither the second pole nor the feedforward inverter's own load accounts for the gap. Each bench node is a single pole whose gate, drain and linear load all scale with 1 + alpha, and the gate-drain overlaps are the only coupling between nodes. In a development run of the model on the first cut's tt_27c_1v80 figures, dropping the overlaps moved the predicted ratios by at most 3 %, dropping the node load by at most 4 %, and drawing the feedforward inverter as alpha times the direct one (without its narrow-width difference) by at most 7 %.

At alpha 0.3 the direct and feedforward inverters of a node fight whenever their inputs disagree. At tt_27c_1v80 the ring stops at 0.684, 0.001, 1.101, 0.036 and 0.776 V on ph0 to ph4, on the bench and in the model within 1 mV. The direct inverter of ph4 pulls up from a low input while the feedforward inverter, with a high input, pulls down at 0.3 of its strength and leaves 0.776 V. The direct inverter of ph0 sees that degraded high and the feedforward inverter sees a low input, which holds ph0 at 0.684 V. Every loop of the ring passes through a node on a rail, where the small-signal gain is near zero, so the state is stable. An analysis about the balanced point cannot see it. Near this latch the mode-2 frequency falls towards zero. In development runs of the model, with the feedforward table of alpha 0.3 scaled to each alpha, mode 2 runs at 170.7, 148.6, 123.9 and 64.1 MHz at alpha 0.28, 0.30, 0.32 and 0.36 at ss_125c_1v71, while at tt_27c_1v80 it runs at 99.7 MHz at alpha 0.28 and latches from 0.30, and at ff_m40c_1v89 it latches from 0.24.

At alpha 0.8 modes 1 and 3 both have a loop gain above 1, and neither takes over.

ffring therefore carries a large-signal model of the ring. Each node obeys C dv(k)/dt = i_direct(v(k-1), v(k)) + i_feedforward(v(k-2), v(k)), where each inverter's output current is its static characteristic from a dc sweep of the same devices at the corner and vring, and C holds the bench's load, the gate (cgg and cgso) and drain junction (capbd) capacitance from .op at the balanced point and the gate-drain overlap (cgdo) between nodes. It is integrated by fourth-order Runge-Kutta from the bench's two starts, in the bench's step. Nothing in it is fitted to the ratio. The single-pole analysis remains its linear special case, and the mode margins at alpha 2.5 (ring_mode1_gain and ring_mode23_gain) still come from it.

## Window too short for a slow mode

With the band-repair unit the bench found no steady mode at alpha 0.3 and ss_125c_1v71 from both starts, while the model ran in mode 2 at 148.6 MHz, so alpha_mode missed at that point. Runs then lasted 80 ns in 5 ps steps (10 ps in the model) and were judged after 40 ns. The bench was in fact in mode 2 at 145.0 MHz from 6 ns on. The judge skipped two edges and needed four more on every tap, so it could name no mode with fewer than six rising edges in 40 ns. Between 125 and 150 MHz that depends on the phase of the taps. One or two taps of the bench had five edges in the window and every tap of the model six, so the two parted on an edge count and the slow mode was called unsteady. The first cut's entry of no steady mode at this point, on both sides, was judged by the same window and may have been a slow mode 2 as well.

Nothing else parts the two at this point:

| Suspect | Check | Result |
|---|---|---|
| bench time step | 5 ps against 15.96 ps at ss_125c_1v71 | frequencies move by at most 0.03 % |
| model step | 5, 10 and 20 ps at alpha 0.3 (development runs) | 148.64 MHz at each |
| start kick | power-up against the mode-2 pattern | the same outcome and frequency from both, on bench and model |
| table edge | node voltages over the sweep at ss_125c_1v71 | -0.029 to 1.077 V, inside the table's -0.1 to 1.132 V |
| node capacitance | model frequency over the bench's at alpha 0.3 | 2.5 % high, as at the other alphas |

The runs are now counted in periods of the held point, and a moving ring with fewer than six edges fails the bench instead of being called unsteady. At ss_125c_1v71 the window holds about 15 cycles of the alpha 0.3 ring, and bench and model both settle in mode 2 from both starts (145.0 and 148.6 MHz, a ratio error of 3.92 %).
