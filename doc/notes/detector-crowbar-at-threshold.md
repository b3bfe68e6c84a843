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

Fix: the bench no longer uses a DC sweep and alterparam. In one transient it tries each code in
its own frame: the drive rises fast until det2 crosses, backs off 80 mV below that level, rises
at 1 V/ms and stops where det2 crosses again, so the membrane rests on each code's own switching
point. With it the detector bench at tt gave 23.5 to 24.2 nA over the 16 codes, worst code 1000
(run with 100 us frames and a 60 mV back-off, schematic); that back-off was too short at ss and
ss_cold, where the search's overshoot is larger, and the frames are now 130 us. Ib2 stays at 8 nA;
the split of the current between the stages and the latch was not measured.
