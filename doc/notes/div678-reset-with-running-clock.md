# div678 reset failed with the clock running

The first div678 reset only pulled each stage's state node to its reset level. With the clock running through reset, stage 0 still evaluated its next state (high) on every clock high and its output pull-up fought the 0.42 um reset device, so state0 and fb rose during reset. A standalone div678 run at ss_125c_1v71 with a 0.5 GHz and a 0.65 GHz clock running through reset (schematic, scratch deck) gave a first fb interval of 1 cycle instead of 6 at ratio 00. In the loop div2 holds div678's clock low during reset, which hid the fault. The fix forces each stage's first node as well, with a series device that cuts the opposing pull-up or pull-down, so no device fights another in reset. The same run then counted correctly from 0.5 GHz up to 1.9 GHz.
