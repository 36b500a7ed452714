# v2i: start-up of the filtered offset line

The offset cells, the level-shift slice and the local bias now hang on pf, which reaches pref through 4 Mohm. Without help pf would settle with a time constant of about 40 us after en, far longer than the 1 us that the start-up allows. Two first tries failed in development runs of the model's start-up deck (ngspice on the working netlists, tt_27c_1v80):

- A pfet bypass switch never conducted. pref sits about 1.1 V below vdd, so with its gate at vss the pfet_01v8 switch saw less than its threshold.
- The timer that ended the bypass drew its current from pref. During the first few hundred nanoseconds pref dips toward vss while vcas and vbn come up, so the timer current was large, the bypass ended within 1 us, and the ring current was still 60 % low after 8 us.

The bypass is now an nfet (M18, and M19 for the vcas filter), whose gate at vdd is well above pref. Its timer (M20, M21 and C3) precharges t to vdd while en is low and discharges it with 1/30 of the vbn diode current, and two inverters give the switches a clean edge 0.8 to 1.4 us after en. The ring current then settles within 1 % in 0.46 to 1.0 us of en over the three corners (0.35 to 0.41 us before the filter), and the model bench's cold start still locks in 7.2 to 7.8 us.
