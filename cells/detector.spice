.subckt detector vdd_det vss mem vbp trim3 trim2 trim1 trim0 det2
* junction areas from the kit's z1/z2 computation (as=0 default)

* STAGE 1 SOURCE
* 14 nA: 1.4 times the bias master (2u/10u at 10 nA), same length for a true ratio
xsource1 det1 vbp vdd_det vdd_det sg13_lv_pmos w=2.8u l=10u

* INPUT STACK
* 52 series units of 0.15u/1u with gates on mem. A short unit keeps its pocket
* implant, so the stack reaches the switching point with about a third of the gate
* area of one long device. The stack holds 8-12 fC at the switching point.
* base, 7 units
xin1 det1 mem in1 vss sg13_lv_nmos w=0.15u l=1u
xin2 in1 mem in2 vss sg13_lv_nmos w=0.15u l=1u
xin3 in2 mem in3 vss sg13_lv_nmos w=0.15u l=1u
xin4 in3 mem in4 vss sg13_lv_nmos w=0.15u l=1u
xin5 in4 mem in5 vss sg13_lv_nmos w=0.15u l=1u
xin6 in5 mem in6 vss sg13_lv_nmos w=0.15u l=1u
xin7 in6 mem seg0 vss sg13_lv_nmos w=0.15u l=1u
* bit0 segment, 3 units, shorted while trim0 is high
xin8 seg0 mem in8 vss sg13_lv_nmos w=0.15u l=1u
xin9 in8 mem in9 vss sg13_lv_nmos w=0.15u l=1u
xin10 in9 mem seg1 vss sg13_lv_nmos w=0.15u l=1u
* bit1 segment, 6 units, shorted while trim1 is high
xin11 seg1 mem in11 vss sg13_lv_nmos w=0.15u l=1u
xin12 in11 mem in12 vss sg13_lv_nmos w=0.15u l=1u
xin13 in12 mem in13 vss sg13_lv_nmos w=0.15u l=1u
xin14 in13 mem in14 vss sg13_lv_nmos w=0.15u l=1u
xin15 in14 mem in15 vss sg13_lv_nmos w=0.15u l=1u
xin16 in15 mem seg2 vss sg13_lv_nmos w=0.15u l=1u
* bit2 segment, 12 units, shorted while trim2 is high
xin17 seg2 mem in17 vss sg13_lv_nmos w=0.15u l=1u
xin18 in17 mem in18 vss sg13_lv_nmos w=0.15u l=1u
xin19 in18 mem in19 vss sg13_lv_nmos w=0.15u l=1u
xin20 in19 mem in20 vss sg13_lv_nmos w=0.15u l=1u
xin21 in20 mem in21 vss sg13_lv_nmos w=0.15u l=1u
xin22 in21 mem in22 vss sg13_lv_nmos w=0.15u l=1u
xin23 in22 mem in23 vss sg13_lv_nmos w=0.15u l=1u
xin24 in23 mem in24 vss sg13_lv_nmos w=0.15u l=1u
xin25 in24 mem in25 vss sg13_lv_nmos w=0.15u l=1u
xin26 in25 mem in26 vss sg13_lv_nmos w=0.15u l=1u
xin27 in26 mem in27 vss sg13_lv_nmos w=0.15u l=1u
xin28 in27 mem seg3 vss sg13_lv_nmos w=0.15u l=1u
* bit3 segment, 24 units, shorted while trim3 is high
xin29 seg3 mem in29 vss sg13_lv_nmos w=0.15u l=1u
xin30 in29 mem in30 vss sg13_lv_nmos w=0.15u l=1u
xin31 in30 mem in31 vss sg13_lv_nmos w=0.15u l=1u
xin32 in31 mem in32 vss sg13_lv_nmos w=0.15u l=1u
xin33 in32 mem in33 vss sg13_lv_nmos w=0.15u l=1u
xin34 in33 mem in34 vss sg13_lv_nmos w=0.15u l=1u
xin35 in34 mem in35 vss sg13_lv_nmos w=0.15u l=1u
xin36 in35 mem in36 vss sg13_lv_nmos w=0.15u l=1u
xin37 in36 mem in37 vss sg13_lv_nmos w=0.15u l=1u
xin38 in37 mem in38 vss sg13_lv_nmos w=0.15u l=1u
xin39 in38 mem in39 vss sg13_lv_nmos w=0.15u l=1u
xin40 in39 mem in40 vss sg13_lv_nmos w=0.15u l=1u
xin41 in40 mem in41 vss sg13_lv_nmos w=0.15u l=1u
xin42 in41 mem in42 vss sg13_lv_nmos w=0.15u l=1u
xin43 in42 mem in43 vss sg13_lv_nmos w=0.15u l=1u
xin44 in43 mem in44 vss sg13_lv_nmos w=0.15u l=1u
xin45 in44 mem in45 vss sg13_lv_nmos w=0.15u l=1u
xin46 in45 mem in46 vss sg13_lv_nmos w=0.15u l=1u
xin47 in46 mem in47 vss sg13_lv_nmos w=0.15u l=1u
xin48 in47 mem in48 vss sg13_lv_nmos w=0.15u l=1u
xin49 in48 mem in49 vss sg13_lv_nmos w=0.15u l=1u
xin50 in49 mem in50 vss sg13_lv_nmos w=0.15u l=1u
xin51 in50 mem in51 vss sg13_lv_nmos w=0.15u l=1u
xin52 in51 mem vss vss sg13_lv_nmos w=0.15u l=1u

* TRIM SWITCHES
* minimum length, gates on the trim bits; off, they leak pA against 14 nA
xswitch0 seg0 trim0 seg1 vss sg13_lv_nmos w=0.3u l=0.13u
xswitch1 seg1 trim1 seg2 vss sg13_lv_nmos w=0.3u l=0.13u
xswitch2 seg2 trim2 seg3 vss sg13_lv_nmos w=0.3u l=0.13u
xswitch3 seg3 trim3 vss vss sg13_lv_nmos w=0.3u l=0.13u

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
* Ten clamp units in series on vss: against the clamp and its foot (about nine
* units of length) this stack passes some 25 nA at the idle det1, holding det2
* at vss, and falls below Ib2 once the clamp carries under about 4 nA, that is
* once the input takes most of Ib1. Its source is on vss, not on the foot, so
* det2 idles at vss and the latch and the delay see a true low.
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
xwdet1 det1 vss cparasitic c=1f
xwfoot foot vss cparasitic c=1f
xwdet2 det2 vss cparasitic c=1f
xwseg0 seg0 vss cparasitic c=0.3f
xwseg1 seg1 vss cparasitic c=0.3f
xwseg2 seg2 vss cparasitic c=0.3f
xwseg3 seg3 vss cparasitic c=0.3f
.ends detector
