Rouvel output pulse: width at half supply into 100 fF, and spikes per crossing

.include ../cells/core.spice
.include ../cells/neuron.spice
.include lib/synapse.sp

* SUPPLY AND REFERENCE
* The supply ramps over 10 us from an uncharged circuit (uic): the nA bias has no reliable DC
* operating point in ngspice, and reset is released 30 us after the ramp, past the slowest release
* of the power-on hold (about 20 us after the ramp at ss_cold; powerup bench).
.param release=40u
.csparam release_c={release}
vsupply vdd 0 pwl(0 0 10u {vdd})
vbench vbench 0 1.5
xiref iref vbench 0 refsink iset=10n

* NEURON at code 1000
xneuron vdd 0 iref in1 in2 in3 in4 trim3 trim2 trim1 trim0 rst spike neuron
cspike spike 0 100f

* INPUT: 50 nA on in1
xsyn1 in1 gate1 vbench 0 synapse iset=50n
xsyn2 in2 gate0 vbench 0 synapse iset=50n
xsyn3 in3 gate0 vbench 0 synapse iset=50n
xsyn4 in4 gate0 vbench 0 synapse iset=50n
vgate1 gate1_src 0 {vdd}
rgate1 gate1_src gate1 1k
rgate0 gate0 0 1k

* TRIM AND RESET
vtrim3 trim3_src 0 {vdd}
rtrim3 trim3_src trim3 1k
rtrim2 trim2 0 1k
rtrim1 trim1 0 1k
rtrim0 trim0 0 1k
vrst rst_src 0 pwl(0 0 10u {vdd} {release} {vdd} {release+2n} 0)
rrst rst_src rst 1k

* SOLVER: the project's options with reltol 1e-4 in place of 1e-3, and at most 50 ns a step where
* nothing moves; the edges and the delay ramp set their own steps. At reltol 1e-3 two of 30
* samples stopped at a snap (note "Simulator: stops at the regenerative snaps").
.option reltol=1e-4
.tran 10n {release+5u} 0 50n uic

.control
set wr_singlescale
set wr_vecnames
run
echo "release_s $&release_c" > pulse_frames.txt
wrdata pulse.txt v(spike) v(xneuron.xcore.q) v(xneuron.xcore.hold)
echo "pulse_runs = 1"
.endc
.end
