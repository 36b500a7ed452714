# restorer: duty pulled to 60 % by its own bias path

The first restorer biased its input inverter through a long-channel nfet and pfet pair from its own output, the usual self-biased inverter. With a symmetric 0.55 V sine at its input it gave 57 to 61 % duty at 600 MHz and 1.4 GHz on all three corners in a development run (schematic). The bias devices see the full output swing, conduct harder on one half of the cycle than on the other, and so pulled the mean input about 0.12 V below the switching point. The input is now biased through a 50 um res_high_po (about 50 kohm) from a diode-connected replica of the first inverter. The resistor only sees the coupled tap swing and is linear, so the input keeps the half-wave symmetry of the tap, and the ring bench gives 49.6 to 50.5 % over the corners.
