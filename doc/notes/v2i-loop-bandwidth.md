# v2i: amplifier loop bandwidth followed vctrl

With the offset on its own cells, the reference cell of the vctrl path carried only the vctrl current, 4 to 50 uA across the window, and the loop gain of the amplifier followed that current. An ac run from vctrl to the ring current (schematic, ideal pref current) gave a bandwidth of 2.5 MHz at vctrl = 0.45 V and 11 MHz at 1.25 V at ss, 125 C, 1.71 V, and a phase lag of 40 degrees at the 1.32 MHz loop crossover. A bleed sink of 25 uA at x now adds a fixed current to the reference cell and to each of the 12 vctrl cells, which keeps the cell current within 2:1, and part of the offset moved from the offset cells to the bleed. The v2i bench now gives a bandwidth of 26 to 44 MHz and a lag at 1.32 MHz of 2.1 to 4.0 degrees over the corners, temperatures and crossings. The second pole sits at x, where Rv meets about 120 fF, which is why the bleed sink is kept narrow.
