outbuf edges, duty and power into the link load at 800 MHz

.param period = 1.25n
.param width = {period/2-50p}
.csparam nominal = {period/2-50p}
.csparam step = {period/200}
.csparam stop = {12*period}
.csparam from = {4*period}

vdd vdd 0 {vdd}
vbuf vbuf 0 {vdd}

* restorer-like driver
vsrc src 0 pulse(0 {vdd} 0 50p 50p {width} {period})
xdrv src 0 0 vdd vdd in_drive sky130_fd_sc_hd__inv_4
vin_sense in_drive in 0
xdut in out vbuf 0 outbuf
cload out 0 0.5p

.control
* the driver's own skew is trimmed out of the source width first, so that outbuf sees a 50% input
set trim = 0
repeat 2
  let newwidth = nominal + $trim
  alterparam width = $&newwidth
  reset
  tran $&step $&stop
  meas tran vsup avg v(vdd)
  let vhalf = vsup/2
  meas tran in_rise when v(in)=$&vhalf rise=6
  meas tran in_fall when v(in)=$&vhalf fall=7
  meas tran in_next when v(in)=$&vhalf rise=7
  let in_duty_pct = 100*(in_fall - in_rise)/(in_next - in_rise)
  let correction = $trim - (50 - in_duty_pct)/100*(in_next - in_rise)
  set trim = "$&correction"
end
echo "in_duty_pct = $&in_duty_pct"

let low = 0.2*vsup
let high = 0.8*vsup
meas tran rise_start when v(out)=$&low rise=6
meas tran rise_end when v(out)=$&high rise=6
meas tran fall_start when v(out)=$&high fall=7
meas tran fall_end when v(out)=$&low fall=7
let rise_ps = 1e12*(rise_end - rise_start)
let fall_ps = 1e12*(fall_end - fall_start)
echo "rise_ps = $&rise_ps"
echo "fall_ps = $&fall_ps"

meas tran out_rise when v(out)=$&vhalf rise=6
meas tran out_fall when v(out)=$&vhalf fall=7
meas tran out_next when v(out)=$&vhalf rise=7
let duty_pct = 100*(out_fall - out_rise)/(out_next - out_rise)
echo "duty_pct = $&duty_pct"

meas tran ibuf avg i(vbuf) from=$&from to=$&stop
let power_mw = -1e3*ibuf*vsup
echo "power_mw = $&power_mw"

* input capacitance from the charge of one rising and one falling input edge
let cycle = in_next - in_rise
let t0 = in_rise - cycle/4
let t1 = t0 + cycle/2
let t2 = t1 + cycle/2
meas tran charge_rise integ i(vin_sense) from=$&t0 to=$&t1
meas tran charge_fall integ i(vin_sense) from=$&t1 to=$&t2
let in_cap_ff = 1e15*(charge_rise - charge_fall)/(2*vsup)
echo "in_cap_ff = $&in_cap_ff"
.endc
.end
