# model: phase margin on the extracted ring core

With the extracted ring core in the benches, 800 MHz at the slow corner can fall in band 7 at the bottom of the window (vctrl 0.472 V at ratio 16), where the v2i's gain is the largest share of the frequency (Kvco/f of 0.374/V against at most 0.345/V on the schematic with estimated wire loads). With vdd at 1.89 V the crossover there moves up toward the filter's pole and the pump's sampling delay, and the least phase margin at ss_125c_1v71 fell to 55.8 degrees against the specification's 55. Bandwidth stays within 1.69 to 2.89 MHz over the three corners.

A smaller C2 was tried. At 0.63 pF (one cap_mim_m3_1 of 17.56 um square) the model gave at least 58.9 degrees and 1.65 to 2.84 MHz at every lock point of the three corners, but the loop with the smaller C2 carries more of each comparison's charge on vctrl. The logic bench's ratio_change case, run on the parameter file fitted with that C2 at tt_27c_1v80, found the ring at 599.18 MHz on the edge where locked rose, 0.14 % off 600 MHz against the case's 0.1 %, so the logic_bench row would have been missed, and the reference spur of the loop bench rose by 2.3 to 3.4 dB (-42.8 dBc at ff_m40c_1v89) against the same runs with 1.05 pF on that earlier drawing. C2 therefore stays at 1.05 pF. The phase margin holds with 0.8 degrees to spare, and the record of attempts for phase_margin keeps both sets of figures.

| C2 | Bandwidth over the three corners (MHz) | Least phase margin (deg) | ratio_change |
|---|---|---|---|
| 1.05 pF | 1.693 to 2.893 | 55.8 (ss_125c_1v71) | pass |
| 0.63 pF | 1.652 to 2.840 | 58.9 (ss_125c_1v71) | fail, ring at 599.18 MHz |

Runs: `signoff sim signoff/berylpll.toml model --corner CORNER` at each corner with the extracted core of the committed layout and C2 of 1.05 pF, and the same runs on a copy with C2 of 0.63 pF and an earlier drawing of the core (stages in plain order, the same tracks, 0.6 % faster at the top of band 7 at ss_125c_1v71). The logic bench ran as `python3 tb/run.py` on each parameter file. A pump current 10 % lower with the smaller C2 took the least bandwidth to 1.49 MHz, and a larger R would move the zero at ss_125c_1v71 (0.269 MHz) below filter_zero's 0.25 MHz, so neither was taken.
