# berylpll

berylpll is a charge-pump PLL for the forwarded clock of a die-to-die link on SKY130 at 1.8 V. It multiplies a
50 MHz reference by 12, 14 or 16 into a 600, 700 or 800 MHz clock. Its oscillator is a five-stage feedforward
ring held in mode 1, in which adjacent taps lie 2π/5 apart, fed from a cascoded PMOS source whose current follows
the control voltage and not the supply. A 3-bit MIM bank on the ring nodes sets the band, and the control logic
berylpll_ctrl finds the band, trims the pump against the pfd's arbiter and reports lock.

Every analog block exists in transistors, the control logic in synthesisable SystemVerilog, and the loop is set
and its jitter estimated by a phase-domain model fitted to transistor benches at each corner. The loop locks at
every corner. The ring core is drawn in Magic (layout/ring_core.tcl), passes DRC and LVS, and every bench that
holds it simulates its extraction. The OpenROAD flow of the logic, the mismatch bench of the ring's phase spacing
and the datasheet are not built yet, and `signoff/pending` lists them with every row that is not met.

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

| Block | Function | Source |
|---|---|---|
| pfd | delayed-reset PFD of kit flip-flops, NAND arbiter with a captured decision (early), slip flag | xschem/pfd.sch |
| cp | switched-source pump of 38.5 µA with a follower on the idle nodes and a 4-bit UP trim | xschem/cp.sch |
| lpf | 13.4 kΩ of res_high_po, 33 pF and 1.05 pF of cap_mim_m3_1, force switch to 0.85 V | xschem/lpf.sch |
| bias | pump reference k·vdd/Rb, and a supply-independent, temperature-flat offset reference | xschem/bias.sch |
| v2i | linear transconductor with a filtered offset, mirrored into vring by cascoded PMOS cells | xschem/v2i.sch |
| ring_core | five-stage feedforward ring, α = 2.5, with 1, 2 and 4 switched MIM units on every node | xschem/ring_core.sch, layout/ring_core.tcl |
| restorer | AC-coupled self-biased inverter from a tap to full swing | xschem/restorer.sch |
| div2, div678 | TSPC divide-by-2 and divide-by-6, 7 or 8 | xschem/div2.sch, xschem/div678.sch |
| outbuf | tapered buffer into the link driver's 0.5 pF | xschem/outbuf.sch |
| berylpll_ctrl | sequencer, band search, pump-trim SAR, lock and loss-of-lock detection, clk_fb watchdog, registers | rtl/ |

spice/berylpll.spice places the leaves with estimated wire loads between them. The ring core carries the wiring of
its own layout instead, from Magic's extraction (capacitance only). berylpll/loop.py and
berylpll/noise.py are the phase-domain model, and berylpll/cycle.py the per-cycle loop that the logic's testbench
closes around the RTL. Each block has its own page in doc/, the review of the plan and the test or run of each
finding is doc/design_review.rst, and doc/notes/ keeps every design failure met so far with its cause and fix.

## Results

Every figure below comes from `.ci/run` in a clean clone of commit 6031ba2 with an empty HOME (1939 s on 8 cores for
the whole of `.ci/run`): `signoff run signoff/berylpll.toml` ended SIGNOFF OPEN with only the items of
`signoff/pending` open (spec stage 1168 s, faults 599 s), and `signoff run signoff/ring_core.toml` ended SIGNOFF PASS.
A second clean-clone run, of b5e2cb9 (documents, plots and a plot title since), gave every figure the same in 2016 s.
Worst is the figure with the least margin over the three corners of the limits file (tt_27c_1v80, ss_125c_1v71 at
res and cap high, ff_m40c_1v89 at res and cap low), or at typical where the row holds there alone. Extracted core
means Magic's extraction of layout/ring_core.tcl (wiring capacitance, no resistance) with the schematic of every other
block; schematic means the transistor schematic with estimated wire loads between the blocks.

| Row | Limit | Worst | Where | Source | Bench, run | Status |
|---|---|---|---|---|---|---|
| band_low | at most 600 MHz | 529.3 MHz | ff_m40c_1v89 | extracted core | ring: bias, v2i, ring core and restorers together | met |
| band_high | at least 800 MHz | 1018.5 MHz | ss_125c_1v71 | extracted core | ring | met |
| band_overlap | at least 3 % | 9.32 % | ss_125c_1v71 | extracted core | ring | met |
| band_mode | mode 1 | 1 at every start, band and window end | every corner | extracted core | ring | met |
| core_mode | mode 1 | 1 in all 80 cases of each corner | every corner | extracted layout, fixture schematic | core, signoff/ring_core.toml | met |
| DRC and LVS of ring_core | no error, a match | none, 167 devices and 11 ports match; 3254.7 µm² | | layout | signoff/ring_core.toml | met |
| supply_pushing | at most 0.3 %/% | 0.042 %/% | ss_125c_1v71 | extracted core | pushing | met |
| band_drift (own) | vctrl 0.45 to 1.25 V | 0.534 V | ff_m40c_1v89 | extracted core | drift: band found at one temperature extreme, vctrl at the other | met |
| bandwidth | 1.5 to 3 MHz | 2.893 MHz | tt_27c_1v80 | model fitted to the extracted core | model: every ratio and lock point, vdd ±5 % | met |
| phase_margin | at least 55° | 55.8° | ss_125c_1v71 | model fitted to the extracted core | model | met |
| jitter_rms | at most 12 ps | 8.62 ps | ss_125c_1v71 | model, estimate from simulated sensitivities and device noise | model | met |
| jitter_rms_stretch | at most 9 ps | 8.62 ps | ss_125c_1v71 | model, estimate as above | model | met |
| ripple_jitter | at most 120 ps pp | 9.3 ps | ff_m40c_1v89 | model, estimate from the transistor supply gain | model: 100 kHz to 20 MHz | met |
| lock_time | at most 20 µs | 7.8 µs (7.16 to 7.8) | every corner | RTL around the model | model: cold start of berylpll_ctrl | met |
| lock_typical | at most 200 ps | 10.14 ps | tt_27c_1v80 | schematic, behavioural ring fitted to the extracted core | loop: settling run | met |
| lock_corners | at most 200 ps | 51.62 ps | ss_125c_1v71 | as above | loop: settling run | met |
| static_phase_error | at most 80 ps | 50.63 ps | ss_125c_1v71 | as above | loop: settling run | met |
| ref_spur | at most -35 dBc | -45.6 dBc | ff_m40c_1v89 | extracted core | loop: ten-cycle whole-transistor run | met |
| lock_count | 0 | 0 | every corner | extracted core | loop: ten-cycle run | met |
| lock_correction | 1 | 1 | every corner | extracted core | loop: ten-cycle run | met |
| model_agreement | at most 20 % | 15.8 % | ss_125c_1v71 | model against the transistor runs | loop: larger of the settling and ten-cycle comparisons | met |
| power | at most 14 mW | 5.17 mW | tt_27c_1v80 | extracted core | loop: ten-cycle run, clk_out into 0.5 pF | met |
| loop_early_balance (own) | 30 to 70 % | 0 % (tt, ff), 100 % (ss) | every corner | schematic, behavioural ring fitted to the extracted core | loop: settling run | missed, pending |
| logic_bench | 0 failures | 0 | | RTL around the model | logic: cocotb in Icarus, typical parameter file | met |
| logic_cases | at least 6 | 13 | | RTL around the model | logic | met |
| logic_reset | 0 unknown outputs | 0 | | RTL | logic: reset test in Icarus | met |
| phase_spacing (stretch) | at most 8 | not measured | | | ring_mismatch, not built | pending |
| flow_routing, flow_setup, flow_hold | 0 violations, slack at least 0 | not measured | | | flow, not built | pending |

Every block row of the same run (bias, v2i, ring core, restorer, pfd, cp, lpf, dividers, outbuf and the alpha
sweep) was met at every corner. Each block page in doc/ gives its figures, and build/signoff/berylpll/spec/table.md
holds them after a run. The whole 3.5 µs transistor loop on the extracted core, run once outside CI with
`make loop-transistor`, held 20.2, 51.3 and 20.8 ps of static phase error at tt, ss and ff, with the reference spur
at -70.8 dBc or below and 5.16 mW at typical (doc/loop.md).

![lock transient of the whole transistor loop at tt_27c_1v80](doc/plots/lock_transient.png)

![bands at tt_27c_1v80](doc/plots/tuning.png)

![phase noise by source at 800 MHz, tt_27c_1v80](doc/plots/phase_noise.png)

The lock transient comes from the tt_27c_1v80 run of `make loop-transistor`, the bands from
`signoff sim signoff/berylpll.toml ring --corner tt_27c_1v80`, both made by tools/plots.py, and the phase noise
from the typical model bench by tools/plot_noise.py. All three come from the extracted ring core with the schematic
of every other block, and the phase noise is an estimate from simulated sensitivities and device noise.

![drawn ring core](doc/plots/ring_core_layout.png)

The ring core as drawn by layout/ring_core.tcl, pictured from build/layout/ring_core.gds by tools/plot_layout.py
(`make layout-plot`).

## Use

The project needs the `signoff` command (the sign-off tool of this design environment), ngspice, xschem, Magic,
Icarus Verilog and the SKY130 PDK under `$PDK_ROOT`. `signoff` judges what the project builds and builds nothing itself.
Only a `signoff run` whose last line is SIGNOFF PASS is signed off. While any row or part stands in
`signoff/pending` the verdict is SIGNOFF OPEN, and no release is cut.

| Command | What it does |
|---|---|
| `make signoff` | the main job: installs the Python packages, netlists the leaves from xschem into build/netlist, draws the ring core into build/layout and runs `signoff run` on signoff/berylpll.toml and signoff/ring_core.toml |
| `make test` | the tests: installs the Python packages of pyproject.toml (numpy, scipy, cocotb 2.1.0, pytest, matplotlib), netlists the leaves, draws the ring core and runs pytest on the model, measurement and bench code |

`.ci/run` runs both in a fresh clone with an empty HOME. It installs Icarus Verilog with apt where the machine has
no iverilog, and prints `signoff/pending` at the end.

While designing, a single bench runs at one corner with
`signoff sim signoff/berylpll.toml BENCH --corner tt_27c_1v80`. Other commands, each run outside CI:

| Command | What it does |
|---|---|
| `python3 tb/run.py [--case NAME ...] [--params FILE]` | the cocotb testbench of berylpll_ctrl around the per-cycle loop model in Icarus (doc/logic.md) |
| `python3 tb/reset.py` | the reset test of berylpll_ctrl, which counts unknown outputs after reset |
| `python3 -m berylpll.characterise model` | inside a `signoff sim` of the model bench: fits the model at the corner and writes its parameter file |
| `make layout` | the ring core's GDS from layout/ring_core.tcl in Magic (build/layout/ring_core.gds) |
| `make layout-plot` | doc/plots/ring_core_layout.png from that GDS, with the klayout module of `$PYTHON_EXE` |
| `signoff extract signoff/ring_core.toml ring_core` | the LVS match and the extracted netlist build/extracted/ring_core.spice, in seconds |
| `make crossings` | each block's shortest bench at the four crossing corners of doc/crossings.md |
| `make loop-transistor` | the whole transistor loop for 3.5 µs at the three corners side by side (doc/loop.md) |
| `python3 tools/plots.py`, `python3 tools/plot_noise.py` | the plots of doc/plots/ from a run folder |
