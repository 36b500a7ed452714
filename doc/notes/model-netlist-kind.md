# model: the parameter file named the extracted core a schematic

The model bench writes the kind of netlist it ran into the source key of its parameter file. It looked for the header that Magic's own ext2spice writes ("created from ring_core"), but the netlist that signoff hands to a bench holds the extracted cell under the line `* ring_core, extracted by Magic`, so a run on the extracted core was labelled "schematic netlists". The loop bench printed "schematic" in the labels of its figures whatever it ran.

berylpll/spice.py now reads the extracted cells from either header (`extracted_cells`, `netlist_kind`), the model bench writes "extracted ring_core netlists" when the core is extracted, and the loop bench and tools/plots.py name the ring core of the run as extracted or schematic. The model bench at tt_27c_1v80 on the extracted core gave the source "python3 -m berylpll.characterise model at tt_27c_1v80, extracted ring_core netlists".
