# Burst after idle: charge parked on the input nodes

The first mirror joined the four pins to one PMOS diode through common-gate PMOS devices
gated on vbpc, with 2 nA standing current cancelled at mem. After a long idle, a burst of
twelve 50 nA x 200 ns pulses round-robin over the four pins delivered only 52-68 % of the
pin charge to mem by its end (-32 % to -48 % over corners). The diode node had to drop to
carry each pulse, and every pin followed it through its device, so the four 50 fF lines
and the mirror gates held the missing charge until well after the burst. Any pin that
shares the diode node moves with it by n U_T ln((I + I_s)/I_s), so no standing current
small enough to cancel at mem could fix this.

We now hold every pin at a fixed voltage with its own loop. The pin sits at the source of
an NMOS pass device, whose drain is the diode node (sum) and whose gate (drive) is set by
a push-pull pair with both gates on the pin. The idle pins no longer see the diode node.
The active pin dips some 55 mV at the start of a pulse and climbs back during it. After
a held 50 nA step it is within 10 mV of its final level in 160-310 ns, and that level
is 2-19 mV below idle, which is the loop's finite gain. The charge that is still parked at the end of a burst is
the mirror gate charge on sum (negative, it returns within about 1 us) and the overshoot
that each pin keeps after its last pulse (positive, see the note on pin overshoot).

Burst after idle, from benches/mirror.sp (schematic). The burst error is taken 100 ns
after the last pulse ends, the late figure 1.05 us after it. The sent charge is what the
synapse sinks drew (160-180 fC, since each sink also charges its own internal nodes
from the line).

| corner  | burst error | late    | pin dip, 50 nA step |
|---------|-------------|---------|---------------------|
| tt      | -0.09 %     | +1.18 % | 57 mV               |
| ss_cold | +0.49 %     | +1.45 % | 57 mV               |
| ss      | -0.20 %     | +1.23 % | 61 mV               |
| ff      | -0.45 %     | +0.72 % | 54 mV               |
| ff_hot  | -0.63 %     | +1.00 % | 51 mV               |

The deck starts from the DC operating point and idles 4 us before the burst. A run of
the same deck with 1 ms of idle (ff_hot with this block, tt with an earlier version,
schematic) showed the pins and sum within 0.1 mV of their starting levels after 1 ms. That run used a 20 ns step limit,
which moves the burst figures by about +0.7 %, so they are not quoted from it.
