# Detector: crowbar over 30 nA in one mismatch sample

## Failure

In the sign-off run the detector bench in 30 fixed-seed mismatch samples at tt gave 19.9 to
30.06 nA (mean 25.0 nA, sigma 2.4 nA): sample 25 drew 30.06 nA against 30 nA. A rerun of the bench
at five corners and in 30 samples at each of tt, ff, ff_hot and ss_cold (`signoff sim
signoff/neuron.toml detector --corner ff,ff_hot,ss_cold,tt`, schematic) gave means of 25.0, 27.1,
29.3 and 23.2 nA with sigmas of 2.3, 2.9, 1.9 and 2.8 nA, up to 33.3 nA in sample 25 at ff.

## Cause

With mem resting on the switching point the current is the two stage sources (14 and 8 nA at tt),
all mirrored from vbp, plus what the latch's set-side NOR passes with det2 at mid-level, which its
starve device limits. Every part of it scales with the reference current. In the benches the
reference is a kit NMOS mirror of 1u/4u devices (`benches/lib/synapse.sp`). From the kit's
mismatch parameters (3.9 mV um for the lv NMOS threshold, 2.2 mV um for the lv PMOS), that
mirror has a threshold sigma of some 2.8 mV between its two devices, about 8 % of the current in
weak inversion, while the detector's own PMOS sources (16 to 28 um^2) and the bias master
(20 um^2) give 1 to 2 % each. We take the spread to be mostly the reference's, then: 8 % of 25 nA
is 2.0 nA of the 2.4 nA sigma. That split is estimated from the kit's parameters and not run.
The bench keeps its reference sink as it is: a reference that the system draws through a mirror of
its own carries the same kind of error.

## Attempts

- Stage-2 source from 8 nA to 5 nA (1u/10u) and the latch's starve from 3 to 1.5 nA. The detector
  bench gave 21.0 nA at tt, 22.4 nA at ff, 23.5 nA at ff_hot, 20.0 nA at ss_cold, 20.5 nA at ss,
  and 17.2 to 25.8 nA in 28 of 30 samples (two stopped on ngspice): inside the crowbar budget of
  22 nA at tt and 24 nA at ff. But stage 2 then trips later: its input stack must fall below 5 nA,
  so det1 must fall further and the switching point rose some 10 mV, and det2 rises more slowly.
  The sweep bench at ff, 27 C, 1.2 V moved from 102.8 ... 60.6 fC to 110.9 ... 68.0 fC, some 8 fC
  up at every code. At ss, where the search already ends at code 1111 some 15 fC high, that is 8 fC
  more of miss, so this was not kept.
- The latch's starve alone from 3 to 1.5 nA (kept). As two 0.6u/10u in series the detector bench
  gave 23.6 nA at tt, 25.1 nA at ff, 26.4 nA at ff_hot, 22.5 nA at ss_cold and 23.2 nA at ss, and
  in 27 of 30 samples at tt 19.4 to 29.2 nA (sample 25 the highest). The cell keeps one 0.6u/20u
  device, one node fewer: 23.7 nA at tt, 25.2 nA at ff, 26.5 nA at
  ff_hot and 23.2 nA at ss; the ss_cold run stopped on ngspice at 280 us. In the 30 samples at
  tt, 27 gave 19.5 to 27.6 nA (mean 24.3 nA, sigma 2.2 nA), and samples 13, 20 and 25 stopped on
  ngspice (the solver note), so the sample that drew the most in every other variant was not
  measured with this one. The starve takes less out of the crowbar than its own 1.5 nA, so the
  latch passes less than its full starve current at the rest point. The stage currents are
  unchanged and the law moved by about 1 fC: the sweep bench at 27 C, 1.2 V gave 125.1 ... 84.9 fC at tt and 156.3 ...
  112.5 fC at ss (its ff run stopped).

## Open

The margin in mismatch is under 1 nA on the figures above, and the crowbar budget of a new
detector (22 nA at tt, 24 nA at ff) is not met by the first cut at 23.7 and 25.2 nA. Cutting the stage currents moves the
switching point and the trim law with them, so it belongs with the next trim-law attempt.
