* Junction areas: as/ad/ps/pd left at zero so the kit computes them from z1/z2.

.subckt latch vdd vdd_det vss vbp det2 r q qb

* SET SIDE, qb = NOR(det2, q) on vdd_det
* starve 1.5 nA: 0.6u at twice the master's length (2u/10u at 10 nA). With det2 at mid-level
* on the switching point the NOR's current counts in the detector's crowbar; 1.5 nA still holds
* qb against the off set pull-downs' leakage, and while r is high qb is lifted by the clear
* device, not by the starve.
xstarve  vdd_det vbp  sp1    vdd_det sg13_lv_pmos w=0.6u l=20u
xpset    sp1     det2 sp2    vdd_det sg13_lv_pmos w=0.3u l=0.13u
xpq      sp2     q    qb     vdd_det sg13_lv_pmos w=0.3u l=0.13u
* small det2 gates keep the detector load near 1 fF
xnset    qb      det2 block  vss     sg13_lv_nmos w=0.3u l=0.13u
xnq      qb      q    block  vss     sg13_lv_nmos w=0.5u l=0.13u
xblock   block   rb   vss    vss     sg13_lv_nmos w=1u l=0.13u

* CLEAR DOMINANCE
* While r is high this device lifts qb at full strength and the blocker above
* opens the set pull-down, so qb never waits for the starved stack.
xpclear  qb      rb   vdd    vdd     sg13_lv_pmos w=1u l=0.13u
xpinv    rb      r    vdd    vdd     sg13_lv_pmos w=0.6u l=0.13u
xninv    rb      r    vss    vss     sg13_lv_nmos w=0.3u l=0.13u

* CLEAR SIDE, q = NOR(r, qb) on vdd
xpr      vdd     r    cp1    vdd     sg13_lv_pmos w=1u l=0.13u
xpqb     cp1     qb   q      vdd     sg13_lv_pmos w=1u l=0.13u
xnr      q       r    vss    vss     sg13_lv_nmos w=0.5u l=0.13u
xnqb     q       qb   vss    vss     sg13_lv_nmos w=0.5u l=0.13u

* POWER-UP BIAS
* The MIM ties qb to vdd so that the latch wakes clear while the starve
* current is still absent.
xcup     vdd     qb   cap_cmim w=1.2u l=1.2u

* WIRE LOADS (estimates)
xwqb     qb    vss cparasitic c=1f
xwq      q     vss cparasitic c=1f
xwrb     rb    vss cparasitic c=1f
xwblock  block vss cparasitic c=1f
xwsp     sp2   vss cparasitic c=1f
* every internal node carries at least 1 fF, as a drawn node does in wire, vias and junctions
xwsp1     sp1    vss cparasitic c=1f
xwcp1     cp1    vss cparasitic c=1f
.ends latch
