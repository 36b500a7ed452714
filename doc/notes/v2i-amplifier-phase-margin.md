# v2i: amplifier phase margin

After the cells grew to 130/1, a loop-gain run with the loop broken at the amplifier input (schematic, ideal pref current) gave 31 to 41 degrees of phase margin at a unity-gain frequency of 11 to 18 MHz, and the response from vctrl to the ring current peaked by 3 to 4.6 dB. The nfet mirror of the folded cascode (8/4 under 2/2 cascodes) put a pole near 10 MHz. A 2/1 mirror under 2/1 cascodes moved it above 100 MHz, and the margin became 44 to 56 degrees with 64 dB of dc loop gain. A Miller capacitor from x to g was tried as well and did not help, because the next pole sits at x, where Rv meets about 120 fF.
