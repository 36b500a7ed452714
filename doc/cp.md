# Charge pump

The charge pump (cp) steers two constant currents. The up source and the down sink run all the time, and each feeds a pair of switches: one pair member connects it to vctrl while its pulse is high, and the other connects it to vrep the rest of the time. A unity-gain follower holds vrep at vctrl, so the drain node of each source (pu, pd) sits at the same voltage whichever way the current flows, and no charge is shared with vctrl when a switch closes. Half-size dummy switches on vctrl, driven by the complementary input, cancel most of the gate feedthrough of the output switches.

The down sink MN3 copies the nbias diode of the bias block with the same geometry (nfet_01v8, W = 4 um, L = 1 um). MN1, a second copy, feeds a PMOS reference diode MP1, and the up array mirrors MP1. The pump current therefore follows the bias block's k·vdd/Rb current, 38.5 uA at 1.8 V.

## Ports

| Port | Direction | Function |
|---|---|---|
| up, up_b | in | up pulse and its complement, full swing, aligned |
| dn, dn_b | in | down pulse and its complement, full swing, aligned |
| en | in | high: pump on. Low: both sources disconnected from the switches |
| trim0..trim3 | in | up current trim code, static |
| nbias | in | gate and drain of the bias block's nbias diode |
| vctrl | inout | pump output, the loop filter node |
| vdd, vss | inout | supply |

## Up current and trim

All up devices are pfet_01v8_lvt units of W = 2 um, L = 2 um. The base MP3 has 25 units and the legs MPT0 to MPT3 have 1, 2, 4 and 8, so the up current is (25 + code)/33 of its code 8 value, 3.03 % a step, from -24.2 % at code 0 to +21.2 % at code 15. MP1 has 34 units rather than 33, because the up array sees about 0.8 V of source-drain voltage against 0.6 V on the diode, and the extra unit brings the untrimmed mismatch at 0.85 V close to zero.

A leg is switched at its gate. With its trim bit high, MNK passes pbias to the gate, and with the bit low, MPK pulls the gate to vdd. The trim bits are static, and a code change disturbs pbias for a few nanoseconds.

## Follower

The follower is a single-stage amplifier with an nfet_01v8_lvt input pair (MA1, MA2) for the top of the control window and a pfet_01v8_lvt pair (MB1, MB2) for the bottom. The two pairs drive vrep in parallel through their own current mirrors, and each has a tail of a quarter of the pump current (about 9.6 uA at typical), MA5 from nbias and MB5 from pbias. The tails were halved from their first size to bring the idle power under 200 uW at the fast corner (see the design note on the pump's idle power). They set no current ratio, and the net charge per cycle moved by less than 0.15 fC. A 0.46 pF MIM capacitor holds vrep while only one source is switched to vctrl. All follower devices have L = 2 um, because the offset at the window ends comes from drain-induced barrier lowering between input devices at different drain voltages. With both switches idle at typical, vrep sits 15.6 mV above vctrl at 0.45 V and 9.5 mV below it at 1.25 V. That offset shows up as part of the net charge across the window below, and the trim takes it out at the lock point.

## Enable

When en is low, MPE and MNE open the drains of the up array and the down sink. MNO then takes the up array current to vss and MPO feeds the sink from vdd, which puts a reverse gate-source voltage on both enable switches and keeps their leakage in the picoampere range. The reference branch, both sources and the follower stay on, so vrep keeps tracking vctrl and the pfd outputs may keep toggling. The cp then draws about as much current as when it is on, because both source currents now go to the rails.

## Input timing

The complementary inputs must switch together. In a development run of the pulsed case at typical (schematic), delaying up_b and dn_b by 20 ps moved the net charge from -0.31 fC to +0.61 fC a cycle, and delaying them by -20 ps moved it to -1.21 fC. A skew between the up and the down pulses themselves has no such effect.

## Results

Bench cp (benches/cp.sp) and bench cp_match (benches/cp_match.sp), `signoff sim signoff/berylpll.toml cp` at each corner and `cp_match` at tt_27c_1v80, schematic with estimated wire loads. The currents are dc with one switch held on and vctrl held by a bench source. The net charge comes from up and down both pulsing 250 ps every 20 ns into the real loop filter.

| Figure | tt, 27 C, 1.80 V | ss, 125 C, 1.71 V | ff, -40 C, 1.89 V |
|---|---|---|---|
| up current at 0.85 V, code 8 (uA) | 38.11 | 36.12 | 40.33 |
| down current at 0.85 V (uA) | 38.26 | 36.20 | 40.28 |
| mismatch at 0.45 / 0.85 / 1.25 V (%) | 3.57 / -0.40 / -3.27 | 4.73 / -0.22 / -4.64 | 3.97 / 0.13 / -2.55 |
| trim at code 0 / 15 (%) | -24.1 / 21.0 | -24.0 / 20.7 | -24.2 / 21.3 |
| mean trim step (%) | 3.01 | 2.98 | 3.03 |
| net charge at code 8 (fC) | -0.41 | -0.50 | -0.07 |
| best code and its net charge (fC) | 9, 0.19 | 9, 0.11 | 8, -0.07 |
| leakage into vctrl with en low (nA) | 0.007 | 0.14 | 0.007 |
| charge per cycle with en low (fC) | -0.04 | -0.09 | 0.002 |
| supply power, en high, switches idle (uW) | 169.2 | 152.1 | 188.1 |

Before the tails were halved the same benches gave 199.6 uW at tt_27c_1v80 and 223.4 uW at ff_m40c_1v89, and every other figure within 0.15 fC or 0.05 % of the table. Bench cp met every row at the four crossing corners of the crossings page (`make crossings`, out folder /tmp/crossings2/cp, schematic). The untrimmed mismatch stayed within -6.3 to -1.0 % at ss, -40 C, 1.71 V and -2.4 to 8.2 % at ff, 125 C, 1.71 V. The trim reached -23.3 to -24.2 % at code 0 and 20.4 to 21.3 % at code 15, the trimmed net charge stayed within 0.22 fC, and the power reached 188 uW at ff, -40 C, 1.89 V with res and cap high. Thirty mismatch samples at typical (cp_match) gave untrimmed mismatch from -7.6 % to 7.4 % with a standard deviation of 3.4 %.

## Mismatch across the window

The table gives the untrimmed dc mismatch over the control window at code 8, from bench cp at tt_27c_1v80 (schematic, the run above). The net charge per comparison at zero phase error that the model measures with the real pfd (model bench at tt_27c_1v80, schematic) is 1.25, 0.38 and -0.37 fC at code 8 and vctrl of 0.45, 0.85 and 1.25 V. One trim step moves it by about 0.29 fC (3 % of 38 uA for the 256 ps reset width).

| vctrl (V) | mismatch (%) |
|---|---|
| 0.45 | 3.57 |
| 0.55 | 2.17 |
| 0.65 | 1.16 |
| 0.75 | 0.34 |
| 0.85 | -0.40 |
| 0.95 | -1.08 |
| 1.05 | -1.70 |
| 1.15 | -2.36 |
| 1.25 | -3.27 |
