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
                       early slip                       trim[3:0]   force
                          ^                                 |          |
 ref 50 MHz -> +-----+ up/dn  +----+  icp  +-----+  vctrl  +-----+  iring  +-----------+ ph0..ph4 +----------+
      +------> | pfd | -----> | cp | ----> | lpf | ------> | v2i | ------> | ring_core | -------> | restorer | -+-> outbuf -> clk_out
      |        +-----+        +----+       +-----+         +-----+  vring  +-----------+          +----------+  |   (0.5 pF)
      | fb                      ^ nbias                       ^ pref        band[2:0]                           |
      |                       +------+                        |                                                 |
      |                       | bias | -----------------------+                                                 |
      |                       +------+                                                                          |
      +----------- div678 <---------- div2 (TSPC) <---------------------------------------------------------------+
                   ratio[1:0]

 berylpll_ctrl (clk_ref, clk_fb, register port): en, cp_en, force_vmid, div_rst, band, trim, ratio out; early and slip in; locked and lol pins
```

| Block | Function | Page |
|---|---|---|
| pfd | delayed-reset PFD of kit flip-flops, NAND arbiter with a captured decision (early), slip flag | doc/pfd.md |
| cp | switched-source pump of 38.5 µA with a follower on the idle nodes and a 4-bit UP trim | doc/cp.md |
| lpf | 13.4 kΩ of res_high_po, 33 pF and 1.05 pF of cap_mim_m3_1, force switch to 0.85 V | doc/lpf.md |
| bias | pump reference k·vdd/Rb, and a supply-independent, temperature-flat offset reference | doc/bias.md |
| v2i | linear transconductor with a filtered offset, mirrored into vring by cascoded PMOS cells | doc/v2i.md |
| ring_core | five-stage feedforward ring, α = 2.5, with 1, 2 and 4 switched MIM units on every node | doc/ring_core.md |
| restorer | AC-coupled self-biased inverter from a tap to full swing | doc/restorer.md |
| div2, div678 | TSPC divide-by-2 and divide-by-6, 7 or 8 | doc/divider.md |
| outbuf | tapered buffer into the link driver's 0.5 pF | doc/outbuf.md |
| berylpll_ctrl | sequencer, band search, pump-trim SAR, lock and loss-of-lock detection, reference watchdog, registers | doc/logic.md |

## Pins

| Pin | Direction | Part | Function |
|---|---|---|---|
| vdd, vss | supply | both | 1.8 V ±5 % |
| ref | in | analog top | 50 MHz reference to the pfd |
| clk_ref | in | berylpll_ctrl | the same reference, the logic's clock |
| clk_out | out | analog top | 600, 700 or 800 MHz into 0.5 pF |
| rst_n | in | berylpll_ctrl | asynchronous reset, active low |
| address[1:0], write_data[7:0], write_enable | in | berylpll_ctrl | register port, sampled on the rising edge of clk_ref |
| read_data[7:0] | out | berylpll_ctrl | the register that address selects, combinational |
| locked | out | berylpll_ctrl | high in LOCKED |
| lol | out | berylpll_ctrl | sticky loss of lock, or a missing reference |

The control interface is wired between the two parts:

| Analog top | berylpll_ctrl | Function |
|---|---|---|
| en | en | bias, v2i, ring and pfd on |
| cp_en | cp_en | pump on |
| force | force_vmid | holds vctrl at vmid (0.85 V) |
| div_rst | div_rst | dividers held in reset |
| band0 to band2 | band[2:0] | ring band, 7 the fastest |
| trim0 to trim3 | trim[3:0] | pump UP trim code |
| ratio0, ratio1 | ratio[1:0] | 00 for 12, 01 for 14, 10 and 11 for 16 |
| fb | clk_fb | divided clock back from div678 |
| early | early | 1 when fb came first at the last comparison |
| slip | slip | 1 after a comparison beyond the slip threshold |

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

STATUS, address 2, read. Writing 1 to bit 1 clears lol, and a new loss of lock in the same cycle wins.

| Bits | Field |
|---|---|
| 0 | locked |
| 1 | lol, sticky |
| 2 | search_fail, cleared on entry to START |
| 3 | trim_fail, cleared on entry to START |
| 6:4 | state: 0 OFF, 1 START, 2 SEARCH, 3 ACQUIRE, 4 LOCKED |

CODES, address 3, read:

| Bits | Field |
|---|---|
| 2:0 | band |
| 6:3 | trim |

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
| START | 50 reference cycles (1 µs) | bias, v2i, ring and pfd on; vctrl forced to vmid; dividers in reset |
| SEARCH | 243 cycles (4.86 µs), 19 with the band override | binary search of the band at vmid, one bit a step, by counting fb against the reference over 32, 32 and 128 cycles; the band nearest the target is kept |
| ACQUIRE | until lock, at most 300 cycles a band | force released, pump on; lock is a 32-cycle window with 31 to 33 fb edges and no slip |
| LOCKED | | locked high; the SAR trims the pump's UP current for 384 cycles (7.68 µs) from code 8 on 64 early samples a bit, then freezes the code |

The model of the cold start, with berylpll_ctrl in Icarus, locks in 7.16 to 7.8 µs at the three corners (lock_time
below). An ACQUIRE time-out tries the neighbouring band once and then sets search_fail and searches again. In LOCKED a
window off by more than one count, or four slips within 16 cycles, clears locked and sets lol. A missing reference is
caught by the watchdog on clk_fb at the second fb edge without a reference edge in LOCKED, which clears cp_en and
locked at once, so the filter's large capacitor holds the frequency. A change of ratio or band override while enabled
restarts from START. The trim override in TRIM replaces the SAR's code. doc/logic.md gives the sequence in full.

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
| ten-cycle run | the whole analog top in transistors with the extracted core, ten reference cycles from lock |
| model against transistors | the model's phase-step response against both transistor runs |
| RTL | berylpll_ctrl alone in Icarus |
| routed logic | berylpll_ctrl after the stock OpenROAD flow |

Random jitter is an estimate from simulated sensitivities and device noise, because ngspice's devices are silent in
transient.

<!-- generated by tools/datasheet.py from the run named below; edit the script, not these lines -->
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
| loop_early_balance, the project's own row | LOOP_BALANCE | 30 to 70 % early | LOOP_REASON |
| phase_spacing, a stretch row | MISMATCH_FIGURE | at most 8 ps at 3 sigma | the restorers' input inverters and their replicas are minimum devices, and their threshold mismatch moves each tap's crossing; the ring taps alone give 15.56 ps (doc/ring_core.md, section Phase spacing under mismatch) |

Besides the rows, the design targets of the plan that are not reached are the static phase error of 20 ps (50.6 ps
at ss_125c_1v71, where fb settles ahead of the reference, partly from the slower fb edge at the pfd) and the logic's
power budget of 0.3 mW (the flow's estimate in lock at typical is higher, see the power table). Thin margins
remain on phase_margin at ss_125c_1v71 and on bandwidth at tt_27c_1v80. The watchdog compares the reference marker
with the fb domain without a synchroniser so that it stops the pump within one fb cycle of a missing reference. A
falling reference edge that meets an fb edge while locked is still seen in the fb domain, for instance after a
reference phase step near half a period, can leave the watchdog's flag metastable or set it falsely, and the flag
drives cp_en, locked and lol directly (doc/logic.md, section Flow).
