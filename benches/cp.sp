charge pump currents over the control window and trim, and net charge at lock

vsup vdd 0 {vdd}
* bias and v2i feed ipump, on their own supply so that the pump's power is read alone
vsupv vddv 0 {vdd}
venv env 0 {vdd}
xbias env pref vddv 0 bias
* the pump's rows do not involve the ring, so a source holds vring where the ring sits
vring vring 0 1.1
xv2i vctrl env pref vring ipump_v2i vddv 0 v2i
rfeed ipump_v2i ipump 1m
* rows defined at ipump = 40, 25 or 60 uA take it from this source, with the v2i's copy opened
ibias vdd ipump 0
cw_ipump ipump 0 8f

* the pfd's outputs for the pulsed runs, its ref and fb from 50 MHz edges through 100 ohm at
* zero phase error; on its own supply so that the pump's power is read alone
vsupd vddd 0 {vdd}
vref refin 0 dc 0 pulse(0 {vdd} 5n 60p 60p 9.94n 20n)
vfb fbin 0 dc 0 pulse(0 {vdd} 5n 60p 60p 9.94n 20n)
rref refin ref 100
rfb fbin fb 100
xpfd ref fb vddd pup pup_b pdn pdn_b early slip vddd 0 pfd
cearly early 0 5f
cslip slip 0 5f
rpup pup up 1e12
rpupb pup_b up_b 1e12
rpdn pdn dn 1e12
rpdnb pdn_b dn_b 1e12

* the dc rows hold a switch on or off, which the pfd cannot, so sources hold them there through 100 ohm
vup upin 0 0
vupb up_bin 0 {vdd}
vdn dnin 0 0
vdnb dn_bin 0 {vdd}
rup upin up 100
rupb up_bin up_b 100
rdn dnin dn 100
rdnb dn_bin dn_b 100
cw_up up 0 4f
cw_up_b up_b 0 4f
cw_dn dn 0 4f
cw_dn_b dn_b 0 4f
ven en 0 dc {vdd} pulse({vdd} 0 {toff} 60p 60p 1 2)
.param toff=1
vt0 trim0 0 0
vt1 trim1 0 0
vt2 trim2 0 0
vt3 trim3 0 {vdd}

* vctrl is held by vhold for the dc points and left to the filter for the pulsed runs
vhold vhold 0 0.85
rhold vhold vctrl 1m
vsense vcp vctrl 0
xcp up up_b dn dn_b en trim0 trim1 trim2 trim3 ipump vcp vdd 0 cp
vforce force 0 0
xlpf vctrl force vdd 0 lpf
.param vstart=0.85
.ic v(vctrl)={vstart} v(xlpf.vc1)={vstart}

.control
* cp supply power at ipump = 40 uA, less that source
op
let supply = v(vdd)
set vhi = "$&supply"
alter rfeed r = 1e12
alter ibias dc = 40u
op
let power_uw = -1e6 * $vhi * (i(vsup) + 40u)
echo "power_uw = $&power_uw"

* up and down currents at vmid and ipump = 40 uA
alter vhold dc = 0.85
alter vup dc = $vhi
alter vupb dc = 0
op
let iup_ua = 1e6 * i(vsense)
echo "iup_ua = $&iup_ua"
alter vup dc = 0
alter vupb dc = $vhi
alter vdn dc = $vhi
alter vdnb dc = 0
op
let idn_ua = -1e6 * i(vsense)
echo "idn_ua = $&idn_ua"
alter vdn dc = 0
alter vdnb dc = $vhi

* gain, mismatch and trim step at the ends of the ipump range
foreach ip 25u 60u
  alter ibias dc = $ip
  foreach point 0.45 0.85 1.25
    alter vhold dc = $point
    alter vup dc = $vhi
    alter vupb dc = 0
    op
    let current = i(vsense)
    set iup = "$&current"
    alter vup dc = 0
    alter vupb dc = $vhi
    alter vdn dc = $vhi
    alter vdnb dc = 0
    op
    let idn = -i(vsense)
    let gain_up = $iup / $ip
    let gain_dn = idn / $ip
    let mismatch = 100 * ($iup - idn) / idn
    echo "ipump $ip at $point V: up gain $&gain_up, down gain $&gain_dn, mismatch $&mismatch %"
    echo "gain = $&gain_up"
    echo "gain = $&gain_dn"
    echo "mismatch_range_pct = $&mismatch"
    alter vdn dc = 0
    alter vdnb dc = $vhi
  end

  alter vhold dc = 0.85
  alter vup dc = $vhi
  alter vupb dc = 0
  op
  let current = i(vsense)
  set icode8 = "$&current"
  alter vt3 dc = 0
  op
  let current = i(vsense)
  set icode0 = "$&current"
  alter vt0 dc = $vhi
  alter vt1 dc = $vhi
  alter vt2 dc = $vhi
  alter vt3 dc = $vhi
  op
  let current = i(vsense)
  set icode15 = "$&current"
  let step = 100 * ($icode15 - $icode0) / (15 * $icode8)
  echo "ipump $ip: trim step $&step %"
  echo "trim_step_range_pct = $&step"
  alter vt0 dc = 0
  alter vt1 dc = 0
  alter vt2 dc = 0
  alter vup dc = 0
  alter vupb dc = $vhi
end

* from here on the v2i's ipump feeds the pump, as in the loop
alter ibias dc = 0
alter rfeed r = 1m

* window at code 8
foreach point 0.45 0.55 0.65 0.75 0.85 0.95 1.05 1.15 1.25
  alter vhold dc = $point
  alter vup dc = $vhi
  alter vupb dc = 0
  op
  let current = i(vsense)
  set iup = "$&current"
  alter vup dc = 0
  alter vupb dc = $vhi
  alter vdn dc = $vhi
  alter vdnb dc = 0
  op
  let idn = -i(vsense)
  let mismatch = 100 * ($iup - idn) / idn
  echo "window $point V: up $iup A, down $&idn A, mismatch $&mismatch %"
  if $point = 0.45 | $point = 0.85 | $point = 1.25
    echo "mismatch_pct = $&mismatch"
  end
  alter vdn dc = 0
  alter vdnb dc = $vhi
end

* trim at vmid
alter vhold dc = 0.85
alter vup dc = $vhi
alter vupb dc = 0
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let bits = $code
  alter vt0 dc = ( bits % 2 ) * $vhi
  alter vt1 dc = ( floor(bits / 2) % 2 ) * $vhi
  alter vt2 dc = ( floor(bits / 4) % 2 ) * $vhi
  alter vt3 dc = ( floor(bits / 8) % 2 ) * $vhi
  op
  let current = i(vsense)
  set itrim$code = "$&current"
  echo "trim $code: up $&current A"
end
let trim_low_pct = 100 * ($itrim0 / $itrim8 - 1)
let trim_high_pct = 100 * ($itrim15 / $itrim8 - 1)
let trim_step_pct = 100 * ($itrim15 - $itrim0) / (15 * $itrim8)
echo "trim_low_pct = $&trim_low_pct"
echo "trim_high_pct = $&trim_high_pct"
echo "trim_step_pct = $&trim_step_pct"
alter vup dc = 0
alter vupb dc = $vhi

* leakage with the pump off and one switch held on
alter ven dc = 0
foreach side up dn
  alter v{$side} dc = $vhi
  alter v{$side}b dc = 0
  foreach point 0.45 1.25
    alter vhold dc = $point
    op
    let off_leak_na = 1e9 * i(vsense)
    echo "off_leak_na = $&off_leak_na"
  end
  alter v{$side} dc = 0
  alter v{$side}b dc = $vhi
end

* pulsed at lock on the real filter, up and down from the pfd, charge over the second cycle
alter rhold r = 1e12
foreach wire up upb dn dnb
  alter r{$wire} r = 1e12
  alter rp{$wire} r = 1
end
* the trim code by successive approximation on the sign of the net charge, bit 8 first, as
* berylpll_trim_sar decides it: a bit stays set while the charge is negative (down stronger).
* The up current rises with the code (the dc sweep above), so the search ends on the largest
* code with a negative charge, and the code above it is the last trial that was dropped; the
* better of the two is the trimmed code. Code 0 runs only when every trial was dropped.
set code = 0
set low = -1
set high = 16
foreach bit 8 4 2 1
  let trial = $code + $bit
  set trial = "$&trial"
  let bits = $trial
  alter vt0 dc = ( bits % 2 ) * $vhi
  alter vt1 dc = ( floor(bits / 2) % 2 ) * $vhi
  alter vt2 dc = ( floor(bits / 4) % 2 ) * $vhi
  alter vt3 dc = ( floor(bits / 8) % 2 ) * $vhi
  alter ven dc = $vhi
  tran 1p 40n 20n 5p
  let charge = integ(i(vsense))
  let qcycle = 1e15 * charge[length(charge) - 1]
  echo "lock code $trial: net charge $&qcycle fC"
  if $bit = 8
    echo "net_charge_fc = $&qcycle"
    let halfway = $vhi / 2
    meas tran up_width trig v(up) val=$&halfway rise=1 targ v(up) val=$&halfway fall=1
    echo "up pulse from the pfd: $&up_width s"
  end
  if qcycle < 0
    set code = $trial
    set low = $trial
    set qlow = "$&qcycle"
  else
    set high = $trial
    set qhigh = "$&qcycle"
  end
end
if $low < 0
  alter vt0 dc = 0
  alter vt1 dc = 0
  alter vt2 dc = 0
  alter vt3 dc = 0
  tran 1p 40n 20n 5p
  let charge = integ(i(vsense))
  let qcycle = 1e15 * charge[length(charge) - 1]
  echo "lock code 0: net charge $&qcycle fC"
  set low = 0
  set qlow = "$&qcycle"
end
set best = $low
set qbest = $qlow
if $high < 16
  if abs($qhigh) < abs($qlow)
    set best = $high
    set qbest = $qhigh
  end
  let step_fc = $qhigh - $qlow
  echo "net charge step between codes $low and $high: $&step_fc fC"
end
echo "best_code = $best"
echo "net_charge_best_fc = $qbest"

* pump switched off in the first cycle, the pfd still pulsing; reset returns every source to
* the netlist's value (code 8, vctrl from vstart, ipump from the v2i)
alterparam vstart = 0.85
alterparam toff = 10n
reset
alter rhold r = 1e12
foreach wire up upb dn dnb
  alter r{$wire} r = 1e12
  alter rp{$wire} r = 1
end
tran 1p 40n 20n 5p
let charge = integ(i(vsense))
let off_charge_fc = 1e15 * charge[length(charge) - 1]
echo "off_charge_fc = $&off_charge_fc"
.endc
.end
