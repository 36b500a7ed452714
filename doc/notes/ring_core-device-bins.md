# ring_core: multi-finger devices rejected by the models

A first netlist drew the band switches as one nfet_01v8 per bit with nf = 2 and nf = 4 at L = 0.15 um. At ss_125c_1v71 ngspice stopped in the BSIM4 parameter check (Pclm negative for nshort_model.24) and the run gave no data, while tt passed. A sweep of operating points over the three corners found several other nf = 4 and nf = 5 combinations at L = 0.15 um failing the same way for nfet_01v8, nfet_01v8_lvt and pfet_01v8, and none with nf = 1. Every ring device, switch and restorer device is now a single-finger unit, repeated where more width is needed.
