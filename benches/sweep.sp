Rouvel trim law: charge to fire under a constant 50 nA for all 16 codes, one 5 us frame a code

.include ../cells/core.spice
.include ../cells/neuron.spice
.include lib/synapse.sp

.csparam vsup_c={vdd}

* SUPPLY AND REFERENCE
* The supply ramps over 10 us from an uncharged circuit (uic): the nA bias has no reliable DC
* operating point in ngspice, and reset is released well after the power-on hold has let go.
vsupply vdd 0 pwl(0 0 10u {vdd})
vbench vbench 0 1.5
xiref iref vbench 0 refsink iset=10n

* NEURON
xneuron vdd 0 iref in1 in2 in3 in4 trim3 trim2 trim1 trim0 rst spike neuron
cspike spike 0 100f

* INPUT: 50 nA on in1, flowing before the release
vm1 in1 line1 0
xsyn1 line1 gate1 vbench 0 synapse iset=50n
xsyn2 in2 gate0 vbench 0 synapse iset=50n
xsyn3 in3 gate0 vbench 0 synapse iset=50n
xsyn4 in4 gate0 vbench 0 synapse iset=50n
vgate1 gate1_src 0 {vdd}
rgate1 gate1_src gate1 1k
rgate0 gate0 0 1k

* TRIM AND RESET
* After the power-up, code k is tried in frame k: reset high from 79+5k us to 80+5k us, the code
* set 0.1 us into that, then 4 us of firing from the release. The bits are square waves whose
* periods double with the bit.
vtrim0 trim0_src 0 pulse(0 {vdd} 84.1u 2n 2n 4.998u 10u)
vtrim1 trim1_src 0 pulse(0 {vdd} 89.1u 2n 2n 9.998u 20u)
vtrim2 trim2_src 0 pulse(0 {vdd} 99.1u 2n 2n 19.998u 40u)
vtrim3 trim3_src 0 pulse(0 {vdd} 119.1u 2n 2n 39.998u 80u)
rtrim3 trim3_src trim3 1k
rtrim2 trim2_src trim2 1k
rtrim1 trim1_src trim1 1k
rtrim0 trim0_src trim0 1k
vrst_power rst_power 0 pwl(0 0 10u {vdd} 80u {vdd} 80.002u 0)
vrst_frame rst_frame 0 pulse(0 {vdd} 84u 2n 2n 0.998u 5u)
brst rst_src 0 v = max(v(rst_power), v(rst_frame))
rrst rst_src rst 1k

* SOLVER: the project's options and a 10 ns maximum step. The law is within 0.25 fC of a run with a
* 0.1 fC charge tolerance and 100 ns steps (tt, schematic), which took four times as long: the
* tolerance holds the step near 1 ns wherever the membrane ramps.
.tran 10n 160u 0 10n uic

.control
set wr_singlescale
set wr_vecnames
run
wrdata sweep.txt i(vm1) v(spike) v(trim3) v(trim2) v(trim1) v(trim0) v(rst) v(xneuron.xcore.hold)
echo "sweep_runs = 1"
.endc
.end
