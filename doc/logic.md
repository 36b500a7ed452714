# Control logic

berylpll_ctrl starts the analog blocks in order, finds the band by counting fb against the reference, closes the loop, detects lock, trims the pump's UP current for zero static phase error, and watches for loss of lock and for a missing reference. It runs on clk_ref, with a small clk_fb domain for the fb edge counter and the reference watchdog. The RTL is in rtl/, one module a file, written for the kit's stock OpenROAD flow on sky130hd with an asynchronous active-low reset, no initial blocks and no latches. A generic Yosys synthesis with no kit cells (`read_verilog -sv rtl/*.sv; synth -top berylpll_ctrl -flatten; stat`, on the RTL of the sequencer's realignment fix) gives 211 flip-flops and 884 other cells.

| Module | Function |
|---|---|
| berylpll_ctrl | top level, reset synchronisers, the locked flop and the pump's gate |
| berylpll_sequencer | states, band search, acquisition, lock and loss-of-lock detection |
| berylpll_trim_sar | 4-step SAR of the pump trim |
| berylpll_fb_count | Gray-coded fb edge counter and its crossing to clk_ref |
| berylpll_watchdog | hold and missing-reference detection in the clk_fb domain |
| berylpll_regs | register block |
| berylpll_sync | two-flop synchroniser |
| berylpll_reset_sync | reset synchroniser, asserted at once and released on the second clock edge |

## Ports

| Port | Direction | Function |
|---|---|---|
| clk_ref | in | 50 MHz reference, the main clock |
| rst_n | in | asynchronous reset, active low |
| address[1:0], write_data[7:0], write_enable | in | register port, sampled on the rising edge of clk_ref |
| read_data[7:0] | out | the register that address selects, combinational |
| clk_fb | in | fb from the dividers |
| early | in | the pfd's bang-bang decision, 1 when fb came first |
| slip | in | the pfd's flag, 1 after a comparison beyond the slip threshold |
| en | out | bias, v2i, ring and pfd on |
| cp_en | out | pump on |
| force_vmid | out | the analog top's force input, holds vctrl at vmid (force is a Verilog keyword) |
| div_rst | out | dividers held in reset |
| band[2:0] | out | ring band |
| trim[3:0] | out | pump UP trim code |
| ratio[1:0] | out | divider ratio: 00 for 12, 01 for 14, 10 and 11 for 16 |
| locked | out | dedicated pin from a flip-flop, high in LOCKED, cleared by the watchdog with clk_ref stopped |
| lol | out | dedicated pin, the sticky loss-of-lock flip-flop, which a missing reference sets with clk_ref stopped |

The register port can be used from the third rising edge of clk_ref after rst_n rises, when the reset synchroniser has released it.

## States

| State | Code | Outputs high | Leaves when |
|---|---|---|---|
| OFF | 0 | div_rst | enable is set (to START) |
| START | 1 | en, force_vmid, div_rst | 200 cycles have passed (to SEARCH) |
| SEARCH | 2 | en, force_vmid, and div_rst for its first 3 cycles | the band is chosen (to ACQUIRE) |
| ACQUIRE | 3 | en, cp_en, and div_rst for one cycle at a realignment | lock is found (to LOCKED), or a time-out leaves no band to try (to SEARCH) |
| LOCKED | 4 | en, cp_en, locked | lock is lost or the watchdog holds the pump (to ACQUIRE or SEARCH) |

From any state, enable low goes to OFF. A write to CTRL that changes the division or the band override while enable stays set goes to START. A write is compared by what it means: ratio codes 10 and 11 both divide by 16, and the override value counts only while the override is enabled, so rewriting the same setup in another form keeps the loop locked. Every entry to SEARCH holds the dividers in reset. The outputs are registered with the state, and the locked pin follows one cycle later from its own flip-flop, which the watchdog can clear. force_vmid is already high in START, so vctrl has settled at vmid before the first count (the lpf bench settles within 0.54 µs at typical). START lasts 4 µs because the v2i's offset filter, 25 pF of MIM on pf, takes 1.8 to 2.9 µs after en to bring the ring current within 1 % (model bench, the v2i's start-up run at the three corners), and a search that starts earlier counts a ring that is still speeding up. The ratio output follows CTRL only in OFF and START, while the dividers are held.

### Band search

With vctrl held at vmid and the pump off, the search decides one band bit a step, from bit 2 down. Each step switches to the trial band, waits 16 cycles and counts fb edges over 32, 32 and 128 reference cycles. A count below the length of its window means that the trial band is slow at vmid, and its bit is kept. The last slow band and the last fast band counted lie on either side of the target, and the nearer of the two, in counts scaled to 128 cycles, is taken. Band 0 is never counted, and it is taken when every step counts fast. With the band override set, the search keeps the override band through the reset and settling cycles and moves on. SEARCH lasts 243 cycles (4.86 µs), or 19 cycles with the override.

fb edges are counted by a 4-bit Gray counter in the clk_fb domain. Its value crosses to clk_ref through a two-flop synchroniser, is turned back into binary and is differenced each cycle, which stays exact up to 15 fb edges a reference cycle. Window counts saturate at 1023.

### Acquisition and lock

In ACQUIRE the loop is closed from vmid. Lock is declared at the end of a 32-cycle window that holds 31 to 33 fb edges and no slip. The windows are back to back, so lock is found 32 to 64 cycles after the loop has settled.

When two windows in a row hold exactly 32 fb edges and the second still saw a slip, the frequency is right but the phase error left by the pull-in is not. The sequencer then holds div_rst and drops cp_en for one cycle, which restarts fb about one ring cycle after the reference edge, and it does this once in each band that ACQUIRE tries after a search. A relock from LOCKED keeps its phase. Only windows of the band and ratio being tried count towards a realignment. The monitor's last window count is cleared on entry to START, SEARCH and ACQUIRE and at an ACQUIRE time-out, so a count of 32 left from LOCKED at another band or ratio cannot realign the dividers at the end of the first window, and the earliest realignment comes 64 cycles into ACQUIRE. LOCKED starts with its lock window as the last count. The realignment matters where the target lies just below a band's end. The pull-in overshoots into the flat end and winds vctrl up to the rail with up to 17 ns of phase error, and 0.3 % of frequency in hand takes that out in about 280 cycles, too close to the time-out.

After 300 cycles without lock, the fb edges of the whole time-out are compared with 300. Fewer means that the band is too slow, and the next band up is tried once, while more means the next band down. A count of exactly 300, a band at the end of the range, or a second time-out sets search_fail and starts SEARCH again. With the band override set, each time-out sets search_fail and ACQUIRE goes on in the override band.

### Pump trim

In LOCKED the SAR trims the UP current, starting from code 8. For each bit from 3 down it sets the bit, waits 32 cycles and counts the synchronised early over the next 64. More than 32 early samples mean that fb settles ahead of the arbiter's flip point, so the UP charge is too large and the bit is cleared. After the fourth step the code is frozen until the next START. When all four decisions had the same sign, the trim has saturated at code 0 or 15, trim_fail is set and that end code is kept. The SAR takes 384 cycles (7.68 µs), and it starts again from code 8 if lock is lost before it has finished. The trim override in TRIM replaces the code and holds the SAR off.

### Loss of lock

LOCKED keeps counting in 32-cycle windows. A window off by more than one count clears locked, sets lol and returns to SEARCH. Four slips within 16 cycles of the first one also clear locked and set lol. If the last complete window was within one count, the loop goes back to ACQUIRE with the loop closed, and otherwise to SEARCH. The watchdog's hold also returns LOCKED to ACQUIRE. Because the last complete window was usually counted before the disturbance, ACQUIRE goes on to SEARCH at once when its first full window after a loss of lock is still off by more than one count.

### Missing reference

The watchdog runs on clk_fb, so it acts while clk_ref is stopped. A 2-bit Gray marker advances on every falling edge of clk_ref, which in lock lies half a reference period from every fb edge, and it passes a two-flop synchroniser into the fb domain. The watchdog acts in two steps.

In LOCKED, the marker is compared unsynchronised at each fb edge with the synchroniser's first flop. Two fb edges with no reference edge between them set the hold flag, and the hold clears cp_en on that edge, so C1 holds the frequency after one fb cycle of DN current. The hold is set-only. On the set it captures the first flop's value, and it clears only when the synchronised marker shows a value different from that one, so an edge that was still in the synchroniser when the hold set cannot clear it. One fb edge after the set, its resolved copy (hold_seen) clears the locked flip-flop asynchronously. The hold also passes a two-flop synchroniser to clk_ref, where the sequencer leaves LOCKED for ACQUIRE and sets the sticky lol. hold_seen stays set until the sequencer's locked has fallen in the fb domain, so the locked flop's clear is released while its D input is low.

A hold that sees no new reference edge for four more fb cycles sets missing: two cycles for the synchroniser, one for the phase of the edge, and one for resolution. A synchronised marker that stays unchanged for eight fb cycles sets it in any state. missing keeps cp_en and locked low and sets the lol flip-flop asynchronously. When clk_ref is back, missing crosses to clk_ref, sets the sticky lol and starts SEARCH, and a four-phase handshake clears it in the clk_fb domain. A write that clears lol during the handshake is dropped, so the lol flop's set is released while its D input is high.

| Event, counted in fb edges after the first one without a reference edge | Edge |
|---|---|
| hold set, cp_en low | 2 |
| locked low | 3 |
| missing set, lol high, if no reference edge has come | 6 |

A reference phase step of less than one period leaves at most one fb interval without a falling reference edge. The next edge then falls in the following fb interval and reaches the synchronised marker two fb edges after the hold set, so the step costs a hold of about three fb cycles and a relock through ACQUIRE, and never a search. The reference_step_sweep case holds this for steps from -19 to +19 ns.

The hold's compare is a deliberate crossing, timed by the crossing bound of the constraints. It can go metastable only when a falling reference edge meets an fb edge while locked, for instance after a reference step near half a period. Both outcomes are safe. A hold that resolves low waits for the next interval without an edge, and a hold that resolves high is cleared by the synchronised marker. cp_en is the one pin that sees the hold itself, and a late hold moves only the end of one DN pulse. locked, lol and the sequencer see only hold_seen, missing and the synchronised hold.

## Registers

CTRL, TRIM, STATUS and CODES at addresses 0 to 3 are given field by field in the datasheet's Registers section (doc/datasheet.md).

## Loop model

berylpll/cycle.py is the loop that the testbench closes around the RTL. CycleModel moves from edge to edge, so that the bench can stop or move the reference and apply cp_en the moment the watchdog drops it. The ring frequency comes from the band curves of the parameter file, interpolated linearly in vctrl and held at the table ends, and the fb phase is integrated over steps of at most 0.5 ns. The pfd is the tri-state kind: UP runs with the trimmed current from the reference edge to the fb edge, DN with the pump current from the fb edge to the reference edge, and each completed comparison adds the net charge of the table at that vctrl and code over the reset width. Every current passes through Filter.step of the loop model, and vctrl is clipped to the rails. early is 1 when the error is below the arbiter offset, and slip when its magnitude exceeds the slip threshold. force holds both capacitors at vmid, div_rst stops fb and the first fb edge comes one ring period after its release, and the ring starts start_time after en. cp_en low stops the pump while the pfd keeps its state, so with clk_ref stopped the DN that the first lone fb edge starts runs until cp_en falls. tests/test_cycle.py holds it to known answers.

The testbench reads tests/cases/model_typical.json unless told otherwise. It is the parameter file that the model bench (`python3 -m berylpll.characterise model`, run by `signoff sim signoff/berylpll.toml model --corner tt_27c_1v80` through `make model-typical` on commit 9d80b30) fitted at tt_27c_1v80 with the extracted ring core and the schematic of every other block (filter of 14.3 kOhm and 33.0 pF with 0.25 pF on vctrl from the pump, v2i and wires, v2i with its pump copy at k = 24 and its new start circuit), written by tools/model_typical.py, which changes only its source key; a circuit change calls for `make model-typical` again. Its bands are the v2i and ring run together at 0.2, 0.45, 0.85, 1.25 and 1.6 V (band 5 from 612.3 to 984.8 MHz, with 800 MHz at vctrl 0.880 V), the pump gives 40.6 µA at vmid with a 3.0 % trim step, UP and DN follow the ring current in vctrl (pump_curve, 28.2 to 54.0 µA of DN from 0.2 to 1.6 V), the reset width is 256 ps, the slip threshold 990 ps, the arbiter offset -0.47 ps and the ring current's start time 1.66 µs. The net charge per comparison runs from -5.0 fC at code 0 to 5.3 fC at code 15 at 0.85 V, from the pfd and cp transient of the model bench. The first cut of the file was typed in from hand figures of the first loop (32 µA, straight-line bands), and it stays as tests/cases/model_first_cut.json for the known answers of tests/test_cycle.py.

## Testbench

tb/ctrl_bench.py is a cocotb 2.1 testbench that runs berylpll_ctrl in Icarus around CycleModel. The reference is a 50 MHz clock with 50 % duty, fb has 2 ns high pulses at the model's edges, and early and slip follow each completed comparison. Every case resets the RTL and starts the model at vctrl = 0 with the ring off. A case can move each rising reference edge off its 20 ns grid by seeded white Gaussian jitter, which is off unless the case turns it on.

`python3 tb/run.py [--params FILE] [--case NAME ...] [--ratio 12|14|16] [--out DIR]` runs it, prints one line a case and then `failures = N` and `cases = N`. A case that fails stays in the count and its failed checks are listed. `--case cold_start` also prints lock_time_us, band, trim_code, trim_fail and search_fail, and exits with 1 if the loop does not lock. The logic bench in signoff/berylpll.toml runs the reset test and then every case.

| Case | Stimulus | Checked |
|---|---|---|
| lock_12, lock_14, lock_16 | enable at each ratio | lock within 40 µs, the band nearest the target at vmid, ring within 0.1 % of N·50 MHz, trim code within one of the highest code that leaves fb settling after the arbiter's flip point, SAR done within 400 cycles of lock and its code kept, static phase error under 20 ps over 64 comparisons that start at least 50 cycles after the final code, no flag |
| trim_majority | rising reference edges moved by white Gaussian jitter of 40 ps rms, seeds 1 to 12, one seed for each of 12 trims, each trim from its own START | every final code within one of the highest code that leaves fb settling after the arbiter's flip point, no trim_fail, all 12 trims done, phase error at the pfd between 0.8 and 1.5 times the jitter |
| trim_fail | 8 fC more UP charge at every code than the typical file | trim_fail set, end code 0 kept, lock held |
| reference_stop | clk_ref stopped low for 2 µs after LOCKED and the trim | cp_en low by the second fb edge without a reference edge, locked by the third and lol by the sixth, cp_en never high again while clk_ref is stopped, vctrl moved by no more than one fb period of DN into C1 + C2 (plus 5 %), SEARCH and relock when clk_ref is back, sticky lol cleared by writing 1 |
| reference_stop_after_edge | as reference_stop, with the last high phase stretched so that its falling edge comes 0.3 ns before the next fb edge and is still in the synchroniser when the hold sets | as reference_stop, and the falling edge within 1 ns of the fb edge |
| override_unreachable | band override 0 at N = 16 | search_fail set, ACQUIRE kept in band 0, no SEARCH and no lock |
| overlap_3pct | bands proportional to vctrl + 1.65 V, tabulated from 0.2 to 1.45 V and flat beyond, each starting 3 % below the end of the band beneath, band 3 ending 0.3 % below and then 0.3 % above 800 MHz | band 3 spanning the target only in the second placement, lock within 60 µs in a band that spans the target, ring within 0.1 % of 800 MHz, never search_fail, one SEARCH, no state longer than its time-out |
| neighbour_band | as ACQUIRE starts, every band moves up until the chosen band's lowest tabulated frequency lies 5 % above the target; the case checks that the band below still spans it | the chosen band and then the one below tried in ACQUIRE, lock without SEARCH and without search_fail |
| neighbour_band_up | as ACQUIRE starts, every band moves down until the chosen band's highest tabulated frequency lies 5 % below the target; the case checks that the band above still spans it | the chosen band and then the one above tried in ACQUIRE, lock on target without SEARCH and without search_fail |
| reference_step | reference delayed by 2 ns while locked | ACQUIRE and relock, no SEARCH, lol set, band kept |
| reference_step_sweep | after lock and trim, 26 reference steps from -19 to +19 ns in steps of 1.46 ns, each applied at a rising edge by shortening or stretching that cycle, each after 150 cycles in LOCKED | missing never set, no SEARCH and no divider reset, band and trim code kept, a fall of locked always followed by ACQUIRE, back in LOCKED for 64 cycles within 1000 cycles of each step |
| dont_care_writes | CTRL written with 0x35 (a new override value with the override off) and then 0x07 (ratio code 11) while locked at 16 | locked high and LOCKED kept for 64 cycles after each write, no divider reset, trim code and ratio pins kept, CTRL reads back the written word, no sticky lol |
| enable_clear | CTRL written with enable low while locked | OFF within three cycles with the outputs off, and it stays OFF |
| relock | the bands move down by 30 % while locked | SEARCH within two count windows of the loss of lock, dividers held with no fb edge, first fb edge one ring period after the release, relock in a faster band, no search_fail |
| ratio_change | ratio 12 written while locked at 16 | START, the ratio output changing only under div_rst, relock at 600 MHz |
| relock_fresh_count | after three count windows in LOCKED at 16, the bands drop by 30 %; then, after a new reset and lock at 16 and three windows, ratio 14 is written | SEARCH and relock after each change, no div_rst in the first 48 cycles of the ACQUIRE that follows the search, ring within 0.1 % of the target 64 cycles after the relock |
| cold_start | enable at the ratio of --ratio (16 by default) | lock, then the figures after the trim |

The 40 ps of trim_majority is chosen from the trim step. One code moves the static error by about 17.6 ps, so the codes two away from the balance sit 26 to 28 ps from the arbiter's flip. A single sample there goes the wrong way about one time in four, while the majority of 64 needs 33 early samples where about 16 are expected. The 3 % overlap bands follow vctrl up to 1.45 V, where the v2i still has its gain, and stay flat beyond. The note "logic: pull-in winds up where a band stops at its window end" gives the reason.

Each case was run once on a copy of the RTL that breaks what its name claims, and failed there:

| Copy | Cases that failed |
|---|---|
| the first release's watchdog and register block | reference_step_sweep (SEARCH and missing after each of the 12 steps of 11.69 ns or more either way), dont_care_writes |
| the hold cleared by any change of the synchronised marker (fault logic_hold_stale_edge) | reference_stop and reference_stop_after_edge, with vctrl 42.9 mV lower against a bound of 26.8 mV (on commit fe03811) |
| one early sample a bit in the SAR | trim_majority (codes 9 in three of the 12 trims) |
| the neighbour always tried below | overlap_3pct (search_fail at both placements), neighbour_band_up |
| the sequencer without the realignment in ACQUIRE, on the parameter file of the self-biased loop | overlap_3pct (target below band 3's end: search_fail and six searches, vctrl at the rail at each time-out) |
| a SAR settling 40 cycles a bit instead of 32 | lock_12, lock_14, lock_16 (SAR not done within 400 cycles), trim_majority, trim_fail |
| the bench's wait after the final code cut to 2 cycles (bench copy) | lock_12, lock_14, lock_16 (static error read 2 cycles after the final code) |
| the sequencer of commit 488ecbd, whose last window count outlives START and SEARCH | relock_fresh_count (div_rst 32 cycles into ACQUIRE after the band drop and after the ratio write) |

The last copy was run as `python3 tb/run.py --case relock_fresh_count relock ratio_change` on commit fe03811 with rtl/berylpll_sequencer.sv taken from commit 488ecbd. relock and ratio_change passed there, because neither looks at div_rst in ACQUIRE.

### Reset test

`python3 tb/reset.py [--out DIR]` is the reset test. On every run, Yosys lists the flip-flops of the flattened RTL and synthesises a generic gate-level netlist, in which clock enables are turned back into multiplexers, and a probe of every flip-flop bit is written for both views into the run folder. New flip-flops are therefore covered without a change to the test. Icarus runs the RTL and the gate-level netlist on the same stimulus (tb/reset_test.sv). rst_n falls from unknown before any clock edge and is released with fb stopped, and the PLL then searches, locks and trims, loses its reference, and is reset once with both clocks running and once with both stopped. At every reference cycle the test reads every output bit at each register address and every flip-flop in both views. After each reset it compares every register field and output pin with the Reset columns of the datasheet's Pins and Registers tables. Just before the first reset every probe must read unknown, which shows that it reads its flip-flop.

It prints one line per unknown flip-flop, unknown output or wrong reset value, then `unknown_flops`, `reset_value_errors` and `unknown_outputs` (rows logic_reset_flops, logic_reset_values and logic_reset), and exits with 1 on any of them and with 2 when a tool, table, column or report line is missing. The probes find a flip-flop without a reset even when the outputs mask it, and the gate-level netlist passes an unknown through every multiplexer where an RTL `if` on an unknown condition takes the else branch. The test cannot see states that arise only in sequences that it does not drive, such as a band override, a ratio change while running or the trim_fail path. It cannot see an unknown that a gate with a forcing input also resolves (an AND with 0), and a flip-flop that synthesis merges or removes is checked in the RTL only (two bits of 211).

| Copy | Result |
|---|---|
| reset removed from acknowledge and from the watchdog's idle counter | exit 1, unknown_flops = 149 (both flops in both views, and the chain of unknowns that idle causes through missing in the gate-level view), unknown_outputs = 20 in the gate-level view |
| reset removed from acknowledge alone | exit 1, unknown_flops = 1, unknown_outputs = 0 |
| reset removed from the watchdog's hold_seen | exit 1, unknown_flops = 1, unknown_outputs = 0 |
| trim_override reset to 0000 | exit 1, reset_value_errors = 1 |
| Reset column removed from the CODES table | exit 2, the test cannot run |

The first release's test printed unknown_outputs = 0 and exited 0 on the first of these copies.

## Results

The figures below come from `signoff sim signoff/berylpll.toml logic` on commit fe03811, which runs the reset test and then every case, with the RTL around the model and the committed typical parameter file of the self-biased loop (tests/cases/model_typical.json, from a model run at tt_27c_1v80), model and no transistors. All 19 cases passed (failures = 0, cases = 19), and the reset test gave unknown_flops = 0, reset_value_errors = 0 and unknown_outputs = 0 over 211 flip-flop bits in the RTL and 209 in the gate-level netlist. The bench took 36 s of CPU time.

| Case | Result | Figures |
|---|---|---|
| lock_12 | pass | lock in 10.18 µs, band 3 at vctrl 0.800 V, trim code 7, static phase error 6.5 ps from 52 cycles after the final code |
| lock_14 | pass | lock in 11.46 µs, band 4 at vctrl 0.787 V, trim code 7, static phase error 6.1 ps |
| lock_16 | pass | lock in 10.82 µs, band 5 at vctrl 0.880 V, trim code 7, static phase error 9.2 ps |
| trim_majority | pass | code 7 in 10 trims and 8 in two, expected 7, 42.3 ps rms at the pfd |
| trim_fail | pass | end code 0, trim_fail 1, static phase error -68.9 ps |
| reference_stop | pass | cp_en low 23.0 ns, locked 43.64 ns and lol 104.06 ns after the first missing reference edge; vctrl 21.5 mV lower against a bound of 26.8 mV |
| reference_stop_after_edge | pass | the same, with the last falling edge 300 ps before the fb edge |
| override_unreachable | pass | search_fail at 10.52 µs |
| overlap_3pct | pass | above: bands 3 then 4, locked in band 4 at 0.261 V in 20.02 µs; below: band 3 realigned and locked at 1.440 V in 15.94 µs |
| neighbour_band | pass | bands moved up by 1.372, bands 5 then 4, locked 9.22 µs after ACQUIRE began |
| neighbour_band_up | pass | bands moved down by 0.774, bands 5 then 6, locked 9.22 µs after ACQUIRE began |
| reference_step | pass | 4 slips in the 16 cycles after the step, back to LOCKED through ACQUIRE |
| reference_step_sweep | pass | 26 steps, 24 through ACQUIRE, a hold at 11 of them, longest relock 103 cycles |
| dont_care_writes | pass | |
| enable_clear | pass | |
| relock | pass | band 5 to band 7 through ACQUIRE and SEARCH, realigned 64 cycles into the second ACQUIRE (25.70 µs), locked at 26.98 µs |
| ratio_change | pass | relocked at N = 12 in band 3 |
| relock_fresh_count | pass | band drop: ACQUIRE at 18.50 µs, realigned 64 cycles in, relocked in band 7 8.22 µs after the drop; ratio 14: ACQUIRE at 21.78 µs, realigned 64 cycles in, relocked in band 4 11.50 µs after the write |
| cold_start | pass | lock in 10.82 µs, band 5, trim code 7, no flag |

Lock comes about 3 µs later than in the first release because START lasts 4 µs.

DN runs for one fb period after the reference stops, as the two-fb-edge rule allows, and that period is 23.0 ns rather than 20 ns because DN's I·R step of about 0.5 V on vctrl slows the ring while it flows. On the typical file this lowers vctrl by 21.5 mV. The case holds vctrl to the charge of the period that it measures, with 5 % for the filter's redistribution, so it still fails if the pump runs past the second fb edge.

Two faults of signoff/berylpll.toml plant logic bugs for row logic_bench. logic_watchdog_no_clear (tests/faults/logic_watchdog_no_clear.patch) stops the watchdog from clearing its fb cycle count on a synchronised reference edge, so it flags a missing reference whenever the ring runs faster than the reference during the search. On a copy of commit fe03811 with the patch applied, `python3 tb/run.py` failed 18 of its 19 cases (all but override_unreachable). logic_hold_stale_edge (tests/faults/logic_hold_stale_edge.patch) clears the hold on any change of the synchronised marker, and on a copy of the same commit with that patch reference_stop and reference_stop_after_edge failed, and only they (failures = 2, vctrl 42.9 mV lower against a bound of 26.8 mV).

## Flow

berylpll_ctrl is placed and routed by the kit's stock OpenROAD flow on sky130hd. flow/config.mk reads every file of rtl/ with berylpll_ctrl as the top and the constraints of flow/berylpll_ctrl.sdc. flow/run.sh runs the whole flow into build/flow (into the run folder under `signoff sim`), loads the final layout with its extracted parasitics at both corners in one OpenROAD session, takes the power at typical in an OpenSTA session of its own, and prints route_violations, setup_slack_ns, hold_slack_ns and logic_power_mw. It fails without a figure when the flow stops or a report is missing. The flow bench in signoff/berylpll.toml runs it for rows flow_routing, flow_setup and flow_hold, and `make flow` runs it alone.

| Setting | Value |
|---|---|
| corners | slow: sky130_fd_sc_hd__ss_100C_1v60, fast: sky130_fd_sc_hd__ff_n40C_1v95, both repaired by the flow |
| repair margins | 0.1 ns for setup and for hold |
| floorplan | 40 % core utilisation, square, 4 µm from core to die edge |
| placement density | 0.6 |

The kit has no Liberty at ss_125c_1v71 or ff_m40c_1v89, so the nearest views stand in for them. At 55 % utilisation detailed routing took 375 s instead of about 80 s in a development run, and 40 % is kept.

### Constraints

| Item | Constraint |
|---|---|
| clk_ref | 20 ns |
| clk_fb | 3.4 ns, the fastest fb that a railed vctrl can give (below) |
| clock uncertainty | 0.2 ns for setup, 0.05 ns for hold |
| derate | 0.95 early and 1.05 late on every cell and net |
| clk_ref to clk_fb and back | at most one fb period (3.4 ns) of datapath delay, no hold check |
| address, write_data, write_enable | input delay of 4 ns (20 %) against clk_ref, 0 ns for hold |
| read_data, en, force_vmid, div_rst, band, trim, ratio | output delay of 4 ns against clk_ref, 0 ns for hold |
| cp_en, locked, lol | output delay of 0.68 ns (20 %) against clk_fb, 0 ns for hold |
| rst_n | false path, because it reaches only the two reset synchronisers |
| early, slip | false path, because they enter a two-flop synchroniser |
| every input, every output | driven by a kit buf_2, loaded with 20 fF |

The clocks are asynchronous, but they are not put in clock groups, because OpenSTA lets a clock group override set_max_delay and every crossing would lose its bound (see the note on the clock groups). The fb count crosses in Gray code, and the bound keeps the skew of its bits under one fb period. The watchdog's unsynchronised compare of the reference marker is timed by the same bound. In lock the marker changes half a reference period (10 ns) before the fb edge, well beyond the 3.4 ns bound. A falling reference edge that meets an fb edge while locked can still leave the hold metastable, which the section Missing reference shows to be safe. The bound also holds the recovery of the locked and lol flip-flops from the watchdog's asynchronous clear and set.

cp_en, locked and lol are timed against clk_fb, because the watchdog drives cp_en from that domain and the other two through the asynchronous clear and set of their flip-flops. Their paths from clk_ref registers are held by the crossing bound less the output delay. The lol flip-flop has both an asynchronous reset and an asynchronous set (the kit's dfbbp), which Yosys reports as a complex asynchronous reset.

clk_fb is set from band 7, which carries the least capacitance, with vctrl at the supply. In the ring bench's chain (bias, v2i, the extracted ring core and five restorers at a held vctrl) at ff_m40c_1v89 and vctrl 1.89 V, band 7 ran at 3.462 GHz in mode 1 with vring at 1.517 V, which gives 3.467 ns at the ratio of 12, rounded down to 3.4 ns. Band 0 ran at 1.780 GHz (6.74 ns) in the same way. The run was `signoff sim CONFIG fb_fastest --corner ff_m40c_1v89` on a configuration that includes signoff/berylpll.toml and adds this bench:

```toml
[[bench]]
name = "fb_fastest"
command = "python3 -c \"from berylpll import spice; from berylpll.characterise import chain; c = spice.corner(); r = chain.oscillate(c['vdd'], 7, c['vdd'], 'band7_rail', vring=1.5, frequency=2.2e9); print('mode =', r['mode']); print('vring_v =', r['vring']); print('ring_ghz =', r['frequency'] / 1e9); print('fb_period_ns =', 12e9 / r['frequency'])\""
cell = ["bias", "v2i", "ring_core", "restorer"]
```

### Results

The figures come from `NUM_CORES=1 signoff sim signoff/berylpll.toml flow` on commit aca4c81, whose RTL is that of fe03811. The flow took 336 s on one core. Detailed routing ended with 0 violations (route_violations = 0).

| Figure | slow | fast |
|---|---|---|
| worst setup slack (ns) | 0.210 | 1.731 |
| worst hold slack (ns) | 0.237 | 0.085 |
| logic power (mW) | 1.517 | 2.216 |

The worst setup path runs from the marker's first synchroniser flop (sample) through the hold's compare to the captured value (held) in the clk_fb domain at the slow corner, and the worst hold check is the removal check of the released fb reset at the marker's last flop (marker_last), at the fast corner. The unsynchronised compare of the reference marker has 0.42 ns of slack against its bound at the slow corner, and cp_en 0.23 ns against its output delay (report_checks in OpenROAD on the same run's final layout). The bench prints setup_slack_ns = 0.2096 and hold_slack_ns = 0.0848, the worst of both corners.

The die is 175.5 µm square (30,806 µm²) with a core of 27,705 µm². It holds 1,545 cells with 12,990 µm² (46.9 % of the core): 211 flip-flops, 740 gates of more than one input, 81 inverters, 95 buffers from timing repair, 23 clock buffers, 17 clock inverters and 378 tap cells, with 2,501 fill cells besides.

The power is OpenSTA's report on the routed netlist and its parasitics with the default activity, since no simulation activity is read: every input toggles 0.1 times a clock period and the activity is propagated through the logic. In the timing session each clock runs at its SDC period, so clk_fb runs at 3.4 ns and the slow corner gives 1.52 mW, of which 0.59 mW is the clock tree. The figure for the power budget, logic_power_mw, is taken in a second session at the kit's typical Liberty (sky130_fd_sc_hd__tt_025C_1v80) with both clocks at the 20 ns that they have in lock: 1.023 mW, of which 0.40 mW is the clock tree and 0.44 mW the flip-flops' internal power (report_power on the same run). The plan's budget of 0.3 mW for the logic is exceeded, and the whole IP stays well inside the specification's 14 mW.

Both corners are timed with the same parasitics, which OpenRCX extracts with the platform's rules. signoff does not time the block itself, because its configuration is of kind models, so the figures are the flow's own timing. The flow's LVS, a DRC of the GDS, a gate-level simulation and an equivalence check of the netlist are not run. The flow's IR-drop figures are not judged, and the block is not yet placed beside the analog blocks.
