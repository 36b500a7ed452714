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
       and v2i_supply (v2i bench). ripple_jitter waits under ``berylpll:spec:ripple_jitter`` and ``model``.
   * - R2
     - A kit flip-flop sampling fb on ref decides 30 to 200 ps off zero, so the trim parks the loop past 80 ps or
       saturates.
     - serious
     - A symmetric NAND2 arbiter on the PFD's own buffered nets, with its decision captured after both inputs rise.
     - Rows pfd_arbiter_offset at every corner (pfd bench) and pfd_arbiter_mismatch over 30 mismatch samples
       (pfd_arbiter bench), row static_phase_error (loop bench, trim code from the pump's mismatch until the
       logic exists).
   * - R3
     - The closed-loop run stopped on its own settling and measured the tail of the start step as static error.
     - serious
     - A fixed 3.5 µs run, with both figures taken over the last microsecond.
     - Loop bench, and the settle_stats tests in tests/test_measure.py on a synthetic settling waveform with a
       known offset.
   * - R4
     - A 920 MHz schematic target for band 7 leaves too little room for the layout's loss at the slow corner.
     - serious
     - Band 7 must reach 1100 MHz at the slow corner with estimated wire loads, Cu about 0.25·C0, band 0 below
       580 MHz at the fast corner.
     - Rows band_low, band_high and band_overlap at every corner and ring_band_high_schematic and
       ring_band_low_schematic (ring bench with the real bias and v2i, schematic). band_low and both schematic
       targets miss at a corner and wait in ``signoff/pending``. The extracted core waits under ``layout``.
   * - R5
     - 40 µA with 300 MHz/V put the bandwidth at 2.55 MHz, and 3.3 MHz at the fast corner.
     - serious
     - 32 µA and 320 MHz/V, with the PFD's half-period delay in the model.
     - Rows pump_up_current and pump_down_current (cp bench) and v2i_gm (v2i bench). bandwidth, phase_margin and
       model_agreement wait under ``model``.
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
     - Waits under ``logic``.
   * - R8
     - ACQUIRE had no exit but lock, so an unreachable band override hung it with no flag.
     - serious
     - A 128-cycle last search step, a 300-cycle ACQUIRE time-out, one try of the neighbouring band, then
       search_fail.
     - Waits under ``logic``.
   * - R9
     - A 2 ns reference step while locked gave four slips in 16 cycles and restarted the search.
     - serious
     - Slips with the count in range return to ACQUIRE with the loop closed.
     - Waits under ``logic``.
   * - R10
     - At α = 2.0 to 2.2 the modes 2 and 3 stage gain stays under 0.5 only for stage gains below 8 to 12.
     - serious
     - α between 2.45 and 2.62.
     - Row band_mode (ring bench: power-up, mode-2 pattern at several phases, charge kicks, every band and
       window end, every corner), rows ring_mode1_gain and ring_mode23_gain (alpha bench, from the stage gain
       that .op gives). The alpha sweep rows alpha_mode and alpha_ratio are listed misses in
       ``signoff/pending``.
   * - R11
     - The v2i and source line of the jitter budget was 4 ps, and 5.4 to 6.2 ps is closer.
     - minor
     - The budget line is 6 ps, 9.4 ps in all.
     - Waits under ``model`` (noise by source).
   * - R12
     - Clearing enable by a register write restarted the PLL.
     - minor
     - enable low goes to OFF, and only a change of ratio or band override restarts.
     - Waits under ``logic``.
   * - R13
     - Relock did not reset the dividers.
     - minor
     - Every entry to SEARCH resets them.
     - Waits under ``logic``.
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
     - Rows v2i_offset and v2i_offset_temperature at -40 and 125 °C (v2i bench). A row that keeps the band found
       at one temperature extreme and checks vctrl at the other waits under ``band_drift``.
   * - S3
     - The ripple row used a static supply gain, while the rejection of bias, v2i and mirror falls with
       frequency.
     - serious
     - The model takes a transistor supply-to-frequency gain from 100 kHz to 20 MHz at each corner.
     - Waits under ``model`` and ``berylpll:spec:ripple_jitter``.
   * - S4
     - The register port needs clk_ref, so a lost reference leaves STATUS reading locked.
     - serious
     - berylpll_ctrl gets locked and lol pins updated by the clk_fb watchdog.
     - Waits under ``logic``.
