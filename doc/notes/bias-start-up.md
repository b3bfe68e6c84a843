# Bias start-up: some 55 us after the supply ramp

## Failure
The power-on hold let go 55.7 us after the end of the 10 us supply ramp at ss_cold (43-44 us at
tt and ss, 38 us at ff, 14 us at ff_hot; powerup bench, schematic), because the bias lines came
up late: vbp reached its settled value some 50 us after the ramp, vbn only began to rise once
vbp had come down, and vbs was still 5 % low 90 us after the ramp. Every transient run paid that
time, and the trim search waited 100 clocks for it.

## Cause
Every line charges its gates from its own few nA, and each started on the slow side.

- vbp follows vdd during the ramp through its gates and its 6u x 6u MIM to vdd, then falls at
  10 nA. The standing line's 4u x 50u source put 200 um2 of gate on vbp, more than half its load
  (about 1.2 pF).
- vbn and vbs charge from 0 at 10 nA and 4 nA into about 1 pF and 2 pF of 30 um gates, and only
  once vbp has arrived.
- The powerup bench's own reference sink, whose diodes carried 200 fF each and charged from the
  ramping 10 nA, did not draw its full current until some 10 us after the ramp.

## Fix
- The standing line's source is 1.2u x 16u (19 um2). Its width is the one that keeps vbs within
  2.6 mV of vbn at tt, ss, ff and ss_cold; narrower sources drift by up to 5 mV over the corners.
- vbp has no MIM.
- A start-up boost in the bias cell feeds vbn and vbs from a short copy of vbp (about 0.1 uA)
  while its node go is high. go starts high through a MIM, is held there by a 2 nA copy of vbp,
  and falls once five fingers on vbn draw more than that; the latch then cuts the boost and its
  own pull-up, so it draws nothing once settled. Its current is a copy of vbp, so it does
  nothing while iref is absent. At ff_hot the fingers' leakage keeps go low from the start and
  the lines come up without it, fastest of all corners.
- The powerup deck's reference carries 20 fF of decoupling, so that it follows the supply.
- The hold's MIM is 3.8u square (see the hold's release note).

## Result
Powerup bench, schematic, five corners. The hold's release is the bench's `hold_release_us`; the
settling times come from a copy of the deck run to 100 us with small probe copies of each line
(not part of the bench), in which the hold let go within 0.3 us of the bench's figure. Times are
in us after the end of the ramp.

| corner | hold lets go | vbp within 2 % | vbn within 2 % | vbn error at release | vbs error at release | vbpc within 5 mV |
|---|---|---|---|---|---|---|
| tt | 17.4 | 10.9 | 14.3 | 0.3 % | 0.7 % | 13.8 |
| ss | 19.3 | 13.4 | 19.4 | 3.4 % | 5.3 % | 16.3 |
| ff | 13.7 | 7.5 | 13.9 | 4.7 % | 6.6 % | 14.7 |
| ss_cold | 19.8 | 14.7 | 25.8 | 1.6 % | 5.5 % | 18.2 |
| ff_hot | 14.5 | 2.6 | 14.6 | 3.0 % | 24 % | 12.4 |

No output pulse (out_peak_v 16-24 mV), the membrane under 22 uV 5 us after the ramp and under
21 mV from 35 to 60 us. Each powerup run takes about 13 s, against 24 s before.
The release of the hold kicks vbp by about 2 % for 1-2 us (the detector, latch and delay waking).

## Still open
- The aim of 10 us after the ramp is met for vbp at ff and ff_hot only. The floor is the line's
  own time constant, C·nUT over its current: 2.4 us for vbp (0.86 pF at 10 nA, injection at 150
  us, ss_cold), 3-3.6 us for vbn (about 1.1 pF at 10 nA), so the last factor of 50 costs some
  3.5 time constants wherever a line lands. A faster line needs less gate or more current.
- vbs settles in 20-47 us. Its load is the summing mirror's ten-deep standing stacks and cancel
  stack (540 um2 of 30 um gate), whose inner nodes charge from 0.1 nA each; the line drags vbn
  through the stacks' top devices. Only the mirror can shorten it (fewer or narrower fingers).
- vbs sits 7 mV above vbn at ff_hot, where only vbn has the split diode (see the leak note).

## Stability
The split vbn diode is a two-node loop (vbnx, about 15 fF, and vbn, about 1 pF). A 0.5 nA, 1 us
pulse into vbn after settling decays without ringing at tt, ss_cold and ff_hot, with a time
constant of 3-4 us and an undershoot under 2 % of the step (same deck, final schematic). The
powerup bench is its start-up row: with iref present the loop has one state, since vbnx charges
from the copy whenever vbn is low.
