# Power-on hold: release after the faster bias start-up

## Failure
With the start-up boost in the bias cell (see the bias start-up note), vbn comes up within a
few us of the ramp, and the hold's 3u MIM let go 8.4 us after the ramp at tt and 13.9 us at
ss_cold, before the bias lines had settled (powerup deck, schematic, during the design).

## Cause
The timer starts once vbn rises, so it had been sized for a slow vbn: most of the old
20-56 us came from vbn's own charging, not from the timer.

## Fix
The timer MIM is 3.8u square. Its charge, about 20 fC through one vbn finger, puts the release
14-20 us after the ramp, after vbp has settled at every corner and with vbn within 5 %. The
trim search's wait (WAIT_CYCLES in the search's RTL) is 40 clocks from its reset. The slowest
release is 29.8 us from the start of the ramp in the powerup bench (ss_cold), and 34.8 us in the
trim bench's search at ss (27 C, 1.2 V), whose reference sink first charges its own 400 fF of
decoupling from 10 nA.

## Result
Powerup bench, schematic:

| corner | release (us after the ramp) |
|---|---|
| tt | 17.4 |
| ss | 19.3 |
| ff | 13.7 |
| ss_cold | 19.8 |
| ff_hot | 14.5 |

Trim bench with a 36-clock wait: at tt (27 C, 1.2 V) the search's first trial came 6.0 us
after the release (search_after_hold) and the code found (1100) gave 98.5 fC; at ss_cold the
search (27 C, 1.2 V) left only 2.7 us, which is why the wait is now 40 clocks. The last two
searches of that ss_cold run (the 70 C, 1.32 V point and the corner's own point) were made
after the change and gave 6.7 us. With 40 clocks the trim bench at tt gives 10.0 us and the same
code and charge.

## Reference brought late
`make powerup-late` runs `benches/powerup_late.sp` at the five corners: the supply ramps over
10 us and the reference sink is started at 50 us (on by 51 us). It is outside CI. Figures
(schematic, release counted from 51 us):

| corner | hold while iref absent (least, V) | release after iref (us) | output peak (mV) | membrane while absent (uV) | membrane 85-110 us (mV) |
|---|---|---|---|---|---|
| tt | 1.198 | 30.0 | 18.9 | 10.5 | 2.0 |
| ss | 1.08 | 30.7 | 22.3 | 16.3 | 3.0 |
| ff | 1.318 | 23.4 | 15.8 | 6.5 | 2.0 |
| ss_cold | 1.08 | 24.4 | 24.5 | 2.4 | 0.5 |
| ff_hot | 0.453 | -1.6 | 20.7 | 4.8 | 19.8 |

At tt, ss, ff and ss_cold the hold stays asserted until the reference arrives and lets go
23-31 us later: the boost has disarmed itself in the 40 us without iref, so vbn charges at
10 nA. No corner gives an output pulse, and the membrane stays cleared.

At ff_hot the hold let go 1.6 us before the reference arrived. The bench's reference sink,
a 1u x 1u cascode over a 1u x 4u device with its gates at 0 V, still leaks some 3.5 nA out of
the pin at ff_hot, so the neuron runs at about a third of its bias and the timer completes on
that. The neuron cannot tell such a leak from a weak reference. Before the start-up changes
the same deck held at ff_hot until 2.7 us after the reference arrived, because the timer then
waited for a slow vbn; with a longer absence it would have let go as well. A system reference
that leaks less when off (a longer device) keeps the hold asserted; a hold that compared the
reference against an absolute level is not built.

With a 20 ns maximum step the late deck stopped on 'timestep too small' at ss, at 54.4 us,
while the bias came up; the deck uses 10 ns. The earlier stops of this kind, in the power-up
deck while the design was being changed, lay on the delay's sense and release snap as vbp
arrived.
