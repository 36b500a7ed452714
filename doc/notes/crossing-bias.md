# bias: settling read on a ringing ammeter

bias_settle missed its limit of 1 us at two crossing corners of the second crossing pass (`make crossings` in a run before commit db5f2cc, schematic): 1.64 us at ff_125c_1v71 and 1.04 us at ss_125c_1v71_rc_low. The block itself settles in time. At both corners every node of the bias block and of the v2i's filters (pref, pf, vcas, pg, qa, qb, nb, ncas) moves by less than 0.3 mV from 1.25 us into the run to its end (en rises at 0.2 us), and the mean of two adjacent time steps of the current into pref stays within 1 % of its final value from 0.18 us after en.

## Cause

The bench reads the offset reference as the current of vpref, the 0 V source that splits pref between the bias block and the v2i. That source closes a loop of capacitances with no resistance in it: C10 and the drain junction of M32 on the bias side, and C12, the junctions of M11, M3 and M18 and the end capacitance of R4 on the v2i side. A current that circulates around such a loop and changes sign at every time step moves no node voltage, and the trapezoidal method does not damp it. The start-up transient excites it, and afterwards only the nonlinearity of the junctions changes it, so it decays over microseconds. The current read through vpref therefore alternates from one 0.5 ns step to the next by up to 1.1 % at ff_125c_1v71 and 0.9 % at ss_125c_1v71_rc_low.

The settling figure is the last time the error falls through 1 %. At these two corners the envelope of the alternation starts above 1 % and decays through it at 1.84 and 1.24 us into the run, and that is what the figure reports. The amplitude follows the simulator's settings as well as the corner: the same deck without the `ngbehavior=hsa` setting that signoff writes gave 0.59 us at ff_125c_1v71.

The same alternation is present at corners that pass. At tt_27c_1v80, ff_m40c_1v89 and ff_m40c_1v89_rc_high it stays above 1 % to the end of the run (1.9, 4.6 and 2.0 % from 2.5 to 3 us), so the error never falls through 1 % again and the measure reports an early crossing. Those figures agree with the damped runs below, but the measure could not have told a current that never settled from one that did. The same loop is the likely seat of the ringing in the design note on trapezoidal ringing in the bias bench, which changed with the filter segments and switch sizes because their junctions and end capacitances are part of the loop.

## Fix

The circuit needs no change. The bias bench (benches/bias.sp) has two changes:

- Put the estimated wire resistance of the pref route, 100 ohm, in series with vpref. The loop then has a resistance, the trapezoidal method damps the mode, and what is left of the alternation is at most 0.08 % at every corner. The 100 ohm drops about 3 mV and moves the final current by at most 0.01 %.
- Settling is the last sample outside 1 % (`let pref_late = time * (pref_err gt 0.01)` and `meas tran pref_in max pref_late`, and the same for ib), so that a residual that stays above 1 % fails instead of reading early.

Gear integration for the settling transient removes the alternation as well and gives the same figures. The series resistance keeps the trapezoidal method that the other benches use.

## Figures

Short decks, built from the bench decks of that crossing run and of `signoff sim signoff/berylpll.toml bias --corner tt_27c_1v80,ss_125c_1v71,ff_m40c_1v89 -j 1` at the locked corners (runs before commit db5f2cc), and run in ngspice with the start-up settings that signoff writes (schematic). The first column is the bench's own figure, the next two the last sample outside 1 % of either reference with each change, and the last the largest amplitude of the step-to-step alternation of the current into pref from 2.5 to 3 us as the bench stands.

| Corner | As run (us) | 100 ohm in series (us) | Gear (us) | Alternation left at the end (%) |
|---|---|---|---|---|
| tt_27c_1v80 | 0.521 | 0.521 | 0.520 | 1.87 |
| ss_125c_1v71 | 0.628 | 0.628 | 0.598 | 0.28 |
| ff_m40c_1v89 | 0.410 | 0.410 | 0.409 | 4.55 |
| ss_m40c_1v71 | 0.513 | 0.513 | 0.513 | 0.25 |
| ff_125c_1v71 | 1.641 | 0.553 | 0.549 | 0.83 |
| ss_125c_1v71_rc_low | 1.045 | 0.561 | 0.543 | 0.68 |
| ff_m40c_1v89_rc_high | 0.467 | 0.466 | 0.467 | 2.02 |

With either change every corner and crossing settles within 0.63 us. The pump reference sets the figure at each of them, and the offset reference alone settles within 0.18 to 0.22 us.

The mended bench gave 0.521, 0.628 and 0.410 µs at tt_27c_1v80, ss_125c_1v71 and ff_m40c_1v89 (`signoff sim signoff/berylpll.toml bias --corner tt_27c_1v80,ss_125c_1v71,ff_m40c_1v89 -j 3` in a run before commit db5f2cc) and 0.513, 0.553, 0.561 and 0.466 µs at the four crossings (`signoff sim doc/crossings/crossings.toml bias --corner ss_m40c_1v71,ff_125c_1v71,ss_125c_1v71_rc_low,ff_m40c_1v89_rc_high -j 2` in a run before commit db5f2cc), with every other bias row unchanged.
