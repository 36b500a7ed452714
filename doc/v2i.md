# V-to-I converter

The v2i turns the loop filter voltage vctrl into the ring supply current iring = Gm (vctrl + 1.50 V), with Gm = 0.414 mA/V at typical: 0.81 mA at vctrl = 0.45 V, 0.97 mA at 0.85 V and 1.14 mA at 1.25 V. The whole of iring flows from vdd into vring through cascoded pfet_01v8 cells, 12 whose common gate g is driven by an amplifier and 6.3 whose gate is pref, the offset reference from the bias block. A cell is a 130/1 source under a 130/0.5 cascode, and every cascode gate sits on vcas, which leaves about 0.2 V across each source device. vctrl sees only the gate of a native input device.

The sheet (xschem/v2i.sch) is drawn with the amplifier on the left, the reference cell, Rv, the level shift and the bleed in the middle, and the cells into vring on the right, so the loop from g through x and xs back to the amplifier can be followed on wires. Bias lines, supplies and the enable lines are labels. The local bias and the enable devices sit below.

## Ports

| Port | Direction | Function |
|---|---|---|
| vctrl | in | control voltage, a gate load only |
| en | in | high: on. Low: no current into vring |
| pref | inout | the diode-connected reference cell that the bias block's offset current flows through |
| vring | inout | ring supply, fed by the cascoded cells |
| vdd, vss | inout | supply |

## Transfer

The amplifier drives g so that the reference cell M30, cascoded like the array cells, holds x at vctrl minus 0.15 V across Rv (R1, about 29 kohm of res_high_po). The 0.15 V comes from a 3 uA cascoded slice of pref through R2 between xs, the node that the amplifier compares with vctrl, and x. It gives the reference cell's cascode room up to vctrl = 1.45 V at 1.71 V. A 0.8 pF MIM capacitor bypasses R2 so that its pole stays out of the loop.

A cascoded sink (M46, M47) bleeds 25 uA from x, so the reference cell carries x/Rv plus the bleed, 30 to 55 uA over the window instead of 4 to 50 uA. Each of the 12 array cells copies that current, and Gm = 12/Rv. The bleed holds the loop gain, and with it the loop bandwidth, within 2:1 across the window, and it carries about half a volt of the offset. The offset cells carry the rest, 2.5 times the 25 uA reference current per cell, in a device of 4 cells (M12) and one of 2.3 cells (M14). Every part of the offset is a copy of the bias block's offset current times a res_high_po resistance, so the offset equivalent does not follow temperature (the design note on the temperature-flat offset reference gives the figures). Below about vctrl = 0.3 V the vctrl cells turn off and the offset cells alone keep the ring running, with about 0.4 mA at typical.

The absolute current scales as 1/res_high_po, like Gm. At ss_125c_1v71 (resistors high and hot) the window runs from 0.70 to 0.97 mA, and at ff_m40c_1v89 (resistors low and cold) from 0.93 to 1.32 mA, against 0.81 to 1.14 mA at typical.

The offset and Gm set each band's span. The first cut had Gm = 0.401 mA/V, 7 offset cells and a 1.66 V offset equivalent, and its bands did not reach from 580 MHz at the fast corner to 1100 MHz at the slow corner (see the ring core's note on the band range over the corners). Rv was shortened from 92 to 89.2 um and M14 and M15 from 390 to 300 um, which gives the widest span per band that keeps the fitted Gm at most 0.5 mA/V and the offset equivalent at least 1.4 V at the fast corner, at -40 C and at 125 C.

## Amplifier

The amplifier is a folded cascode with a native nfet_03v3_nvt input pair, which works with inputs from 0.3 V to above 1.45 V. Each input has its own 14 uA tail, and R3 between the two sources degenerates the pair to set the loop bandwidth. The folding sources are 80/2 for gain, the wide and short pfet cascodes keep them saturated, and the nfet mirror is kept small (2/1) so that its pole lies above 100 MHz. The dominant pole is the gate load on g (about 10 pF), and the next one sits at x, where Rv meets about 120 fF. A development loop-gain run with the loop broken at the amplifier input (schematic, ideal pref current) gave 60 to 67 dB of dc gain and 44 to 56 degrees of phase margin over the window and the three corners. From vctrl to iring the bandwidth is 26 to 44 MHz, and the lag at the 1.32 MHz crossover of the PLL is 2 to 4 degrees, which the loop model should include.

## Supply rejection and headroom

Each cell keeps its own cascode, so the copy ratio does not depend on vring, and the local bias (M70 to M77) is derived from pref. M74, a diode-connected pfet_01v8 of 8/2 carrying 8 uA, sets vcas 1.15 to 1.4 V below vdd over the corners, and a 2.9 pF MIM capacitor holds vcas to vdd against steps on vring. With vring held, the ring current moves by about 0.01 % per 1 % of supply. The cells keep 99 % of their current up to vring = 1.45 V at ss_125c_1v71 with vctrl = 1.25 V, and the incremental gm stays within 10 % up to 0.22 V above the window there.

When the ring starts from its dc operating point, vring falls from about 1.4 V to 1.1 V, and vcas and the amplifier take over 100 ns to recover. The ring, pushing and drift benches therefore hold vring through the operating point at the level where it settles (see the note on the ring bench's held vring).

## Enable

With en low, M3 and M4 pull pref and g to vdd, M5 rests vcas at vss, and M8 opens the path through the cascode bias diode. No current flows into vring, and the v2i draws 0.1 nA at typical and 50 nA at ff, 125 C. vcas starting from vss lets M74 charge it quickly when en rises, and in a development run with the bias block and vring held at 1.1 V the ring current settled within 1 % in 0.35 to 0.41 us of en at the three corners and both crossings.

## Results

Bench v2i (benches/v2i.sp), schematic with estimated wire loads, with the real bias block. vctrl is swept from 0.45 to 1.25 V with vring held at 1.1 V and at 1.31 V, and the figure is the worse of the two where they differ. The supply run moves bias and v2i together with vring held at 1.1 V and vctrl at 0.85 V.

| Figure | tt, 27 C, 1.80 V | ss, 125 C, 1.71 V | ff, -40 C, 1.89 V |
|---|---|---|---|
| fitted Gm (mA/V) | 0.414 | 0.347 | 0.493 |
| largest deviation of the incremental Gm (%) | 1.02 | 1.93 | 0.66 |
| offset equivalent (V) | 1.498 | 1.557 | 1.434 |
| offset equivalent at -40 / 125 C (V) | 1.504 / 1.491 | 1.579 / 1.557 | 1.434 / 1.427 |
| mirror headroom above 1.25 V (V) | 0.33 | 0.22 | 0.44 |
| highest vring at 99 % of the current (V) | 1.56 | 1.45 | 1.67 |
| ring current change per 1 % of vdd (%) | 0.009 | 0.011 | 0.010 |
| bandwidth from vctrl to iring (MHz) | 33.9 | 25.7 | 43.7 |
| lag at 1.32 MHz (degrees) | 3.0 | 4.0 | 2.3 |
| supply power beside iring (uW) | 345 | 284 | 417 |

The figures come from `signoff sim signoff/berylpll.toml v2i` at each corner. The fitted Gm at the fast corner lies 1.3 % below the 0.5 mA/V of v2i_gm, and the offset equivalent at the fast corner and 125 C 1.9 % above the 1.4 V of v2i_offset_temperature, so neither can move further to widen the bands.

The crossings below were run on the first cut (Gm 0.401 mA/V, 7 offset cells) and have not been repeated. At the crossing ss, -40 C, 1.71 V the bench gave Gm = 0.366 mA/V, an offset equivalent of 1.747 V, 0.74 % linearity and 0.27 V of mirror headroom. At ff, 125 C, 1.71 V it gave 0.440 mA/V, 1.576 V, 1.93 %, 0.20 V of mirror headroom, vring up to 1.43 V and a lag of 4.0 degrees.

The pushing bench (python3 -m berylpll.characterise pushing) runs bias, v2i, ring_core and the five restorers on one supply at a held vctrl, with vring held through each operating point at the level where it settles. It finds the band by three binary steps on the frequency at vmid and solves vctrl for 800 MHz, then moves vdd by 1 % with 200 time steps a cycle. It gave 0.024 %/% at typical (band 4, vctrl = 0.952 V, vring = 1.11 V), 0.039 %/% at ss_125c_1v71 (band 6, 0.676 V, 1.01 V) and 0.013 %/% at ff_m40c_1v89 (band 2, 0.924 V, 1.16 V), against the specification's limit of 0.3 %/% (`signoff sim` at each corner, schematic, 31 to 39 s of one core).
