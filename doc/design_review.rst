Design review
=============

The plan was reviewed before any circuit was designed, by reviewers who had no part in it and
worked concrete cases through it by hand. No simulation was run for that review. Each finding
below is kept with the test or run of this project that covers it. A second reading of the plan
and the specification later raised four more cases (S1 to S4), also found without simulation. A
review of the revised plan after the first cut, again by a reviewer with no part in it and
without simulation, raised five more (V1 to V5). The plan of the third trim-law candidate
(candidate A: a 64-unit stack with segments on their own gate lines and PMOS current fingers)
and the regulated input pins, which no outside review had read, then went to one more reviewer
with no part in either, who was given only the specification and that plan and worked without
simulation: D1 to D10 on the detector, P1 to P5 on the pins. Candidate A was characterised and
run in the neuron but not taken (the trim law note of attempt 3), so each D entry gives what the
runs showed for the candidate and what the neuron's detector, the first cut, does in the same
case.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A 4-clock trim frame hands the decision the flag sampled at the release itself, so no
       code fires, every bit stays set and the search ends at 1111 (about 65 fC at tt).
     - fatal
     - 5-clock frame: the flag is sampled exactly 2 us after the release, passes a second
       flop, and the decision is taken at the next frame's first edge (``rtl/trim_sar.sv``).
     - trim bench at tt, ss and ff and in mismatch (q_fire_trimmed); the trim search's own
       bench with spikes at 1.9 us, 2.1 us and near the sampling edge is not written yet
       (pending)
   * - R2
     - The latch cannot re-arm: after the clear, qb rises through the starved stack for
       about 300 ns while r falls first, so the latch sets again and spike becomes a train.
     - fatal
     - Clear-dominant latch: while r is high a full-strength PMOS lifts qb and a series
       NMOS blocks the set pull-down; r holds until det2 is low and qb is high.
     - pulse bench (spikes_per_crossing, latch_q_after_v); main and supply benches count
       spikes
   * - R3
     - Power-up fires the neuron: charging the input pins through the mirror copies
       100-200 fC onto mem, the starved latch wakes set, and without iref nothing clears it.
     - fatal
     - Power-on hold (``cells/por.spice``) holds the clear and the reset device from the
       start of the ramp until some 20 us after it, and while iref is absent.
     - powerup bench at every corner (powerup_no_pulse, powerup_membrane)
   * - R4
     - A 1 GOhm bench shunt on each idle pin puts 3-4 nA on mem through the mirror, more
       than the leak, so an idle neuron fires and the model's 5 nA point sees 7.6 nA.
     - serious
     - Inputs are driven as in use by a kit NMOS mirror sink behind three short lv NMOS
       switches (``benches/lib/synapse.sp``); every linear shunt, iref's too, is 100 GOhm.
     - supply bench (spikes_idle = 0)
   * - R5
     - Four separate input mirrors park about 25 fC on their gates between round-robin
       pulses, so the main bench fires at 112-125 fC.
     - serious
     - One summing mirror whose diode carries the total; every bench starts its input
       before the release of reset.
     - main bench at tt and every corner (four_inputs_tt, four_inputs)
   * - R6
     - A delay tripped at a weak-inversion NMOS gate voltage spreads the pulse 2.2 times
       from ss_cold to ff_hot against the window's 2.14.
     - serious
     - The delay capacitor is tripped by a plain inverter near half supply
       (``cells/delay.spice``); width centred near 55 ns.
     - pulse bench at every corner and in mismatch (pulse_width, pulse_width_mismatch)
   * - R7
     - The drift budget ignored the trim residual: 20 % drift on a code trimmed to 103 fC
       gives 123.6 fC.
     - serious
     - Drift on one code held to 16 % (switching point 5 %, t_det 3 %, mirror 2 %, input
       node 2 %, leak 2 %, supply 2 %).
     - trim bench over 3 x 3 supply and temperature points at tt, ss and ff (q_fire_pvt)
   * - R8
     - CI time: the locked rows imply about 220 runs, and a detector deck with a slow full
       ramp takes about 1000 s a run.
     - serious
     - Per-deck step limits; the detector ramps each code only from 50 mV below its
       switching point; the README keeps the time of each bench.
     - the README's bench timing table; CI's elapsed time
   * - T
     - Trim law: four legs in parallel with one input device give a logarithmic law whose
       first step is the largest, which cannot hold 6 % steps over a 35 % span.
     - risk
     - Not fixed. Three recorded attempts (the first cut; a side leg; candidate A, segments on
       their own gate lines with current fingers). The first cut reaches about -22 % to +15 %
       at tt with steps under 6 fC, so ss cannot reach 97 fC. Candidate A spans 128 to 69 fC
       at tt in the detector's own deck, but its law is not monotonic there at seven of nine
       points nor in the neuron (floating stack nodes pushed below vss by the reset). See the trim law notes in ``doc/notes``.
     - sweep bench at every corner and in mismatch (trim_sweep_step); q_fire_trimmed at
       ss and ff (pending)
   * - S1
     - A burst after a millisecond of idle: the idle mirror and the input pins sit far from
       their working levels, so the first pulses park charge in the pins and the diode, and
       the membrane receives some 80 fC of a 120 fC burst. Every charge bench started its
       input before the release of reset and could not see it.
     - serious
     - The mirror holds each pin with its own push-pull loop on an NMOS pass device, so a
       pin moves some 50-60 mV between idle and 50 nA; 0.1 nA of standing current per pin
       keeps the pass devices on and is cancelled at mem; the standing sinks sit on their own
       bias line. The mirror bench gives -0.5 to -0.6 % at the end of a burst after idle (tt,
       ss_cold, schematic). With the first mirror the after-idle burst at tt needed 120.7 fC
       against 107.3 fC for the settled one.
     - burst bench (four_inputs_after_idle, every corner): the main bench's pulses start
       1 ms after the release; supply bench (spikes_per_burst = 1 at tt)
   * - S2
     - Charge to fire, its drift over supply and temperature, and power-up are judged only on
       schematic leaves, while the specification asks for them on the extracted core. A few fF
       more at det2 than estimated move t_det by tens of ns and the charge by several fC, which
       the trim cannot remove at 70 C.
     - serious
     - Not built yet: the core's configuration is to carry the trim, supply and temperature
       and power-up rows with the same limits, on the extracted core beside schematic bias,
       mirror and leak. Meanwhile every node carries at least 1 fF in the benches.
     - pending (core, core-extracted-rows)
   * - S3
     - A trim search started while the power-on hold still holds mem sees no spike in its
       early frames, keeps every bit and ends near 1111 with done high, some 30 % low.
     - serious
     - The search waits 40 clocks after rst_n before its first frame and holds the membrane
       while it waits (``rtl/trim_sar.sv``); with the faster bias start-up the hold lets go
       14-20 us after the ramp (powerup bench), and at most some 35 us after its start in the
       trim bench's search, whose reference first charges its own decoupling. Every trim run
       begins with the supply ramp and asserts start 2 us into it.
     - trim bench at every corner and sample (search_after_hold, q_fire_trimmed)
   * - S4
     - The power-up rows stop 5 us after the ramp, while the hold still holds, so a spike at
       the release of the hold cannot be seen.
     - serious
     - The powerup bench runs to 60 us, past the slowest release (about 20 us after the
       ramp at ss_cold); out_peak_v covers the whole run, and the membrane is checked again
       from 35 to 60 us. The case held: at ss_cold the hold let go while the input pins
       were still charging through the mirror, and the neuron fired (first mirror; see the
       power-up note in ``doc/notes``). The rebuilt mirror charges its pins before the release.
     - powerup bench at every corner (powerup_no_pulse, powerup_membrane,
       powerup_membrane_late)
   * - M1
     - The rebuilt mirror adds a feedback loop on each pin, which the plan did not have (it
       listed no feedback amplifier and so no stability row). This change of the architecture
       has not had the outside review that R1-R8 had; its loops are covered by a stability row.
     - open
     - Each pin's push-pull drive sees the pass device's gate and its own MIMs. The stability
       row is now the locked row pin_loop_stability (see V2). The idle loop rang 10-19 % after
       a small step at tt, ss, ff and ff_hot; a damper on each drive (an NMOS on keep into a
       96 fF MIM) brought every edge under 6.2 % at the five corners (pin-loop note), but it is
       not in the cell yet: with it ngspice aborted at the start of most trim search runs
       (pending row). An outside reviewer with no part in the pins has since read the loop
       from the specification and its plan, without simulation (P1 to P5 below); the 1 nA and
       5 nA steps of P1 are now in the mirror bench.
     - mirror bench at every corner (pin_loop_stability, mirror_burst_error,
       mirror_gain_error, mirror_idle_error, mirror_pin_headroom)
   * - V1
     - The trim law's bar of 88-112 fC at every corner with steps of at most 5 fC inside it
       cannot be met by four bits: with ss some 28 fC above tt and ff some 25 fC below at one
       code, the tt law must cover 77 fC in 5 fC steps, 16 steps where four bits give 15. Read
       literally, codes at 87.9 and 112.1 fC pass and trim to 112.1 fC.
     - serious
     - The bar is the lowest code at most 92 fC and the highest at least 108 fC at tt, ss and
       ff, monotonic, every step that touches 95-105 fC at most 5 fC and none above 8 fC.
     - sweep bench at every corner and in mismatch (trim_sweep_step, trim_sweep_low,
       trim_sweep_high); the redesigned detector is not built yet (pending, q_fire_trimmed)
   * - V2
     - The pin loops' stability was judged on the turn-on edge of a 50 nA step alone, under
       backward Euler with a 5 ns step, which damps a ring: a 50 MHz ring with damping 0.2
       (53 % overshoot) reads 7.7 %. The release edge already lifted a pin 9-18 mV.
     - serious
     - The figure is the largest overshoot over both edges of a 0 to 50 nA step and over small
       steps (10 % about 0.1, 50 and 200 nA), against the settled level, in a mirror deck at
       gear order 2 with a step under a twentieth of the fastest ring.
     - mirror bench at every corner (pin_loop_stability)
   * - V3
     - The crowbar budget of 25 nA was the first cut's own sum, which read 24.2 nA at tt and
       up to 30.2 nA in mismatch; a mend made before the detector's redesign would be lost.
     - serious
     - The redesigned detector gets at most 22 nA at tt and 24 nA at ff at its worst code,
       with its sources sized for matching. Until then the rows are measured and listed.
     - detector bench at every corner and in mismatch (detector_current,
       detector_current_mismatch)
   * - V4
     - CI time: each trim run held a 125 us search whose floor was the search's own 100-clock
       wait, so a faster bias alone still left the 62 trim runs at some 285 core-minutes.
     - serious
     - The power-on hold and the search's wait shrink together; the whole sign-off is to take
       at most 30 minutes on the schematic, 40 with the extracted core and 45 with the model
       and the flow.
     - the README's bench table (runs and core-minutes of the last CI run); CI's elapsed time;
       trim bench at every corner and sample (search_after_hold)
   * - V5
     - Planted faults: once the core is drawn its benches simulate the extracted layout, so a
       patch to a cell file changes nothing there; and a trim leg of the wrong width is absorbed
       by the search (a halved MSB segment still trims to 99 fC at tt), so no binding row fails.
     - serious
     - Core faults are patches to the layout script; the circuit fault that moves a model
       figure is the leak sink of the wrong width (the leak stays schematic and its rows fail).
     - not built yet (pending: fault-leak-width, fault-crowbar, fault-layout, fault-logic)
   * - D1
     - About 40 % of the charge to fire is detection delay: with t_det of 0.5-1 us, the code
       that needs 100 fC under 50 nA needs some 190 fC under 200 nA and fires at 60-70 fC
       under 200 ns pulses; the trim span at 200 nA is twice that at 50 nA.
     - serious
     - Confirmed on both detectors (make detector-law, detector alone): candidate A needs
       230, 174 and 130 fC under 200 nA at codes 0000, 1000 and 1111 at tt (128, 99 and 69 fC
       under 50 nA); the first cut 219, 183 and 147 fC (129, 111 and 86 fC), its t_det at
       50 nA 0.57-0.81 us. No row binds the charge at 200 nA; the rows under 50 nA pulses
       (four_inputs) and the trimmed charge under 50 nA are met at tt. A faster detector is
       not built: the model is to carry Q(I) = Q_sw + I t_det. The README and the datasheet
       state that the trimmed charge holds under a constant 50 nA, with the delay and the charge
       under 200 nA.
     - make detector-law (lines "fast"); main bench (four_inputs_tt, four_inputs); the
       model's rate error from 5 to 25 nA (pending: model)
   * - D2
     - If the search's calibration were a 100 fC packet judged at the frame's end, it would
       trim the switching point to 100 fC and the charge under 50 nA would come out 30-50 fC
       high.
     - serious
     - None needed: the calibration is a constant 50 nA on in1 that flows from the release,
       and the flag is sampled 2 us after it (R1), which is the row's own stimulus; the
       trimmed charge is then measured under the same 50 nA on the code found.
     - trim bench at tt, ss and ff and in mismatch (q_fire_trimmed)
   * - D3
     - A binary search errs by up to one step on one side: with steps up to 5.2 fC a code
       can land at -5.2 %.
     - moderate
     - Not mended: the first cut's steps that touch 95-105 fC are 2.6-4.7 fC at tt (detector deck),
       and the rows measure the landed charge at every corner and in 30 samples; a half-step
       later sampling instant is the mend if a sample lands beyond 5 %.
     - trim bench (q_fire_trimmed, q_fire_trimmed_mismatch)
   * - D4
     - After a self-reset r holds mem until det1 has recovered through stage 1's source
       (0.3-1.5 us); the hold can run into the next frame, and the stack's floating inner
       nodes keep the history of the last reset.
     - moderate
     - Confirmed. Candidate A: the reset's fall on mem pushed the inner nodes 40-90 mV below
       vss, codes with bit 0 high read 15-20 fC low in the neuron, and a 0.5 us reset after a
       spike left the next charge 20.6 fC (code 0000) and 11.5 fC (code 1000) low at tt; the
       candidate was dropped. First cut: the same runs give at most 3.6 fC at tt, ss and ff
       (27 C), but the hold after a
       spike lasts 0.93-0.97 us at ff and ran past the sweep bench's next release, which read
       codes up to 20 fC high; the sweep's reset is now 2 us (the sweep frame note). Pulling
       det1 up while r is high is not built (it adds a port to the detector).
     - make detector-law (lines "history"); sweep bench (trim_sweep_step and its mismatch
       row); the dead time in the model (pending: model)
   * - D5
     - Candidate A's finger passes lose their gate drive at ss, 0 C, 1.08 V; the law was not
       shown at either supply limit or at ff, 70 C.
     - moderate
     - Candidate dropped before it was run at 1.08 V; the first cut has no fingers and its
       charge over supply and temperature is the row q_fire_pvt.
     - trim bench over 1.08-1.32 V and 0-70 C at tt, ss and ff (q_fire_pvt)
   * - D6
     - At code 1111 stage 2's idle margin is some 41 mV, about 4 sigma of mismatch: past it
       det2 sits high at idle and the neuron is held in reset.
     - moderate
     - Candidate dropped. For the first cut the sweep bench runs every code in 30 mismatch
       samples; a neuron held tripped fires at the release and reads near 0 fC.
     - sweep bench in mismatch (trim_sweep_step_mismatch)
   * - D7
     - Candidate A's fingers put about 1 pF of gate on vbp: slow start-up and settling.
     - moderate
     - Candidate dropped. With candidate A in the neuron, vbp moved by under 2 mV over four
       frames of code changes (tt, a scratch copy of the sweep bench); its start-up was not run.
     - powerup bench at every corner (for the neuron as it stands)
   * - D8
     - The law's range margin is not checked on the extracted core, nor at the sf and fs
       corners.
     - minor
     - The extracted core is not drawn yet (S2). The specification's corners are typical,
       slow and fast of process, supply and temperature; sf and fs are not among the
       sign-off's corners, so no run is planned there.
     - pending (core, core-extracted-rows)
   * - D9
     - Candidate A's crowbar may reach some 26 nA with mismatch at 1.32 V, and a trim bit's
       edge kicks about 0.4 fC onto mem through a gate-line pass.
     - minor
     - The code changes only while mem is held (the search's phase 0 and the sweep bench's
       reset). Candidate A drew at most 18.8 nA at tt and 22.4 nA at ff, 70 C in its deck; the first cut's detector current is the
       row below.
     - detector bench at every corner and in mismatch (detector_current,
       detector_current_mismatch; pending)
   * - D10
     - Candidate A's current fingers depart from the specification's detector (four
       binary-weighted NMOS legs).
     - minor
     - Candidate dropped; the first cut keeps four binary-weighted NMOS legs that short
       segments of its stack.
     - none needed
   * - P1
     - The pin loop has least phase margin between some 0.3 and 3 nA (keeper faded, pin pole
       below crossover), est. 19-42 degrees at 1 nA, and no step was run there.
     - serious
     - Confirmed. The mirror bench now steps 0.95 to 1.05 nA and 4.75 to 5.25 nA on a third
       mirror, both edges, into the same figure: the turn-on of the 1 nA step overshoots 34.4 %
       at tt, 42.1 % at ss_cold and 17.9 % at ff_hot, that of the 5 nA step 13.1 to 24.1 %
       (pin-loop note). Not mended yet.
     - mirror bench at every corner (pin_loop_stability; pending)
   * - P2
     - Start-up: the pins charge through the pass devices, and the mirror copies that charge
       onto mem, some 54 fC at ff hot, which fires the neuron.
     - serious
     - The case of R3: the power-on hold holds the reset device and the latch's clear from the
       start of the ramp until the bias has settled, and the mirror charges its pins before the
       hold lets go.
     - powerup bench at every corner (powerup_no_pulse, powerup_membrane,
       powerup_membrane_late)
   * - P3
     - A 200 ns pulse of 50 nA dips the pin 59-94 mV; the fall lifts it 22-45 mV, which drains
       over 5-20 us, so the mirror passes a little more charge per pulse.
     - moderate
     - The charge per burst is a row: the mirror bench compares the charge on mem with the
       charge drawn at the end of a burst and 1 us later.
     - mirror bench at every corner (mirror_burst_error); burst bench (four_inputs_after_idle)
   * - P4
     - At 200 nA the pass device's gate drive tops out at the pull-up's level and the pin may
       sag at ff hot.
     - moderate
     - The pin's headroom at 200 nA is a row at every corner (sf and fs are not among the
       sign-off's corners, D8).
     - mirror bench at every corner (mirror_pin_headroom)
   * - P5
     - The start-up of vbn, vbs and keep is not shown.
     - minor
     - Shown by the power-up rows; the bias block's two-node vbn loop is not stepped at every
       corner (pending: bias-vbn-loop).
     - powerup bench at every corner; bias start-up note
