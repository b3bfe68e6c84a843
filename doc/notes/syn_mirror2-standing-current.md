# Standing current through a small mirror

The mirror pair must be small, because its gates (sum) drop about 0.15 V at the first
pulse of a burst and hold C times that until the burst ends. A small PMOS pair
mismatches by several percent at nA, and every standing current that flows through it
is copied onto the membrane with that error, which the cancel sink at mem does not
share. We first ran 0.2 nA per pin through a 0.6u x 2.5u pair. From the kit's mismatch
figure for the lv PMOS (2.2 mV um) that pair's current error is about 7.5 % (1 sigma)
in weak inversion, some 0.06 nA at the membrane.

Fix: 0.1 nA per pin and a 0.8u x 2.5u pair. Each standing sink is ten 0.3u x 30u
devices in series under a 0.5u x 2u top device, and the cancel sink five such devices
with two fingers each. Idle error in a 20-seed mismatch run at tt (mos_tt_mismatch, mem
at 0.3 V, schematic):

| pair        | per pin | mean      | sigma     | worst     |
|-------------|---------|-----------|-----------|-----------|
| 0.6u x 2.5u | 0.1 nA  | 0.021 nA  | 0.034 nA  | 0.111 nA  |
| 0.8u x 2.5u | 0.1 nA  | 0.008 nA  | 0.028 nA  | 0.073 nA  |
| 0.6u x 2.5u | 0.05 nA | 0.012 nA  | 0.017 nA  | 0.040 nA  |

The 0.05 nA version and a 1u x 2.5u pair (0.025 nA sigma) both made the power-up deck
stop at ss_cold or ff (see the note on the power-up solver stop), so they were not kept.
The same run gives a gain spread of 5 % (1 sigma), which the trim removes, since it
calibrates through the same mirror.

The price is a slow idle pin: an overshoot left after a pulse decays only through
0.1 nA. The push-pull drive recovers from that at the next pulse (see the note on pin
overshoot).
