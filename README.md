# berylpll

berylpll is a charge-pump PLL for the forwarded clock of a die-to-die link on SKY130 at 1.8 V. It multiplies a
50 MHz reference by 12, 14 or 16 into a 600, 700 or 800 MHz clock. Its oscillator is a five-stage feedforward
ring held in mode 1, in which adjacent taps lie 2π/5 apart, fed from a cascoded PMOS source whose current follows
the control voltage and not the supply. A 3-bit MIM bank on the ring nodes sets the band.

Every analog block exists as a first cut in transistors and the whole loop locks at the typical corner in ngspice.
The control logic, the phase-domain model, the layout of the ring core and the datasheet are not built yet, and
`signoff/pending` lists them with every row that is not met.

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
```

| Block | Function | Schematic |
|---|---|---|
| pfd | delayed-reset PFD of kit flip-flops, NAND arbiter with a captured decision (early), slip flag | xschem/pfd.sch |
| cp | switched-source pump of 32 µA with a follower on the idle nodes and a 4-bit UP trim | xschem/cp.sch |
| lpf | 13.4 kΩ of res_high_po, 33 pF and 1.75 pF of cap_mim_m3_1, force switch to 0.85 V | xschem/lpf.sch |
| bias | pump reference k·vdd/Rb, and a supply-independent, temperature-flat offset reference | xschem/bias.sch |
| v2i | linear transconductor and offset, mirrored into vring by cascoded PMOS cells | xschem/v2i.sch |
| ring_core | five-stage feedforward ring, α = 2.5, with 1, 2 and 4 switched MIM units on every node | xschem/ring_core.sch |
| restorer | AC-coupled self-biased inverter from a tap to full swing | xschem/restorer.sch |
| div2, div678 | TSPC divide-by-2 and divide-by-6, 7 or 8 | xschem/div2.sch, xschem/div678.sch |
| outbuf | tapered buffer into the link driver's 0.5 pF | xschem/outbuf.sch |

spice/berylpll.spice places the leaves with estimated wire loads between them. Each block has its own page in
doc/, the review of the plan is doc/design_review.rst, and doc/notes/ keeps every design failure met so far with
its cause and fix.

## Results

The figures below are the worst over the three corners of the limits file (tt_27c_1v80, ss_125c_1v71 at
res/cap high, ff_m40c_1v89 at res/cap low). Every one comes from the transistor schematic with estimated wire
loads, from the `signoff run` of `.ci/run` in a clean clone. None comes from the model, which is not built yet.

| Row | Limit | Worst figure | Where | Bench | Status |
|---|---|---|---|---|---|
| band_low | at most 600 MHz | 611.8 MHz | ff_m40c_1v89 | ring | missed, pending |
| band_high | at least 800 MHz | 1093.8 MHz | ss_125c_1v71 | ring | met |
| band_overlap | at least 3 % | 9.1 % | ss_125c_1v71 | ring | met |
| band_mode | mode 1 | 1 at all 48 points | every corner | ring | met |
| supply_pushing | at most 0.3 %/% | 0.011 %/% | ss_125c_1v71 | pushing | met |
| lock_typical | at most 200 ps | 35.4 ps | tt_27c_1v80 | loop | met |
| lock_corners | at most 200 ps | 40.4 ps | ss_125c_1v71 | loop | met |
| static_phase_error | at most 80 ps | 39.2 ps | ss_125c_1v71 | loop | met |
| ref_spur | at most -35 dBc | -70.5 dBc | tt_27c_1v80 | loop | met |
| power | at most 14 mW | 5.19 mW | tt_27c_1v80 | loop | met |
| bandwidth, phase_margin, jitter_rms, ripple_jitter, lock_time, model_agreement | | not measured | | model | pending |
| logic_bench, logic_cases, logic_reset, flow_routing, flow_setup, flow_hold | | not measured | | logic, flow | pending |

The closed loop starts from the band and vctrl that the ring chain gives for 800 MHz at N = 16, with the pump trim
code taken from the pump's DC mismatch at that vctrl (the logic's SAR does not exist yet), and the first reference
edge 2 ns late. It settles in about 1.5 us and holds a static error of 30 to 39 ps with fb early. One corner of
the 3.5 us transistor loop takes 37 to 49 minutes of one core, more than the 30 minutes that the specification
allows before the loop is split into a behavioural settling run and a short transistor run.

![lock transient at tt_27c_1v80](doc/plots/lock_transient.png)

![bands at tt_27c_1v80](doc/plots/tuning.png)

Both plots are made by tools/plots.py from development runs (`signoff sim`) of the loop bench and the ring bench at
tt_27c_1v80, made on an earlier cut of the pfd's output drivers (hold error 32.4 ps there).

## Use

The project needs the `signoff` command (the sign-off tool of this design environment), ngspice, xschem and the
SKY130 PDK under `$PDK_ROOT`. Only a `signoff run` whose last line is SIGNOFF PASS is signed off. While any row or
part stands in `signoff/pending` the verdict is SIGNOFF OPEN, and no release is cut.

| Command | What it does |
|---|---|
| `make signoff` | the main job: installs the Python packages, netlists the leaves from xschem into build/netlist and runs `signoff run signoff/berylpll.toml` |
| `make test` | the tests: installs the Python packages of pyproject.toml, netlists the leaves and runs pytest on the model, measurement and bench code |

`.ci/run` runs both in a fresh clone with an empty HOME and prints `signoff/pending` at the end.

While designing, a single bench runs at one corner with
`signoff sim signoff/berylpll.toml BENCH --corner tt_27c_1v80`. The closed loop can be run with stand-ins for some
blocks (development only, never a sign-off figure) with
`python3 -m berylpll.characterise loop --behavioural pfd,cp,lpf,bias,osc` inside such a bench.
