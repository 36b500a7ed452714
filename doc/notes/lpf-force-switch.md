# lpf: force switch leakage and slow settling

The first force switch was a pair of transmission gates from a divider switched at both ends, so the divider node floated between two leaking switches while force was low. At the crossing corner ff, 125 C, 1.71 V the lpf bench (schematic) gave 44 nA of leakage into vctrl, and at ss, -40 C, 1.71 V force_settle_us from 0.45 V was 1.89, because neither gate device was well on near vmid. The divider top now goes straight to vdd and only its bottom is switched, so vmid rests at vdd while force is low, and the switches are single nfet_01v8_lvt devices that see a reverse gate-source voltage when off. The same runs then gave 0.17 nA and 0.87 us.
