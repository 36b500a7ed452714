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

Note that `--corner` judges every row at the named corners, including the rows that the limits hold at typical alone. pfd_reset_width, ring_overlap_typical, ring_v2i_power and restorer_power are among them. pfd_reset_width is printed as missed at three crossings and ring_overlap_typical at two, so the target exits with an error on the pfd and ring benches even when every row that applies there is met. The tables below list such rows as typical only.

## Benches

| Block | Bench | Pass | Run before commit |
|---|---|---|---|
| pfd | pfd | first | 4c13ab2 |
| lpf | lpf | third | db5f2cc |
| div2, div678 | div | first | 4c13ab2 |
| div2, div678 | div_fmax | first | 4c13ab2 |
| outbuf | outbuf | first | 4c13ab2 |
| bias | bias | second | db5f2cc |
| cp | cp | second | db5f2cc |
| v2i | v2i | third | db5f2cc |
| ring_core, restorer | ring | third | db5f2cc |
| bias, v2i, ring_core, restorer | pushing | third | db5f2cc |
| bias, v2i, ring_core, restorer | drift | third | db5f2cc |
| bias | bias | fourth | b62628f |
| v2i | v2i | fourth | b62628f |

The passes were run as follows. Each ran on the working tree before the commit that first recorded its figures, and the tables name that commit.

| Pass | Command |
|---|---|
| first | `make -o build/python.stamp crossings CROSSING_BENCHES="lpf outbuf pfd div div_fmax" CROSSINGS_JOBS=2`, before commit 4c13ab2 |
| second | `make crossings CROSSING_BENCHES="bias cp v2i lpf ring pushing drift" CROSSINGS_JOBS=2`, stopped during v2i, before commit db5f2cc |
| third | `make -o build/python.stamp crossings CROSSING_BENCHES="v2i lpf ring" CROSSINGS_JOBS=2`, before commit db5f2cc |
| third | `signoff sim doc/crossings/crossings.toml pushing --corner ss_m40c_1v71,ff_125c_1v71,ss_125c_1v71_rc_low,ff_m40c_1v89_rc_high -j 1`, and the same for drift, before commit db5f2cc |
| fourth | `signoff sim doc/crossings/crossings.toml BENCH --corner ss_m40c_1v71,ff_125c_1v71,ss_125c_1v71_rc_low,ff_m40c_1v89_rc_high -j 2` for bias and then v2i, on commit 5445972 |

`-o` leaves the installed Python package alone. The package is installed in editable form, so the ring, pushing and drift benches run the checkout's own code. The first pass ran before the pump current and the bands were settled. pfd, div2, div678 and outbuf have not changed since, so its figures for them stand, but its lpf figures were taken with C2 of 1.75 pF. The second and third passes ran on the same circuits, with the recentred pump, the filtered offset reference and C2 of 1.05 pF, so the second pass's bias and cp figures stand for them, and the third pass repeated lpf for the new C2. Every bench of the Makefile's list has now run at the four crossings on the present circuits.

The fourth pass ran bias and v2i again on the v2i with its start and stop circuit (M41's pull-down, the rc timer, M9), the bias bench with Gear integration and the v2i bench with its loads of the fitted ring and the pump's diode. Its figures replace those of the second and third passes for these two benches, and the sections on bias and v2i below give them.

pfd, div2, div678 and outbuf contain no kit resistor or capacitor. At the two passives crossings they therefore give the figures of the locked corner with the same process, temperature and supply.

## Results

Every figure below comes from the schematic with estimated wire loads, from the run named in the tables above. A pair or a range of figures is given where the bench prints a row more than once.

### bias

The fourth pass (schematic):

| Row | Limit | ss_m40c_1v71 | ff_125c_1v71 | ss_125c_1v71_rc_low | ff_m40c_1v89_rc_high | Result |
|---|---|---|---|---|---|---|
| bias_pref_supply (%/%) | at most 0.05 | 0.142 | 0.0173 | 0.0755 | 0.0064 | missed at two |
| bias_settle (µs) | at most 1 | 0.64 | 0.31 | 0.36 | 0.35 | met |
| bias_off (µA) | at most 1 | 0.00002 | 0.065 | 0.0029 | 0.00002 | met |

The offset reference delivers 24.4, 26.6, 29.5 and 21.7 µA. bias_pref_supply, 0.0106 and 0.0139 %/% at the two slow crossings in the second pass, is now missed there. At ss_m40c_1v71 pref sits at 0.315 V with vdd 1 % low and 0.349 V with it 1 % high (an operating point of the bench deck on commit 5445972), so the v2i's offset diode, which gained its source resistor after the second pass, leaves the bias block's cascoded sink (M31, M32) too little voltage, and pref's current follows the supply. The locked corners keep the row (0.0153 %/% at ss_125c_1v71). The sink's headroom at the slow crossings is open.

The second pass, on the bias block and the v2i before the offset diode's source resistor:

| Row | Limit | ss_m40c_1v71 | ff_125c_1v71 | ss_125c_1v71_rc_low | ff_m40c_1v89_rc_high | Result |
|---|---|---|---|---|---|---|
| bias_pref_supply (%/%) | at most 0.05 | 0.0106 | 0.0098 | 0.0139 | 0.0055 | met |
| bias_pump_current (µA) | 28.9 to 50.5 | 31.97 | 40.04 | 39.94 | 35.78 | met |
| bias_pump_tracking (%) | -5 to 5 | -4.21 | 0.27 | -2.14 | -0.85 | met |
| bias_settle (µs), first bench | at most 1 | 0.51 | 1.64 | 1.04 | 0.47 | missed at two |
| bias_settle (µs), mended bench | at most 1 | 0.51 | 0.55 | 0.56 | 0.47 | met |
| bias_off (µA) | at most 1 | 0.00003 | 0.60 | 0.021 | 0.00016 | met |

The offset reference delivers 24.4, 26.6, 29.6 and 21.8 µA, and the block draws 119, 149, 152 and 140 µW in the same order. The pump current's tracking of vdd/Rb comes closest to its bound at ss_m40c_1v71, with 0.79 % to spare. The two settling figures above 1 µs did not come from the circuit but from the bench's ammeter, which was then mended (see Settling of the bias block). The mended bench was run again with `signoff sim doc/crossings/crossings.toml bias --corner ss_m40c_1v71,ff_125c_1v71,ss_125c_1v71_rc_low,ff_m40c_1v89_rc_high -j 2` before commit db5f2cc and gave the same figures for every other row. The bench takes about 5 s at each crossing.

### cp

| Row | Limit | ss_m40c_1v71 | ff_125c_1v71 | ss_125c_1v71_rc_low | ff_m40c_1v89_rc_high | Result |
|---|---|---|---|---|---|---|
| pump_up_current (µA) | 32.5 to 44.5 | 34.66 | 37.09 | 36.12 | 40.33 | met |
| pump_down_current (µA) | 32.5 to 44.5 | 36.12 | 36.17 | 36.20 | 40.28 | met |
| pump_mismatch, at 0.45, 0.85 and 1.25 V (%) | -20 to 20 | -1.05, -4.04, -6.30 | 8.16, 2.56, -2.36 | 4.73, -0.22, -4.64 | 3.97, 0.13, -2.55 | met |
| pump_trim_low (%) | -27 to -21 | -24.05 | -23.30 | -23.95 | -24.17 | met |
| pump_trim_high (%) | 18 to 24 | 20.79 | 20.40 | 20.74 | 21.25 | met |
| pump_trim_step (%) | 2.5 to 3.5 | 2.99 | 2.91 | 2.98 | 3.03 | met |
| pump_net_charge (fC) | -1 to 1 | -0.737 | 0.219 | -0.499 | -0.068 | met |
| pump_net_charge_trimmed (fC) | -0.3 to 0.3 | 0.035 | 0.219 | 0.115 | -0.068 | met |
| pump_off_leakage (nA) | -5 to 5 | -0.006 to 0.006 | -0.137 to 0.044 | -0.136 to 0.044 | -0.005 to 0.007 | met |
| pump_off_charge (fC) | -1 to 1 | 0.011 | -0.106 | -0.092 | -0.005 | met |
| pump_power (µW) | at most 200 | 143.7 | 156.8 | 152.1 | 188.1 | met |

The best trim codes are 10, 8, 9 and 8. At ff_125c_1v71 code 8 is already the best, and its 0.219 fC keeps 0.08 fC to the trimmed bound. The bench takes about 40 s at each crossing.

### v2i

The fourth pass (schematic, the ring fitted to the extracted core at each crossing):

| Row | Limit | ss_m40c_1v71 | ff_125c_1v71 | ss_125c_1v71_rc_low | ff_m40c_1v89_rc_high | Result |
|---|---|---|---|---|---|---|
| v2i_gm (mA/V) | 0.32 to 0.5 | 0.374 | 0.452 to 0.453 | 0.457 to 0.458 | 0.370 | met |
| v2i_linearity (%) | at most 10 | 0.22 to 0.26 | 0.15 to 0.73 | 0.11 to 0.66 | 0.21 to 0.38 | met |
| v2i_offset (V) | 1.4 to 1.9 | 1.571 to 1.573 | 1.428 to 1.429 | 1.569 to 1.572 | 1.426 | met |
| v2i_mirror_headroom (V) | at least 0.2 | 0.231 | 0.200 | 0.198 | 0.377 | missed at one |
| v2i_ring_headroom (V) | at least 1.31 | 1.425 | 1.370 | 1.354 | 1.614 | met |
| v2i_supply (%/%) | at most 0.1 | 0.090 | 0.014 | 0.048 | 0.0097 | met |
| v2i_lag (degrees) | at most 5 | 2.00 | 4.94 | 4.13 | not measured | met at three |
| v2i_loop_margin (degrees) | at least 60 | 61.3 to 68.7 | 65.7 to 73.0 | 65.1 to 73.5 | not measured | met at three |
| v2i_pump_ratio | 23.3 to 24.7 | 23.66 to 23.94 | 23.86 to 23.98 | 23.81 to 23.98 | 23.77 to 23.97 | met |
| v2i_pump_tracking (%) | at most 2 | 1.16 | 0.51 | 0.72 | 0.83 | met |
| v2i_start_error (%) | at most 0.5 | +0.339 | +0.109 | +0.137 | not measured | met at three |
| v2i_off_current (%) | at most 1 | 0.034 | 0.011 | 0.018 | not measured | met at three |

At ff_m40c_1v89_rc_high, and at its own temperature of -40 °C, the bench stopped after its dc rows: the ring fit that the dynamic rows drive (the loop bench's fit_ring) read -0.015 pF on vring from its 10 MHz probe and refused it as no capacitance. The lag, the loop margin, the start error and the off current were therefore not measured at that crossing, and signoff lists every v2i row there as not measured. The same run at 125 °C fitted the ring and read +0.531 % of start error and 0.019 % of off current, 0.03 % past the start row's limit at a combination that is none of the four crossings. The mirror headroom misses by 2 mV at ss_125c_1v71_rc_low (0.208 V in the third pass, before the start circuit). The temperature runs print every figure, and only the offset is judged there. The ring fit at the fast, cold, high-rc crossing and the mirror headroom at the slow, hot, low-rc crossing are open.

The third pass, on the v2i before its start and stop circuit:

| Row | Limit | ss_m40c_1v71 | ff_125c_1v71 | ss_125c_1v71_rc_low | ff_m40c_1v89_rc_high | Result |
|---|---|---|---|---|---|---|
| v2i_gm, vring at 1.1 and 1.31 V (mA/V) | 0.32 to 0.5 | 0.377, 0.377 | 0.452, 0.452 | 0.462, 0.462 | 0.369, 0.369 | met |
| v2i_linearity, vring at 1.1 and 1.31 V (%) | at most 10 | 0.22, 0.17 | 0.27, 0.20 | 0.25, 0.18 | 0.22, 0.17 | met |
| v2i_offset, vring at 1.1 and 1.31 V (V) | 1.4 to 1.9 | 1.583, 1.583 | 1.428, 1.428 | 1.555, 1.555 | 1.441, 1.441 | met |
| v2i_offset_temperature, at -40 and 125 °C (V) | 1.4 to 1.9 | 1.583, 1.561 | 1.436, 1.428 | 1.571, 1.555 | 1.441, 1.429 | met |
| v2i_mirror_headroom (V) | at least 0.2 | 0.285 | 0.211 | 0.208 | 0.462 | met |
| v2i_ring_headroom (V) | at least 1.31 | 1.503 | 1.430 | 1.420 | 1.688 | met |
| v2i_supply (%/%) | at most 0.1 | 0.0105 | 0.0097 | 0.0126 | 0.0071 | met |
| v2i_lag (degrees) | at most 5 | 0.46 | 2.78 | 2.72 | 0.65 | met |

The offset equivalent is lowest at ff_125c_1v71, 28 mV above its bound, and the mirror headroom is smallest at ss_125c_1v71_rc_low, 8 mV above its bound. The temperature runs print every figure, but only the offset is judged there. Among their other figures, Gm reads up to 0.5035 mA/V at ss, -40 °C, 1.71 V with res and cap low, 0.7 % above the bound of v2i_gm, a combination that is none of the four crossings. The bench took 40 to 130 s of wall time at each crossing and 35 to 125 s for each temperature run.

### lpf

| Row | Limit | ss_m40c_1v71 | ff_125c_1v71 | ss_125c_1v71_rc_low | ff_m40c_1v89_rc_high | Result |
|---|---|---|---|---|---|---|
| filter_vmid (V) | 0.80 to 0.90 | 0.807 | 0.811 | 0.813 | 0.889 | met |
| filter_force_settle, from 1.25 and 0.45 V (µs) | at most 2 | 0.85, 0.56 | 0.44, 0.38 | 0.50, 0.38 | 0.59, 0.59 | met |
| filter_force_release (mV) | -1 to 1 | -0.245, -0.246 | -0.453, -0.453 | -0.367, -0.367 | -0.366, -0.366 | met |
| filter_leakage, at 0.45 and 1.25 V (nA) | -2 to 2 | -0.001, -0.003 | -0.17, -0.18 | -0.18, -0.18 | -0.001, -0.002 | met |
| filter_zero (MHz) | 0.25 to 0.52 | 0.292 | 0.447 | 0.454 | 0.287 | met |

vmid is 0.472 of vdd, so the three crossings at 1.71 V sit within 13 mV of the 0.80 V bound, and ss_m40c_1v71 is the closest at 7 mV. The zero follows the passives alone and stays inside the window at both passives crossings. The first pass, with C2 of 1.75 pF, gave the same vmid, leakage and zero, settling times 0.005 to 0.015 µs longer and release steps up to 0.009 mV smaller. The bench takes about 1 s at each crossing.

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

### Ring core and restorer

| Row | Limit | ss_m40c_1v71 | ff_125c_1v71 | ss_125c_1v71_rc_low | ff_m40c_1v89_rc_high | Result |
|---|---|---|---|---|---|---|
| band_low (MHz) | at most 600 | 349.0 | 543.6 | 523.8 | 366.2 | met |
| ring_band_low_schematic (MHz) | at most 580 | 349.0 | 543.6 | 523.8 | 366.2 | met |
| band_high (MHz) | at least 800 | 1201.5 | 1473.2 | 1378.8 | 1298.2 | met |
| ring_band_high_schematic (MHz) | at least 1100 | 1201.5 | 1473.2 | 1378.8 | 1298.2 | met |
| band_overlap (%) | at least 3 | 9.18 | 13.58 | 11.94 | 9.69 | met |
| band_mode | 1 | 1 | 1 | 1 | 1 | met |
| ring_headroom (V) | at most 1.31 | 1.250 | 0.962 | 1.108 | 1.114 | met |
| restorer_duty, near 600 and 800 MHz and at the top of band 7 (%) | 47 to 53 | 51.46, 51.26, 50.48 | 48.49, 48.52, 48.79 | 49.60, 49.61, 49.45 | 50.42, 50.44, 51.09 | met |
| ring_overlap_typical (%) | at least 10 | 9.18 | 13.58 | 11.94 | 9.69 | typical only |
| ring_v2i_power (mW) | at most 2.5 | 2.08 | 2.13 | 2.45 | 1.96 | typical only |
| restorer_power (mW) | at most 1.0 | 0.47 | 0.77 | 0.56 | 0.76 | typical only |

Every start of every band and window end ended in mode 1, with the real bias and v2i. 800 MHz falls in band 5 at vctrl = 1.088 V, in band 3 at 0.853 V, in band 3 at 1.011 V and in band 5 at 0.889 V. The slow and cold crossing is the worst for headroom, with vring at 1.25 V and 60 mV to spare, and it gives the lowest band 7 top, 9 % above 1100 MHz. ff_125c_1v71 gives the highest band 0 bottom, 36 MHz below 580 MHz. The bench took 441, 345, 293 and 452 s of ngspice CPU time.

### Supply pushing and band drift

| Row | Limit | ss_m40c_1v71 | ff_125c_1v71 | ss_125c_1v71_rc_low | ff_m40c_1v89_rc_high | Result |
|---|---|---|---|---|---|---|
| supply_pushing (%/%) | at most 0.3 | 0.067 | 0.023 | 0.047 | 0.019 | met |
| band_drift, least and most of six cases (V) | 0.45 to 1.25 | 0.557, 1.230 | 0.589, 1.105 | 0.722, 1.012 | 0.534, 1.107 | met |

The pushing bench solves 800 MHz in the same bands as the ring bench (vctrl 1.089, 0.853, 1.012 and 0.884 V) and took 50 to 110 s of wall time at each crossing. The drift bench keeps each crossing's process, supply and passives and moves only the temperature, so at ss_m40c_1v71 it repeats the locked slow corner (ss, 1.71 V, res and cap high), and ss_125c_1v71_rc_low differs from that in its passives alone. Its closest case is 800 MHz at ss_m40c_1v71 in band 5, found at -40 °C and run at 125 °C, 20 mV below the top of the window, as at the locked slow corner. It took 96 to 171 s of ngspice CPU time at each crossing.

## Settling of the bias block

The first bench read bias_settle as 1.64 µs at ff_125c_1v71 and 1.04 µs at ss_125c_1v71_rc_low against its limit of 1 µs. The block settles in time at both. Its node voltages move by less than 0.3 mV after the filter's bypass opens, and the mean current into pref is within 1 % of its final value 0.18 µs after en. The bench reads the offset reference through vpref, a 0 V source that closes a loop of capacitances with no resistance between the bias block and the v2i. Around that loop the trapezoidal method leaves an undamped current that changes sign at every time step, by up to 1.1 % of the reference at these two corners, and the figure reports the time at which that alternation decays below 1 %. At tt_27c_1v80, ff_m40c_1v89 and ff_m40c_1v89_rc_high the alternation stayed above 1 % to the end of the run, and the bench read an earlier crossing and passed without having seen the current settle.

The fix is in the bench, not the circuit: benches/bias.sp now has 100 ohm of estimated wire resistance in series with vpref, and takes settling as the last sample outside 1 %. Short decks of the bench with that change, run before commit db5f2cc (schematic), give 0.553 µs at ff_125c_1v71 and 0.561 µs at ss_125c_1v71_rc_low, and 0.41 to 0.63 µs at every other corner and crossing, set by the pump reference. Gear integration gives 0.549 and 0.543 µs. The mended bench gives 0.553 and 0.561 µs at those two crossings (the run of the mended bench named in the bias section), and 0.521, 0.628 and 0.410 µs at tt_27c_1v80, ss_125c_1v71 and ff_m40c_1v89 (`signoff sim signoff/berylpll.toml bias --corner tt_27c_1v80,ss_125c_1v71,ff_m40c_1v89 -j 3`, before commit db5f2cc), with every other bias row unchanged. The design note on settling read on a ringing ammeter gives the short decks and the figures at every corner.

No other block stopped working or missed a row that applies at a crossing.
