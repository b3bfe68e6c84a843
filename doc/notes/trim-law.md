# Detector trim law, first cut

The trim acts on the length of the stage-1 input stack. The stack is 52 series units of
0.15u/1u with their gates on mem. From the top: 7 fixed units, then segments of 3, 6, 12 and 24
units, each shorted by an lv NMOS switch (0.3u/0.13u) whose gate is trim0 to trim3. Code up
removes length, so the switching point and the charge fall. The stack length is exactly
52 - 3c units, so the law is binary in effect. Because the charge goes roughly with the log of
the length, the steps grow towards code 1111. The membrane MIM is 150 um^2 (225 fF nominal).
The stack adds 8-12 fC at the switching point, about 36 fF in effect at code 1000.

## Law at 27 C and 1.2 V

Charge to fire from mem = 0 under a constant 50 nA (bench ideal source, 100 GOhm shunt), det2
through 0.35 V, the reference from the bias block on a bench 10 nA sink.

| code | tt | ss | ff |
|---|---|---|---|
| 0000 | 119.7 | 150.1 | 94.7 |
| 0001 | 117.6 | 148.4 | 92.3 |
| 0010 | 116.1 | 147.0 | 90.3 |
| 0011 | 113.8 | 145.1 | 87.7 |
| 0100 | 112.7 | 143.6 | 86.5 |
| 0101 | 110.3 | 142.0 | 83.9 |
| 0110 | 108.5 | 139.7 | 81.6 |
| 0111 | 106.0 | 137.6 | 78.6 |
| 1000 | 101.6 | 130.7 | 76.0 |
| 1001 | 99.0 | 128.1 | 73.3 |
| 1010 | 96.3 | 125.4 | 70.8 |
| 1011 | 93.2 | 122.2 | 67.7 |
| 1100 | 89.1 | 117.3 | 64.2 |
| 1101 | 85.2 | 113.4 | 60.6 |
| 1110 | 80.4 | 108.0 | 56.3 |
| 1111 | 74.7 | 101.9 | 51.1 |
| largest step (fC) | 5.7 | 6.9 | 5.2 |

Every law is monotonic. The span at tt is 74.7-119.7 fC, that is -25 % to +18 % around code
1000, against the plan's +-35 %. The untrimmed spread at code 1000 is 130.7 fC (ss) to 76.0 fC
(ff), or +29 % and -25 %.

## What is not met

- Coverage. At ss the lowest charge is 101.9 fC, so no code reaches the 97 fC calibration
  charge, and the search ends at 1111 with +1.9 %. At ff the highest charge is 94.7 fC, so the
  search ends at 0000 with -5.3 %, outside +-5 %. The span must grow by about 10 fC at each end.
- Steps. The largest step is 6.9 fC at ss (at the 0111 to 1000 carry), above 6 fC. At the
  corners' own supply and temperature it is 7.1 fC at ss_cold and 8.2 fC at ff_hot.
- Drift on the landing code (27 C to 0 and 70 C, 1.2 V; 1.08 and 1.32 V at 27 C): tt 1001
  +2.5 %/-4.2 %, ss 1111 +4.1 %/-7.0 %, ff 0000 -1.0 %/+18.8 %. Supply moves every code by less
  than 0.5 %. The ff figure comes from the transit time of the full stack (see the note on it).

## Why a longer stack is not the answer

A longer stack widens the span, but it adds gate charge on mem and makes the long codes slower
still. Length-only binary segments give a law with steps in the ratio of the longest to the
shortest stack (about 7:1 in length, 3:1 in charge here). Width legs at the foot of the stack
were tried in a sizing search on the measured Q(N) curve. Within about 75 units of gate area
they did not improve on 53 fC of span at 5 fC steps.
