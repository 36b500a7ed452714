# lpf: the capacitance on vctrl beside the filter

The model fitted R, C1 and C2 to the lpf alone, while vctrl also carries the pump's follower gates, its switches and dummies, the v2i's input and the top level's wire. Fitted on vctrl with the cp, bias, v2i and wires attached and idle, at each lock point, that capacitance adds 0.24 to 0.30 pF to the 0.27 pF of the filter's own C2 unit and switch. With it the filter of 13.0 kOhm, 36.4 pF and 0.25 pF missed phase_margin_design at 61.49 degrees at ss_125c_1v71 and 61.01 degrees at ff_m40c_1v89, against 62, and v2i_jitter read 3.046 ps at ss_125c_1v71 against 3 ps (`signoff sim signoff/berylpll.toml model --corner CORNER` on commit bfbd411, which holds the v2i start circuit of the merged v2i sheet; model fitted to the schematic with the extracted ring core). tt_27c_1v80 kept 62.45 degrees.

The zero cannot move lower, because filter_zero holds the slow corner's zero at 0.25 MHz and it lay at 0.252 MHz. At that zero the margin is set by the crossover against the v2i's lag and the pole of C2. The model's figures of that run, recomputed with other filters at every design point, gave a least margin over the three corners of 62.20 degrees with the C2 unit removed alone and 62.44 degrees with it removed and R raised by 1.10 with C1 lowered by the same ratio. R raised by 1.2 or more costs margin at the slow corner, and a C2 unit of 0.1 pF costs 0.6 to 1.1 degrees.

The fix removes the C2 unit, makes each of the four R segments 14.31 um long (3.57 kOhm, 14.3 kOhm in all) and takes C1 to 20 units (33.0 pF), so R·C1 and the zero stay. The model bench on commit 9d80b30 reads phase_margin_design at 63.67, 62.63 and 62.40 degrees at tt_27c_1v80, ss_125c_1v71 and ff_m40c_1v89, the bandwidth at 2.26 to 2.51 MHz, and v2i_jitter at 2.44, 2.86 and 2.02 ps.
