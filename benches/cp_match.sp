charge pump up and down mismatch over the control window, dc only for mismatch samples

vsup vdd 0 {vdd}
ibias vdd nbias {38.5u*vdd/1.8}
xdiode nbias nbias 0 0 sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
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
xcp up up_b dn dn_b en trim0 trim1 trim2 trim3 nbias vctrl vdd 0 cp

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
