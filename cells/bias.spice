.subckt bias vdd vss vbp vbpc vbn vbs
* Junction areas come from the kit's own z1/z2 computation (as=0).

* MASTER
* vbp is the reference pin itself: the system sinks 10 nA from it
* unit for every vbp source: 1 nA per 0.2 um of width at l=10u
* vbp carries no MIM: its start-up is 10 nA slewing the gates on it, and the
* gates already tie it to vdd while the supply ramps.
xmaster vbp vbp vdd vdd sg13_lv_pmos w=2u l=10u

* VBN BRANCH
* The copy's 10 nA is shared by eight fingers of the leak's own 0.3u x 30u device
* (xdiode, drain on vbnx) and two fingers wired as diodes (xdiodeb). xshift lifts
* vbnx a gate voltage above vbn, so the eight fingers run saturated like every
* copy of vbn; at ff_hot vbn sits near 50 mV, where a plain diode is not
* saturated and its copies ran 20 % high. Only the two diode fingers still see
* their drain at vbn, so the error shrinks to about 3 %.
xcopy vbnx vbp vdd vdd sg13_lv_pmos w=2u l=10u
xdiode vbnx vbn vss vss sg13_lv_nmos w=2.4u l=30u ng=8
xshift vbnx vbnx vbn vss sg13_lv_nmos w=0.3u l=30u
xdiodeb vbn vbn vss vss sg13_lv_nmos w=0.6u l=30u ng=2

* CASCODE BIAS
* 4 nA through two stacked weak diodes puts vbpc about 0.6-0.9 V below vdd,
* low enough to open the mirror's pin devices at 200 nA.
xpcsink vbpc vbn vss vss sg13_lv_nmos w=1.2u l=30u ng=4
xpcupper vbpc_mid vbpc_mid vdd vdd sg13_lv_pmos w=0.5u l=20u
xpclower vbpc vbpc vbpc_mid vdd sg13_lv_pmos w=0.5u l=20u

* STANDING LINE
* vbs feeds the summing mirror's 0.1 nA standing sinks and their cancel sink,
* on its own line so that their gate area stays off vbn. 4 nA into four fingers
* puts vbs 0.8-2.6 mV above vbn (7 mV at ff_hot, where only vbn has the split
* diode). The source is narrow and short to keep its gate off vbp: 19 um2
* where a 4u x 50u source put 200 um2 on it and slowed the whole start-up.
xstandsource vbs vbp vdd vdd sg13_lv_pmos w=1.2u l=16u
xstanddiode vbs vbs vss vss sg13_lv_nmos w=1.2u l=30u ng=4

* START-UP BOOST
* vbn and vbs must charge some pF of 30 um gates, 4 to 10 nA at a time. While go
* is high, a short copy of vbp (about 0.1 uA) feeds both lines. go starts high
* through its MIM and is held there by goupsrc (2 nA) until the five fingers of
* xgodone, copies of vbn, draw more: then go falls, gob cuts goup and the boost,
* and go stays at vss. The boost flows only with iref present, since its source
* is a copy of vbp, and once go has fallen the block draws nothing.
* At ff_hot the fingers' leakage keeps go low from the start and the lines charge
* without the boost, which they do fastest at that corner.
xgoinvp gob go vdd vdd sg13_lv_pmos w=0.15u l=0.5u
xgoinvn gob go vss vss sg13_lv_nmos w=0.3u l=0.13u
* long switch: a short one leaks 2 nA at ff_hot into the lines once off
xboostoff boostsrc gob vdd vdd sg13_lv_pmos w=0.3u l=5u
xboost boost vbp boostsrc vdd sg13_lv_pmos w=2u l=0.5u
xboostsw vbn go boost vss sg13_lv_nmos w=1u l=0.13u
xboostsws vbs go boost vss sg13_lv_nmos w=1u l=0.13u
xgodone go vbn vss vss sg13_lv_nmos w=1.5u l=30u ng=5
xgoupsrc goup vbp vdd vdd sg13_lv_pmos w=0.4u l=10u
xgoup go gob goup vdd sg13_lv_pmos w=0.3u l=1u
xgocap vdd go cap_cmim w=3u l=3u

* DECOUPLING
* Gate-drain kicks from the firing loop land on vbn, whose only conductance is
* some 0.3 uS at 10 nA.
xdecn vbn vss cap_cmim w=6u l=6u

* WIRE LOADS
* vbp and vbn run across the core, about 8 fF each
xwvbp vbp vss cparasitic c=8f
xwvbn vbn vss cparasitic c=8f
xwvbnx vbnx vss cparasitic c=1f
xwmid vbpc_mid vss cparasitic c=1f
xwvbpc vbpc vss cparasitic c=3f
xwvbs vbs vss cparasitic c=2f
xwboost boost vss cparasitic c=1f
xwboostsrc boostsrc vss cparasitic c=1f
xwgo go vss cparasitic c=1f
xwgob gob vss cparasitic c=1f
xwgoup goup vss cparasitic c=1f
.ends bias
