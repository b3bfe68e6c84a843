# Detector: switching point rising at ff_hot

With the clamp and the stage-2 input tied to vss, Q at ff, 70 C rose from 83 fC (27 C) to
114 fC on the same code, and the DC switching point moved up by 60 mV instead of down.

Cause: at ff_hot a 0.15u/0.5u NMOS passes 8 nA at about 45 mV of gate voltage, so det1 had to
fall to that level before det2 rose. The input stack then left saturation, and its current
depended on det1 rather than on mem.

Fix: the clamp stack and the stage-2 input share a common foot, a 0.15u/6u diode to vss. It
lifts the det1 trip level by one gate voltage. With a 30-unit input, ff moved by 3 % between
27 and 70 C after the change. The 52-unit stack still drifts at ff, 70 C on its longest codes,
for another reason (see the note on the input stack's transit time).
