# div678 Johnson counter could lock in a wrong cycle

A plain four-stage Johnson counter with the ratio feedback into stage 0 is not self-correcting at ratios 00 and 10. Enumerating the 16 states showed a parasitic 2-state cycle at divide-by-6 and a second 8-state cycle at divide-by-8 whose q0 has two rising edges a period. A runt or late first edge from div2 at reset release, where rst falls within a few picoseconds of the setup window, could leave the stages in such a state, and fb would then run at the wrong rate until the next reset. Stage 2 now takes q1 | q0 & q2, which equals q1 in every counting state. The state enumeration then found a single cycle of the right length for every ratio, and a transistor run from each of the 16 start states at each ratio (tt_27c_1v80, 1 GHz, schematic, scratch deck) settled into the right count within two fb periods.
