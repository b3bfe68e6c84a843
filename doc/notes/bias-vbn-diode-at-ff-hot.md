# Leak ratio off by 20 % at ff_hot

## Failure
The leak read 1.327 nA at ff_hot, over the specification's 1.3 nA maximum, against
0.94-1.01 nA at the other corners (leak bench, schematic).

## Cause
At ff_hot the lv NMOS carries 1 nA at a gate voltage of only 10-50 mV for almost any
geometry, because long halo devices have a lower threshold than short ones. The vbn diode
then ran with a drain voltage of about 56 mV, below saturation at 70 C, while every copy of
it (the leak sink, the mirror's tails, the hold's timer sink) runs saturated, so each copy
carried about 1.2 times its ratio. The copy PMOS adds its own drain-induced 10 % at ff_hot
(11.04 nA into vbn for the master's 10 nA, against 10.2 nA at tt).

An earlier fix, ten fingers of the leak device at a low density and a wide device holding
the sink's drain near 0.1 V (see the leak note), brought the figure from 1.37 to 1.33 nA.

## Fix
The copy's 10 nA is shared by eight fingers whose drain is vbnx and two fingers wired as
diodes on vbn. An NMOS from vbnx to vbn, its gate on vbnx, carries the two fingers' current
and lifts vbnx a gate voltage above vbn, so the eight fingers run saturated. The line's
density is then set almost wholly by saturated fingers, and the residual error of the two
diode fingers is about 3 % at ff_hot. The copy's drain now sits at vbnx, a little lower in
Vds. The change also trims every other copy of vbn at ff_hot by about 12 % (the mirror's
tails, the hold's timer sink).

This brought tt down by about 4 %, so the leak sink is 4 % shorter (28.8 um) to put the
corners and the mismatch spread back between the limits.

## Result
Leak bench, schematic, mem 0.1-0.5 V:

| corner | least (nA) | most (nA) |
|---|---|---|
| tt | 0.942 | 0.983 |
| ss | 0.928 | 0.984 |
| ff | 0.954 | 0.990 |
| ss_cold | 0.894 | 0.925 |
| ff_hot | 1.109 | 1.178 |

Fixed-seed mismatch at tt, 30 samples: least 0.763-1.189 nA, most 0.796-1.243 nA (before:
0.755 and 1.281 at the ends).

The split diode is a small feedback loop; its stability and start-up are in the bias start-up
note.
