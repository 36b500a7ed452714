# logic: band 0 was never chosen by the search

The first cut chose between the last slow and the last fast band that the search had counted. In the relock case of the logic testbench with the model's bands moved up by 45 %, every step counted fast, so only bands 4, 2 and 1 were counted and band 1 was taken, although band 0 lay nearer the target at vmid (783.5 MHz against 843 MHz). The loop still locked because band 1 reached 800 MHz low in the window. The binary search never counts band 0, since its last step tries an odd band. When every step counts fast, band 0 is now taken, which is also where the binary search ends.
