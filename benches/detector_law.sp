Rouvel detector trim law: switching point, stage currents and charge to fire against code

* Run by the sign-off's sim command (make detector-law): it supplies the corner, temperature,
* vdd, the cells and mim_side, the membrane MIM's side (--at mim_side=..., 9.7u in the neuron).
* The detector is the library's, or the third trim-law attempt's candidate where make points the
* library at a copy of it.
.include ../cells/bias.spice
.include ../cells/detector.spice
.include ../cells/latch.spice
.include lib/synapse.sp

* SOLVER: the project's options with reltol 1e-4, as the detector bench, for the slow ramps, and
* a gmin of 1e-15 S in place of ngspice's 1e-12 S: the deck reads the detector's input leakage,
* some 10 to 60 pA, and each device's gmin shunt would add about 0.3 pA at 0.3 V.
.option method=gear reltol=1e-4 abstol=1e-15 gmin=1e-15

* MEMBRANE FOR THE CHARGE RUNS
* The MIM's side (mim_side, set by the sign-off's --at) as in the neuron's core, and 42 fF for the rest of
* mem in the neuron (mirror output, leak, reset pair, wire). With the first cut's detector and
* its 9.7u MIM this gave 128.8, 111.3 and 85.7 fC at codes 0000, 1000 and 1111 at tt, 27 C,
* against 124.4, 109.2 and 84.9 fC in the sweep bench (trim law note, attempt 3). The input
* stands for the mirror's output, whose current moves by under 1 % for mem from 0 to 0.6 V (row
* mirror_gain_error): a current source with a 1 ns edge. det2
* is loaded by the latch, its next stage, on a supply of its own (vlatch) so that the vdd_det
* current read below is the detector's alone; r is held low, so the latch sets and stays set.
.param rest=42f
.param input=50n
.param code=0
.csparam vdd_c={vdd}

* SUPPLIES AND REFERENCE
vsupply vdd 0 {vdd}
vdet vdd_det 0 {vdd}
vdet_ramp vdd_ramp 0 {vdd}
vlatch vlatch 0 {vdd}
vbench vbench 0 1.5
xiref iref vbench 0 refsink iset=10n
xbias vdd 0 iref vbpc vbn vbs bias

* TRIM BITS, through 1 kOhm
vtrim3 trim3_src 0 {vdd*floor(code/8)}
vtrim2 trim2_src 0 {vdd*(floor(code/4)-2*floor(code/8))}
vtrim1 trim1_src 0 {vdd*(floor(code/2)-2*floor(code/4))}
vtrim0 trim0_src 0 {vdd*(code-2*floor(code/2))}
rtrim3 trim3_src trim3 1k
rtrim2 trim2_src trim2 1k
rtrim1 trim1_src trim1 1k
rtrim0 trim0_src trim0 1k

* DC SWEEP: mem from a source, det2 read at half supply
vmem mem 0 0
xdetector vdd_det 0 mem iref trim3 trim2 trim1 trim0 det2 detector
xlatch vlatch vlatch 0 iref det2 0 q qb latch

* RAMP: a constant current from reset into the membrane, 100 GOhm across it
xdetector_ramp vdd_ramp 0 mem_ramp iref trim3 trim2 trim1 trim0 det2_ramp detector
xlatch_ramp vlatch vlatch 0 iref det2_ramp 0 q_ramp qb_ramp latch
xcmem mem_ramp 0 cap_cmim w={mim_side} l={mim_side}
crest mem_ramp 0 {rest}
rshunt mem_ramp 0 100G
iinput 0 mem_ramp pwl(0 0 1n {input})

* FRAME RESET FOR THE HISTORY RUNS: the core's reset pair on the membrane, driven through 1 kOhm
* with 2 ns edges for 0.5 us from t_rst (by default past the end of every run)
.param t_rst=1
xreset1 mem_ramp reset reset_mid 0 sg13_lv_nmos w=0.3u l=0.13u
xreset2 reset_mid reset 0 0 sg13_lv_nmos w=0.3u l=0.13u
vreset reset_src 0 pulse(0 {vdd} {t_rst} 2n 2n 0.5u 1)
rreset reset_src reset 1k
.ic v(mem_ramp)=0

.control
set wr_singlescale
let half = vdd_c / 2
let vsw = vector(16)

* SWITCHING POINT AND CURRENTS
* i_sw is the vdd_det current with mem on the switching point (stage 1 and stage 2 both at
* their source current), ib1 the current with mem at 0.9 V, where det2 is high and stage 2 idle,
* and leak the current that the detector draws from mem at the switching point.
let k = 0
while k < 16
  alterparam code = $&k
  reset
  dc vmem 0 0.9 0.001
  meas dc switch_v find v(mem) when v(det2)=$&half rise=1
  let idet = -i(vdet) * 1e9
  meas dc i_sw find idet when v(det2)=$&half rise=1
  let imem = -i(vmem) * 1e9
  meas dc leak find imem when v(det2)=$&half rise=1
  let i_max = vecmax(idet)
  let ib1 = idet[900]
  let vsw[k] = switch_v
  echo "law code $&k vsw_v $&switch_v i_sw_na $&i_sw i_max_na $&i_max ib1_na $&ib1 leak_na $&leak"
  let k = k + 1
end

* CHARGE TO FIRE AT 50 nA
* The charge is the input current times the time from reset to det2 at half supply; t_det is
* the time from mem crossing the code's switching point to det2 at half supply.
let k = 0
while k < 16
  alterparam code = $&k
  alterparam input = 50n
  reset
  tran 2n 6u 0 5n
  let vk = vsw[k]
  meas tran cross_s when v(det2_ramp)=$&half rise=1
  meas tran reach_s when v(mem_ramp)=$&vk rise=1
  meas tran cross_v find v(mem_ramp) when v(det2_ramp)=$&half rise=1
  let q_fc = cross_s * 50e6
  let tdet_ns = (cross_s - reach_s) * 1e9
  echo "charge code $&k q_fc $&q_fc cross_v $&cross_v tdet_ns $&tdet_ns"
  let k = k + 1
end

* DETECTION DELAY AT 200 nA
foreach k 0 8 15
  alterparam code = $k
  alterparam input = 200n
  reset
  tran 1n 2u 0 2n
  let vk = vsw[$k]
  meas tran cross_s when v(det2_ramp)=$&half rise=1
  meas tran reach_s when v(mem_ramp)=$&vk rise=1
  let q_fc = cross_s * 200e6
  let tdet_ns = (cross_s - reach_s) * 1e9
  echo "fast code $k q_fc $&q_fc tdet_ns $&tdet_ns"
end

* HISTORY: a frame reset of 0.5 us that starts 0.2 us after det2 rises, as when a spike falls at
* the end of a search frame, then the same ramp again. q2_fc is the charge from the end of the
* reset to det2's next rise, det2_low_ns the time from the start of the reset until det2 falls
* (det1 recovered), and det2_end_v det2 at the end of the reset. Where det2 never falls, or never
* rises again, within the 12 us run, its time reads 0 and the figure comes out negative: the
* detector was still tripped when the membrane was released (in the neuron r would then hold it).
* Vectors live in the plot of their run, so the first run's figures cross into the second as
* strings (set).
foreach k 0 8 15
  alterparam code = $k
  alterparam input = 50n
  alterparam t_rst = 1
  reset
  tran 2n 6u 0 5n
  meas tran cross_s when v(det2_ramp)=$&half rise=1
  let q1_fc = cross_s * 50e6
  set q1 = "$&q1_fc"
  let t_start = cross_s + 0.2e-6
  set ts = "$&t_start"
  alterparam t_rst = $ts
  reset
  tran 2n 12u 0 5n
  let t_end = $ts + 0.5e-6
  let fall_s = 0
  let second_s = 0
  meas tran fall_s when v(det2_ramp)=$&half fall=1
  meas tran end_v find v(det2_ramp) at=$&t_end
  meas tran second_s when v(det2_ramp)=$&half rise=2
  let q2_fc = (second_s - t_end) * 50e6
  let low_ns = (fall_s - $ts) * 1e9
  echo "history code $k q1_fc $q1 q2_fc $&q2_fc det2_low_ns $&low_ns det2_end_v $&end_v"
end
.endc
.end
