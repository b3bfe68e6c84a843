# Standing current through a small mirror

The mirror must be small, because its diode node drops about 0.2 V at the first pulse of
a burst and holds C times that until the burst ends. A small PMOS pair mismatches by
5-8 % (1 sigma) at nA, and every standing current that flows through it is copied onto
the membrane with that error, which the cancel sink at the membrane does not share. With
0.25 nA per pin (1 nA in the mirror) and a 2u x 1u pair, the idle error at the membrane
reached 0.19 nA in a 10-seed run at tt (0.09 nA sigma).

Fix: 0.1 nA per pin, 0.4 nA in the mirror. The 10-seed spread at tt is then 0.026 nA
(1 sigma). The price is a slower idle pin: its common-gate device idles about 0.2 V
below its working gate voltage, and an overshoot after a pulse decays only through
0.1 nA. The gain mismatch itself is removed by the trim, which calibrates through the
same mirror.
