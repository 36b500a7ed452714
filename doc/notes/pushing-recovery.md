# pushing: the v2i had not settled when the frequency was read

The pushing bench starts the ring from its dc operating point, where vring sits near 1.4 V, and the running ring pulls vring to about 1.1 V within 10 ns. The step couples into the cascode gate of the v2i output cells, and the first bench read the frequency from 20 to 40 ns while that gate was still recovering. It gave 0.22 %/% at ss_125c_1v71 (schematic), although the ring on an ideal current source gave 0.045 %/% and the v2i current alone 0.012 %/%. A 2.9 pF capacitor from the cascode gate to vdd and four times the current in its bias diode cut the step and its recovery, and the bench now solves the band and vctrl with short runs and reads the supply runs from 130 to 170 ns. The same corner then gave 0.019 %/%.
