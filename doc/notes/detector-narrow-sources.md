# Detector: PMOS sources of minimum width

Stage sources of 0.15u/1.5u and 0.15u/3u, mirrored from a 1u/10u diode at 10 nA, gave
4.4 nA and 7.8 nA at tt, but 2.6-9.8 nA and 4.5-17 nA over the five corners. Narrow-width
and short-channel effects on the threshold voltage do not track the master.

Fix: both sources are 10 um long, like the bias master (2u/10u at 10 nA), and are set by width
alone (2.8u for 14 nA, 1.6u for 8 nA). Their drain capacitance no longer matters because det1
stays clamped, and the PMOS source of stage 1 never enters triode.
