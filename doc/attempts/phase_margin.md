# phase_margin

The specification asks for at least 55 degrees of phase margin at every ratio. The model bench checks every lock point that the band search can pick, at each ratio and corner, with the pump scaled to vdd of 1.71, the nominal and 1.89 V. All figures are model figures, from the schematic with estimated wire loads up to the last section and from the extracted ring core in it.

## Attempt 1

The first cut's pump of 31.4 uA with the first filter (13.4 kohm, 33 pF, 1.75 pF) gave 1.35 to 2.24 MHz of bandwidth and a least margin of 52.5 degrees over the three corners (development runs of the model bench, recorded in the design note on the phase margin of the first filter).

## Attempt 2

The pump was recentred on 38.5 uA with the same filter. `signoff sim signoff/berylpll.toml model` at each corner gave 1.71 to 2.90 MHz and 53.8 to 57.5 degrees, the least at ff_m40c_1v89, where the resistor and the capacitors sit at their low end and the zero moves up toward the crossover.

## Attempt 3

C2 went from 1.75 to 1.05 pF (one cap_mim_m3_1 of 22.76 um square), which moves the filter's pole from about 7 to 11.7 MHz at typical. R and C1 and with them the zero (filter_zero) are unchanged. The choice came from the model's lock points of the attempt 2 runs with C2 scaled: 0.8 of its value gave at least 55.2 degrees, 0.6 gave 56.6 and 0.5 gave 57.3, so 0.6 keeps about 1.5 degrees of margin without passing more switching charge to vctrl than needed.

| Figure | tt_27c_1v80 | ss_125c_1v71 | ff_m40c_1v89 |
|---|---|---|---|
| bandwidth (MHz) | 1.73 to 2.74 | 1.63 to 2.49 | 1.77 to 2.78 |
| phase margin (deg) | 58.3 to 61.0 | 59.3 to 62.4 | 57.3 to 58.6 |

Runs: `signoff sim signoff/berylpll.toml model` at each corner, schematic, with the v2i redesigned for noise (its poles are in the model) and the pump's follower tails halved. The row is met at every lock point, ratio and corner. A smaller C2 raises the ripple on vctrl, so the reference spur must be checked again on the loop bench.

## Extracted ring core

With the extracted ring core in the benches the row is still met, with 0.8 degrees to spare: 55.8 degrees at ss_125c_1v71, at a lock point in band 7 at vctrl 0.472 V with vdd at 1.89 V. C2 of 0.63 pF (one cap_mim_m3_1 of 17.56 um square), chosen from those lock points through the loop model, raised the least margin to 58.9 degrees but failed the logic bench's ratio_change case (the ring 0.14 % off 600 MHz when locked rose) and cost 2.3 to 3.4 dB of reference spur on the loop bench, so C2 stays at 1.05 pF (see the note on the phase margin on the extracted ring core).

| Figure | tt_27c_1v80 | ss_125c_1v71 | ff_m40c_1v89 |
|---|---|---|---|
| bandwidth, C2 of 1.05 pF (MHz) | 1.69 to 2.89 | 1.77 to 2.87 | 1.81 to 2.85 |
| phase margin, C2 of 1.05 pF (deg) | 57.2 to 61.0 | 55.8 to 62.0 | 57.4 to 58.7 |
| bandwidth, C2 of 0.63 pF (MHz) | 1.65 to 2.81 | 1.71 to 2.84 | 1.78 to 2.77 |
| phase margin, C2 of 0.63 pF (deg) | 60.1 to 63.5 | 58.9 to 64.9 | 59.3 to 60.8 |

Runs: `signoff sim signoff/berylpll.toml model --corner CORNER` at each corner, extracted ring core and the schematic of every other block; the 0.63 pF figures come from a copy with that C2 and an earlier drawing of the core (stages in plain order, 0.6 % faster at the top of band 7 at ss_125c_1v71).
