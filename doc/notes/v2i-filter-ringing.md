# v2i: trapezoidal ringing in the bias bench

With the filters in place the bias bench reported a settling time of 2.5 us at tt_27c_1v80 or at ff_m40c_1v89, depending on small changes to the filter, against its limit of 1 us. The current into pref alternated by about 3 % from one time step to the next and decayed over several microseconds, while every node voltage had settled. This is the ringing of the trapezoidal method, and it appeared only while both filter resistors of the kit were in the circuit. With a res_xhigh_po filter resistor, whose body is a voltage-dependent expression, it appeared at typical as well (development runs of the bias deck with ngspice on the working netlists).

The mode that rings lives in the kit's body-resistance networks and is excited by the en edge. Its share in the current into pref grew with the junctions of the start-up switches on pref and vcas. With switches of 2/0.15 the bias bench (`signoff sim signoff/berylpll.toml bias`) gave 2.49 us at tt_27c_1v80, and the same deck with the gear method gave 0.52 us. The filters now use res_high_po, in segments of 1000 um (R4 to R7 and R8, R9), and the switches are 1/0.15. The bias bench then gives 0.52, 0.63 and 0.41 us at tt, ss and ff. The ringing is numerical, but the settling figure rests on it, so a change to either filter or switch must be followed by the bias bench at all three corners.

The crossings later showed the same alternation at ff, 125 C, 1.71 V and at ss, 125 C, 1.71 V with res and cap low (1.64 and 1.04 us), and at tt and ff it stayed above 1 % to the end of the run, so the passing figures came from an early crossing of the threshold. The loop that rings is closed by the bench's own 0 V ammeter on pref between the bias block and the v2i, which joins capacitances with no resistance between them. The bench now has 100 ohm of wire resistance in series with that ammeter and takes the last sample outside 1 %, which removes the alternation at every corner (see the note on settling read on a ringing ammeter).
