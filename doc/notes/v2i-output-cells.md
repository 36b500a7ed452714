# v2i: low-threshold output cells lost their output resistance

The first cascoded source used pfet_01v8_lvt cells (source 200/1, cascode 200/1) so that the gates stayed high. A development sweep of one ten-cell array at ss, 125 C, 1.71 V (schematic, ideal reference current, 50 uA a cell) moved the output current by 0.09 to 0.35 % per 1 % of supply with vring at 1.31 V. At 0.2 V across each device these short-channel low-threshold devices keep an intrinsic gain of only 10 to 18. The same sweep with pfet_01v8 cells (source 100/1, cascode 100/0.5) gave 0.01 to 0.02 %/%, at half the gate area, so the cells are regular-threshold devices now. Their 1 V threshold also puts the cell gate near 0.7 V, inside the output range of the folded-cascode amplifier.
