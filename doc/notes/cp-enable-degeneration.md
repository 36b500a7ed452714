# cp: enable switch in the source compressed the trim

A PMOS enable switch (8/0.15) between vdd and the common source of the up array degenerated the array, so each trim leg added less current as the total grew. The cp bench at tt_27c_1v80 (schematic) gave trim_low_pct = -21.6, trim_high_pct = 17.8 and trim_step_pct = 2.62. The enable switches were moved to the drain side of both sources (MPE and MNE), where the drop only costs headroom, and the next run gave -24.1, 21.0 and 3.01.
