# Feedback divider

The feedback divider is two leaves. div2 halves the restorer's full-swing ring clock, and div678 divides the result by 6, 7 or 8, so fb has one rising edge every 12, 14 or 16 ring cycles. Both are true single-phase clock (TSPC) logic of their own transistors, with no kit cells. div2 has 20 transistors and div678 has 76. The schematics are xschem/div2.sch and xschem/div678.sch.

## div2

div2 is one TSPC flip-flop whose inverting output is fed back to its input, so it toggles on every rising edge of clk. The flip-flop has three stages: an input latch that is transparent while clk is low (M1 to M5), a precharge stage that evaluates while clk is high (M6 to M8), and an output latch (M9 to M11) whose node state is the stored bit. The clock drives four gates (M3, M6, M8, M11), which keeps the load on the restorer near 6 fF.

rst cuts the pull-up of the input latch with M1 and holds its node first low with M5. second then stays precharged and state is pulled low on every clock high, with no device fighting another. M12 also holds state low when the clock is stopped. q follows state through two inverters. q_b has a branch of its own (M17 to M20) from state_b, so that its load never slows q.

| Port | Direction | Function |
|---|---|---|
| clk | in | ring clock from the restorer, full swing |
| rst | in | high holds q low |
| q | out | clk divided by 2, drives the div678 clock (about 22 fF and wire) |
| q_b | out | complement of q, may be left unused |
| vdd, vss | supply | 1.8 V |

## div678

div678 is a four-stage Johnson counter of TSPC flip-flops. Each stage inverts, so the state nodes of stages 1 and 3 carry the inverted count bit, and the shift from one stage to the next needs no inverter. Stage 0 takes its input from a complex gate in its input latch that computes q0 = !(use_q2 & q2 | use_q3 & q3), where the static decode of ratio gives use_q2 = !ratio1 and use_q3 = ratio0 | ratio1.

| ratio1 ratio0 | Feedback into stage 0 | div678 divides by | Whole feedback N | fb high for (div678 clock cycles) |
|---|---|---|---|---|
| 00 | !q2 | 6 | 12 | 3 |
| 01 | !(q2 \| q3) | 7 | 14 | 3 |
| 10, 11 | !q3 | 8 | 16 | 4 |

Stage 2 takes q1 | q0 & q2 in place of q1. The two are equal in every counting state, and the extra term leads every other state back into the count within two fb periods. A plain Johnson counter would otherwise keep a wrong cycle at ratios 00 and 10 after an upset (design note "div678 Johnson counter could lock in a wrong cycle").

fb is state0 through two inverters, so each fb rising edge comes from the output latch of stage 0 on one clock edge. The fb driver (1.2/2.4 µm) is sized for the pfd input and about 15 fF of wire.

rst sets the count to 0000. Stages 0 and 2 hold their first node low through a series cut device and a pull-down, and stages 1 and 3 hold it high the same way, so every stage reaches its reset level whether or not the clock runs. A small device on each state node holds the level with the clock stopped. ratio must only change while rst is high.

| Port | Direction | Function |
|---|---|---|
| clk | in | q of div2 |
| rst | in | high holds the count at 0000 and fb low |
| ratio0, ratio1 | in | static ratio select, see the table above |
| fb | out | one rising edge every N/2 clk cycles, to the pfd |
| vdd, vss | supply | 1.8 V |

## Reset release and the first fb edge

div2 holds q low in reset, so div678's clock is stopped low. After rst falls, the first rising ring clock edge sets q high, and that q edge moves div678 from 0000 to 1000, which raises fb. The first fb rising edge is therefore launched by the first ring clock edge after rst falls (reset latency of one cycle) and arrives one fb delay after that edge. Later fb rising edges follow every N ring cycles.

rst is asynchronous to the ring clock. It must fall at least 0.13 ns before a ring clock rising edge at ss_125c_1v71 for that edge to count, and a later fall moves the first fb edge to the next ring edge (latency 2). In a window of a few picoseconds between the two, the first q edge can come out late, and latency 3 was seen once (reset-phase sweep in steps of 0.5% of a period at 1.65 GHz, ss_125c_1v71, schematic, not one of the benches). In every case the count after the first fb edge was right.

## Results

All figures are from the schematics. The corner rows come from benches/div.sp run by `signoff sim signoff/berylpll.toml div` at each corner, and the last two rows from benches/div_fmax.sp in the same way. The divider bench drives div2 from a 50 ps-edge source through a kit inv_2 and inv_4 at 1.65 GHz at every corner, which is the fast corner's 1.1 times the ring's highest frequency and leaves the slower corners margin. div2's q drives div678, q_b carries 22 fF as a copy of that load plus 5 fF of wire, fb carries 15 fF of wire and 5 fF for the pfd, and the restorer net also carries outbuf with its 0.5 pF. rst comes through a kit inv_2 and falls 0.3 of a period after a source edge.

| Figure | tt_27c_1v80 | ss_125c_1v71 | ff_m40c_1v89 | ss, -40 °C | ff, 125 °C, 1.71 V |
|---|---|---|---|---|---|
| count at ratio 00, 01, 10, 11 | 12, 14, 16, 16 | 12, 14, 16, 16 | 12, 14, 16, 16 | 12, 14, 16, 16 | 12, 14, 16, 16 |
| reset latency (ring cycles) | 1 | 1 | 1 | 1 | 1 |
| clock edge to fb rising (ps) | 504 | 638 | 410 | 662 | 479 |
| div2 and div678 power at 1.65 GHz (mW) | 0.33 | 0.31 | 0.36 | 0.29 | 0.31 |
| div2 clock input (fF) | 6.1 | 5.9 | 6.2 | 5.7 | 6.2 |
| div2 alone, highest frequency (GHz) | 5.0 or more | 3.8 | 5.0 or more | 2.9 | 5.0 or more |
| div678 alone, highest frequency (GHz) | 1.9 | 1.45 | 2.5 | 1.45 | 2.5 |

The clock input is the switched charge into div2's clk pin over one rising and one falling edge, divided by twice vdd, and includes 2 fF of wire inside the cell. The highest frequencies are the last step of a ladder (div2 at 1.2, 1.65, 2.2, 2.9, 3.8 and 5.0 GHz, div678 at half of each) at which every ratio still counted exactly, so the true limits lie up to one step higher. Each count in div.sp is printed for three consecutive fb periods. The bench takes about 20 s of one core at each corner and div_fmax about 75 s.

## Testbenches

benches/div.sp runs the chain once for each ratio code with alterparam. It prints count_12, count_14 and count_16 as the rounded number of ring clock periods between consecutive fb rising edges, reset_latency_cycles as the number of ring clock rising edges after rst falls up to the one that launches the first half (q) edge, fb_delay_ps from that edge to fb, div_power_mw at ratio 10 and clk_cap_ff.

benches/div_fmax.sp drives div2 alone at the ring frequency and div678 alone at half of it, and counts rising edges over a window of a whole number of output periods, so that a stopped divider gives a wrong count and no failed measure. It prints div2_fmax_ghz and div678_fmax_ghz, the latter in div678's own clock frequency.
