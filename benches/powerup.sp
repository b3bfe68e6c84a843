Rouvel power-up: 10 us supply ramp from an uncharged membrane, idle inputs, reference ramping with the supply

.include ../cells/core.spice
.include ../cells/neuron.spice
.include lib/synapse.sp

.csparam vsup_c={vdd}

* SUPPLY AND REFERENCE: both ramp over 10 us
vsupply vdd 0 pwl(0 0 10u {vdd})
vbench vbench 0 1.5
* the system's reference sink, its own reference ramping with the supply
iiref_set vbench iref_refc pwl(0 0 10u 10n)
xiref_refc iref_refc iref_refc iref_ref 0 sg13_lv_nmos w=1u l=1u
xiref_ref iref_ref iref_ref 0 0 sg13_lv_nmos w=1u l=4u
xiref_sink iref_low iref_ref 0 0 sg13_lv_nmos w=1u l=4u
xiref_casc iref iref_refc iref_low 0 sg13_lv_nmos w=1u l=1u
ciref iref 0 50f
* The reference's own decoupling is light, so that it follows the supply: with the library's
* 200 fF its diodes charged from the ramping 10 nA until some 10 us after the ramp, and the
* neuron's start-up was measured from that rather than from the supply.
cdec_refc iref_refc 0 20f
cdec_ref iref_ref 0 20f

* NEURON at code 1000, reset low
xneuron vdd 0 iref in1 in2 in3 in4 trim3 trim2 trim1 trim0 rst spike neuron
cspike spike 0 100f

* IDLE INPUTS
xsyn1 in1 gate0 vbench 0 synapse iset=50n
xsyn2 in2 gate0 vbench 0 synapse iset=50n
xsyn3 in3 gate0 vbench 0 synapse iset=50n
xsyn4 in4 gate0 vbench 0 synapse iset=50n
rgate0 gate0 0 1k

* TRIM AND RESET follow the supply
rtrim3 trim3 vdd 1k
rtrim2 trim2 0 1k
rtrim1 trim1 0 1k
rtrim0 trim0 0 1k
rrst rst 0 1k

* The run goes on past the slowest release of the power-on hold (20 us after the ramp at
* ss_cold), so that a spike at the release is seen; the membrane is checked again from 35 us.
.tran 1n 60u 0 20n uic

.control
run
meas tran out_peak_v max v(spike) from=0 to=60u
meas tran v_mem_v find v(xneuron.mem) at=15u
meas tran v_mem_late_v max v(xneuron.mem) from=35u to=60u
let half = vsup_c / 2
meas tran hold_release_s when v(xneuron.xcore.hold)=half fall=1 from=10u
let hold_release_us = (hold_release_s - 10u) * 1e6
print hold_release_us
.endc
.end
