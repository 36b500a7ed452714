# Phase-domain model

The model describes the locked loop by its phase. The pump delivers Icp·Δt of charge for a phase error Δt, the filter turns that charge into vctrl, the v2i and the ring turn vctrl into frequency, and the divider compares 1/N of the output phase with the reference. Every parameter is measured on the transistor netlists of the corner that is being judged (berylpll/characterise/model.py, with the pump and pfd runs in pump.py and the device-noise runs in noise_runs.py beside it), and the figures of the model bench come from the model, not from a closed-loop transistor run. The loop's equations are in berylpll/loop.py and the noise model in berylpll/noise.py.

## Loop

The filter seen by the pump, with R in series with C1 and C2 across both, is

    Z(s) = (1 + s R C1) / (s (C1 + C2) (1 + s R C1 C2 / (C1 + C2)))

and the open loop, with Kvco in Hz/V at the lock point, is

    G(s) = Icp Z(s) Kvco H(s) exp(-s Td) / (N s),   Td = 1 / (2 fref) + tr

where H(s) is the v2i's response from vctrl to vring over its dc value, as measured by .ac at the lock point, and Td is the pump's sampling delay of half a reference period plus the PFD's reset width tr. The closed loop is N·G/(1 + G), the output phase over the reference phase. The bandwidth is the highest frequency at which it falls through N/√2, and the phase margin is 180° plus the phase of G where |G| = 1, taken from its poles, zero and delay and the unwrapped phase of H so that it never wraps.

H(s) is interpolated from the measured complex response, its magnitude in log-log and its unwrapped phase against log frequency, so a peak of the amplifier above the loop's band (up to 1.29 at 32 MHz at tt_27c_1v80 on the first copy of the v2i) enters the open loop, the margin and the reference spur estimate as measured. Real poles fitted to the phase below 10 MHz are still kept, because the per-cycle `transient` needs a state-space form, and the bench prints the margin with each form at every lock point. A unit test holds the margin to a hand computation for a v2i that peaks, where the poles alone miss it.

The pump copies the ring current: the v2i delivers ipump = iring/k into the pump's own diode. With γ = d ln f / d ln iring and Gm = d iring / d vctrl at the lock point, Kvco = γ·Gm·f/iring, and because f = N·fref in lock,

    Icp·Kvco/N = γ·Gm·fref/k

which does not depend on vctrl, band, ratio or supply. The model bench reads γ from the two chain runs either side of each lock point and their v2i currents, Gm from the same currents, and k from the ring current and the pump current that bias, v2i and cp give together with vring held at the lock point's vring. It prints Icp·Kvco/N both ways at each lock point.

The reference spur estimate takes the net charge q of one comparison at zero error (code 8, the lock point's vctrl) as a narrow pulse, whose fundamental 2·q·fref flows into Z(fref). The ripple reaches the ring through H(fref) and Kvco, and each sideband holds half the modulation index, 20·log10(Kvco·|H(fref)|·2·q·|Z(fref)|/(2 fref)). It counts only the ripple of the net charge, not the pump's switching transients or any path that bypasses vctrl, so it shows the v2i's share and not the whole spur. The loop bench prints the same estimate beside its measured ref_spur_dbc: -70.1 dBc against -55.2 dBc measured in the ten-cycle transistor run at tt_27c_1v80 (`signoff sim signoff/berylpll.toml loop --corner tt_27c_1v80`, recorded with commit 13c17d1, with the filter that was fitted on the lpf alone). The loop bench has not been run with the present filter.

For the textbook loop without C2, delay or v2i, ωn² = Icp·Kvco/(N·C1) and ζ = R·C1·ωn/2. The unit tests hold the code to that loop's natural frequency, damping, phase margin (65.5° at ζ = 0.707) and bandwidth (2.058·ωn at ζ = 0.707).

`transient` steps the loop once per reference cycle, with the v2i as its fitted poles. At each reference edge the pump runs for |error| (UP when fb is late) and then, over the reset width, adds the net charge that the pump delivers at zero phase error. Filter.step gives the exact voltages on C1 and vctrl for each constant current, and the rest of the cycle is cut into 16 steps. Over each step vctrl is taken as linear in time, and the v2i poles and the fb phase are advanced by the exact matrix exponential, so the phase error at the next edge is

    e(k+1) = e(k) - (1 / (N fref)) ∫ (f_error + Kvco (x - v0)) dt

where x is vctrl through the v2i poles and v0 the vctrl at the start. A PFD error longer than a period less the reset width drives the pump for that long, as a tri-state PFD does while it slips. For a loop far slower than the reference, the response to a phase step matches the continuous-time one within 2 % of the step, and a frequency step is pulled back with zero phase error and vctrl moved by -f_error/Kvco.

## Noise

Each source is shaped by its own transfer to the output and the phase densities are added:

| Source | Density | Transfer to output phase |
|---|---|---|
| ring devices | ring model below | 1/(1 + G) |
| v2i and its cascoded source | S_vring from .noise, times (df/dvring)², over f² | 1/(1 + G) |
| pump | current density with both switches on, times tr·fref | (2π/Icp)·N G/(1 + G) |
| loop resistor | 4kTR | C1/(C1 + C2 + s R C1 C2) · Kvco H(s)/(j f) · 1/(1 + G) |
| reference | -130 dBc/Hz at 10 kHz falling as 1/f, on a -150 dBc/Hz floor | N G/(1 + G) |
| pfd | white timing jitter σ of each comparison, (2π fref σ)²·2/fref | N G/(1 + G) |
| bias | its share of the v2i run and of the pump run | as v2i and as pump |

The kit's res_high_po carries thermal noise but no flicker noise model, and the degeneration resistors are the main noise source of the v2i's cells. v2i_jitter therefore leaves out the flicker of those resistors. It read 2.991 ps against its 3 ps at ss_125c_1v71 before the filter was fitted on vctrl, and 2.863 ps now (`signoff sim signoff/berylpll.toml model --corner ss_125c_1v71` on commit 9d80b30, an estimate from simulated sensitivities and device noise), so a resistor flicker of about 0.77 ps rms would use up what is left.

The ring's density comes from the impulse sensitivity function and the device noise at the cycle's bias points. With h(x) the phase shift per unit charge injected into a node at phase x of the cycle (the impulse sensitivity over q_max), S_w(x) the white current density into that node and F_d(x) the flicker density of device d at 10 kHz, falling as f^-β_d,

    S_φ(Δf) = 5 [ mean(h² S_w) + Σ_d mean(h √F_d)² (10 kHz/Δf)^β_d ] / (2π Δf)²

for the five equal nodes. White noise is weighted by the mean square of h, and each device's flicker by the square of the mean of h times its noise amplitude over the part of the cycle where it conducts. Jitter is the square root of the integral of the total single-sided phase density from 10 kHz to 100 MHz, over 2π·800 MHz, each segment of the spectrum taken as a power law.

Peak-to-peak jitter for a supply tone of 3 mV peak to peak at f_m is Δf/(π f_m f0)·|1/(1 + G(f_m))|, with Δf = |K_s(f_m)|·1.5 mV and K_s the supply-to-frequency gain.

All jitter and phase noise figures are estimates from simulated sensitivities and device noise. ngspice has no periodic noise analysis and its devices are silent in transient runs, so no jitter figure here comes from a noiseless transient.

## Inputs

Each quantity is measured at the corner by berylpll/characterise (model.py, pump.py and noise_runs.py) through $SIGNOFF_HEADER and $SIGNOFF_NETLIST.

| Input | Where it is measured |
|---|---|
| f(vctrl) of every band | bias, v2i, ring core and restorers together (chain.oscillate) at vctrl 0.2, 0.45, 0.85, 1.25 V and vdd - 0.2 V. Band 0 runs one vctrl at a time, each run set from the last; each later band is set from the two below it at the same vctrl, so bands 1 to 7 run as five chains, one for each vctrl, side by side, each run its own deck (chain.oscillate, as for band 0) |
| lock points | every band whose window of 0.45 to 1.25 V holds 600, 700 or 800 MHz, and the band nearest at vmid where none does |
| Kvco, vring and the ring's load at a lock point | the same chain 30 mV either side of the lock point, with the v2i's dc current at the measured vring. The runs either side of the lock points run side by side, one deck a run |
| v2i response | .ac of bias and v2i from vctrl to vring, the ring standing as its small-signal resistance along the band and its capacitance on vring (.ac with the taps held at snapshots of a cycle), 10 kHz to 1 GHz at every lock point. The response itself goes into the loop, and one or two real poles fitted to its phase below 10 MHz go into `transient` |
| γ, Gm and iring at a lock point | the two chain runs either side of it and the v2i's dc currents at their vctrl and vring |
| pump at a lock point | bias, v2i and cp on one supply with vctrl and vring held at the lock point's, ipump read through a zero-volt source, UP at every code and DN. One deck for each supply: the corner's, 1.71 and 1.89 V, and 0.95 and 1.05 of the corner's |
| pump mismatch | 30 dc runs of the same deck at the 800 MHz lock point, code 8, each on the corner's header with the kit's mismatch switch on and its own seed (1 to 30), the sampling that signoff gives the cp_match bench |
| pump curve for the cold start | the same deck at the band vctrl points with vring from the 800 MHz lock point's band, UP at code 8 and DN |
| filter R, C1, C2 at a lock point | .ac of the impedance on vctrl with the lpf, the cp (switches off, code 8), bias and v2i attached and idle, the ring standing as at the v2i's run, and the top level's wire loads on vctrl, ipump and pref (spice/berylpll.spice), vctrl held at the lock point through a large inductor. R, C1 and C2 are fitted from 10 kHz to 5 MHz, twice the crossover, so C2 carries the pump's follower, switches and dummies, the v2i's input and the wire. Above about 10 MHz the follower's input departs from a plain capacitance by 20 to 36 %, which the loop's phase at the crossover does not see. Each lock point's loop takes its own filter, and the parameter file holds the one at the 800 MHz lock point. The lpf alone is fitted too and printed |
| pump current and trim step | dc runs of bias and cp with UP or DN held on, at 0.45, 0.85 and 1.25 V and every code at 0.85 V |
| net pump charge at zero phase error | pfd, cp and bias with ref and fb rising at the same instant, one whole cycle, at codes 0, 8 and 15 and vctrl 0.45, 0.85 and 1.25 V. Codes between are interpolated. The loop bench's own fit runs vmid and its lock point's vctrl only |
| reset width, arbiter offset, slip threshold | the same pfd and cp deck: the UP and DN widths at zero error, a bisection of the fb delay at which early flips (0.5 ps), and of the error that sets slip on each side (40 ps) |
| start time | bias and v2i from en rising with vctrl at 0, until the ring current stays within 1 % |
| supply-to-frequency gain | the chain at the 800 MHz lock point with vdd ±1 % (bias, v2i and ring on the moving supply), and the .ac response of vring to vdd for its frequency dependence |
| ring impulse sensitivity | 24 charge kicks of 5 fC into ph0 in one transient of ring core and restorers at the lock point's vring, every edge of every tap fitted with one step per kick |
| device noise | .noise at 16 bias points of the same cycle, the taps and vring held, the current into ph0 device by device |
| v2i, bias and pump noise | .noise of bias and v2i at the lock point (output vring) and of bias and cp with both switches on (output the current into vctrl), device by device |
| pfd timing noise | .noise of the pfd's ref and fb input buffers held at their threshold, over the buffers' edge rate |

The dividers' own stages, the restorers and the output buffer are not in the jitter estimate.

The bench writes the parameters as JSON (model_params.json in the run folder) for the logic bench's per-cycle model, and the phase noise by source as phase_noise.csv. The cold-start lock time comes from `tb/run.py --case cold_start` at each ratio with that file. `make model-typical` runs the bench at tt_27c_1v80 and writes tests/cases/model_typical.json through tools/model_typical.py, which names the command and commit in the file's source key.

The loop bench (berylpll/characterise/loop.py) fits the model for its own runs alone, through `characterise(vdd, ratios=(16,), rows=False)`: the eight bands at the five control points for the band search, the lock point that the search picks at ratio 16 and the corner's supply, the filter on vctrl and the v2i's response there, the pump's curve and reference, the net charge at vmid and at that lock point, the pfd's timing and the start time. Each comes from the same decks as in the model bench. It judges no model row, so nothing that a row reads is left out. At ff_m40c_1v89 on commit 9d80b30 this fit took 4.1 minutes of one core against the model bench's 6.8, its parameter file matched the model bench's in every key but net_charge and kvco_lock, and the cold start picked the same band 3 and trim code 7.

In the per-cycle model (berylpll/cycle.py) the pump's currents move with vctrl during acquisition, as the ring current that the pump copies does. UP at a code is pump_current times the UP curve over the mean of both curves at vmid, times 1 + trim_step·(code - 8), and DN is pump_current times the DN curve over the same mean. The two curves are kept apart because UP loses its headroom above the window while DN keeps rising (see the note on overlap_3pct with a pump that follows vctrl). The curves are read at one band's vring, and the band's own vring moves the ring current at a given vctrl by a few percent, which the model leaves out. A file without pump_curve describes the fixed pump of the first release.

| Key | Content |
|---|---|
| source | the command, corner and netlist kind that made the file |
| reference_hz, vdd, vmid | 50 MHz, the corner's supply, 0.85 V |
| filter | resistance, c1, c2 |
| pump_current, trim_step | mean of UP at code 8 and DN at 0.85 V with vring held at 1.1 V, and the share of it per trim code |
| pump_curve | band, vctrl, and UP at code 8 and DN at each vctrl, in ampere |
| net_charge | vctrl, code and the net pump charge per comparison in coulomb, UP positive |
| reset_width, arbiter_offset, slip_threshold | seconds; the offset is the fb delay at which early flips |
| bands | vctrl and frequency of each band |
| kvco_lock | Kvco at the lock point that the band search picks, by ratio |
| v2i_poles | poles of the v2i at the 800 MHz lock point, Hz |
| v2i_response | frequency, real and imag of the v2i's measured response at that lock point |
| start_time | seconds |

## Results

Runs: `signoff sim signoff/berylpll.toml model --corner CORNER` on commit 9d80b30 at ss_125c_1v71 and ff_m40c_1v89, and at tt_27c_1v80 the same bench through `make model-typical` on that commit. The circuits are the extracted ring core (Magic, wiring capacitance, no resistance) and the schematic of every other block: the v2i with its pump copy at k = 24, every cell degenerated and the start circuit of its merged sheet (e06bb5a), the pump for ipump of 25 to 60 uA, and the filter of 14.3 kOhm and 33.0 pF without a C2 unit of its own. All figures are model figures, and jitter figures are estimates from simulated sensitivities and device noise.

| Figure | tt_27c_1v80 | ss_125c_1v71 | ff_m40c_1v89 |
|---|---|---|---|
| lock points | 6 | 6 | 8 |
| Kvco/f at the lock points (/V) | 0.285 to 0.397 | 0.294 to 0.371 | 0.295 to 0.403 |
| γ = d ln f / d ln iring | 0.775 to 0.799 | 0.761 to 0.785 | 0.774 to 0.798 |
| Gm = d iring / d vctrl (mA/V) | 0.412 | 0.343 | 0.493 to 0.494 |
| k = iring over the pump current (mean of UP at code 8 and DN) | 23.87 to 24.06 | 23.88 to 24.00 | 23.80 to 23.91 |
| iring over ipump | 23.88 to 23.97 | 23.90 to 23.96 | 23.87 to 23.96 |
| Icp·Kvco/N (uA·MHz/V) | 664 to 687 | 546 to 564 | 799 to 826 |
| untrimmed UP/DN - 1, mean and sigma of 30 samples (%) | -0.43, 0.83 | -0.62, 0.75 | -0.46, 0.88 |
| codes that cancel ±3 sigma | 7 and 9 | 7 and 9 | 7 and 9 |
| pump current at 0.85 V, vring 1.1 V (uA) | 40.6 | 34.9 | 47.3 |
| trim step (%) | 3.01 | 3.01 | 3.03 |
| lpf alone: R, C1, C2 | 14.29 kOhm, 33.05 pF, 0.019 pF | 17.07 kOhm, 37.09 pF, 0.021 pF | 11.97 kOhm, 29.22 pF, 0.018 pF |
| C2 on vctrl at the lock points (pF) | 0.252 to 0.309 | 0.257 to 0.308 | 0.248 to 0.308 |
| of it beside the lpf: pump, v2i and wires (pF) | 0.232 to 0.290 | 0.236 to 0.287 | 0.230 to 0.290 |
| reset width (ps) | 256 | 369 | 182 |
| net charge at code 8, 0.45 / 0.85 / 1.25 V (fC) | 1.26 / 0.37 / -0.12 | 1.30 / 0.32 / -0.55 | 1.23 / 0.59 / 0.30 |
| largest v2i peak at a lock point | none (1.00) | none (1.00) | none (1.00) |
| margin of the measured v2i over its fitted poles (deg) | +1.2 to +1.9 | +1.0 to +1.7 | +1.1 to +1.9 |
| bandwidth, row bandwidth (MHz) | 2.26 to 2.45 | 2.28 to 2.51 | 2.30 to 2.36 |
| phase margin, row phase_margin (deg) | 63.7 to 66.2 | 62.7 to 67.4 | 62.4 to 63.7 |
| phase margin at the cancelling codes, row phase_margin_design (deg) | 63.67 to 66.22 | 62.63 to 67.53 | 62.40 to 63.76 |
| phase margin at codes 0 and 15, row phase_margin_trim_ends (deg) | 62.5 to 65.8 | 60.4 to 67.8 | 60.9 to 64.1 |
| bandwidth at the cancelling codes (MHz) | 2.23 to 2.49 | 2.22 to 2.55 | 2.28 to 2.42 |
| row bandwidth_spread | 1.120 | 1.147 | 1.062 |
| reference spur estimate at the lock points (dBc) | -84.8 to -64.6 | -83.0 to -67.7 | -70.0 to -59.6 |
| start time of the ring current (us) | 1.66 | 2.27 | 1.24 |
| ring current 4 us after en, against its operating point (%) | +0.22 | +0.13 | +0.19 |
| jitter, 10 kHz to 100 MHz, row jitter_rms (ps rms, estimate) | 3.92 | 4.90 | 3.22 |
| of it v2i and source, row v2i_jitter (ps rms, estimate) | 2.44 | 2.86 | 2.02 |
| of it ring devices / bias (ps rms) | 2.74 / 0.14 | 3.57 / 0.13 | 2.25 / 0.13 |
| of it pump / loop resistor / reference / pfd (ps rms) | 0.94 / 0.89 / 0.44 / 0.25 | 1.25 / 1.06 / 0.43 / 0.45 | 0.70 / 0.71 / 0.45 / 0.14 |
| static supply gain at 800 MHz (%/%) | -0.024 | -0.039 | -0.017 |
| ripple jitter, worst of 0.1 to 20 MHz, row ripple_jitter (ps pp, estimate) | 2.49 | 5.54 | 2.28 |
| lock time from cold start at ratio 12 / 14 / 16, row lock_time (us) | 10.18 / 11.46 / 10.82 | 10.82 / 11.46 / 10.82 | 10.18 / 10.82 / 10.18 |
| CPU (minutes of one core) | 6.4 | 5.8 | 6.8 |

The rows bandwidth and phase_margin are read at every lock point with vdd of 1.71 V, the corner's own and 1.89 V, and the loop's current the mean of UP at code 8 and DN, each measured at that supply. The design rows add vdd at 0.95 and 1.05 of the corner's. The bandwidth at the typical lock point (ratio 16, band 5, vctrl 0.879 V at tt_27c_1v80) is 2.30 MHz. Icp·Kvco/N stays within 3.5 % over the lock points of a corner, as γ·Gm·fref/k predicts, and the bench's two readings of it agree to 0.01 %. Across the corners it follows Gm, 546 to 826 uA·MHz/V, but the loop resistor is the same res_high_po as the v2i's, so Gm·R stays at 5.85 to 5.91 kOhm·mA/V and Icp·R·Kvco/N with it. The bandwidth therefore moves by only 2.26 to 2.51 MHz over the three corners. The least margin at the design points is 62.40 degrees at ff_m40c_1v89 (ratio 16, band 4, vctrl 0.540 V), where the kit's resistor and MIM corners put the zero at 0.46 MHz and the capacitance on vctrl is largest. The spread within a corner comes from the cancelling codes, the v2i's response and the capacitance on vctrl at the different lock points, and the supply.

Every row of the model bench is met at every corner. On the filter of 13.0 kOhm, 36.4 pF and a 0.25 pF C2 unit, fitted on vctrl (commit bfbd411), phase_margin_design read 62.45, 61.49 and 61.01 degrees and v2i_jitter 2.59, 3.05 and 2.14 ps at tt, ss and ff, which the re-centred filter mends (see the note on the capacitance on vctrl beside the filter). The start time comes from the v2i's new start circuit: the ring current lies 0.13 to 0.22 % above its operating point at the end of START and 0.08 to 0.13 % above it 50 us later. The lock time from cold start is 10.18 to 11.46 us over the ratios and corners with START at 200 reference cycles, and the logic bench at tt_27c_1v80 (`signoff sim signoff/berylpll.toml logic --corner tt_27c_1v80` on commit 5e9ffe0, with the regenerated typical parameter file) reads lock_time_us = 10.82 with all 18 cases passed.

The CPU time was 9.4 to 10.3 minutes a corner before the pump's decks were split by lock point and supply and its codes cut to those that a row reads (5e8fe38), and 5.4, 5.2 and 6.3 minutes at tt, ss and ff on commit bfbd411. The figures in the table come from three runs side by side on a machine shared with other runs, and every deck of them took 1.1 to 1.3 times as long as in the bfbd411 runs, so the load and not the code makes the difference. The largest parts at ff_m40c_1v89 are the pfd and pump transients (one deck, 107 s, of which 9 whole-cycle charge runs take about 35 s and the arbiter and slip searches about 60 s), the band curves (96 s), the runs either side of the 8 lock points (40 s), the pump's dc decks (26 s), the 30 mismatch samples (17 s) and the pfd's edge noise (15 s). The 250 us start run takes 5 to 7 s. The fast corner stays above the 5 minutes of the CPU budget. The pfd and pump transients need no band in the model bench, so their deck now runs in a second ngspice process beside the band curves. `signoff sim signoff/berylpll.toml model --corner tt_27c_1v80` on commit 088e3c5 printed every figure as the same bench on commit 71c0f40 did, in 4.2 minutes of wall time against 4.8, on a machine shared with six other simulations. The CPU time is unchanged. Later the bands above band 0 were run as five chains side by side, each run its own chain.oscillate deck as band 0's, the runs either side of the lock points side by side, the pfd and pump transients as three decks side by side (the whole-cycle charge runs, the arbiter's flip search and the two slip searches, each tran from its own operating point), and the pump's supplies, the 30 mismatch samples, the start run, the supply steps and the three cold starts beside the other runs; every ngspice run holds one of a core's machine-wide slots. With all of that (commit 89c1640), `signoff sim signoff/berylpll.toml model --corner CORNER` at the three corners side by side printed every line as `signoff run signoff/berylpll.toml --only spec` on commit 7a6912c did (model figures), in 192 / 177 / 196 s of wall time at tt / ss / ff on an otherwise idle machine, against 382 / 383 / 432 s for the model in that run among seven other runs.

The noise estimate was checked by hand for its two largest sources before the redesign (see the design note on resistor and bipolar noise in the sums). The device noise of M30 of bias, worked through its mirror ratio, the v2i's gain from pref to the ring current, Kvco/Gm and the loop's high pass, gives 34.5 ps against the model's 36.1 ps, and M45 of the v2i gives 9.3 ps against 9.5 ps. The check found that the sums left out every resistor and bipolar, which is mended. Every device of every noise run now falls in a named group, or the run fails.

The v2i's response no longer peaks at any lock point (1.43 at 50 MHz at the fast corner in the first release, 1.34 on the first copy at k = 24). The loop takes the response as measured, which gives 1.0 to 1.9 degrees more margin than the poles fitted below 10 MHz, because its phase above 10 MHz lags less than theirs. On the first copy at k = 24, whose amplifier still peaked, the measured response raised the spur estimate by 3.5 to 5.9 dB at ff_m40c_1v89 (`signoff sim signoff/berylpll.toml model --corner ff_m40c_1v89`, recorded with commit 4fbfb0c).

![Phase noise by source](plots/phase_noise.png)

The plot is made by tools/plot_noise.py from the phase_noise.csv of the tt_27c_1v80 run above (commit 9d80b30, model estimate from the extracted ring core and the schematic of every other block).
