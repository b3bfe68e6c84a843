Rouvel power-up with the reference brought late: 10 us supply ramp, iref absent until 50 us, idle inputs

.include ../cells/core.spice
.include ../cells/neuron.spice
.include lib/synapse.sp

.csparam vsup_c={vdd}

* SUPPLY AND REFERENCE: the supply ramps over 10 us, the reference sink starts at 50 us
vsupply vdd 0 pwl(0 0 10u {vdd})
vbench vbench 0 1.5
iiref_set vbench iref_refc pwl(0 0 50u 0 51u 10n)
xiref_refc iref_refc iref_refc iref_ref 0 sg13_lv_nmos w=1u l=1u
xiref_ref iref_ref iref_ref 0 0 sg13_lv_nmos w=1u l=4u
xiref_sink iref_low iref_ref 0 0 sg13_lv_nmos w=1u l=4u
xiref_casc iref iref_refc iref_low 0 sg13_lv_nmos w=1u l=1u
ciref iref 0 50f
* the reference's decoupling, light as in the power-up deck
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

* The hold must stay asserted while iref is absent, then let go once the bias has come up.
.tran 1n 110u 0 10n uic

.control
run
meas tran out_peak_v max v(spike) from=0 to=110u
meas tran v_mem_absent_v max v(xneuron.mem) from=15u to=50u
meas tran hold_absent_min_v min v(xneuron.xcore.hold) from=10u to=50u
meas tran v_mem_late_v max v(xneuron.mem) from=85u to=110u
let half = vsup_c / 2
meas tran hold_release_s when v(xneuron.xcore.hold)=half fall=1 from=10u
let release_after_iref_us = (hold_release_s - 51u) * 1e6
print release_after_iref_us
.endc
.end
