Rouvel crowbar: current of vdd_det while mem ramps at 1 V/ms to the switching point and rests there

.include ../cells/core.spice
.include lib/synapse.sp

* START OF THE FIRST FRAME
* It must come after the power-on hold has let go at every corner and sample: the hold lets go
* 14 us (ff) to 20 us (ss_cold) after the 10 us supply ramp (powerup bench). The post checks it.
.param first=40u

* SOLVER
* The project's options with reltol 1e-4 in place of 1e-3, and a 0.5 us step limit (in the
* control section) that resolves the current's 1 us averages on the quiet ramps. The kit's MOS
* run as OSDI devices with no limiting of Newton's iterates: at a snap an iterate can run off to
* NaN, and ngspice then restarts every shorter step from it ("timestep too small", naming the
* first node, xiref.refc; note "Simulator: stops at the regenerative snaps"). At reltol 1e-3 this
* deck stopped at 4 of the 5 corners and in 19 of 30 samples (sign-off run, schematic); at 1e-4
* in 2 of the 35 runs, tt and sample 24 (sign-off run, schematic).
.option reltol=1e-4

* CODES
* allcodes=1 tries all 16 codes, some four minutes a run at tt. The current varies by under
* 1 nA over the codes and the longest input stacks (lowest codes) draw the most, so the
* sign-off run tries 0000 and 0001, the worst codes of the 16-code runs at ff and tt, to keep
* a run near 20 s.
.param allcodes=0
.param kept0=0 kept1=1
.param ncodes={allcodes ? 16 : 2}

* FRAMES
* The deck runs twice from the supply ramp, with the same sample. The search run takes each
* code in a frame of its own and ramps mem from 0 V at 5 V/ms until det2 crosses half supply;
* the level there is that code's switching point, some 6 mV (ff) to 10 mV (ff_hot) above the
* level where the 1 V/ms ramp crosses. The slow run takes the same codes, lifts mem from 0 V to
* 60 mV below that level, ramps it at 1 V/ms to the level and rests there for 21 us.
.param searching=1
.param top=0.65
.param search_ramp={top / 5k}
.param frame_search={search_ramp + 9u}
.param span=0.06
.param ramp_start=6u
.param slow_ramp={span / 1k}
.param rest=21u
.param frame_slow={ramp_start + slow_ramp + rest + 3u}
.param frame={searching ? frame_search : frame_slow}
.csparam vsup_c={vdd}
.csparam first_c={first}
.csparam ncodes_c={ncodes}
.csparam frame_search_c={frame_search}
.csparam frame_slow_c={frame_slow}
.csparam slow_ramp_c={slow_ramp}
.csparam rest_c={rest}
.csparam ramp_start_c={ramp_start}

* SUPPLIES AND REFERENCE
* Both supplies ramp over 10 us from an uncharged circuit (uic): the nA bias has no reliable DC
* operating point in ngspice. vdd_det feeds only the detector and the latch's set side.
vsupply vdd 0 pwl(0 0 10u {vdd})
vdet vdd_det 0 pwl(0 0 10u {vdd})
vbench vbench 0 1.5
xiref iref vbench 0 refsink iset=10n
xbias vdd 0 iref vbpc vbn vbs bias

* CORE
xcore vdd vdd_det 0 mem iref vbn trim3 trim2 trim1 trim0 rst spike core
cspike spike 0 100f
* the mirror's output cascode and the leak load mem in the neuron
cmem_load mem 0 5f
rrst rst 0 1k

* ONE FRAME A CODE
* The sources of all frames are in series; each is at 0 V outside its own frame. The code is set
* 0.1 us into the frame and cleared 1 us before its end, while mem is at 0 V.
.subckt codeframe drive_a drive_b bit3_a bit3_b bit2_a bit2_b bit1_a bit1_b bit0_a bit0_b
+ params: start=0 code=0 level=0.3
.param low={max(level - span, 0)}
.param on={1 - searching}
vsearch drive_a drive_m pwl(0 0 {start+1u} 0 {start+1u+search_ramp} {searching*top}
+ {start+2u+search_ramp} {searching*top} {start+7u+search_ramp} 0)
vslow drive_m drive_b pwl(0 0 {start+1u} 0 {start+3u} {on*low} {start+ramp_start} {on*low}
+ {start+ramp_start+slow_ramp} {on*level} {start+ramp_start+slow_ramp+rest} {on*level}
+ {start+ramp_start+slow_ramp+rest+2u} 0)
vbit3 bit3_a bit3_b pwl(0 0 {start+0.1u} 0 {start+0.102u} {vdd*(floor(code/8)-2*floor(code/16))}
+ {start+frame-1u} {vdd*(floor(code/8)-2*floor(code/16))} {start+frame-0.998u} 0)
vbit2 bit2_a bit2_b pwl(0 0 {start+0.1u} 0 {start+0.102u} {vdd*(floor(code/4)-2*floor(code/8))}
+ {start+frame-1u} {vdd*(floor(code/4)-2*floor(code/8))} {start+frame-0.998u} 0)
vbit1 bit1_a bit1_b pwl(0 0 {start+0.1u} 0 {start+0.102u} {vdd*(floor(code/2)-2*floor(code/4))}
+ {start+frame-1u} {vdd*(floor(code/2)-2*floor(code/4))} {start+frame-0.998u} 0)
vbit0 bit0_a bit0_b pwl(0 0 {start+0.1u} 0 {start+0.102u} {vdd*(code-2*floor(code/2))}
+ {start+frame-1u} {vdd*(code-2*floor(code/2))} {start+frame-0.998u} 0)
.ends codeframe

* The control section sets level0 to level15 from the search run. Frames past ncodes lie
* beyond the end of the run.
.param level0=0.3 level1=0.3 level2=0.3 level3=0.3 level4=0.3 level5=0.3 level6=0.3 level7=0.3
.param level8=0.3 level9=0.3 level10=0.3 level11=0.3 level12=0.3 level13=0.3 level14=0.3 level15=0.3
xframe0 d1 0 t3_1 0 t2_1 0 t1_1 0 t0_1 0 codeframe start={first} code={allcodes ? 0 : kept0} level={level0}
xframe1 d2 d1 t3_2 t3_1 t2_2 t2_1 t1_2 t1_1 t0_2 t0_1 codeframe start={first+frame} code={allcodes ? 1 : kept1} level={level1}
xframe2 d3 d2 t3_3 t3_2 t2_3 t2_2 t1_3 t1_2 t0_3 t0_2 codeframe start={first+2*frame} code=2 level={level2}
xframe3 d4 d3 t3_4 t3_3 t2_4 t2_3 t1_4 t1_3 t0_4 t0_3 codeframe start={first+3*frame} code=3 level={level3}
xframe4 d5 d4 t3_5 t3_4 t2_5 t2_4 t1_5 t1_4 t0_5 t0_4 codeframe start={first+4*frame} code=4 level={level4}
xframe5 d6 d5 t3_6 t3_5 t2_6 t2_5 t1_6 t1_5 t0_6 t0_5 codeframe start={first+5*frame} code=5 level={level5}
xframe6 d7 d6 t3_7 t3_6 t2_7 t2_6 t1_7 t1_6 t0_7 t0_6 codeframe start={first+6*frame} code=6 level={level6}
xframe7 d8 d7 t3_8 t3_7 t2_8 t2_7 t1_8 t1_7 t0_8 t0_7 codeframe start={first+7*frame} code=7 level={level7}
xframe8 d9 d8 t3_9 t3_8 t2_9 t2_8 t1_9 t1_8 t0_9 t0_8 codeframe start={first+8*frame} code=8 level={level8}
xframe9 d10 d9 t3_10 t3_9 t2_10 t2_9 t1_10 t1_9 t0_10 t0_9 codeframe start={first+9*frame} code=9 level={level9}
xframe10 d11 d10 t3_11 t3_10 t2_11 t2_10 t1_11 t1_10 t0_11 t0_10 codeframe start={first+10*frame} code=10 level={level10}
xframe11 d12 d11 t3_12 t3_11 t2_12 t2_11 t1_12 t1_11 t0_12 t0_11 codeframe start={first+11*frame} code=11 level={level11}
xframe12 d13 d12 t3_13 t3_12 t2_13 t2_12 t1_13 t1_12 t0_13 t0_12 codeframe start={first+12*frame} code=12 level={level12}
xframe13 d14 d13 t3_14 t3_13 t2_14 t2_13 t1_14 t1_13 t0_14 t0_13 codeframe start={first+13*frame} code=13 level={level13}
xframe14 d15 d14 t3_15 t3_14 t2_15 t2_14 t1_15 t1_14 t0_15 t0_14 codeframe start={first+14*frame} code=14 level={level14}
xframe15 drive d15 trim3_src t3_15 trim2_src t2_15 trim1_src t1_15 trim0_src t0_15 codeframe start={first+15*frame} code=15 level={level15}

* DRIVE AND TRIM INPUTS
* 10 Ohm, so that the reset device, which r keeps on while det2 stays high, pulls mem down by
* under 1 mV. Through 100 Ohm it pulled mem 5 mV back, below the switching point when the
* rest lies within 5 mV of it, and the loop fired again every few us.
rdrive drive mem 10
rtrim3 trim3_src trim3 1k
rtrim2 trim2_src trim2 1k
rtrim1 trim1_src trim1 1k
rtrim0 trim0_src trim0 1k

.save i(vdet) v(mem) v(xcore.det2) v(trim3) v(trim2) v(trim1) v(trim0) v(xcore.hold)

.control
set wr_singlescale
set wr_vecnames
let half = vsup_c / 2

* SEARCH
let stop = first_c + ncodes_c * frame_search_c
tran 10n $&stop 0 0.5u uic
let k = 0
while k < ncodes_c
  let from = first_c + k * frame_search_c
  let to = from + frame_search_c
  meas tran switch_v find v(mem) when v(xcore.det2)=$&half rise=1 from=$&from to=$&to
  alterparam level$&k = $&switch_v
  let k = k + 1
end

* SLOW RAMP AND REST, the same sample
alterparam searching = 0
reset
let stop = first_c + ncodes_c * frame_slow_c
tran 10n $&stop 0 0.5u uic
wrdata detector.txt i(vdet) v(mem) v(xcore.det2) v(trim3) v(trim2) v(trim1) v(trim0) v(xcore.hold)
echo "first_s $&first_c" > detector_frames.txt
echo "frame_s $&frame_slow_c" >> detector_frames.txt
echo "frames $&ncodes_c" >> detector_frames.txt
echo "ramp_start_s $&ramp_start_c" >> detector_frames.txt
echo "ramp_s $&slow_ramp_c" >> detector_frames.txt
echo "rest_s $&rest_c" >> detector_frames.txt
echo "detector_runs = 1"
.endc
.end
