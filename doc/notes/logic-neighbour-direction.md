# logic: the neighbour band was tried on the wrong side or not at all

The first cut chose the neighbour band after an ACQUIRE time-out from the last 32-cycle count. A band that misses the target by less than 3 % gives 31 to 33 counts in a window, so the count pointed nowhere or the wrong way. In the 3 % overlap case of the logic testbench, with bands that stop at the window ends and a target 0.3 % above band 3, the sequencer tried band 3 alone and set search_fail, and with the target 0.3 % below it tried band 2 after band 3. The direction now comes from the fb edges of the whole 300-cycle time-out, compared with 300, which resolves 0.33 %. With the same bands and the target above band 3, band 3 and then band 4 were tried and the loop locked.
