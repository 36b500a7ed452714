# model: jitter set by the offset reference

The model's first estimate of integrated jitter at 800 MHz was 50 to 80 ps rms over the three corners, against the specification's 12 ps (`signoff sim signoff/berylpll.toml model` at each corner, schematic, pump at 38.5 uA). The ring devices themselves account for 2.5 to 4.6 ps. Most of the rest comes from the bias block's offset reference (47 to 75 ps) and the v2i's own devices (17 to 26 ps), both through the ring current.

The offset current that keeps the ring running is a copy of the bias block's pref, about 25 uA, mirrored up about 17 times into vring, and pref is itself a copy of a diode of a few microamperes. A mirror keeps the relative noise of its input, so the thermal and flicker noise of that diode (M30 of bias, with M31, M20 and M21 next) reaches the 0.44 mA offset share of the ring current unfiltered. The .noise run of bias and v2i at the 800 MHz lock point gives 75 nV/rtHz on vring at 1 MHz at typical, that is about 0.45 nA/rtHz of ring current, which the ring turns into 250 Hz/rtHz of frequency noise and -75 dBc/Hz at 1 MHz. The loop removes it only below its bandwidth of about 2 MHz, so most of it stays in the 10 kHz to 100 MHz band.

A fix belongs to bias and v2i, and either of two changes would move the estimate toward the budget: a low-pass filter on the gate of the v2i's offset cells (a MIM capacitor against the diode's resistance, or a res_high_po in series) with its corner near 20 kHz, well under the loop bandwidth, which cuts this noise by about 35 dB at 1 MHz, or a larger reference current so that the mirror ratio into the ring falls. The same applies to the v2i's amplifier and reference cell, which carry the vctrl share. The v2i now takes the first of these, with a 4 Mohm res_high_po filter and the cell gates forming a low pass near 5 kHz, and it copies a larger reference cell four times in place of twelve (see the v2i page). The model bench then gives 6.8, 8.6 and 5.5 ps rms at tt, ss and ff, 0.5 to 0.8 ps of it from the bias block (see the record of attempts for jitter_rms).
