# v2i: mirror headroom above the window

With cells of 100/1 the incremental gm rose 10 % above its window value at vctrl = 1.44 V at ss_125c_1v71 and at 1.425 V at the ff, 125 C, 1.71 V crossing (v2i bench, schematic), so the mirror kept 0.19 and 0.175 V of headroom against the 0.2 V required at 1.71 V and 125 C. A larger level shift or a larger drop across the cells did not help, because the reference cell and its cascode share the same 0.4 V with x, and near the knee the cells sit close to their saturation voltage, where a few millivolts between the reference cell and the array move the copy. Cells of 130/1 run at a lower current density and gave 0.225 and 0.21 V in a development sweep of the same corners. The gate load on g grew by 30 %, which the smaller amplifier mirror described in the note on the amplifier phase margin absorbs.
