# Alpha bench: window too short for a slow mode

With the band-repair unit the alpha bench reported no steady mode at alpha 0.3 and ss_125c_1v71, while the model ran in mode 2 at 148.6 MHz, so alpha_mode missed there. The bench ring was in mode 2 at 145.0 MHz. Its runs were judged over a fixed 40 ns after skipping two edges, and a tap needs six rising edges in the window to be named, so one or two taps with five edges made a slow mode read as unsteady. The model, slightly faster, just had six.

Fix: bench and model runs are counted in periods of band 4 at the held vring (32 to settle, 64 judged, 100 steps a period), which names any mode faster than 0.094 of that frequency. A moving ring with too few edges now fails the bench as too short instead of being called unsteady. At alpha 0.3 and ss_125c_1v71 the bench and the model now both settle in mode 2, and alpha_mode and alpha_ratio are met at every corner. The ring core's alpha sweep note gives the figures.
