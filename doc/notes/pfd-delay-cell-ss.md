# pfd: delay cell that fails at the slow corner

A first characterisation of kit delay cells for the capture and slip delays included dlygate4sd3_1. At the slow corner (ss, 1.71 V, 125 °C) ngspice stopped with "Fatal error: detected during BSIM4v5.5.0 parameter checking" for the phighvt_model.46 bin that the cell's long hvt PMOS selects, so no delay was measured there. The run was a cell characterisation deck in ngspice with the kit's combined models at tt, ss and ff. The pfd uses clkdlybuf4s50_1 instead, which simulates at every corner and gives about 400 ps a cell at typical.
