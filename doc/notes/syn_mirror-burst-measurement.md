# Measuring the charge of a burst

Three things made early burst figures wrong by several percent.

- An ammeter between the block's mem pin and the membrane MIM misses the charge that
  goes onto the block's own capacitance on mem (some 13 fF with the first 8u x 2u cascode), about 8 fC over a burst at ss_cold.
  The bench now takes the output cascode's drain current, so that capacitance counts as
  membrane.
- At mem near 0 V the cancel sink carries nothing, and the idle output read before the
  burst is then not the one during it. The bench subtracts the cascode's own idle
  current, which does not depend on mem, and the pins' idle current, which is the idle
  synapses' leakage.
- Each synapse sink charges its internal nodes from the line when it turns on, so it
  draws 14-15 fC per 200 ns pulse from the pin instead of 10 fC. The sent charge is the
  integral of the pin current less the charge left on the 50 fF lines.

The burst figures also depend on the step limit: 5 ns and 2 ns agree within 0.1 %, 20 ns
reads about 0.7 % high (tt, schematic).
