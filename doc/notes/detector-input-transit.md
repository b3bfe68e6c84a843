# Detector: transit time of the long input stack

At ff and 1.2 V, code 0000 (all 52 units in series) fires at 94.7 fC at 27 C and 112.5 fC at
70 C, although its DC switching point moves only from 0.305 V to 0.299 V. At the moment det2
rises, the membrane is 76 mV (27 C) and 134 mV (70 C) above the switching point, which is
350-600 ns of ramp. Code 1000 (28 units) overshoots by 48 and 70 mV.

Cause: a 52 um channel in weak or moderate inversion is a distributed RC line. Its diffusion
transit time L^2/(2 mu Ut) is of the order of a microsecond, and it grows at ff, 70 C, where
the stack sits deepest in weak inversion at its switching point. The drain end of the stack
lags the membrane, so the detector fires late on the long codes.

Fix: not done in this cut. A lower charge to fire on long codes needs a shorter stack, which the
switching point does not allow at 14 nA and 0.15 um width. The way out that we see is to lift
the switching point with a source degeneration that carries a standing current (so that its node
does not need to settle), and to keep the mem-gated stack short.
