# model: resistor and bipolar noise left out of the sums

The noise model read each device's contribution from the names in the .noise rawfile and took only names of the form onoise.NAME. ngspice 45 writes a MOS device that way (onoise.m.xbias.xm30.msky130_fd_pr__nfet_01v8, with parts .1overf, .id and so on), but it writes a resistor as onoise_r.NAME (parts _1overf and _thermal) and a bipolar as onoise_q.NAME (parts _1overf, _ic, _ib, _rb, _rc and _re). Every res_high_po and pnp_05v5 was therefore missing from the v2i, bias and pump sums. The test fixture had been typed with an invented onoise.r.NAME entry, so the unit test passed.

In the v2i run of the model bench at tt_27c_1v80 (`signoff sim signoff/berylpll.toml model`, schematic, before the filter on the offset reference) the missing entries carried 12 % of the output noise power at 1 MHz, most of it from R2 of bias (15.6 ps rms alone) and the pnp devices of the bandgap. The bias source rose from 56.6 to 60.4 ps rms once they were counted. The v2i source barely moved (20.5 to 20.7 ps).

berylpll/characterise/model.py now takes both forms, treats a name as a part when its stem before the last dot or underscore is itself listed, and fails when a flicker part has no device or when the devices do not add up to the run's onoise_spectrum within 1 %. tests/cases/noise_devices_ngspice.raw holds the names as ngspice writes them, and the older fixture's total was corrected to the sum of its devices.

Before the fix the estimate was checked by hand for its two largest sources at the same point (ratio 16, band 4, vctrl 0.952 V). M30 of bias (nfet_01v8 2/2 at 5.65 uA, gm 50 uS) was simulated alone at its bias and gave a drain noise of 1.95 pA/rtHz at 1 MHz, 1.35 pA/rtHz of it white (2qI for a device near weak inversion), with the kit's flicker above that. M31 copies it by gm31/gm30 = 4.37, the v2i turns one unit of pref current into 24.2 units of ring current (15.85 in the offset cells, 11.9 through the bleed and its 12 array copies, less 3.5 through the level shift), and the ring moves by Kvco/Gm = 254 MHz/V / 0.413 mA/V = 0.615 MHz/uA. That is 206 pA/rtHz and 127 Hz/rtHz at 1 MHz, and through the loop's high pass 34.5 ps rms, against 36.1 ps from the model. M45 of the v2i, the largest device of the v2i source, gave 9.3 ps by hand (its vds of 0.10 V and gds included) against 9.5 ps from the model.
