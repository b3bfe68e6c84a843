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

### Its cause: maximum order 1 with XSPICE bridges
Small decks under valgrind (ngspice 45, no kit models, 20 ns of transient) narrowed it down:

| deck | option | invalid writes |
|---|---|---|
| adc_bridge, d_buffer, dac_bridge, 1 kOhm | `method=gear maxord=1` | 3 |
| the same | `maxord=1` (trapezoidal) | 3 |
| the same | `method=gear` (order 2) | 0 |
| the same | `method=trap` | 0 |
| adc_bridge and d_buffer only | `method=gear maxord=1` | 1 |
| d_pullup and dac_bridge only | `method=gear maxord=1` | 1 |
| d_pullup, dac_bridge with six outputs | `method=gear maxord=1` | 5 |
| d_pullup and d_buffer only (no bridge) | `method=gear maxord=1` | 0 |

The write is a memory copy, past the end of a block that the circuit set-up allocated, by one
double for each analog state that the bridges add. The bridges keep analog states; pure digital
gates do not. A maximum order of 1 is the trigger, whatever the method; the project's
backward Euler is exactly that. The search decks of the trim, main and burst benches therefore
write past the heap at every start, and the abort is only the visible case.

### Search decks at order 2 (tried)
With the search deck at order 2 and the measurement decks kept at backward Euler, no search run
aborted (damped mirror, `signoff sim signoff/neuron.toml trim --corner tt`, 40 runs each:
31 at 27 C and 1.2 V with the 30 mismatch samples, and the nine supply and temperature points),
but the search runs stopped more often than the backward Euler ones, which stopped in none of
the 72 search runs of the last sign-off run:

| search deck | stopped |
|---|---|
| gear, order 2, 20 ns maximum step | 2 of 40 (samples 6 and 10, at 43.8 and 59.6 us) |
| trapezoidal, 20 ns maximum step | 1 of 40 (sample 2, at 61.2 us) |
| gear, order 2, 5 ns maximum step (samples 2, 6 and 10 only) | 0 of 3, in twice the time |
| trapezoidal, 10 ns maximum step (sample 2 only) | 0 of 1 |

The codes found were the same where both ran (1101 for samples 6 and 10). A stopped search run
voids its trim row in the sign-off, so the order-2 search does not land: at these rates some
two of the 72 search runs of a sign-off run would stop. The search decks stay at backward Euler,
with the heap write listed as found and not mended (pending), and the damped mirror waits.

## The stops are not a matter of the step size
Three more settings, each on the sweep deck at tt with its 30 mismatch samples
(`signoff sim signoff/neuron.toml sweep --corner tt`, schematic), against 9 of 31 runs stopped
with the deck as it stands:

| change | stopped |
|---|---|
| `chgtol=1e-16` (charge tolerance 100 times tighter) | 4 of the first 17 runs |
| 5 ns maximum step in place of 20 ns | 8 of the first 20 runs |
| `trtol=1` in place of 7 | 3 of the first 12 runs |

A copy of the kit's PSP source, compiled with a print of any terminal voltage above 3 V (a
diagnostic outside the project), ran the deck with the 5 ns step at tt to its stop. The step
that failed was the first one past a 4.8 ns step, at the deck's maximum; after one Newton
iteration the latch's q sat at -3.1 V, and after the next the delay's hold stack (rn and hm) at
2e5 V and r at 5e4 V. Under backward Euler a step much longer than a loop's regeneration time
(about C/gm, 0.1 to 1 ns for an unstarved gate on a few fF) damps the loop's unstable mode, so
the solution creeps along the quasi-static branch until that branch ends and the step has to jump
to the other state; the jump is taken in one Newton step from the old state. Native SPICE models
limit such an iterate; the kit's OSDI models do not, and ngspice then restarts every shorter step
from the iterate where the last attempt ended. A shorter maximum step does not help until it
nears the regeneration time, a hundred times below the step the decks can afford. The node
damping that ngspice offers (`nodedamping`) acts in the operating point only, not in a
transient.

Two more runs of the same bench (tt with its 30 mismatch samples):
- With `chgtol=1e-16`, and the latch's and delay's nodes written at every step, the five runs
  that stopped among the first 20 all stopped at the delay's release (relb falling from 1.2 V
  through 0.87 V while sense sat at 0.53-0.56 V and rn began to rise), with the steps already cut
  by the truncation test to 0.05-4 ns. With the looser default tolerance the instrumented run
  above stopped at the latch setting at the deck's maximum step. So a tighter tolerance moves the
  stops from the loops entered at the maximum step to the release, whose snap device (an
  unstarved PMOS, some 0.1 ns of regeneration on its node) still folds at sub-ns steps.
- A kit rhigh resistor of 130 kOhm (0.5 um by 40 um) in series with the rail side of every
  unstarved gate of the latch, the delay and the core's logic, to bound a gate's current at a wild
  iterate, made it worse: all 31 runs stopped, between 42.4 and 109 us, most at the first frames.

## Where it stands, with this
Open, and not a tolerance to set: a loop entered from a slow creep meets the jump at any
affordable step. What remains is the circuit: loops whose trigger comes as an edge, or starved
loops whose regeneration time stays above the step (for two stages on 2 fF at a 20 ns step,
under about 3.5 nA each), which the next detector and latch will be drawn for.

## A starved snap and weak hold keepers (tried)
The stops under the tight charge tolerance fell at the delay's release, so we starved its snap
device (the PMOS from relb to sense now draws from a 4u/10u source on vbp, some 20 nA at most)
and made the hold's r-side keepers weak (0.15u/2u in place of 0.5u/0.13u), both with
`chgtol=1e-16` in the sweep deck, on branch stops-chgtol:

| run | stopped |
|---|---|
| `signoff sim signoff/neuron.toml sweep --corner tt` (tt and 30 samples) | 1 of 31 (sample 5, at 65.80 us) |
| `signoff sim signoff/neuron.toml sweep --corner ss,ff,ss_cold,ff_hot --samples 0` | 2 of 4 (ff at 87.75 us, ff_hot at 52.46 us) |

Every stop was again at the release: relb starting to fall (0.90 V to 0.886 V at tt, 1.19 V to
1.148 V at ff), sense at 0.51-0.57 V, det2 a few mV, with steps of 0.4-0.6 ns. Starving the snap
caps the loop's largest current but not its small-signal gain at onset, where the NAND's
subthreshold gain still closes the loop in some 0.3 ns, and relb drives the unstarved hold
inverter (rn and r) behind it. The tight tolerance also makes the sweep 1.7 times slower (about
65 core-minutes in place of 38). The change did not land: 3 of 35 runs still stop.

## The power-on hold's lock (tried)
A detector-bench sample that stopped at 21.87 us (tt, sample 13, with the latch's 1.5 nA starve)
was rerun to 21.86 us with every node written: the nodes moving most were the power-on hold's p
(falling from 0.262 to 0.248 V over the last steps) and ph (rising from 0.13 to 0.26 V), that is the
hold's release, where the lock NMOS on p closes a loop entered from p's creep of some 45 mV/us at
steps of up to 0.5 us. Without the lock the powerup bench met its rows at the five corners (release
14.9 to 20.5 us after the ramp), but 4 of the detector bench's 30 samples at tt still stopped: one
at 8.1 us, at the delay's release during the supply ramp (relb falling from 0.78 to 0.70 V, sense at
0.46 V), and the others at 128, 176 and 315 us. The lock stays: without it p is held after the
release only by the 1 nA sink, and a fast supply step couples through the timer's MIM onto p
(some 0.2 V for a 0.24 V step, estimated from the MIM against p's other capacitance and not
run), near the read's trip.
