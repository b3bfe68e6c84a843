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

## Idle ring: a damper on drive

The mirror bench before this change (five corners, schematic) read for the turn-on of
the 0.095 to 0.105 nA step 9.9 % at tt, 10.4 % at ss, 12.7 % at ff, 0.0 % at ss_cold
and 19.1 % at ff_hot (4.4 % on its release), with burst errors of -0.22, -0.61, -0.57,
+0.48 and -1.62 %. At ff_hot the leaky synapse sinks carry the idle pin at 1.8 nA, so
its pass device is seven times stronger than at tt and the ring is fastest there. Four
designs were tried, the first three in the mirror bench's own decks at tt and ff_hot
(schematic):

| design | idle step, tt / ff_hot | worst other edge | burst error, tt / ff_hot | |
|---|---|---|---|---|
| keeper 12u x 2u (1.7 nA idle at ff_hot) | 0.3 / 3.4 % | 0.2 % | -3.8 / -5.7 % | missed |
| 4 nA source into drive, pull-up at 1-2 nA, 48 fF on lower, 2u pass device | 7.2 / 0.0 % | 10.4 % (50 nA small step, ff_hot) | -1.8 / -3.4 % | missed |
| damper 6u x 2u on 200 fF, keeper as before | 0.4 / 0.2 % | 0.9 % | -1.8 / -3.3 % | missed |
| damper 4u x 2u on 96 fF, keeper 1.5u, 96 fF on upper | 0.3 / 5.1 % | 6.2 % (50 nA release, ss_cold) | -0.07 / -1.38 % | met |

- A stronger keeper damps every corner, but each nA it gives idle is taken from the
  pull-up, so the idle pin rests higher than during a pulse and every pulsed line is
  still low 100 ns after the burst.
- A current source into drive leaves the pull-down's MIM a derivative path (a zero
  against the pull-up's integrator) and damps the idle loop with no keeper, but the
  weaker pull-up slows the start of each pulse: pins ended their pulses 100 mV low
  against 60 mV, and the 50 nA loop, with the pull-down's full gm above lower's corner,
  rang.
- The damper is an NMOS from drive to a MIM, gated on keep: a conductance of some
  20 nS at the idle drive level that takes no current in the steady state, so it moves
  no level. In weak inversion it saturates at its forward current once drive moves a
  few U_T, and while drive is up after each pulse it draws that current into its MIM:
  the larger damper left the pulsed lines 12-22 mV low for microseconds.
- The kept design shares the loss between a smaller damper and a keeper halved to
  0.13-0.27 nA idle. A 1u keeper let the pin undershoot by 10.4 % after the release of a
  50 nA step at ss_cold; 1.5u holds it at 6.2 %. The 96 fF MIM on upper lets the pull-up
  draw more at the start of a pulse (upper sagged some 30 mV on 24 fF) and gains about
  0.3 % of burst error at ff_hot.

Kept design, `signoff sim` of the mirror bench at the five corners (schematic):

| corner  | pin overshoot (worst edge)   | burst error | gain error | idle error | pin at 200 nA | block supply |
|---------|------------------------------|-------------|------------|------------|---------------|--------------|
| tt      | 5.9 % (small step at 50 nA)  | -0.07 %     | 0.46 %     | 0.025 nA   | 0.60 V        | 29.1 nA      |
| ss      | 3.7 % (50 nA release)        | -0.49 %     | 0.45 %     | 0.035 nA   | 0.47 V        | 28.1 nA      |
| ff      | 3.1 % (small step at 50 nA)  | -0.49 %     | 0.46 %     | 0.024 nA   | 0.75 V        | 30.6 nA      |
| ss_cold | 6.2 % (50 nA release)        | +0.68 %     | 0.38 %     | 0.017 nA   | 0.36 V        | 25.8 nA      |
| ff_hot  | 5.1 % (idle step, turn-on)   | -1.38 %     | 0.64 %     | 0.077 nA   | 0.85 V        | 37.3 nA      |

The idle step's turn-on now reads 0.3, 0.1, 0.9, 1.2 and 5.1 % at tt, ss, ff, ss_cold and
ff_hot. The block's supply is unchanged (29.1 nA at tt), since the damper carries no
steady current; the four dampers and the larger upper MIMs add some 450 um2 of MIM.

In 30 mismatch samples at tt (`signoff sim` of the mirror bench, schematic) the worst
pin overshoot is 8.2 % (small step at 50 nA), the pin at 200 nA at least 0.59 V, the
idle error -0.086 to +0.103 nA, the gain error -15.9 to +14.1 % and the burst error
-12.2 to +12.9 %. The gain and burst spreads are the mirror pair's, which the trim
takes out through the same mirror; no row binds the mirror bench in mismatch.

## Not merged yet
The damped mirror above is kept on the branch mirror-stability; `cells/syn_mirror.spice` is
still the keeper-only mirror. In a whole sign-off run with the damped mirror (schematic), ngspice
45 aborted with "corrupted size vs. prev_size" within a second of starting 46 of the 72 search
runs of the trim, main and burst benches, the decks that hold the trim search's XSPICE gates.
Under valgrind such a deck writes past the end of a 39,664-byte block during set-up with either
mirror, and with no write when the XSPICE devices are taken out; the keeper-only netlist happens
to survive it (no abort in two whole runs and 8 search runs at the CI's path). The figures of the
damped mirror in the table above are from the mirror bench, which has no XSPICE device.

## Steps near 1 and 5 nA
An outside review of the pins (design review, P1) put the loop's least phase margin between
some 0.3 and 3 nA: the keeper has faded there and the pin pole is already below crossover,
and the bench stepped no current in that range. The mirror bench now has a third mirror whose
first pin steps 0.95 to 1.05 nA and whose second steps 4.75 to 5.25 nA, both edges, in the same
figure as the other steps. A `signoff sim` of the mirror bench at tt, ff_hot and ss_cold
(schematic, the keeper-only mirror in cells/syn_mirror.spice) read:

| corner  | 1 nA step, turn-on / release | 5 nA step, turn-on / release |
|---------|------------------------------|------------------------------|
| tt      | 34.4 / 12.3 %                | 24.1 / 6.3 %                 |
| ss_cold | 42.1 / 13.4 %                | 19.7 / 4.3 %                 |
| ff_hot  | 17.9 / 10.9 %                | 13.1 / 7.1 %                 |

At tt the 1 nA pin dips 11.5 mV after the turn-on, then swings 3.9 mV past its settled level,
and 2 us after the edge it is still up to 3.8 mV above it. This is the worst edge of the mirror by a wide margin, and the
row pin_loop_stability misses there at every corner run. The damped mirror of the section above
was not run at these steps. Not mended yet: the damper and keeper have to be sized again for this
range, and the damped mirror waits on the search decks' heap write in any case (pending).
