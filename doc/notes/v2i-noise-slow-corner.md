# v2i: the noise budget at the slow corner

With the source degeneration, the reference cell at half the array, 25 pF on pf and the amplifier resized, the v2i and its source give 2.70, 3.22 and 2.20 ps rms of jitter at tt, ss and ff (model estimate, `signoff sim signoff/berylpll.toml model` at each corner in runs before commit 82d3bae, schematic), against 3 ps. At ss_125c_1v71 the reference cell and R30 give 1.45 ps, the offset units 1.42, the tails and R3 1.17, the input pair 1.07 and the vctrl units 1.05.

The remaining levers each meet a limit at the same corner (development runs of the v2i deck and of the noise run with ngspice on the working netlists, the noise weighted by the model's transfer from an earlier model run, so the changes are relative). A drop of 0.14 instead of 0.12 V across the offset units and the pf devices took 0.09 ps off but left 0.19 V of mirror headroom, because the slice then left saturation near vctrl = 1.45 V. A drop of 0.14 instead of 0.12 V across the vctrl units at 1.25 V took 0.04 ps off and gave a lag of 5.1 degrees. R3 of 0.8 instead of 3 um took about 0.25 ps off but left 56 to 59 degrees of loop margin at ff_m40c_1v89, and the capacitor on g that restores it took the lag past 5 degrees. A reference cell as large as the array would halve the share of the reference cell and Rv but would add about 0.25 mW, over the 2.5 mW of ring_v2i_power.
