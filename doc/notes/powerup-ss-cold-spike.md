# Power-up: a spike at the release of the hold at ss_cold

## Failure
Once the powerup bench ran to 150 us (design review, case S4), the neuron with the first mirror
fired about 5 us after the power-on hold let go at ss_cold: out_peak_v 1.09 V (powerup bench,
ss_cold, schematic). The hold released 46 us after the ramp; mem then rose at about 0.1 V/us with
every input idle.

## Cause
In the first mirror the input pins were gated from vbpc, which is made by a 4 nA sink from vbn
and follows vbn, the slowest bias line (about 1 pF of gates on it). At ss_cold the pins sat near
60 mV until some 50 us after the start, then charged their 50 fF lines to 0.77 V through the
mirror between 50 and 65 us. About 150 fC was copied onto mem after the hold had let go.

## Fix
The mirror was rebuilt for the burst case (see the mirror notes): each pin is now held by its own
push-pull loop, and the pins reach 0.5 V within 5 us of the end of the ramp and 0.6 V by 40 us at
ss_cold, before the hold lets go (56 us after the ramp, the mirror's standing bias source now
loading vbp). With it the powerup bench shows no pulse at any corner and mem under 4 mV from
100 to 150 us (powerup bench at tt, ss, ff, ss_cold and ff_hot, schematic). The hold's release
still follows vbn rather than the pins' own state; a release tied to the input side's settling
is not built.
