# Power-on hold: short at ff_hot

## Failure
With the timer set for about 20 us, the hold is released 17-22 us after a 10 us ramp at
tt, ss, ff and ss_cold, but 9.1 us after it at ff, 1.32 V, 70 C and 7.2 us at ff, 1.08 V,
70 C. With iref arriving 20 us late at ff_hot, the hold is released 2.0 us after iref has
reached its full value. In every case the hold covers the ramp and the 5 us after it.

## Cause
Not fully isolated. The lock device that clamps the timer node after release was a
0.3 um minimum-length NMOS, which leaks about 1.2 nA at ff_hot, as much as the 1 nA sink.
Narrowing it to 0.15 um moved the release by only 0.3 us, so most of the difference lies
elsewhere (candidates: the sink's current while vbn settles during the ramp, and the
read stage's lower threshold at ff_hot).

## Status
The lock device stays at 0.15 um. The release at ff_hot is short of the 20 us design
value and is listed as not met. Suggested next step: sweep the timer node's charge
balance at ff_hot (sink and leakage currents against time), then size the MIM and the
sink for 20 us at the fastest corner, which moves the slow corners to about 30 us.
