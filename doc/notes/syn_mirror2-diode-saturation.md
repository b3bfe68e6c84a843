# Mirror diode out of saturation at ff_hot

A 2u x 1u PMOS diode carried the 0.4 nA standing current at a source-drain voltage of
only 60 mV at ff_hot, about two thermal voltages. The output device, whose drain sits
0.3 V lower, copied that current 14 % high, and the idle membrane took 0.12 nA upwards
from the block alone. The other corners were below 0.04 nA.

Fix: the diode and the output are 1u x 2.5u. The diode now sits at 0.11 V (3.7 U_T) at
ff_hot, and the block's own idle error there fell to 0.03-0.06 nA. The gate area grew only
from 2 to 2.5 um2, so the charge parked on the diode node during a burst barely grew. The diode node
at 200 nA moves down with the longer device, which leaves the common-gate devices about
70 mV of drain-source voltage at ff_hot. They run near the edge of saturation there, and
the regulation loop makes up for it (gain 0.993 at 200 nA).
