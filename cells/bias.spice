.subckt bias vdd vss vbp vbpc vbn vbs
* Junction areas come from the kit's own z1/z2 computation (as=0).

* MASTER
* vbp is the reference pin itself: the system sinks 10 nA from it
* unit for every vbp source: 1 nA per 0.2 um of width at l=10u
xmaster vbp vbp vdd vdd sg13_lv_pmos w=2u l=10u

* VBN BRANCH
xcopy vbn vbp vdd vdd sg13_lv_pmos w=2u l=10u
* Ten fingers of the leak's own 0.3u x 30u device, so the leak ratio is set
* by finger count. The low density keeps vbn above 50 mV at ff_hot, where
* the lv NMOS carries nA near zero gate voltage.
xdiode vbn vbn vss vss sg13_lv_nmos w=3u l=30u ng=10

* CASCODE BIAS
* 4 nA through two stacked weak diodes puts vbpc about 0.6-0.9 V below vdd,
* low enough to open the mirror's pin devices at 200 nA.
xpcsink vbpc vbn vss vss sg13_lv_nmos w=1.2u l=30u ng=4
xpcupper vbpc_mid vbpc_mid vdd vdd sg13_lv_pmos w=0.5u l=20u
xpclower vbpc vbpc vbpc_mid vdd sg13_lv_pmos w=0.5u l=20u

* STANDING LINE
* vbs feeds the summing mirror's 0.1 nA standing sinks and their cancel sink.
* It is a copy of vbn on its own line, so that the sinks' gate area stays off
* vbn, from which the power-on hold times its release. 4 nA settles it before
* the hold lets go.
xstandsource vbs vbp vdd vdd sg13_lv_pmos w=4u l=50u
xstanddiode vbs vbs vss vss sg13_lv_nmos w=1.2u l=30u ng=4

* DECOUPLING
* Gate-drain kicks from the firing loop land on the two bias lines, whose only
* conductance is some 0.3 uS at 10 nA. A MIM on each holds them: vbp to vdd, so
* that the PMOS sources stay off while the supply ramps, and vbn to vss.
xdecp vdd vbp cap_cmim w=6u l=6u
xdecn vbn vss cap_cmim w=6u l=6u

* WIRE LOADS
* vbp and vbn run across the core, about 8 fF each
xwvbp vbp vss cparasitic c=8f
xwvbn vbn vss cparasitic c=8f
xwmid vbpc_mid vss cparasitic c=0.5f
xwvbpc vbpc vss cparasitic c=3f
xwvbs vbs vss cparasitic c=2f
.ends bias
