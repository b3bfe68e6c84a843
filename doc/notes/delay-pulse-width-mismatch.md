# Output pulse: one mismatch sample over 75 ns

## Failure
In the first cut's clean-clone sign-off one mismatch sample at tt gave a 78.1 ns pulse against
the 75 ns limit (the other samples 53.8-70.9 ns, the corners 54.5-67.2 ns; pulse bench,
schematic).

## Cause
The pulse width is C_d (vdd - V_trip) / I_d, and I_d is ten copies of the delay's local 10 nA
reference: a 2u x 10u PMOS from vbp into a 1u x 4u diode. That pair and the sink spread the
width by some 11 % (one sigma) over the mismatch samples, and the corners sat high in the window
(the typical width was 63 ns), so a 1.4-sigma sample already passed 75 ns while the lowest corner
kept 20 ns of room above 35 ns.

## Fix
The feed PMOS went from 2u to 2.3u wide (same 10u length, so it still copies vbp's master by
width), which raises the local reference by 15 % and centres the width in the window: tt 56.0,
ss 53.3, ff 59.9, ss_cold 56.6 and ff_hot 49.4 ns (pulse bench, schematic, one run a corner,
while the bench rework was under way). With the 11 % spread the window now holds about +3.1 and
-3.4 sigma about the typical width. A larger pair would narrow the spread itself; it is left for
the drawn core, where the delay's area is set.

## Again at 75.01 ns: the diode sized for matching
A clean-clone `.ci/run` after the latch's starve was halved gave 75.01 ns in sample 6 at tt
(44.85-75.01 ns over the 30; the earlier run 74.84 ns), over the limit. The starve moves the
width by a fraction of a ns; the spread is what let one sample reach the limit. The local diode
was one 1u x 4u NMOS, whose threshold sets the copy to all ten sink fingers, some 6 % of width
(one sigma) by the kit's 3.9 mV um alone (an estimate, not run). It is now two 2u x 4u in series (the same W/L, four
times the area). The pulse bench (`signoff sim signoff/neuron.toml pulse`, schematic) gave tt
59.2, ss 59.9, ff 57.8, ss_cold 65.5 and ff_hot 47.8 ns, and in the 30 samples at tt 47.6-68.7 ns
(29 measured, mean 57.9 ns, sigma 6.0 ns; sample 27 stopped on ngspice). The width rose some 3 ns
at tt and 9 ns at ss_cold: the upper device of the stack sits on dmid, with its body at vss, so the
stack is not exactly one device of twice the length. The sigma did not shrink much, so the
spread is mostly elsewhere (the bench's 10 nA reference sink, a 1u x 4u mirror of its own, and the
trip inverter's minimum devices, by the kit's parameters; not run one by one), but sample 6 moved
from the top of the spread and the worst sample now leaves 6.3 ns to the limit.
