# Input level follower starved at ss_cold

The four pin amplifiers share one source node, held one amplifier gate voltage below the
input level by an NMOS follower. A sink from vbn takes the four amplifier load currents
(from vbp) plus the follower's own current. Sized for 42 nA against four 10 nA loads,
the sink left the follower 0.4 nA at ss_cold, where the vbp copies run 3 % high and the
vbn copies 1 % low. Any further mismatch would have turned the follower off and let the
shared node and all four pins drift.

Two other arrangements were tried and dropped. A local 1:10 NMOS copy of 4.2 nA from vbp (to
keep 1.1 pF off vbn) gave 42 nA at ss_cold but 86 nA at ff_hot. Loads copied from vbn
through a local PMOS diode tracked the sink, but a 0.3 um wide diode against 1 um loads
moved the load current from 7.7 to 12.3 nA over the corners, and the version with equal
fingers slowed the pins.

Fix: the sink is 46 fingers of the leak's device, so the follower keeps 3.8 nA at ss_cold
and 7 nA at tt. The amplifier and follower are 1u x 1u, which lifts the shared node to
0.13 V at ss_cold so that its sink stays saturated. The sink puts about 1.2 pF on vbn.
