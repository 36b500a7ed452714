# ring bench: the v2i recovers for over 100 ns from the ring's start

Running the real bias, v2i and ring together from a plain operating point gives a ring sitting on its balanced point with vring near 1.4 V. Once the ring runs, vring falls to about 1.1 V, and the step couples through the cascodes' gate-drain capacitance into vcas, which the 8 uA diode of M74 and the 2.9 pF on vcas pull back with a time constant of over 100 ns. A development run of band 4 at vctrl = 0.85 V at tt_27c_1v80 (first-cut schematic) read 814.7 MHz from 10 to 20 ns, 794.8 MHz from 40 to 50 ns and 792.1 MHz from 90 to 100 ns, with vcas still 40 mV from its final level. The pushing bench had read its supply runs from 130 to 170 ns, so its 0.0014 %/% at typical lay within the drift of that recovery.

Every bench run of the chain (berylpll/characterise/chain.py) now holds vring through the operating point with a bench switch at the level where it settles with the ring running, and releases it after 50 ps. The v2i starts where it sits in steady state, and the same run read 794.44 MHz within 0.01 MHz in every 10 ns window from 10 to 100 ns. A run whose vring ends more than 15 mV from the held level is repeated from the level found. The runs are sized in cycles of the expected frequency, with 50 time steps a cycle for the frequency and 35 for the mode starts, and a frequency guess more than 10 % off reruns the deck.

With the settled v2i the pushing bench gives 0.019 %/% at typical, the frequency falling as vdd rises. The band switches, whose gates swing to vdd, are the likely path, and the figure stays far below the limit of 0.3 %/%.
