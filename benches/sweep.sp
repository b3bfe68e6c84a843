Rouvel trim law: charge to fire under a constant 50 nA for all 16 codes, one frame a code

.include ../cells/core.spice
.include ../cells/neuron.spice
.include lib/synapse.sp

* FRAMES
* After the power-up, code k is tried in frame k: the first release at 40 us, then reset high for
* 2 us at the end of each frame, the code set 0.1 us into it, and the rest of the frame for firing.
* 4 us of firing leaves room for 160 fC at 50 nA, the highest code at ss. A code under some 80 fC
* fires a second time late in the frame, and after a spike r holds the membrane until det1 has
* recovered, some 1 us at ff; the 2 us reset lets that end before the next release. With 0.5 us
* the hold ran up to 0.5 us past the release and codes 10, 12 and 14 read 20 fC high at ff, 27 C,
* 1.2 V (the sweep frame note in doc/notes).
.param release=40u
.param reset=2u
.param frame=6u
.csparam vsup_c={vdd}
.csparam release_c={release}
.csparam frame_c={frame}
.csparam firing_c={frame - reset}

* SUPPLY AND REFERENCE
* The supply ramps over 10 us from an uncharged circuit (uic): the nA bias has no reliable DC
* operating point in ngspice, and reset is released 30 us after the ramp, past the slowest release
* of the power-on hold (about 20 us after the ramp at ss_cold; powerup bench).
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
vgate1 gate1_src 0 pwl(0 0 10u {vdd})
rgate1 gate1_src gate1 1k
rgate0 gate0 0 1k

* TRIM AND RESET
* The bits are square waves whose periods double with the bit. Reset is the sum of the power-up
* hold and the frame pulses, two sources in series that are never high together.
vtrim0 trim0_src 0 pulse(0 {vdd} {release+frame-reset+0.1u} 2n 2n {frame-2n} {2*frame})
vtrim1 trim1_src 0 pulse(0 {vdd} {release+2*frame-reset+0.1u} 2n 2n {2*frame-2n} {4*frame})
vtrim2 trim2_src 0 pulse(0 {vdd} {release+4*frame-reset+0.1u} 2n 2n {4*frame-2n} {8*frame})
vtrim3 trim3_src 0 pulse(0 {vdd} {release+8*frame-reset+0.1u} 2n 2n {8*frame-2n} {16*frame})
rtrim3 trim3_src trim3 1k
rtrim2 trim2_src trim2 1k
rtrim1 trim1_src trim1 1k
rtrim0 trim0_src trim0 1k
vrst_power rst_src rst_mid pwl(0 0 10u {vdd} {release} {vdd} {release+2n} 0)
vrst_frame rst_mid 0 pulse(0 {vdd} {release+frame-reset} 2n 2n {reset-2n} {frame})
rrst rst_src rst 1k

* SOLVER: the project's options and a 20 ns maximum step. At tt the law read within 0.25 fC of a
* run with a 0.1 fC charge tolerance and 100 ns steps at a 10 ns maximum step, and a 10 ns step
* took twice as long as 20 ns.
.tran 10n {release+16*frame} 0 20n uic

.control
set wr_singlescale
set wr_vecnames
run
wrdata sweep.txt i(vm1) v(spike) v(trim3) v(trim2) v(trim1) v(trim0) v(rst) v(xneuron.xcore.hold)
echo "release_s $&release_c" > sweep_frames.txt
echo "frame_s $&frame_c" >> sweep_frames.txt
echo "firing_s $&firing_c" >> sweep_frames.txt
echo "sweep_runs = 1"
.endc
.end
