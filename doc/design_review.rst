Design review
=============

The plan was reviewed before design by readers who had no part in it, working concrete cases through it at the
worst corner. The table keeps each finding with its failing case, its severity, the fix taken into the design, and
the row, test or run that covers it. Where the part that covers a finding is not built yet, the key under which it
waits in ``signoff/pending`` is named instead.

Findings on the plan
--------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The v2i offset came from the pump's k·vdd/Rb reference, so the ring current followed the supply. Pushing
       reached 0.7 to 0.9 %/% and 3 mV of ripple 130 to 190 ps peak to peak.
     - serious
     - The offset comes from a supply-independent reference in bias. k·vdd/Rb feeds the pump only.
     - Row supply_pushing (pushing bench with the real bias, v2i and ring), rows bias_pref_supply (bias bench)
       and v2i_supply (v2i bench), row ripple_jitter (model bench).
   * - R2
     - A kit flip-flop sampling fb on ref decides 30 to 200 ps off zero, so the trim parks the loop past 80 ps or
       saturates.
     - serious
     - A symmetric NAND2 arbiter on the PFD's own buffered nets, with its decision captured after both inputs rise.
     - Rows pfd_arbiter_offset at every corner (pfd bench) and pfd_arbiter_mismatch over 30 mismatch samples
       (pfd_arbiter bench), row static_phase_error (settling run of the loop bench, at the trim code that the
       logic's SAR picks around the model).
   * - R3
     - The closed-loop run stopped on its own settling and measured the tail of the start step as static error.
     - serious
     - A fixed 3.5 µs run, with both figures taken over the last microsecond.
     - The settling run of the loop bench (3.5 µs, figures over the last microsecond), and the settle_stats
       tests in tests/test_measure.py on a synthetic settling waveform with a known offset.
   * - R4
     - A 920 MHz schematic target for band 7 leaves too little room for the layout's loss at the slow corner.
     - serious
     - Band 7 must reach 1100 MHz at the slow corner with estimated wire loads, Cu about 0.25·C0, band 0 below
       580 MHz at the fast corner.
     - Rows band_low, band_high, band_overlap and band_mode at every corner on the extracted ring core (ring
       bench with the real bias, v2i and restorers), and core_mode of signoff/ring_core.toml on the extracted core
       alone. Until the core was drawn, the project's rows ring_band_high_schematic (1100 MHz at the slow corner)
       and ring_band_low_schematic (580 MHz at the fast corner) held the schematic with estimated wire loads to
       this target; they were retired with those estimates, when the extraction replaced them.
   * - R5
     - 40 µA with 300 MHz/V put the bandwidth at 2.55 MHz, and 3.3 MHz at the fast corner.
     - serious
     - 32 µA and 320 MHz/V, with the PFD's half-period delay in the model.
     - Rows pump_up_current and pump_down_current (cp bench) and v2i_gm (v2i bench), rows bandwidth and
       phase_margin (model bench, every ratio and lock point with vdd ±5%), row model_agreement (loop bench).
       The pump was later recentred to 38.5 µA and C2 reduced to 1.05 pF from the measured gain (R15).
   * - R6
     - A degenerated nfet_01v8 transconductor barely conducts below 0.6 V at -40 °C, halving Kvco near the
       bottom of the window.
     - serious
     - A transconductor that is linear over the whole window at every corner.
     - Row v2i_linearity at every corner (v2i bench).
   * - R7
     - With the watchdog on clk_ref, a lost reference left locked high while vctrl ran to 0 V.
     - serious
     - The watchdog runs on clk_fb, clears locked and cp_en at once and sets lol.
     - Case reference_stop of the logic bench (row logic_bench).
   * - R8
     - ACQUIRE had no exit but lock, so an unreachable band override hung it with no flag.
     - serious
     - A 128-cycle last search step, a 300-cycle ACQUIRE time-out, one try of the neighbouring band, then
       search_fail.
     - Cases override_unreachable, overlap_3pct and neighbour_band of the logic bench (row logic_bench).
   * - R9
     - A 2 ns reference step while locked gave four slips in 16 cycles and restarted the search.
     - serious
     - Slips with the count in range return to ACQUIRE with the loop closed.
     - Case reference_step of the logic bench (row logic_bench).
   * - R10
     - At α = 2.0 to 2.2 the modes 2 and 3 stage gain stays under 0.5 only for stage gains below 8 to 12.
     - serious
     - α between 2.45 and 2.62.
     - Row band_mode (ring bench: power-up, mode-2 pattern at several phases, charge kicks, every band and
       window end, every corner), rows ring_mode1_gain and ring_mode23_gain (alpha bench, from the stage gain
       that .op gives). The alpha sweep rows alpha_mode and alpha_ratio hold the bench to the large-signal
       model of ffring at every corner.
   * - R11
     - The v2i and source line of the jitter budget was 4 ps, and 5.4 to 6.2 ps is closer.
     - minor
     - The budget line is 6 ps, 9.4 ps in all.
     - Row jitter_rms (model bench, noise by source at every corner, an estimate from simulated sensitivities
       and device noise).
   * - R12
     - Clearing enable by a register write restarted the PLL.
     - minor
     - enable low goes to OFF, and only a change of ratio or band override restarts.
     - Cases enable_clear and ratio_change of the logic bench (row logic_bench).
   * - R13
     - Relock did not reset the dividers.
     - minor
     - Every entry to SEARCH resets them.
     - Case relock of the logic bench (row logic_bench).
   * - R14
     - Forced mode-2 and mode-3 starts are the same set of node voltages.
     - minor
     - The ring bench starts from several phases of the mode-2 pattern and from a train of charge kicks.
     - Row band_mode (ring bench).

Second review of the plan
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - A bare NAND arbiter holds both outputs high while ref and fb are low, so logic sampling it on the clk_ref
       edge being judged reads the idle state or races the decision, and the trim runs to an end code.
     - serious
     - The pfd captures the arbiter a fixed delay after both inputs have risen and holds early until the next
       comparison (early = 1 when fb rose first).
     - Row pfd_early_capture (pfd bench, early read at the next ref edge for fb 20 ps early and late).
   * - S2
     - A PTAT or constant-gm offset rises with temperature, so the lock point moves out of its band as the die
       warms.
     - serious
     - The offset is made from a temperature-flat voltage across res_high_po.
     - Rows v2i_offset and v2i_offset_temperature at -40 and 125 °C (v2i bench), row band_drift (drift bench,
       the band found at one temperature extreme and vctrl at the other, every ratio and corner).
   * - S3
     - The ripple row used a static supply gain, while the rejection of bias, v2i and mirror falls with
       frequency.
     - serious
     - The model takes a transistor supply-to-frequency gain from 100 kHz to 20 MHz at each corner.
     - Row ripple_jitter (model bench, every ripple frequency at every corner).
   * - S4
     - The register port needs clk_ref, so a lost reference leaves STATUS reading locked.
     - serious
     - berylpll_ctrl gets locked and lol pins updated by the clk_fb watchdog.
     - Case reference_stop of the logic bench, which reads the pins with clk_ref stopped (row logic_bench).

Review of the revised plan
--------------------------

The plan was revised after the first loop measured its oscillator gain, its reset width and the CPU time of its
closed-loop run, and then read again against those figures. The findings below came from the s-domain loop and
hand arithmetic, with no circuit simulated.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R15
     - The first cut's Kvco/f of 0.31/V gives Kvco/N = 15.5 MHz/V, and at 32 µA only 1.65 MHz of bandwidth, at
       the edge of the row.
     - serious
     - The model reads Kvco at every lock point that the band search can pick. The pump was recentred to
       38.5 µA, and C2 cut to 1.05 pF for phase margin. Kvco/f spreads by 1.43 to 1 over the lock points, so no
       pump-current code is needed.
     - Rows bandwidth and phase_margin (model bench, every ratio, band and corner with vdd ±5%).
   * - R16
     - With the v2i behavioural in the settling run, a v2i pole at 10 MHz takes the margin from 59.5° to 43°
       unseen.
     - serious
     - The settling run keeps pfd, cp, lpf, bias, v2i and its cascoded source in transistors, with a ring on
       vring fitted to I(vring), f(vring) and its capacitance. The model takes the v2i-to-frequency response from
       an .ac bench.
     - Rows lock_typical, lock_corners and static_phase_error (settling run of the loop bench), row
       model_agreement.
   * - R17
     - A model compared with a run that shares its oscillator reads near 0% against a 3 MHz v2i pole that moves
       the step response by 26%.
     - serious
     - The model is also compared with the ten-cycle whole-transistor run from the same state, and
       step_error_pct is the larger of the two comparisons.
     - Row model_agreement (loop bench).
   * - R18
     - A model without the pump's UP and DN mismatch lets its SAR stay near code zero, leaving 74 to 92 ps at the
       slow corner.
     - serious
     - The model takes the pump's net charge per comparison at zero phase error against vctrl and code from a
       pfd and cp transient, and the logic's SAR picks the code around the model. The captured early decisions
       of the settling run are counted at that code.
     - Rows static_phase_error and loop_early_balance (settling run). loop_early_balance is listed in
       ``signoff/pending``.
   * - R19
     - A ten-cycle run from an operating point lands its first fb edge anywhere within 16 ring periods, so the
       sign check shows nothing and the spur reads -29 to -33 dBc.
     - serious
     - A first pass of ring and dividers with the pump off places the reference of the second pass, which
       fails if its first fb edge lies more than 100 ps from where it was placed.
     - Rows lock_count, lock_correction, ref_spur and power (ten-cycle run of the loop bench).
   * - R20
     - With the watchdog at 8 fb cycles, DN ran for about 160 ns after the reference stopped and pulled vctrl
       147 mV.
     - minor
     - In LOCKED two fb edges with no reference edge between them stop the pump.
     - Case reference_stop of the logic bench (row logic_bench), which checks the model's vctrl step.
   * - R21
     - clk_fb was constrained at 20 ns, while a railed vctrl at the fast corner runs fb near 6 ns.
     - minor
     - clk_fb is constrained at the fastest fb of a railed vctrl at the fast corner.
     - The flow bench's SDC, which constrains clk_fb at 3.4 ns from band 7 at vctrl 1.89 V and ff_m40c_1v89
       (3.467 ns on the extracted ring core, where band 0 gives 6.74 ns), and its run for rows flow_setup and
       flow_hold (Control logic, section Flow).

Review of the first release: the control logic
-----------------------------------------------

The first release's controller was run on copies of its RTL with lines changed and with new cases. The findings
below are those on the logic, with the case of the logic bench (row logic_bench) or the reset test (row
logic_reset) that now covers each.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - The watchdog flagged a missing reference on any fb interval without a falling reference edge. After a
       reference advance of 10.5 to 19 ns or a delay of 12 to 19.5 ns, the loop pulls fb across a falling edge,
       one such interval occurs, and the loop searched again for about 6 µs at 716 MHz.
     - serious
     - The two-step watchdog: a set-only hold stops the pump and clears locked, and only a hold that sees no
       synchronised reference edge for four more fb cycles sets missing. The locked and lol pins come from
       flip-flops that see only the resolved hold and missing.
     - Case reference_step_sweep, 26 steps from -19 to +19 ns, which fails on the first release's watchdog
       (SEARCH and missing after each of its 12 steps of 11.69 ns or more either way).
   * - L2
     - With one SAR sample a bit, or a sequencer that always tries the band below, every case passed. The
       reference step was 2 ns only, and the lock cases read the static error while the trial code still acted.
     - serious
     - Cases that fail on what their names claim, each tried once on a copy of the RTL that breaks it.
     - Cases trim_majority (seeded reference jitter), neighbour_band and neighbour_band_up, overlap_3pct with
       bands that end at their top, reference_step_sweep, and lock_12, lock_14 and lock_16 with the static error
       read at least 50 cycles after the final code.
   * - L3
     - With the reset removed from two flip-flops the reset test still found no unknown output, it never checked
       reset values, and it exited 0 whatever it found.
     - medium
     - Every flip-flop and every output is checked for unknowns, on the RTL and on a gate-level netlist, the
       reset values are checked against the datasheet's tables, and any failure exits non-zero.
     - tb/reset.py (row logic_reset), tried on copies with the two resets removed and with a wrong reset value.
   * - L4
     - A balance between codes 0 and 1 reports trim_fail, because code 0 itself is never tried, and the code
       changes on the rising clk_ref edge that starts the UP pulse.
     - medium
     - Try code 0 before trim_fail, and launch the code on the falling edge of clk_ref.
     - Not built yet. The SAR still launches on the rising edge and has no case with a balance between codes 0
       and 1.
   * - L5
     - While locked, CTRL writes of 0x35 (a new override value with the override off) and 0x07 (ratio code 11
       for 10) each restarted the loop, with 7.8 µs of relock and 7.7 µs of trim.
     - medium
     - A write is compared by what it means.
     - Case dont_care_writes, which fails on the first release's register block.
   * - P3
     - A hold cleared by any change of the synchronised marker is cleared by the reference's last edge, still in
       the synchroniser, when the reference stops, so DN runs one more period (48.6 mV instead of 24.0 mV in the
       model).
     - serious
     - The hold captures the marker at its set and clears only on a synchronised value different from it.
     - Cases reference_stop and reference_stop_after_edge, and the fault logic_hold_stale_edge, under which both
       fail.

Review of the first release: the loop gain and the v2i
------------------------------------------------------

The first release met every row, but its bandwidth followed where vctrl settled and its v2i gave most of the jitter.
The findings below were fixed in the pump's reference, the v2i, the filter and the model. Figures are from the
model bench (model estimates from simulated sensitivities and device noise) and the block benches on the
schematic with the extracted ring core, `signoff sim signoff/berylpll.toml BENCH` at each corner.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - A2
     - With a fixed pump of 38.5 µA·vdd/1.8 V the bandwidth followed Kvco/f at the lock point, the supply and
       Icp·R over the corners: 1.69 to 2.89 MHz and 55.8 to 62.0° over 46 lock points.
     - serious
     - The pump's reference is ipump, one cell in 24 of the v2i's array, so Icp·Kvco/N = γ·Gm·fref/k. The
       model reads γ (0.76 to 0.80), Gm and k (23.8 to 24.1) at every lock point. The filter was re-set to
       13.0 kΩ, 36.4 pF and 0.25 pF for 2 MHz. bias lost its pump reference, and the pump holds its gain within
       0.97 to 1.03 over ipump of 25 to 60 µA.
     - Rows bandwidth_spread (1.06 to 1.13), phase_margin_design (at least 62.5°) and phase_margin_trim_ends
       (at least 60.2°) on the model bench, v2i_pump_ratio and v2i_pump_tracking on the v2i bench, pump_gain,
       pump_mismatch_range and pump_trim_step_range on the cp bench. The copy with the pump fed from a fixed
       40 µA reads a spread of 1.49.
   * - P4
     - At trim codes 0 and 15, UP at 0.76 and 1.21 of nominal spreads the bandwidth 1.28 by itself.
     - serious
     - The spread is judged at the codes that cancel the pump's untrimmed mismatch at ±3σ (codes 7 and 9, σ from
       30 dc samples in the model bench), and the margin at codes 0 and 15 is held to 55°.
     - Rows bandwidth_spread and phase_margin_trim_ends.
   * - A3
     - The v2i's sources ran at gm/Id of 13 to 17 /V, the reference was copied four times, and the offset filter
       had 7.4 pF: 5.69, 7.00 and 4.69 ps of jitter from the v2i at tt, ss and ff.
     - medium
     - res_high_po degeneration under every cell and bias source (effective gm/Id of 7 to 9 /V, the headroom
       rows set the limit), a reference cell half the array, 25 pF of MIM on pf and a resized amplifier.
     - Row v2i_jitter (at most 3 ps): 2.55, 2.99 and 2.11 ps. The earlier v2i of the same branch read 4.0 to
       5.5 ps.
   * - A5
     - The v2i's amplifier had 44 to 56° of margin, and its response peaked 1.43 at 50 MHz at ff, while the
       model fitted only real poles below 10 MHz.
     - medium
     - Folding sources of 20/2 over degeneration move the second pole up, wire loads on the high-impedance
       nodes are estimated, and the loop takes the measured response, peaking included, into the margin and
       the spur estimate.
     - Row v2i_loop_margin (63.4 to 72.7° by voltage injection), which fails at 45 to 55° on the copy with the
       old folding sources, and a unit test with a peaking response.
   * - S1
     - The 25 pF on pf made the ring current settle 1.8 to 2.9 µs after en, longer than START's 1 µs, so the
       search picked a band too high and the cold start took 24.7 µs at ss against 20.
     - serious
     - START lasts 200 reference cycles (4 µs).
     - Row lock_time, and overlap_3pct, which bounds START to its count.
   * - S2
     - With the pump following vctrl, a target just below a band's end left the pull-in at the rail with up to
       17 ns of phase error, and the time-out came before the 0.3 % of frequency in hand took it out.
     - medium
     - ACQUIRE restarts the dividers once after two windows of exactly 32 fb edges that still slip.
     - overlap_3pct, which fails without it (six searches).

Review of the self-biased loop
------------------------------

The self-biased loop was read on short decks of its netlists and on controller cases that its benches had not
been tuned on. The findings below were fixed in the v2i, the model, the loop bench and the sequencer. Figures
are from the clean-clone CI run of commit ceeeca4 (the datasheet's run), on the schematic with the ring fitted
to the extracted core; model figures are the model's. Broken copies are those of the block pages.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - A6
     - The filter bypass of pf opened while pf was about 12 mV from pref, and the rest decayed with a time
       constant of about 90 µs: the ring current was +2.6 / +2.7 / +3.7 % off at the end of START at tt / ss /
       ff. With en low, pf rose only to vdd less an nfet threshold, and the ring still drew 29 % of its current
       0.2 µs after en fell.
     - serious
     - A pulse on M41 after en pulls pref and pf below their level so that the offset diode lifts them from
       below, an rc timer (C3, R17 to R20) releases the bypass 1.9 to 3.4 µs after en, and M9 ties pf to pref,
       which M3 lifts to vdd, while en is low. The model's start deck reads the settled current from an
       operating point of the same circuit.
     - Rows v2i_start_error (+0.039 / +0.018 / +0.036 %) and v2i_off_current (0.014 / 0.033 / 0.018 %) on the
       v2i bench. Copies with the old timer, without M41 and with the old en-low network read 65.7 %, 2.06 %
       and 5.57 %.
   * - A7
     - The filter was fitted on the lpf alone, while the pump, the v2i's input and the wire add 0.23 to 0.34 pF
       on vctrl beside the 0.27 pF of C2. phase_margin_design at ff_m40c_1v89 fell to 61.01° with it.
     - serious
     - The model fits the filter on vctrl with the pump, bias, v2i and wire attached and idle, at each lock
       point. The lpf lost its C2 unit, since that capacitance now serves as C2, and R (14.3 kΩ) and C1 (20
       units) were set again for the zero and the bandwidth.
     - Rows phase_margin_design (at least 63.57 / 62.53 / 62.31°), phase_margin, bandwidth and
       bandwidth_spread (1.12 / 1.15 / 1.06) on the model bench. The lpf fault still fails bandwidth (1.18 to
       1.20 MHz at tt in a copy at commit 9d80b30; 1.04 to 1.36 MHz over the three corners in the fault run
       of commit ceeeca4's CI).
   * - A8
     - The pump's noise run kept the pump and bias instances and dropped the v2i's devices that ipump carries.
       res_high_po has no flicker model, and v2i_jitter stood at 2.991 ps against 3 ps.
     - medium
     - Every device of every noise run falls in a named group, and a device in none fails the run. The model
       page says beside v2i_jitter that resistor flicker is not modelled.
     - test_a_stray_device_fails_the_sums (tests/test_characterise_noise_runs.py), rows v2i_jitter (2.44 /
       2.86 / 2.02 ps, estimates) and jitter_rms (3.93 / 4.90 / 3.22 ps, estimates).
   * - A9
     - The zero-volt source Vloop sat between xs and the amplifier's input in the v2i's sheet.
     - medium
     - The sheet has no source. The v2i bench writes its own copy of the netlist with vloop in that place and
       refuses a netlist in which M50's gate is not xs.
     - Row v2i_loop_margin on the v2i bench.
   * - A10
     - The v2i bench held vring and ipump with ideal sources, and the cp bench took ipump from an ideal 40 µA
       source and up and dn from ideal pulses.
     - medium
     - The v2i drives the ring fitted to the extracted core and the pump's diode. The cp is fed by the v2i's
       ipump and the pfd. Held sources remain only for the rows defined at a held ipump or switch state, with
       the reason beside them.
     - Benches v2i and cp (commit 1934537) and every row they give.
   * - A11
     - The ten-cycle run that gave ref_spur and power_mw placed fb 300 ps late and was still pulling in over
       its last five cycles (-55.2 / -61.5 / -46.2 dBc).
     - medium
     - A lock pass starts in lock, with a second pass at the deck's own balance error when the first does not
       hold, and is read only when its net charge (at most 0.5 fC a cycle) and its phase drift (at most 1 ps
       a cycle) hold. The offset pass keeps lock_count and lock_correction.
     - Rows ref_spur and power from the lock pass, lock_count and lock_correction from the offset pass (loop
       page). A copy whose lock pass starts 300 ps late is refused as not in lock.
   * - L7
     - The window count was not cleared on entry to a state, so after a band drop or a ratio write the dividers
       were restarted 32 cycles into ACQUIRE on LOCKED's old count (ACQUIRE at 24.42 µs, div_rst at 25.06 µs in
       the relock case).
     - medium
     - The count is cleared on entry to START, SEARCH and ACQUIRE and at an ACQUIRE time-out.
     - Case relock_fresh_count of the logic bench (row logic_bench), which fails on the earlier sequencer.
