# model: phase margin with the first filter

With the first filter (13.4 kOhm, 33 pF, 1.75 pF) the model finds no pump current that keeps 55 degrees of phase margin at every lock point. The margin tops out at 56 to 57 degrees near 1.2 MHz of crossover and falls on both sides, because the filter's pole at 1/(2 pi R C1 C2/(C1 + C2)), about 7 MHz at typical, the half-period sampling delay (5 to 7 degrees at 1.5 to 2 MHz), the reset width and the v2i's lag of 2 to 4 degrees all take phase near the crossover. At the fast corner the resistor and the capacitors are at their low end, so the zero and the pole move up together and the lock points with the highest Kvco/f lose another degree or two.

Development runs of the model bench at the three corners, schematic, with the v2i response and Kvco measured at each lock point:

| Pump at 1.8 V | Bandwidth over all lock points and vdd 1.71 to 1.89 V | Least phase margin |
|---|---|---|
| 31.4 uA (first cut) | 1.35 to 2.24 MHz | 52.5 deg |
| 38.5 uA | 1.63 to 2.98 MHz | 53.5 deg |
| 38.5 uA, C2 at 0.7 of its value in the model | 1.59 to 2.94 MHz | 56.0 deg |

The pump was recentred to 38.5 uA (R14 of bias from L = 172 to 143 um), which also gives the best least margin that the first filter allows. The model bench (`signoff sim signoff/berylpll.toml model` at each corner) then read 1.71 to 2.90 MHz and 53.8 to 57.5 degrees, the least at the fast corner. Kvco/f spreads by 1.43 to 1 over the lock points of all three corners (0.278 to 0.397/V), under the 1.7 to 1 at which a pump-current code would be needed.

C2 of lpf is now 1.05 pF, which moves the filter's pole to 11.7 MHz at typical. The model bench at the three corners, with the v2i redesigned for noise, gives 1.63 to 2.78 MHz and 57.3 to 62.4 degrees (see the record of attempts for phase_margin). A smaller C2 raises the ripple on vctrl, so the reference spur must be checked again on the loop bench.
