largest clock frequency at which div2 and div678 each divide correctly

.param fclk = 1.2g
.param period = {1/fclk}
.param ratio0 = 0
.param ratio1 = 0

vdd vdd 0 {vdd}

* reset from the logic, released after four ring cycles
vrst rst_b 0 pwl(0 0 {4.3*period} 0 {4.3*period+60p} {vdd})
xrst rst_b 0 0 vdd vdd rst sky130_fd_sc_hd__inv_2

* div2 alone on the ring clock, loaded as in the loop
vring ring 0 pulse(0 {vdd} 0 50p 50p {period/2-50p} {period})
xring1 ring 0 0 vdd vdd ring_b sky130_fd_sc_hd__inv_2
xring2 ring_b 0 0 vdd vdd clk sky130_fd_sc_hd__inv_4
xdiv2 clk rst half half_b vdd 0 div2
chalf half 0 27f
chalf_b half_b 0 27f

* div678 alone on a clock of half the ring frequency, from a driver like div2's own
* its edges are kept off the ring clock's, since coinciding breakpoints stall the time step
vslow slow 0 pulse(0 {vdd} {period/4} 50p 50p {period-50p} {2*period})
xslow1 slow 0 0 vdd vdd slow_b sky130_fd_sc_hd__inv_2
xslow2 slow_b 0 0 vdd vdd clk_half sky130_fd_sc_hd__inv_2
vratio0 ratio0 0 {vdd*ratio0}
vratio1 ratio1 0 {vdd*ratio1}
xdiv678 clk_half rst ratio0 ratio1 fb vdd 0 div678
cfb fb 0 20f

.control
* rising edges are counted over a window of a whole number of output periods, so that a correct
* divider gives an exact count whatever its delay and a stopped one fails no measure
set div2_best = 0
set div678_best = 0
set div2_failed = 0
set div678_failed = 0
foreach frequency 1.2e9 1.65e9 2.2e9 2.9e9 3.8e9 5.0e9
  set div2_good = 1
  set div678_good = 1
  foreach code 0 1 2
    let bit0 = $code % 2
    let bit1 = floor($code / 2)
    alterparam fclk = $frequency
    alterparam ratio0 = $&bit0
    alterparam ratio1 = $&bit1
    reset
    let ring_period = 1/$frequency
    let divide = 6 + $code
    let start = 24*ring_period
    let span = 8*divide*ring_period
    let step = ring_period/50
    let stop = start + span + 2*ring_period
    tran $&step $&stop

    let vhalf = v(vdd)[0]/2
    let samples = length(time)
    let later = time[1,samples-1]
    let inside = (later gt start) * (later lt start + span)

    let level = v(clk) gt vhalf
    let clk_edges = mean(((level[1,samples-1] - level[0,samples-2]) gt 0.5) * inside) * (samples-1)
    let level = v(half) gt vhalf
    let half_edges = mean(((level[1,samples-1] - level[0,samples-2]) gt 0.5) * inside) * (samples-1)
    let level = v(fb) gt vhalf
    let fb_edges = mean(((level[1,samples-1] - level[0,samples-2]) gt 0.5) * inside) * (samples-1)

    let div2_pass = (abs(half_edges - clk_edges/2) lt 0.1) * (clk_edges gt 8*divide - 1)
    let div678_pass = abs(fb_edges - 4) lt 0.1
    if div2_pass eq 0
      set div2_good = 0
    end
    if div678_pass eq 0
      set div678_good = 0
    end
    echo "# $frequency Hz ratio code $code: $&clk_edges clock edges, $&half_edges half edges, $&fb_edges fb edges"
  end
  if $div2_good = 1
    if $div2_failed = 0
      set div2_best = $frequency
    end
  else
    set div2_failed = 1
  end
  if $div678_good = 1
    if $div678_failed = 0
      set div678_best = $frequency
    end
  else
    set div678_failed = 1
  end
end
let div2_fmax_ghz = $div2_best/1e9
let div678_fmax_ghz = $div678_best/2e9
echo "div2_fmax_ghz = $&div2_fmax_ghz"
echo "div678_fmax_ghz = $&div678_fmax_ghz"
.endc
.end
