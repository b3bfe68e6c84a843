* Junction areas: as/ad/ps/pd left at zero so the kit computes them from z1/z2.

.subckt delay vdd vss vbp vbn q det2 qb r

* ENABLE, fire = q or r
xpidle1  vdd   q    ip1   vdd sg13_lv_pmos w=0.6u l=0.13u
xpidle2  ip1   r    idle  vdd sg13_lv_pmos w=0.6u l=0.13u
xnidle1  idle  q    vss   vss sg13_lv_nmos w=0.3u l=0.13u
xnidle2  idle  r    vss   vss sg13_lv_nmos w=0.3u l=0.13u
xpfire   fire  idle vdd   vdd sg13_lv_pmos w=0.4u l=0.13u
xnfire   fire  idle vss   vss sg13_lv_nmos w=0.4u l=0.13u

* LOCAL REFERENCE
* The bias masters run at 3-5 nA per um of width, so a direct copy of 100 nA
* would put enough drain capacitance on cd to exceed the width by itself.
* A 10 nA copy from vbp feeds a short local diode instead; this branch is the
* delay's only current at rest. vbn is not used.
* The diode is two 2u/4u in series, one 1u/4u sink finger in W/L with four times its area:
* the diode's threshold sets the copy to every sink finger, and at 1u/4u its mismatch alone
* spread the pulse width by some 6 % (one sigma, estimated from the kit's mismatch parameters);
* the fingers average theirs over ten.
xpfeed   vloc  vbp  vdd   vdd sg13_lv_pmos w=2.3u l=10u
xndiode1 vloc  vloc dmid  vss sg13_lv_nmos w=2u l=4u
xndiode2 dmid  vloc vss   vss sg13_lv_nmos w=2u l=4u

* LOCAL DECOUPLING
* The sink's source step and drain ramp couple about 2 fC into vloc, and in
* weak inversion each mV costs 3 % of I_d. A depleted NMOS gate (about
* 400 fF, no gate leakage at 0.1-0.2 V) holds the kick near 5 mV.
xdecap   vss   vloc vss   vss sg13_lv_nmos w=10u l=10u

* TIMING CAPACITOR
* cd is held at vdd while idle and discharged by ten copies of the local
* diode while firing, so the width is C_d (vdd - V_trip) / I_d. The MIM
* corners (+-10 %) ride with the supply corners and cancel in C_d vdd. C_d is
* the MIM, the drains and the wire, with every node taken at 1 fF or more:
* eight copies gave 69 ns at tt once that was counted.
xpre     cd    fire vdd   vdd sg13_lv_pmos w=0.3u l=0.13u
xsink    cd    vloc sink  vss sg13_lv_nmos w=10u l=4u ng=10
xswitch  sink  fire vss   vss sg13_lv_nmos w=1u l=0.13u
xcd      cd    vss  cap_cmim w=1.2u l=1.2u

* TRIP, plain inverter near 0.5 vdd
xptrip   trip  cd   vdd   vdd sg13_lv_pmos w=0.3u l=0.13u
xntrip   trip  cd   vss   vss sg13_lv_nmos w=0.15u l=0.13u

* DET2 SENSE
* Sense charges from 6 nA whenever q is low, and while r is high det2 pulls it
* down through a device that reaches the release current at 40 % of the set
* side's current density (4 against 10 nA/um), so the release waits until
* det2 sits some 30 mV below the latch's set point. q resets it during the
* pulse. The starve is gated by q rather than by r so that sense is also
* defined after power-up.
xnsq     sense q    vss   vss sg13_lv_nmos w=0.15u l=0.13u
xnsr     sense r    sd    vss sg13_lv_nmos w=0.2u l=0.13u
xnsdet   sd    det2 vss   vss sg13_lv_nmos w=1.5u l=0.13u
xpsst    vdd   vbp  su    vdd sg13_lv_pmos w=1.2u l=10u
xpsq     su    q    sense vdd sg13_lv_pmos w=0.15u l=0.13u
xpsnap   vdd   relb sense vdd sg13_lv_pmos w=0.15u l=0.13u

* RELEASE, relb = nand(sense, qb)
xprel1   relb  sense vdd  vdd sg13_lv_pmos w=0.15u l=0.13u
xprel2   relb  qb   vdd   vdd sg13_lv_pmos w=0.3u l=0.13u
xnrel1   relb  sense rl   vss sg13_lv_nmos w=0.4u l=0.13u
xnrel2   rl    qb   vss   vss sg13_lv_nmos w=0.8u l=0.13u

* HOLD, rn = not((trip or r) and relb)
xnhtrip  rn    trip hm    vss sg13_lv_nmos w=0.5u l=0.13u
xnhr     rn    r    hm    vss sg13_lv_nmos w=0.5u l=0.13u
xnhrel   hm    relb vss   vss sg13_lv_nmos w=0.5u l=0.13u
xphtrip  vdd   trip hu    vdd sg13_lv_pmos w=0.5u l=0.13u
xphr     hu    r    rn    vdd sg13_lv_pmos w=0.5u l=0.13u
xphrel   vdd   relb rn    vdd sg13_lv_pmos w=0.5u l=0.13u

* OUTPUT
xpr      r     rn   vdd   vdd sg13_lv_pmos w=0.6u l=0.13u
xnr      r     rn   vss   vss sg13_lv_nmos w=0.3u l=0.13u

* WIRE LOADS (estimates)
xwcd     cd    vss cparasitic c=1f
xwloc    vloc  vss cparasitic c=1f
xwsense  sense vss cparasitic c=1f
xwrn     rn    vss cparasitic c=1f
xwr      r     vss cparasitic c=2f
xwidle   idle  vss cparasitic c=1f
xwfire   fire  vss cparasitic c=1f
xwtrip   trip  vss cparasitic c=1f
xwrelb   relb  vss cparasitic c=1f
* every internal node carries at least 1 fF, as a drawn node does in wire, vias and junctions
xwip1     ip1    vss cparasitic c=1f
xwsink    sink   vss cparasitic c=1f
xwsd      sd     vss cparasitic c=1f
xwsu      su     vss cparasitic c=1f
xwdmid    dmid   vss cparasitic c=1f
xwrl      rl     vss cparasitic c=1f
xwhm      hm     vss cparasitic c=1f
xwhu      hu     vss cparasitic c=1f
.ends delay
