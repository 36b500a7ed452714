# div2 q was slowed by the load on q_b

The first div2 drove q from q_b through one inverter, so the load on q_b sat in q's path. With q_b loaded like q (27 fF), the clock-to-q delay reached 480 ps at ss_125c_1v71 with a 1.65 GHz clock, most of a ring cycle (reset-phase sweep, schematic, scratch deck). q and q_b now have separate branches from state_b, and the same sweep gave 268 ps.
