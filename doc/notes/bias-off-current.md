# bias: the native pair leaked with en low

With en low the native input pair of the pump-reference amplifier has its gates at 0 V, where a native device still conducts. The path from the load diode through the pair into the pull-down on the follower gate drew 3.0 uA at tt, 27 C and 4.3 uA at ss, 125 C in the bias bench (schematic), against a limit of 1 uA. The amplifier loads and the pump mirror now sit on a supply that a pfet_01v8 switch disconnects while en is low, and the follower gate pull-down then has nothing to pull against. The bias bench gave 0.0008 uA at tt and 0.02 uA at ss, and 0.6 uA at the ff, 125 C, 1.71 V crossing.
