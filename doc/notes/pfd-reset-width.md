# pfd: reset width at the corners

The first cut reset both flip-flops through a nand2_1 and an and2_1 (for en), and the pfd bench read a pulse of 367 ps at typical, over the 300 ps limit. A single a21oi with en inverted into its third input replaced the two gates. With an a21oi_2 the pulse came to 264 ps, but the up-dn width difference then grew 1.30 times as fast as the phase error near zero, because the later flip-flop is still settling when the reset arrives. The a21oi_1 in the final schematic adds about 20 ps to the loop and brings that gain to 1.13, and a skewed inverter (4/1 µm) ahead of each output stage trims the pulse back to 256 ps for up and 260 ps for dn at typical.

The same bench at the slow and fast corners reads 368 to 375 ps and 182 to 184 ps. The width is the sum of the a21oi delay and the flip-flop's reset-to-Q delay less the trim, all kit gates or transistors of the same kind, and gate delay moves by a factor of about 2 from the fast to the slow corner (1.86 for the dfrtp_1 clock-to-Q and 1.77 for its reset-to-Q in a cell characterisation at tt, ss and ff). A window of 200 to 300 ps allows a factor of 1.5, so no choice of delay holds it at all three corners. A res_high_po and cap_mim_m3_1 delay would not help, because both are at their high end at the slow corner. The typical width was set near 255 ps, which leaves the fast corner 9% under the window and the slow corner 25% over it, because a short pulse risks a dead zone while a long one only adds pump noise. The dead zone stays 0 at every corner. The proposed rows hold 200 to 300 ps at typical and 150 to 400 ps at every corner.
