# Delay: the timing sink kicked vbn

## Failure
The first delay discharged its timing node through eight copies of the vbn master
(about 120 nA) with the switch in the source. At typical the pulse came out at 102 ns
against a design value near 55 ns, and the width moved with the capacitance of the vbn
net.

## Cause
While idle the sink's source floats up to about 0.26 V. When the switch closes the
source steps to vss and the drain then ramps from vdd to the trip point, and both
edges couple through the sink's own gate capacitance into vbn, about 2 fC in all.
vbn fell by 10 mV at once and by a further 12 mV during the ramp. The sink runs in
weak inversion, so each mV costs about 3 % of the current, and the width nearly doubled.

Two remedies failed on the way:
- A switch in the drain instead of the source removes the source step, but the
  drain node of the sink (eight fingers, 4 um long) then shares its charge with the
  timing node when the switch closes, and the width fell to 21 ns.
- An inverted PMOS gate as decoupling (about 800 fF) held the kick, but its gate
  tunnelling current (3.3 nA at typical) flowed into vbn and moved every current
  copied from it.

## Fix
The sink now copies a short local diode (1u/4u) fed with 10 nA from vbp, because the
bias cell's masters (3-5 nA per um of width) would load the timing node with more drain
capacitance than the whole width allows. The kick then stays on the local node and
never reaches vbn or the leak. A depleted NMOS gate on that node (10 um by 10 um, gate
on the node, source, drain and bulk at vss) adds about 400 fF with no measurable gate
current at 0.1-0.2 V. The kick is now about 2 mV at the start and 6 mV at the trip
point, and the width is 52-61 ns over the five corners. The rest of the kick is part of the design value. The decoupling
slows the local node's settling after power-up to a few microseconds, which the
power-on hold covers. The local branch draws 10 nA at rest.
