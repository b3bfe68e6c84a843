* Synaptic input as in use: a kit NMOS cascode mirror sink, switched by a stack of short lv NMOS.
* The short devices leak least at ff_hot (long lv NMOS have the lower threshold), and three
* in series keep the idle pin below 0.1 nA there. The cascode holds the sink within about 1 %
* of its reference over the pin's swing.
.subckt synapse line ctrl vsup vss params: iset=50n
xmirror refc ref vsup vss sinkref iset={iset}
xsink low ref vss vss sg13_lv_nmos w=1u l=4u
xswitch line ctrl refc low vss switchstack
.ends synapse

* Calibration source: a tester's precision current behind the same switch stack and cascode as a
* synapse. The search calibrates against I_cal x 2 us, so I_cal must be known: a kit mirror pair
* carried its own error into the code (a 1u x 4u pair gave 41.3 nA for 48.75 nA in one sample at
* tt, and a 40u x 40u pair ran 5 % high at every sample). The sink below the cascode is exact
* while its node stays above 50 mV and gives way smoothly below, when the switches are off.
.subckt calsink line ctrl vsup vss params: iset=50n
xmirror refc ref vsup vss sinkref iset={iset}
bsink low vss i = {iset} * min(1, max(0, v(low, vss) / 0.05))
xswitch line ctrl refc low vss switchstack
.ends calsink

* Reference sink as the system draws it: a kit NMOS cascode mirror, always on.
.subckt refsink line vsup vss params: iset=10n
xmirror refc ref vsup vss sinkref iset={iset}
xsink low ref vss vss sg13_lv_nmos w=1u l=4u
xcasc line refc low vss sg13_lv_nmos w=1u l=1u
cline line vss 50f
.ends refsink

* SHARED PARTS

* Diode pair of a bench mirror: refc biases the cascode, ref the sink.
.subckt sinkref refc ref vsup vss params: iset=50n
iset vsup refc {iset}
xrefc refc refc ref vss sg13_lv_nmos w=1u l=1u
xref ref ref vss vss sg13_lv_nmos w=1u l=4u
* decoupling, as the diode nodes of a mirror shared by several sinks carry; more would keep the
* 10 nA reference from its level for some 10 us after the supply ramp
cdec_refc refc vss 20f
cdec_ref ref vss 20f
.ends sinkref

* Switches and cascode above a sink node low, with the 50 fF of the synapse line.
.subckt switchstack line ctrl refc low vss
xgate1 line ctrl s1 vss sg13_lv_nmos w=0.6u l=0.13u
xgate2 s1 ctrl s2 vss sg13_lv_nmos w=0.6u l=0.13u
xgate3 s2 ctrl mid vss sg13_lv_nmos w=0.6u l=0.13u
xcasc mid refc low vss sg13_lv_nmos w=1u l=1u
cline line vss 50f
.ends switchstack
