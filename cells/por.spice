* Junction areas: as/ad/ps/pd left at zero so the kit computes them from z1/z2.

.subckt por vdd vss vbp vbn hold

* TIMER
* p follows vdd through the MIM during the ramp and is then discharged by one
* 0.3u/30u finger on vbn (about 1 nA), so the timer starts once vbn is up and
* lets go some 14-20 us after the ramp ends (powerup bench, five corners).
* Without iref the sink is off and hold stays asserted.
xcp      p     vdd  cap_cmim w=3.8u l=3.8u
xsink    p     vbn  vss   vss sg13_lv_nmos w=0.3u l=30u

* STARVED READ, about 4 nA from vbp
* At ff_hot the two NMOS on ph leak some 0.6 nA, so the starve must stay well above that.
xpstarve vdd   vbp  su    vdd sg13_lv_pmos w=0.8u l=10u
xpread   su    p    ph    vdd sg13_lv_pmos w=0.3u l=0.13u
xnread   ph    p    vss   vss sg13_lv_nmos w=0.15u l=0.13u
* Off-state leakage of this device holds ph low while vbp sits at vdd (no
* iref); it is far below the starve current once iref flows.
xnleak   ph    vss  vss   vss sg13_lv_nmos w=0.15u l=0.13u

* LOCK, p clamped to vss once released
* narrow, because its leakage at ff_hot adds to the 1 nA sink
xnlock   p     ph   vss   vss sg13_lv_nmos w=0.15u l=0.13u

* OUTPUT, hold = not ph
xpout    hold  ph   vdd   vdd sg13_lv_pmos w=0.6u l=0.13u
xnout    hold  ph   vss   vss sg13_lv_nmos w=0.3u l=0.13u

* WIRE LOADS (estimates)
xwp      p     vss cparasitic c=1f
xwph     ph    vss cparasitic c=1f
xwhold   hold  vss cparasitic c=2f
* every internal node carries at least 1 fF, as a drawn node does in wire, vias and junctions
xwsu      su     vss cparasitic c=1f
.ends por
