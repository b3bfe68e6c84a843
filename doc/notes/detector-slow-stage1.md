# Detector: slow first stage with a rail-to-rail det1

A plain current-starved first stage (PMOS source 1.6u/10u, single input NMOS 0.15u/30u,
stage 2 on 0.15u/4u) took about 480 ns from the membrane crossing the DC switching point to
det2 rising through 0.35 V at tt, under 50 nA into about 240 fF. The membrane then overshoots the
switching point by about 100 mV, and the charge to fire depends on the input rate.

Cause: det1 had to fall from the rail to the stage-2 trip (about 0.2 V). At the crossing the
input current grows only at gm times the membrane slope (about 0.05 nA/ns), while det1 carries
the triode channel of the long PMOS source and the stage-2 gate.

Fix: det1 is clamped by a diode-connected stack of six 0.15u/0.5u devices, and the stage-2
input is one of the same units, so stage 2 trips when the clamp carries Ib2/6, that is when the
input takes nearly all of Ib1. det1 now moves tens of millivolts, the PMOS source stays
saturated, and the delay fell to about 250 ns at mid code (tt and ff, 27 C). Cost: stage 1 draws
Ib1 (14 nA) at idle as well as stage 2 (8 nA), 22 nA in all.

Not met: a delay of 150 ns or less. The remaining delay is the det2 edge (about 3 fF to 0.35 V
on 8 nA) and the drain charge of the input stack. Ib2 cannot rise further within the crowbar
budget. The long codes are slower still (see the note on the input stack's transit time).
