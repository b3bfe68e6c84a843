# Power-up deck stopped by the solver

With several versions of this block the power-up deck, and the supply deck, stopped at
the moment the power-on hold released ("timestep too small", trouble reported at the
bench reference node). In the supply deck the operating point often falls back to a
transient start, so the hold releases there too, after some 17 us. The first mirror never
stopped there, also with small changes to its wire loads (16 runs). Versions that
stopped, each at one or two of the five corners:

- the cancel sink as a ten-deep stack on mem;
- 0.05 nA standing current per pin;
- a 1u x 2.5u mirror pair;
- single long devices (0.15u x 150u) for the standing and cancel sinks;
- the sinks' top devices or the whole sinks on vbs or on vbn alike, or no top devices;
- MOS gates instead of MIMs on the push-pull pair.

At the stop, the standing line vbs was still charging from 1 nA (0.04 V against 0.13 V
at rest), so the block was not yet at its idle state when the hold released. Feeding
vbs with 4 nA into four fingers, so that it settles within a few microseconds, made the
power-up and supply decks pass at all five corners, also with two small changes to the
wire loads; one of these 30 runs (power-up at ff, with 0.5 fF more on the output node)
still stopped. Trap integration let one failing version through and stopped another, so
we take this as a badly conditioned moment in the whole neuron that an unsettled block
makes likely, and not as fixed. Any change to this block needs both decks rerun at every
corner.

A 0.8u x 10u source for vbs, which loads vbp less, stopped again at ff_hot.

Figures from the committed block (schematic): no spike in the power-up deck (out_peak_v
15-20 mV), the membrane at 1-14 uV 5 us after the ramp, and the hold released 18-49 us
after it.
