# Idle mirror charged the membrane upwards

In the first mirror the PMOS pin devices had their gates on vss. The idle neuron then
drew 0.16 nA (tt) to 1.2 nA (ff_hot) more through the mirror diode than the standing sink
set, and the cancel sink could not remove it. The cause was gate tunnelling in the four
pin devices, which held about 1 V across a thin oxide. That current left the diode node,
so the output copied it onto mem.

The present mirror has no PMOS pin devices. Each pin is held by an NMOS pass device whose
gate sits 0.1-0.3 V above the pin, and the two amplifier devices with their gates on the
pin see at most about 0.4 V across the oxide. The mirror's own idle error (what it adds
to the leakage of the idle synapses) is 0.016-0.033 nA at tt, ss, ss_cold and ff and
0.061 nA at ff_hot for mem 0.1-0.5 V (benches/mirror.sp, schematic). The ff_hot figure
is set by junction leakage, not by the gates (see the ff_hot idle note).
