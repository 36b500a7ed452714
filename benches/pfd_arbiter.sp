pfd arbiter offset under mismatch
.param tr=60p

vsup vdd 0 {vdd}
ven en 0 pwl(0 0 0.5n 0 {0.5n+tr} {vdd})
vref ref_src 0 pulse(0 {vdd} 4n {tr} {tr} {10n-tr} 20n)
vfb fb_src 0 pwl(0 0 4n 0 {4n+tr} {vdd})
rref ref_src ref 100
rfb fb_src fb 100

xdut ref fb en up up_b dn dn_b early slip vdd 0 pfd

* pump switch gates as sized in the cp, with 4 fF of wire each
vmid mid 0 0.85
xload1 mid up_b mid vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload2 mid up mid vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload3 mid up mid vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload4 mid dn mid 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload5 mid dn_b mid 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload6 mid dn_b mid 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
cup up 0 4f
cupb up_b 0 4f
cdn dn 0 4f
cdnb dn_b 0 4f

* synchroniser inputs
cearly early 0 5f
cslip slip 0 5f

* tighter than the defaults so that the bisection resolves 0.1 ps
.options trtol=1 reltol=2e-4 abstol=1e-13

.control
set num_threads=1

* vectors made before the first run live in the const plot and outlast every run
let supply = @vsup[dc]
let half = supply/2
let edge = 60p
let rise = 0
let top = 0
let low = -30p
let high = 30p
let middle = 0
let flip = 0
let offset = 0
let first_early = 0
save v(early)

* fb moves by alter, because reset would reload the models
let rise = 4n + low
let top = rise + edge
alter @vfb[pwl] = [ 0 0 $&rise 0 $&top $&supply ]
tran 20p 7.5n 0 200p
meas tran early_low find v(early) at=7.5n
let first_early = early_low
let rise = 4n + high
let top = rise + edge
alter @vfb[pwl] = [ 0 0 $&rise 0 $&top $&supply ]
tran 20p 7.5n 0 200p
meas tran early_high find v(early) at=7.5n

if (first_early gt half) and (early_high lt half)
  while high - low > 0.1p
    let middle = (low + high)/2
    let rise = 4n + middle
    let top = rise + edge
    alter @vfb[pwl] = [ 0 0 $&rise 0 $&top $&supply ]
    tran 20p 7.5n 0 200p
    meas tran early_middle find v(early) at=7.5n
    if early_middle > half
      let low = middle
    else
      let high = middle
    end
  end
  let flip = (low + high)/2*1e12
else
  let flip = 30
end
let offset = abs(flip)
echo "arbiter_flip_ps = $&flip"
echo "arbiter_offset_ps = $&offset"
.endc
.end
