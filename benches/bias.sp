bias references: pump current, offset reference supply sensitivity and settling after en

* the v2i has its own supply source so that the bias current is seen alone
vsup vdd 0 {vdd}
vsupv vddv 0 {vdd}

* en from the sequencer through 100 ohm with an 80 ps edge
ven enin 0 dc {vdd} pulse(0 {vdd} 200n 80p 80p 1 2)
ren enin en 100

xbias en nbias prefb vdd 0 bias
* estimated wire resistance of the pref route; without it the ammeter closes a loop of
* capacitances alone, whose current the trapezoidal rule leaves ringing from step to step
rwpref prefb prefm 100
vpref prefm pref 0

* the offset reference feeds the real v2i, parked at vmid with the ring held at 1.1 V
vctrl vctrl 0 0.85
vring vring 0 1.1
xv2i vctrl en pref vring vddv 0 v2i

* pump load: a replica of the pump mirror held at vds = vgs gives the current the pump copies
xcopy dcopy nbias 0 0 sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
ecopy dcopy 0 nbias 0 1
* estimated gate and wire load of the pump mirrors
cnbias nbias 0 0.2p

* a replica of the pump resistor rb: the pump current should be vdd/rb at every corner
xrb rbt 0 0 sky130_fd_pr__res_high_po W=1 L=143 mult=1 m=1
vrb rbt 0 1

.control
* vectors do not outlive their analysis, so results are carried in variables
op
let supply = v(vdd)
let lo = supply * 0.99
let hi = supply * 1.01
set vnom = "$&supply"
set vlo = "$&lo"
set vhi = "$&hi"
let ib_ua = -1e6 * i(ecopy)
let pref_ua = -1e6 * i(vpref)
let ib_track_pct = 100 * (i(ecopy) / (supply * i(vrb)) - 1)
let power_uw = -1e6 * supply * i(vsup)
set bnom = "$&ib_ua"
set pnom = "$&pref_ua"
echo "ib_ua = $&ib_ua"
echo "pref_ua = $&pref_ua"
echo "ib_track_pct = $&ib_track_pct"
echo "power_uw = $&power_uw"

* supply sensitivity of both references at +-1 %
alter vsup dc = $vlo
alter vsupv dc = $vlo
alter ven dc = $vlo
op
let pref_lo = -1e6 * i(vpref)
let ib_lo = -1e6 * i(ecopy)
set plo = "$&pref_lo"
set blo = "$&ib_lo"
alter vsup dc = $vhi
alter vsupv dc = $vhi
alter ven dc = $vhi
op
let pref_hi = -1e6 * i(vpref)
let ib_hi = -1e6 * i(ecopy)
let sens_lo = abs(100 * ($plo - $pnom) / $pnom)
let sens_hi = abs(100 * (pref_hi - $pnom) / $pnom)
let pref_sens_pct_per_pct = sens_lo
if sens_hi > sens_lo
  let pref_sens_pct_per_pct = sens_hi
end
let ib_sens_pct_per_pct = 50 * (ib_hi - $blo) / $bnom
echo "pref_sens_pct_per_pct = $&pref_sens_pct_per_pct"
echo "ib_sens_pct_per_pct = $&ib_sens_pct_per_pct"

* current drawn with en low
alter vsup dc = $vnom
alter vsupv dc = $vnom
alter ven dc = 0
op
let off_ua = -1e6 * i(vsup)
echo "off_ua = $&off_ua"

* settling after en rises at 200 ns: both references within 1 % for good
alter ven dc = $vnom
tran 1n 3u 0 0.5n
let pref_now = i(vpref)
let ib_now = -i(ecopy)
meas tran pref_end avg pref_now from=2.8u to=3u
meas tran ib_end avg ib_now from=2.8u to=3u
let pref_err = abs(pref_now / pref_end - 1)
let ib_err = abs(ib_now / ib_end - 1)
* the last sample outside 1 %, so that a current that never settles reads late
let pref_late = time * (pref_err gt 0.01)
let ib_late = time * (ib_err gt 0.01)
meas tran pref_in max pref_late
meas tran ib_in max ib_late
let settle_us = 1e6 * (pref_in - 200n)
if ib_in > pref_in
  let settle_us = 1e6 * (ib_in - 200n)
end
echo "settle_us = $&settle_us"
.endc
