# Simulator: gear integration stopped after a firing

## Failure
The trim search stopped with "Timestep too small" about 1 us after a firing, at 42.1 us in the
nominal run and in most mismatch samples at tt (trim bench, method=gear, schematic). At that
moment the delay's sense node was rising through the NAND that reads it, a slow regenerative
transition on a node of under 1 fF.

## Cause
Not a fault of the circuit: the same deck ran through with other step histories (a finer
maximum step, a later start of the output), and each waveform up to the stop was smooth. Gear's
variable order stalled on the snap. Tighter trtol, maxord=2, no rshunt and a 5 ns maximum step
all still stopped (at 42.1 us, 52.3 us or 57.8 us).

## Fix
The project's options use method=trap, with reltol 1e-4, abstol 1e-15, vntol 1e-6 and a
1 TOhm rshunt on every node (at most 1.2 pA a node) (rshunt keeps the operating point of the nA bias solvable). The
same deck ran the whole search and both measurements at every supply and temperature point at
tt. A run that stops still voids its figure.
