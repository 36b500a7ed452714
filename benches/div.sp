feedback divider counts, reset latency and clock load at 1.1 times the ring's highest frequency

* 1.65 GHz is the fast corner's figure and is kept at every corner, so the slower corners run with margin
.param fclk = 1.65g
.param period = {1/fclk}
.param release = {6.3*period}
.param ratio0 = 0
.param ratio1 = 0
.csparam stop = {release + 56*period}
.csparam step = {period/100}

vdd vdd 0 {vdd}
vdiv vdiv 0 {vdd}

* ring clock through kit inverters like the restorer's output stage
vsrc src 0 pulse(0 {vdd} 0 50p 50p {period/2-50p} {period})
xdrv1 src 0 0 vdd vdd clk_b sky130_fd_sc_hd__inv_2
xdrv2 clk_b 0 0 vdd vdd clk sky130_fd_sc_hd__inv_4

* divider reset and ratio from the logic
vrst rst_b 0 pwl(0 0 {release} 0 {release+60p} {vdd})
xrst rst_b 0 0 vdd vdd rst sky130_fd_sc_hd__inv_2
vratio0 ratio0 0 {vdd*ratio0}
vratio1 ratio1 0 {vdd*ratio1}

vclk_sense clk clk_div2 0
xdiv2 clk_div2 rst half half_b vdiv 0 div2
xdiv678 half rst ratio0 ratio1 fb vdiv 0 div678
xout clk clk_out vdd 0 outbuf
cload clk_out 0 0.5p

* wire loads as in the top level, the pfd's fb input, and a copy of the div678 clock load on half_b
cw_clk clk 0 8f
cw_half half 0 5f
cw_half_b half_b 0 5f
cdummy half_b 0 22f
cw_fb fb 0 15f
cpfd fb 0 5f

.control
foreach code 0 1 2 3
  let bit0 = $code % 2
  let bit1 = floor($code / 2)
  alterparam ratio0 = $&bit0
  alterparam ratio1 = $&bit1
  reset
  let divide = 12 + 2*$code - 2*floor($code / 3)
  tran $&step $&stop

  meas tran vsup avg v(vdd)
  let vhalf = vsup/2
  meas tran clk_first when v(clk)=$&vhalf rise=2
  meas tran clk_last when v(clk)=$&vhalf rise=22
  let tclk = (clk_last - clk_first)/20
  meas tran rst_fall when v(rst)=$&vhalf fall=1
  meas tran half1 when v(half)=$&vhalf rise=1
  meas tran half2 when v(half)=$&vhalf rise=2
  meas tran fb1 when v(fb)=$&vhalf rise=1
  meas tran fb2 when v(fb)=$&vhalf rise=2
  meas tran fb3 when v(fb)=$&vhalf rise=3
  meas tran fb4 when v(fb)=$&vhalf rise=4

  * one count for each of three fb periods
  let count1 = floor((fb2 - fb1)/tclk + 0.5)
  let count2 = floor((fb3 - fb2)/tclk + 0.5)
  let count3 = floor((fb4 - fb3)/tclk + 0.5)
  echo "count_$&divide = $&count1"
  echo "count_$&divide = $&count2"
  echo "count_$&divide = $&count3"

  * the last clock edge before the first half edge launched it, because div2 takes well under a
  * period, and a first fb edge after the second half edge counts two cycles more
  let edges_rst = floor((rst_fall - clk_first)/tclk) + 1
  let edges_half = floor((half1 - clk_first)/tclk) + 1
  let late = fb1 gt half2
  let reset_latency_cycles = edges_half - edges_rst + 2*late
  echo "reset_latency_cycles = $&reset_latency_cycles"
  let launch = clk_first + (edges_half - 1 + 2*late)*tclk
  let fb_delay_ps = 1e12*(fb1 - launch)
  echo "fb_delay_ps = $&fb_delay_ps"

  if $code = 2
    meas tran idiv avg i(vdiv) from=$&fb2 to=$&fb4
    let div_power_mw = -1e3*idiv*vsup
    echo "div_power_mw = $&div_power_mw"
    * charge into div2's clock pin, half a period around each edge
    let t0 = clk_first + 10*tclk - tclk/4
    let t1 = t0 + tclk/2
    let t2 = t1 + tclk/2
    meas tran charge_rise integ i(vclk_sense) from=$&t0 to=$&t1
    meas tran charge_fall integ i(vclk_sense) from=$&t1 to=$&t2
    let clk_cap_ff = 1e15*(charge_rise - charge_fall)/(2*vsup)
    echo "clk_cap_ff = $&clk_cap_ff"
  end
end
.endc
.end
