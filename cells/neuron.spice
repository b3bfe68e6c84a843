.subckt neuron vdd vss iref in1 in2 in3 in4 trim3 trim2 trim1 trim0 rst spike

* BLOCKS
* the reference pin is the vbp line
xbias vdd vss iref vbpc vbn vbs bias
xmirror vdd vss in1 in2 in3 in4 vbpc vbn vbs mem syn_mirror
xleak vss mem vbn leak
* vdd_det is tied to vdd here; the core brings it out so that the crowbar can be measured
xcore vdd vdd vss mem iref vbn trim3 trim2 trim1 trim0 rst spike core

* WIRE LOADS
* mem runs about 40 um from the mirror and the leak to the core on Metal2
xwire_mem mem vss cparasitic c=4f
.ends neuron
