# Logic bench: two cases failed on the fitted parameter file

When the logic bench moved from the typed-in first-cut parameter file to the one that the model bench fits at
tt_27c_1v80, two of its 13 cases failed (`python3 tb/run.py`, model, no transistors).

reference_stop read a vctrl step of -23.9 mV against a fixed bound of 20 mV. The pump stopped at the second fb
edge after the reference stopped, as the watchdog rule asks, so DN ran for one fb period. The fitted pump gives
37.5 uA where the first cut gave 32 uA, and DN's I*R step of about 0.5 V on vctrl slows the ring while it flows,
which stretched that period to 21.73 ns. One period of DN into C1 + C2 (34.1 pF) is therefore 23.9 mV. The case
now bounds the step by the charge of the fb period that it measures, with 5 % for the filter's redistribution, so
it still fails when the pump runs past the second fb edge.

neighbour_band multiplied every band by 1.3 once the search was over, so that band 4 could not come down to
800 MHz. The fitted band 4 starts at 598.1 MHz, and 1.3 times that still reaches 800 MHz, so the loop locked in
band 4 and the neighbour was never tried. The case now moves the bands until the chosen band's lowest tabulated
frequency lies 5 % above the target (1.4045 on the fitted file), and fails if the band below would then not span
the target.

The known-answer tests of the per-cycle model (tests/test_cycle.py) were written on the first-cut figures, so that
file stays as tests/cases/model_first_cut.json for them.
