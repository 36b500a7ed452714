# Development loop: .if broke the kit models

The first development bench picked each leaf or its stand-in with `.if (use_pfd == 1)` blocks in one deck. With the
kit's models loaded, ngspice then failed before the analysis with `Undefined parameter [rrdl]`, `[cp1f]` and
others from the resistor and capacitor model cards; the same deck with the branches resolved by hand ran. ngspice
also expands every subcircuit call in a branch that is not taken, so a stand-in alone could not be run before the
leaf existed.

Fix: the loop script composes the deck itself. `python3 -m berylpll.characterise loop --behavioural pfd,cp,osc`
rewrites the top level so that the named leaves use the stand-ins of benches/behavioural.spice, and prints that the
run is a development run and no sign-off figure.
