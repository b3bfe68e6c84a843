Rouvel crowbar: current of vdd_det while mem ramps at 1 V/ms to the switching point and rests there, every code

.include ../cells/core.spice
.include lib/synapse.sp

.csparam vsup_c={vdd}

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

* FRAMES: after the power-up, code k is tried from 80+130k us for 130 us
* For the first 2 us of a frame the drive is held at 0.15 V. It then rises at 20 V/ms until det2
* crosses half supply, and that level (the switching point and up to some 30 mV of delay at ss) is
* held. 2 us later the drive starts again 80 mV below the held level, rises at 1 V/ms and stops where det2
* crosses: the membrane then rests at the switching point, the firing loop nudging it about that
* level, for the rest of the frame. The sequencer is the bench's own behavioural logic.
.param half={vdd / 2}
vinit init 0 pwl(0 1 80u 1 80.01u 0)
vframe frame 0 pulse(0 1 80u 10n 10n 2u 130u)
bctl ctl 0 v = max(v(init), v(frame))
* found: set where det2 first crosses in the frame
cfound found 0 1p
bfound 0 found i = v(ctl) > 0.5 ? -v(found) * 1e-5 : (v(xcore.det2) > half ? (1 - v(found)) * 1e-5 : 0)
* level: the drive, tracked until found, then held
clevel level 0 1p
blevel 0 level i = v(found) < 0.5 ? (v(ramp) - v(level)) * 1e-5 : 0
* since: time since found, 1 V per us
csince since 0 1p
bsince 0 since i = v(found) > 0.5 ? 1u : -v(since) * 1e-5
cramp ramp 0 1p
bramp 0 ramp i = v(ctl) > 0.5 ? (0.15 - v(ramp)) * 1e-5 : (v(found) < 0.5 ? 20n : (v(since) < 2 ? (v(level) - 0.08 - v(ramp)) * 1e-5 : (v(xcore.det2) < half ? 1n : 0)))
* the drive reaches mem through 100 Ohm
edrive drive 0 ramp 0 1
rdrive drive mem 100

* TRIM: square waves whose periods double with the bit, switching 0.1 us into each frame
vtrim0 trim0_src 0 pulse(0 {vdd} 210.1u 2n 2n 129.996u 260u)
vtrim1 trim1_src 0 pulse(0 {vdd} 340.1u 2n 2n 259.996u 520u)
vtrim2 trim2_src 0 pulse(0 {vdd} 600.1u 2n 2n 519.996u 1040u)
vtrim3 trim3_src 0 pulse(0 {vdd} 1120.1u 2n 2n 1039.996u 2080u)
rtrim3 trim3_src trim3 1k
rtrim2 trim2_src trim2 1k
rtrim1 trim1_src trim1 1k
rtrim0 trim0_src trim0 1k

.tran 10n 2160u 0 50n uic

.control
set wr_singlescale
set wr_vecnames
run
wrdata detector.txt i(vdet) v(mem) v(xcore.det2) v(trim3) v(trim2) v(trim1) v(trim0) v(found) v(since)
echo "detector_runs = 1"
.endc
.end
