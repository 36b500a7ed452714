# logic: a CTRL write that changed nothing restarted the loop

The register block compared the written CTRL bits with the stored ones, so a write of 0x35 (a new band override value with the override off) or of 0x07 (ratio code 11, which divides by 16 as 10 does) while locked counted as a new setup. Each sent the loop through START, SEARCH and ACQUIRE with the dividers reset and the trim back at code 8. The write is now compared by what it means: both ratio codes are mapped to one division, and the override value counts only while the override is enabled. The dont_care_writes case writes both words while locked and checks that locked, the state, the dividers and the trim code are kept. It fails on the first release's register block.
