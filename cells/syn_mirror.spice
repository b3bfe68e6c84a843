.subckt syn_mirror vdd vss in1 in2 in3 in4 vbp vbpc vbn mem
* Junction areas come from the kit's own z1/z2 computation (as=0).

* MIRROR
* 25 um2 each: about 70 fF on sum, 2 % gain spread (1 sigma) at tt
xdiode sum sum vdd vdd sg13_lv_pmos w=5u l=5u
xout drain sum vdd vdd sg13_lv_pmos w=5u l=5u
xcascode mem vbpc drain vdd sg13_lv_pmos w=8u l=2u

* PINS
* Gated from vbpc, not vss: with 1 V across the oxide the gate tunnelling of
* four pin devices put 0.1-1 nA on sum, which the mirror copies onto mem.
xpin1 in1 vbpc sum vdd sg13_lv_pmos w=4u l=0.35u
xpin2 in2 vbpc sum vdd sg13_lv_pmos w=4u l=0.35u
xpin3 in3 vbpc sum vdd sg13_lv_pmos w=4u l=0.35u
xpin4 in4 vbpc sum vdd sg13_lv_pmos w=4u l=0.35u

* STANDING CURRENT
* 2 nA keeps sum at its operating point while idle. Three series 30 um
* devices give the area for matching at this low density, and the wide top
* device stops the drain voltage moving the current.
xstandtop sum vbn stand1 vss sg13_lv_nmos w=6u l=2u
xstand1 stand1 vbn stand2 vss sg13_lv_nmos w=1.8u l=30u ng=6
xstand2 stand2 vbn stand3 vss sg13_lv_nmos w=1.8u l=30u ng=6
xstand3 stand3 vbn vss vss sg13_lv_nmos w=1.8u l=30u ng=6

* CANCEL
* 3 % wider than the standing sink so the idle error leans downwards
xcanceltop mem vbn cancel1 vss sg13_lv_nmos w=6u l=2u
xcancel1 cancel1 vbn cancel2 vss sg13_lv_nmos w=1.86u l=30u ng=6
xcancel2 cancel2 vbn cancel3 vss sg13_lv_nmos w=1.86u l=30u ng=6
xcancel3 cancel3 vbn vss vss sg13_lv_nmos w=1.86u l=30u ng=6

* WIRE LOADS
xwsum sum vss cparasitic c=2f
xwdrain drain vss cparasitic c=1f
xwstand stand1 vss cparasitic c=0.5f
xwcancel cancel1 vss cparasitic c=0.5f
.ends syn_mirror
