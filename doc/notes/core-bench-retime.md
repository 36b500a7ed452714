# core bench: a core without a mode stretched every record

The first version of the core bench reran any deck whose running start had too few cycles at the rate of its ph0 edges, in every band, as the chain's own search does, and took the next band's guess from that rate. A development run at tt_27c_1v80 on a copy of the extracted netlist with the feedforward inverter of stage 2 landing on ph3 left the ring without a steady mode. Its ph0 edges came slower than the guess in every run, so each deck was rerun twice at a lower rate and each band started from a lower guess than the one before. The records grew longer while the ring kept switching as fast as before, and the run was stopped after about 10 minutes in the deck of band 2 at 0.45 V.

Only the first deck (band 0 at 0.45 V), whose guess no band has measured, is now retimed, and only once. A case that does not end in mode 1 passes its own guess on to the next band. The same faulty netlist then printed mode 0 in all 80 cases in 134 s of ngspice CPU time, and the intact core runs as before.
