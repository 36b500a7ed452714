# START shorter than the v2i's start-up

The quieter v2i puts 25 pF of MIM on its offset filter node pf. At en the bias block's 25 uA reference has to pull pf about 1.26 V down from vdd, so the ring current comes within 1 % only 2.28, 2.90 and 1.82 us after en at tt, ss and ff (the model bench's start-up run of bias and v2i), against 0.46 to 1.0 us before. START lasted 50 reference cycles (1 us), so the band search counted a ring that was still speeding up, picked a band too low, and the cold start took 24.7 us at ss and 24.0 us at ff against the 20 us limit.

START now lasts 200 cycles (4 us), which covers the slowest start with 1.1 us to spare. The cold start grows by 3 us (10.82 us at typical in the logic bench on the committed parameter file). A start-up pull-down on pf that stops at a replica of the offset diode would keep 1 us, but was not built.
