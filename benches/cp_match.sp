charge pump up and down mismatch over the control window, dc only for mismatch samples

vsup vdd 0 {vdd}
* the v2i's ipump, here a bench source, flows into the pump's own diode
ibias vdd ipump 40u
vup up 0 0
vupb up_b 0 {vdd}
vdn dn 0 0
vdnb dn_b 0 {vdd}
ven en 0 {vdd}
vt0 trim0 0 0
vt1 trim1 0 0
vt2 trim2 0 0
vt3 trim3 0 {vdd}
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
