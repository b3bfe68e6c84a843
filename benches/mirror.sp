Synaptic mirror: burst charge after idle, gain, idle error, pin headroom and pin loop steps

.include lib/synapse.sp

* SOLVER
* Gear of order 2, so that a ringing pin loop is not damped by the integration
* itself, with a 5 ns step limit. The fastest ring is that of a pin at 210 nA on
* one 50 fF line, 8.3 MHz with a Q of 0.5 at ff (AC analysis of the pin's
* impedance at 0.1 to 210 nA, every corner); the first regulated pins rang at
* 10.5 MHz. 5 ns is under a twentieth of either period. The relative tolerance
* stays at 1e-4, ten times the project's: a small step moves the pin by 12 to
* 80 mV, and 1e-3 of the pin's level would be a tenth of the overshoot allowed.
.option method=gear maxord=2 reltol=1e-4

* SUPPLY AND REFERENCES
vsup vdd 0 {vdd}
vbench vbench 0 1.5
xiref_a iref_a vbench 0 refsink iset=10n
xiref_c iref_c vbench 0 refsink iset=10n

* BURST: 260 fF membrane with the leak, twelve 50 nA x 200 ns pulses round-robin from 4 us
xbias_a vdd 0 iref_a vbpc_a vbn_a vbs_a bias
xmirror_a vdd 0 in1 in2 in3 in4 vbpc_a vbn_a vbs_a mem_a syn_mirror
xleak_a 0 mem_a vbn_a leak
xcmem_a mem_a 0 cap_cmim w=13.2u l=13.2u
xsyn1 line1 gate1 vbench 0 synapse iset=50n
vpin1 in1 line1 0
vgate1 gate1_src 0 pwl(0 0 4000n 0 4002n {vdd} 4200n {vdd} 4202n 0 5000n 0 5002n {vdd} 5200n {vdd} 5202n 0 6000n 0 6002n {vdd} 6200n {vdd} 6202n 0)
rgate1 gate1_src gate1 1k
xsyn2 line2 gate2 vbench 0 synapse iset=50n
vpin2 in2 line2 0
vgate2 gate2_src 0 pwl(0 0 4250n 0 4252n {vdd} 4450n {vdd} 4452n 0 5250n 0 5252n {vdd} 5450n {vdd} 5452n 0 6250n 0 6252n {vdd} 6450n {vdd} 6452n 0)
rgate2 gate2_src gate2 1k
xsyn3 line3 gate3 vbench 0 synapse iset=50n
vpin3 in3 line3 0
vgate3 gate3_src 0 pwl(0 0 4500n 0 4502n {vdd} 4700n {vdd} 4702n 0 5500n 0 5502n {vdd} 5700n {vdd} 5702n 0 6500n 0 6502n {vdd} 6700n {vdd} 6702n 0)
rgate3 gate3_src gate3 1k
xsyn4 line4 gate4 vbench 0 synapse iset=50n
vpin4 in4 line4 0
vgate4 gate4_src 0 pwl(0 0 4750n 0 4752n {vdd} 4950n {vdd} 4952n 0 5750n 0 5752n {vdd} 5950n {vdd} 5952n 0 6750n 0 6752n {vdd} 6950n {vdd} 6952n 0)
rgate4 gate4_src gate4 1k

* HELD MEMBRANE: pin loop steps in the transient, gain and idle sweeps after it
* The block has its own supply source here, so that its current can be read.
* The pins take their turns, since each one's edges reach the others through
* the diode node. The small steps come first: a base sink that is always on and
* a switched sink of a tenth of it, each pin with two 50 fF lines, 47.5 <-> 52.5
* nA on in2 and 190 <-> 210 nA on in3. Then in1 steps 0 <-> 50 nA. A pulse
* leaves the pin lifted, and it drains back through its 0.1 nA standing current
* for some 60 us at ss, so the run goes on to 88 us.
vsup_c vdd_c 0 {vdd}
xbias_c vdd 0 iref_c vbpc_c vbn_c vbs_c bias
xmirror_c vdd_c 0 in1_c in2_c in3_c in4_c vbpc_c vbn_c vbs_c mem_c syn_mirror
vmem_c mem_c 0 0.3
xstep1_c line1_c step1_c vbench 0 synapse iset=50n
xbig_c line5_c big_c vbench 0 synapse iset=200n
vpin1_c in1_c line1_c 0
vpin5_c in1_c line5_c 0
vstep1_c step1_c_src 0 pwl(0 0 18u 0 18.002u {vdd} 22u {vdd} 22.002u 0)
rstep1_c step1_c_src step1_c 1k
vbig_c big_c_src 0 0
rbig_c big_c_src big_c 1k
xbase2_c line2_c base_c vbench 0 synapse iset=47.5n
xstep2_c line2_c step2_c vbench 0 synapse iset=5n
vpin2_c in2_c line2_c 0
vstep2_c step2_c_src 0 pwl(0 0 2u 0 2.002u {vdd} 6u {vdd} 6.002u 0)
rstep2_c step2_c_src step2_c 1k
xbase3_c line3_c base_c vbench 0 synapse iset=190n
xstep3_c line3_c step3_c vbench 0 synapse iset=20n
vpin3_c in3_c line3_c 0
vstep3_c step3_c_src 0 pwl(0 0 10u 0 10.002u {vdd} 14u {vdd} 14.002u 0)
rstep3_c step3_c_src step3_c 1k
xidle4_c line4_c idle_c vbench 0 synapse iset=50n
vpin4_c in4_c line4_c 0
vbase_c base_c_src 0 {vdd}
rbase_c base_c_src base_c 1k
ridle_c idle_c 0 1k

* IDLE PIN: 0.095 <-> 0.105 nA on in1 of a mirror of its own
* At 0.1 nA the loop settles over tens of microseconds, and the edges of the
* other pins would reach it through the shared diode node.
xiref_d iref_d vbench 0 refsink iset=10n
xbias_d vdd 0 iref_d vbpc_d vbn_d vbs_d bias
xmirror_d vdd 0 in1_d in2_d in3_d in4_d vbpc_d vbn_d vbs_d mem_d syn_mirror
vmem_d mem_d 0 0.3
xbase1_d in1_d base_d vbench 0 synapse iset=0.095n
xstep1_d in1_d step1_d vbench 0 synapse iset=0.01n
vstep1_d step1_d_src 0 pwl(0 0 2u 0 2.002u {vdd} 38u {vdd} 38.002u 0)
rstep1_d step1_d_src step1_d 1k
vbase_d base_d_src 0 {vdd}
rbase_d base_d_src base_d 1k
xidle2_d in2_d idle_d vbench 0 synapse iset=50n
xidle3_d in3_d idle_d vbench 0 synapse iset=50n
xidle4_d in4_d idle_d vbench 0 synapse iset=50n
ridle_d idle_d 0 1k

* LOW-CURRENT PINS: 0.95 <-> 1.05 nA on in1 and 4.75 <-> 5.25 nA on in2 of a third mirror
* Between the idle pin and 50 nA the pin pole falls below the loop's crossover while the keeper
* has faded (design review, P1: the least phase margin near 1 nA). The two pins take their turns:
* in1 steps at 2 us and 20 us, in2 at 40 us and 55 us, each settling before the other moves.
xiref_e iref_e vbench 0 refsink iset=10n
xbias_e vdd 0 iref_e vbpc_e vbn_e vbs_e bias
xmirror_e vdd 0 in1_e in2_e in3_e in4_e vbpc_e vbn_e vbs_e mem_e syn_mirror
vmem_e mem_e 0 0.3
xbase1_e in1_e base_e vbench 0 synapse iset=0.95n
xstep1_e in1_e step1_e vbench 0 synapse iset=0.1n
vstep1_e step1_e_src 0 pwl(0 0 2u 0 2.002u {vdd} 20u {vdd} 20.002u 0)
rstep1_e step1_e_src step1_e 1k
xbase2_e in2_e base_e vbench 0 synapse iset=4.75n
xstep2_e in2_e step2_e vbench 0 synapse iset=0.5n
vstep2_e step2_e_src 0 pwl(0 0 40u 0 40.002u {vdd} 55u {vdd} 55.002u 0)
rstep2_e step2_e_src step2_e 1k
vbase_e base_e_src 0 {vdd}
rbase_e base_e_src base_e 1k
xidle3_e in3_e idle_e vbench 0 synapse iset=50n
xidle4_e in4_e idle_e vbench 0 synapse iset=50n
ridle_e idle_e 0 1k

* GATE LOADS of the other bias consumers
xloadp_a vdd iref_a cap_cmim w=5u l=5u
xloadn_a vbn_a 0 cap_cmim w=4u l=4u
xloadp_c vdd iref_c cap_cmim w=5u l=5u
xloadn_c vbn_c 0 cap_cmim w=4u l=4u
xloadp_d vdd iref_d cap_cmim w=5u l=5u
xloadn_d vbn_d 0 cap_cmim w=4u l=4u
xloadp_e vdd iref_e cap_cmim w=5u l=5u
xloadn_e vbn_e 0 cap_cmim w=4u l=4u

* The membrane starts at 0 V, where a reset leaves it.
.ic v(mem_a)=0
.save all @n.xmirror_a.xcascode.nsg13_lv_pmos[ids]

.control
tran 1n 88u 0 5n

* Membrane charge is taken at the output cascode, so that the block's own
* capacitance on mem counts as membrane. Sent charge is what the synapse sinks
* drew: the pin current less the charge left on the 50 fF lines.
let iout = @n.xmirror_a.xcascode.nsg13_lv_pmos[ids]
let ipins = i(vpin1) + i(vpin2) + i(vpin3) + i(vpin4)
let vlines = v(line1) + v(line2) + v(line3) + v(line4)
meas tran iout_idle avg iout from=2u to=3.9u
meas tran ipins_idle avg ipins from=2u to=3.9u
meas tran vlines_0 find vlines at=3.9u
meas tran qout_end integ iout from=3.9u to=7.05u
meas tran qpins_end integ ipins from=3.9u to=7.05u
meas tran vlines_end find vlines at=7.05u
meas tran qout_late integ iout from=3.9u to=8u
meas tran qpins_late integ ipins from=3.9u to=8u
meas tran vlines_late find vlines at=8u
meas tran pin_idle find v(in1) at=3.9u
meas tran pin_start find v(in1) at=0.1u
let q_sent = qpins_end - ipins_idle*3.15u - 50f*(vlines_end - vlines_0)
let q_mem = qout_end - iout_idle*3.15u
let burst_error_pct = 100*(q_mem - q_sent)/q_sent
let q_sent_late = qpins_late - ipins_idle*4.1u - 50f*(vlines_late - vlines_0)
let q_mem_late = qout_late - iout_idle*4.1u
let burst_late_error_pct = 100*(q_mem_late - q_sent_late)/q_sent_late
let q_sent_fc = 1e15*q_sent
let pin_drift_mv = 1e3*(pin_idle - pin_start)
echo q_sent_fc = $&q_sent_fc
echo burst_error_pct = $&burst_error_pct
echo burst_late_error_pct = $&burst_late_error_pct
echo pin_drift_mv = $&pin_drift_mv

* Pin loop steps: the post script measures them from this table.
set wr_singlescale
set wr_vecnames
wrdata mirror_steps.txt v(in1_c) v(step1_c) v(in2_c) v(step2_c) v(in3_c) v(step3_c) v(in1_d) v(step1_d) v(in1_e) v(step1_e) v(in2_e) v(step2_e)

* The DC sweeps below take the sources' DC values: every sink on the held
* membrane off but the ones a sweep turns on.
alter vbase_c dc = 0

* Idle error: what the block adds to its idle inputs (the off synapses leak)
dc vmem_c 0 0.6 0.02
let idle_off = i(vmem_c) - i(vpin1_c) - i(vpin2_c) - i(vpin3_c) - i(vpin4_c) - i(vpin5_c)
let i_raw = i(vmem_c)
let i_pins_off = i(vpin1_c) + i(vpin5_c)
let idle_window = idle_off[5,25]
let idle_hi = vecmax(idle_window)
let idle_lo = vecmin(idle_window)
let idle_error_na = 1e9*idle_hi
if abs(idle_lo) > abs(idle_hi)
  let idle_error_na = 1e9*idle_lo
end
let supply_na = -1e9*i(vsup_c)[15]
echo idle_error_na = $&idle_error_na
echo supply_na = $&supply_na

* Gain at 50 nA on pin 1
alter vstep1_c dc = $&v(vdd)
dc vmem_c 0 0.6 0.02
let g50 = (i(vmem_c) - dc1.i_raw)/(i(vpin1_c) + i(vpin5_c) - dc1.i_pins_off)
let pin_50_v = vecmin(v(in1_c))

* Gain at 200 nA on pin 1
alter vstep1_c dc = 0
alter vbig_c dc = $&v(vdd)
dc vmem_c 0 0.6 0.02
let g200 = (i(vmem_c) - dc1.i_raw)/(i(vpin1_c) + i(vpin5_c) - dc1.i_pins_off)
let pin_200_v = vecmin(v(in1_c))
let gain_min = vecmin(dc2.g50)
let gain_max = vecmax(dc2.g50)
if vecmin(g200) < gain_min
  let gain_min = vecmin(g200)
end
if vecmax(g200) > gain_max
  let gain_max = vecmax(g200)
end
let gain_error_pct = 100*(gain_max - 1)
if abs(gain_min - 1) > abs(gain_max - 1)
  let gain_error_pct = 100*(gain_min - 1)
end
echo gain_min = $&gain_min
echo gain_max = $&gain_max
echo gain_error_pct = $&gain_error_pct
echo pin_50_v = $&dc2.pin_50_v
echo pin_200_v = $&pin_200_v
.endc

.end
