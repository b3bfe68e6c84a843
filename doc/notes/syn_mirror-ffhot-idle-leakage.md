# Idle error at ff_hot

At ff_hot the mirror added 0.09 nA to mem while idle, worst at mem = 0.1 V, against
0.02-0.04 nA at the other corners (schematic). The standing and cancel sinks matched
within a few pA. The rest was leakage: the drain junction of the 8u x 2u output cascode
put some 20 pA into mem, the wide top devices of the sinks a little more, and the pin
nodes' junctions add about 5 pA per pin, which the mirror copies.

Fix: a 2u x 0.5u cascode and 0.5u wide top devices on the sinks. The idle error at
ff_hot is now 0.061 nA for mem 0.1-0.5 V (benches/mirror.sp, schematic), 0.036 nA at
0.3 V. About 0.01 nA of it is the output's higher drain voltage against the diode's.

The idle synapses themselves leak some 70 pA each at ff_hot, which the mirror copies as
an input. The bench subtracts that leakage, measured at the pins, from the idle error.
