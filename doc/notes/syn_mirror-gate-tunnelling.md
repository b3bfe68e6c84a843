# Idle mirror charged the membrane upwards

With the pin devices' gates on vss, the idle neuron drew 0.16 nA (tt) to 1.2 nA (ff_hot)
more through the mirror diode than the standing sink set, and the cancel sink could not
remove it. The cause is gate tunnelling in the four pin devices, which hold about 1 V
across a thin oxide. That current leaves the diode node, so the output copies it onto mem.

Fix: the pin devices are gated from vbpc, which the bias places 0.6-0.9 V below vdd, so
they still pass 200 nA with the pins at 0.62 V or more (ss_cold), with a field of about
0.4 V. The pin devices are also kept small (4 um x 0.35 um). The remaining idle error at
mem = 0.3 V is -0.04 to +0.03 nA at tt, ss and ss_cold, but +0.11 nA at ff and +0.18 nA at
ff_hot.
