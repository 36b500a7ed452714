# bias: a temperature-flat offset reference

The offset was first to come from a delta-VGS/R or constant-gm cell. Such a current is proportional to absolute temperature, while the offset has to track the v2i transconductance, which is 12/Rv with Rv of res_high_po. The offset equivalent (the offset current divided by the transconductance) would then have moved from about 1.28 V at -40 C to 2.19 V at 125 C by hand estimate (that cell was not simulated), and the lock point would have left its band as the die warmed.

The offset reference is now a current-mode bandgap. Each of its two branches carries VBE/R1 + VT ln(8)/R2, from one vertical pnp_05v5 on one side and eight on the other, with R1 and R2 of res_high_po and a native-pair amplifier that holds the two branch voltages equal. R2 is chosen so that the current times any res_high_po resistance is flat in temperature. The v2i builds its offset, its level shift and its bleed from copies of this current and sets its transconductance with Rv of the same resistor type, so the offset equivalent is a ratio of resistances times a flat voltage. It follows neither the temperature coefficient nor the process corner of res_high_po, and the pump reference stays the separate k vdd/Rb current.

The v2i bench with the real bias block (schematic, rows at temp = -40, 27 and 125 C) gave these offset equivalents in volts:

| Corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt, 1.80 V | 1.665 | 1.658 | 1.651 |
| ss, 1.71 V | 1.748 | 1.736 | 1.724 |
| ff, 1.89 V | 1.588 | 1.587 | 1.580 |
