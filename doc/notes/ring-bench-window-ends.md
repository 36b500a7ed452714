# ring bench: the window ends did not follow the v2i corner

The ring bench fed vring from an ideal 0.84, 1.00 and 1.16 mA at every corner, with 50 fF beside it, as if the v2i delivered its nominal current at vctrl = 0.45, 0.85 and 1.25 V everywhere. The v2i current scales as 1/res_high_po, so with the real bias and v2i the window runs from 0.73 to 1.00 mA at ss_125c_1v71 and from 0.98 to 1.36 mA at ff_m40c_1v89, and the v2i puts 0.78 to 0.92 pF on vring. The bench therefore never measured the bands at the ends of the real window. It gave f_low_mhz = 542.8 at ff_m40c_1v89 and f_high_mhz = 1217.1 at ss_125c_1v71, both comfortably inside the rows.

The bench now solves bias and v2i at each vctrl in a dc run at the corner, with vring swept across the range where the ring settles, and feeds the ring with the current at the vring that the ring settles at and with the v2i's output capacitance at 1 GHz. The real v2i is not placed in the ring transients because it takes over 100 ns to recover from the drop of vring when the ring starts, and 48 runs of that length do not fit in the bench's time. A development run of bias, v2i and ring together for 170 ns at ff_m40c_1v89 gave 611.3 MHz for band 0 at 0.45 V and 1572.8 MHz for band 7 at 1.25 V, read from 130 to 170 ns, within 0.1 % of the new bench.

The new bench (`signoff sim` of the ring bench at each corner, schematic) gives f_low_mhz = 611.76 at ff_m40c_1v89, which misses band_low (at most 600 MHz), and f_high_mhz = 1093.76 at ss_125c_1v71, below the 1100 MHz of ring_band_high_schematic. The typical corner gives 471.65 and 1303.62 MHz, as before within 1 %. Every point still settles in mode 1, and 800 MHz stays inside the bands at every corner. The failures come from the spread of the v2i current. They were mended by widening the bands (see the note on the band range over the corners), and the bench now runs the real bias, v2i and ring together (see the note on the held vring).
