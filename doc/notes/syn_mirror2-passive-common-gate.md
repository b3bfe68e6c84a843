# Passive common-gate pins still park charge

With each pin at the source of an NMOS common-gate device whose gate is a fixed bias, an
idle pin no longer follows the diode node. The active pin itself still moves. Its device
must go from the 0.1 nA standing current to the 50-65 nA pulse current, so the pin drops
by about n U_T ln(650), 0.18 V at tt, and the 55 fF on the pin line holds about 10 fC
that reaches the membrane only after the pulse. After the pulse the pin climbs back
through a device whose current falls as it nears its idle voltage, which takes
microseconds. Raising the standing current shrinks the drop only logarithmically and
costs cancel accuracy.

A burst after idle at tt read -23 % at its end and -4.5 % 7.5 us later, against -39 % for
the previous mirror in its own bench. Only tt was run, since the fixed bias in that trial did not give a
usable pin voltage at ss_cold.

Fix: every pin has its own amplifier (an NMOS with its gate on the pin and its source on
a shared node held one gate voltage below the input level) that drives the gate of its
common-gate device. The pin then moves by 5-11 mV between idle and a 50-65 nA input over
the corners. This adds a feedback loop per pin.
