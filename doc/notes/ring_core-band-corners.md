# ring_core: the band range did not cover the corners

With the real bias and v2i the first cut started band 0 at 611.8 MHz at ff_m40c_1v89 and ended band 7 at 1093.8 MHz at ss_125c_1v71, against 580 MHz and 1100 MHz. The v2i current follows 1/res_high_po, the MIM units follow the cap corner, and both move the ring the same way as its devices, so band 0 at vctrl = 0.45 V runs 1.30 times faster at the fast corner than at typical and band 7 at 1.25 V runs 0.84 times as fast at the slow corner. No kit resistor moves against res_high_po between these two corners except res_xhigh_po, whose process spread is cancelled there only by its -2.5e-3/K temperature coefficient. At a fixed corner that coefficient would move the ring current by about 40 % from -40 to 125 C, which band_drift does not allow, so the range was widened instead.

The v2i was set to 0.414 mA/V and a 1.50 V offset equivalent at typical, the widest span per band that keeps v2i_gm and v2i_offset at the fast corner. The ring units were narrowed from n 3/0.15 and p 6/0.15 to n 2.7/0.15 and p 5.4/0.15, which speeds up band 7 by about 5 % and band 0 by about 1 %. The MIM units were sized per bit (3.69, 3.72 and 3.8 um on bits 0, 1 and 2) to set the range and to share the overlap evenly between the steps from band 3 to 4, 5 to 6 and 6 to 7. The ring bench (schematic) then gives 566.2 MHz at ff_m40c_1v89, 1121.0 MHz at ss_125c_1v71 and 11.39 % of overlap at typical. The attempts are recorded for band_low and ring_band_high_schematic.
