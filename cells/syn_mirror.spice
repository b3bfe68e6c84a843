.subckt syn_pin vdd vss in sum vbn vbs keep
* Junction areas come from the kit's own z1/z2 computation (as=0).

* LEVEL SHIFT AND PUSH-PULL
* The pin rests one NMOS and one PMOS gate voltage below vdd (0.38 V at
* ss_cold, 0.90 V at ff_hot), which follows the mirror diode's own headroom.
xshift vdd vdd upper vss sg13_lv_nmos w=1u l=2u         $ 1u x 2u: low gate voltage, pin above 0.3 V at ss_cold
xpullup drive in upper vdd sg13_lv_pmos w=0.3u l=3u     $ long and narrow: sets the pin level at the tail current
xpulldown drive in lower vss sg13_lv_nmos w=2u l=0.5u   $ wide: small gate voltage, drain headroom above lower
xtail lower vbn vss vss sg13_lv_nmos w=1.5u l=30u ng=5  $ five leak fingers, 5 nA, of which the keeper gives some
xcapupper vdd upper cap_cmim w=4u l=4u                  $ 24 fF: the pull-up can draw tens of nA while a pulse starts
* Small on purpose: a 24 fF MIM here let the pull-down add its full gm at the
* loop's crossover, and the loop rang with a Q near 1 at 50 nA.
xcaplower lower vss cap_cmim w=2u l=2u                  $ 6 fF

* PASS DEVICE
xpass sum drive in vss sg13_lv_nmos w=1u l=0.3u         $ carries 200 nA within the push-pull's gate range
* The drive node integrates the push-pull's current. This MIM sets how fast it
* does so against the pin line: at 50 nA the pin pole must stay above the
* integrator's unity gain, or the pin rings after a synapse switches.
xcapdrive drive vss cap_cmim w=1.83u l=1.83u            $ 5 fF

* KEEPER
* Idle, the loop is an integrator with a 3 nS pass device: it rang after a
* synapse switched, and it wound drive down while a pin lifted by a pulse
* drained back, so the pin undershot some 20 us later. The keeper feeds drive
* when it falls below its idle level (keep less one gate voltage, set by the
* reference below), which makes the idle loop lossy and holds drive while the
* pin drains. At 50 nA drive is 0.2 V higher and the keeper is off.
xkeeper vdd keep drive vss sg13_lv_nmos w=3u l=2u       $ 0.65 nA idle at tt, 0.4-1.2 nA over the corners

* STANDING SINK
* 0.1 nA keeps the pass device on while idle. It flows through the mirror, so
* it is kept small against the pair's mismatch: ten 0.3u x 30u fingers in
* series, a tenth of the unit current on vbs, under a top device on vbn that
* holds the stack's drain still while the pin moves.
xstandtop in vbn standing1 vss sg13_lv_nmos w=0.5u l=2u $ 0.5u: leaks little into the pin at ff_hot
xstand1 standing1 vbs standing2 vss sg13_lv_nmos w=0.3u l=30u
xstand2 standing2 vbs standing3 vss sg13_lv_nmos w=0.3u l=30u
xstand3 standing3 vbs standing4 vss sg13_lv_nmos w=0.3u l=30u
xstand4 standing4 vbs standing5 vss sg13_lv_nmos w=0.3u l=30u
xstand5 standing5 vbs standing6 vss sg13_lv_nmos w=0.3u l=30u
xstand6 standing6 vbs standing7 vss sg13_lv_nmos w=0.3u l=30u
xstand7 standing7 vbs standing8 vss sg13_lv_nmos w=0.3u l=30u
xstand8 standing8 vbs standing9 vss sg13_lv_nmos w=0.3u l=30u
xstand9 standing9 vbs standing10 vss sg13_lv_nmos w=0.3u l=30u
xstand10 standing10 vbs vss vss sg13_lv_nmos w=0.3u l=30u

* WIRE LOADS
xwdrive drive vss cparasitic c=1f
xwupper upper vss cparasitic c=1f
xwlower lower vss cparasitic c=1f
xwstand1 standing1 vss cparasitic c=1f
xwstand2 standing2 vss cparasitic c=1f
xwstand3 standing3 vss cparasitic c=1f
xwstand4 standing4 vss cparasitic c=1f
xwstand5 standing5 vss cparasitic c=1f
xwstand6 standing6 vss cparasitic c=1f
xwstand7 standing7 vss cparasitic c=1f
xwstand8 standing8 vss cparasitic c=1f
xwstand9 standing9 vss cparasitic c=1f
xwstand10 standing10 vss cparasitic c=1f
.ends syn_pin

.subckt syn_mirror vdd vss in1 in2 in3 in4 vbpc vbn vbs mem
* Junction areas come from the kit's own z1/z2 computation (as=0).

* MIRROR
* A small pair: its gates (sum) drop some 0.15 V at the first pulse of a burst,
* and the charge they give up reaches mem only after the burst. 0.8u x 1.5u
* keeps the copy of the standing current within about 0.04 nA (1 sigma).
xdiode sum sum vdd vdd sg13_lv_pmos w=0.8u l=1.5u
xout drain sum vdd vdd sg13_lv_pmos w=0.8u l=1.5u
xcascode mem vbpc drain vdd sg13_lv_pmos w=2u l=0.5u    $ small: an 8u x 2u cascode leaked 20 pA into mem at ff_hot

* REGULATED PINS
xpin1 vdd vss in1 sum vbn vbs keep syn_pin
xpin2 vdd vss in2 sum vbn vbs keep syn_pin
xpin3 vdd vss in3 sum vbn vbs keep syn_pin
xpin4 vdd vss in4 sum vbn vbs keep syn_pin

* KEEPER REFERENCE
* A copy of an idle pin: shift, pull-up and tail as in a pin, its pass device a
* diode at seven times the width carrying seven times the standing current, so
* that it sits at the pass device's idle gate voltage, and a diode of the keeper's size on
* top. keep is then one keeper gate voltage above the idle drive level at every
* corner. The current comes from one finger of the standing line's unit.
xkref keepsrc keepsrc vdd vdd sg13_lv_pmos w=1u l=4u     $ 1 nA
xksink keepsrc vbs vss vss sg13_lv_nmos w=0.3u l=30u
xksource keep keepsrc vdd vdd sg13_lv_pmos w=0.7u l=4u   $ 0.7 nA into the stack
xrkeep keep keep rdrive vss sg13_lv_nmos w=3u l=2u       $ as the keeper
xrpass rdrive rdrive rpin vss sg13_lv_nmos w=7u l=0.3u   $ 7 x the pass device: 0.7 nA at its 0.1 nA gate voltage
xrpullup rpin rpin rupper vdd sg13_lv_pmos w=0.3u l=3u   $ as the pull-up, 4.3 nA as in an idle pin
xrshift vdd vdd rupper vss sg13_lv_nmos w=1u l=2u        $ as the shift
xrtail rpin vbn vss vss sg13_lv_nmos w=1.5u l=30u ng=5   $ as the tail
* The keepers' gates couple drive's swing onto keep. To vdd, so that keep
* starts high with the supply and settles downwards within microseconds.
xcapkeep vdd keep cap_cmim w=8u l=8u                     $ 96 fF

* CANCEL
* four fingers of the standing sink take the 0.4 nA back off mem
xcanceltop mem vbn cancel1 vss sg13_lv_nmos w=2u l=2u ng=4
xcancel1 cancel1 vbs cancel2 vss sg13_lv_nmos w=0.6u l=30u ng=2
xcancel2 cancel2 vbs cancel3 vss sg13_lv_nmos w=0.6u l=30u ng=2
xcancel3 cancel3 vbs cancel4 vss sg13_lv_nmos w=0.6u l=30u ng=2
xcancel4 cancel4 vbs cancel5 vss sg13_lv_nmos w=0.6u l=30u ng=2
xcancel5 cancel5 vbs vss vss sg13_lv_nmos w=0.6u l=30u ng=2

* WIRE LOADS
xwsum sum vss cparasitic c=2f
xwdrain drain vss cparasitic c=1f
xwkeepsrc keepsrc vss cparasitic c=2f
xwkeep keep vss cparasitic c=4f
xwrdrive rdrive vss cparasitic c=1f
xwrpin rpin vss cparasitic c=1f
xwrupper rupper vss cparasitic c=1f
xwcancel1 cancel1 vss cparasitic c=1f
xwcancel2 cancel2 vss cparasitic c=1f
xwcancel3 cancel3 vss cparasitic c=1f
xwcancel4 cancel4 vss cparasitic c=1f
xwcancel5 cancel5 vss cparasitic c=1f
.ends syn_mirror
