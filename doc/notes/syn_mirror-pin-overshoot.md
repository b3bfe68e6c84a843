# Pin overshoot after each pulse

When a pulse stops, the pass device still carries 50 nA until the pull-down side of the
pin amplifier lowers its gate by some 0.2 V. Meanwhile the pin line charges upwards. The
overshoot stays on the pin until its next pulse takes it back or the 0.1 nA standing
current drains it, so the charge went to mem early. At the end of a burst all four pins
hold one, and it is the largest error that is left.

With a 2 nA tail per pin amplifier the burst read +1.9 % 100 ns after the last pulse and
+3.5 % 1 us later at tt (burst deck as in benches/mirror.sp, schematic). The pull-down
current grows only exponentially with the overshoot itself, so the overshoot is a few
n U_T and shrinks slowly with current. In the same deck 4 nA gave -0.4 % and +1.0 %, and
8 nA gave -0.5 % and +0.5 % for twice the supply current.

Fix: a 4 nA tail (four fingers of the leak's device). The MIM on each end of the pair
keeps its source voltages still while a pulse starts or stops, so the side that moves
drive is not degenerated. The overshoot is now 9-18 mV after a 50 nA
step and the late burst figure +0.7 % to +1.5 % over corners. The drive node does wind
down to the lower end of the pair while a pin is overshot, but the pull-up side then
grows exponentially with the next dip, so it costs a deeper dip and no lost pulse.

The pin loop is well damped: after a 50 nA step the pin recovers from its dip without
overshoot at every corner (pin_overshoot_pct 0.00), and a 2 nA step on an idle pin
(a 2 nA variant of the same step, tt, ss_cold and ff_hot, schematic) showed at most 0.3 %.
