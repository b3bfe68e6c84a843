# Power-on hold: never released at ff_hot

## Failure
With the bias cell's vbp master (2u/10u at 10 nA), the read stage's starve became 2 nA
(0.4u/10u). At ff, 1.32 V, 70 C, hold stayed asserted for the whole run, so the latch
was held clear and no pulse came out.

## Cause
Two minimum-length NMOS sit on the read node: the read device (gate on the timer node,
which is at vss once discharged) and the leaker that holds the node low when iref is
absent. At ff_hot a minimum-length lv NMOS leaks about 4 nA per um. At 0.3 um each,
the two leaked about 2.4 nA together, more than the 2 nA starve.

## Fix
The starve is 4 nA (0.8u/10u), and both NMOS are 0.15 um wide (about 0.3 nA each at
ff_hot). At ss_cold the leaker still leaks about twice as much as the starve PMOS does
with vbp at vdd, so hold stays asserted without iref.
