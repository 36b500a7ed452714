# Restorer

The restorer turns a ring tap, which swings between vss and vring, into a full-swing clock from vdd. The tap is coupled through a MIM capacitor (Cc) onto the input x of a small inverter. A diode-connected replica of that inverter sits at its switching point, and x is biased from the replica through a res_high_po resistor (Rb). The tap therefore crosses the switching point at its own mean level, and two more inverters square the edges. The output is the complement of the tap.

The bias path is linear, so x keeps the half-wave symmetry of the tap, and the duty depends on the tap waveform and the last two stages rather than on the bias. The high-pass corner of Rb with Cc and the x node is about 125 MHz, well below the lowest band. ph0 drives the restorer whose output clocks div2 and outbuf, and ph1 to ph4 each carry an identical restorer with its output left open, so that all five taps see the same load.

## Ports

| Port | Direction | Function |
|---|---|---|
| in | in | ring tap |
| out | out | full-swing clock, complement of the tap |
| vring | inout | not connected inside the cell, kept for the shared interface |
| vdd | inout | supply |
| vss | inout | ground |

## Devices

| Device | Size | Reason |
|---|---|---|
| Cc, cap_mim_m3_1 | 3 x 3 um, 20 fF nominal | several times the x node, so the tap reaches x with little loss |
| Rb, res_high_po | 0.35 x 50 um, about 50 kohm | linear bias, 1.3 ns with Cc |
| replica Mrn, Mrp | n 0.42/0.15 um, p 0.84/0.15 um | copy of the first inverter |
| first inverter M1n, M1p | n 0.42/0.15 um, p 0.84/0.15 um | small, since its crossover current flows through much of the cycle |
| second inverter M2n, M2p | n 0.6/0.15 um, p 1.2/0.15 um | |
| third inverter M3n, M3p | n 1.2/0.15 um, p 2.6/0.15 um | drives about 20 fF, p to n ratio trimmed for 50 % duty |

Cc faces the tap with its bottom plate (metal3). The wire loads are 2 fF on x and on out and 1 fF on the two inner nets. The tap sees Cc in series with the x node, about 4 fF, and the same on every tap.

## Results

From the ring bench (schematic), with the ph0 restorer driving 20 fF for the div2 clock input, the outbuf input and the wire between them.

| Figure | tt_27c_1v80 | ss_125c_1v71 | ff_m40c_1v89 |
|---|---|---|---|
| duty near 600 MHz (%) | 50.46 | 49.60 | 50.41 |
| duty near 800 MHz (%) | 50.51 | 49.62 | 50.50 |
| duty at the top of band 7 (%) | 50.22 | 49.61 | 50.49 |
| power of the five restorers near 800 MHz (mW) | 0.37 | 0.34 | 0.46 |

At the four crossing corners of the ring bench (slow and cold, fast and hot at 1.71 V, and both process corners with the passives swapped) the duty stayed between 48.49 and 51.46 % (`make crossings` with CROSSING_BENCHES="v2i lpf ring", the third pass of the crossings page, run before commit db5f2cc, schematic).
