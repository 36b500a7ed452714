* berylpll analog top level
* the leaves come from build/netlist; decks include them (or signoff supplies them) before this file

.subckt berylpll ref clk_out en cp_en force div_rst band0 band1 band2 trim0 trim1 trim2 trim3 ratio0 ratio1
+ fb early slip vdd vss

* phase detector and pump
xpfd ref fb en up up_b dn dn_b early slip vdd vss pfd
xcp up up_b dn dn_b cp_en trim0 trim1 trim2 trim3 ipump vctrl vdd vss cp
xlpf vctrl force vdd vss lpf
xbias en pref vdd vss bias

* oscillator
xv2i vctrl en pref vring ipump vdd vss v2i
xring vring band0 band1 band2 ph0 ph1 ph2 ph3 ph4 vdd vss ring_core
xrestore0 ph0 clk vring vdd vss restorer
xrestore1 ph1 dummy1 vring vdd vss restorer
xrestore2 ph2 dummy2 vring vdd vss restorer
xrestore3 ph3 dummy3 vring vdd vss restorer
xrestore4 ph4 dummy4 vring vdd vss restorer

* feedback divider and output
xdiv2 clk div_rst half half_b vdd vss div2
xdiv678 half div_rst ratio0 ratio1 fb vdd vss div678
xout clk clk_out vdd vss outbuf

* estimated wire loads between the blocks
* pump to filter and v2i: about 60 um of metal2, and ipump from the v2i to the pump's diode
cw_up up vss 4f
cw_up_b up_b vss 4f
cw_dn dn vss 4f
cw_dn_b dn_b vss 4f
cw_vctrl vctrl vss 12f
cw_ipump ipump vss 8f
cw_pref pref vss 8f
* restorer output to div2 and outbuf, about 40 um
cw_clk clk vss 8f
* the dummies' outputs see the same wire as clk, so every tap is loaded alike
cw_dummy1 dummy1 vss 8f
cw_dummy2 dummy2 vss 8f
cw_dummy3 dummy3 vss 8f
cw_dummy4 dummy4 vss 8f
cw_half half vss 5f
cw_half_b half_b vss 5f
* fb runs back to the pfd, about 100 um
cw_fb fb vss 15f
cw_ref ref vss 10f
.ends berylpll
