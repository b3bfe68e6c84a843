# Detector trim law, third attempt

This is the third recorded attempt at the trim law, and it did not land either. The neuron keeps
the first cut's detector (cells/detector.spice). This note records the candidate that was built
and characterised (candidate A), what it did in its own deck and in the whole neuron, why it was
dropped, the first cut's law in the same deck and in the sweep bench, and what a fourth attempt
has to hold to. All figures are from the schematic.

## What the candidate changed

The first two attempts resized one length-trimmed stack: the law was the logarithm of the
stack's N·I, and N·I spanned a ratio of 7.4 where ss to ff needs some 68 (the second attempt's
note). Candidate A changed what the legs act on, on two counts:

- Gate charge on mem. A 64-unit stack of 0.15u/1u units: 16 base units always on mem, and
  segments of 3, 6, 12 and 27 units below them (bits 0 to 3), each on its own gate line. While a bit is low
  its segment's gates are on mem; while it is high the segment is shorted by its NMOS leg and its
  gates sit at vss. The active length then sets both the switching point and the gate charge that
  the input has to supply, and the charge to fire grows almost linearly with the active length.
- Stage-1 current. Four PMOS current fingers (0.5u wide, 27.7u to 109u long, about 0.3, 0.6, 1.1
  and 0.8 nA at tt) join stage 1 through a pass device while their bit is low, so a code that
  lengthens the stack also raises its current.

The membrane MIM went to 7.8u x 7.8u (about 92 fF), since the active units hold much of the charge.
Its netlist is kept as doc/notes/trim-law-3-detector.spice. The four legs stay binary-weighted
NMOS devices that short segments, but the fingers are not among the specification's
detector parts (design review, D10).

## Characterisation

`make detector-law DETECTOR=doc/notes/trim-law-3-detector.spice MIM_SIDE=7.8u LAW_DIR=build/law3`
runs the detector with the bias block, its input as a MIM membrane, det2 loaded by the latch, at
tt, ss and ff and 0, 27 and 70 C, 1.2 V, through `signoff sim` with the project's solver settings
(benches/detector_law.sp): a DC sweep of mem for the switching point, then a ramp of 50 nA from
mem at 0 V for the charge to fire of every code. The rows below are from the run on the date of
this note (one run a point, 2 to 4 min each on one core).

Switching point (mV, det2 at vdd/2):

| code | tt 0 C | tt 27 C | tt 70 C | ss 0 C | ss 27 C | ss 70 C | ff 0 C | ff 27 C | ff 70 C |
|---|---|---|---|---|---|---|---|---|---|
| 0000 | 402 | 388 | 362 | 486 | 474 | 453 | 318 | 300 | 274 |
| 0001 | 396 | 381 | 354 | 480 | 468 | 445 | 311 | 293 | 265 |
| 0010 | 389 | 373 | 345 | 473 | 460 | 437 | 304 | 284 | 254 |
| 0011 | 382 | 366 | 337 | 466 | 453 | 429 | 296 | 276 | 245 |
| 0100 | 376 | 360 | 330 | 461 | 447 | 422 | 290 | 270 | 237 |
| 0101 | 369 | 353 | 322 | 454 | 440 | 415 | 283 | 262 | 227 |
| 0110 | 362 | 345 | 313 | 447 | 432 | 406 | 275 | 253 | 216 |
| 0111 | 355 | 337 | 305 | 440 | 425 | 398 | 267 | 245 | 207 |
| 1000 | 354 | 337 | 306 | 439 | 424 | 397 | 270 | 249 | 214 |
| 1001 | 347 | 329 | 297 | 431 | 416 | 388 | 262 | 240 | 204 |
| 1010 | 338 | 320 | 287 | 423 | 407 | 378 | 253 | 230 | 193 |
| 1011 | 330 | 311 | 277 | 415 | 398 | 369 | 244 | 221 | 182 |
| 1100 | 322 | 303 | 268 | 407 | 390 | 359 | 236 | 213 | 173 |
| 1101 | 313 | 293 | 257 | 398 | 380 | 349 | 227 | 203 | 161 |
| 1110 | 303 | 282 | 245 | 388 | 369 | 337 | 216 | 191 | 148 |
| 1111 | 292 | 271 | 233 | 378 | 358 | 324 | 206 | 180 | 135 |

The switching point alone moves by only 117 mV over the codes at tt, 27 C (388 to 271 mV), and
the carry 0111 to 1000 does not move it at all: there the law rests on the gate charge. ss sits
86 mV above tt and ff 88 mV below, as in the first cut.

Charge to fire under 50 nA (fC), the law that the candidate predicts for the neuron:

| code | tt 0 C | tt 27 C | tt 70 C | ss 0 C | ss 27 C | ss 70 C | ff 0 C | ff 27 C | ff 70 C |
|---|---|---|---|---|---|---|---|---|---|
| 0000 | 129.2 | 128.4 | 130.9 | 153.5 | 151.3 | 148.9 | 112.5 | 116.9 | 132.2 |
| 0001 | 123.8 | 123.0 | 122.8 | 145.9 | 144.0 | 141.2 | 108.1 | 110.3 | 122.6 |
| 0010 | 120.8 | 119.6 | 118.1 | 143.0 | 140.9 | 137.7 | 104.3 | 105.2 | 114.8 |
| 0011 | 114.4 | 113.2 | 110.8 | 135.3 | 133.2 | 130.1 | 98.5 | 99.6 | 105.7 |
| 0100 | 115.1 | 113.2 | 110.1 | 137.3 | 135.0 | 131.2 | 97.0 | 96.3 | 102.1 |
| 0101 | 109.7 | 107.9 | 103.0 | 130.2 | 128.0 | 124.0 | 92.9 | 91.1 | 93.5 |
| 0110 | 106.0 | 104.1 | 99.0 | 127.1 | 124.6 | 120.5 | 88.6 | 86.5 | 87.0 |
| 0111 | 100.1 | 98.1 | 92.4 | 119.8 | 117.3 | 113.2 | 83.4 | 81.6 | 79.2 |
| 1000 | 101.8 | 99.3 | 95.5 | 124.4 | 121.7 | 117.4 | 82.0 | 80.6 | 81.4 |
| 1001 | 96.6 | 94.1 | 89.0 | 117.5 | 115.0 | 110.3 | 77.9 | 75.1 | 74.3 |
| 1010 | 93.6 | 90.7 | 85.5 | 114.5 | 111.8 | 106.9 | 74.3 | 71.5 | 69.6 |
| 1011 | 87.8 | 85.2 | 79.2 | 107.5 | 104.8 | 99.9 | 70.2 | 66.4 | 63.2 |
| 1100 | 87.2 | 84.2 | 79.0 | 108.3 | 105.3 | 100.3 | 67.9 | 65.2 | 61.8 |
| 1101 | 81.8 | 78.5 | 72.9 | 101.4 | 98.6 | 93.3 | 63.1 | 60.0 | 55.9 |
| 1110 | 78.2 | 75.1 | 69.5 | 98.1 | 95.0 | 89.7 | 59.9 | 56.8 | 52.1 |
| 1111 | 72.2 | 69.0 | 63.4 | 91.0 | 87.9 | 82.5 | 54.9 | 51.8 | 46.7 |
| largest step | 6.4 | 6.4 | 8.1 | 7.7 | 7.7 | 7.6 | 5.8 | 6.7 | 9.7 |
| monotonic | no | no | no | no | no | no | yes | yes | no |

In this deck the candidate reaches the span: at 27 C the ss law runs down to 87.9 fC and the ff
law up to 116.9 fC, so both could land on 100 fC, where the first cut's ss law stops at 111.8 fC
(below). It misses the other bars. It is not monotonic at seven of the nine points: codes 0011 to
0100 and 0111 to 1000 do not fall (113.2 and 113.2 fC, 98.1 and 99.3 fC at tt, 27 C; 117.3 and
121.7 fC at 0111 and 1000 at ss, 27 C), the same pattern as in the neuron below. At 27 C a step that touches 95-105 fC is up to 6.0 fC at
tt (0110 to 0111), 6.7 fC at ss (1100 to 1101) and 5.6 fC at ff (0010 to 0011), against 5 fC. At
ff, 70 C code 0000 needs 132.2 fC because its detection takes 1.5 us.

An earlier run of the same deck by plain ngspice, with gear of order 2 and no 1 fF on every node,
had read this law as monotonic at 27 C (121.3 to 64.8 fC at tt); the tables here are from the
project's own settings, under which the sign-off runs every bench.

Other lines of the same run:
- Detection delay under 50 nA, 0.53 to 1.54 us; under a constant 200 nA codes 0000, 1000 and 1111
  need 230, 174 and 130 fC at tt, 27 C (design review, D1).
- Crowbar, the largest over the codes of the DC sweep: 18.8 nA at tt, 27 C, 20.0 nA at ff, 27 C
  and 22.4 nA at ff, 70 C; within 22 nA at tt and 24 nA at ff.
- History: the charge to fire of a frame that starts 0.2 us after a self-reset (the detector's
  reset pair driven for 0.5 us from the first crossing). At tt, 27 C codes 0000, 1000 and 1111
  read 128.4, 99.3 and 69.0 fC from rest and 107.8, 87.8 and 66.0 fC after the reset: 20.6 and 11.5
  fC low on the long codes. At ff, 27 C (code 1000) and at ff, 70 C (all three codes) det2 did not
  fall again within the 12 us run (the lines print negative figures for that).

## In the neuron

We put the candidate into a copy of the neuron (a scratch branch, with the 7.8u MIM) and ran the
sweep bench at 27 C, 1.2 V. Charge to fire, codes 0000 to 1111 (fC):

| run | law |
|---|---|
| tt, 0.5 us reset | 123.3 101.1 106.9 96.1 102.9 91.9 94.2 85.9 94.8 87.9 86.3 79.8 81.8 76.1 72.8 68.3 |
| tt, 2 us reset, 6 us frame | 123.3 100.9 106.9 95.9 103.9 92.8 93.9 85.9 95.8 88.3 85.8 80.0 82.4 75.8 72.8 66.2 |
| tt, fingers steered to vss | 123.2 101.8 107.2 95.9 102.9 93.1 92.9 87.0 94.9 86.8 85.8 79.8 79.8 75.8 71.8 63.8 |
| ff, 0.5 us reset | 107.8 93.5 91.5 83.5 79.4 68.9 80.5 94.7 72.3 101.3 66.5 95.6 60.2 97.4 53.2 89.1 |
| ff, 2 us reset, 6 us frame | 107.8 94.8 92.7 83.7 81.6 73.6 68.8 63.2 75.1 64.5 62.5 57.2 60.5 54.5 53.4 49.3 |
| ff, fingers steered to vss | 107.8 94.4 90.5 83.5 118.6 72.3 103.7 68.4 95.7 69.3 106.5 61.5 98.2 56.3 99.2 48.4 |

The law zig-zags: at tt (0.5 us reset) codes 0001, 0011, 0101 and 0111 read 2.3 to 8.9 fC below
the next code up, and the first step is 22.2 fC. At ss both runs stopped on ngspice (timestep too small at the bench's reference sink, at 43 us
and 60.5 us) before the law was complete.

What was ruled out and what was found:
- Frame overlap. With the 2 us reset and 6 us frame (the sweep frame note) the tt law did not
  change; at ff it removed the late-frame zig-zag above code 1000, which was the frame overlap of
  that note, but code 1000 still read 11.9 fC above 0111.
- The fingers' kick on vbp. With each finger steered to vss through its own device instead of
  being cut off (so vbp sees the same load at every code) the law did not change; vbp held
  0.882-0.884 V over four frames of code changes.
- Floating inner nodes. A probe of the stack's inner nodes over the first four frames at tt: they
  start at 0 V after the power-up, but at each later release they sit 40 to 90 mV below vss, and at
  the self-reset (mem from 0.59 V to 0 V in a few ns) one of them jumped from +0.12 V to -0.07 V.
  The fall of mem couples through the long stack's gates onto inner nodes that have no path to
  vss while the stack is off. A node below vss makes the units above it conduct early, so the
  next frame trip early. We read the zig-zag as this: the amount depends on which segments were
  active and shorted in the frame before, so the law follows the history as well as the code. The detector's own deck
  shows the same in its history lines (11.5 fC at code 0000 at tt).

The dead time after a spike is also longer: r holds mem until det1 has recovered through stage 1's
source, some 1.15 us at tt with 6.6 nA, which loses about 57 fC of a 50 nA input.

## Verdict

Candidate A was dropped. It spans the range in its own deck, but its law is not monotonic there at
seven of nine points nor in the neuron at tt or ff, it misses the 5 fC step bar at every corner at
27 C, a reset shifts its next charge by 20.6 fC at tt, 27 C and up to 34.5 fC (tt, 70 C), and its ss run in the neuron did not finish.
The neuron keeps the first cut. This is the third recorded attempt; the rows that rest on the law's
span (q_fire_trimmed, q_fire_pvt, four_inputs, four_inputs_after_idle) stay pending with their
best figures.

## The first cut in the same deck and in the sweep bench

`make detector-law` runs the neuron's own detector (9.7u MIM) in the same deck and settings. Its
switching point spans 397 to 262 mV at tt, 27 C (487 to 349 mV at ss, 304 to 174 mV at ff), and its
charge to fire under 50 nA (fC), from the run on the date of this note:

| code | tt 0 C | tt 27 C | tt 70 C | ss 0 C | ss 27 C | ss 70 C | ff 0 C | ff 27 C | ff 70 C |
|---|---|---|---|---|---|---|---|---|---|
| 0000 | 130.3 | 128.8 | 129.5 | 159.1 | 156.9 | 153.9 | 106.9 | 109.3 | 119.6 |
| 0001 | 128.7 | 127.0 | 127.0 | 157.1 | 154.8 | 151.5 | 105.6 | 107.3 | 117.2 |
| 0010 | 127.3 | 125.3 | 124.2 | 155.3 | 153.0 | 149.3 | 103.9 | 104.8 | 113.9 |
| 0011 | 125.3 | 123.3 | 121.5 | 153.0 | 150.5 | 146.6 | 102.4 | 102.8 | 111.4 |
| 0100 | 124.4 | 121.9 | 119.2 | 152.2 | 149.7 | 145.5 | 100.1 | 99.6 | 105.7 |
| 0101 | 122.6 | 120.0 | 116.3 | 149.9 | 147.3 | 142.8 | 98.9 | 97.4 | 102.8 |
| 0110 | 120.4 | 117.8 | 113.3 | 147.6 | 144.9 | 140.1 | 96.9 | 94.6 | 99.0 |
| 0111 | 118.0 | 115.4 | 110.0 | 144.7 | 141.8 | 136.8 | 95.0 | 92.3 | 95.8 |
| 1000 | 114.5 | 111.3 | 106.3 | 142.7 | 139.5 | 134.0 | 89.0 | 86.6 | 85.5 |
| 1001 | 112.5 | 108.9 | 103.4 | 140.2 | 136.8 | 131.0 | 87.0 | 84.1 | 82.2 |
| 1010 | 110.1 | 106.3 | 100.4 | 137.5 | 134.1 | 128.0 | 84.7 | 81.4 | 78.5 |
| 1011 | 107.6 | 103.7 | 97.0 | 134.5 | 130.9 | 124.5 | 82.6 | 78.6 | 74.8 |
| 1100 | 103.3 | 99.4 | 92.7 | 130.6 | 126.8 | 120.1 | 78.3 | 74.5 | 69.3 |
| 1101 | 100.0 | 95.8 | 88.7 | 126.9 | 122.8 | 115.8 | 75.1 | 71.1 | 65.1 |
| 1110 | 95.5 | 91.1 | 83.7 | 122.0 | 117.8 | 110.4 | 71.1 | 66.7 | 59.9 |
| 1111 | 90.2 | 85.7 | 77.8 | 116.3 | 111.8 | 104.0 | 66.3 | 61.8 | 54.2 |
| largest step | 5.2 | 5.5 | 5.9 | 5.8 | 6.0 | 6.5 | 5.9 | 5.8 | 10.3 |
| monotonic | yes | yes | yes | yes | yes | yes | yes | yes | yes |

It is monotonic at all nine points. Its crowbar is at most 22.2 nA at tt, 27 C and 23.8 nA at
ff, 70 C; its history lines move the charge by at most 3.6 fC (tt, 27 C, code 0000); under 200 nA
codes 0000, 1000 and 1111 need 219, 183 and 147 fC at tt, 27 C. At ff, 70 C code 0000 needs
119.6 fC (detection 1.17 us) and the carry 0111 to 1000 is a 10.3 fC step. At ss, 27 C its lowest
charge is 111.8 fC, so the search cannot bring ss to 100 fC. The deck reads 128.8, 111.3 and 85.7
fC at codes 0000, 1000 and 1111 at tt, 27 C, against 124.4, 109.2 and 84.9 fC in the sweep bench of
the sign-off run that the README names.

The sweep bench in the neuron at 27 C, 1.2 V (`signoff sim signoff/neuron.toml sweep --corner
tt,ss,ff --samples 0 --at vdd=1.2 --at temp=27`, 6 us frames, schematic, with the latch's
starve still at 3 nA; the crowbar note's 1.5 nA moved the tt law by about 1 fC):

| corner | law, codes 0000 to 1111 (fC) |
|---|---|
| tt | 124.3 121.0 119.9 116.9 116.0 113.8 111.0 108.0 108.0 106.0 104.0 100.9 97.9 95.0 89.9 85.7 |
| ff | 102.8 101.0 98.5 96.8 92.7 90.7 86.7 83.7 80.8 78.6 75.6 74.7 72.3 69.3 65.6 60.6 |
| ss | stopped on ngspice at 108.6 us (timestep too small at the bench's reference sink, xiref.refc) |

Against the bars for the law (sweep bench, 27 C, 1.2 V): at tt the lowest code is 85.7 fC (at most
92: met) and the highest 124.3 fC (at least 108: met), codes 0111 and 1000 both read 108.0 fC (not
strictly monotonic), the step from 95.0 to 89.9 fC touches 95 fC and is 5.1 fC (at most 5:
missed), and no step is above 8 fC. At ff the law is monotonic with steps of at most 5.1 fC (4.1 fC where it touches 95-105 fC), but
its highest code is 102.8 fC (at least 108: missed). At ss the run did not finish; the detector's
deck puts its lowest code at 111.8 fC (at most 92: missed). The first cut keeps its 5 fC steps and
monotonic law but misses the span, candidate A reached the span and lost the steps and the
monotonic law.

## What bars the law, and what a fourth attempt must hold to

The three attempts and the runs above give the following, as measured rather than proven:

- The corner shift is additive in the switching point: ss some 86 mV above tt and ff some 86 mV
  below, at every code and both detectors. With a switching point of 0.2 to 0.45 V that is 20 to
  40 % of it, and the charge follows. A law that covers ss and ff at 100 fC must span about 64 to
  133 fC at tt.
- Length and current of one stack give a logarithmic law, with a ratio of N·I of some 68 needed
  and 7.4 reached by the first two attempts. The crowbar budget (22 nA at tt) leaves the current
  little room: with candidate A's fingers stage 1 ran from 10.4 nA (code 0000) to 7.6 nA (code
  1111) at tt, 27 C, and the switching point still moved by only 117 mV.
- Gate charge gives a linear law and the span (candidate A), but a long stack of gates on mem
  brings transit delay (the detection delay grows with the active length and with it the charge
  at high input current), inner nodes that float and keep the last reset's kick, and a slower
  recovery of stage 1 after a spike.

A fourth attempt must therefore: keep the stack's inner nodes tied while it is off (or keep it
short), keep the gate area on mem near the first cut's 8 um^2, and find the missing ratio in a
quantity that shifts with the corner as the switching point does, so that the trim tracks the
corner rather than having to span it. Two routes that the runs above point to are a reference for
the switching point taken from a replica of the input device (the corner shift then cancels to
first order and the legs only trim mismatch and the MIM), and a membrane capacitance trimmed in
binary MIM steps (the reviewer's suggestion, design review, D1), which departs from the
specification's detector, whose legs trim the switching point. Neither was built or run here.
