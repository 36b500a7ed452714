# bias: offset reference held with its bipolars off

The first start-up circuit released once the nb diode carried current. The dc operating point at ff, -40 C and ff, 125 C (schematic) then settled with qa = qb = 0.16 to 0.24 V: the two resistor branches balanced each other with the pnp devices off, nb already drew enough current to release the start-up, and pref delivered 3 to 4 uA instead of 24. After the core devices were widened the same state appeared at tt, 27 C with qa at 0.46 V and the start-up half on. The release is now sensed at qa itself with an nfet_01v8 of 10/1, which only conducts once qa approaches a pnp base-emitter voltage, and the operating point at every corner and temperature in the bias runs lands in the intended state.
