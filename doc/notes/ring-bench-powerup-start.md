# ring bench: the power-up start sat on its balanced point

The first version of the chain bench started power-up with vring held at 0 V and released, and no noise kick. At ss_125c_1v71 (schematic) the ring rose to vring = 1.43 V on its balanced point and began to oscillate only about 11 ns later, from numerical noise. The record, sized for 12 cycles from the release, then held too few settled cycles, and 13 of the 16 power-up starts at that corner reported no steady mode, although each ended in mode 1. The power-up start now carries the same 2 fC charge on ph0 as the balanced start, 2 ns after the release while vring rises, and its cycles are counted from that kick. All 88 starts of the ring bench then end in mode 1 at the three corners.
