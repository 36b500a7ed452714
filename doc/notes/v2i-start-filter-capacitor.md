# v2i: the large filter capacitor slows the start

C20, 25 pF of MIM from pf to vdd, lowers the offset filter's corner to about 1.2 kHz and its resistor noise to 0.2 ps. While en is low, pref and pf stand at vdd so that the cells are off, and when en rises the bias block's 25 uA alone pulls C20 and the cell gates down by 1.1 to 1.35 V. That takes 1.4 to 1.7 us, and the start-up timer, whose current comes from vbn and so from pf, releases the filter switches only after it. The model's start-up deck gives the ring current within 1 % of its final value 2.28, 2.90 and 1.82 us after en at tt, ss and ff (`signoff sim signoff/berylpll.toml model` at each corner in runs before commit 82d3bae, schematic), against 0.46 to 1.0 us before, and the same 2.83 us at ss with C20 alone added to the previous design (the same command at ss_125c_1v71 in a run before commit 82d3bae). The logic's start state lasts 1 us, so the first band search at ratio 12 runs before the ring has its current: search_fail is set once and lock_time reads 24.7 us at ss_125c_1v71 and 24.0 us at ff_m40c_1v89 against 20 us.

Fixed in the logic: START now lasts 200 reference cycles (4 us), see the note on START and the v2i's start-up. A pull-down on pref that stopped at a fixed source-gate voltage was tried (development runs of the model's start-up deck with ngspice on the working netlists): it cut the start to 1.55 us at typical but left pf far from its level at the slow corner, because the detector's threshold follows the pfet threshold and the target does not. What is needed is a pull-down that stops at a replica of the offset diode carrying the reference current, or a start state that waits for the v2i.
