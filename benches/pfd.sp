pfd bench: reset width, dead zone, arbiter offset, early capture, slip threshold
.param tr=60p

vsup vdd 0 {vdd}
ven en 0 pwl(0 0 0.5n 0 {0.5n+tr} {vdd})
vref ref_src 0 pulse(0 {vdd} 4n {tr} {tr} {10n-tr} 20n)
vfb fb_src 0 pwl(0 0 4n 0 {4n+tr} {vdd} 14n {vdd} {14n+tr} 0 24n 0 {24n+tr} {vdd} 34n {vdd} {34n+tr} 0)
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

* tighter than the defaults so that 1 ps steps of the dead-zone sweep resolve, checked against a 1 ps fixed step
.options trtol=1 reltol=2e-4 abstol=1e-13

.control
set num_threads=1

* vectors made before the first run live in the const plot and outlast every run
let supply = @vsup[dc]
let half = supply/2
let edge = 60p
let rise = 0
let top = 0
let zero_difference = 0
let errors = vector(5)
let proportional = vector(5)
let index = 0
let sign = 0
let error = 0
let gain = 0
let spread = 0
let dead_zone = 0
let low = 0
let high = 0
let middle = 0
let offset = 0
let flip = 0
let stop = 0
let threshold = 0
let first_early = 0
let wave = vector(34)
save v(ref) v(fb) v(up) v(up_b) v(dn) v(dn_b) v(early) v(slip) i(vsup)

* zero error: width, complement skew, power
tran 20p 36n 0 200p
meas tran width_up trig v(up) val=half rise=1 targ v(up) val=half fall=1
meas tran width_dn trig v(dn) val=half rise=1 targ v(dn) val=half fall=1
meas tran up_rise when v(up)=half rise=1
meas tran up_fall when v(up)=half fall=1
meas tran upb_fall when v(up_b)=half fall=1
meas tran upb_rise when v(up_b)=half rise=1
meas tran dn_rise when v(dn)=half rise=1
meas tran dn_fall when v(dn)=half fall=1
meas tran dnb_fall when v(dn_b)=half fall=1
meas tran dnb_rise when v(dn_b)=half rise=1
meas tran supply_charge integ i(vsup) from=14n to=34n
let skews = vector(4)
let skews[0] = abs(upb_fall - up_rise)
let skews[1] = abs(upb_rise - up_fall)
let skews[2] = abs(dnb_fall - dn_rise)
let skews[3] = abs(dnb_rise - dn_fall)
let reset_up = width_up*1e12
let reset_dn = width_dn*1e12
let skew_ps = vecmax(skews)*1e12
let power_uw = -supply_charge*supply/20n*1e6
echo "reset_width_ps = $&reset_up"
echo "reset_width_ps = $&reset_dn"
echo "complement_skew_ps = $&skew_ps"
echo "power_uw = $&power_uw"

* the runs below alter fb to a single rising edge at 4 ns plus the error, because reset would reload the models

* dead zone: the smallest swept error from which every larger one moves up-dn in proportion
let rise = 4n
let top = rise + edge
alter @vfb[pwl] = [ 0 0 $&rise 0 $&top $&supply ]
tran 20p 5.5n 0 200p
meas tran width_up trig v(up) val=half rise=1 targ v(up) val=half fall=1
meas tran width_dn trig v(dn) val=half rise=1 targ v(dn) val=half fall=1
let zero_difference = width_up - width_dn
let errors[0] = 1p
let errors[1] = 2p
let errors[2] = 5p
let errors[3] = 10p
let errors[4] = 20p
let index = 0
while index < 5
  let proportional[index] = 1
  let sign = -1
  while sign < 2
    let error = sign*errors[index]
    let rise = 4n + error
    let top = rise + edge
    alter @vfb[pwl] = [ 0 0 $&rise 0 $&top $&supply ]
    tran 20p 5.5n 0 200p
    meas tran width_up trig v(up) val=half rise=1 targ v(up) val=half fall=1
    meas tran width_dn trig v(dn) val=half rise=1 targ v(dn) val=half fall=1
    let gain = (width_up - width_dn - zero_difference)/error
    if (gain < 0.5) or (gain > 2)
      let proportional[index] = 0
    end
    if index = 3
      let spread = spread + sign*(width_up - width_dn)
    end
    let sign = sign + 2
  end
  let index = index + 1
end
let dead_zone = 50
let index = 4
while index >= 0
  if proportional[index] = 0
    break
  end
  let dead_zone = errors[index]*1e12
  let index = index - 1
end
if dead_zone = 1
  let dead_zone = 0
end
let pfd_gain = spread/(2*errors[3])
echo "dead_zone_ps = $&dead_zone"
echo "gain_near_zero = $&pfd_gain"

* arbiter: bisect the fb offset at which early flips, after checking both ends
let low = -20p
let high = 20p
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
  while high - low > 0.2p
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
  let flip = 20
end
let offset = abs(flip)
echo "arbiter_flip_ps = $&flip"
echo "arbiter_offset_ps = $&offset"

* early across the next ref edge: fb 20 ps early, 20 ps late, 2 ns early, 20 ps late
let cycle_errors = vector(4)
let cycle_errors[0] = -20p
let cycle_errors[1] = 20p
let cycle_errors[2] = -2n
let cycle_errors[3] = 20p
let wave = 0*wave
let index = 0
while index < 4
  let rise = 4n + 20n*index + cycle_errors[index]
  let wave[2 + 8*index] = rise
  let wave[4 + 8*index] = rise + edge
  let wave[5 + 8*index] = supply
  let wave[6 + 8*index] = rise + 10n
  let wave[7 + 8*index] = supply
  let wave[8 + 8*index] = rise + 10n + edge
  let index = index + 1
end
alter @vfb[pwl] = [ $&wave ]
tran 20p 68n 0 200p
meas tran early_a find v(early) at=23n
meas tran early_b find v(early) at=24n
meas tran early_c find v(early) at=25n
meas tran early_d find v(early) at=43n
meas tran early_e find v(early) at=44n
meas tran early_f find v(early) at=45n
meas tran early_fall when v(early)=half fall=1
meas tran later_edge when v(fb)=half rise=2
meas tran slip_before find v(slip) at=63n
meas tran slip_after find v(slip) at=68n
let lead_ok = (early_a gt half) and (early_b gt half) and (early_c gt half)
let lag_ok = (early_d lt half) and (early_e lt half) and (early_f lt half)
let early_delay = (early_fall - later_edge)*1e12
let slip_clears = (slip_before gt half) and (slip_after lt half)
echo "early_at_sample = $&lead_ok"
echo "early_at_sample = $&lag_ok"
echo "early_delay_ps = $&early_delay"
echo "slip_clears = $&slip_clears"

* en low through a 2 ns comparison keeps every output low
let rise = 6n
let top = rise + edge
alter @vfb[pwl] = [ 0 0 $&rise 0 $&top $&supply ]
alter @ven[pwl] = [ 0 0 30n 0 30.06n $&supply ]
tran 20p 10n 0 200p
meas tran up_peak max v(up) from=3n to=10n
meas tran dn_peak max v(dn) from=3n to=10n
meas tran early_peak max v(early) from=3n to=10n
meas tran slip_peak max v(slip) from=3n to=10n
let quiet = 0.1*supply
let enable_holds = (up_peak lt quiet) and (dn_peak lt quiet) and (early_peak lt quiet) and (slip_peak lt quiet)
echo "enable_holds = $&enable_holds"
alter @ven[pwl] = [ 0 0 0.5n 0 0.56n $&supply ]

* slip: bisect the smallest error that sets it, ref leading then fb leading
let sign = 1
while sign > -2
  let low = 0
  let high = 2.56n
  let rise = 4n + sign*high
  let top = rise + edge
  let stop = 4n + high + 3n
  alter @vfb[pwl] = [ 0 0 $&rise 0 $&top $&supply ]
  tran 20p $&stop 0 200p
  let stop = stop - 10p
  meas tran slip_high find v(slip) at=$&stop
  if slip_high > half
    while high - low > 10p
      let middle = (low + high)/2
      let rise = 4n + sign*middle
      let top = rise + edge
      let stop = 4n + middle + 3n
      alter @vfb[pwl] = [ 0 0 $&rise 0 $&top $&supply ]
      tran 20p $&stop 0 200p
      let stop = stop - 10p
      meas tran slip_middle find v(slip) at=$&stop
      if slip_middle > half
        let high = middle
      else
        let low = middle
      end
    end
    let threshold = (low + high)/2*1e12
  else
    let threshold = 2560
  end
  echo "slip_threshold_ps = $&threshold"
  let sign = sign - 2
end
.endc
.end
