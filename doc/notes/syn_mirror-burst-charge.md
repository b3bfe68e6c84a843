# Burst after idle: charge parked on the input nodes

The problem: after a long idle, a burst of twelve 50 nA x 200 ns pulses (120 fC)
round-robin over the four pins. The diode node must drop to carry 50 nA. The pins follow
it through their devices, so the four 50 fF pin capacitances plus the mirror gates give it
about 400 fF. Charge parked there is missing from mem until the burst ends.

What was done: a 2 nA standing current flows from vbn through the diode, with a matched
sink at mem to cancel it. The node then drops only about 100 mV (93-119 mV over corners).
After the burst the parked charge returns within about 10 us. Before, with picoamperes in
the diode, it did not return on that scale.

What is still missing: at the end of the burst mem has received only 52-68 % of the pin
charge (-32 % to -48 % over corners). The deficit is still -3.4 % to -5.3 % at ss and
ss_cold 10 us after the burst. The 2 % budget is therefore not met at the end of the
burst. In this topology, any pin that turns on or is idle moves with the shared diode node
by n U_T ln((I + I_s)/I_s). Meeting 2 fC that way needs I_s of the order of the signal.
A trial with 4 nA standing current gave -29 % at the burst end and -0.5 % after 10 us
(tt), but doubled the idle cancel error to 0.16 nA. Holding each pin at a fixed voltage
needs a regulated input (a feedback loop per pin). That is an architecture change and
needs its own review.
