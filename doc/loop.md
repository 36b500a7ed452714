# Closed loop

The closed loop is proved at 800 MHz (N = 16) at each corner by one command bench, `python3 -m berylpll.characterise loop` (bench `loop` of signoff/berylpll.toml, every leaf in `cell`). A settling run follows a 2 ns phase step for 3.5 us with the ring and dividers replaced by a behavioural stand-in fitted at that corner. The whole transistor deck then runs for a few reference cycles at a time from the settling run's final state: pump-off passes centre the ring on 800 MHz, an offset pass places fb 300 ps late and watches the correction, and a lock pass starts in lock and gives the spur and the power. The whole transistor loop of 3.5 us, which takes 25 to 35 minutes of one core a corner, is the make target `make loop-transistor`.

| Run | Figures | Rows |
|---|---|---|
| settling run | hold_error_ps, static_phase_error_ps, early_pct, step error against the model | lock_typical, lock_corners, static_phase_error, loop_early_balance, model_agreement |
| offset pass | count_errors, correction_sign, step error against the model | lock_count, lock_correction, model_agreement |
| lock pass | ref_spur_dbc, power_mw | ref_spur, power |

step_error_pct, which model_agreement judges, is the larger of the settling run's and the offset pass's comparison.

## Start point

Every run starts from the band and pump trim code that the logic would pick. The bench fits the phase-domain model at the corner for N = 16 alone (`berylpll.characterise.model.fit` with `ratios=(16,)` and `rows=False`, which measures only what the parameter file needs), writes its parameters to loop_params.json in the run folder and runs the logic's cold start around the model (`tb/run.py --case cold_start --ratio 16`). The bench fails if that case fails to lock or sets search_fail.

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

## Whole-deck passes

Every pass runs the whole deck of spice/berylpll.spice from one initial state. The ring core, restorers, div2 and outbuf start from every node of a held-vring run at the settling run's final vring (a snapshot of its last time point, found by reading the netlist of those cells), and div_rst holds the dividers until 8 ns. C1 and C2 start from their voltages at the end of the settling run, so the charge between them is kept. Every pass uses a largest time step of 25 ps (50 a ring cycle), and the reference of every pumped pass is placed against the first fb edge of the last pump-off pass. A pumped pass fails if its first fb edge lies more than 100 ps from that edge.

### Pump-off passes

With the pump off (cp_en low) and no reference, a pass of 34 ns gives the first fb edge and the ring frequency, from a straight line through the restored clock's rising edges after 2 ns. The behavioural ring of the settling run and the transistor ring differ by 0.2 to 0.8 MHz at the same vctrl, so the filter is not left where the settling run ended. Both capacitors are moved by the same step, (800 MHz - f)/Kvco, with the model's Kvco at the lock point for the first step and the slope between the last two passes after it, until the ring runs within 20 ppm of 800 MHz. At most three passes are run, and the bench fails if the third is still outside. Two passes were enough at every corner.

### Offset pass

The reference is placed 300 ps before the first fb edge, so fb starts 300 ps late, and the loop runs for ten reference cycles.

| Figure | Definition |
|---|---|
| count_errors | fb periods whose count of rising edges of the restored clock differs from 16 |
| correction_sign | 1 when, at the tenth reference edge, the phase error is smaller than at the first and earlier than the unpumped ring would put it (the pump-off pass's frequency carried on), and vctrl has risen; else 0 |

The model is run from the state at the first reference edge (vc1, vctrl, the measured error, the pump-off pass's frequency offset and the pump's net charge) and compared at each of the ten edges.

### Lock pass

The reference is placed so that fb starts where the settling run holds it (the mean t_fb - t_ref over its last microsecond), and the loop runs for eight reference cycles and 250 ps. Cycles 3 to 7, 100 ns, are read.

The net charge of each cycle is C1·Δvc1 + C2·Δvctrl between readings taken 125 ps before consecutive reference edges, when the pump is off and vctrl has come back to vc1. The read cycles are in lock when their mean net charge is at most 0.5 fC and a straight line through their phase errors moves at most 1 ps a cycle. The first limit is half the 1 fC a cycle for which the spur is designed. The second lies above the 0.4 ps a cycle of a ring 20 ppm off frequency and above what the transient's own phase noise puts into a line through five cycles, up to about 0.7 ps a cycle at ff_m40c_1v89 (see the note on the lock pass's balance). A loop that still pulls in fails the first, and one that has stopped pumping but still runs off frequency fails the second.

The whole deck can balance its pump at another phase error than the settling run. When the first lock pass is not in lock, a second pass starts at the first pass's balance error, its last phase error less its last net charge over the pump current (the model's DN current at the start vctrl). The bench fails if the last pass run is not in lock, and prints every cycle of every pass.

| Figure | Definition |
|---|---|
| ref_spur_dbc | larger sideband at 800 ± 50 MHz of clk_out over the read cycles of the last lock pass |
| power_mw | vdd times the mean supply current over the same cycles, clk_out into 0.5 pF |

Beside ref_spur_dbc the bench prints two readings of the same sideband. The first comes from clk_out's rising edges, each edge's offset from an even grid averaged at each of the 16 places of a reference period, with the rms of what the average leaves (the transient's edge noise) and the level that this noise alone would read. The second is the model's estimate from the net charge at the trim code and the v2i's measured response at 50 MHz (see the phase-domain model), which counts only the ripple that reaches the ring through vctrl.

## Results

Every figure below comes from `signoff sim signoff/berylpll.toml loop --corner CORNER`, one corner at a time with at most two simulations on the machine, on the extracted ring core with every other block from its schematic. tt_27c_1v80 and ff_m40c_1v89 ran on commit 1cfcf5b and ss_125c_1v71 on commit 37922f1, which differs only in a drift limit of 0.5 ps a cycle. The ss pass meets either limit (-0.05 ps a cycle). tt_27c_1v80 gave the same figures on both commits, and so did ss_125c_1v71 on commit 3e871b2, whose code is that of 1cfcf5b.

| Figure | tt_27c_1v80 | ss_125c_1v71 | ff_m40c_1v89 | Row limit | Run |
|---|---|---|---|---|---|
| band, trim code | 5, 7 | 6, 8 | 3, 7 | | logic around the model |
| hold_error_ps | 2.55 | 51.56 | 6.59 | at most 200 | settling |
| static_phase_error_ps | 2.18 | 50.77 | 6.59 | at most 80 | settling |
| early_pct | 0 | 100 | 0 | 30 to 70 (own row, missed) | settling |
| count_errors | 0 | 0 | 0 | 0 | offset pass |
| correction_sign | 1 | 1 | 1 | 1 | offset pass |
| step error against the settling run (%) | 8.10 | 9.55 | 8.41 | | settling |
| step error against the offset pass (%) | 8.96 | 15.49 | 5.15 | | offset pass |
| step_error_pct, the larger | 8.96 | 15.49 | 8.41 | at most 20 | both |
| lock passes run | 2 | 1 | 2 | | lock pass |
| ref_spur_dbc | -65.42 | -81.35 | -67.31 | at most -35 | lock pass |
| the same sideband from clk_out's edges (dBc) | -68.6 | -77.9 | -71.9 | | lock pass |
| edge noise of the transient (ps rms), and the level it alone reads (dBc) | 0.23, -77.8 | 0.05, -91.7 | 0.51, -70.9 | | lock pass |
| model estimate of the sideband through vctrl (dBc) | -73.9 | -87.8 | -81.6 | | model |
| power_mw | 5.322 | 4.659 | 6.324 | at most 14 (typical) | lock pass |

Every row but loop_early_balance is met at every corner.

These runs had the loop filter of before its re-centring on the capacitance of vctrl (a C2 unit of 0.25 pF, 13.0 kOhm and 36.4 pF). On the re-centred filter (commit 1193c0e: no C2 unit, 14.3 kOhm, 33.0 pF, and 0.23 pF beside the lpf from the pump, the v2i and the wires) tt_27c_1v80 was run again with the same command on commit 5445972: band 5 and trim code 7, hold_error_ps 9.08, static_phase_error_ps 5.93, early_pct 0, count_errors 0, correction_sign 1, step errors of 9.86 % against the settling run and 7.79 % against the offset pass, two lock passes (the first moving -1.74 ps a cycle, the second from -23.17 ps in lock), ref_spur_dbc -68.17 (-65.2 dBc from the edges, -69.4 dBc by the model's estimate) and power_mw 5.322. It took 3.7 min of one core for the model fit and 14.4 min for the runs, with up to seven simulations on the machine. The figures of every corner on the re-centred filter are those of the datasheet's run.

### Reading the lock pass

The last lock pass at each corner was read cycle by cycle from its waveforms (phase error at the pfd inputs, the net charge of each cycle and vctrl over the read cycles).

| Last lock pass | tt_27c_1v80 | ss_125c_1v71 | ff_m40c_1v89 |
|---|---|---|---|
| phase error at cycles 0 and 7 (ps) | -23.99, -27.04 | -52.96, -54.37 | -18.59, -19.55 |
| phase error over the read cycles (ps) | -26.47 to -27.04 | -54.17 to -54.39 | -19.55 to -23.38 |
| drift over the read cycles (ps a cycle) | -0.13 | -0.05 | +0.68 |
| net charge a read cycle (fC) | -0.10 to -0.12 | -0.11 to -0.13 | -0.32 to -0.01 |
| vctrl pp within each read cycle (mV) | 6.7 | 9.6 | 8.6 to 8.8 |
| 50 MHz fundamental of vctrl over the read cycles (mV) | 0.069 | 0.097 | 0.114 |

In every last pass the phase error stays within 5 ps of its start with no pull-in trend over the read cycles, and the net charge is a few tenths of a femtocoulomb at most, so vctrl moves by a few microvolts a cycle. At ff_m40c_1v89 the error wanders by up to 3 ps from one cycle to the next, which the charge cannot do (0.3 fC moves the ring by about 2 kHz), so the wander is the transient's own phase noise (see the note on the lock pass's balance). The vctrl pulse of each cycle is that of the pump's reset width at zero net charge, and its 50 MHz fundamental is a sixteenth to a thirtieth of the 1.5 to 3.6 mV that a loop still pulling in from 300 ps showed (2.33 mV in the broken copy below).

At tt_27c_1v80 and ff_m40c_1v89 the first lock pass was not in lock. At tt the first pass, placed at the settling run's -2.18 ps, had its error move from -4.73 to -24.88 ps with 0.93 fC falling to -0.04 fC a cycle (-1.76 ps a cycle over the read cycles), so the whole deck balances its pump about 22 ps further from the reference than the settling run's stand-in. The first release's 3.5 us whole transistor loop likewise held about 10 ps more than its settling run at this corner. The second pass started at the balance error, with fb placed 21.44 ps ahead of the reference. At ff the first pass, placed at -6.59 ps, moved to -23.76 ps (-1.77 ps a cycle), and the second started with fb 16.00 ps ahead. The first passes' spurs would have read -68.63 dBc at tt and -76.75 dBc at ff, so the spur of lock is not lower than that of these short pull-ins.

The ss figure of -81.35 dBc sits 10 dB above the edge noise's own level, and the tt figure 12 dB. At ff the edge reading (-71.9 dBc) lies within 1 dB of the level of the edge noise (-70.9 dBc), so the ff figure of -67.31 dBc is set by the transient's phase noise, and the spur of lock there is lower than five cycles can resolve. The two readings of the sideband agree within 5 dB at every corner. At tt the model's estimate of the sideband through vctrl is -73.9 dBc, and the ring's 3.47 GHz/V on the 2.7 uV of vring ripple at 50 MHz gives about -80 dBc, so most of the -65.4 dBc comes through another path than the filter, which has not been traced. clk_out's rising edges also alternate by about ±1.3 ps at tt, the load of div2 on every other edge, which falls at 400 MHz from the carrier and not on the reference sidebands.

Against the first release, whose whole 3.5 us transistor loop read -73.83 / -78.97 / -70.75 dBc in lock over its last microsecond (C2 of 1.05 pF against 0.25 pF now, and the spur read at 64 samples a carrier cycle before that reading was found to alias), the lock pass reads -65.42 / -81.35 / -67.31 dBc. The ten-cycle run that gave ref_spur before the lock pass, with fb placed 300 ps late, read -55.2 / -61.5 / -46.2 dBc in its last five cycles (the design review, fourth round).

### Static phase error

At ss_125c_1v71 fb settles about 50 ps ahead of the reference in the settling run, in the lock pass (54 ps) and in the first release's 3.5 us whole loop (52 ps), where the model of the same start settles within a few picoseconds of zero error, and the arbiter reads early at every comparison. The difference has not been traced in full. fb reaches the pfd with an edge of about 114 ps at that corner, from the copy of div678's output stage, against about 36 ps for the reference. A development run of the pfd bench at ss_125c_1v71 with fb's ramp at 180 ps and the reference's at 60 ps put the arbiter's flip at fb 27.5 ps ahead of the reference in mid-level crossings, against 0.1 ps with equal 60 ps ramps, so the difference in edge rate at the pfd inputs accounts for part of the offset. The last lock passes hold fb 27.0, 54.4 and 21.5 ps ahead of the reference at tt, ss and ff over their read cycles, against the settling run's 2.18, 50.77 and 6.59 ps, and static_phase_error reads the settling run. The settled loop holds one static error, so the arbiter answers the same way at every comparison and the early share reads 0 or 100 % (the record of attempts for loop_early_balance gives the analysis).

## Broken copy: a lock pass started in pull-in

ref_spur claims the spur of a loop in lock. A copy of the bench whose lock passes place the reference 300 ps before fb's first edge, as the ten-cycle run did, was run at tt_27c_1v80. Each copy differs from the bench in one line of berylpll/characterise/loop.py, where the lock pass's reference placement (`placed - settled_mean` at b003083, `placed - lock_offset` at 37922f1) becomes `placed - OFFSET`, and was run with `signoff sim signoff/berylpll.toml loop --corner tt_27c_1v80` from a copy of the tree outside the repository.

| Copy of | Result |
|---|---|
| commit b003083 (one lock pass, net charge check alone) | exit 1: "the lock pass moves +5.02 fC a cycle into the filter over its read cycles, more than 0.5 fC, so it is not in lock"; every loop row not measured |
| commit 37922f1 | exit 1: "over its read cycles the lock pass moves +5.06 fC a cycle into the filter, more than 0.5 fC and moves its phase error -32.86 ps a cycle, more than 0.5 ps, so it is not in lock", after a second pass from the same start; every loop row not measured |

In the copy of 37922f1 the error of the pass fell from +297.27 to +36.80 ps over its eight cycles, with 12.3 falling to 2.7 fC a cycle and a vctrl fundamental of 2.33 mV at 50 MHz. The bench's own lock_figures on that pass's waveform read -55.00 dBc (-56.3 dBc from the edges), against -65.42 dBc for the bench's lock pass at tt, so the figure moves by 10 dB to the pull-in value, and the bench refuses to print it. The copy of b003083 read -52.03 dBc on its pass, against -67.05 dBc for that commit's own lock pass. The drift limit of 1 ps a cycle (commit 1cfcf5b) changes neither result, since both copies fail on their charge alone.

## CPU

CPU time of one core, as the bench prints it, with up to two simulations on the machine.

| Part | tt_27c_1v80 | ss_125c_1v71 | ff_m40c_1v89 |
|---|---|---|---|
| model fit | 4.2 | 3.8 | 4.4 |
| ring fit and settling run | 7.9 | 6.3 | 8.2 |
| snapshot, pump-off and offset passes | 4.1 | 3.9 | 5.2 |
| lock passes | 4.3 (two) | 1.8 (one) | 5.0 (two) |
| whole bench | 20.5 | 15.7 | 22.9 |

tt_27c_1v80 and ff_m40c_1v89 come from commit 1cfcf5b and ss_125c_1v71 from 37922f1. The same tt run on 37922f1 took 4.0 + 14.7 minutes, so the load of the machine moves these figures by about a tenth.

| Commit | Bench | tt_27c_1v80 | ss_125c_1v71 | ff_m40c_1v89 |
|---|---|---|---|---|
| 8e2f5d9 | settling and ten-cycle runs, before the lock pass | 6.3 + 8.2 | not run | not run |
| b003083 | one lock pass, net charge check alone | 6.0 + 11.4 | 5.8 + 11.1 | 10.0 + 14.1 |
| 1cfcf5b (ss: 37922f1) | lock passes with the drift check, the model fit at N = 16 alone | 4.2 + 16.3 | 3.8 + 11.9 | 4.4 + 18.5 |

Each entry is the model fit plus the rest. The 8e2f5d9 figures are those of this page as it stood at commit 13c17d1, and the b003083 figures come from the same command on that commit. The lock pass and the second pump-off pass added about 3 minutes at tt, and a second lock pass adds 2.3 to 3 minutes where the first is not in lock. The model fit of 37922f1 measures only the ratio and the parts that the bench needs, which saves about 2 minutes at tt and ss. Every corner now takes more than the 15 minutes a corner budgeted for this bench.

The offset pass and the lock passes start from the same state and do not depend on each other, so the offset pass now runs in a second ngspice process beside the lock passes, and the pfd's deck of the model fit runs beside the decks that follow the band search. With `signoff sim signoff/berylpll.toml loop --corner tt_27c_1v80` on commit 088e3c5, against the same command on commit 5445972 and with up to seven simulations on the machine, every figure and printed line of the bench was the same, the CPU time stayed at 3.7 + 14.4 minutes, and the wall time fell from 18.1 to 15.7 minutes.

## Whole transistor loop

`make loop-transistor` writes a configuration that includes signoff/berylpll.toml and adds the bench `loop_transistor` (`python3 -m berylpll.characterise loop --whole`) into build/loop-transistor/, and runs it with `signoff sim` at the three corners side by side into build/loop-transistor/runs/ (summary in build/loop-transistor/loop.txt), so that `signoff run` never takes it. It starts from the model's band and code, the preset vctrl and a running ring, with the first reference edge 2 ns after the first fb edge of a pump-off pass, and runs the whole deck for 3.5 us.

The results below were recorded with commit b5e2cb9 from `make loop-transistor` on the first release's circuits (extracted ring core, every other block in transistors from its schematic, C2 of 1.05 pF), which exited with 0. The band and code are those that the logic's SAR picks around the model fitted at each corner. The last column gives the earlier run on the schematic with estimated wire loads. The spur was read at 64 samples a carrier cycle. This target has not been run on the self-biased loop.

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

The three corners ran side by side with up to two other simulations on the machine. fb settles ahead of the reference at the pfd inputs in every run: about 21 ps at tt_27c_1v80 and ff_m40c_1v89, where the settling run gave 10 and 11 ps, and 52 ps at ss_125c_1v71, as in the settling run. At tt_27c_1v80 the arbiter reads fb late at every comparison with fb 22 ps ahead at its input crossings, and at ff_m40c_1v89 early at every comparison with fb 21 ps ahead, so the arbiter's flip point and the pump's balance point differ by tens of picoseconds in the whole loop. This has not been traced.

![lock transient of the whole transistor loop at tt_27c_1v80](plots/lock_transient.png)

The plot is made by `python3 tools/plots.py --loop RUN` from the tt_27c_1v80 run above, where RUN is the run folder of loop_transistor at that corner (build/loop-transistor/runs/spec/loop_transistor/tt_27c_1v80 by default).
