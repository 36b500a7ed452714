v2i transfer over the control window, headroom, supply rejection and bandwidth

vsup vdd 0 {vdd}
vsupv vddv 0 {vdd}
ven en 0 {vdd}
xbias en pref vdd 0 bias

* vctrl from the loop filter (a gate load only), vring held where the ring sits
vctrl vctrl 0 dc 0.85 ac 1
vring vring 0 1.1
xv2i vctrl en pref vring ipump vddv 0 v2i
* ipump flows into the pump's diode, which sits near 0.7 V
vipump ipump 0 0.7
cw_ipump ipump 0 8f

.control
* vectors do not outlive their analysis, so results are carried in variables
op
let supply = v(vdd)
set vnom = "$&supply"
let overhead_uw = -1e6 * supply * (i(vsupv) + i(vring))
echo "overhead_uw = $&overhead_uw"

* transfer at the usual ring voltage and at the highest one the ring may reach
foreach level 1.1 1.31
  alter vring dc = $level
  dc vctrl 0.45 1.25 0.01
  let x = v(vctrl)
  let y = i(vring)
  let mx = mean(x)
  let my = mean(y)
  let slope = (mean(x * y) - mx * my) / (mean(x * x) - mx * mx)
  let offset_equiv_v = (my - slope * mx) / slope
  let gm_ma_per_v = 1e3 * slope
  let local = deriv(y) / slope - 1
  let linearity_pct = 100 * vecmax(abs(local))
  echo "vring $level V"
  echo "gm_ma_per_v = $&gm_ma_per_v"
  echo "offset_equiv_v = $&offset_equiv_v"
  echo "linearity_pct = $&linearity_pct"
  if $level = 1.1
    set gm_window = "$&slope"
  end
end

* mirror headroom: how far above the window the slope stays within 10 %
alter vring dc = 1.1
let top = $vnom - 0.1
set top = "$&top"
dc vctrl 1.2 $top 0.01
let deviation = abs(deriv(i(vring)) / $gm_window - 1)
meas dc knee when deviation=0.1 rise=1
let mirror_headroom_v = knee - 1.25
echo "mirror_headroom_v = $&mirror_headroom_v"

* ring supply headroom at the top of the window: highest vring within 1 % of the current at 1.0 V
alter vctrl dc = 1.25
dc vring 0.9 $top 0.01
let iout = i(vring)
meas dc iref find iout at=1.0
let droop = iout / iref
meas dc vring_max_v when droop=0.99 fall=last
echo "vring_max_v = $&vring_max_v"

* pump copy: iring/ipump over the window, the ring's range and the pump diode's range
set share_low = 1e9
set share_high = -1e9
set share_sum = 0
set share_count = 0
foreach level 0.45 0.85 1.25
  alter vctrl dc = $level
  foreach ring 1.1 1.31
    alter vring dc = $ring
    foreach diode 0.6 0.85
      alter vipump dc = $diode
      op
      let pump_ratio = i(vring) / i(vipump)
      let share = i(vipump) / i(vring)
      echo "vctrl $level V, vring $ring V, ipump node $diode V"
      echo "pump_ratio = $&pump_ratio"
      let lowest = $share_low
      let highest = $share_high
      if share < lowest
        set share_low = "$&share"
      end
      if share > highest
        set share_high = "$&share"
      end
      let total = $share_sum + share
      let number = $share_count + 1
      set share_sum = "$&total"
      set share_count = "$&number"
    end
  end
end
let pump_tracking_pct = 100 * ($share_high - $share_low) / ($share_sum / $share_count)
echo "pump_tracking_pct = $&pump_tracking_pct"
alter vipump dc = 0.7

* supply rejection of the ring current at vmid, bias and v2i on the moving supply
alter vctrl dc = 0.85
alter vring dc = 1.1
op
let inom = i(vring)
set inom = "$&inom"
let lo = $vnom * 0.99
let hi = $vnom * 1.01
set vlo = "$&lo"
set vhi = "$&hi"
alter vsup dc = $vlo
alter vsupv dc = $vlo
alter ven dc = $vlo
op
let ilo = i(vring)
set ilo = "$&ilo"
alter vsup dc = $vhi
alter vsupv dc = $vhi
alter ven dc = $vhi
op
let ihi = i(vring)
let sens_lo = abs(100 * ($ilo - $inom) / $inom)
let sens_hi = abs(100 * (ihi - $inom) / $inom)
let iring_sens_pct_per_pct = sens_lo
if sens_hi > sens_lo
  let iring_sens_pct_per_pct = sens_hi
end
echo "iring_sens_pct_per_pct = $&iring_sens_pct_per_pct"

* small-signal bandwidth from vctrl to the ring current at vmid
alter vsup dc = $vnom
alter vsupv dc = $vnom
alter ven dc = $vnom
ac dec 20 10k 300meg
let gain = abs(i(vring))
let phase = 180 / pi * cph(i(vring))
let gain_ratio = gain / gain[0]
meas ac bw_hz when gain_ratio=0.7071 fall=1
meas ac phase_lo find phase at=10k
meas ac phase_loop find phase at=1.32meg
let bw_mhz = bw_hz / 1e6
let lag_deg = phase_lo - phase_loop
echo "bw_mhz = $&bw_mhz"
echo "lag_deg = $&lag_deg"

* the output current's peak above its low-frequency value
let peak = vecmax(gain_ratio)
echo "vctrl to iring peaks at $&peak of its low-frequency gain"

* amplifier loop gain by voltage injection (Middlebrook) at vloop, between xs and the gate of m50:
* the gate loads vloop far more lightly than xs drives it, so T = -v(xs)/v(xg), with the dc point kept
alter @vctrl[acmag] = 0
alter @v.xv2i.vloop[acmag] = 1
foreach level 0.45 0.85 1.25
  alter vctrl dc = $level
  ac dec 40 100k 1g
  let loop = -v(xv2i.xs) / v(xv2i.xg)
  let loop_mag = abs(loop)
  let loop_deg = 180 / pi * cph(loop)
  * a failed meas keeps its old value, so a stale crossover cannot pass
  let crossover_deg = -1e9
  meas ac crossover_hz when loop_mag=1 fall=1
  meas ac crossover_deg find loop_deg at=crossover_hz
  let loop_margin_deg = 180 + crossover_deg
  echo "vctrl $level V, loop crossover $&crossover_hz Hz"
  echo "loop_margin_deg = $&loop_margin_deg"
end
.endc
