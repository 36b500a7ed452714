# ring_mismatch: phase spacing missed under mismatch

The first 30-sample run of the ring_mismatch bench at tt_27c_1v80 (`signoff sim signoff/berylpll.toml ring_mismatch --corner tt_27c_1v80 --samples 30`) gave 55.58 ps at the mean plus 3 sigma, against the stretch limit of 8 ps. Without mismatch the extracted core leaves at most 1.93 ps.

The restorers set most of it. Each restorer biases its input at the switching point of a replica inverter, and the replica and the first inverter are minimum devices (n 0.42/0.15 um, p 0.84/0.15 um), so their threshold mismatch (68 mV in one device of sample 1) moves the crossing of a tap that slews about 3 V/ns by tens of picoseconds. One signed pair has a sigma of 18.9 ps at the restorer outputs against 4.65 ps at the taps. The taps alone still give 15.56 ps at the mean plus 3 sigma, so the ring devices miss the row too.

No fix is applied. Halving the restorer's share needs four times the gate area of its replica and first inverter, which adds crossover current and loads the coupling capacitor. Halving the taps' share needs four times the gate area in every stage, and the ring core's band 7 keeps only 27 % over 800 MHz at the slow corner, which that capacitance would take. The row is a stretch row and stays printed with its figure.
