.subckt leak vss mem vbn
* Junction areas come from the kit's own z1/z2 computation (as=0).

* SINK
* The wide top device holds the sink's drain near 0.1 V, so drain-induced
* shift of the long halo device no longer follows mem (13 % to 4 % over
* 0.1-0.5 V). It still leaves the sink saturated at mem = 0.1 V.
xtop mem vbn mid vss sg13_lv_nmos w=3u l=2u
* one finger of the vbn diode, 4 % shorter, which centres the leak between
* ss_cold (0.89 nA) and ff_hot (1.18 nA)
xsink mid vbn vss vss sg13_lv_nmos w=0.3u l=28.8u
xwmid mid vss cparasitic c=0.5f
.ends leak
