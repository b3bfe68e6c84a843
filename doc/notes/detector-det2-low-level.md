# Detector: det2 idled at the foot voltage

In the joined core the delay never released its clear, so the reset device held mem at zero
and the neuron never fired (pulse bench at tt, no spike in 6 us).

Cause: the stage-2 input sat on the clamp's foot, so det2's low level was the foot voltage,
0.23 V at tt and 0.13 V at ff_hot. The delay's release sense reads det2 as still high at that
level and keeps r asserted. The latch's set pull-down also conducts at 0.23 V, against a starve
current of about 3 nA.

Fix: the stage-2 input is a stack of ten clamp units with its source on vss. At the idle det1
it passes some 25 nA against the 8 nA source, so det2 idles within 10 mV of vss at tt and
ff_hot; it trips once the clamp carries under about 4 nA. A DC sweep of mem (detector with the
bias block) at tt, ff_hot and ss_cold put the trip in the same window of mem as before.
