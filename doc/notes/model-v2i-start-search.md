# model: the v2i's start time and the first band search

After the v2i of k = 24 was merged (25 pF of MIM on pf and 20 pF across the level shift), the model bench measured the ring current's start time, from en until it stays within 1 % with vctrl at 0, at 2.14 us at tt_27c_1v80, 2.83 us at ss_125c_1v71 and 1.60 us at ff_m40c_1v89, against 0.60, 1.04 and 0.46 us on the first copy. START lasts 50 reference cycles (1 us), so the logic's first band search counts a ring whose current is still rising, reads it slow and picks a band too high. At ratio 12 the loop then times out in ACQUIRE, tries the neighbour, sets search_fail and searches again. The cold start took 14.46 us at tt_27c_1v80 and 24.68 us at ss_125c_1v71, where lock_time's 20 us is missed (`signoff sim signoff/berylpll.toml model --corner tt_27c_1v80,ss_125c_1v71`, schematic with the extracted ring core, recorded with commit 4fbfb0c). On the typical parameter file the logic bench's lock_12, lock_14 and ratio_change fail in the same way. The same files with start_time set to 0.9 us lock at ratio 12 in 7.82 us (ss_125c_1v71) and pass those three cases.

The start time belongs to the v2i and the length of START to the logic, so the model does not change. The figures are listed against lock_time and the logic bench until one of the two moves.

On the later v2i, every cell degenerated, the start time reads 2.28, 2.90 and 1.82 us, and the cold start at ratio 12 takes 14.46, 24.68 and 24.04 us at tt, ss and ff (`signoff sim signoff/berylpll.toml model --corner CORNER` on commit 8e2f5d9), so lock_time is missed at the slow and the fast corner.

START now lasts 200 reference cycles (4 us), and the cold start locks within the limit at every corner (see the note on START and the v2i's start-up).
