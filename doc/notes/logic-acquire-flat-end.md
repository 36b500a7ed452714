# logic: a pull-in that ends at a band's flat end

On the parameter file of the self-biased loop, overlap_3pct failed with the target 0.3 % below the end of band 3 (`python3 tb/run.py` on the sequencer as it stood before commit 69b89e7, which added the realignment below, recorded in commit 4f4603b). The pull-in from vmid reached 800 MHz in about 20 cycles, but with 16.7 ns of phase error, so UP kept running and vctrl went on into the table's flat part above 1.45 V and up to the rail. There the ring ran 0.3 % fast, which takes about 60 ps a cycle off the error, and the phase was back near zero only at the 300-cycle time-out. The fb count of the time-out was then exactly 300, so no neighbour was tried and the sequencer searched again, six times. A longer time-out (400 cycles) was tried and did not help, because once the error crosses zero the loop winds down through the same flat part.

ACQUIRE now restarts the dividers once when two windows in a row count exactly 32 fb edges while the phase still slips. The loop then starts from a small phase error at the right frequency and locks in band 3 at 1.440 V. Windows of 31 or 33 edges do not realign, because a pull-in still under way can count them, and in neighbour_band a realignment at 5 % off the target let lock rise with the ring 0.15 % off. A relock from LOCKED keeps its phase, so a reference step still never resets the dividers (reference_step_sweep).
