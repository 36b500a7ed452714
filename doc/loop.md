# Closed loop

The closed loop is proved at 800 MHz (N = 16) at each corner by two runs of one command bench, `python3 -m berylpll.characterise loop` (bench `loop` of signoff/berylpll.toml, every leaf in `cell`). The settling run follows a 2 ns phase step for 3.5 us with the ring and dividers replaced by a behavioural stand-in fitted at that corner. The ten-cycle run is the whole transistor deck, started in lock, for ten reference cycles. The whole transistor loop of 3.5 us, which takes 40 to 50 minutes of one core a corner, is the make target `make loop-transistor`.

## Start point

Both runs start from the band and pump trim code that the logic would pick. The bench fits the phase-domain model at the corner (`berylpll.characterise.model.fit`), writes its parameters to loop_params.json in the run folder and runs the logic's cold start around the model (`tb/run.py --case cold_start --ratio 16`). The bench fails if that case fails to lock or sets search_fail.

## Settling run

| Part | Form |
|---|---|
| pfd, cp, lpf, bias, v2i and its cascoded source | schematic, as placed by spice/berylpll.spice with its wire loads |
| ring core and restorers | behavioural load on vring and phase integrator (`ring_divider_fit`, benches/behavioural.spice) |
| div2 and div678 | behavioural divider in the same stand-in, ending in a copy of the div678 output stage |
| outbuf | left out, since nothing in the loop depends on it |
| reference | 50 MHz pulse with 60 ps edges through 100 ohm |

The stand-in is fitted at the corner to the ring core of the run's netlist (the extracted layout, since signoff/berylpll.toml gives its drawing), the restorers, div2 and outbuf of the top level, loaded as there, with vring held by a source. A search finds the vring at which the restored tap runs at 800 MHz within 0.2 %, and the ring is then held at that vring and 10 and 20 mV either side. The mean current from vring and the frequency are each fitted by a quadratic in vring, which the stand-in continues with its end slopes outside the fitted span. A 10 mV sine at 50 MHz on vring gives the capacitance that the running ring shows there. The stand-in integrates f(vring)/16 on a 1 F capacitor, and fb rises each time that phase passes a whole number.

vctrl is preset on C1 and C2 to the value at which the schematic v2i delivers, into the vring for 800 MHz, the current that the ring draws there (a dc sweep of bias and v2i with vring held). The run therefore starts at 800 MHz. A short first pass finds the first fb edge, and the first reference edge is placed 2 ns after it.

ngspice lets an edge computed from a smooth node fall between two long time steps. A dummy PWL source therefore places a breakpoint every 100 ps in windows about each reference edge (-2.5 to +2 ns for the first 75 cycles, -0.6 to +1.6 ns after) and in the same windows half a period later, where fb falls, and the bench fails if an fb rising edge comes within 0.2 ns of a window's start or 1.2 ns of its end. A fall taken in one long step once rang the pfd's fb input into a false DN at the fast corner (see the note on the unpaced fb fall). The paced run stays within 5 ps of a run at a fixed 10 ps step over its first 150 ns.

| Figure | Definition |
|---|---|
| hold_error_ps | largest \|t_fb - t_ref\| at the pfd inputs over the reference edges of the last microsecond |
| static_phase_error_ps | magnitude of the mean t_fb - t_ref over the same edges |
| early_pct | share of the pfd's early output read half a reference period after each of those edges, after the capture flip-flop has taken that comparison |

The model (`berylpll.loop.transient`) is run from the same start (vc1 and vctrl at the preset, the first measured phase error, no frequency error, and the net charge of the model's pump at that vctrl and code) and compared at every reference edge of the first 2.5 us. Its pump current is the model's DN current at that vctrl, taken from the pump curve of the parameter file, since the pump copies the ring current.

## Ten-cycle run

The whole deck of spice/berylpll.spice runs from the settling run's final state. vctrl is set on both capacitors to the mean of vctrl over the last reference cycle of the settling run. The ring core, restorers, div2 and outbuf start from every node of a held-vring run at the settling run's final vring (a snapshot of its last time point, found by reading the netlist of those cells), and div_rst holds the dividers until 8 ns.

A first pass runs with the pump off (cp_en low) and no reference until the second fb edge. Its first fb edge places the reference of the second pass 300 ps earlier, so that fb starts 300 ps late, and its first fb period gives the free-running ring frequency. The second pass runs for ten reference cycles with the pump on, and fails if its first fb edge lies more than 100 ps from the first pass's. Both passes use a largest time step of 25 ps (50 a ring cycle).

| Figure | Definition |
|---|---|
| count_errors | fb periods of the second pass whose count of rising edges of the restored clock differs from 16 |
| correction_sign | 1 when, at the tenth reference edge, the phase error is smaller than at the first and earlier than the unpumped ring would put it (the first pass's frequency carried on), and vctrl has risen; else 0 |
| ref_spur_dbc | larger sideband at 800 ± 50 MHz of clk_out over the last five reference cycles |
| power_mw | vdd times the mean supply current over the last five cycles, clk_out into 0.5 pF |

Beside ref_spur_dbc the bench prints the model's estimate of the same sidebands, from the net charge at the trim code and the final vctrl and the v2i's measured response at 50 MHz (see the phase-domain model).

The model is run from the state at the first reference edge (vc1, vctrl, the measured error, the first pass's frequency offset and the pump's net charge) and compared at each of the ten edges. step_error_pct is the larger of the two comparisons, each the largest difference of model and transistor phase error as a share of its step.

## Results

With the pump taken from the ring current (v2i with its pump copy at k = 24, pump for ipump of 25 to 60 uA, filter of 13.0 kOhm, 36.4 pF and 0.25 pF), the bench ran at tt_27c_1v80 as `signoff sim signoff/berylpll.toml loop --corner tt_27c_1v80 --out /tmp/model/loop_tt4` on commit 8e2f5d9, extracted ring core and the schematic of every other block. The logic's SAR around the model picked band 5 and trim code 7.

| Figure | tt_27c_1v80 | Row limit | Run |
|---|---|---|---|
| hold_error_ps | 2.38 | at most 200 | settling |
| static_phase_error_ps | 2.14 | at most 80 | settling |
| early_pct | 0 | 30 to 70 (own row, pending) | settling |
| count_errors | 0 | 0 | ten-cycle |
| correction_sign | 1 | 1 | ten-cycle |
| ref_spur_dbc | -55.17 | at most -35 | ten-cycle |
| model estimate of the same sidebands (dBc) | -70.1 | | model |
| power_mw | 5.326 | at most 14 | ten-cycle |
| step error against the settling run (%) | 8.20 | | settling |
| step error against the ten-cycle run (%) | 5.93 | | ten-cycle |
| step_error_pct, the larger | 8.20 | at most 20 | both |
| model fit / both runs (min of one core) | 6.3 / 8.2 | | |

Every row but loop_early_balance is met. With C2 of 0.40 pF the same run had read -55.60 dBc, 2.10 ps and 7.53 % (out folder /tmp/model/loop_tt3), so the smaller C2 costs 0.4 dB of spur. The slow and fast corners were not run with the self-biased pump.

The first release's figures below come from `signoff sim signoff/berylpll.toml loop --corner CORNER --out /tmp/final/loop-CORNER` at each corner, with the extracted ring core, the schematic of every other block and C2 of 1.05 pF. The settling run's stand-in is fitted to the extracted core, and the ten-cycle run simulates it. The logic's SAR, run around the model fitted at each corner, picked the band and code of the table. The last column gives the schematic figures with estimated wire loads, from the clean-clone CI run of 6e7c7e1, at the corner named.

| Figure | tt_27c_1v80 | ss_125c_1v71 | ff_m40c_1v89 | Row limit | Run | Schematic, worst |
|---|---|---|---|---|---|---|
| band, trim code | 5, 7 | 6, 8 | 3, 7 | | logic around the model | |
| hold_error_ps | 10.14 | 51.62 | 10.74 | at most 200 | settling | 10.87 (ff) |
| static_phase_error_ps | 10.09 | 50.63 | 10.73 | at most 80 | settling | 10.86 (ff) |
| early_pct | 0 | 100 | 0 | 30 to 70 (own row, missed) | settling | 0 |
| count_errors | 0 | 0 | 0 | 0 | ten-cycle | 0 |
| correction_sign | 1 | 1 | 1 | 1 | ten-cycle | 1 |
| ref_spur_dbc | -54.21 | -62.85 | -45.64 | at most -35 | ten-cycle | -46.58 (ff) |
| power_mw | 5.167 | 4.508 | 6.129 | at most 14 (typical) | ten-cycle | 5.237 (tt) |
| step error against the settling run (%) | 4.85 | 6.21 | 5.04 | | settling | |
| step error against the ten-cycle run (%) | 7.36 | 15.80 | 6.02 | | ten-cycle | |
| step_error_pct, the larger | 7.36 | 15.80 | 6.02 | at most 20 | both | 10.60 (ss) |
| model fit (min of one core) | 5.6 | 5.5 | 6.5 | | | |
| both runs (min of one core) | 11.8 | 11.3 | 13.4 | | | |

Every row but loop_early_balance is met at every corner.

At ss_125c_1v71 fb settles about 50 ps ahead of the reference (49.1 ps at 2.4 us), where the model of the same start settles to within a few picoseconds of zero error (0.04 ps late at 2.4 us), and the arbiter reads early at every comparison. The difference has not been traced in full. fb reaches the pfd with an edge of about 114 ps at that corner, from the copy of div678's output stage, against about 36 ps for the reference. A development run of the pfd bench at ss_125c_1v71 with fb's ramp at 180 ps and the reference's at 60 ps (a copy of benches/pfd.sp with the arbiter's bisection widened) put the arbiter's flip at fb 27.5 ps ahead of the reference in mid-level crossings, against 0.1 ps with equal 60 ps ramps, so the difference in edge rate at the pfd inputs accounts for part of the offset. At tt_27c_1v80 and ff_m40c_1v89 the settling run is 9.9 and 10.8 ps ahead at 2.4 us, where the model is 8.5 and 3.1 ps late. On the schematic with estimated wire loads, where the lock point at the slow corner lay at vctrl 0.68 V with trim code 6, the static error there was 1.8 ps. The settled loop holds one static error, so the arbiter answers the same way at every comparison and the early share reads 0 or 100 % (the record of attempts for loop_early_balance gives the analysis).

## Whole transistor loop

`make loop-transistor` writes a configuration that includes signoff/berylpll.toml and adds the bench `loop_transistor` (`python3 -m berylpll.characterise loop --whole`) into build/loop-transistor/, and runs it with `signoff sim` at the three corners side by side into build/loop-transistor/runs/ (summary in build/loop-transistor/loop.txt), so that `signoff run` never takes it. It starts as the ten-cycle run does, from the model's band and code, the preset vctrl and a running ring, with the first reference edge 2 ns after the first fb edge of a pump-off pass, and runs the whole deck for 3.5 us.

Its last results come from `make loop-transistor LOOP_OUT=/tmp/lt` on the committed circuits (extracted ring core, every other block in transistors from its schematic), which exited with 0. The band and code are those that the logic's SAR picks around the model fitted at each corner. The last column gives the earlier run on the schematic with estimated wire loads.

| Figure | tt_27c_1v80 | ss_125c_1v71 | ff_m40c_1v89 | Schematic, tt / ss / ff |
|---|---|---|---|---|
| band, trim code | 5, 7 | 6, 8 | 3, 7 | 4, 7 / 6, 6 / 2, 7 |
| hold_error_ps over the last microsecond | 23.48 | 52.28 | 22.83 | 19.49 / 18.69 / 22.33 |
| static_phase_error_ps over the last microsecond | 20.24 | 51.32 | 20.82 | 17.31 / 16.47 / 19.74 |
| early_pct over the last microsecond | 0 | 100 | 100 | 0 / 0 / 90 |
| ref_spur_dbc over the last microsecond | -73.83 | -78.97 | -70.75 | -68.80 / -84.66 / -78.22 |
| power_mw over the last microsecond | 5.162 | 4.504 | 6.123 | 5.233 / 4.309 / 6.111 |
| model fit (min of one core) | 3.6 | 3.4 | 4.2 | 5.4 / 5.0 / 6.0 |
| 3.5 us loop (min of one core) | 27.7 | 25.2 | 34.4 | 37.1 / 35.2 / 41.9 |

No corner failed. The three corners ran side by side with up to two other simulations on the machine. fb settles ahead of the reference at the pfd inputs in every run: about 21 ps at tt_27c_1v80 and ff_m40c_1v89, where the settling run gives 10 and 11 ps, and 52 ps at ss_125c_1v71, as in the settling run. The slow corner's offset therefore belongs to the transistor loop and not to the settling run's stand-in (see Results). At tt_27c_1v80 the arbiter reads fb late at every comparison with fb 22 ps ahead at its input crossings, and at ff_m40c_1v89 early at every comparison with fb 21 ps ahead, so the arbiter's flip point and the pump's balance point differ by tens of picoseconds in the whole loop; this has not been traced.

![lock transient of the whole transistor loop at tt_27c_1v80](plots/lock_transient.png)

The plot is made by `python3 tools/plots.py --loop /tmp/lt/runs/spec/loop_transistor/tt_27c_1v80` from the tt_27c_1v80 run above (extracted ring core).
