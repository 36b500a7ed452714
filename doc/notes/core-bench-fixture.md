# core bench: core_mode judged on the schematic

The first signoff/ring_core.toml listed bias, v2i and restorer beside ring_core, as undrawn cells, because the core bench needs the v2i's current at the corner and the restorers as the core's load. `signoff run signoff/ring_core.toml` then failed core_mode with "bias, v2i, restorer has no layout yet; met on the schematic": a row whose bench holds an undrawn cell is taken as a schematic figure, although every case ended in mode 1 on the extracted core.

The configuration now lists ring_core alone, so signoff hands the bench the extracted core, and the bench includes the schematic netlists of the bias, v2i and restorers from build/netlist as its fixture (`spice.use_fixtures`). It refuses a fixture cell that the run's netlist already holds, or whose netlist is missing. The next `signoff run signoff/ring_core.toml` passed core_mode on the extracted core at every corner.
