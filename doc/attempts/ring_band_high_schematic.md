# ring_band_high_schematic

The first cut reached 1093.8 MHz at the top of band 7 at ss_125c_1v71, below the 1100 MHz that the project keeps on the schematic so that 800 MHz plus 3 % still holds at 0.75 of that speed after extraction. The cause and the approach are those of band_low: the v2i current, the MIM units and the devices all move the ring down at the slow corner, and the tuning range was widened. Band 7 carries no MIM unit, so only the v2i current at 1.25 V and the fixed node load move it.

Every attempt was run at held vctrl with the real bias, v2i, ring core and restorers (berylpll.characterise.chain), schematic with estimated wire loads, and the attempts are the same changes as those of band_low.

## Attempt 1

The v2i was raised to 0.412 mA/V with a 1.54 V offset equivalent, which leaves 1.150 mA at vctrl = 1.25 V at typical against 1.167 mA before. The ring units were narrowed to n 2.7/0.15 and p 5.4/0.15. A development run with the first cut's v2i showed that units of 0.85 of their width raise band 7 by 7.1 % at typical and band 0 by only 1.3 %, because band 7 sees the fixed load alone.

| Figure | Value |
|---|---|
| band 7 at 1.25 V, ss_125c_1v71 | 1130.5 MHz |

## Attempt 2

The v2i went to 0.415 mA/V and a 1.49 V offset equivalent (1.138 mA at 1.25 V at typical), with per-bit unit sizes for the overlap.

| Figure | Value |
|---|---|
| band 7 at 1.25 V, ss_125c_1v71 | 1121.9 MHz |

## Attempt 3

rv of 89.2 um (0.414 mA/V) and units of 3.69, 3.72 and 3.8 um, the schematic.

| Figure | Run | Value |
|---|---|---|
| f_high_mhz, ss_125c_1v71 | `signoff sim signoff/berylpll.toml ring --corner ss_125c_1v71` | 1121.02 MHz |
| f_high_mhz, tt_27c_1v80 | `signoff sim signoff/berylpll.toml ring --corner tt_27c_1v80` | 1338.22 MHz |

ring_band_high_schematic is met on the schematic with 1.9 % of margin. The margin is thin because the v2i's rows cap its transconductance at the fast corner and its offset below, so the current at the top of the window cannot grow without narrowing the bands.
