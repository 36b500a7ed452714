# jitter_rms

The first model bench estimated 60.3, 79.5 and 49.8 ps rms at tt_27c_1v80, ss_125c_1v71 and ff_m40c_1v89 against the specification's 12 ps (stretch 9 ps). The bias block's offset reference gave 56.6, 75.1 and 46.5 ps of it, the v2i and its cascoded source 20.5, 25.7 and 17.5 ps, and the ring devices 3.3, 4.6 and 2.5 ps (`signoff sim signoff/berylpll.toml model` at each corner, schematic, first filter). A hand calculation from the device noise of the largest devices agreed with the model within 5 % (see the design note on resistor and bipolar noise in the sums). All figures here are model estimates from simulated sensitivities and device noise.

## Attempt 1

The v2i was changed in four ways, and the bias block was left as it was.

- The offset cells, the level-shift slice and the local bias take their gate from pf, which reaches the diode on pref through 4 Mohm of res_high_po. The 7.4 pF of cell gates complete a low pass near 5 kHz. Two nfet switches bypass this filter and a 2 Mohm filter on vcas for about 0.9 us after en, so the ring current still settles within 0.5 to 1 us.
- The reference cell became two cells and the array eight, so Gm = 4/Rv with Rv of 9.7 kohm in place of 12/Rv with 29 kohm. The 25 uA bleed sink at x and its nmos mirror were removed, and their 0.3 mA of offset moved to filtered offset cells (10.6 in place of 6.3).
- R3 of the amplifier went from 24 to 6 um, which divides the input-referred noise of the tails, folding sources and mirror by about 2.5 and keeps the lag at 1.32 MHz under 3 degrees. The tails, their diode and the copies for vcas and vbp are 4 um long, and the nfet mirror 4/2, against flicker noise.
- C1 across R2 grew from 0.8 to 5 pF and shunts the noise of R2 and of the slice above about 0.8 MHz.

| Source (ps rms, estimate) | tt_27c_1v80 | ss_125c_1v71 | ff_m40c_1v89 |
|---|---|---|---|
| ring devices | 3.12 | 4.33 | 2.46 |
| v2i and its source | 5.68 | 7.07 | 4.67 |
| pump | 1.50 | 1.87 | 1.22 |
| loop resistor | 0.91 | 1.25 | 0.73 |
| reference | 0.43 | 0.43 | 0.44 |
| pfd | 0.23 | 0.43 | 0.13 |
| bias | 0.61 | 0.82 | 0.47 |
| total | 6.76 | 8.65 | 5.51 |

Runs: `signoff sim signoff/berylpll.toml model` at each corner, schematic, with C2 of 1.05 pF and the pump's follower tails halved. The row is met at every corner, and so is the stretch of 9 ps, with 4 % to spare at the slow corner. The v2i, bias, ring, pushing and drift benches at the three corners hold every row of those blocks (see the v2i and bias pages).

At typical the largest parts of what remains in the v2i are the reference cell M30 (2.6 ps), the filter resistors R4 to R7 (2.5 ps together), the folding sources (1.9 ps together), the offset cells' own noise (1.8 ps together), the amplifier's mirror (1.7 ps together), the input pair (1.5 ps together) and the slice M40 (1.4 ps).
