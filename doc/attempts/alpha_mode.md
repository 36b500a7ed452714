# alpha_mode

The row holds the alpha bench's inverter ring to the outcome that ffring predicts from the same start, at every alpha of the sweep. An outcome is a mode, a static latch or no steady mode, and the power-up and mode-2 pattern starts are each compared with the model's run from that start. The alpha sweep note gives the analysis.

## Starting point: single-pole analysis

The predicted mode was the dominant mode of equation (5) of Analysis and Speed Optimization of Feed-Forward Ring Oscillators (section II.1) at the stage gain from .op. From `signoff sim signoff/berylpll.toml alpha` at each corner (schematic):

| alpha | predicted | tt_27c_1v80 | ss_125c_1v71 | ff_m40c_1v89 |
|---|---|---|---|---|
| 0 to 0.2 | 2 | 2 | 2 | 2 |
| 0.3 | 2 | latch | no steady mode | latch |
| 0.8 | 3 | no steady mode | no steady mode | no steady mode |
| 1.5 to 2.6 | 1 | 1 | 1 | 1 |

## Attempt 1: large-signal model

ffring was given a large-signal model of the ring, built from the static characteristic of the direct and feedforward inverters (a dc sweep of the same devices at the corner and vring) and the node capacitances from .op, and integrated from the bench's two starts. The bench now judges its own runs and the model's by the same rule: latched when no tap moves by 5 % of vring after 40 ns, otherwise the mode of measure.ring_mode, or no steady mode. Runs: `signoff sim signoff/berylpll.toml alpha --corner CORNER` at the three corners (schematic against model).

The model gave the bench's outcome from both starts at every alpha and corner, including the latch at alpha 0.3 at tt_27c_1v80 and ff_m40c_1v89 (at tt_27c_1v80 the same node voltages within 1 mV), no steady mode at alpha 0.3 at ss_125c_1v71, and no steady mode at alpha 0.8 everywhere. mode_match is 1 at all 27 points, so the row is met.

## Miss with the band-repair unit

With the unit inverter at n 2.7/0.15, p 5.4/0.15, the bench found no steady mode from either start at alpha 0.3 and ss_125c_1v71, while the model ran in mode 2 at 148.6 MHz from both. mode_match was 0 at that point and 1 at the other 26 (`signoff sim signoff/berylpll.toml alpha` at the three corners, schematic against model, runs of 80 ns judged after 40 ns). The bench ring was in mode 2 at 145.0 MHz, and the judge could not name it because one or two of its taps rose only five times in the 40 ns window. The alpha sweep note gives the analysis and the other causes that were ruled out.

## Attempt 2: runs counted in periods of the held point

Bench and model runs now settle for 32 periods of band 4 at the held vring and are judged over the next 64, in steps of a hundredth of that period. A moving ring with fewer than six rising edges on a tap fails the bench as too short, and a mode with fewer than 50 steps a cycle fails it too. The model is unchanged and runs in the bench's step. Runs: `signoff sim signoff/berylpll.toml alpha --corner CORNER -j 1` at tt_27c_1v80, ss_125c_1v71 and ff_m40c_1v89 (schematic against model).

At alpha 0.3 and ss_125c_1v71 the bench now runs in mode 2 at 145.0 MHz from both starts and the model in mode 2 at 148.6 MHz. tt_27c_1v80 and ff_m40c_1v89 still latch at alpha 0.3 on both sides, and alpha 0.8 still has no steady mode everywhere. mode_match is 1 at all 27 points, so the row is met at every corner.
