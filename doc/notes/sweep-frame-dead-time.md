# Sweep bench: the dead time after a late spike ran into the next frame

## Failure

At ff the sweep bench's trim law was not monotonic above code 9. In a run at ff, 27 C, 1.2 V
(schematic, the neuron of commit f12eaed, frames of 4.5 us with a 0.5 us reset) the law read, codes 0
to 15:

102.8 100.6 98.8 96.5 93.6 90.5 87.5 83.5 79.5 77.5 **98.0** 74.4 **96.6** 68.4 74.8 69.3 fC

The sign-off run at ff (0 C, 1.32 V) had shown the same at codes 12 to 15 (pending row
sweep-ff-law).

## Cause

A code under some 80 fC fires twice in the 4 us of firing: the first spike near 1.5 us, the second
near 3.5-4.0 us. After a spike, r holds the membrane in reset until det2 has fallen, that is until
det1 has recovered through stage 1's source, and at ff that took 0.93-0.97 us. After a second spike
late in the frame, that hold outlasted the 0.5 us frame reset: in the run above r was still high
0.41 us (code 10), 0.48 us (code 12), 0.20 us (code 14) and 0.18 us (code 15) after the next
release. The membrane was then held while the bench counted charge from the release, so those
codes read up to 20 fC high. Which codes are hit depends on where the second spike falls, hence the
zig-zag. The bench read the time wrong; the circuit did what it does after every spike.

## Fix

The frame reset is now 2 us and the frame 6 us, so the firing window stays 4 us (benches/sweep.sp).
The same run with that frame gave, at ff, 27 C, 1.2 V:

102.8 101.0 98.5 96.8 92.7 90.7 86.7 83.7 80.8 78.6 75.6 74.7 72.3 69.3 65.6 60.6 fC

monotonic, with steps of 1.0 to 4.1 fC. The sweep runs some 20 % longer.

## What stays open

The hold after a spike is the circuit's own dead time: input charge that arrives while r is high
is lost, about 50 fC at 50 nA at ff. The trim search's frames are not affected at the codes it
lands on (a spike near 2 us cannot fire twice in a frame), but the firing rate of the neuron under a
constant input carries the dead time, and the model has to include it (pending: model).
