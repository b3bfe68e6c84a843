# Power-on hold: released too early

## Failure
With a 24 fF MIM and a 1 nA sink the hold was released 4.7-7.6 us after a 10 us
supply ramp, against the 20 us of the design.

## Cause
The sink runs from vbn, which rises with iref during the ramp, so it already removes
several fC before the ramp ends. The timer node then starts below vdd and has only to
fall to the read stage's threshold (about 0.2-0.4 V, the gate voltage at which the read
NMOS sinks the 2 nA starve current).

## Fix
The MIM became 54 fF and the sink 0.67 nA (0.5/30 um against the 1/4 um master). The
release is now 17-22 us after a 10 us ramp, 22-26 us after a 1 us ramp and 15-21 us
after a late iref arrives.
