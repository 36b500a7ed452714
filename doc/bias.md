# Bias

The bias block holds the offset reference of the PLL, a supply-independent and temperature-flat current that it sinks from the v2i's offset diode through pref. It turns on with en and is off, drawing well under 1 uA, while en is low. The pump takes its reference from the v2i (ipump, a copy of the ring current at 1/24), so the block has no pump reference of its own.

## Ports

| Port | Direction | Function |
|---|---|---|
| en | in | high: on |
| pref | inout | the offset reference current, sunk from the v2i's diode-connected offset diode |
| vdd, vss | inout | supply |

pref is a current interface. The bias block sinks 25 uA at typical through a cascoded nfet_01v8 sink, and the node sits where the v2i's degenerated offset diode puts it, 0.54 V at typical and at ff_m40c_1v89 and 0.59 V at ss_125c_1v71. The sink's cascode needs pref above about 0.45 V, and pref must carry no other load.

## Offset reference

The offset reference is a current-mode bandgap. Each of the two branches (M10, M11) carries VBE/R1 + VT ln(8)/R2, from one pnp_05v5 of 3.4 by 3.4 um in branch qa and eight in parallel in branch qb. R1 is 240 kohm in each branch and R2 sets the share of the PTAT term, so that the current times any res_high_po resistance is flat in temperature. The v2i sets its transconductance with res_high_po as well, so its offset equivalent becomes a resistor ratio times a flat voltage, and neither the process corner nor the temperature coefficient of the resistor moves it. The design note on the temperature-flat offset reference records the choice and the offset equivalent over temperature.

The amplifier holding qa and qb equal uses a native input pair, which works at VBE from 0.5 to 0.85 V, over pfet_01v8_lvt loads at the same current density as the core devices, so that its output and its diode node sit at the same voltage and it has no systematic offset. Its 1 pF MIM capacitor on pg sets the dominant pole. M12 copies the branch current into the nb diode, and the sink M31 pulls four times that from pref through the cascode M32. All core and load devices have L = 4 um for gain, which keeps the supply sensitivity of pref below 0.014 % per 1 % at every corner and crossing.

## Start-up and enable

A bandgap of this kind also balances with its bipolars off, with both resistor branches carrying the same small current. The start-up pulls pg down through M27 until qa has risen close to a base-emitter voltage, sensed by the nfet_01v8 M26, and a weak pull-up (M25, 1/20) biases the detector. The start-up is off with en low.

With en low, M3 lifts pg and the core stops, and M4 and M5 pull nb and ncas to vss. The offset reference alone settles within about 0.23 us of en rising. With the v2i's start pull-down on pref it settles within 0.52 us at every corner.

## Noise

The offset reference is the quietest way to make a supply-independent current, but not a quiet one. Its diode M30 (2/2 at 5.7 uA) and the sink M31 have strong flicker noise, and the pnp devices, R2 and the amplifier pair add to it. The v2i mirrors the reference up about 24 times into the ring, so the unfiltered reference gave 57 to 75 ps rms of jitter over the corners (model estimate, first cut). The v2i now filters pref at about 1.2 kHz before any copy of it reaches the ring or the v2i's own bias, which leaves 0.14 to 0.15 ps for the whole block (model estimate, `signoff sim signoff/berylpll.toml model` at each corner in runs before commit 82d3bae, schematic; see the v2i page). The block itself is unchanged.

## Results

Bench bias (benches/bias.sp), `signoff sim signoff/berylpll.toml bias -j 3` at the three corners on commit a0241b2, schematic with estimated wire loads. The offset reference feeds the real v2i, with its pf filter and start-up switches, parked at vctrl = 0.85 V with vring held at 1.1 V and the pump node at 0.7 V. Supply sensitivities are the larger side of a 1 % step.

| Figure | tt, 27 C, 1.80 V | ss, 125 C, 1.71 V | ff, -40 C, 1.89 V |
|---|---|---|---|
| offset reference (uA) | 25.44 | 22.21 | 29.03 |
| offset reference change per 1 % of vdd (%) | 0.010 | 0.015 | 0.0076 |
| settling after en within 1 % (us) | 0.36 | 0.52 | 0.24 |
| supply current with en low (uA) | 0.00007 | 0.0029 | 0.00002 |
| supply power with en high (uW) | 47.7 | 39.6 | 57.7 |

The supply sensitivity of pref rose from 0.0067 to 0.010 %/% at typical and from 0.0086 to 0.015 %/% at the slow corner when the v2i's offset diode gained its source resistor, because pref fell by about 0.15 V and the sink's cascode kept less drain voltage. The settling figure is sensitive to the ringing of the trapezoidal method in the kit's body-resistance networks, which the en edge excites (see the design note on trapezoidal ringing in the bias bench, the note on settling read on a ringing ammeter for the 100 ohm of wire resistance in series with the bench's ammeter on pref, and the note on trapezoidal ringing back with the v2i's start circuit for the Gear integration of the settling transient). The 25 uA of the offset reference comes from the v2i's supply and is counted in the v2i's power.
