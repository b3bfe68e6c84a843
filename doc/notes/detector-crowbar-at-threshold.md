# Detector: crowbar above 30 nA with mem resting on the switching point

In the detector bench at tt (first-cut detector, schematic, codes 0 to 8 finished) the
largest 1 us average of the vdd_det current was 36.9 nA at code 0011 and 25-30 nA at the other
codes.

Cause, in part the bench: `alterparam vsw = $&switch_v` fails in ngspice ("&switch_v: no such
variable"), so mem rests at the default 0.4 V for every code instead of at each code's own
switching point. Code 0011 switches at 0.401 V, so only it rests on its threshold. There
stage 1 carries Ib1 (14 nA) and stage 2 Ib2 (8 nA), and we take the remaining 15 nA to be the
set-side NOR of the latch with det2 at mid-level. That split was not measured. The total is
above the architecture's 14 + 8 + 4 nA.

Fix: not done. The bench must apply each code's switching point (a plain vector in place of
the `$&` substitution), and then every code will show the figure that code 0011 shows now.
Ib2 of 8 nA leaves no room for a latch set input that conducts at a mid-level det2. The
plan's Ib2 is about 4 nA.
