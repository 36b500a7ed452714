charge pump up and down mismatch over the control window, dc only for mismatch samples

vsup vdd 0 {vdd}
* bias and v2i feed ipump from their own supply, the v2i's input on the pump's vctrl; the pump's
* rows do not involve the ring, so a source holds vring where the ring sits
vsupv vddv 0 {vdd}
xbias env pref vddv 0 bias
venv env 0 {vdd}
vring vring 0 1.1
xv2i vctrl env pref vring ipump vddv 0 v2i
cw_ipump ipump 0 8f
* each mismatch is read with one switch held on, which the pfd cannot do, so sources hold the
* switch inputs through 100 ohm
vup upin 0 0
vupb up_bin 0 {vdd}
vdn dnin 0 0
vdnb dn_bin 0 {vdd}
rup upin up 100
rupb up_bin up_b 100
rdn dnin dn 100
rdnb dn_bin dn_b 100
ven en 0 {vdd}
vt0 trim0 0 0
vt1 trim1 0 0
vt2 trim2 0 0
vt3 trim3 0 {vdd}
* vctrl is the row's condition, held by a source
vhold vctrl 0 0.85
xcp up up_b dn dn_b en trim0 trim1 trim2 trim3 ipump vctrl vdd 0 cp

.control
op
let supply = v(vdd)
set vhi = "$&supply"
foreach point 0.45 0.85 1.25
  alter vhold dc = $point
  alter vup dc = $vhi
  alter vupb dc = 0
  op
  let current = -i(vhold)
  set iup = "$&current"
  alter vup dc = 0
  alter vupb dc = $vhi
  alter vdn dc = $vhi
  alter vdnb dc = 0
  op
  let idn = i(vhold)
  let mismatch_pct = 100 * ($iup - idn) / idn
  echo "mismatch_pct = $&mismatch_pct"
  alter vdn dc = 0
  alter vdnb dc = $vhi
end
.endc
.end
