# Power-on hold stuck by the load on vbn

With the standing and cancel sinks (ten-deep stacks of 0.3u x 30u) and the tails all
gated from vbn, the block put some 870 um2 of gate on vbn, against about 350 um2 for the
first mirror. vbn charges from the 10 nA branch of the bias cell, and in the power-up
deck it reached only 0.05 V 10 us after the ramp at tt, against 0.13 V at rest. The
power-on hold times its release from a 1 nA copy of vbn, so it did not release within
the 100 us of the run (tt, schematic).

Fix: the standing and cancel sinks hang on their own line (vbs), a copy of vbn made
with 4 nA from vbp into four 0.3u x 30u fingers. Only the tails (4 x 36 um2) and the small
top devices stay on vbn. The hold now releases 18-49 us after the ramp over the corners,
against 13-32 us with the first mirror at tt, ff and ff_hot. It is later because the
4u x 50u source of vbs loads vbp, from which vbn is copied. The membrane stays below
3 mV after the release (19 mV at ff_hot). With 1 nA on vbs the line took some 100 us to settle,
which the power-up and supply decks did not tolerate (see the note on the power-up
solver stop), so it now gets 4 nA.
