# loop_early_balance

The project's own row asks that 30 to 70 % of the pfd's captured early decisions over the last microsecond of the settling run say that fb came first, at the trim code that the logic's SAR picks around the model. All figures are from the settling run of the loop bench (schematic pfd, cp, lpf, bias and v2i, fitted behavioural ring and dividers).

## Attempt 1

The loop as it stands: the SAR of berylpll_ctrl, run around the model fitted at the corner, picks code 7 at tt_27c_1v80 and ff_m40c_1v89 and code 6 at ss_125c_1v71. `signoff sim signoff/berylpll.toml loop --corner tt_27c_1v80,ss_125c_1v71,ff_m40c_1v89 -j 3` gave 0 % early at all three corners, with a static phase error at the pfd inputs of 1.10, 1.82 and 10.86 ps.

## Analysis

The settling run has no noise. Once the loop has settled, every comparison sees the same residual error, so the arbiter gives the same answer fifty times and the share can only read 0 or 100 %. The residual is set by the trim code. At typical the model bench's pfd and cp transient gives a net charge per comparison of -7.28 fC at code 0 to 5.38 fC at code 15 (0.84 fC a code), which at the 37.5 µA pump moves the static error by about 22 ps a code. The SAR keeps the highest code that still leaves fb judged late, so the residual lies between the arbiter's flip point and one code (about 22 ps) past it, always on the late side. The share would leave 0 % only if the run carried noise of the order of that residual at the pfd. The trim step is held to 2.5 to 3.5 % by pump_trim_step, so a finer code is not open to the design.

The row stays in signoff/pending with this reason. No further attempt has been made yet. A run with the ring's device noise and the reference's jitter added as transient noise sources with fixed seeds would be the next one.

## On the extracted ring core

With the extracted ring core the same bench (`signoff sim signoff/berylpll.toml loop --corner CORNER` at each corner) reads 0 % at tt_27c_1v80 and ff_m40c_1v89 and 100 % at ss_125c_1v71, where fb settles about 50 ps ahead of the reference while the model of the same start settles within a few picoseconds (the closed-loop page). The fitted typical parameter file now gives 0.64 fC a code, about 17 ps of static error. This is an observation on the changed circuit, not an attempt on the row.
