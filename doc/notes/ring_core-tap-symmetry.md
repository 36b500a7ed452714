# ring_core: skewed taps with an lvt pull-down

The first sizing used nfet_01v8_lvt at L = 0.2 um against pfet_01v8 in every ring inverter. At vring of about 1.1 V the lvt pull-down has far more overdrive than the pull-up, so each tap sat flat at vss and rounded off below vring. In a development run at tt_27c_1v80 (schematic, band 7 and band 0 at 1.00 mA) a tap spent only 41 to 42 % of the cycle above vring/2, and widening the pull-up to 3.5 times the pull-down moved that by less than one point. An ac-coupled restorer slices such a tap away from its half-time level, and the skew also raises the upconversion of flicker noise. Both devices are now the standard nfet_01v8 and pfet_01v8 at L = 0.15 um with the pull-up twice as wide, which puts the tap at 49 to 51 % over the three corners.
