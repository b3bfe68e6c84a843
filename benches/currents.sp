Rouvel static current of each block: the neuron idle after power-up, each block on its own ammeter

* The blocks are wired as in cells/neuron.spice, with a 0 V source between the supply and each
* block's supply pin, so that the current of each block is read from its own source. The core's
* detector and latch set side are on vdd_det, the rest of the core on vdd.

.include ../cells/core.spice
.include lib/synapse.sp

* SUPPLY AND REFERENCE
vsupply vdd 0 pwl(0 0 10u {vdd})
vbench vbench 0 1.5
xiref iref vbench 0 refsink iset=10n

* AMMETERS, one a block
vam_bias vdd vdd_bias 0
vam_mirror vdd vdd_mirror 0
vam_core vdd vdd_core 0
vam_det vdd vdd_det 0

* BLOCKS, as in cells/neuron.spice
xbias vdd_bias 0 iref vbpc vbn vbs bias
xmirror vdd_mirror 0 in1 in2 in3 in4 vbpc vbn vbs mem syn_mirror
xleak 0 mem vbn leak
xcore vdd_core vdd_det 0 mem iref vbn trim3 trim2 trim1 trim0 rst spike core
xwire_mem mem 0 cparasitic c=4f
cspike spike 0 100f

* IDLE INPUTS: the four synapse sinks off
xsyn1 in1 gate0 vbench 0 synapse iset=50n
xsyn2 in2 gate0 vbench 0 synapse iset=50n
xsyn3 in3 gate0 vbench 0 synapse iset=50n
xsyn4 in4 gate0 vbench 0 synapse iset=50n
rgate0 gate0 0 1k

* CODE 1000, reset released at 40 us, past the power-on hold
rtrim3 trim3 vdd 1k
rtrim2 trim2 0 1k
rtrim1 trim1 0 1k
rtrim0 trim0 0 1k
vrst rst_src 0 pwl(0 0 10u {vdd} 40u {vdd} 40.002u 0)
rrst rst_src rst 1k

* The currents are averaged from 80 to 100 us, 40 us after the release: the idle membrane
* rests at the leak's level and every bias node has settled (powerup bench).
.tran 10n 100u 0 100n uic

.control
run
meas tran i_bias_a avg i(vam_bias) from=80u to=100u
meas tran i_mirror_a avg i(vam_mirror) from=80u to=100u
meas tran i_core_a avg i(vam_core) from=80u to=100u
meas tran i_det_a avg i(vam_det) from=80u to=100u
meas tran i_total_a avg i(vsupply) from=80u to=100u
let i_bias_na = i_bias_a * 1e9
let i_mirror_na = i_mirror_a * 1e9
let i_core_na = i_core_a * 1e9
let i_det_na = i_det_a * 1e9
let i_total_na = -i_total_a * 1e9
print i_bias_na i_mirror_na i_core_na i_det_na i_total_na
.endc
.end
