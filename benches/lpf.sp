loop filter vmid, force settling and zero

.param vstart=1.25
vsup vdd 0 {vdd}
vforce forcein 0 pulse(0 {vdd} 100n 60p 60p 2.5u 10u)
rforce forcein force 100
rhold vctrl vbias 1g
vbias vbias 0 0.85
iac 0 vctrl dc 0 ac 1
xlpf vctrl force vdd 0 lpf
.ic v(vctrl)={vstart} v(xlpf.vc1)={vstart}

.control
* force from both window ends, released at 2.6 us
foreach start 1.25 0.45
  alterparam vstart = $start
  reset
  tran 2n 3.6u 0 5n
  let held = (time gt 2.5u) & (time lt 2.6u)
  let vend = mean(v(vctrl) * held) / mean(held)
  let vc1end = mean(v(xlpf.vc1) * held) / mean(held)
  let released = time gt 3.5u
  let vrel = mean(v(vctrl) * released) / mean(released)
  let outside = (abs(v(vctrl) - vend) gt 0.005) & (time lt 2.6u)
  let force_settle_us = (vecmax(time * outside) - 100n) * 1e6
  echo "force_settle_us = $&force_settle_us"
  let release_mv = 1000 * (vrel - vend)
  echo "release_mv = $&release_mv"
  if $start = 1.25
    let vmid_v = vend
    echo "vmid_v = $&vmid_v"
    let force_ua = -1e6 * mean(i(vsup) * held) / mean(held)
    echo "supply while forced $&force_ua uA, c1 node $&vc1end V"
  end
end

* current out of the filter with force low, at the window ends
alter rhold r = 1m
foreach point 0.45 1.25
  alter vbias dc = $point
  op
  let leak_na = 1e9 * i(vbias)
  echo "leak_na = $&leak_na"
end
alter rhold r = 1g
alter vbias dc = 0.85

* c1 branch at the expected zero: vc1/vctrl = 1/(1 + j f/fz)
ac lin 1 360k 360k
let ratio = v(xlpf.vc1) / v(vctrl)
let zero_mhz = 0.36 * real(ratio) / (-imag(ratio))
echo "zero_mhz = $&zero_mhz"
ac lin 1 10k 10k
let ctotal_pf = 1e12 / (2 * pi * 10e3 * abs(v(vctrl)))
echo "capacitance at 10 khz $&ctotal_pf pF"
.endc
.end
