# Membrane capacitance larger than the detector's own bench

## Failure
In the whole neuron at tt the charge to fire came out at 142 fC at code 1000 and 110 fC at code
1111 (trim bench at tt, 27 C, 1.2 V, schematic), against 101.6 fC and 74.7 fC in the detector's
own bench with an ideal current into mem. The search ended at 1111 with the charge 10 % high.

## Cause
The mirror's gain was 1.003 at mem 0-0.6 V (a DC run of the mirror alone at tt), so the charge
went into capacitance. The slope of mem under 50 nA gave about 300 fF in the neuron: the 225 fF
MIM, the detector's gates, and about 60 fF more from the devices on mem that the detector's bench
did not have, the mirror's output cascode and cancel drain, the leak and the reset pair, and
the wire.

## Fix
The MIM went from 12.25 um to 9.7 um square, so that code 1000 sits near 103 fC at tt. The centre
lies a little above 100 fC on purpose: the trim law's span is short at both ends (see the trim
law note), and a centre near 103 fC leaves ss landing at code 1111 and ff landing at code 0000
both within the 5 % window.
