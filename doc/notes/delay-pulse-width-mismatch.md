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
