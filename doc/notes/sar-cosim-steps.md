# Trim search: d_cosim lost and gained clock edges

## Failure
The trim search first ran in the transistor benches through ngspice's d_cosim with Icarus
Verilog, with bridges at the supply. After some 30 us of the search the logic saw clock edges
that the bench had not given, or missed one, and the search ended on codes that the flag did not
support. With the clock generated inside Icarus instead, ngspice stopped with "timestep too
small".

## Cause
d_cosim hands each accepted time point to the co-simulator and cannot take back a step that
ngspice later rejects; the neuron's firing makes ngspice reject steps often. The co-simulator's
state then ran ahead of the circuit's.

## Fix
The RTL is synthesised by Yosys (read_slang, synth, abc to AND, OR and XOR gates) into XSPICE
digital gates and flip-flops (rouvel/gates.py), which back up with the analog solver. The
netlist is made from rtl/trim_sar.sv at each run, so the benches act with the RTL as written.
The trim search's own self-checking bench around the model and its Icarus reset test are not
written yet (pending).
