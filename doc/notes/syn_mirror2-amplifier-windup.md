# Pin amplifier wound down between pulses

Each pin is held by its own amplifier, which drives the gate (reg) of the pin's
common-gate device. After a pulse the pin overshoots by 15-30 mV, because the
common-gate device still carries the pulse current while reg falls. The amplifier has a
high DC gain, so it drives reg far below its idle level, about 0.25 V at tt with a 4 nA
load. The overshoot decays only through the 0.1 nA standing sink, which takes
microseconds. The next pulse on that pin, 600 ns later in a round-robin burst, therefore
starts with reg far from its working level. The load current then needs longer than the
200 ns pulse to raise reg, and the pin dips by up to 170 mV. The charge parked on the pin
returns only after the pulse, with a new overshoot, and the cycle repeats.

With a 4 nA load the burst after idle read -1.5 % (ff_hot) to -5.3 % (ss_cold) at its end.

Fix: a 10 nA load on each reg node. The pin now recovers within each pulse, the dip is
80-100 mV and the burst ends within -1.8 % to -0.3 % at every corner. The margin is
limited. At ss_cold the error jumps back to -3.4 % once the load falls to about 8.5 nA.
A clamp that holds reg near its idle level would remove the cycle at a lower current,
but a clamp reference made from replica devices did not track the common-gate device
over the corners (the replica runs at a far lower drain voltage), and it was dropped.
