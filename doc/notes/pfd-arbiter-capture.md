# pfd: capture of the arbiter decision

The bang-bang arbiter is a pair of cross-coupled kit NAND2 gates (x7 and x8) on ref_buf and fb_buf. Its outputs carry a decision only while both inputs are high. With ref and fb low both outputs rest high, and as soon as the first input falls the pair loses its state. Logic that samples the bare pair on the clk_ref rising edge, which is the edge being judged, therefore reads the idle state or races the decision. The trim SAR then runs to an end code, and the static phase error reaches about 110 ps against the 80 ps of the specification. The second review of the plan found this fault (design review, section "Second review of the plan"). The 110 ps is the review's figure, and no run here reproduced it.

The decision is now captured inside the pfd and held on early until the next comparison. An and2_1 (x9) rises with the later of ref_buf and fb_buf, three clkdlybuf4s50_1 cells delay that edge, and a dfrtp_1 (x14) clocked by it stores arbiter_ref. early is 1 when the fb rising edge came before the ref rising edge and 0 when ref came first. en low clears it. A mirror and2_1 with its pins swapped (x10) and a mirror dfrtp_1 on arbiter_fb (x15) give both inputs and both arbiter outputs the same loads. Both inputs must stay high until the capture, which ends at most 2.3 ns after the later input, because the pair forgets its decision when the first input falls.

The delay is chosen so that early changes at least 1 ns after the later input at the fast corner. When fb leads in the next comparison, the later input is ref itself, so early still holds the previous decision 1 ns after the next ref rising edge, and the logic can sample it on that edge at any corner. The pfd bench checks this with a comparison at fb 20 ps early followed by one at fb 20 ps late, and the reverse, reading early 1 ns before, at and 1 ns after each following ref edge. These runs were made by signoff sim on the schematic, the last two at the crossings outside the corners:

| Corner | early after the later input (ps) | fb 20 ps early | fb 20 ps late |
|---|---|---|---|
| tt_27c_1v80 | 1608 | 1 | 1 |
| ss_125c_1v71 | 2153 | 1 | 1 |
| ff_m40c_1v89 | 1223 | 1 | 1 |
| ss, -40 °C, 1.71 V | 2251 | 1 | 1 |
| ff, 125 °C, 1.71 V | 1542 | 1 | 1 |
