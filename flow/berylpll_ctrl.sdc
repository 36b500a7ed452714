current_design berylpll_ctrl

# clocks

set ref_period 20
create_clock -name clk_ref -period $ref_period [get_ports clk_ref]

# fastest fb: band 7 with vctrl at the 1.89 V rail runs at 3.462 GHz at ff_m40c_1v89 (extracted
# ring core), which is 3.467 ns after the divide by 12, rounded down
set fb_period 3.4
create_clock -name clk_fb -period $fb_period [get_ports clk_fb]

set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# crossings

# clk_ref and clk_fb are asynchronous. Every crossing keeps a datapath bound of one fb period and
# no hold check, in place of a clock group, which in OpenSTA would override the bound. The fb count
# crosses in Gray code, so the bound keeps its bus skew below one fb period. The watchdog's hold
# compares the reference marker (falling clk_ref) with the fb domain unsynchronised, and a capture
# near a reference edge is resolved before anything but cp_en sees it. The bound also covers the
# recovery of the locked and lol flops from the watchdog's asynchronous clear and set.
set_max_delay $fb_period -ignore_clock_latency -from [get_clocks clk_fb] -to [get_clocks clk_ref]
set_max_delay $fb_period -ignore_clock_latency -from [get_clocks clk_ref] -to [get_clocks clk_fb]
set_false_path -hold -from [get_clocks clk_fb] -to [get_clocks clk_ref]
set_false_path -hold -from [get_clocks clk_ref] -to [get_clocks clk_fb]

# ports

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [all_inputs]
set_load 0.02 [all_outputs]

set register_port [get_ports {address[*] write_data[*] write_enable}]
set_input_delay -clock clk_ref -max [expr 0.2 * $ref_period] $register_port
set_input_delay -clock clk_ref -min 0 $register_port

# the watchdog drives cp_en from clk_fb, and locked and lol through the asynchronous clear and
# set of their flops, so they are timed against it
set fb_outputs [get_ports {cp_en locked lol}]
set ref_outputs [get_ports {read_data[*] en force_vmid div_rst band[*] trim[*] ratio[*]}]
set_output_delay -clock clk_ref -max [expr 0.2 * $ref_period] $ref_outputs
set_output_delay -clock clk_ref -min 0 $ref_outputs
set_output_delay -clock clk_fb -max [expr 0.2 * $fb_period] $fb_outputs
set_output_delay -clock clk_fb -min 0 $fb_outputs

# rst_n only resets the two reset synchronisers, which release it on their own clocks
set_false_path -from [get_ports rst_n]

# the pfd's flags change with the ring and pass a two-flop synchroniser
set_false_path -from [get_ports {early slip}]
