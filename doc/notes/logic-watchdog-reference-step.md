# logic: a reference phase step opened the loop through the watchdog

The first release's watchdog set missing on any fb interval that held no falling clk_ref edge while locked. After a reference step of about half a period or more, the loop pulls fb across a falling reference edge and one such interval always occurs, while the slip rule still holds the state in LOCKED. cp_en and locked fell, lol rose, and the sequencer searched again with the dividers reset. In the reference_step_sweep case this happened after every step of 11.69 ns or more either way, 12 of its 26 steps.

The watchdog now acts in two steps. The empty interval sets a set-only hold, which stops the pump and, one fb edge later, clears the locked flip-flop. The hold clears when the synchronised reference marker differs from the value captured at the set, and the sequencer goes on in ACQUIRE. Only a hold that sees no such change for four more fb cycles sets missing. The same sweep then shows a hold at those 12 steps, no missing and no SEARCH, and a relock through ACQUIRE within 103 cycles.

A first form of the clear, on any change of the synchronised marker, was tried on a copy of the RTL. The reference's last edge before a stop is still in the synchroniser when the hold sets, so that form cleared the hold at once and let DN run a second fb period (vctrl 48.6 mV lower instead of 24.0 mV in reference_stop). It stays as the fault logic_hold_stale_edge.
