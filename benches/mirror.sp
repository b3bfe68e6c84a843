Synaptic mirror: burst charge after idle, gain, idle error and pin loop step

.include lib/synapse.sp

* SUPPLY AND REFERENCES
vsup vdd 0 {vdd}
vbench vbench 0 1.5
xiref_a iref_a vbench 0 refsink iset=10n
xiref_b iref_b vbench 0 refsink iset=10n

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

* HELD MEMBRANE: 50 nA step on pin 1 from 1 us to 3 us, gain and idle sweeps
* The block has its own supply source here, so that its current can be read.
vsup_b vdd_b 0 {vdd}
xbias_b vdd 0 iref_b vbpc_b vbn_b vbs_b bias
xmirror_b vdd_b 0 in1_b in2_b in3_b in4_b vbpc_b vbn_b vbs_b mem_b syn_mirror
xsyn1_b line1_b gate1_b vbench 0 synapse iset=50n
xsyn2_b line2_b gate_off vbench 0 synapse iset=50n
xsyn3_b line3_b gate_off vbench 0 synapse iset=50n
xsyn4_b line4_b gate_off vbench 0 synapse iset=50n
xbig_b line5_b gate5_b vbench 0 synapse iset=200n
vpin1_b in1_b line1_b 0
vpin2_b in2_b line2_b 0
vpin3_b in3_b line3_b 0
vpin4_b in4_b line4_b 0
vpin5_b in1_b line5_b 0
vgate1_b gate1_b_src 0 pwl(0 0 1000n 0 1002n {vdd} 3000n {vdd} 3002n 0)
rgate1_b gate1_b_src gate1_b 1k
vgate5_b gate5_b_src 0 0
rgate5_b gate5_b_src gate5_b 1k
rgate_off gate_off 0 1k
vmem_b mem_b 0 0.3

* GATE LOADS of the other bias consumers
xloadp_a vdd iref_a cap_cmim w=5u l=5u
xloadn_a vbn_a 0 cap_cmim w=4u l=4u
xloadp_b vdd iref_b cap_cmim w=5u l=5u
xloadn_b vbn_b 0 cap_cmim w=4u l=4u

* The membrane starts at 0 V, where a reset leaves it.
.ic v(mem_a)=0
.save all @n.xmirror_a.xcascode.nsg13_lv_pmos[ids]

.control
tran 1n 10u 0 5n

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

* Pin loop: overshoot of the pin's recovery after the 50 nA step, in % of its dip
meas tran pin_0 find v(in1_b) at=0.99u
meas tran pin_dip min v(in1_b) from=1u to=1.5u
meas tran t_dip min_at v(in1_b) from=1u to=1.5u
meas tran pin_final find v(in1_b) at=2.99u
meas tran pin_peak max v(in1_b) from=t_dip to=2.99u
meas tran pin_release max v(in1_b) from=3u to=4u
let pin_overshoot_pct = 100*(pin_peak - pin_final)/(pin_0 - pin_dip)
let pin_dip_mv = 1e3*(pin_0 - pin_dip)
let pin_release_mv = 1e3*(pin_release - pin_0)
echo pin_overshoot_pct = $&pin_overshoot_pct
echo pin_dip_mv = $&pin_dip_mv
echo pin_release_mv = $&pin_release_mv

* Idle error: what the block adds to its idle inputs (the off synapses leak)
dc vmem_b 0 0.6 0.02
let idle_off = i(vmem_b) - i(vpin1_b) - i(vpin2_b) - i(vpin3_b) - i(vpin4_b) - i(vpin5_b)
let i_raw = i(vmem_b)
let i_pins_off = i(vpin1_b) + i(vpin5_b)
let idle_window = idle_off[5,25]
let idle_hi = vecmax(idle_window)
let idle_lo = vecmin(idle_window)
let idle_error_na = 1e9*idle_hi
if abs(idle_lo) > abs(idle_hi)
  let idle_error_na = 1e9*idle_lo
end
let supply_na = -1e9*i(vsup_b)[15]
echo idle_error_na = $&idle_error_na
echo supply_na = $&supply_na

* Gain at 50 nA on pin 1
alter vgate1_b dc = $&v(vdd)
dc vmem_b 0 0.6 0.02
let g50 = (i(vmem_b) - dc1.i_raw)/(i(vpin1_b) + i(vpin5_b) - dc1.i_pins_off)
let pin_50_v = vecmin(v(in1_b))

* Gain at 200 nA on pin 1
alter vgate1_b dc = 0
alter vgate5_b dc = $&v(vdd)
dc vmem_b 0 0.6 0.02
let g200 = (i(vmem_b) - dc1.i_raw)/(i(vpin1_b) + i(vpin5_b) - dc1.i_pins_off)
let pin_200_v = vecmin(v(in1_b))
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
