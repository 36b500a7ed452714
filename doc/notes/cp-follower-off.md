# cp: pulses moved charge while the pump was off

With the vrep follower switched off together with the sources, vrep floated, and every up and down pulse carried charge between vctrl and vrep through the switch nodes. The cp bench at tt_27c_1v80 (schematic), with en low and the pulses running, gave 21 fC per cycle. The follower now stays biased while en is low, so vrep keeps tracking vctrl, and off_charge_fc fell to -0.01 fC.
