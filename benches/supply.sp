Rouvel supply current: one burst of 12 input pulses per millisecond, after an idle millisecond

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

* BURST at 1 ms: 12 pulses of 50 nA, 200 ns, round-robin over the four inputs
xsyn1 in1 gate1 vbench 0 synapse iset=50n
xsyn2 in2 gate2 vbench 0 synapse iset=50n
xsyn3 in3 gate3 vbench 0 synapse iset=50n
xsyn4 in4 gate4 vbench 0 synapse iset=50n
vgate1 gate1_src 0 pwl(1000u 0 1000.002u {vdd} 1000.2u {vdd} 1000.202u 0 1001u 0 1001.002u {vdd} 1001.2u {vdd} 1001.202u 0 1002u 0 1002.002u {vdd} 1002.2u {vdd} 1002.202u 0)
vgate2 gate2_src 0 pwl(1000.25u 0 1000.252u {vdd} 1000.45u {vdd} 1000.452u 0 1001.25u 0 1001.252u {vdd} 1001.45u {vdd} 1001.452u 0 1002.25u 0 1002.252u {vdd} 1002.45u {vdd} 1002.452u 0)
vgate3 gate3_src 0 pwl(1000.5u 0 1000.502u {vdd} 1000.7u {vdd} 1000.702u 0 1001.5u 0 1001.502u {vdd} 1001.7u {vdd} 1001.702u 0 1002.5u 0 1002.502u {vdd} 1002.7u {vdd} 1002.702u 0)
vgate4 gate4_src 0 pwl(1000.75u 0 1000.752u {vdd} 1000.95u {vdd} 1000.952u 0 1001.75u 0 1001.752u {vdd} 1001.95u {vdd} 1001.952u 0 1002.75u 0 1002.752u {vdd} 1002.95u {vdd} 1002.952u 0)
rgate1 gate1_src gate1 1k
rgate2 gate2_src gate2 1k
rgate3 gate3_src gate3 1k
rgate4 gate4_src gate4 1k

* TRIM AND RESET
vtrim3 trim3_src 0 {vdd}
rtrim3 trim3_src trim3 1k
rtrim2 trim2 0 1k
rtrim1 trim1 0 1k
rtrim0 trim0 0 1k
vrst rst_src 0 pwl(0 0 10u {vdd} {release} {vdd} {release+2n} 0)
rrst rst_src rst 1k

.tran 10n 2000u 0 200n uic

.control
set wr_singlescale
set wr_vecnames
run
echo "release_s $&release_c" > supply_frames.txt
let drawn = -i(vsupply) + 10n
meas tran i_avg_a avg drawn from=1000u to=2000u
let i_avg_na = i_avg_a * 1e9
print i_avg_na
wrdata supply.txt v(spike) v(xneuron.xcore.hold)
.endc
.end
