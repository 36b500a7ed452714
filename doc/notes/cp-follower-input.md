# cp: follower gates on vctrl and the trim step

Once the cp bench fed the pump from the v2i's ipump and drove up and dn from the pfd, pump_net_charge_trimmed was missed at ss_125c_1v71 with -0.351 fC at code 7 and 0.452 fC at code 8 (`signoff sim signoff/berylpll.toml cp --corner ss_125c_1v71` on commit a0241b2, schematic). One code moved the net charge by 0.78 fC, so half a code was more than the row's 0.3 fC.

The step was split with development decks built from the bench's pulsed run at ss_125c_1v71 on the netlists of commit a0241b2, each changing one thing in the cp and running codes 8 and 9 only. The charge per cycle repeated within 2 aC over the second to fourth cycles, so the second cycle that the bench reads is settled.

| Change to the cp | Net charge at code 8 / 9 (fC) | Step (fC) |
|---|---|---|
| none | 0.452 / 1.236 | 0.784 |
| vrep from an ideal copy of vctrl | 1.071 / 1.297 | 0.226 |
| vrep from an ideal copy of vctrl through 5.4 kOhm, the follower's 1/Gm | 0.934 / 1.418 | 0.485 |
| both follower tails doubled (202 uW) | 0.385 / 0.998 | 0.613 |
| C1 doubled | 0.476 / 1.272 | 0.796 |
| 50 fF more on pu0 | 0.178 / 0.986 | 0.808 |
| input pairs at L = 1 um and half the width | 0.665 / 1.310 | 0.645 |
| follower gates driven from an ideal copy of vctrl | 0.957 / 1.447 | 0.490 |
| 100 kOhm between vctrl and the follower gates | 0.931 / 1.407 | 0.476 |

With vrep held exactly at vctrl, one code moves only 0.23 fC. The follower's static offset accounts for about a third of the step. With both switches idle, vrep moves 5.6 mV a code off vctrl (the pairs' Gm is 184 uS at 0.85 V), and an ideal follower with the same output resistance gives 0.485 fC. The charge shared from pu0 and pd0 is not the route, because 50 fF more on pu0 changed the step by only 0.02 fC. Another third came from the input pairs' gates, which took their charge straight from vctrl: driving them from an ideal copy of vctrl brought the step to 0.49 fC with the static offset unchanged. How the gate charge turns into a net charge that grows with the code was not isolated further.

The fix puts RF, 100 kOhm of res_high_po (0.5 by 148 um), between vctrl and the gates of MA1 and MB1. No dc current flows through it, so the follower's offset stays as it was. At the loop's frequencies the gates still load vctrl as before, so the filter sees no new capacitance. A 0.2 pF MIM from the gates to vss did 0.02 fC better, but it would add to vctrl at loop frequencies, and phase_margin_design has only 0.4 degrees to spare at ff_m40c_1v89.

With the gates behind RF, the net charge at code 8 rose to 0.98 fC at ff_m40c_1v89, close to pump_net_charge's 1 fC, since an ideal follower leaves 1.07 fC at ss and the gates no longer took part of it away. 50 fF more on pu0 took 0.12 to 0.15 fC off at each of the three corners and left the step within 0.01 fC, so CU, a 5 by 5 um MIM, sits on pu0.

With RF and CU alone (commit 5c51cfa), bench cp read a mean step of 0.40, 0.50 and 0.34 fC a code and a best net charge of -0.11, -0.25 and -0.16 fC at tt_27c_1v80, ss_125c_1v71 and ff_m40c_1v89 (`signoff sim signoff/berylpll.toml cp --corner CORNER`, schematic). The n follower tail MA5 then went from 8 to 12 units (three quarters of ipump), which lowers the static offset from 5.6 to 4.6 mV a code. On commit 1e35183 the same runs read 0.36, 0.45 and 0.30 fC a code and -0.04, -0.15 and -0.08 fC at the best code, for 16.5 to 18.2 uW more (188.5 uW at ff_m40c_1v89). The other figures are on the cp page.

## The input resistor withdrawn

The clean-clone run of commit e307d0b, with RF in place, missed model_agreement at every corner (21.2 to 25.0 % against 20 %), and static_phase_error rose from 2.2 / 50.8 / 6.6 ps to between 30.6 and 78.6 ps, against its 80 ps. The model takes the pump's net charge per comparison from a deck in which a source holds vctrl, and with the follower's gates behind 100 kOhm that charge no longer matched the one that the loop's filter sees, so the logic around the model kept trim codes 7 and 8 while the pump balanced near codes 5 and 6. How the gates' charge enters the loop was not traced further. RF was removed (commit 4ef66a7) and the gates take vctrl directly again. The larger n tail and CU stay, as in the copy of commit 1e35183 with RF bypassed that met pump_net_charge_trimmed at ss_125c_1v71 with 0.10 fC at code 8 while one code moved 0.73 fC. The step of one code is then set by the follower's offset and gates as before, and the row holds only where a code lands within 0.3 fC of zero.
