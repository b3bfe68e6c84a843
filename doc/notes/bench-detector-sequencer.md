# Detector bench: solver stops and the behavioural sequencer

## Failure
In the sign-off run of the commit in the README's results table the detector bench gave 26.1 nA
at ff and no figure at tt, ss, ss_cold or ff_hot; in mismatch at tt 14 of 30 samples gave none
(the 16 others 19.5-30.2 nA). At ff_hot the post found no switching point for code 1111 within
the first 30 us of its frame. Elsewhere ngspice stopped with "timestep too small" as det2
crossed half supply on the slow ramp. A run simulated 2.16 ms with a 50 ns step limit and took
4 to 9 minutes.

## Cause
Two causes, one in the bench and one in the simulator.

- The bench's sequencer was behavioural logic that switched the ramp current abruptly where det2
  crossed half supply, and stopped the ramp there. The firing loop nudged mem about that level,
  so the sequencer chattered between its states. At ff_hot code 1111 switches below the 0.15 V
  where each frame started, so det2 was already high when the search began.
- The kit's MOS models run as OSDI devices, which take their terminal voltages from the last
  Newton iterate and have no predictor. When Newton fails on a step, ngspice cuts the step by 8
  and starts again from that failed iterate, so every later attempt fails as well, down to the
  least step. The node named in the message is the first free node of the netlist (xiref.refc,
  or iref once the reference sink was taken out), not the node in trouble. In the runs below the
  failing step lay inside a snap: the delay's sense node at re-arm, the latch setting, or the
  onset of det2's rise after 1 us steps. Inside the snaps the last accepted steps were already
  0.2 to 60 ns long, so the step limit is not what lets Newton fail there.

What was tried on copies of failing decks, each without a cure: a Newton iteration limit of 100,
the KLU solver, abstol 1e-13, vntol 1e-5, a 20 fF decoupling on refc, an ideal reference sink, a
1 kOhm series resistance in the MIM model, and truncation tolerance trtol 1 (the 16-code run at ff
with trtol 1 stopped at 216 us, the re-arm after code 0000). Moving the reference sink's line in
the netlist moved the stop away from one case, which points at round-off rather than a model
discontinuity. reltol 1e-5 and trtol 1 each carried one failing case through, at about twice the
run time.

## Fix
The sequencer is gone. The deck runs twice from the supply ramp with the same sample
(alterparam and reset in the control section). The search run ramps mem from 0 V at 5 V/ms for
each code and measures the level where det2 crosses half supply. The slow run lifts mem from 0 V
to 60 mV below that level, ramps it at 1 V/ms to the level and rests there for 21 us, each code
in a frame of its own. Every source is piecewise linear, with no condition on a node. mem is
driven through 10 Ohm, so that the reset device, which stays on while det2 is high, moves it by
under 1 mV (through 100 Ohm it pulled mem 5 mV back below the switching point and the loop fired
again every few us). The post checks that the hold has let go before the first frame, that det2
is low where each slow ramp starts, that mem ramps at 1 V/ms from at least 40 mV below the level
where det2 crosses, and that it rests within -2 to +20 mV of that level. The deck keeps the
project's solver options and limits the step to 0.5 us, which puts two or more points in every
1 us average on the quiet ramps.

The search's level lies above the 1 V/ms crossing by the detector's delay at 5 V/ms: 6.7 mV at tt,
5.6 mV at ff and 9.0 mV at ss_cold (rest_offset_mv). There the latch has fired once and det2 stays
high, so the current at rest is Ib1 alone; the largest 1 us average comes from the crossing.

The sign-off run tries codes 0000 and 0001. In the 16-code runs the current falls steadily from
the lowest codes to the highest (tt 24.11 to 23.67 nA, ff 25.52 to 24.60 nA); the worst code was
0001 at tt (24.11 nA, 0000 gave 24.09 nA) and 0000 at ff (25.52 nA).

Not fixed: the simulator's stop inside a snap. It came in about one snap in a hundred, and the
power-up has snaps of its own (the latch waking, the hold's lock): in the mismatch run at tt,
sample 29 stopped at 23.0 us, before the first frame (named node xiref.low), and with a 0.2 us
step limit ss and ss_cold stopped at 25.8 us. So some runs of the sign-off can still stop, in
this bench as in the others that start from the supply ramp. The cure is in the simulator
(restarting a rejected step from the last accepted solution) or in the snaps' own node loads,
which are the cells', not the bench's.

Also open: the two codes were chosen from the 16-code runs at tt and ff. In mismatch the worst
of the two alternates between 0000 (16 samples) and 0001 (13 samples), so a sample's worst code
may lie beyond them; no 16-code run was made in mismatch.

## Runs
All on the schematic, `signoff sim signoff/neuron.toml detector --samples 0` under taskset on
two cores shared with other work (wall time with two runs side by side).

| run | corner | settings | result |
|---|---|---|---|
| 2 codes (0000, 0001), the sign-off deck | tt | trtol 7, step 0.5 us | 24.23 nA, code 0000, 22 s |
| the same | ss | trtol 7, step 0.5 us | 23.66 nA, code 0001, 23 s |
| the same | ff | trtol 7, step 0.5 us | 25.74 nA, code 0000, 19 s |
| the same | ss_cold | trtol 7, step 0.5 us | 22.68 nA, code 0001, 24 s |
| the same | ff_hot | trtol 7, step 0.5 us | 28.54 nA, code 0000, 18 s |
| the same, step 0.2 us | tt, ff | trtol 7 | 24.05 nA (24 s), 25.52 nA (26 s) |
| the same, step 0.2 us | ss, ss_cold | trtol 7 | stop at 25.8 us (power-up) in both |
| the sign-off deck, 30 samples (`--corner tt -j 2`) | tt | trtol 7, step 0.5 us | 29 samples 19.92 to 29.24 nA (sample 25), sample 29 stopped at 23.0 us; 324 s for 31 runs on two cores |
| 16 codes (allcodes=1) | tt | trtol 1, step 0.5 us | 24.11 nA, worst code 0001, 302 s |
| 16 codes | ff | trtol 7, step 0.2 us | 25.52 nA, worst code 0000, no stop |
| 16 codes | tt | trtol 7, step 0.2 us | stop at 1518 us (slow run, re-arm after code 1111) |
| 16 codes | ff | trtol 1, step 0.5 us | stop at 216 us (search, re-arm after code 0000) |
| 16 codes | ff | trtol 7, step 0.25 us | stop at 889 us (search, re-arm after code 0101) |
| 4 codes (0000, 0010, 0011, 0110) | tt | trtol 7, step 0.2 us | 24.10 nA |
| 4 codes | tt | trtol 1, step 0.5 us | 24.09 nA, 78 s |
| 4 codes | ss_cold | trtol 1, step 0.5 us | 22.69 nA, 76 s |

Neighbouring codes differ by about 0.1 nA, the size of the change between solver settings at one
code.
