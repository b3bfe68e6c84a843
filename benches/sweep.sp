Rouvel trim law: charge to fire under a constant 50 nA for all 16 codes

.include ../cells/core.spice
.include ../cells/neuron.spice
.include lib/synapse.sp

.param code3=0 code2=0 code1=0 code0=0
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
vtrim3 trim3_src 0 {code3*vdd}
vtrim2 trim2_src 0 {code2*vdd}
vtrim1 trim1_src 0 {code1*vdd}
vtrim0 trim0_src 0 {code0*vdd}
rtrim3 trim3_src trim3 1k
rtrim2 trim2_src trim2 1k
rtrim1 trim1_src trim1 1k
rtrim0 trim0_src trim0 1k
vrst rst_src 0 pwl(0 0 10u {vdd} 40u {vdd} 40.002u 0)
rrst rst_src rst 1k


.control
set wr_singlescale
set wr_vecnames
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let value = $code
  let bit3 = floor(value/8)
  let bit2 = floor(value/4) - 2*floor(value/8)
  let bit1 = floor(value/2) - 2*floor(value/4)
  let bit0 = value - 2*floor(value/2)
  alterparam code3 = $&bit3
  alterparam code2 = $&bit2
  alterparam code1 = $&bit1
  alterparam code0 = $&bit0
  reset
  tran 1n 46u 0 10n uic
  wrdata sweep_{$code}.txt i(vm1) v(spike) v(trim3) v(trim2) v(trim1) v(trim0) v(xneuron.xcore.hold)
end
echo "sweep_runs = 16"
.endc
.end
