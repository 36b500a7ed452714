# berylpll datasheet

berylpll is a charge-pump PLL for the forwarded clock of a die-to-die link, on SKY130 at 1.8 V. It multiplies a
50 MHz reference by 12, 14 or 16 into a 600, 700 or 800 MHz clock that drives the link's 0.5 pF clock driver. The
oscillator is a five-stage feedforward ring held in mode 1, so its five taps lie 2π/5 apart. It is fed from a cascoded
PMOS source whose current follows the control voltage and not the supply, and a 3-bit bank of MIM units on its
nodes sets the band. The control logic berylpll_ctrl powers the blocks up in order, finds the band, closes the loop,
trims the charge pump against the phase detector's own arbiter, and reports lock and loss of lock on two pins.

The IP is delivered as two parts. The analog top (spice/berylpll.spice) places the transistor-level leaves drawn in
xschem, with the ring core drawn in Magic (layout/ring_core.tcl). berylpll_ctrl is synthesisable SystemVerilog
(rtl/) that goes through the kit's stock OpenROAD flow on sky130hd (flow/). The integrator wires the control
interface between the two.

## Block diagram

```
              early slip      trim[3:0]      force
                  ^             |             |
 ref 50 MHz -> +-----+ up/dn  +----+  icp  +-----+  vctrl  +-----+  iring  +-----------+ ph0..ph4 +----------+
      +------> | pfd | -----> | cp | ----> | lpf | ------> | v2i | ------> | ring_core | -------> | restorer | -+-> outbuf -> clk_out
      |        +-----+        +----+       +-----+         +-----+  vring  +-----------+          +----------+  |   (0.5 pF)
      |  fb                     ^ ipump                      |  ^ pref      band[2:0]                           |
      |                         +----------------------------+  |                                               |
      |                                                      +------+                                           |
      |                                                      | bias |                                           |
      |                                                      +------+                                           |
      +----------- div678 <---------- div2 (TSPC) <-------------------------------------------------------------+
                   ratio[1:0]

 berylpll_ctrl (clk_ref, clk_fb, register port): en, cp_en, force_vmid, div_rst, band, trim, ratio out; early and slip in; locked and lol pins
```

| Block | Function | Page |
|---|---|---|
| pfd | delayed-reset PFD of kit flip-flops, NAND arbiter with a captured decision (early), slip flag | doc/pfd.md |
| cp | switched-source pump whose current is ipump from the v2i (about 40 µA at 800 MHz), with a follower on the idle nodes and a 4-bit UP trim | doc/cp.md |
| lpf | 13.0 kΩ of res_high_po, 36.4 pF and 0.25 pF of cap_mim_m3_1, force switch to 0.85 V | doc/lpf.md |
| bias | supply-independent, temperature-flat offset reference for the v2i | doc/bias.md |
| v2i | linear transconductor with a filtered offset, mirrored into vring by degenerated, cascoded PMOS cells, and one cell in 24 into ipump | doc/v2i.md |
| ring_core | five-stage feedforward ring, α = 2.5, with 1, 2 and 4 switched MIM units on every node | doc/ring_core.md |
| restorer | AC-coupled self-biased inverter from a tap to full swing | doc/restorer.md |
| div2, div678 | TSPC divide-by-2 and divide-by-6, 7 or 8 | doc/divider.md |
| outbuf | tapered buffer into the link driver's 0.5 pF | doc/outbuf.md |
| berylpll_ctrl | sequencer, band search, pump-trim SAR, lock and loss-of-lock detection, reference watchdog, registers | doc/logic.md |

## Pins

| Pin | Direction | Part | Function | Reset |
|---|---|---|---|---|
| vdd, vss | supply | both | 1.8 V ±5 % | |
| ref | in | analog top | 50 MHz reference to the pfd | |
| clk_ref | in | berylpll_ctrl | the same reference, the logic's clock | |
| clk_out | out | analog top | 600, 700 or 800 MHz into 0.5 pF | |
| rst_n | in | berylpll_ctrl | asynchronous reset, active low | |
| address[1:0], write_data[7:0], write_enable | in | berylpll_ctrl | register port, sampled on the rising edge of clk_ref | |
| read_data[7:0] | out | berylpll_ctrl | the register that address selects, combinational | |
| locked | out | berylpll_ctrl | high in LOCKED | 0 |
| lol | out | berylpll_ctrl | sticky loss of lock, or a missing reference | 0 |

The control interface is wired between the two parts:

| Analog top | berylpll_ctrl | Function | Reset |
|---|---|---|---|
| en | en | bias, v2i, ring and pfd on | 0 |
| cp_en | cp_en | pump on | 0 |
| force | force_vmid | holds vctrl at vmid (0.85 V) | 0 |
| div_rst | div_rst | dividers held in reset | 1 |
| band0 to band2 | band[2:0] | ring band, 7 the fastest | 100 |
| trim0 to trim3 | trim[3:0] | pump UP trim code | 1000 |
| ratio0, ratio1 | ratio[1:0] | 00 for 12, 01 for 14, 10 and 11 for 16 | 10 |
| fb | clk_fb | divided clock back from div678 | |
| early | early | 1 when fb came first at the last comparison | |
| slip | slip | 1 after a comparison beyond the slip threshold | |

## Registers

The register port can be used from the third rising edge of clk_ref after rst_n rises. Unused bits read 0.

CTRL, address 0, read and write:

| Bits | Field | Reset |
|---|---|---|
| 0 | enable | 0 |
| 2:1 | ratio: 00 for 12, 01 for 14, 10 and 11 for 16 | 10 |
| 3 | band_override_en | 0 |
| 6:4 | band_override | 000 |

TRIM, address 1, read and write:

| Bits | Field | Reset |
|---|---|---|
| 0 | trim_override_en | 0 |
| 4:1 | trim_override | 1000 |

STATUS, address 2, read. Writing 1 to bit 1 clears lol, and a new loss of lock in the same cycle wins. A clear written while the watchdog hands a missing reference over to clk_ref, in the first few cycles after the reference returns, is dropped, and lol stays set.

| Bits | Field | Reset |
|---|---|---|
| 0 | locked | 0 |
| 1 | lol, sticky | 0 |
| 2 | search_fail, cleared on entry to START | 0 |
| 3 | trim_fail, cleared on entry to START | 0 |
| 6:4 | state: 0 OFF, 1 START, 2 SEARCH, 3 ACQUIRE, 4 LOCKED | 000 |

CODES, address 3, read:

| Bits | Field | Reset |
|---|---|---|
| 2:0 | band | 100 |
| 6:3 | trim | 1000 |

## Operating conditions

| Quantity | Range |
|---|---|
| supply vdd | 1.71 to 1.89 V |
| junction temperature | -40 to 125 °C |
| reference | 50 MHz, 50 % duty |
| ratio | 12, 14 or 16 |
| output | 600, 700 or 800 MHz into 0.5 pF |
| corners judged | tt_27c_1v80; ss_125c_1v71 with res_high_po and MIM high; ff_m40c_1v89 with res_high_po and MIM low |

## Start-up and calibration

After rst_n, berylpll_ctrl sits in OFF with the dividers in reset. Writing enable to CTRL starts the sequence:

| State | Length | What happens |
|---|---|---|
| START | 200 reference cycles (4 µs) | bias, v2i, ring and pfd on; vctrl forced to vmid; dividers in reset; the v2i's offset filter settles |
| SEARCH | 243 cycles (4.86 µs), 19 with the band override | binary search of the band at vmid, one bit a step, by counting fb against the reference over 32, 32 and 128 cycles; the band nearest the target is kept |
| ACQUIRE | until lock, at most 300 cycles a band | force released, pump on; lock is a 32-cycle window with 31 to 33 fb edges and no slip; two windows of exactly 32 edges that still slip restart the dividers once |
| LOCKED | | locked high; the SAR trims the pump's UP current for 384 cycles (7.68 µs) from code 8 on 64 early samples a bit, then freezes the code |

The model of the cold start, with berylpll_ctrl in Icarus, locks in 10.18 to 11.46 µs at the three ratios and corners (lock_time
below). An ACQUIRE time-out tries the neighbouring band once and then sets search_fail and searches again. In LOCKED a
window off by more than one count, or four slips within 16 cycles, clears locked and sets lol. In LOCKED the watchdog
on clk_fb stops the pump at the second fb edge without a reference edge between them and clears locked one fb edge
later, so the filter's large capacitor holds the frequency. The hold ends when a synchronised reference edge arrives,
and the loop relocks through ACQUIRE, so a reference phase step never starts a search. A reference still missing four
fb cycles after the hold sets lol, and the sequencer searches again when it returns. A change of division or band
override while enabled restarts from START, while a write of the same setup in another form (ratio code 11 for 10,
or a new override value with the override off) keeps the lock. The trim override in TRIM replaces the SAR's code.
doc/logic.md gives the sequence in full.

## Performance

Every figure comes from one signoff run, named at the head of the tables, which simulates each bench at the three
corners of the operating conditions. The corner columns give, for each row, the figure with the least margin at that
corner, and Margin is the distance of the worst figure over the corners to the limit, in the row's unit. Rows of
signoff/berylpll.limits.toml are the specification's, and the rest are the project's own block targets. Status is as
signoff printed it. Because every command bench also lists blocks that are not drawn, signoff reads their figures as
"on the schematic" even where the bench simulates the extracted ring core; the Source column says what each figure
was simulated on:

| Source | Meaning |
|---|---|
| extracted core | Magic's extraction of the drawn ring core (wiring capacitance, no resistance), with the schematic bias, v2i and restorers |
| extracted layout | the extracted ring core alone, with schematic blocks as the bench's fixture |
| schematic | the block's transistor schematic with estimated wire loads |
| model | the phase-domain model fitted at the corner to transistor benches on the extracted core |
| RTL around the model | berylpll_ctrl in Icarus around the per-cycle loop model |
| settling run | schematic pfd, cp, lpf, bias and v2i with a behavioural ring and dividers fitted to the extracted core |
| offset pass | the whole analog top in transistors with the extracted core, ten reference cycles with the reference placed 300 ps before fb's first edge (lock_count, lock_correction and the model comparison) |
| lock pass | the same deck started with the ring at 800 MHz and the reference where fb's first edge falls, read only when its cycles hold their phase and net charge (ref_spur and power) |
| model against transistors | the model's phase-step response against both transistor runs |
| RTL | berylpll_ctrl alone in Icarus |
| routed logic | berylpll_ctrl after the stock OpenROAD flow |

Random jitter is an estimate from simulated sensitivities and device noise, because ngspice's devices are silent in
transient.

<!-- generated by tools/datasheet.py from the run named below; edit the script, not these lines -->

Run: the clean-clone .ci/run of commit ceeeca4 (empty HOME, 8 cores, 1680 s).

### Rows of signoff/berylpll.toml

| Row | Limit | tt_27c_1v80 | ss_125c_1v71 | ff_m40c_1v89 | Unit | Margin | Status | Source | Bench |
|---|---|---|---|---|---|---|---|---|---|
| band_low | at most 600 | 409.8 | 328.5 | 528 | MHz | 71.95 | met on the schematic | extracted core | ring |
| band_high | at least 800 | 1201 | 1017 | 1439 | MHz | 216.6 | met on the schematic | extracted core | ring |
| band_overlap | at least 3 | 11.77 | 9.13 | 13.71 | % | 6.13 | met on the schematic | extracted core | ring |
| band_mode | at least 1, at most 1 | 1 | 1 | 1 |  | 0 | met on the schematic | extracted core | ring |
| bandwidth | at least 1.5, at most 3 | 2.45 | 2.511 | 2.368 | MHz | 0.4894 | met on the schematic | model | model |
| phase_margin | at least 55 | 63.61 | 62.62 | 62.34 | deg | 7.342 | met on the schematic | model | model |
| jitter_rms | at most 12 | 3.925 | 4.9 | 3.216 | ps | 7.1 | met on the schematic | model | model |
| jitter_rms_stretch | at most 9 | 3.925 | 4.9 | 3.216 | ps | 4.1 | met on the schematic (stretch) | model | model |
| ripple_jitter | at most 120 | 2.494 | 5.536 | 2.275 | ps | 114.5 | met on the schematic | model | model |
| lock_time | at most 20 | 11.46 | 11.46 | 10.82 | us | 8.54 | met on the schematic | RTL around the model | model |
| ref_spur | at most -35 | -64.74 | -75.49 | -68.98 | dBc | 29.74 | met on the schematic | lock pass | loop |
| static_phase_error | at most 80 | 14.83 | 47.71 | 5.21 | ps | 32.29 | met on the schematic | settling run | loop |
| lock_typical | at most 200 | 15.64 |  |  | ps | 184.4 | met on the schematic | settling run | loop |
| lock_corners | at most 200 | 15.64 | 47.86 | 5.49 | ps | 152.1 | met on the schematic | settling run | loop |
| lock_count | at most 0 | 0 | 0 | 0 |  | 0 | met on the schematic | offset pass | loop |
| lock_correction | at least 1 | 1 | 1 | 1 |  | 0 | met on the schematic | offset pass | loop |
| model_agreement | at most 20 | 10.34 | 12.05 | 10.5 | % | 7.95 | met on the schematic | model against transistors | loop |
| power | at most 14 | 5.34 |  |  | mW | 8.66 | met on the schematic | lock pass | loop |
| supply_pushing | at most 0.3 | 0.02495 | 0.03913 | 0.01744 | %/% | 0.2609 | met on the schematic | extracted core | pushing |
| phase_spacing | at most 8 |  |  |  | ps | -51.04 | missed on the schematic (stretch) | extracted core | ring_mismatch |
| logic_bench | at most 0 | 0 |  |  |  | 0 | met | RTL | logic |
| logic_cases | at least 6 | 19 |  |  |  | 13 | met | RTL | logic |
| logic_reset | at most 0 | 0 |  |  |  | 0 | met | RTL | logic |
| flow_routing | at most 0 | 0 |  |  |  | 0 | met | routed logic | flow |
| flow_setup | at least 0 | 0.2096 |  |  | ns | 0.2096 | met | routed logic | flow |
| flow_hold | at least 0 | 0.0848 |  |  | ns | 0.0848 | met | routed logic | flow |
| loop_early_balance | at least 30, at most 70 | 0 | 100 | 0 | % | -30 | missed on the schematic | settling run | loop |
| bandwidth_spread | at most 1.25 | 1.122 | 1.15 | 1.063 |  | 0.0999 | met on the schematic | model | model |
| phase_margin_design | at least 62 | 63.57 | 62.53 | 62.31 | deg | 0.307 | met on the schematic | model | model |
| phase_margin_trim_ends | at least 55 | 62.42 | 60.33 | 60.81 | deg | 5.327 | met on the schematic | model | model |
| v2i_jitter | at most 3 | 2.439 | 2.863 | 2.018 | ps | 0.1372 | met on the schematic | model | model |
| logic_reset_flops | at most 0 | 0 |  |  |  | 0 | met | RTL | logic |
| logic_reset_values | at most 0 | 0 |  |  |  | 0 | met | RTL | logic |
| bias_pref_supply | at most 0.05 | 0.01022 | 0.01531 | 0.007579 | %/% | 0.03469 | met on the schematic | schematic | bias |
| bias_settle | at most 1 | 0.359 | 0.5211 | 0.2423 | us | 0.4789 | met on the schematic | schematic | bias |
| bias_off | at most 1 | 6.715e-05 | 0.002867 | 1.944e-05 | uA | 0.9971 | met on the schematic | schematic | bias |
| v2i_gm | at least 0.32, at most 0.5 | 0.4119 | 0.3431 | 0.4939 | mA/V | 0.00613 | met on the schematic | schematic | v2i |
| v2i_linearity | at most 10 | 0.1718 | 0.2966 | 0.2506 | % | 9.703 | met on the schematic | schematic | v2i |
| v2i_offset | at least 1.4, at most 1.9 | 1.503 | 1.575 | 1.428 | V | 0.02777 | met on the schematic | schematic | v2i |
| v2i_offset_temperature | at least 1.4, at most 1.9 | 1.499 | 1.571 | 1.428 | V | 0.02777 | met on the schematic | schematic | v2i |
| v2i_mirror_headroom | at least 0.2 | 0.3005 | 0.21 | 0.3774 | V | 0.01 | met on the schematic | schematic | v2i |
| v2i_ring_headroom | at least 1.31 | 1.491 | 1.375 | 1.6 | V | 0.065 | met on the schematic | schematic | v2i |
| v2i_supply | at most 0.1 | 0.00928 | 0.01295 | 0.00889 | %/% | 0.08705 | met on the schematic | schematic | v2i |
| v2i_lag | at most 5 | 3.113 | 4.491 | 2.037 | deg | 0.509 | met on the schematic | schematic | v2i |
| v2i_loop_margin | at least 60 | 64.31 | 63.52 | 63.44 | deg | 3.443 | met on the schematic | schematic | v2i |
| v2i_pump_ratio | at least 23.3, at most 24.7 | 23.85 | 23.83 | 23.84 |  | 0.528 | met on the schematic | schematic | v2i |
| v2i_pump_tracking | at most 2 | 0.5321 | 0.6302 | 0.5774 | % | 1.37 | met on the schematic | schematic | v2i |
| v2i_start_error | at most 0.5 | 0.039 | 0.018 | 0.036 | % | 0.461 | met on the schematic | schematic | v2i |
| v2i_off_current | at most 1 | 0.014 | 0.033 | 0.018 | % | 0.967 | met on the schematic | schematic | v2i |
| pump_up_current | at least 32.5, at most 44.5 | 40.04 | 39.91 | 40.38 | uA | 4.116 | met on the schematic | schematic | cp |
| pump_down_current | at least 32.5, at most 44.5 | 40.15 | 40.08 | 40.23 | uA | 4.271 | met on the schematic | schematic | cp |
| pump_gain | at least 0.95, at most 1.05 | 0.979 | 0.9696 | 1.026 |  | 0.01963 | met on the schematic | schematic | cp |
| pump_mismatch | at least -20, at most 20 | -2.307 | -2.453 | 2.833 | % | 17.17 | met on the schematic | schematic | cp |
| pump_mismatch_samples | at least -20, at most 20 | 4.476 |  |  | % | 15.52 | met on the schematic | schematic | cp_match |
| pump_mismatch_range | at least -20, at most 20 | 2.828 | -3.127 | 4.217 | % | 15.78 | met on the schematic | schematic | cp |
| pump_trim_low | at least -27, at most -21 | -24.17 | -24.15 | -24.2 | % | 2.805 | met on the schematic | schematic | cp |
| pump_trim_high | at least 18, at most 24 | 21.12 | 21.05 | 21.21 | % | 2.791 | met on the schematic | schematic | cp |
| pump_trim_step | at least 2.5, at most 3.5 | 3.019 | 3.013 | 3.027 | % | 0.4731 | met on the schematic | schematic | cp |
| pump_trim_step_range | at least 2.5, at most 3.5 | 3.02 | 3.014 | 3.029 | % | 0.4712 | met on the schematic | schematic | cp |
| pump_net_charge | at least -1, at most 1 | 0.1615 | 0.09997 | 0.4082 | fC | 0.5918 | met on the schematic | schematic | cp |
| pump_net_charge_trimmed | at least -0.3, at most 0.3 | 0.1615 | 0.09997 | -0.02577 | fC | 0.1385 | met on the schematic | schematic | cp |
| pump_off_leakage | at least -5, at most 5 | 0.006821 | -0.1253 | 0.007333 | nA | 4.875 | met on the schematic | schematic | cp |
| pump_off_charge | at least -1, at most 1 | -0.2396 | -0.3478 | -0.254 | fC | 0.6522 | met on the schematic | schematic | cp |
| pump_power | at most 200 | 178.9 | 169.6 | 188.5 | uW | 11.53 | met on the schematic | schematic | cp |
| filter_vmid | at least 0.8, at most 0.9 | 0.8508 | 0.8095 | 0.8911 | V | 0.008908 | met on the schematic | schematic | lpf |
| filter_force_settle | at most 2 | 0.5128 | 0.7752 | 0.3441 | us | 1.225 | met on the schematic | schematic | lpf |
| filter_force_release | at least -1, at most 1 | -0.3597 | -0.2941 | -0.4609 | mV | 0.5391 | met on the schematic | schematic | lpf |
| filter_leakage | at least -2, at most 2 | -0.002728 | -0.1774 | -0.002274 | nA | 1.823 | met on the schematic | schematic | lpf |
| filter_zero | at least 0.25, at most 0.52 | 0.3369 | 0.2514 | 0.455 | MHz | 0.001435 | met on the schematic | schematic | lpf |
| band_drift | at least 0.45, at most 1.25 | 0.9663 | 1.061 | 0.5388 | V | 0.0888 | met on the schematic | extracted core | drift |
| ring_v2i_power | at most 2.5 | 2.387 |  |  | mW | 0.113 | met on the schematic | extracted core | ring |
| ring_overlap_typical | at least 10 | 11.77 |  |  | % | 1.77 | met on the schematic | extracted core | ring |
| ring_headroom | at most 1.31 | 1.1 | 1.03 | 1.155 | V | 0.1545 | met on the schematic | extracted core | ring |
| restorer_duty | at least 47, at most 53 | 50.36 | 49.6 | 50.19 | % | 2.6 | met on the schematic | extracted core | ring |
| restorer_power | at most 1 | 0.648 |  |  | mW | 0.352 | met on the schematic | extracted core | ring |
| alpha_mode | at least 1 | 1 | 1 | 1 |  | 0 | met on the schematic | extracted core | alpha |
| alpha_ratio | at most 20 | 4.7 | 4.39 | 4.75 | % | 15.25 | met on the schematic | extracted core | alpha |
| ring_mode1_gain | at least 2 | 5.537 | 6.785 | 3.938 |  | 1.938 | met on the schematic | extracted core | alpha |
| ring_mode23_gain | at most 0.5 | 0.1179 | 0.1444 | 0.0838 |  | 0.3556 | met on the schematic | extracted core | alpha |
| div_count_12 | at least 12, at most 12 | 12 | 12 | 12 | cycles | 0 | met on the schematic | schematic | div |
| div_count_14 | at least 14, at most 14 | 14 | 14 | 14 | cycles | 0 | met on the schematic | schematic | div |
| div_count_16 | at least 16, at most 16 | 16 | 16 | 16 | cycles | 0 | met on the schematic | schematic | div |
| div_reset_latency | at least 1, at most 1 | 1 | 1 | 1 | cycles | 0 | met on the schematic | schematic | div |
| div_clock_load | at most 10 | 6.083 | 5.889 | 6.191 | fF | 3.809 | met on the schematic | schematic | div |
| div_power | at most 0.8 | 0.3305 |  |  | mW | 0.4695 | met on the schematic | schematic | div |
| div2_fmax | at least 1.7 | 5 | 3.8 | 5 | GHz | 2.1 | met on the schematic | schematic | div_fmax |
| div678_fmax | at least 0.85 | 1.9 | 1.45 | 2.5 | GHz | 0.6 | met on the schematic | schematic | div_fmax |
| outbuf_rise | at most 120 | 76.63 | 88.38 | 65.97 | ps | 31.62 | met on the schematic | schematic | outbuf |
| outbuf_fall | at most 120 | 60.08 | 79.6 | 48.62 | ps | 40.4 | met on the schematic | schematic | outbuf |
| outbuf_duty | at least 47, at most 53 | 49.69 | 49.59 | 49.72 | % | 2.595 | met on the schematic | schematic | outbuf |
| outbuf_power | at most 2.5 | 2.028 | 1.851 | 2.219 | mW | 0.2811 | met on the schematic | schematic | outbuf |
| outbuf_input_load | at most 15 | 6.631 | 6.638 | 6.738 | fF | 8.262 | met on the schematic | schematic | outbuf |
| pfd_reset_width | at least 200, at most 300 | 259.6 |  |  | ps | 40.37 | met on the schematic | schematic | pfd |
| pfd_reset_width_corners | at least 150, at most 400 | 256 | 374.5 | 181.8 | ps | 25.48 | met on the schematic | schematic | pfd |
| pfd_dead_zone | at most 5 | 0 | 0 | 0 | ps | 5 | met on the schematic | schematic | pfd |
| pfd_gain | at least 0.8, at most 1.2 | 1.125 | 1.095 | 1.143 |  | 0.05651 | met on the schematic | schematic | pfd |
| pfd_arbiter_offset | at most 10 | 0.07812 | 0.07812 | 0.07812 | ps | 9.922 | met on the schematic | schematic | pfd |
| pfd_arbiter_mismatch | at least -10, at most 10 |  |  |  | ps | 2.88 | met on the schematic | schematic | pfd_arbiter |
| pfd_early_capture | at least 1 | 1 | 1 | 1 |  | 0 | met on the schematic | schematic | pfd |
| pfd_slip_threshold | at least 500, at most 1500 | 987.5 | 1348 | 755 | ps | 152.5 | met on the schematic | schematic | pfd |
| pfd_slip_level | at least 1 | 1 | 1 | 1 |  | 0 | met on the schematic | schematic | pfd |
| pfd_enable | at least 1 | 1 | 1 | 1 |  | 0 | met on the schematic | schematic | pfd |
| pfd_complement_skew | at most 10 | 3.677 | 3.141 | 4.578 | ps | 5.422 | met on the schematic | schematic | pfd |
| pfd_power | at most 150 | 96.43 |  |  | uW | 53.57 | met on the schematic | schematic | pfd |

### Rows of signoff/ring_core.toml

| Row | Limit | tt_27c_1v80 | ss_125c_1v71 | ff_m40c_1v89 | Unit | Margin | Status | Source | Bench |
|---|---|---|---|---|---|---|---|---|---|
| core_mode | at least 1, at most 1 | 1 | 1 | 1 |  | 0 | met | extracted layout | core |

### Power at tt_27c_1v80

| Block | Plan (mW) | Measured (mW) | Row or figure |
|---|---|---|---|
| ring and v2i | 2.5 | 2.387 | ring_v2i_power |
| restorers | 1.0 | 0.648 | restorer_power |
| div2 and div678 | 0.8 | 0.330 | div_power |
| pfd |  | 0.096 | pfd_power |
| cp |  | 0.179 | pump_power |
| outbuf into 0.5 pF | 2.5 | 2.028 | outbuf_power |
| berylpll_ctrl at 50 MHz | 0.3 | 1.023 | flow.logic_power_mw |
| pfd, cp and bias together | 0.5 | | |
| sum of the block rows | 7.6 | 6.691 | |
| analog top in lock | | 5.340 | power |
| analog top and berylpll_ctrl in lock | | 6.363 | |

### Jitter by source at 800 MHz, ps rms (model estimate from simulated sensitivities and device noise)

| Source | tt_27c_1v80 | ss_125c_1v71 | ff_m40c_1v89 |
|---|---|---|---|
| ring devices | 2.74 | 3.57 | 2.25 |
| v2i and source | 2.44 | 2.86 | 2.02 |
| pump | 0.94 | 1.25 | 0.70 |
| loop resistor | 0.89 | 1.06 | 0.70 |
| reference | 0.44 | 0.43 | 0.45 |
| pfd | 0.25 | 0.45 | 0.14 |
| bias | 0.14 | 0.13 | 0.13 |
| total (rss), jitter_rms | 3.92 | 4.90 | 3.22 |

<!-- end of generated results -->

## Layout

The ring core is drawn (layout/ring_core.tcl) in 82.2 by 39.6 µm (3254.7 µm²). Magic's full rules and the kit's
KLayout deck find no error, LVS matches 167 devices and 11 ports, and each ring node carries 48.4 to 48.9 fF of
wiring, within 1.2 % of the others (doc/ring_core.md, section Layout). berylpll_ctrl is placed and routed by the
stock flow in a 170.9 µm square die with 1,417 cells (doc/logic.md, section Flow). The other analog blocks are not
drawn, and their wires between the blocks are estimated in spice/berylpll.spice.

![drawn ring core](plots/ring_core_layout.png)

## Plots

![bands at the three corners](plots/tuning.png)

The bands come from the ring bench of the run named under Performance, at each corner, with the real bias and v2i
driving the extracted core at vctrl 0.45, 0.85 and 1.25 V (`python3 tools/plots.py --ring` on the three corners'
command.log). The grey strip is 600 to 800 MHz.

![lock transient of the whole transistor loop at tt_27c_1v80](plots/lock_transient.png)

The lock transient is the whole transistor loop with the extracted core at tt_27c_1v80, from a 2 ns phase step at
800 MHz, run by `make loop-transistor` outside CI (doc/loop.md, section Whole transistor loop) and drawn by
`python3 tools/plots.py --loop`.

![phase noise by source at 800 MHz, tt_27c_1v80](plots/phase_noise.png)

The phase noise by source is the model bench's estimate from simulated sensitivities and device noise at
tt_27c_1v80, from the run named under Performance (`python3 tools/plot_noise.py` on its phase_noise.csv).

## Not met

| Row | Figure | Limit | Reason |
|---|---|---|---|
| loop_early_balance, the project's own row | 0 % at tt_27c_1v80 and ff_m40c_1v89, 100 % at ss_125c_1v71 | 30 to 70 % early | the settling run has no noise, so the settled loop gives the arbiter one answer at every comparison, and one trim code moves the static error by about 17 ps (doc/attempts/loop_early_balance.md, three attempts recorded; with seeded reference jitter of the model's size the best shares were 10, 90 and 32 %) |
| phase_spacing, a stretch row | 64.12 ps (mean plus 3 sigma of 30 samples at tt_27c_1v80; 55.58 ps before the v2i was redesigned, a rise not analysed) | at most 8 ps at 3 sigma | the restorers' input inverters and their replicas are minimum devices, and their threshold mismatch moves each tap's crossing; the ring taps alone give 15.56 ps (doc/ring_core.md, section Phase spacing under mismatch) |

Besides the rows, the design targets of the plan that are not reached are the static phase error of 10 ps between
the pins (50.6 ps at ss_125c_1v71 in the first release, where fb settles ahead of the reference, partly from the
slower fb edge at the pfd) and the logic's power budget of 0.3 mW (the flow's estimate in lock at typical is higher,
see the power table). The v2i's own jitter meets its 3 ps budget at ss_125c_1v71 with 0.01 ps to spare.
