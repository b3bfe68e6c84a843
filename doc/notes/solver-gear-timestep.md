# Simulator: stops at the regenerative snaps

## Failure
Runs of the whole neuron stop with "Timestep too small ... trouble with node xiref.refc" at
random-looking moments. In the first cut's clean-clone sign-off the stops voided one trim
mismatch sample, one supply-and-temperature point, most detector runs and two pulse samples;
after the bench rework the sweep deck at tt lost 6 of 30 mismatch samples at reltol 1e-4 and 9
of 31 runs at reltol 1e-3 (`signoff sim signoff/neuron.toml sweep --corner tt --samples 30`,
schematic). An earlier fault of the same kind was silent: under gear of order 2 with a 5 ns step
the delay's hold latch flipped in one step while q had risen only 80 mV.

## What the stops are
- Every stop lies on a regenerative transition entered from a slow creep: the latch setting as
  det2 rises, the end of the pulse (the delay's trip inverter and its hold latch), and the
  delay's release (sense, charged from 6 nA, reaching the NAND that reads it, whose output turns
  on the snap device). The 10 stops of the sweep's 30 samples at a 10 ns maximum step split 4, 3
  and 3 over the three.
- The step before the stop is accepted at the deck's maximum step (20 ns), with relb only
  starting to fall (1.2 V to 1.0 V over the last 300 ns, sense at 0.52 V). The next step's
  Newton iteration does not converge, and every retry down to 2.5e-20 s fails.
- The node named is only the first one that fails the convergence test: ngspice's debug output
  gives its value as NaN, and the reference sink's nodes come first in every deck.
- The kit's MOS are PSP models compiled to OSDI, with no limiting of Newton's iterates. A copy
  of the kit's PSP source, compiled with a print of the terminal voltages whenever a device saw
  more than 5 V or a result that was not finite (a diagnostic outside the project, run on the
  stopped sweep decks of samples 1, 2, 3, 7, 9 and 13), showed iterates of 10-30 V on the
  core's logic at every snap, and in the two runs that stopped, iterates of 100 V, 2,000 V and
  then 1e6-1e10 V before the gate-current model overflowed to NaN. ngspice 45 evaluates an
  OSDI device at the last Newton iterate (its `prev_solve`), where its own devices start a
  retried step from a prediction held in their states. After a failed step nothing resets that
  iterate, so once an iteration has run off to NaN every smaller step starts from NaN. ngspice 45
  also runs at least 100 iterations a step whatever `itl4` says: the trajectory and the stop were
  the same at itl4 = 3, 5, 10 and 50.
- Evaluating every device at the last accepted state gives finite values: the NaN comes from
  the iteration, not from a bias that the model cannot take.

## What was tried, each on the same stopped run (sweep deck, tt, sample 1, reltol 1e-3)
| change | result |
|---|---|
| maximum step 5 ns | this stop passed; the run took 2.4 times as long |
| maximum step 10 ns (30 samples) | 10 of 25 runs still stopped |
| trtol 3 | stopped earlier, at the latch setting 46.92 us |
| itl4 3, 5, 50 | no change at all (see above) |
| pivtol 1e-10, 1e-9, 1e-8 | no change at all |
| a 5 or 10 fF MIM from relb to sense | this stop passed; the run stopped later at another release (5 fF) or a pulse end (10 fF) |
| 5 fF MIMs across the three loops (q-qb, r-rn, relb-sense; 30 samples) | 7 of 17 runs stopped, at all three kinds of transition |
| the kit's antenna diodes (dantenna, dpantenna, 0.48 um square) on every logic node of the core, so that a built-in, limited junction bounds each node's iterates | the run crawled at tiny steps from the start of the ramp, and another stopped at 1.33 us on a diode's internal node |

Earlier attempts, at reltol 1e-4: gear of order 2 and trap (more stops, and the silent flip),
gmin, abstol, vntol, KLU, a 1 ns maximum step, 5 fF more on the snap nodes, a weaker snap
device, no snap device (the creep through the NAND stopped more often, at power-up too), an ideal
reference sink. None removed the stops. Every node already carries at least 1 fF
(`cshunt=1e-15` besides the wire loads), which did remove the stops of the first cut's sub-fF
nodes.

## Where it stands
Open. The runs are deterministic for a given deck, so a stopped run stops again; the sign-off
voids its figure, and the rows whose runs stop stand on the pending list with that reason. The
project runs no retry. Each stop is about 1 % to 2 % of the snaps, so the benches with the most
firings lose the most runs (the sweep, with some 30 snaps a run). What has not been tried: a
circuit whose snaps are entered from a fast edge rather than a nA creep (the latch set from a
detector with a sharper output, the delay's release from a comparator with its own current), and
a step limit that is short only around the snaps.

## Settings
Backward Euler (`method=gear maxord=1`), which cannot overshoot across a bistable; reltol 1e-3,
abstol 1e-15, vntol 1e-6 and a 1 TOhm rshunt on every node (at most 1.2 pA a node), which keeps
the nA bias solvable from a ramped supply. reltol 1e-3 halves the run time against 1e-4 (the
search deck to 46 us took 26 s against 53 s at tt; the spike came 4.4 ns earlier, 0.2 fC at
50 nA; the sign-off's charge rows moved by under 0.5 fC against the run at 1e-4). Four decks keep
1e-4 in their own options: the mirror (a small step moves the pin by 12-80 mV), the leak, the
detector (at 1e-3 it stopped at 4 of 5 corners and in 19 of 30 samples, at 1e-4 in 2 of 35
runs) and the pulse deck: at 1e-3 the pulse at ff_hot read 38.2 ns, against 49.5, 49.4 and
49.0 ns at 3e-4, 1e-4 and 1e-5 (one run each, schematic), and two of 30 samples stopped.

Under backward Euler, ngspice 45 aborts ("free(): invalid pointer") on `reset` in a deck with
XSPICE devices, so the trim and main benches run the search and the measurement as separate
runs of the same netlist (the same seed gives the same mismatch sample).

## A heap corruption in the search decks
ngspice 45 also aborts ("corrupted size vs. prev_size", exit -6) within a second of starting some
decks that hold the trim search's XSPICE gates. Valgrind shows writes just past the end of a block
allocated at set-up whenever XSPICE devices are in the deck, and none without them; whether the
write is fatal depends on the memory layout, so a change of the netlist, of a path or of the stop
time can make it appear (the search deck at tt, sample 1, aborted with a stop of 63.05, 63.1,
63.2 or 100 us and ran with 63, 64, 66, 70 or 80 us). The damped mirror made 46 of 72 search runs
abort and waits for that reason (pending row of pin_loop_stability).
