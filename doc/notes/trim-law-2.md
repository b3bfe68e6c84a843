# Detector trim law, second attempt

This is the second recorded attempt at the trim law. It did not land: the detector keeps the
first cut's circuit (length-trimmed input stack, see the trim law note), and this note records
the law of that circuit in the whole neuron, the ratio that the span needs, and the side-leg
law that was tried and dropped. All figures are from the schematic.

## Law of the first cut in the whole neuron

We ran a copy of the sweep bench (whole neuron, 50 nA on in1, 16 codes) whose only change is
the release of reset at 60 us instead of 40 us. The sweep bench of that time released at 40 us,
while the power-on hold was still asserted at tt and at ss, so no code fired and the post stopped
(the benches now release at 80 us). At tt, 27 C, vbn
takes some 30 us after the supply ramp to reach its level, and the 1 nA timer sink of the hold
only starts then. The hold falls near 46 us.

| code | tt (27 C, 1.2 V) | ss (70 C, 1.08 V) | ff (0 C, 1.32 V) |
|---|---|---|---|
| 0000 | 127.2 | 153.9 | 103.6 |
| 0001 | 125.5 | 151.8 | 102.1 |
| 0010 | 123.8 | 149.7 | 100.5 |
| 0011 | 121.7 | 147.4 | 99.0 |
| 0100 | 120.1 | 145.3 | 97.0 |
| 0101 | 118.4 | 143.4 | 95.2 |
| 0110 | 116.3 | 140.8 | 93.1 |
| 0111 | 114.0 | 138.1 | 91.2 |
| 1000 | 110.4 | 134.5 | 86.8 |
| 1001 | 108.1 | 131.7 | 84.6 |
| 1010 | 105.6 | 128.5 | 82.6 |
| 1011 | 102.6 | 125.5 | 80.5 |
| 1100 | 98.8 | 121.1 | 76.6 |
| 1101 | 95.6 | 117.0 | 73.7 |
| 1110 | 91.0 | 111.1 | 69.8 |
| 1111 | 85.8 | 105.5 | 64.9 |
| largest step (fC) | 5.1 | 5.8 | 4.9 |

Charge in fC. The law is monotonic at all three corners. At tt it spans -22 % to +15 % around
code 1000, against the +-35 % that the plan asks for. The membrane is larger than in the
detector's own bench (the first cut's table, 119.7 to 74.7 fC at tt), so the whole law sits
some 10 fC higher. At ss the lowest charge is 105.5 fC, so the search cannot reach 97 fC.

At the search's own conditions (27 C, 1.2 V) the same deck gave 104.2, 102.3 and 100.2 fC for
codes 0000 to 0010 at ff, so ff can still land near 0011 within 5 %. At ss, 27 C the run did
not finish (see below), and from the 70 C law and the DC shift with temperature we expect code
1111 near 113 fC, which the search cannot bring within 5 %.

In the same deck the bench reference (refsink) stopped with a time step too small on its
diode node at tt code 1111 (near 45.9 us) and at ss, 27 C, 1.2 V on codes 1101 to 1111.

## Ratio the span needs

A stack of 0.15u/1u units with a common gate behaves as one device of N squares, so its
switching voltage depends on N times the current alone (DC runs of stacks of 4 to 100 units
at 4 to 20 nA agree within 1 mV). At tt, 27 C:

| N x I (nA) | 56 | 392 | 1400 |
|---|---|---|---|
| V_sw (V) | 0.239 | 0.350 | 0.473 |
| slope (mV per factor e) | 46 | 68 | 109 |
| drift 0 to 70 C (mV) | -57 | -37 | -15 |

Deep weak inversion would give n U_T, about 35 mV per factor e. The switching point sits in
moderate inversion, and the slope more than doubles over the range of codes.

Over the 16 codes at tt the neuron's charge fits Q = 4.4 fC + 308 fF x V_sw(N x 14 nA) within
0.7 fC (318 fF at ss). The 308 fF is more than the 220 fF on mem, because the detector's
delay and the gate charge of the stack both grow with V_sw. From the DC curves, ss at 27 C
sits about 86 mV above tt at the same code and ff about 84 mV below.
With the MIM at +-10 %, the search lands at ss and ff only if the tt law runs from about 64 fC
to about 139 fC. That is V_sw from 0.19 V to 0.44 V, a ratio of about 68 in N x I. The first
cut has 7.4. In pure weak inversion the same span would need a ratio near 1000. For steps of
equal charge the ratio per code must grow from 1.17 at code 0 to 1.60 at code 15.

## Side-leg law (tried, dropped)

The search for a network was made on the fitted model. Additive segments on one stack give a
length that is linear in the code, and their steps in ratio grow far faster than 1.17 to 1.60.
The tried law had an 81-unit main stack with segments of 8, 17, 38 and 6 units, and a side
leg of 14.25 units joined to det1 by trim3, with its own segments of 1.25, 3.25 and 8.5 units
on bits 0 to 2 (quarter units as four 0.15u/1u fingers). The model gave 137 to 58 fC with
steps up to 7.8 fC.

| code | 0000 | 0011 | 0111 | 1000 | 1011 | 1100 | 1111 |
|---|---|---|---|---|---|---|---|
| tt (27 C, 1.2 V) | 175.2 | 156.9 | 119.7 | 104.1 | 96.7 | 91.8 | 72.0 |
| ss (27 C, 1.2 V) | 205.7 | 188.5 | 150.8 | 134.5 | 126.2 | 121.1 | 99.5 |

The largest step was 15.6 fC at tt and 16.3 fC at ss, both at the 0111 to 1000 carry. At ss
the lowest charge was 99.5 fC, still above 97 fC. Code 1010 at tt did not fire within 6 us.

The causes:
- Gate area on mem. The main stack and the leg hold 16 um^2 of gate against 7.8 um^2 in the
  first cut. At 12-19 squares the charge came out 10-17 fC above the first cut's codes of the
  same length, about the charge of the added gate. The model took its capacitance from the
  first cut.
- Transit. At 52-56 squares the excess grew to 30 fC, because the 81-unit stack adds delay on
  the long codes.
- The carry at bit 3 depends on the leg against the main stack, and both moved away from the
  model by different amounts.

## What the next attempt must hold to

- The gate area on mem must stay near the first cut's 8 um^2. A ratio of 68 cannot come from
  the stack length alone within that area, so the stage-1 current must take part. Stage 2 trips
  when the clamp carries under about 4 nA, so the input trips at about Ib1 - 4 nA, and a change
  of Ib1 moves the trip current by more than its own ratio. This has to be measured first
  (DC switching point against Ib1, detector with the bias block).
- The fine bits must act on a part of the stack whose share of the total grows towards code
  1111, so that their steps grow in ratio the way the V_sw curve needs.
- Temperature. At fixed N x I the switching point falls by 15 to 57 mV from 0 to 70 C over
  this range, and the zero-temperature point of the stack lies above 0.5 V. With about 220 fF
  on mem, a switching point of 0.2-0.3 V is forced, so the plan's V_sw drift of +-5 % cannot
  hold on the codes where ss lands. From the DC curves, a switching point of 0.28 V at ss moves
  by +9 % at 0 C and -14 % at 70 C. This is an estimate from DC runs and was not run in the neuron.
