# Lock pass: the whole deck balances at another phase error than the settling run

The first lock pass placed fb where the settling run holds it and checked only the net charge of its read cycles. On commit b003083, `signoff sim signoff/berylpll.toml loop --corner tt_27c_1v80` passed that check with +0.10 fC a cycle, but the phase error moved from -4.70 to -24.44 ps over the eight cycles, still -1.79 ps a cycle over the read cycles, while the charge fell from +0.90 to -0.01 fC. The loop was pulling in to another balance point, and the spur of those cycles (-67.05 dBc) was not that of lock. ff_m40c_1v89 behaved alike (-9.15 to -22.25 ps), and ss_125c_1v71 held within 1.5 ps.

Cause: the settling run's stand-in and the whole transistor deck do not balance the pump at the same phase error. At tt the settling run holds fb 2.2 ps ahead of the reference, and the whole deck about 24 ps ahead, much as the first release's 3.5 us whole loop held about 10 ps more than its settling run. The net charge alone cannot see this, because a loop near its balance carries little charge while its phase still moves.

Fix: the read cycles must also hold their phase error, a straight line through them moving at most 1 ps a cycle. When the first pass fails either check, a second pass starts at the first pass's balance error (its last error less its last net charge over the pump current), and the bench fails if that pass is not in lock either. On commit 37922f1 the second pass at tt started at -23.99 ps and moved -0.13 ps a cycle over its read cycles.

The drift limit was first set at 0.5 ps a cycle. At ff_m40c_1v89 on commit 37922f1 the second pass then failed at +0.68 ps a cycle, with its phase error wandering between -18.6 and -23.4 ps from one cycle to the next and a mean net charge of -0.17 fC. A charge of 0.3 fC moves vctrl by about 8 uV and the ring by about 2 kHz, which cannot move the phase by 2 ps in one cycle, so the wander is the transient's own phase noise (0.5 ps rms on single clk_out edges at that corner). A line through five such cycles takes up to about 0.7 ps a cycle from that noise, so the limit is 1 ps a cycle, which still refuses the first passes at tt and ff (-1.76 and -1.77 ps a cycle) and a pull-in from 300 ps (-33 ps a cycle).
