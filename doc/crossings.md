# Corner crossings

The corners of the limits file tie each process corner to one end of every other range. ss_125c_1v71 takes 125 °C, 1.71 V and the high models of the kit's resistors and capacitors, and ff_m40c_1v89 takes -40 °C, 1.89 V and the low ones. A block can still fail where these pairings cross, so each block's shortest bench is run once outside CI at four crossing corners.

| Corner | Process | Temperature (°C) | Supply (V) | res and cap |
|---|---|---|---|---|
| ss_m40c_1v71 | ss | -40 | 1.71 | high |
| ff_125c_1v71 | ff | 125 | 1.71 | low |
| ss_125c_1v71_rc_low | ss | 125 | 1.71 | low |
| ff_m40c_1v89_rc_high | ff | -40 | 1.89 | high |

The first two cross the process with temperature and supply (slow and cold, fast and hot at low supply), and their passives follow the process as in the limits file. The last two are the locked corners with the passives turned the other way.

## Running the crossings

doc/crossings/crossings.toml includes signoff/berylpll.toml and adds the four corners, so every bench and row is the one that CI judges. It is kept outside signoff/ because CI signs off every configuration in that folder. `make crossings` runs each bench at the four corners as

```
signoff sim doc/crossings/crossings.toml BENCH --corner ss_m40c_1v71,ff_125c_1v71,ss_125c_1v71_rc_low,ff_m40c_1v89_rc_high -j JOBS --out OUT/BENCH
```

CROSSING_BENCHES selects the benches (all nine by default), CROSSINGS_OUT sets OUT (build/crossings by default) and CROSSINGS_JOBS sets JOBS (1 by default). Each corner's deck and log are kept in OUT/BENCH/spec/BENCH/CORNER, the netlists that were simulated in OUT/BENCH/netlists, and every figure in OUT/BENCH/spec/values.csv. The target runs every bench and fails afterwards if any run failed.

Note that `--corner` judges every row at the named corners, including the rows that the limits hold at typical alone. pfd_reset_width is one of them, and its 200 to 300 ps window is printed as missed at three crossings, so the target exits with an error on the pfd bench even when every row that applies there is met. The tables below list such rows as typical only.

## Benches

| Block | Bench | Status | Out folder |
|---|---|---|---|
| pfd | pfd | run | /tmp/crossings/pfd |
| lpf | lpf | run | /tmp/crossings/lpf |
| div2, div678 | div | run | /tmp/crossings/div |
| div2, div678 | div_fmax | run | /tmp/crossings/div_fmax |
| outbuf | outbuf | run | /tmp/crossings/outbuf |
| bias | bias | not run yet | |
| cp | cp | not run yet | |
| v2i | v2i | not run yet | |
| ring_core, restorer | ring | not run yet | |

The runs were started by `make -o build/python.stamp crossings CROSSING_BENCHES="lpf outbuf pfd div div_fmax" CROSSINGS_OUT=/tmp/crossings CROSSINGS_JOBS=2`, where `-o` leaves the installed Python package alone because none of these benches runs Python. The bias, cp, v2i, ring core and restorer are not run yet because their circuits are still being changed (the pump current and the bands), and they will be run once those circuits are settled. The ring bench is the shortest that contains the ring core and the restorer.

pfd, div2, div678 and outbuf contain no kit resistor or capacitor. At the two passives crossings they therefore give the figures of the locked corner with the same process, temperature and supply.

## Results

Every figure below comes from the schematic with estimated wire loads, from the run named in the table above. A pair of figures is given where the bench prints a row twice.

### pfd

| Row | Limit | ss_m40c_1v71 | ff_125c_1v71 | ss_125c_1v71_rc_low | ff_m40c_1v89_rc_high | Result |
|---|---|---|---|---|---|---|
| pfd_reset_width_corners, up and dn (ps) | 150 to 400 | 340, 341 | 234, 243 | 368, 375 | 182, 184 | met |
| pfd_dead_zone (ps) | at most 5 | 0 | 0 | 0 | 0 | met |
| pfd_gain | 0.8 to 1.2 | 1.07 | 1.14 | 1.10 | 1.14 | met |
| pfd_arbiter_offset (ps) | at most 10 | 0.08 | 0.08 | 0.08 | 0.08 | met |
| pfd_early_capture | at least 1 | 1 | 1 | 1 | 1 | met |
| pfd_slip_threshold, ref and fb leading (ps) | 500 to 1500 | 1343, 1343 | 1005, 1005 | 1348, 1348 | 755, 755 | met |
| pfd_slip_level | at least 1 | 1 | 1 | 1 | 1 | met |
| pfd_enable | at least 1 | 1 | 1 | 1 | 1 | met |
| pfd_complement_skew (ps) | at most 10 | 4.0 | 3.4 | 3.1 | 4.6 | met |
| pfd_reset_width, up and dn (ps) | 200 to 300 | 340, 341 | 234, 243 | 368, 375 | 182, 184 | typical only |
| pfd_power (µW) | at most 150 | 81 | 97 | 89 | 105 | typical only |

early changes 2251 ps after the later input at ss_m40c_1v71, the latest of any corner, and 1223 ps at ff_m40c_1v89_rc_high. The bench takes about 110 to 150 s of one core at each crossing.

### lpf

| Row | Limit | ss_m40c_1v71 | ff_125c_1v71 | ss_125c_1v71_rc_low | ff_m40c_1v89_rc_high | Result |
|---|---|---|---|---|---|---|
| filter_vmid (V) | 0.80 to 0.90 | 0.807 | 0.811 | 0.813 | 0.889 | met |
| filter_force_settle, from 1.25 and 0.45 V (µs) | at most 2 | 0.87, 0.57 | 0.45, 0.39 | 0.51, 0.39 | 0.60, 0.60 | met |
| filter_force_release (mV) | -1 to 1 | -0.24 | -0.44 | -0.36 | -0.36 | met |
| filter_leakage, at 0.45 and 1.25 V (nA) | -2 to 2 | -0.001, -0.003 | -0.17, -0.18 | -0.18, -0.18 | -0.001, -0.002 | met |
| filter_zero (MHz) | 0.25 to 0.52 | 0.292 | 0.447 | 0.454 | 0.287 | met |

vmid is 0.472 of vdd, so the three crossings at 1.71 V sit within 13 mV of the 0.80 V bound, and ss_m40c_1v71 is the closest at 7 mV. The zero follows the passives alone and stays inside the window at both passives crossings. The bench takes about 1 s at each crossing.

### Dividers

| Row | Limit | ss_m40c_1v71 | ff_125c_1v71 | ss_125c_1v71_rc_low | ff_m40c_1v89_rc_high | Result |
|---|---|---|---|---|---|---|
| div_count_12 (cycles) | 12 | 12 | 12 | 12 | 12 | met |
| div_count_14 (cycles) | 14 | 14 | 14 | 14 | 14 | met |
| div_count_16 (cycles) | 16 | 16 | 16 | 16 | 16 | met |
| div_reset_latency (cycles) | 1 | 1 | 1 | 1 | 1 | met |
| div_clock_load (fF) | at most 10 | 5.7 | 6.2 | 5.9 | 6.2 | met |
| div2_fmax (GHz) | at least 1.7 | 2.9 | 5.0 | 3.8 | 5.0 | met |
| div678_fmax (GHz) | at least 0.85 | 1.45 | 2.5 | 1.45 | 2.5 | met |
| div_power (mW) | at most 0.8 | 0.29 | 0.31 | 0.31 | 0.36 | typical only |

The counts hold for three consecutive fb periods at each ratio, with the ring clock at 1.65 GHz at every crossing. div2 alone is slowest at ss_m40c_1v71, one step of the bench's ladder below the locked slow corner. The clock edge to fb rising delay is 662 ps there and 410 ps at ff_m40c_1v89_rc_high. The div bench takes about 35 s and div_fmax about 110 s at each crossing.

### outbuf

| Row | Limit | ss_m40c_1v71 | ff_125c_1v71 | ss_125c_1v71_rc_low | ff_m40c_1v89_rc_high | Result |
|---|---|---|---|---|---|---|
| outbuf_rise (ps) | at most 120 | 98.8 | 72.8 | 88.4 | 66.0 | met |
| outbuf_fall (ps) | at most 120 | 63.8 | 64.3 | 79.6 | 48.6 | met |
| outbuf_duty (%) | 47 to 53 | 49.0 | 50.2 | 49.6 | 49.7 | met |
| outbuf_power (mW) | at most 2.5 | 1.80 | 1.88 | 1.85 | 2.22 | met |
| outbuf_input_load (fF) | at most 15 | 6.2 | 7.0 | 6.6 | 6.7 | met |

The rise time at ss_m40c_1v71 is the slowest edge of any corner and keeps 21 ps to the limit. The bench takes about 1 s at each crossing.

## Open cases

No block run so far stopped working or missed a row that applies at a crossing.
