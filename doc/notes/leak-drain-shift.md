# Leak current rose with the membrane voltage

A single 0.5 um x 20 um lv NMOS sink, mirrored 1:10 from vbn, drew 13 % more at mem = 0.5 V
than at 0.1 V, and 30 % more at 1 V. The halo implant gives even a 20-30 um device a
drain-induced threshold shift, so length alone does not flatten it.

Fix: a wide 3 um x 2 um device on vbn sits above the long sink and holds its drain near 0.1 V.
The spread over 0.1-0.5 V fell to about 4 %, and the sink still saturates at mem = 0.1 V.
The same top device is used on the mirror's standing and cancel sinks, whose drains sit
about 0.6 V apart.
