bias reference: offset reference supply sensitivity, off current and settling after en

* the v2i has its own supply source so that the bias current is seen alone
vsup vdd 0 {vdd}
vsupv vddv 0 {vdd}

* en from the sequencer through 100 ohm with an 80 ps edge
ven enin 0 dc {vdd} pulse(0 {vdd} 200n 80p 80p 1 2)
ren enin en 100

xbias en prefb vdd 0 bias
* estimated wire resistance of the pref route; without it the ammeter closes a loop of
* capacitances alone, whose current the trapezoidal rule leaves ringing from step to step
rwpref prefb prefm 100
vpref prefm pref 0

* the offset reference feeds the real v2i, parked at vmid with the ring held at 1.1 V
vctrl vctrl 0 0.85
vring vring 0 1.1
xv2i vctrl en pref vring ipump vddv 0 v2i
* ipump flows into the pump's diode, which sits near 0.7 V
vipump ipump 0 0.7


* Gear integration: under the trapezoidal rule the current through vpref alternates from step to
* step (29.22 and 28.83 uA at ff_m40c_1v89, 1.4 % pp) around its settled 29.03 uA, and grows past
* 1 % when the v2i's bypass switch opens at 2.09 us; Gear damps that numerical ringing and leaves
* the circuit's own step there (28.90 to 29.09 uA)
.option method=gear

.control
* vectors do not outlive their analysis, so results are carried in variables
op
let supply = v(vdd)
let lo = supply * 0.99
let hi = supply * 1.01
set vnom = "$&supply"
set vlo = "$&lo"
set vhi = "$&hi"
let pref_ua = -1e6 * i(vpref)
let power_uw = -1e6 * supply * i(vsup)
set pnom = "$&pref_ua"
echo "pref_ua = $&pref_ua"
echo "power_uw = $&power_uw"

* supply sensitivity of the offset reference at +-1 %
alter vsup dc = $vlo
alter vsupv dc = $vlo
alter ven dc = $vlo
op
let pref_lo = -1e6 * i(vpref)
set plo = "$&pref_lo"
alter vsup dc = $vhi
alter vsupv dc = $vhi
alter ven dc = $vhi
op
let pref_hi = -1e6 * i(vpref)
let sens_lo = abs(100 * ($plo - $pnom) / $pnom)
let sens_hi = abs(100 * (pref_hi - $pnom) / $pnom)
let pref_sens_pct_per_pct = sens_lo
if sens_hi > sens_lo
  let pref_sens_pct_per_pct = sens_hi
end
echo "pref_sens_pct_per_pct = $&pref_sens_pct_per_pct"

* current drawn with en low
alter vsup dc = $vnom
alter vsupv dc = $vnom
alter ven dc = 0
op
let off_ua = -1e6 * i(vsup)
echo "off_ua = $&off_ua"

* settling after en rises at 200 ns: the offset reference within 1 % for good
alter ven dc = $vnom
tran 1n 3u 0 0.5n
let pref_now = i(vpref)
meas tran pref_end avg pref_now from=2.8u to=3u
let pref_err = abs(pref_now / pref_end - 1)
* the last sample outside 1 %, so that a current that never settles reads late
let pref_late = time * (pref_err gt 0.01)
meas tran pref_in max pref_late
let settle_us = 1e6 * (pref_in - 200n)
echo "settle_us = $&settle_us"
.endc
