# Development loop: .if broke the kit models

The first development bench picked each leaf or its stand-in with `.if (use_pfd == 1)` blocks in one deck. With the
kit's models loaded, ngspice then failed before the analysis with `Undefined parameter [rrdl]`, `[cp1f]` and
others from the resistor and capacitor model cards; the same deck with the branches resolved by hand ran. ngspice
also expands every subcircuit call in a branch that is not taken, so a stand-in alone could not be run before the
leaf existed.

Fix: the loop script composes the deck itself. The settling run of `python3 -m berylpll.characterise loop`
rewrites the top level so that the fitted stand-in of benches/behavioural.spice takes the place of the ring core,
restorers, dividers and outbuf, and no deck holds a branch that is not taken.
