# v2i: the folding sources' drains set the amplifier's second pole

With the pair at 16/0.9 over 0.8 um of R3, the amplifier loop gave 26 to 46 degrees of phase margin at ff_m40c_1v89 at 13 to 22 MHz. A phase probe of each node showed the folding nodes losing 26 degrees between 2.5 and 16 MHz: the cascodes M56 and M57 carried only 1.8 uA at the fast corner and 2.5 uA at the slow one, because the degenerated folding sources gave less than the vbp diode, and the 80/2 folding sources loaded those nodes with their drain capacitance (development runs of a loop-gain deck with the amplifier broken at vloop, with ngspice on the working netlists).

The folding sources are 20/2 over R54 and R55, which the degeneration allows because the source's own noise no longer matters, the vbp diode M76 is scaled the same way and fed about 31 uA by M77 (60/4) at typical, and the cascodes carry 6 uA. The mirror is 1/1 over R59 and R61, so that its gates load oa less. The margin is now 63 to 73 degrees at every corner and window point with the wire loads estimated, without a compensation capacitor. A capacitor on g was tried and gave the margin back only by lowering the crossover, which took the lag at 1.32 MHz past 5 degrees at ss_125c_1v71 (5.6 degrees with 1.5 pF, 8.6 with 5 pF).
