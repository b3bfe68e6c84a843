# Delay: slow release of r and its crowbar current

## Failure
The first hold gate released r through a starved pull-up (2 nA from vbp) on the node
that also drove r's output inverter. After det2 fell, r stayed high for 1.7 us, and
for about 0.7 us of that the output inverter's input sat near its switching point and
drew up to 27 uA.

## Cause
The pull-up has to be starved so that r is released only when det2 sits well below the
latch's set point (det2 stalled just above that point must not fire again). A starved
node rises at nA into several fF, so it spends a long time near the threshold of any
plain gate that reads it.

## Fix
The det2 comparison moved to its own small node (sense). While r is high, sense charges
from 6 nA and det2 pulls it down through a 1.5 um device, so it is released at 40 % of
the set side's current density. Sense is read by a NAND with qb, and the NAND's output pulls sense to
vdd through a snap device once it starts to switch, so the crowbar lasts only a few ns.
q resets sense during the pulse. The hold gate itself is now a full-strength static
gate. Release after det2 falls is now 330-380 ns over the five corners.
