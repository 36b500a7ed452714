# logic: the realignment fired on a count from before the search

ACQUIRE restarts the dividers once when two windows in a row count exactly 32 fb edges while the phase still slips. The earlier of the two windows is held in the lock monitor's last count, which was never cleared on entry to a state. START and SEARCH do not run the monitor, so after a relock through SEARCH the last count was still the 32 of the last window in LOCKED, at the old band or ratio. The first window of the new ACQUIRE then needed only its own 32 edges and a slip to realign.

In the relock case of the logic testbench (bands 30 % lower while locked at 16) div_rst pulsed 32 cycles into ACQUIRE, at 25.06 µs against ACQUIRE at 24.42 µs, and a write from ratio 16 to 14 while locked did the same. That spent the one realignment of the band on a count that belonged to another band.

The last count is now cleared on entry to START, SEARCH and ACQUIRE and at an ACQUIRE time-out, so only windows of the band and ratio being tried can realign. Entry to LOCKED takes the lock window itself as the last count, because the slip check in LOCKED uses it to choose between ACQUIRE and SEARCH, and a cleared count would send a burst of slips in the first window to SEARCH. In both relocks the realignment still comes, 64 cycles into ACQUIRE, where two windows of the new band count 32 with the phase still slipping, so the relock case now locks 0.64 µs later (26.98 against 26.34 µs). relock_fresh_count holds both changes and fails on the earlier sequencer.
