# model: bandwidth spread at the mismatch-cancelling codes

The first runs of bandwidth_spread read the loop's current at a mismatch-cancelling code as the UP current of that code alone, which supposes that the whole mismatch lies in DN. On the first pump (sigma of UP/DN - 1 of 1.93 to 2.14 % over the 30 samples) the codes were 6 and 10, whose UP currents differ by 1.127 to 1, and the row read 1.287 at tt_27c_1v80 and 1.295 at ss_125c_1v71 against its 1.25 (`signoff sim signoff/berylpll.toml model --corner tt_27c_1v80,ss_125c_1v71`, R of 14.0 kOhm and C2 of 0.50 pF, recorded with commit 58180da). Over one code and supply the lock points alone spread by 1.08, and the supply by 1.03.

A sample's mismatch comes from the devices of both sources, and after trimming both carry the same current, which lies between the untrimmed UP and DN. The row now takes the mean of UP at the code and DN as the loop's current, the same reading as the bandwidth and phase_margin rows at code 8, so that a code which cancels +3 sigma moves the loop's current by about half of it. The trim-end row keeps UP alone, the harsher reading, because a code at either end is reached only when the trim cannot cancel the mismatch and the UP current then carries the error. The pump that followed (mirrors of 4/4 and 6/3 units) samples at 0.67 % at tt_27c_1v80, so the codes are 7 and 9 and the row reads 1.11 there (the model bench at tt_27c_1v80, recorded with commit 58180da).
