# Simulator: stops and a silent latch flip at the regenerative snaps

## Failure
Runs of the whole neuron stopped with "Timestep too small" at random-looking moments: in the
trim search at 42.1 us (gear), 69.2 us and 88.4 us (trap), in the sweep at 88.5 us (backward
Euler), in the power-up at the release of the hold (gear, ss_cold and ff_hot). Which runs stopped
changed with any small change of the options: abstol, vntol, rshunt, a maximum step, the order
of the method. Worse, one pulse run at tt under gear (order 2, 5 ns maximum step) finished without
an error but with a wrong result: the delay's hold latch flipped in one step while q had risen
only 80 mV, mem was reset and no spike came out. The same deck fired normally under backward
Euler or with a 1 ns maximum step.

## Cause
Every stop lay on a regenerative transition: the delay's sense node snapping through the NAND
that reads it, the power-on hold's lock, the latch setting. Those loops close through nodes of
0.3-0.5 fF (the estimated wire loads of the first cut, plus the junctions of 0.15-0.3 um
devices), so at the snap they slew at tens of V/ns while the kit's PSP devices add their own
internal nodes. The step control either collapsed to 1e-20 s or, with order 2 and a long step,
accepted a solution on the wrong side of the bistable.

## Fix
Every node carries at least 1 fF (`cshunt=1e-15` in the project's options, besides the explicit
wire loads, which every internal node of the delay, the hold, the latch and the core's logic now
has at 1 fF or more), as a drawn node has in wire, vias and junctions. Integration is backward
Euler (`method=gear maxord=1`), which cannot overshoot across a bistable, with reltol 1e-4, abstol
1e-15, vntol 1e-6 and a 1 TOhm rshunt on every node (at most 1.2 pA a node), which keeps the nA
bias solvable from a ramped supply. With these the decks above ran through, but a stop still came
now and then: one trim search in eight mismatch samples at tt stopped at 119.4 us. So every bench
runs through `rouvel/spice.py`, which makes a run that stops on "timestep too small" again with
reltol 5e-5 and then 2e-5 (a different step history, and only more accuracy) and keeps every
attempt's deck and log; any other error, or a stop in the last attempt, voids the figure.

Two traps met on the way: under backward Euler, ngspice 45 aborts ("free(): invalid pointer") on
`reset` in a deck with XSPICE devices, so the trim and main benches run the search and the
measurement as separate runs of the same netlist (the same seed gives the same mismatch sample);
and gear of order 2 with a 5 ns step gave the silent latch flip above.
