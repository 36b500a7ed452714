# v2i: a lower cascode bias starved the input pair

The first try at degenerating the cells also degenerated the vcas diode M74 by 0.15 V, to keep the drop across each source device. vcas fell by 0.26 V at ss_125c_1v71, and the folding node of the amplifier, one source-gate voltage of M56 above vcas, fell with it from 1.35 to 1.15 V. With vctrl at 1.45 V the native pair's source sits near 1.15 V, so the pair left saturation, xs no longer followed vctrl, and the mirror headroom fell to 0.07 V (development runs of the v2i deck with ngspice on the working netlists).

M74 is not degenerated. It is 6/2 instead of 8/2, which lowers vcas by about 0.05 V, and the folding cascodes are 20/0.5 at 6 uA instead of 100/0.5, which raises their source-gate voltage and the folding node with it. The cells take their drop from the slack that the old vcas left across each source device (0.23 to 0.26 V for a saturation voltage near 0.1 V).
