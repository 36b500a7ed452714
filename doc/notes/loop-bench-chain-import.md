# loop: the settling run stopped on an unimported module

The first settling run after the pump took its reference from the v2i stopped in the vctrl preset with "NameError: name 'chain' is not defined" (`signoff sim signoff/berylpll.toml loop --corner tt_27c_1v80` on the parent of commit 2f05f4e). The preset deck had been moved to the v2i's new ports and holds ipump with chain.PUMP_INPUT, as the other decks do, but berylpll/characterise/loop.py did not import chain, and no unit test built that deck. The module now imports it, and tests/test_characterise_loop.py builds the preset deck and checks that it holds the pump input, which fails on the earlier file.
