# logic: a loss of lock waited for two time-outs before searching again

Four slips within 16 cycles come a few cycles after the ring has moved, so the first cut decided between ACQUIRE and SEARCH on the last complete count window, which was taken before the disturbance and was still within one count. In the relock case of the logic testbench (the model's bands moved down by 30 %, band 4 unable to reach 800 MHz) the sequencer went to ACQUIRE, let two ACQUIRE time-outs pass in bands 4 and 5, set search_fail and only then searched again, 12 µs after the loss of lock. ACQUIRE now goes to SEARCH when its first full window after a loss of lock is off by more than one count. The same case then reaches SEARCH 0.64 µs after the loss of lock, with search_fail clear, and relocks in band 7. It checks both, and fails on the first cut.
