# Ring fit: held vring and the start state

The first decks of the ring fit hold vring at a fixed voltage and run the ring core, restorers, div2
and outbuf as the top level places them. Started from power-up with vring ramped in 1 ns and one
2 fC charge on ph0, the ring settled at 428 MHz and 0.51 mA at vring 1.092 V, where the same deck
started from held taps runs at 800.1 MHz and 1.016 mA. A start from a cosine pattern on the taps
once ended latched (ph0 and ph1 low, ph2 at vring) on a ring_core netlist that was being redrawn.

Cause: a held vring is not the current-fed start of the chip, so that start says nothing about the
ring's own start-up, which the ring bench covers. The fit only needs the steady mode-1 ring.

Fix: the operating point is solved with the taps held at 0, 0.2, 0.4, 0.6 and 0.8 V, as the chain
deck of the model does, and the fit fails unless the frequency and the current rise with vring at
every point and the search reaches the target within 0.2 %.
