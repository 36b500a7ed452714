# V-to-I converter

The v2i turns the loop filter voltage vctrl into the ring supply current iring = Gm (vctrl + 1.50 V), with Gm = 0.413 mA/V at typical: 0.81 mA at vctrl = 0.45 V, 0.97 mA at 0.85 V and 1.14 mA at 1.25 V. The whole of iring flows from vdd into vring through cascoded pfet_01v8 cells of 130/1 under 130/0.5 cascodes. Eight cells (M32, M34) share the gate g that an amplifier drives, and 10.6 cells (M12, M14, M16) carry the offset. Every cascode gate sits on vcas, which leaves about 0.2 V across each source device. vctrl sees only the gate of a native input device.

The offset cells take their gate from pf, a copy of the offset reference pref that is low-pass filtered at about 5 kHz, so the noise of the bias block's reference and of the v2i's own reference cell does not reach the ring. The same filtered line biases the level shift and the local bias of the amplifier and the cascodes.

The sheet (xschem/v2i.sch) is drawn with the amplifier on the left, the reference cell, Rv and the level shift in the middle, and the cells into vring on the right, so the loop from g through x and xs back to the amplifier can be followed on wires. The two filters and the start-up timer are drawn below the cells. Bias lines, supplies and the enable lines are labels.

## Ports

| Port | Direction | Function |
|---|---|---|
| vctrl | in | control voltage, a gate load only |
| en | in | high: on. Low: no current into vring |
| pref | inout | the diode-connected reference cell that the bias block's offset current flows through |
| vring | inout | ring supply, fed by the cascoded cells |
| vdd, vss | inout | supply |

## Transfer

The amplifier drives g so that the reference cell M30 (two cells, 260/1, cascoded like the array) holds x at vctrl minus 0.15 V across Rv (R1, about 9.7 kohm of res_high_po). The 0.15 V comes from a 3 uA cascoded slice of the filtered reference (M40, M41) through R2 between xs, the node that the amplifier compares with vctrl, and x. It gives the reference cell's cascode room up to vctrl = 1.45 V at 1.71 V. A 5 pF MIM capacitor C1 bypasses R2, which keeps its pole out of the loop and shunts the noise of R2 and of the slice above about 0.8 MHz.

The array copies the reference cell four times, so Gm = 4/Rv. The reference cell carries x/Rv less the slice, 31 to 114 uA across the window at typical, and the amplifier's loop gain follows that current. The offset cells carry 2.5 times the 25 uA reference current per cell, about 0.68 mA at typical. Every part of the offset is a copy of the bias block's offset current times a res_high_po resistance, so the offset equivalent does not follow temperature (the design note on the temperature-flat offset reference gives the principle). Below about vctrl = 0.2 V the vctrl cells turn off and the offset cells alone keep the ring running, with 0.68 mA at typical.

The absolute current scales as 1/res_high_po, like Gm. At ss_125c_1v71 (resistors high and hot) the window runs from 0.70 to 0.97 mA, and at ff_m40c_1v89 (resistors low and cold) from 0.93 to 1.32 mA.

The offset and Gm set each band's span. The first cut had Gm = 0.401 mA/V, 7 offset cells and a 1.66 V offset equivalent, and its bands did not reach from 580 MHz at the fast corner to 1100 MHz at the slow corner (see the ring core's note on the band range over the corners). Gm and the offset equivalent were then set to the widest span that keeps the fitted Gm at most 0.5 mA/V and the offset equivalent at least 1.4 V at the fast corner, at -40 C and at 125 C, and the present design keeps both within 0.3 % of those values.

The first cut copied the reference cell twelve times and added a 25 uA bleed sink at x that raised the reference cell's current. Both multiplied the noise of every current at x, and of the bleed's own nmos mirror, by twelve. Four copies with a four times larger reference current give the same Gm, and the 0.3 mA that the bleed added to the offset now comes from filtered offset cells.

## Amplifier

The amplifier is a folded cascode with a native nfet_03v3_nvt input pair, which works with inputs from 0.3 V to above 1.45 V. Each input has its own 16 uA tail, and R3 (6 um, about 7 kohm) between the two sources degenerates the pair. The folding sources are 80/2 for gain, and the wide and short pfet cascodes keep them saturated. The tails, their diode M71 and the copies for vcas and vbp are 4 um long, and the nfet mirror is 4/2, because the degeneration turns their current noise, mostly flicker, into input noise. The dominant pole is the gate load on g (about 8 pF), and the next one sits at x, where Rv meets the drain of the reference cell and C1. From vctrl to iring the bandwidth is 35 to 66 MHz, and the lag at the 1.32 MHz crossover of the PLL is 0.9 to 2.8 degrees, which the loop model includes through its fitted v2i poles.

## Filters and start-up

pf reaches pref through R4 to R7, four res_high_po segments of 1000 um (4 Mohm), and the 7.4 pF of cell gates on pf complete the low pass, with its corner near 5 kHz. The thermal noise of the resistors is what the filter leaves, about 2.5 ps rms of jitter at typical, and for the same capacitance it falls as the square root of the resistance. vcas reaches the diode M74 through R8 and R9 (2 Mohm), which keeps the noise of its current source and the swing that the array's cascodes couple from g off the cascode gates. The second filter also takes 1.5 to 1.8 degrees off the lag at 1.32 MHz.

Without help pf would settle for about 40 us after en. The nfet switches M18 and M19 (1/0.15) short both filters while tsw is high. The timer node t is held at vdd by M20 while en is low and discharged after en by M21, 1/30 of the vbn diode's current, into C3 (0.5 pF). Two inverters turn tsw off with a clean edge 0.8 to 1.4 us after en over the corners, after pref and pf have settled, and the ring current moves by less than 0.3 % as the switches open. Nothing on pf or on vcas carries a dc current, so after start-up both sit within 0.2 mV of their sources.

## Supply rejection and headroom

Each cell keeps its own cascode, so the copy ratio does not depend on vring. M74, a diode-connected pfet_01v8 of 8/2 carrying 8 uA, sets vcas 1.15 to 1.4 V below vdd over the corners, and a 2.9 pF MIM capacitor holds vcas to vdd against steps on vring. pf sits on the gates of cells whose sources are at vdd, so above the filter's corner it follows vdd as pref does below it. With vring held, the ring current moves by about 0.01 % per 1 % of supply. The cells keep 99 % of their current up to vring = 1.44 V at ss_125c_1v71 with vctrl = 1.25 V, and the incremental gm stays within 10 % up to 0.23 V above the window there.

When the ring starts from its dc operating point, vring falls from about 1.4 V to 1.1 V, and vcas and the amplifier take over 100 ns to recover. The ring, pushing and drift benches therefore hold vring through the operating point at the level where it settles (see the note on the ring bench's held vring).

## Enable

With en low, M3 and M4 pull pref and g to vdd, the closed switch M18 takes pf with pref, M5 rests vcas at vss (and vcd with it through M19), and M8 opens the supply of the cascode bias diode. No current flows into vring. With the bias block and vring held, the ring current settles within 1 % in 0.61, 1.0 and 0.46 us of en at tt, ss and ff (development runs of the model's start-up deck on the present netlists), against 0.35 to 0.41 us before the filters, because the switches pass the large first step on pf more slowly than a direct connection.

## Noise

The v2i and its cascoded source set most of the PLL's jitter. The model bench takes the noise on vring from a .noise run of bias and v2i at the 800 MHz lock point, with the ring standing as its small-signal load, and turns it into phase noise through the ring's frequency per volt of vring and the loop's high pass. All figures are model estimates from simulated sensitivities and device noise, from `signoff sim signoff/berylpll.toml model` at each corner on the schematic, the first cut before the filters and the present design after them.

| Source of jitter at 800 MHz (ps rms, estimate) | tt_27c_1v80 | ss_125c_1v71 | ff_m40c_1v89 |
|---|---|---|---|
| v2i and its source, first cut | 20.5 | 25.7 | 17.5 |
| bias through the v2i and the pump, first cut | 56.6 | 75.1 | 46.5 |
| v2i and its source | 5.68 | 7.07 | 4.67 |
| bias through the v2i and the pump | 0.61 | 0.82 | 0.47 |

The first-cut figures come from the model before it counted resistor and bipolar noise, which adds about 4 ps to the bias row at typical. At typical the largest remaining parts are the reference cell M30 (2.6 ps), the filter resistors R4 to R7 (2.5 ps together), the folding sources (1.9 ps together), the offset cells' own noise (1.8 ps together), the amplifier's mirror (1.7 ps together), the input pair (1.5 ps together) and the slice M40 (1.4 ps).

## Results

Bench v2i (benches/v2i.sp), `signoff sim signoff/berylpll.toml v2i` at each corner, schematic with estimated wire loads, with the real bias block. vctrl is swept from 0.45 to 1.25 V with vring held at 1.1 V and at 1.31 V, and the figure is the worse of the two where they differ. The supply run moves bias and v2i together with vring held at 1.1 V and vctrl at 0.85 V.

| Figure | tt, 27 C, 1.80 V | ss, 125 C, 1.71 V | ff, -40 C, 1.89 V |
|---|---|---|---|
| fitted Gm (mA/V) | 0.413 | 0.346 | 0.493 |
| largest deviation of the incremental Gm (%) | 0.19 | 0.23 | 0.20 |
| offset equivalent (V) | 1.501 | 1.562 | 1.438 |
| offset equivalent at -40 / 125 C (V) | 1.508 / 1.495 | 1.583 / 1.562 | 1.438 / 1.431 |
| mirror headroom above 1.25 V (V) | 0.34 | 0.23 | 0.44 |
| highest vring at 99 % of the current (V) | 1.56 | 1.44 | 1.67 |
| ring current change per 1 % of vdd (%) | 0.008 | 0.009 | 0.007 |
| bandwidth from vctrl to iring (MHz) | 48.5 | 34.7 | 65.6 |
| lag at 1.32 MHz (degrees) | 1.6 | 2.8 | 0.9 |
| supply power beside iring (uW) | 360 | 293 | 440 |

The fitted Gm at the fast corner lies 1.5 % below the 0.5 mA/V of v2i_gm, and the offset equivalent at the fast corner and 125 C 2.2 % above the 1.4 V of v2i_offset_temperature, so neither can move further to widen the bands.

At the four crossing corners of the crossings page (`make crossings`, out folder /tmp/crossings3/v2i, schematic) every row is met. Gm runs from 0.369 to 0.462 mA/V and the offset equivalent from 1.428 V (ff, 125 C, 1.71 V, 28 mV above its bound) to 1.583 V. The mirror headroom is smallest at ss, 125 C, 1.71 V with res and cap low, 0.208 V against 0.2 V, and the lag is at most 2.78 degrees.

The pushing bench (python3 -m berylpll.characterise pushing) runs bias, v2i, ring_core and the five restorers on one supply at a held vctrl, with vring held through each operating point at the level where it settles. It finds the band by three binary steps on the frequency at vmid and solves vctrl for 800 MHz, then moves vdd by 1 % with 200 time steps a cycle. It gave 0.025 %/% at typical (band 4, vctrl = 0.953 V, vring = 1.11 V), 0.040 %/% at ss_125c_1v71 (band 6, 0.674 V, 1.01 V) and 0.014 %/% at ff_m40c_1v89 (band 2, 0.925 V, 1.16 V), against the specification's limit of 0.3 %/% (`signoff sim signoff/berylpll.toml pushing` at each corner, schematic). On the extracted ring core it gave 0.026 %/% at typical (band 5, vctrl 0.871 V, vring 1.10 V), 0.042 %/% at ss_125c_1v71 (band 6, 0.935 V, 1.03 V) and 0.018 %/% at ff_m40c_1v89 (band 3, 0.934 V, 1.15 V), from `signoff sim signoff/berylpll.toml pushing --corner CORNER` at each corner.
