# Charge pump

The charge pump (cp) steers two constant currents. The up source and the down sink run all the time, and each feeds a pair of switches: one pair member connects it to vctrl while its pulse is high, and the other connects it to vrep the rest of the time. A unity-gain follower holds vrep at vctrl, so the drain node of each source (pu, pd) sits at the same voltage whichever way the current flows, and no charge is shared with vctrl when a switch closes. Half-size dummy switches on vctrl, driven by the complementary input, cancel most of the gate feedthrough of the output switches.

The pump current is a copy of ipump, the v2i's scaled copy of the ring current. ipump flows into the pump's own diode MNR, and the down sink MN3 has the same geometry, so the down current equals ipump. MN1, with half of MNR's units, feeds half of ipump into the PMOS reference diode MP1, and the up array mirrors MP1 at twice its size, so the up current at code 8 also equals ipump. Because the ring current sets both the pump current and the oscillator gain, Icp·Kvco/N stays fixed wherever the loop locks. ipump does not move with vdd.

## Ports

| Port | Direction | Function |
|---|---|---|
| up, up_b | in | up pulse and its complement, full swing, aligned |
| dn, dn_b | in | down pulse and its complement, full swing, aligned |
| en | in | high: pump on. Low: both sources disconnected from the switches |
| trim0..trim3 | in | up current trim code, static |
| ipump | in | reference current from the v2i, into the gate and drain of MNR |
| vctrl | inout | pump output, the loop filter node |
| vdd, vss | inout | supply |

## Reference and current range

ipump lies between about 27 and 58 uA over the control window (0.45 to 1.25 V), the bands and the corners, and the pump is designed for 25 to 60 uA. Its gain, Icp over ipump, must stay within 0.95 to 1.05 for up and down over that range, the window and every corner. The loop's bandwidth spread is held to 1.25 over every lock point at a corner, and a pump gain within ±5 % uses 1.105 of it, which leaves about 1.13 for γ, the v2i's ratio and the filter.

Every bias in the cp is taken from ipump. The nfet mirrors (MNR, MN1, MN3 and the follower tail MA5) are built from one unit, nfet_01v8 of W = 4 um and L = 4 um. MNR and MN3 have 16 units, MN1 8 and MA5 12. In a dc run of the cp alone at 60 uA and ss_125c_1v71 (development deck with the corner's models, schematic), MNR's gate sits at 0.70 V and MN3 has a saturation voltage of 0.21 V with 0.37 V across it at vctrl = 0.45 V. The up devices (MP1, the base MP3, the trim legs and the p follower tail MB5) are built from pfet_01v8_lvt units of W = 6 um and L = 3 um. At the same corner and 1.25 V the up array has a saturation voltage of 0.21 V with 0.375 V across it, after 61 mV across the up switch MSU (8/0.35) and 24 mV across the enable switch MPE (16/0.15). The long units keep each copy within about 2 % over its drain range. Their area puts about 6.5 pF of gate capacitance on the ipump node and about 9 pF on pbias (estimated from the gate areas), which slows only a trim code change or a step in ipump.

## Up current and trim

MP1 has 17 units and carries half of ipump. MP3 has 25 units and the legs MPT0 to MPT3 have 1, 2, 4 and 8, so the up current is (25 + code)/33 of its code 8 value, 3.03 % a step, from -24.2 % at code 0 to +21.2 % at code 15. Because the up array sees about 0.8 V of source-drain voltage against 0.6 V on the diode at typical, 17 units rather than 16.5 bring the untrimmed mismatch at 0.85 V close to zero. At the slow, cold corner the diode needs 0.83 V of source-gate voltage and the enable switch MPE drops 0.17 to 0.26 V in the lower half of the window, so the array runs below the diode's voltage instead. MPD, a half-size copy of MPE that is always on, sits in series with MP1's drain and takes the same drop from the diode, which holds the up gain at that corner (see the design note on the up gain at the slow, cold corner). The legs are units of the same array and their step holds at 3.01 to 3.03 % of the code 8 current from 25 to 60 uA.

A leg is switched at its gate. With its trim bit high, MNK passes pbias to the gate, and with the bit low, MPK pulls the gate to vdd. MNK is wider and MPK longer than minimum. At 25 uA and the fast, hot corner (ff, 125 C, 1.71 V) pbias sits at 1.38 V, where MNK conducts only weakly, and MPK's leakage would otherwise hold the leg's gate above pbias (see the design note on the trim leg switches). The trim bits are static, and a code change disturbs pbias while the new leg's gate charges from it.

## Follower

The follower is a single-stage amplifier with an nfet_01v8_lvt input pair (MA1, MA2, 20/2) for the top of the control window and a pfet_01v8_lvt pair (MB1, MB2, 40/2) for the bottom. The two pairs drive vrep in parallel through their own current mirrors. MA5 gives the n pair a tail of three quarters of ipump, and MB5, 8 units on pbias, gives the p pair a quarter of it, so the follower scales with the pump. A 0.46 pF MIM capacitor holds vrep while only one source is switched to vctrl. All follower devices have L = 2 um, because the offset at the window ends comes from drain-induced barrier lowering between input devices at different drain voltages. With both switches idle at typical and ipump = 40 uA, vrep sits 10.6 mV above vctrl at 0.45 V and 7.4 mV below it at 1.25 V (development deck from bench cp at tt_27c_1v80 on commit 1e35183, schematic).

The pairs' gates take vctrl directly. One trim code moved the net charge by 0.78 fC per cycle at ss_125c_1v71 with the earlier tail of half of ipump, against 0.23 fC with vrep held exactly at vctrl. About a third of the difference comes from the follower's static offset, because away from balance the difference between the up and down currents flows into vrep while both switches are idle, and another third from the charge of the pairs' gates on vctrl. The larger n tail takes the offset from 5.6 to 4.6 mV a code at ss, and one code now moves 0.45 to 0.72 fC over the three corners. CU, about 55 fF of MIM on pu0, lowers the untrimmed net charge by 0.12 to 0.15 fC without changing the step. The larger tail costs 16.5 to 18.2 uW, and the pump draws 188.5 uW at ff_m40c_1v89 against the 200 uW of pump_power. A 100 kOhm resistor in front of the gates halved the gates' share, but the model's pump decks, which hold vctrl with a source, then no longer matched the loop, and it was withdrawn (see the design note on the follower gates and the trim step).

## Enable

When en is low, MPE and MNE open the drains of the up array and the down sink. MNO then takes the up array current to vss and MPO feeds the sink from vdd, which puts a reverse gate-source voltage on both enable switches and keeps their leakage in the picoampere range. The reference branch, both sources and the follower stay on, so vrep keeps tracking vctrl and the pfd outputs may keep toggling. The cp then draws about as much current as when it is on, because both source currents now go to the rails.

## Input timing

The complementary inputs must switch together. In a development run of the pulsed case at tt_27c_1v80 and code 8 (the cp bench's deck on the design of commit 80478b5, with ideal pulses and shifted complements, schematic), delaying up_b and dn_b by 20 ps moved the net charge from -0.45 fC to +0.64 fC a cycle, and delaying them by -20 ps moved it to -1.52 fC. A skew between the up and the down pulses themselves has no such effect.

## Results

Bench cp (benches/cp.sp) was run with `signoff sim signoff/berylpll.toml cp --corner CORNER` at each of the three corners and bench cp_match (benches/cp_match.sp) with `signoff sim signoff/berylpll.toml cp_match --corner tt_27c_1v80`, both on commit 1e35183, schematic with estimated wire loads. The pulsed rows (net charge, the step between codes, the best code, the charge with en low) come from the same command at each corner on commit 7a6912c, which removed the follower's input resistor of 1e35183 and finds the trim by successive approximation; the dc rows and the power do not depend on that resistor and read the same in both. The rows defined at 25, 40 or 60 uA take ipump from a held bench source, and the others take it from the v2i at the point's vctrl. The currents are dc with one switch held on and vctrl held by a bench source. The net charge comes from up and down driven by the pfd at zero phase error, every 20 ns into the real loop filter. The pfd's up pulse is 252 ps wide at tt, 362 ps at ss and 179 ps at ff.

| Figure | Row | tt, 27 C, 1.80 V | ss, 125 C, 1.71 V | ff, -40 C, 1.89 V |
|---|---|---|---|---|
| up current at 0.85 V, code 8, 40 uA (uA) | pump_up_current | 40.04 | 39.91 | 40.38 |
| down current at 0.85 V, 40 uA (uA) | pump_down_current | 40.15 | 40.08 | 40.23 |
| gain at 25 and 60 uA, up and down, 0.45 to 1.25 V | pump_gain | 0.979 to 1.015 | 0.970 to 1.014 | 0.984 to 1.026 |
| mismatch at 0.45 / 0.85 / 1.25 V (%) | pump_mismatch | 2.05 / -0.31 / -2.31 | 2.12 / -0.20 / -2.45 | 2.83 / 0.08 / -2.00 |
| mismatch at 25 and 60 uA, 0.45 to 1.25 V (%) | pump_mismatch_range | -2.54 to 2.83 | -3.13 to 2.47 | -2.08 to 4.22 |
| trim at code 0 / 15 (%) | pump_trim_low, pump_trim_high | -24.17 / 21.12 | -24.15 / 21.05 | -24.20 / 21.21 |
| mean trim step (%) | pump_trim_step | 3.02 | 3.01 | 3.03 |
| mean trim step at 25 / 60 uA (%) | pump_trim_step_range | 3.02 / 3.02 | 3.01 / 3.01 | 3.03 / 3.03 |
| net charge at code 8 (fC) | pump_net_charge | 0.16 | 0.10 | 0.41 |
| net charge step between codes 7 and 8 (fC) | | 0.54 | 0.73 | 0.43 |
| best code and its net charge (fC) | pump_net_charge_trimmed | 8, 0.16 | 8, 0.10 | 7, -0.03 |
| leakage into vctrl with en low, largest (nA) | pump_off_leakage | 0.007 | 0.13 | 0.007 |
| charge per cycle with en low (fC) | pump_off_charge | -0.24 | -0.35 | -0.25 |
| supply power, en high, switches idle, 40 uA (uW) | pump_power | 178.9 | 169.6 | 188.5 |

The bench finds the trimmed code as berylpll_trim_sar does, by successive approximation on the sign of the net charge: bit 8 first, each bit kept while the charge is negative, so at most five pulsed runs (codes 8, 4, 6, 7 at every corner here) and code 0 only when every trial was dropped. The trimmed code is the better of the two codes around the sign change; the up current rises with the code at every corner (pump_trim_step), so that is also the code with the smallest charge. Earlier revisions of the bench ran all sixteen codes and gave the same best codes and charges (8, 8, 7 with 0.16, 0.10 and -0.03 fC). The net charge at code 8 with ipump held at the range ends was read on commit 1e35183 with the input resistor; the bench no longer runs it. Thirty mismatch samples at typical (cp_match) gave untrimmed mismatch from -3.73 % to 4.48 % over the 90 values, with a standard deviation of 1.99 %.

Before the larger n tail and CU, the same bench at ss_125c_1v71 (commit a0241b2) read -0.35 fC at code 7 and 0.45 fC at code 8, so pump_net_charge_trimmed was missed, and one code moved 0.79 fC. With the tail and CU the row holds at every corner, but only because a code lands within 0.3 fC of zero: half of the step at ss is 0.36 fC, and no row judges the step itself.

The model bench's rows on this design come from the same CI run, at every corner (see the datasheet).

The four crossing corners of the crossings page were last run on the design of commit 80478b5, with ideal pulses and a held 40 uA, and every row was met there. They have not been run on this design.

## Mismatch across the window

The table gives the untrimmed dc mismatch over the control window at code 8 and the net charge per cycle of the pulsed case at the same points, both with ipump from the v2i, from the bench cp runs of commit 1e35183 (schematic), which had the follower's input resistor. Without it the net charge at each point moves as at 0.85 V, where it fell by 0.42 to 0.65 fC. The bench no longer runs the pulsed window, and it was not run again on the design without the resistor.

| vctrl (V) | mismatch at tt (%) | net charge at code 8, tt / ss / ff (fC) |
|---|---|---|
| 0.45 | 2.05 | 0.84 / 0.88 / 0.80 |
| 0.55 | 1.36 | 0.77 / 0.70 / 0.72 |
| 0.65 | 0.76 | 0.75 / 0.60 / 0.76 |
| 0.75 | 0.21 | 0.71 / 0.64 / 0.80 |
| 0.85 | -0.31 | 0.68 / 0.75 / 0.83 |
| 0.95 | -0.82 | 0.74 / 0.82 / 0.83 |
| 1.05 | -1.30 | 0.78 / 0.77 / 0.88 |
| 1.15 | -1.77 | 0.71 / 0.59 / 0.87 |
| 1.25 | -2.31 | 0.51 / 0.26 / 0.74 |

The net charge holds within 0.26 to 0.88 fC over the window, against -0.34 to 1.30 fC at ss before the input resistor (commit a0241b2).

## Not built

The fine trim leg below the 4-bit trim is not part of this schematic, so the trimmed net charge can lie up to half a code step (0.22 to 0.37 fC over the three corners, from the step between codes 7 and 8 above) from zero at a lock point. The net charge at code 8 sits 0.10 to 0.41 fC above zero with the pfd's pulses, and only the trim takes it out. Bench cp feeds the pump from the v2i, so the v2i's output resistance and the capacitance on the ipump node are simulated with it, but it runs no noise analysis.
