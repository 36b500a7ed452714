# Bias

The bias block holds the two references of the PLL. The pump reference makes Ib = k·vdd/Rb, 38.5 uA at 1.8 V, and delivers it as the gate and drain of a diode-connected nfet_01v8 of W = 4 um, L = 1 um, which the charge pump copies. Rb is res_high_po, like the loop filter resistor, so Icp times R follows only the supply. The offset reference is a supply-independent and temperature-flat current that the block sinks from the v2i's reference cell through pref. Both turn on with en and are off, drawing well under 1 uA, while en is low.

## Ports

| Port | Direction | Function |
|---|---|---|
| en | in | high: both references on |
| nbias | out | gate and drain of the pump reference diode, nfet_01v8 4/1 carrying Ib |
| pref | inout | the offset reference current, sunk from the v2i's diode-connected reference cell |
| vdd, vss | inout | supply |

pref is a current interface. The bias block sinks 25 uA at typical through a cascoded nfet_01v8 sink, and the node sits where the v2i's reference cell puts it, about 1.1 V below vdd. The sink needs pref above 0.45 V, and pref must carry no other load.

## Pump reference

Four identical res_high_po units divide vdd to vk = vdd/4. An amplifier with a native nfet_03v3_nvt input pair, which works at an input of 0.45 V, drives the follower M45 so that the top of Rb (R14, about 47 kohm) sits at vk. The 9.6 uA through Rb is mirrored four times by pfet_01v8_lvt devices of L = 8 um into the nbias diode. Ib therefore scales with vdd and with 1/Rb, and the resistor corner and temperature coefficient move it from 38.5 uA times vdd/1.8 V by -17 % at the slow corner and +18 % at the fast corner, as intended. Against vdd/Rb, measured on a replica of Rb in the bench, it stays within 1.6 % at the three corners and 4.2 % at the cold slow crossing. Ib rises by 1.15 % per 1 % of supply rather than 1 %, because the mirror output sees the supply change across its source and drain.

## Offset reference

The offset reference is a current-mode bandgap. Each of the two branches (M10, M11) carries VBE/R1 + VT ln(8)/R2, from one pnp_05v5 of 3.4 by 3.4 um in branch qa and eight in parallel in branch qb. R1 is 240 kohm in each branch and R2 sets the share of the PTAT term, so that the current times any res_high_po resistance is flat in temperature. The v2i sets its transconductance with res_high_po as well, so its offset equivalent becomes a resistor ratio times a flat voltage, and neither the process corner nor the temperature coefficient of the resistor moves it. The design note on the temperature-flat offset reference records the choice and the offset equivalent over temperature.

The amplifier holding qa and qb equal uses a native input pair, which works at VBE from 0.5 to 0.85 V, over pfet_01v8_lvt loads at the same current density as the core devices, so that its output and its diode node sit at the same voltage and it has no systematic offset. Its 1 pF MIM capacitor on pg sets the dominant pole. M12 copies the branch current into the nb diode, and the sink M31 pulls four times that from pref through the cascode M32. All core and load devices have L = 4 um for gain, which keeps the supply sensitivity of pref below 0.014 % per 1 % at every corner and crossing.

## Start-up and enable

A bandgap of this kind also balances with its bipolars off, with both resistor branches carrying the same small current. The start-up pulls pg down through M27 until qa has risen close to a base-emitter voltage, sensed by the nfet_01v8 M26, and a weak pull-up (M25, 1/20) biases the detector. The start-up is off with en low.

With en low, M3 lifts pg and the core stops, M4, M5, M7 and M8 pull nb, ncas, the follower gate and nbias to vss, M9 opens the divider, and M6 disconnects the supply of the pump amplifier's loads and of the pump mirror. That switch is needed because a native device still conducts with its gate at 0 V. Both references settle within 0.65 us of en rising at every corner.

## Noise

The offset reference is the quietest way to make a supply-independent current, but not a quiet one. Its diode M30 (2/2 at 5.7 uA) and the sink M31 have strong flicker noise, and the pnp devices, R2 and the amplifier pair add to it. The v2i mirrors the reference up about 24 times into the ring, so the unfiltered reference gave 57 to 75 ps rms of jitter over the corners (model estimate, first cut). The v2i now filters pref at about 5 kHz before any copy of it reaches the ring or the v2i's own bias, which leaves 0.6 to 0.8 ps for the whole block, the pump reference included (see the v2i page and the model page). The block itself is unchanged.

## Results

Bench bias (benches/bias.sp), `signoff sim signoff/berylpll.toml bias` at each corner, schematic with estimated wire loads. The offset reference feeds the real v2i, with its pf filter and start-up switches, parked at vctrl = 0.85 V with vring held at 1.1 V, and the pump reference is read as the current of a replica of the pump mirror held at its gate voltage. Supply sensitivities are the larger side of a 1 % step.

| Figure | tt, 27 C, 1.80 V | ss, 125 C, 1.71 V | ff, -40 C, 1.89 V |
|---|---|---|---|
| pump reference Ib (uA) | 37.82 | 30.23 | 47.49 |
| Ib against vdd/Rb (%) | -1.60 | -1.10 | -1.46 |
| Ib change per 1 % of vdd (%) | 1.15 | 1.16 | 1.14 |
| offset reference (uA) | 25.45 | 22.22 | 29.03 |
| offset reference change per 1 % of vdd (%) | 0.0067 | 0.0086 | 0.0062 |
| settling after en, both within 1 % (us) | 0.52 | 0.63 | 0.41 |
| supply current with en low (uA) | 0.0008 | 0.021 | 0.0002 |
| supply power with en high (uW) | 146 | 115 | 186 |

The settling figure is sensitive to the ringing of the trapezoidal method in the kit's body-resistance networks, which the en edge excites (see the design note on trapezoidal ringing in the bias bench). With start-up switches of 2/0.15 in the v2i the same bench gave 2.49 us at typical, and 0.52 us with the gear method.

The same bench ran at the four crossing corners of the crossings page (`make crossings`, out folder /tmp/crossings2/bias, schematic). Ib ran from 31.97 uA at ss, -40 C, 1.71 V to 40.04 uA at ff, 125 C, 1.71 V, within -4.2 to +0.3 % of vdd/Rb. The offset reference moved by at most 0.014 %/% (ss, 125 C, 1.71 V with res and cap low), and the block drew at most 0.60 uA with en low (ff, 125 C, 1.71 V). The settling figure read 1.64 us at ff, 125 C, 1.71 V and 1.04 us at ss, 125 C, 1.71 V with res and cap low, over the limit of 1 us, although both references settle within 0.57 us there. That figure followed a numerical ringing of the current in the bench's ammeter on pref, described in the design note on settling read on a ringing ammeter. The bench now has 100 ohm of wire resistance in series with that ammeter and takes the last sample outside 1 %, and gives 0.41 to 0.63 us at the three corners and the four crossings (runs /tmp/coord/bias3 and /tmp/coord/biasx, schematic). The 25 uA of the offset reference comes from the v2i's supply and is counted in the v2i's power.
