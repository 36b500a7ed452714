# pfd: skew between up and up_b

In the first cut, up came from up_q through two kit inverters (inv_1, inv_2) and up_b through one kit inv_1. The pfd bench (schematic, 10 fF loads) read 42 ps between the crossings of up and up_b at typical, because a single inverter that drives the pump gate switches much sooner than a pair. A nand2_1 with one input tied high in place of that inverter brought typical down to 9 ps, but its stacked pull-down tracks the corners differently from a pair of inverters, and the slow and fast corners read 17 and 18 ps.

Transistor drivers replaced the kit cells. From a common node, up_b passes one inverter and a final driver while up passes a pass gate and an identical final driver. Sized against the pump switch gates, this held every corner within 6 ps, but the crossing run at ss, -40 °C and 1.71 V read 28 ps, because the pass gate's overdrive near mid-rail falls faster with a high threshold voltage than an inverter's. A wider pass gate (2/1.7 µm) and a weak cross-coupled pair on each output pair (2.5/1 µm on up and up_b, 1.7/0.7 µm on dn and dn_b) now hold the largest complement skew to 4.6 ps over the three corners and both crossings, at the cost of about 10 ps of slower output edges.
