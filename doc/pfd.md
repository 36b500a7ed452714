# pfd

The pfd is a tri-state phase-frequency detector built from kit flip-flops, with a bang-bang arbiter on the same inputs and a slip flag. Its outputs drive the charge pump switches (up, up_b, dn, dn_b) and the control logic (early, slip). The schematic is xschem/pfd.sch.

## Design

ref and fb each pass one buf_16 (x1, x2). ref_buf and fb_buf each drive one flip-flop clock, one arbiter NAND input and one input of each of two and2 gates, so the two nets carry the same load and the arbiter judges the edges that the flip-flops see. The buffers are wide because they set most of the arbiter offset under mismatch.

Two dfrtp_1 flip-flops with D at vdd set up_q on a ref edge and dn_q on an fb edge. An a21oi_1 (x5) pulls clear_b low when both are high or when en is low. The loop through the a21oi and the flip-flop's own reset path lasts about 300 ps at typical, which is longer than the minimum reset pulse of dfrtp_1, so no separate delay line is needed. Both outputs therefore pulse at zero phase error and there is no dead zone. The a21oi_1 is deliberately the small one. The flip-flop's internal node is still settling when the reset arrives, and the later flip-flop then resets a little sooner than the earlier one, which makes the up-dn width difference grow faster than the phase error. With the a21oi_2 of an earlier cut this gain was 1.30 near zero, and the extra 20 ps of the a21oi_1 bring it to 1.13.

Each flip-flop output drives a skewed inverter (4/1 µm) that keeps the output stage off the reset loop and trims the pulse by about 50 ps. From that node, up_b passes one inverter and a final driver, and up passes a pass gate and an identical final driver, so each path holds one inverting or passing element and one driver. A weak cross-coupled pair on each output pair pulls the two crossings together at the temperature extremes, where the pass gate and the inverter drift apart. The up pair has 6/3 µm drivers for the heavier PMOS switch gates, and the dn pair 4/2 µm.

The arbiter is a pair of cross-coupled nand2_1 gates. Its decision is captured by a dfrtp_1 clocked about 1.2 ns after the later input at typical (three clkdlybuf4s50_1 after an and2 of the buffered inputs) and held on early until the next comparison. The note "pfd: capture of the arbiter decision" gives the reason and the timing.

The slip detector delays up_n and dn_n through three clkdlybuf4s50_1 each. At every comparison, when both outputs have gone high, a dfrtp_1 samples whether either delayed output is already high. slip is therefore 1 after a comparison whose error exceeded the delay, and it stays until the next comparison.

## Ports

| Port | Direction | Function |
|---|---|---|
| ref | in | reference clock, rising edges compared, 12 fF (one buf_16 input) |
| fb | in | divided clock, rising edges compared, 12 fF (one buf_16 input) |
| en | in | high enables. Low holds both flip-flops in reset and clears early and slip |
| up | out | high from a ref edge until the reset, drives the pump |
| up_b | out | complement of up, crossing within 5 ps of it |
| dn | out | high from an fb edge until the reset, drives the pump |
| dn_b | out | complement of dn, crossing within 5 ps of it |
| early | out | 1 when the fb rising edge came before the ref rising edge, held until the next comparison |
| slip | out | 1 when the last comparison's phase error exceeded the slip threshold |
| vdd, vss | supply | 1.8 V |

early changes between 1.2 ns (fast corner) and 2.3 ns (slow and cold) after the later input of a comparison. It is therefore stable across the next ref rising edge at every corner, and the logic samples it there. Both inputs must stay high until early has changed (at most 2.3 ns after the later input), because the arbiter forgets its decision when the first input falls.

## Results

All figures below are from the schematic. They are the pfd bench (benches/pfd.sp) run by signoff sim, with ref and fb through 100 Ω with 60 ps edges at 50 MHz and each output loaded with the gate of its pump switch and 4 fF of wire. The last two columns are the crossings run once outside the corners (ss at -40 °C and 1.71 V, ff at 125 °C and 1.71 V).

| Figure | tt_27c_1v80 | ss_125c_1v71 | ff_m40c_1v89 | ss, -40 °C | ff, 125 °C, 1.71 V |
|---|---|---|---|---|---|
| reset width of up, dn (ps) | 256, 260 | 368, 375 | 182, 184 | 340, 341 | 234, 243 |
| dead zone (ps) | 0 | 0 | 0 | 0 | 0 |
| up-dn gain within 10 ps of zero | 1.13 | 1.10 | 1.14 | 1.07 | 1.14 |
| arbiter offset (ps) | 0.08 | 0.08 | 0.08 | 0.08 | 0.08 |
| early right at the next ref edge, fb 20 ps early and late | 1, 1 | 1, 1 | 1, 1 | 1, 1 | 1, 1 |
| early after the later input (ps) | 1608 | 2153 | 1223 | 2251 | 1542 |
| slip threshold, ref leading and fb leading (ps) | 988, 988 | 1348, 1348 | 755, 755 | 1343, 1343 | 1005, 1005 |
| complement skew (ps) | 3.7 | 3.1 | 4.6 | 4.0 | 3.4 |
| power at zero phase error (µW) | 96 | 89 | 105 | 81 | 98 |
| CPU time of the bench (s) | 74 | 67 | 81 | | |

The dead zone is 0 because every swept error down to 1 ps changes the up-dn width difference with a gain between 0.5 and 2. The slip threshold is found by bisection to 10 ps. The schematic arbiter offset is zero by symmetry, and the 0.08 ps printed lies within the 0.2 ps resolution of the bisection. Under mismatch the offset is set mainly by the input buffers. Thirty mismatch samples of the pfd_arbiter bench (benches/pfd_arbiter.sp) at typical, run one after another in ngspice with seeds 1 to 30, put the flip point at a mean of -0.3 ps with a standard deviation of 2.8 ps. The 3 sigma band is -8.6 to 8.1 ps, and the largest sample is 5.1 ps. An earlier cut with buf_2 input buffers gave a standard deviation of 7.1 ps in the same run.

The reset width holds the 200 to 300 ps window at typical only. Every element of the reset loop is a kit gate, and gate delay moves by a factor of about 2 between the fast and the slow corner while the window allows 1.5. The note "pfd: reset width at the corners" describes the choice.
