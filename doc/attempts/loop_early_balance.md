# loop_early_balance

The project's own row asks that 30 to 70 % of the pfd's captured early decisions over the last microsecond of the settling run say that fb came first, at the trim code that the logic's SAR picks around the model. All figures are from the settling run of the loop bench (schematic pfd, cp, lpf, bias and v2i, fitted behavioural ring and dividers).

## Attempt 1

The loop as it stands: the SAR of berylpll_ctrl, run around the model fitted at the corner, picks code 7 at tt_27c_1v80 and ff_m40c_1v89 and code 6 at ss_125c_1v71. `signoff sim signoff/berylpll.toml loop --corner tt_27c_1v80,ss_125c_1v71,ff_m40c_1v89 -j 3` gave 0 % early at all three corners, with a static phase error at the pfd inputs of 1.10, 1.82 and 10.86 ps.

## Analysis

The settling run has no noise. Once the loop has settled, every comparison sees the same residual error, so the arbiter gives the same answer fifty times and the share can only read 0 or 100 %. The residual is set by the trim code. At typical the model bench's pfd and cp transient gives a net charge per comparison of -7.28 fC at code 0 to 5.38 fC at code 15 (0.84 fC a code), which at the 37.5 µA pump moves the static error by about 22 ps a code. The SAR keeps the highest code that still leaves fb judged late, so the residual lies between the arbiter's flip point and one code (about 22 ps) past it, always on the late side. The share would leave 0 % only if the run carried noise of the order of that residual at the pfd. The trim step is held to 2.5 to 3.5 % by pump_trim_step, so a finer code is not open to the design.

The row stays in signoff/pending with this reason. Attempts 2 and 3 below add the loop's noise to the run and try a finer trim.

## On the extracted ring core

With the extracted ring core the same bench (`signoff sim signoff/berylpll.toml loop --corner CORNER` at each corner) reads 0 % at tt_27c_1v80 and ff_m40c_1v89 and 100 % at ss_125c_1v71, where fb settles about 50 ps ahead of the reference while the model of the same start settles within a few picoseconds (the closed-loop page). The fitted typical parameter file now gives 0.64 fC a code, about 17 ps of static error. This is an observation on the changed circuit, not an attempt on the row.

## Attempt 2: the loop's noise in the settling run

The settling run was given the noise that the loop carries in silicon. The bench ran the model bench's own noise estimate at its lock point (the phase noise of ring devices, v2i, pump, resistor, bias, pfd and reference from simulated sensitivities and device noise, 10 kHz to 100 MHz), which took 4 to 5 minutes of one core with the fit. Every reference pulse of the settling run was moved by a Gaussian shift from a seeded generator (seed 1), drawn as a PWL source. The shifts are white, and their rms was set so that the phase error at the pfd inputs carries the model's estimate once the loop's response to a single shifted edge is counted (the rms of that response is 1.05 to 1.06 times the shift). The whole of the loop's noise is placed at the reference, because the pfd judges only the difference of its two inputs. The ten-cycle run kept a clean reference.

The settling run also moved to tighter tolerances (reltol 1e-4, abstol 1e-13, chgtol 1e-16). At the default tolerances the run settled 8.3 ps later at tt_27c_1v80 than the pump's own balance, while the tight run lies within 0.3 ps of it. A development deck outside signoff (the top level's pfd, pump, bias and filter with vctrl at the lock point and fb from the stand-in's output stage at a period 2 ps longer than the reference, run with signoff's ngspice start-up file) found the balance at -18.4 ps with code 7 at tt_27c_1v80 and at -44.8 ps with code 8 at ss_125c_1v71. Note that the same deck without that start-up file, which selects ngspice's HSPICE compatibility mode for the kit's models, put the balance 12 to 14 ps elsewhere, so development decks of the loop must run with it.

Run: `signoff sim signoff/berylpll.toml loop --corner tt_27c_1v80,ss_125c_1v71,ff_m40c_1v89 -j 3` (schematic pfd, cp, lpf, bias and v2i, behavioural ring fitted to the extracted ring core). The logic picked the same codes as in attempt 1. The flip is the single threshold that separates every one of the 100 decisions after 1.5 us into early and late, and the expected share is the Gaussian probability of an error below the flip at the mean and rms of the last microsecond.

| Figure | tt_27c_1v80 | ss_125c_1v71 | ff_m40c_1v89 |
|---|---|---|---|
| band, trim code | 5, 7 | 6, 8 | 3, 7 |
| model's jitter estimate (ps rms) | 6.78 | 8.62 | 5.52 |
| rms of the reference shifts (ps) | 6.43 | 8.23 | 5.21 |
| mean error over the last microsecond (ps) | -18.67 | -43.02 | -13.62 |
| rms of the error over the last microsecond (ps) | 5.57 | 7.18 | 4.56 |
| arbiter flip (ps) | -24.9 | -35.0 | -15.6 |
| settled error less the flip (ps) | +6.2 | -8.0 | +2.0 |
| expected early share (%) | 13 | 87 | 33 |
| early_pct (%) | 10 | 90 | 32 |
| hold_error_ps | 31.93 | 60.76 | 24.69 |
| static_phase_error_ps | 18.67 | 43.02 | 13.62 |
| ref_spur_dbc | -55.63 | -62.40 | -45.67 |
| power_mw | 5.167 | 4.508 | 6.130 |
| step_error_pct | 6.05 | 14.38 | 7.02 |
| CPU beyond the model fit (min of one core) | 22.5 | 20.9 | 23.6 |

count_errors was 0 and correction_sign 1 at every corner, so every other loop row held. The row was met at ff_m40c_1v89 and missed at tt_27c_1v80 and ss_125c_1v71. The share now measures the balance of the chosen code, and it follows the Gaussian expectation within the spread of 50 decisions. At tt_27c_1v80 the code leaves fb settling 6.2 ps on the late side of the flip, and at ss_125c_1v71 8.0 ps on the early side, both beyond the half-width that the noise allows (0.52 sigma, 3.5 and 4.5 ps). The bench's CPU roughly doubled (11.8, 11.3 and 13.4 minutes before), mostly from the tight tolerances. Because the row was not met at every corner, the change was taken out again. It also moves static_phase_error and hold_error (10.14 ps of hold error at tt_27c_1v80 before).

## Attempt 3: eighths of a code by dither

The last step of the trim was made finer than one code. berylpll_trim_sar decided seven bits from 8.0, the four of the code and three below it, and applied the eighths as a first-order dither: a 3-bit phase accumulated the eighths each cycle, and the trim output was the code plus the carry. The trim output was registered on the falling edge of clk_ref, half a period from every comparison, so that the UP current never switched during a pump pulse. The SAR took seven steps of 96 cycles (13.44 us). With the typical parameter file the logic bench passed all 13 cases (`python3 tb/run.py`, SAR_CYCLES raised to seven steps), the reset test gave unknown_outputs = 0, lock time stayed 7.8 us and the cold start ended at 7 3/8.

A finer step only helps if the model places the chosen code where the chip would. The model bench measures the arbiter with equal 60 ps edges, and its net charge table interpolates between 0.45, 0.85 and 1.25 V, while the loop's fb arrives from the div678 output stage with 20 to 80 % times of 93 to 114 ps. The loop bench therefore measured, before the cold start, the pfd and pump at its own lock point: the top level's pfd, pump, bias, v2i and filter, vring held, fb from the stand-in at a period 3 ps longer than the reference, so that the error swept from about -70 to +14 ps in 28 cycles at code 8. The band's curve gained the lock point of the ring fit, the arbiter offset became the measured flip, and the net charge table was shifted and scaled so that code 8 settles the model at the measured balance. The settling and ten-cycle runs drove the trim bits with the dither pattern, changing half a period before each comparison, and kept the noise and tolerances of attempt 2.

Run: `signoff sim signoff/berylpll.toml loop --corner tt_27c_1v80,ss_125c_1v71,ff_m40c_1v89 -j 3` (schematic pfd, cp, lpf, bias and v2i, behavioural ring fitted to the extracted ring core, RTL around the model for the code).

| Figure | tt_27c_1v80 | ss_125c_1v71 | ff_m40c_1v89 |
|---|---|---|---|
| arbiter flip at code 8 (ps) | -24.80 | -34.20 | -14.46 |
| pump balance at code 8 (ps) | -33.22 | -44.34 | -23.17 |
| pump slope (uA) | 42.19 | 32.68 | 54.65 |
| trim code picked | 7 3/8 | 7 4/8 | 7 1/8 |
| changes between 7 and 8 in eight cycles | 6 | 8 | 2 |
| mean error over the last microsecond (ps) | +135.94 | +231.04 | +15.67 |
| early_pct (%) | 0 | 0 | 0 |
| hold_error_ps | 148.36 | 246.94 | 34.06 |
| step_error_pct | 52.51 | 74.47 | 16.27 |
| ref_spur_dbc | -61.87 | -75.44 | -45.75 |
| power_mw | 5.159 | 4.500 | 6.122 |
| CPU beyond the model fit (min of one core) | 23.6 | 23.1 | 24.6 |

The measured flips agree with those of attempt 2 within 1.2 ps. The codes sit between 7 and 8, and every change of the trim between them switches all four bits. fb settled far on the late side, by 160, 263 and 30 ps more than the chosen eighths would give, which is 9.0, 8.6 and 6.5 fC less UP charge for every change of the code, 11 to 14 codes' worth. The pump's trim legs therefore cannot be switched between comparisons without giving away far more charge than the eighth that they were meant to add. The row was missed at every corner, static_phase_error (tt_27c_1v80, ss_125c_1v71), lock_typical and lock_corners (ss_125c_1v71) and model_agreement (tt_27c_1v80, ss_125c_1v71) failed, and the change was taken out again.

## Why the row is out of reach

With the loop's noise at the size that the model estimates, 5.5 to 8.6 ps rms at the pfd, a share of 30 to 70 % needs the settled error within 0.52 sigma of the arbiter's flip, a band of 5.7, 7.1 and 9.0 ps at ff_m40c_1v89, tt_27c_1v80 and ss_125c_1v71. One trim code moves the settled error by 10.6, 14.9 and 24.8 ps there (the measured pump slope against 0.58 to 0.81 fC a code), so a code lands in that band only by chance. At the codes that the logic picks the error lies +2.0, +6.2 and -8.0 ps from the flip, and the neighbouring codes would put it at -8.7 ps (ff_m40c_1v89, code 8), -8.4 ps (tt_27c_1v80, code 8) and +14.7 ps (ss_125c_1v71, code 7), each further out. A step below one code by dither fails because each change of the trim costs 6.5 to 9.0 fC in the pump's switches. The row needs a finer charge step in the pump itself, for example a separate small leg that can switch without disturbing the others, while pump_trim_step holds the trim step at 2.5 to 3.5 %. The best figures are those of attempt 2: 10 % at tt_27c_1v80, 90 % at ss_125c_1v71 and 32 % at ff_m40c_1v89. The loop bench as it stands reads 0, 100 and 0 %.
