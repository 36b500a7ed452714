# ring_core: bands narrower than the current window

The band plan took the span of a band from the 38 % rise of the ring current across the control window and set the unit at 0.25 of the fixed node load for 10 % of overlap. The first ring bench runs (schematic, tt_27c_1v80) showed a span of only 27 to 29 %, so units of 0.25 of the load would leave about 2 % between bands 6 and 7, which differ by one unit on the bare load. The ring is fed by a current, and vring rises about 5 % across the window as the inverters need more overdrive, so the frequency grows roughly as the current to the power 0.75. The unit is set to about 0.14 of the fixed load (3.6 um square), which gives 11.7 % overlap at typical and 9.9 % at the slow corner, while band 0 still starts at 543 MHz at the fast corner. The oscillator gain at the lock point is about three quarters of f/(vctrl + 1.65 V), 249 MHz/V in band 4 at typical instead of 320, and the loop takes its gain from the kvco_mhz_per_v figures of the ring bench. The units were later resized per bit, with narrower ring devices, to cover the corners (see the note on the band range over the corners).
