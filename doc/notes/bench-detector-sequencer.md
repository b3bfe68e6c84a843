# Detector bench: its sequencer misses two corners

## Failure
In the sign-off run of the commit in the README's results table the detector bench gave 26.1 nA
at ff and no figure at tt, ss, ss_cold or ff_hot; in mismatch at tt 14 of 30 samples gave none
(the 16 others 19.5-30.2 nA). At ff_hot the post found no switching point for code 1111 within
the first 30 us of its frame. Elsewhere ngspice stopped with "timestep too small" in all three
attempts, as det2 crossed half supply on the slow ramp. An earlier run with 100 us frames and a
60 mV back-off had given 24.2 nA at tt and 23.8 nA at ss.

## Cause
At ff_hot code 1111 switches below the 0.15 V from which each frame starts, so det2 is already
high when the search begins and the bench never sees a crossing. At ss_cold, the bench's own
behavioural sequencer switches its ramp current abruptly where det2 crosses half supply (1 nA or
nothing), and with the firing loop nudging mem about that level the current chatters between the
two; we take this to be what stops the solver, but it was not shown.

## Fix
Not done. The sequencer is to start each frame from 0 V and to switch its ramp current smoothly
(a tanh of det2's distance from half supply instead of a condition). The rows stand on the
pending list with the figures that were measured.
