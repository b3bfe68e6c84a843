# Pin loops rang, and how their overshoot is measured

Each input pin of the summing mirror is held by its own loop: a push-pull pair with
both gates on the pin drives the gate (drive) of an NMOS pass device from the pin to
the mirror diode. The drive node integrates the pair's current, and the pin line
(50 fF and the gates on it) integrates the pass device's. Two integrators close a
loop whose damping rests on the pass device's own conductance, which is 3 nS at the
0.1 nA standing current and 6 uS at 200 nA.

## Failure

The first regulated pins rang at every pin current. The pin's impedance, from an AC
analysis with a current source on the pin (two 50 fF lines, tt, schematic), peaked
with a Q of 0.9 to 1.3 from 0.1 to 210 nA. In a transient deck with the steps of the
mirror bench (gear of order 2, 2 ns step limit, tt, schematic) the pin swung past its
settled level by 21 % after a 47.5 to 52.5 nA step, 14 % after 190 to 210 nA and 21 %
after 0.095 to 0.105 nA. After a 50 nA pulse ended, the lifted pin drained back through
the 0.1 nA standing current for some 15 us while drive wound down to the bottom of
the pair's range, and the pin then undershot its idle level by 17 % of the lift. The
old bench saw none of it: it judged only the end of the dip after a 50 nA turn-on,
under backward Euler with a 5 ns step.

## Measurement

The mirror bench now runs at gear of order 2 with a 5 ns step limit, which is under
a twentieth of the fastest ring: 8.3 MHz at 210 nA on one 50 fF line at ff, from the
pin impedance at 0.1 to 210 nA at every corner (10.5 MHz with the first pins). The
steps come from the bench's synapse sinks: 0 to 50 nA, and a base sink with a
switched tenth at 0.1, 50 and 200 nA.

A regulated pin does not step between its two levels as a follower would. Its
settled levels differ by 0.02 mV at 0.1 nA, 0.9 mV for 47.5 to 52.5 nA and 8 to 18 mV
for 0 to 50 nA, while the pin first moves by 12 to 80 mV: the loop's own error, and
the charge the switched sink shares with its internal nodes as it turns on. An
excursion counted in parts of the move between the levels reads 160 % to 60000 % for
any regulated pin and measures the loop's gain, not its damping. We therefore take
each edge's largest excursion in the direction of the move (the dip when the sink
draws more, the lift when it draws less) and count as overshoot the largest excursion
beyond the settled level on the other side after it, in % of the pin's largest
distance from that level after the edge. The switch's own kick when a sink turns off
comes before the lift and is not counted. The settled level after a fall is the level
before the rise, since the sink then draws the same current again, and the post
script fails a run in which a pin has not come back to within 10 % of its largest
deviation (`benches/mirror_post.py`).

## Fix

- The lower MIM of the pair went from 24 fF to 6 fF and drive got a 5 fF MIM. The
  pull-down no longer adds its full gm at the loop's crossover. Q at 50 nA fell from
  1.1 to 0.7, and at 210 nA from 0.85 to 0.6 (AC, two lines, tt).
- A keeper on each drive, from a reference that copies an idle pin, feeds drive when
  it falls below its idle level. The idle loop becomes lossy and drive no longer winds
  down while a lifted pin drains, so the pin comes back to its level without
  undershoot (0 % after 50 to 0 nA at every corner).
- The tail went from 4 to 5 nA and the mirror pair from 0.8u x 2.5u to 0.8u x 1.5u.
  The slower, better damped loop leaves more charge in transit 100 ns after a burst:
  the mirror's gates on sum alone hold some 2.5 fC there, 1.5 % of the burst.

## Open

The turn-on of the 0.095 to 0.105 nA step still overshoots by 14 to 22 % at tt, ss, ff
and ff_hot (5 % at ss_cold). The keeper carries less as the idle pin draws more, and
the leaky synapse sinks carry that pin at 1.7 nA at ff_hot, where the keeper gives a
third of its design current. Every other edge is at most 6.2 %.

Two keepers met the row and failed the burst. A keeper per pin whose reference
follows drive on a MIM through a weak diode held its current at every operating point
and damped the idle pin at every corner, but with a 200 us reference the pin took a
second settling stage longer than any bench run, and with a 7 us reference the pin
undershot by 22 % some 40 us after a pulse. Both keepers together gave at most 5 % on
every edge at tt and ff_hot, and a burst error of -1.9 % at tt and -3.1 % at ff_hot
(scratch decks as in the mirror bench, schematic). Each nA of keeper current raises
the idle pin above its level during pulses, and the burst is measured 100 ns after it
ends, while the lines have not yet come back.
