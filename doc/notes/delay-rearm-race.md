# Delay: a rewritten re-arm lost a race with its keeper

## Failure
A shorter re-arm path was tried in the delay: r released as soon as the trip inverter fell and
det2 read low, with a weak keeper holding the release node in between. In the trim bench at tt
the keeper and the release pull-down fought while det2 was still falling after the reset of mem,
and r released a few ns early or not at all, depending on the step the simulator took. The output
then gave either a second pulse on one crossing or a neuron that never re-armed.

## Cause
Two paths of nearly equal strength decided the same node at the same moment: the keeper, sized to
hold against leakage, and the release device, starved so that r waits for det2 to fall well below
the latch's set point. Their balance moved with the simulator's step, which is the sign of a race
in the circuit, not of the solver.

## Fix
The rewrite was dropped. The delay keeps its separate sense node: sense charges from 6 nA, is
pulled down by det2 through a device that reaches the release current only when det2 lies some
30 mV below the set point, and snaps once the NAND that reads it starts to switch. Only one
path decides the release. Runs: pulse bench at tt, one spike per crossing, width 55.1 ns
(schematic).
