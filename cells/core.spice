.subckt core vdd vdd_det vss mem vbp vbn trim3 trim2 trim1 trim0 rst spike
* junction areas from the kit's z1/z2 computation (as=0 default)

* BLOCKS
xdetector vdd_det vss mem vbp trim3 trim2 trim1 trim0 det2 detector
xlatch vdd vdd_det vss vbp det2 clear q qb latch
xdelay vdd vss vbp vbn q det2 qb r delay
xpor vdd vss vbp vbn hold por

* MEMBRANE
* 9.7u x 9.7u of MIM, about 140 fF. The detector's gates, the mirror and cancel drains and the
* wires bring mem to about 220 fF, which centres code 1000 near 103 fC at tt (run: sweep at tt).
xcmem mem vss cap_cmim w=9.7u l=9.7u

* LATCH CLEAR, clear = r or hold
xpclr1 clr_mid r clr_n1 vdd sg13_lv_pmos w=1u l=0.13u
xpclr2 vdd hold clr_mid vdd sg13_lv_pmos w=1u l=0.13u
xnclr1 clr_n1 r vss vss sg13_lv_nmos w=0.5u l=0.13u
xnclr2 clr_n1 hold vss vss sg13_lv_nmos w=0.5u l=0.13u
xpclr clear clr_n1 vdd vdd sg13_lv_pmos w=1u l=0.13u
xnclr clear clr_n1 vss vss sg13_lv_nmos w=0.5u l=0.13u

* RESET DRIVE, reset = q or r or rst or hold
xpres1 res_a q vdd vdd sg13_lv_pmos w=1u l=0.13u
xpres2 res_b r res_a vdd sg13_lv_pmos w=1u l=0.13u
xpres3 res_c rst res_b vdd sg13_lv_pmos w=1u l=0.13u
xpres4 res_n hold res_c vdd sg13_lv_pmos w=1u l=0.13u
xnres1 res_n q vss vss sg13_lv_nmos w=0.5u l=0.13u
xnres2 res_n r vss vss sg13_lv_nmos w=0.5u l=0.13u
xnres3 res_n rst vss vss sg13_lv_nmos w=0.5u l=0.13u
xnres4 res_n hold vss vss sg13_lv_nmos w=0.5u l=0.13u
xpreset reset res_n vdd vdd sg13_lv_pmos w=1u l=0.13u
xnreset reset res_n vss vss sg13_lv_nmos w=0.5u l=0.13u

* RESET DEVICE
* Two short devices in series: long lv NMOS have the lower threshold, and at ff_hot a single
* 0.3u/0.13u device would leak some 0.1 nA off mem. The pair leaks about a third of that and
* still empties 220 fF in a few ns.
xreset1 mem reset reset_mid vss sg13_lv_nmos w=0.3u l=0.13u
xreset2 reset_mid reset vss vss sg13_lv_nmos w=0.3u l=0.13u

* OUTPUT into 100 fF, edges under 5 ns
xpout1 q_n q vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xnout1 q_n q vss vss sg13_lv_nmos w=0.3u l=0.13u
xpout2 spike q_n vdd vdd sg13_lv_pmos w=3u l=0.13u
xnout2 spike q_n vss vss sg13_lv_nmos w=1.5u l=0.13u

* WIRE LOADS (estimates)
xwmem mem vss cparasitic c=3f
xwdet2 det2 vss cparasitic c=1f
xwq q vss cparasitic c=2f
xwr r vss cparasitic c=1f
xwclear clear vss cparasitic c=1f
xwhold hold vss cparasitic c=1f
xwreset reset vss cparasitic c=1f
xwres_n res_n vss cparasitic c=1f
xwq_n q_n vss cparasitic c=1f
xwspike spike vss cparasitic c=3f
* every internal node carries at least 1 fF, as a drawn node does in wire, vias and junctions
xwqb      qb     vss cparasitic c=1f
xwclr_mid clr_mid vss cparasitic c=1f
xwclr_n1  clr_n1 vss cparasitic c=1f
xwres_a   res_a  vss cparasitic c=1f
xwres_b   res_b  vss cparasitic c=1f
xwres_c   res_c  vss cparasitic c=1f
xwreset_mid reset_mid vss cparasitic c=1f
.ends core
