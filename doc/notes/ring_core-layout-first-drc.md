# ring_core: rule errors in the first drawn core

The first run of layout/ring_core.tcl had 104 errors in Magic's full rules, of four kinds.

- capm.11: the bit 0 unit sat 1.22 um below the lower bit 1 unit, and the two bottom plates are different nets, so each metal3 plate came within 1.34 um of the other unit's MIM. The bit 0 unit moved down by 0.2 um.
- met2.2: the metal2 strap of the bit 0 plate stopped 15 nm short of the pad of its via2, which left a notch. Each plate strap now runs over its via2 pad.
- li.3: the contacts on the inverters' A pins were drawn 5 nm off the cell's own poly contact, which left a 5 nm sliver of local interconnect. They are now centred on it.
- poly.2: the poly bar under each pfet stopped 25 nm short of the fingers whose gate contact is at the top, because the generator extends those fingers 0.13 um past the diffusion and not 0.155 um. The bar now reaches 0.13 um below the diffusion.

Magic's full rules and the kit's KLayout deck then found no error (`signoff run signoff/ring_core.toml --only drc,lvs,pex -v`).
