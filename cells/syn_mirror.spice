.subckt syn_mirror vdd vss in1 in2 in3 in4 vbpc vbn vbs mem
* Junction areas come from the kit's own z1/z2 computation (as=0).

* MIRROR
* A small pair: its gates swing some 0.15 V between idle and a pulse, and the
* charge they hold reaches mem only after the pulse. 0.8u keeps the copy of the
* standing current within about 0.03 nA (1 sigma).
xdiode sum sum vdd vdd sg13_lv_pmos w=0.8u l=2.5u
xout drain sum vdd vdd sg13_lv_pmos w=0.8u l=2.5u
* Small: at ff_hot an 8u x 2u cascode put some 20 pA of drain leakage into mem.
xcascode mem vbpc drain vdd sg13_lv_pmos w=2u l=0.5u

* REGULATED PINS
* Each pin sits at the source of its pass device, whose gate (drive) is set by
* a push-pull pair with both gates on the pin. The pair's current is the tail,
* 4 nA from vbn. Its upper end is one NMOS diode below vdd, so the pin rests at
* vdd less an NMOS and a PMOS gate voltage (0.38 V at ss_cold, 0.90 V at
* ff_hot), which follows the mirror diode's own headroom over the corners.
* The MIMs hold both ends of the pair while a pulse starts or stops, so either
* side can then move drive with far more than the tail current.
* 0.1 nA standing current keeps the pass devices on while idle. It flows
* through the mirror, so it is kept small against the pair's mismatch.

* PIN 1
xshift1 vdd vdd upper1 vss sg13_lv_nmos w=1u l=2u
xpullup1 drive1 in1 upper1 vdd sg13_lv_pmos w=0.3u l=3u
xpulldown1 drive1 in1 lower1 vss sg13_lv_nmos w=2u l=0.5u
xtail1 lower1 vbn vss vss sg13_lv_nmos w=1.2u l=30u ng=4
xpass1 sum drive1 in1 vss sg13_lv_nmos w=1u l=0.3u
xcapupper1 vdd upper1 cap_cmim w=4u l=4u
xcaplower1 lower1 vss cap_cmim w=4u l=4u
xstandtop1 in1 vbn standing1_1 vss sg13_lv_nmos w=0.5u l=2u
xstand1_1 standing1_1 vbs standing1_2 vss sg13_lv_nmos w=0.3u l=30u
xstand1_2 standing1_2 vbs standing1_3 vss sg13_lv_nmos w=0.3u l=30u
xstand1_3 standing1_3 vbs standing1_4 vss sg13_lv_nmos w=0.3u l=30u
xstand1_4 standing1_4 vbs standing1_5 vss sg13_lv_nmos w=0.3u l=30u
xstand1_5 standing1_5 vbs standing1_6 vss sg13_lv_nmos w=0.3u l=30u
xstand1_6 standing1_6 vbs standing1_7 vss sg13_lv_nmos w=0.3u l=30u
xstand1_7 standing1_7 vbs standing1_8 vss sg13_lv_nmos w=0.3u l=30u
xstand1_8 standing1_8 vbs standing1_9 vss sg13_lv_nmos w=0.3u l=30u
xstand1_9 standing1_9 vbs standing1_10 vss sg13_lv_nmos w=0.3u l=30u
xstand1_10 standing1_10 vbs vss vss sg13_lv_nmos w=0.3u l=30u

* PIN 2
xshift2 vdd vdd upper2 vss sg13_lv_nmos w=1u l=2u
xpullup2 drive2 in2 upper2 vdd sg13_lv_pmos w=0.3u l=3u
xpulldown2 drive2 in2 lower2 vss sg13_lv_nmos w=2u l=0.5u
xtail2 lower2 vbn vss vss sg13_lv_nmos w=1.2u l=30u ng=4
xpass2 sum drive2 in2 vss sg13_lv_nmos w=1u l=0.3u
xcapupper2 vdd upper2 cap_cmim w=4u l=4u
xcaplower2 lower2 vss cap_cmim w=4u l=4u
xstandtop2 in2 vbn standing2_1 vss sg13_lv_nmos w=0.5u l=2u
xstand2_1 standing2_1 vbs standing2_2 vss sg13_lv_nmos w=0.3u l=30u
xstand2_2 standing2_2 vbs standing2_3 vss sg13_lv_nmos w=0.3u l=30u
xstand2_3 standing2_3 vbs standing2_4 vss sg13_lv_nmos w=0.3u l=30u
xstand2_4 standing2_4 vbs standing2_5 vss sg13_lv_nmos w=0.3u l=30u
xstand2_5 standing2_5 vbs standing2_6 vss sg13_lv_nmos w=0.3u l=30u
xstand2_6 standing2_6 vbs standing2_7 vss sg13_lv_nmos w=0.3u l=30u
xstand2_7 standing2_7 vbs standing2_8 vss sg13_lv_nmos w=0.3u l=30u
xstand2_8 standing2_8 vbs standing2_9 vss sg13_lv_nmos w=0.3u l=30u
xstand2_9 standing2_9 vbs standing2_10 vss sg13_lv_nmos w=0.3u l=30u
xstand2_10 standing2_10 vbs vss vss sg13_lv_nmos w=0.3u l=30u

* PIN 3
xshift3 vdd vdd upper3 vss sg13_lv_nmos w=1u l=2u
xpullup3 drive3 in3 upper3 vdd sg13_lv_pmos w=0.3u l=3u
xpulldown3 drive3 in3 lower3 vss sg13_lv_nmos w=2u l=0.5u
xtail3 lower3 vbn vss vss sg13_lv_nmos w=1.2u l=30u ng=4
xpass3 sum drive3 in3 vss sg13_lv_nmos w=1u l=0.3u
xcapupper3 vdd upper3 cap_cmim w=4u l=4u
xcaplower3 lower3 vss cap_cmim w=4u l=4u
xstandtop3 in3 vbn standing3_1 vss sg13_lv_nmos w=0.5u l=2u
xstand3_1 standing3_1 vbs standing3_2 vss sg13_lv_nmos w=0.3u l=30u
xstand3_2 standing3_2 vbs standing3_3 vss sg13_lv_nmos w=0.3u l=30u
xstand3_3 standing3_3 vbs standing3_4 vss sg13_lv_nmos w=0.3u l=30u
xstand3_4 standing3_4 vbs standing3_5 vss sg13_lv_nmos w=0.3u l=30u
xstand3_5 standing3_5 vbs standing3_6 vss sg13_lv_nmos w=0.3u l=30u
xstand3_6 standing3_6 vbs standing3_7 vss sg13_lv_nmos w=0.3u l=30u
xstand3_7 standing3_7 vbs standing3_8 vss sg13_lv_nmos w=0.3u l=30u
xstand3_8 standing3_8 vbs standing3_9 vss sg13_lv_nmos w=0.3u l=30u
xstand3_9 standing3_9 vbs standing3_10 vss sg13_lv_nmos w=0.3u l=30u
xstand3_10 standing3_10 vbs vss vss sg13_lv_nmos w=0.3u l=30u

* PIN 4
xshift4 vdd vdd upper4 vss sg13_lv_nmos w=1u l=2u
xpullup4 drive4 in4 upper4 vdd sg13_lv_pmos w=0.3u l=3u
xpulldown4 drive4 in4 lower4 vss sg13_lv_nmos w=2u l=0.5u
xtail4 lower4 vbn vss vss sg13_lv_nmos w=1.2u l=30u ng=4
xpass4 sum drive4 in4 vss sg13_lv_nmos w=1u l=0.3u
xcapupper4 vdd upper4 cap_cmim w=4u l=4u
xcaplower4 lower4 vss cap_cmim w=4u l=4u
xstandtop4 in4 vbn standing4_1 vss sg13_lv_nmos w=0.5u l=2u
xstand4_1 standing4_1 vbs standing4_2 vss sg13_lv_nmos w=0.3u l=30u
xstand4_2 standing4_2 vbs standing4_3 vss sg13_lv_nmos w=0.3u l=30u
xstand4_3 standing4_3 vbs standing4_4 vss sg13_lv_nmos w=0.3u l=30u
xstand4_4 standing4_4 vbs standing4_5 vss sg13_lv_nmos w=0.3u l=30u
xstand4_5 standing4_5 vbs standing4_6 vss sg13_lv_nmos w=0.3u l=30u
xstand4_6 standing4_6 vbs standing4_7 vss sg13_lv_nmos w=0.3u l=30u
xstand4_7 standing4_7 vbs standing4_8 vss sg13_lv_nmos w=0.3u l=30u
xstand4_8 standing4_8 vbs standing4_9 vss sg13_lv_nmos w=0.3u l=30u
xstand4_9 standing4_9 vbs standing4_10 vss sg13_lv_nmos w=0.3u l=30u
xstand4_10 standing4_10 vbs vss vss sg13_lv_nmos w=0.3u l=30u

* CANCEL
* four fingers of the standing sink take the 0.4 nA back off mem
xcanceltop mem vbn cancel1 vss sg13_lv_nmos w=2u l=2u ng=4
xcancel1 cancel1 vbs cancel2 vss sg13_lv_nmos w=0.6u l=30u ng=2
xcancel2 cancel2 vbs cancel3 vss sg13_lv_nmos w=0.6u l=30u ng=2
xcancel3 cancel3 vbs cancel4 vss sg13_lv_nmos w=0.6u l=30u ng=2
xcancel4 cancel4 vbs cancel5 vss sg13_lv_nmos w=0.6u l=30u ng=2
xcancel5 cancel5 vbs vss vss sg13_lv_nmos w=0.6u l=30u ng=2

* WIRE LOADS
xwsum sum vss cparasitic c=2f
xwdrain drain vss cparasitic c=1f
xwdrive1 drive1 vss cparasitic c=0.3f
xwdrive2 drive2 vss cparasitic c=0.3f
xwdrive3 drive3 vss cparasitic c=0.3f
xwdrive4 drive4 vss cparasitic c=0.3f
.ends syn_mirror
