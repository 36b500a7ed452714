# bias: amplifier loads that did not match the core

The first core amplifier had loads of lvt 4/2 at 2.5 uA against core devices of lvt 4/4 at 5 uA. Its output and its diode then sat at different source-drain voltages, and a development op run (schematic) showed 14 mV between qa and qb at typical, 26 % of the 54 mV delta-VBE, with the current times R falling 7 % from -40 to 125 C. Loads at the same current density as the core removed that offset. At ss, -40 C the supply sensitivity of pref was still 0.051 %/%, from the amplifier gain with L = 2 devices. Core devices of 20/4 and loads of 10/4 brought it to 0.008 %/% or less at every corner.
