* Third trim-law attempt, candidate A: the detector that the trim law note (attempt 3) records.
* It is not the neuron's detector (cells/detector.spice is); it is kept so that its figures can
* be rerun: make detector-law DETECTOR=doc/notes/trim-law-3-detector.spice MIM_SIDE=7.8u
* LAW_DIR=build/law3. In the neuron it went with a 7.8u x 7.8u membrane MIM (about 92 fF): the
* active input units hold much of the charge to fire (16 to 64 units of gate on mem), so the MIM
* was sized with them to centre the law.
.subckt detector vdd_det vss mem vbp trim3 trim2 trim1 trim0 det2
* junction areas from the kit's z1/z2 computation (as=0 default)

* TRIM BIT COMPLEMENTS
* minimum length: at ff_hot a 0.15u/0.5u NMOS here leaked 3.3 nA into vdd_det, since long lv
* devices have the lower threshold
xinvp0 trim0_b trim0 vdd_det vdd_det sg13_lv_pmos w=0.3u l=0.13u
xinvn0 trim0_b trim0 vss vss sg13_lv_nmos w=0.15u l=0.13u
xinvp1 trim1_b trim1 vdd_det vdd_det sg13_lv_pmos w=0.3u l=0.13u
xinvn1 trim1_b trim1 vss vss sg13_lv_nmos w=0.15u l=0.13u
xinvp2 trim2_b trim2 vdd_det vdd_det sg13_lv_pmos w=0.3u l=0.13u
xinvn2 trim2_b trim2 vss vss sg13_lv_nmos w=0.15u l=0.13u
xinvp3 trim3_b trim3 vdd_det vdd_det sg13_lv_pmos w=0.3u l=0.13u
xinvn3 trim3_b trim3 vss vss sg13_lv_nmos w=0.15u l=0.13u

* STAGE 1 SOURCE
* about 6.6 nA at codes 1111; 1.42u at the bias master's 10 um length (2u/10u at 10 nA)
xsource1 det1 vbp vdd_det vdd_det sg13_lv_pmos w=1.42u l=10u

* CURRENT FINGERS
* Each finger joins stage 1 while its bit is low, so a bit scales the stack's current along
* with its length. 0.5 um wide and set by length: narrower sources drift from the master at
* the corners. About 0.3, 0.6, 1.1 and 0.8 nA; bit 3 takes less than its binary share because
* its segment alone already moves the charge by eight steps.
xfinger0 finger0 vbp vdd_det vdd_det sg13_lv_pmos w=0.5u l=109u
xpass0 finger0 trim0_b det1 vss sg13_lv_nmos w=0.3u l=0.13u
xfinger1 finger1 vbp vdd_det vdd_det sg13_lv_pmos w=0.5u l=47.6u
xpass1 finger1 trim1_b det1 vss sg13_lv_nmos w=0.3u l=0.13u
xfinger2 finger2 vbp vdd_det vdd_det sg13_lv_pmos w=0.5u l=27.7u
xpass2 finger2 trim2_b det1 vss sg13_lv_nmos w=0.3u l=0.13u
xfinger3 finger3 vbp vdd_det vdd_det sg13_lv_pmos w=0.5u l=41u
xpass3 finger3 trim3_b det1 vss sg13_lv_nmos w=0.3u l=0.13u

* INPUT STACK
* 64 series units of 0.15u/1u. The 16 base units always have their gates on mem. Each
* segment below them has its own gate line: while its bit is low the line is mem, while
* it is high the segment is shorted and its gates sit at vss. A shorted segment thus neither
* holds gate charge on mem nor loads the stack's inner nodes with an inverted channel (with
* the gates left on mem, the shorted units slowed the long codes by 10 fC and broke the
* law's monotonicity). The charge to fire grows almost linearly with the active length,
* through the gate charge and the stack's transit.
* base, 16 units
xin1 det1 mem in1 vss sg13_lv_nmos w=0.15u l=1u
xin2 in1 mem in2 vss sg13_lv_nmos w=0.15u l=1u
xin3 in2 mem in3 vss sg13_lv_nmos w=0.15u l=1u
xin4 in3 mem in4 vss sg13_lv_nmos w=0.15u l=1u
xin5 in4 mem in5 vss sg13_lv_nmos w=0.15u l=1u
xin6 in5 mem in6 vss sg13_lv_nmos w=0.15u l=1u
xin7 in6 mem in7 vss sg13_lv_nmos w=0.15u l=1u
xin8 in7 mem in8 vss sg13_lv_nmos w=0.15u l=1u
xin9 in8 mem in9 vss sg13_lv_nmos w=0.15u l=1u
xin10 in9 mem in10 vss sg13_lv_nmos w=0.15u l=1u
xin11 in10 mem in11 vss sg13_lv_nmos w=0.15u l=1u
xin12 in11 mem in12 vss sg13_lv_nmos w=0.15u l=1u
xin13 in12 mem in13 vss sg13_lv_nmos w=0.15u l=1u
xin14 in13 mem in14 vss sg13_lv_nmos w=0.15u l=1u
xin15 in14 mem in15 vss sg13_lv_nmos w=0.15u l=1u
xin16 in15 mem seg0 vss sg13_lv_nmos w=0.15u l=1u
* bit0 segment, 3 units
xin17 seg0 gate0 in17 vss sg13_lv_nmos w=0.15u l=1u
xin18 in17 gate0 in18 vss sg13_lv_nmos w=0.15u l=1u
xin19 in18 gate0 seg1 vss sg13_lv_nmos w=0.15u l=1u
* bit1 segment, 6 units
xin20 seg1 gate1 in20 vss sg13_lv_nmos w=0.15u l=1u
xin21 in20 gate1 in21 vss sg13_lv_nmos w=0.15u l=1u
xin22 in21 gate1 in22 vss sg13_lv_nmos w=0.15u l=1u
xin23 in22 gate1 in23 vss sg13_lv_nmos w=0.15u l=1u
xin24 in23 gate1 in24 vss sg13_lv_nmos w=0.15u l=1u
xin25 in24 gate1 seg2 vss sg13_lv_nmos w=0.15u l=1u
* bit2 segment, 12 units
xin26 seg2 gate2 in26 vss sg13_lv_nmos w=0.15u l=1u
xin27 in26 gate2 in27 vss sg13_lv_nmos w=0.15u l=1u
xin28 in27 gate2 in28 vss sg13_lv_nmos w=0.15u l=1u
xin29 in28 gate2 in29 vss sg13_lv_nmos w=0.15u l=1u
xin30 in29 gate2 in30 vss sg13_lv_nmos w=0.15u l=1u
xin31 in30 gate2 in31 vss sg13_lv_nmos w=0.15u l=1u
xin32 in31 gate2 in32 vss sg13_lv_nmos w=0.15u l=1u
xin33 in32 gate2 in33 vss sg13_lv_nmos w=0.15u l=1u
xin34 in33 gate2 in34 vss sg13_lv_nmos w=0.15u l=1u
xin35 in34 gate2 in35 vss sg13_lv_nmos w=0.15u l=1u
xin36 in35 gate2 in36 vss sg13_lv_nmos w=0.15u l=1u
xin37 in36 gate2 seg3 vss sg13_lv_nmos w=0.15u l=1u
* bit3 segment, 27 units
xin38 seg3 gate3 in38 vss sg13_lv_nmos w=0.15u l=1u
xin39 in38 gate3 in39 vss sg13_lv_nmos w=0.15u l=1u
xin40 in39 gate3 in40 vss sg13_lv_nmos w=0.15u l=1u
xin41 in40 gate3 in41 vss sg13_lv_nmos w=0.15u l=1u
xin42 in41 gate3 in42 vss sg13_lv_nmos w=0.15u l=1u
xin43 in42 gate3 in43 vss sg13_lv_nmos w=0.15u l=1u
xin44 in43 gate3 in44 vss sg13_lv_nmos w=0.15u l=1u
xin45 in44 gate3 in45 vss sg13_lv_nmos w=0.15u l=1u
xin46 in45 gate3 in46 vss sg13_lv_nmos w=0.15u l=1u
xin47 in46 gate3 in47 vss sg13_lv_nmos w=0.15u l=1u
xin48 in47 gate3 in48 vss sg13_lv_nmos w=0.15u l=1u
xin49 in48 gate3 in49 vss sg13_lv_nmos w=0.15u l=1u
xin50 in49 gate3 in50 vss sg13_lv_nmos w=0.15u l=1u
xin51 in50 gate3 in51 vss sg13_lv_nmos w=0.15u l=1u
xin52 in51 gate3 in52 vss sg13_lv_nmos w=0.15u l=1u
xin53 in52 gate3 in53 vss sg13_lv_nmos w=0.15u l=1u
xin54 in53 gate3 in54 vss sg13_lv_nmos w=0.15u l=1u
xin55 in54 gate3 in55 vss sg13_lv_nmos w=0.15u l=1u
xin56 in55 gate3 in56 vss sg13_lv_nmos w=0.15u l=1u
xin57 in56 gate3 in57 vss sg13_lv_nmos w=0.15u l=1u
xin58 in57 gate3 in58 vss sg13_lv_nmos w=0.15u l=1u
xin59 in58 gate3 in59 vss sg13_lv_nmos w=0.15u l=1u
xin60 in59 gate3 in60 vss sg13_lv_nmos w=0.15u l=1u
xin61 in60 gate3 in61 vss sg13_lv_nmos w=0.15u l=1u
xin62 in61 gate3 in62 vss sg13_lv_nmos w=0.15u l=1u
xin63 in62 gate3 in63 vss sg13_lv_nmos w=0.15u l=1u
xin64 in63 gate3 vss vss sg13_lv_nmos w=0.15u l=1u

* TRIM LEGS
* per bit: the segment short, the gate line's pass from mem and its pull-down. The pass and
* the pull-down touch mem, so each is a pair of short devices in series, as the reset device
* is: a single 0.15u/0.5u pull-down leaked 5 nA off mem at ff_hot with mem at 0.9 V.
xswitch0 seg0 trim0 seg1 vss sg13_lv_nmos w=0.3u l=0.13u
xgatepass0a mem trim0_b pass0 vss sg13_lv_nmos w=0.3u l=0.13u
xgatepass0b pass0 trim0_b gate0 vss sg13_lv_nmos w=0.3u l=0.13u
xgateoff0a gate0 trim0 off0 vss sg13_lv_nmos w=0.3u l=0.13u
xgateoff0b off0 trim0 vss vss sg13_lv_nmos w=0.3u l=0.13u
xswitch1 seg1 trim1 seg2 vss sg13_lv_nmos w=0.3u l=0.13u
xgatepass1a mem trim1_b pass1 vss sg13_lv_nmos w=0.3u l=0.13u
xgatepass1b pass1 trim1_b gate1 vss sg13_lv_nmos w=0.3u l=0.13u
xgateoff1a gate1 trim1 off1 vss sg13_lv_nmos w=0.3u l=0.13u
xgateoff1b off1 trim1 vss vss sg13_lv_nmos w=0.3u l=0.13u
xswitch2 seg2 trim2 seg3 vss sg13_lv_nmos w=0.3u l=0.13u
xgatepass2a mem trim2_b pass2 vss sg13_lv_nmos w=0.3u l=0.13u
xgatepass2b pass2 trim2_b gate2 vss sg13_lv_nmos w=0.3u l=0.13u
xgateoff2a gate2 trim2 off2 vss sg13_lv_nmos w=0.3u l=0.13u
xgateoff2b off2 trim2 vss vss sg13_lv_nmos w=0.3u l=0.13u
xswitch3 seg3 trim3 vss vss sg13_lv_nmos w=0.3u l=0.13u
xgatepass3a mem trim3_b pass3 vss sg13_lv_nmos w=0.3u l=0.13u
xgatepass3b pass3 trim3_b gate3 vss sg13_lv_nmos w=0.3u l=0.13u
xgateoff3a gate3 trim3 off3 vss sg13_lv_nmos w=0.3u l=0.13u
xgateoff3b off3 trim3 vss vss sg13_lv_nmos w=0.3u l=0.13u

* CLAMP
* The clamp holds det1 a few tens of mV above the trip of stage 2, so det1
* never swings to the rail. Its foot keeps det1 above 0.15 V at ff_hot, where
* the input stack would otherwise leave saturation.
xclamp1 det1 det1 clamp1 vss sg13_lv_nmos w=0.15u l=0.5u
xclamp2 clamp1 det1 clamp2 vss sg13_lv_nmos w=0.15u l=0.5u
xclamp3 clamp2 det1 clamp3 vss sg13_lv_nmos w=0.15u l=0.5u
xclamp4 clamp3 det1 clamp4 vss sg13_lv_nmos w=0.15u l=0.5u
xclamp5 clamp4 det1 clamp5 vss sg13_lv_nmos w=0.15u l=0.5u
xclamp6 clamp5 det1 foot vss sg13_lv_nmos w=0.15u l=0.5u
xfoot foot foot vss vss sg13_lv_nmos w=0.15u l=6u

* STAGE 2 INPUT
* Ten clamp units in series on vss: against the clamp and its foot this stack passes some
* 25 nA at the idle det1, holding det2 at vss, and falls below Ib2 once the clamp carries
* under about 4 nA. Its source is on vss, so the latch and the delay see a true low.
xinput2_1 det2 det1 in2_1 vss sg13_lv_nmos w=0.15u l=0.5u
xinput2_2 in2_1 det1 in2_2 vss sg13_lv_nmos w=0.15u l=0.5u
xinput2_3 in2_2 det1 in2_3 vss sg13_lv_nmos w=0.15u l=0.5u
xinput2_4 in2_3 det1 in2_4 vss sg13_lv_nmos w=0.15u l=0.5u
xinput2_5 in2_4 det1 in2_5 vss sg13_lv_nmos w=0.15u l=0.5u
xinput2_6 in2_5 det1 in2_6 vss sg13_lv_nmos w=0.15u l=0.5u
xinput2_7 in2_6 det1 in2_7 vss sg13_lv_nmos w=0.15u l=0.5u
xinput2_8 in2_7 det1 in2_8 vss sg13_lv_nmos w=0.15u l=0.5u
xinput2_9 in2_8 det1 in2_9 vss sg13_lv_nmos w=0.15u l=0.5u
xinput2_10 in2_9 det1 vss vss sg13_lv_nmos w=0.15u l=0.5u

* STAGE 2 SOURCE
* 8 nA, sized for the det2 edge into the latch rather than for idle current
xsource2 det2 vbp vdd_det vdd_det sg13_lv_pmos w=1.6u l=10u

* WIRE LOADS (estimates)
* 1 fF on every node, the stack's inner nodes included
xwdet1 det1 vss cparasitic c=1f
xwdet2 det2 vss cparasitic c=1f
xwfoot foot vss cparasitic c=1f
xwfinger0 finger0 vss cparasitic c=1f
xwfinger1 finger1 vss cparasitic c=1f
xwfinger2 finger2 vss cparasitic c=1f
xwfinger3 finger3 vss cparasitic c=1f
xwtrim0_b trim0_b vss cparasitic c=1f
xwtrim1_b trim1_b vss cparasitic c=1f
xwtrim2_b trim2_b vss cparasitic c=1f
xwtrim3_b trim3_b vss cparasitic c=1f
xwgate0 gate0 vss cparasitic c=1f
xwgate1 gate1 vss cparasitic c=1f
xwgate2 gate2 vss cparasitic c=1f
xwgate3 gate3 vss cparasitic c=1f
xwpass0 pass0 vss cparasitic c=1f
xwpass1 pass1 vss cparasitic c=1f
xwpass2 pass2 vss cparasitic c=1f
xwpass3 pass3 vss cparasitic c=1f
xwoff0 off0 vss cparasitic c=1f
xwoff1 off1 vss cparasitic c=1f
xwoff2 off2 vss cparasitic c=1f
xwoff3 off3 vss cparasitic c=1f
xwclamp1 clamp1 vss cparasitic c=1f
xwclamp2 clamp2 vss cparasitic c=1f
xwclamp3 clamp3 vss cparasitic c=1f
xwclamp4 clamp4 vss cparasitic c=1f
xwclamp5 clamp5 vss cparasitic c=1f
xwin2_1 in2_1 vss cparasitic c=1f
xwin2_2 in2_2 vss cparasitic c=1f
xwin2_3 in2_3 vss cparasitic c=1f
xwin2_4 in2_4 vss cparasitic c=1f
xwin2_5 in2_5 vss cparasitic c=1f
xwin2_6 in2_6 vss cparasitic c=1f
xwin2_7 in2_7 vss cparasitic c=1f
xwin2_8 in2_8 vss cparasitic c=1f
xwin2_9 in2_9 vss cparasitic c=1f
xwin1 in1 vss cparasitic c=1f
xwin2 in2 vss cparasitic c=1f
xwin3 in3 vss cparasitic c=1f
xwin4 in4 vss cparasitic c=1f
xwin5 in5 vss cparasitic c=1f
xwin6 in6 vss cparasitic c=1f
xwin7 in7 vss cparasitic c=1f
xwin8 in8 vss cparasitic c=1f
xwin9 in9 vss cparasitic c=1f
xwin10 in10 vss cparasitic c=1f
xwin11 in11 vss cparasitic c=1f
xwin12 in12 vss cparasitic c=1f
xwin13 in13 vss cparasitic c=1f
xwin14 in14 vss cparasitic c=1f
xwin15 in15 vss cparasitic c=1f
xwseg0 seg0 vss cparasitic c=1f
xwin17 in17 vss cparasitic c=1f
xwin18 in18 vss cparasitic c=1f
xwseg1 seg1 vss cparasitic c=1f
xwin20 in20 vss cparasitic c=1f
xwin21 in21 vss cparasitic c=1f
xwin22 in22 vss cparasitic c=1f
xwin23 in23 vss cparasitic c=1f
xwin24 in24 vss cparasitic c=1f
xwseg2 seg2 vss cparasitic c=1f
xwin26 in26 vss cparasitic c=1f
xwin27 in27 vss cparasitic c=1f
xwin28 in28 vss cparasitic c=1f
xwin29 in29 vss cparasitic c=1f
xwin30 in30 vss cparasitic c=1f
xwin31 in31 vss cparasitic c=1f
xwin32 in32 vss cparasitic c=1f
xwin33 in33 vss cparasitic c=1f
xwin34 in34 vss cparasitic c=1f
xwin35 in35 vss cparasitic c=1f
xwin36 in36 vss cparasitic c=1f
xwseg3 seg3 vss cparasitic c=1f
xwin38 in38 vss cparasitic c=1f
xwin39 in39 vss cparasitic c=1f
xwin40 in40 vss cparasitic c=1f
xwin41 in41 vss cparasitic c=1f
xwin42 in42 vss cparasitic c=1f
xwin43 in43 vss cparasitic c=1f
xwin44 in44 vss cparasitic c=1f
xwin45 in45 vss cparasitic c=1f
xwin46 in46 vss cparasitic c=1f
xwin47 in47 vss cparasitic c=1f
xwin48 in48 vss cparasitic c=1f
xwin49 in49 vss cparasitic c=1f
xwin50 in50 vss cparasitic c=1f
xwin51 in51 vss cparasitic c=1f
xwin52 in52 vss cparasitic c=1f
xwin53 in53 vss cparasitic c=1f
xwin54 in54 vss cparasitic c=1f
xwin55 in55 vss cparasitic c=1f
xwin56 in56 vss cparasitic c=1f
xwin57 in57 vss cparasitic c=1f
xwin58 in58 vss cparasitic c=1f
xwin59 in59 vss cparasitic c=1f
xwin60 in60 vss cparasitic c=1f
xwin61 in61 vss cparasitic c=1f
xwin62 in62 vss cparasitic c=1f
xwin63 in63 vss cparasitic c=1f
.ends detector
