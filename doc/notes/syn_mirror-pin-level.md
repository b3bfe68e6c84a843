# Pin level low at ss_cold

The pin rests at vdd less the gate voltages of the NMOS diode and the PMOS pull-up at the
tail current. With a 0.3u x 5u diode it rested at 0.33 V at ss_cold and fell to 0.32 V at
200 nA, too close to the 0.30 V limit, while at ff_hot it sat some 0.1 V below the
mirror's diode node at 200 nA (schematic).

Fix: a 1u x 2u diode, which lowers its gate voltage. The pin rests at 0.38 V at ss_cold
and 0.90 V at ff_hot. At ff_hot the pin then rests about 0.05 V below the diode node's
level at 200 nA, so at 200 nA the pass device runs out of gate range and the pin falls
to 0.85 V, which still leaves the synapse ample room. The gain does not depend on it
(0.996-1.004).
