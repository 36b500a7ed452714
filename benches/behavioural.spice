* behavioural stand-ins for the development loop bench, with the leaves' ports

.model beh_adc adc_bridge(in_low=0.85 in_high=0.95 rise_delay=1p fall_delay=1p)
.model beh_dac dac_bridge(out_low=0 out_high=1.8 t_rise=40p t_fall=40p)
.model beh_dff d_dff(clk_delay=30p set_delay=30p reset_delay=30p rise_delay=1p fall_delay=1p)
.model beh_and d_and(rise_delay=250p fall_delay=30p)

.subckt pfd_beh ref fb en up up_b dn dn_b early slip vdd vss
aadc [ref fb vdd] [dref dfb one] beh_adc
aup one dref zero reset qup qup_b beh_dff
adn one dfb zero reset qdn qdn_b beh_dff
aand [qup qdn] reset beh_and
azero zero beh_zero
.model beh_zero d_pulldown(load=0)
aearly qdn dref zero zero early_d early_b beh_dff
adac [qup qup_b qdn qdn_b early_d] [up up_b dn dn_b early] beh_dac
rslip slip vss 1meg
.ends pfd_beh

.subckt cp_beh up up_b dn dn_b en trim0 trim1 trim2 trim3 nbias vctrl vdd vss
.param icp_nominal=32u
bup vdd vctrl i = {icp_nominal} * (v(up) > 0.9) * (v(en) > 0.9) * (1 + 0.03*((v(trim0) > 0.9) + 2*(v(trim1) > 0.9) + 4*(v(trim2) > 0.9) + 8*(v(trim3) > 0.9) - 8))
bdn vctrl vss i = {icp_nominal} * (v(dn) > 0.9) * (v(en) > 0.9)
rnbias nbias vss 1meg
.ends cp_beh

.subckt lpf_beh vctrl force vdd vss
rzero vctrl vc1 13.4k
cbig vc1 vss 33p
csmall vctrl vss 1.75p
sforce vctrl vmid force vss beh_switch
vmid vmid vss 0.85
.model beh_switch sw(vt=0.9 vh=0.05 ron=100 roff=1e12)
.ends lpf_beh

* oscillator, restorer and both dividers in the phase domain: 1 V on cycles is one ring cycle
.subckt osc_beh vctrl rst ratio0 ratio1 clk fb vdd vss
.param f_center=800e6 kvco=320e6 v_center=0.85
gcount vss cycles value = {f_center} + {kvco} * (v(vctrl) - {v_center})
ccount cycles vss 1
bclk clk_raw vss v = 1.8 * (sin(2*3.14159265*v(cycles)) > 0)
bfb fb_raw vss v = 1.8 * (sin(2*3.14159265*v(cycles)/(12 + 2*(v(ratio0) > 0.9) + 4*(v(ratio1) > 0.9))) > 0) * (v(rst) < 0.9)
rclk clk_raw clk 1k
cclk clk vss 20f
rfb fb_raw fb 1k
cfb fb vss 20f
.ends osc_beh

* pump reference only: an ideal 32 uA*vdd/1.8 into the diode device that bias would hold
.subckt bias_beh en nbias pref vdd vss
bref vdd nbias i = 32u * v(vdd) / 1.8 * (v(en) > 0.9)
xdiode nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1
rpref pref vss 1meg
.ends bias_beh
