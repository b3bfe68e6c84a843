# Trim bench: the calibration source carried the bench's own mismatch

## Failure
In the trim bench's mismatch run at tt the search landed from 83 to 122 fC (first 16 samples,
schematic), far outside the window (Q_cal, Q_cal + step] that it lands in at the corners. In
sample 2 the search's frames and the measurement on the code found behaved alike (the spike came
2.0 us after the release in both), yet the measured charge was 83 fC.

## Cause
The calibration current came through the same bench sink as a synapse, a kit NMOS cascode mirror
with a 1u x 4u pair. Its mismatch is part of the sample: in sample 2 it drew 41.3 nA where the
search assumes 48.75 nA, so the search calibrated to 41.3 nA x 2 us = 83 fC. The measurement
integrates the measured pin current and was right; the calibration was not a known charge.

## Fix
in1 in the trim and main benches is driven by `calsink`: the same switch stack and cascode as a
synapse, with an exact current below the cascode, as a tester's calibration source would be. A
first try with a 40u x 40u kit pair removed the spread (landings 100.6 to 104.7 fC in the first
samples) but ran 5 % high at every sample (52.5 nA for 50 nA at tt), which moved every landing
up by the same amount. The other inputs stay synapses as in use.
