# Alpha bench: stale call into the ring bench

The first whole sign-off run ended in an error on ring_mode1_gain and ring_mode23_gain at every corner: the alpha
bench exited with `module 'berylpll.characterise.ring' has no attribute 'CURRENTS'`. The alpha bench finds the
vring of the 800 MHz point by running band 4 from the ring bench's helpers, and it still asked for the ideal
1.00 mA source after the ring bench had moved its window ends to the real bias and v2i.

Fix: the alpha bench takes the v2i's current at vmid from the ring bench's dc source run and settles band 4 on
it, as the ring bench does, and lists bias and v2i among its cells. Run alone with `signoff sim` at the three
corners it gave a mode-1 stage gain of 3.84 to 6.66 and a mode-2/3 stage gain of 0.08 to 0.14.
