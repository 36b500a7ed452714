# flow: a clock group removed the bounds on the clock crossings

The first SDC of berylpll_ctrl declared clk_ref and clk_fb in asynchronous clock groups and added a set_max_delay on the watchdog's unsynchronised compare of the reference marker. OpenSTA let the group override the bound, so report_checks from the marker registers to the watchdog's flag found no path, and the Gray count's bus skew had no bound either. The SDC now declares no clock group. Every path between the two clocks is held to one fb period of datapath delay with set_max_delay -ignore_clock_latency and has no hold check, and the compare is timed like every other crossing.
