# flow: the fastest fb comes from band 7, not band 0

The plan put the fastest fb of a railed vctrl at the fast corner, in band 7, near 6 ns, which is what band 0 gives. A bit whose band input is low connects its units, so band 0 carries all seven MIM units on every node and band 7 none. With vctrl at the 1.89 V supply at ff_m40c_1v89, the ring bench's chain (bias, v2i, extracted ring core and restorers) ran at 1.780 GHz in band 0 and 3.462 GHz in band 7, both in mode 1 with vring at 1.517 V. That gives 6.74 ns and 3.467 ns of fb at the divide by 12. clk_fb is therefore constrained at 3.4 ns. The dividers still count there, because at the fast corner div2 alone reaches 5.0 GHz or more and div678 2.5 GHz, against 3.46 and 1.73 GHz.
