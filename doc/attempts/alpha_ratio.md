# alpha_ratio

The row holds f(alpha)/f(0) of the alpha bench's inverter ring to within 20 % of ffring at every alpha of the sweep where the bench and the model run in the same mode. The alpha sweep note gives the analysis.

## Starting point: single-pole analysis

The ratio was taken from equation (6) of Analysis and Speed Optimization of Feed-Forward Ring Oscillators (section II.1.B). The bench figures below come from `signoff sim signoff/berylpll.toml alpha` at each corner (schematic), with the errors worked from the printed ratios.

| alpha | tt_27c_1v80 | ss_125c_1v71 | ff_m40c_1v89 |
|---|---|---|---|
| 0.1 | 13.3 % | 10.0 % | 18.4 % |
| 0.2 | 26.9 % | 20.9 % | 46.6 % |
| 1.5 | 42.2 % | 39.5 % | 44.0 % |
| 2.0 | 31.0 % | 28.6 % | 32.1 % |
| 2.5 | 23.9 % | 21.9 % | 24.4 % |
| 2.6 | 22.9 % | 20.9 % | 23.2 % |

## Attempt 1: large-signal model

ffring was given a large-signal model of the ring, in which each node's capacitance (load, gates, drain junctions and gate-drain overlaps from .op) is charged by the static characteristic of its direct and feedforward inverters, taken by a dc sweep of the same devices at the corner and vring. The model runs from the bench's own two starts, and the bench compares ratios only where both settle in the same mode. Runs: `signoff sim signoff/berylpll.toml alpha --corner CORNER` at the three corners (schematic against model).

| alpha | tt_27c_1v80 | ss_125c_1v71 | ff_m40c_1v89 |
|---|---|---|---|
| 0.1 | 1.84 % | 1.60 % | 2.21 % |
| 0.2 | 4.04 % | 3.18 % | 0.79 % |
| 1.5 | 4.99 % | 4.67 % | 5.03 % |
| 2.0 | 3.67 % | 3.34 % | 3.73 % |
| 2.5 | 2.81 % | 2.43 % | 2.84 % |
| 2.6 | 2.67 % | 2.29 % | 2.69 % |

At alpha 0.3 and 0.8 the ring latches or finds no steady mode, as the model predicts, so there is no ratio to compare. The row is met at every corner, worst 5.03 % at ff_m40c_1v89.

## Attempt 2: band-repair unit, runs counted in periods of the held point

The unit inverter is now n 2.7/0.15, p 5.4/0.15, and bench and model runs settle for 32 periods of band 4 at the held vring and are judged over the next 64 (see alpha_mode). The model is unchanged. Runs: `signoff sim signoff/berylpll.toml alpha --corner CORNER -j 1` at the three corners (schematic against model).

| alpha | tt_27c_1v80 | ss_125c_1v71 | ff_m40c_1v89 |
|---|---|---|---|
| 0.1 | 1.71 % | 1.51 % | 1.95 % |
| 0.2 | 3.73 % | 2.99 % | 4.27 % |
| 0.3 | latch | 3.92 % | latch |
| 1.5 | 4.69 % | 4.39 % | 4.74 % |
| 2.0 | 3.45 % | 3.13 % | 3.51 % |
| 2.5 | 2.65 % | 2.29 % | 2.66 % |
| 2.6 | 2.51 % | 2.15 % | 2.52 % |

At alpha 0.3 and ss_125c_1v71 both now settle in mode 2, which adds a ratio (0.345 on the bench, 0.332 from the model). The row is met at every corner, worst 4.74 % at ff_m40c_1v89.
