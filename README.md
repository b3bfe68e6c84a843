# Rouvel

Rouvel is a trimmed integrate-and-fire neuron macro on IHP SG13G2 (sg13_lv MOS and cap_cmim,
1.2 V) for the input layer of a neuromorphic inference accelerator. Four synaptic inputs are
summed by one PMOS mirror onto a MIM membrane; a two-stage current-starved detector, whose
switching point is an NMOS gate voltage set from a 10 nA reference and trimmed by four bits, fires
a clear-dominant latch; a delay on a MIM gives the 60 ns output pulse and re-arms the latch; a
power-on hold keeps the membrane and the latch cleared until the bias has settled. A synthesisable
SystemVerilog search sets the trim code by successive approximation so that the neuron fires on
100 fC under a constant 50 nA at 27 C and 1.2 V.

Every block is hand-written transistors, and the whole circuit fires at every corner with the
trim search acting, but several rows of the specification are not met yet, and the model, the
drawn core and the trim search's own benches are not built. `signoff/pending` lists all of it,
with the best figure of each row that is missed.

## Block diagram

```
 IREF (10 nA drawn out by the system)
   |
 [bias] --vbp, vbpc--> PMOS sources, cascodes, starve --vbn--> leak, mirror sinks, power-on hold
   |
 IN1..IN4 --> [syn_mirror] ==I_syn==> MEM (cap_cmim) ----+--> [leak] --> VSS   (1 nA)
              one summing PMOS mirror                    |
                                                         +--> [core: detector -> latch -> delay]
                                                         |          ^trim legs   |        |
 TRIM3..0 ------------------------------------------------------------'          |        v
 RST (frame reset) ---------------------------------------------> reset NMOS <---Q    out driver --> SPIKE
                                [por] power-on hold --> clear and reset
                                [trim_sar] (SystemVerilog, 1 MHz): SPIKE in, TRIM and RST out
```

| file | block |
|---|---|
| `cells/bias.spice` | PMOS master on iref (vbp), cascode bias (vbpc), NMOS line (vbn) |
| `cells/syn_mirror.spice` | summing mirror of in1..in4 onto mem |
| `cells/leak.spice` | 1 nA subthreshold sink from vbn |
| `cells/detector.spice` | two current-starved stages, input stack trimmed by trim3..0 |
| `cells/latch.spice` | clear-dominant NOR latch, starved set side on vdd_det |
| `cells/delay.spice` | pulse width on a MIM, plain-inverter trip, re-arm when det2 is low |
| `cells/por.spice` | power-on hold |
| `cells/core.spice` | the parts above joined, reset device, membrane MIM, output driver |
| `cells/neuron.spice` | the macro: `neuron vdd vss iref in1 in2 in3 in4 trim3 trim2 trim1 trim0 rst spike` |
| `rtl/trim_sar.sv` | the trim search (4 frames of 5 clocks at 1 MHz, MSB first) |

## Results

From `.ci/run` (`make test`, which runs `signoff run signoff/neuron.toml`) on a clean clone of
commit bbe39ac, with an empty HOME, on this machine's 8 cores: 16 min 1 s, 124.3 core-minutes,
ending SIGNOFF OPEN; 15 of its 224 runs stopped on ngspice (solver settings below). The table is
that run's `spec/table.md`; its figures are those of the runs of a91f73d, dd8ee08, a202849 and
a5c5d47, whose circuits and benches it shares (bbe39ac shares the trim search between runs and
puts the hot, low-supply mirror row at the head of the project's rows). Every figure is from the
schematic: the leaf cells `cells/*.spice` with `cells/core.spice` and `cells/neuron.spice`; no
layout is drawn yet. "Worst" is the figure nearest its limit over the runs of the row, "Where"
the corner, supply, temperature or mismatch sample that gave it. A row marked missed or not
measured stands on `signoff/pending` with its reason.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Charge to fire after the trim search, 27 C and 1.2 V, every process corner | at least 95, at most 105 | 114.96 | fC | ss temp=27 vdd=1.2 | 98.314 | 114.96 | missed on the schematic |
| Charge to fire after the trim search, 27 C and 1.2 V, fixed-seed mismatch at typical | at least 95, at most 105 |  | fC |  |  |  | not measured |
| Charge to fire before trim, at the code where the search starts (reported, binds nothing) | no limit | 109.2 | fC | tt temp=27 vdd=1.2 | 81.854 | 140.51 | measured on the schematic (stretch) |
| Charge to fire with the code found at 27 C and 1.2 V, over 1.08 to 1.32 V and 0 to 70 C | at least 80, at most 120 | 120.19 | fC | ss temp=0 vdd=1.32 | 89.218 | 120.19 | missed on the schematic |
| Stretch: charge to fire within 10% over supply and temperature on the code found at 27 C and 1.2 V | at least 90, at most 110 | 120.19 | fC | ss temp=0 vdd=1.32 | 89.218 | 120.19 | missed on the schematic (stretch) |
| Largest change of charge to fire between adjacent codes, in % of 100 fC (reported) | no limit |  | % |  |  |  | not measured (stretch) |
| Largest change of charge to fire between adjacent codes, fixed-seed mismatch at typical (reported) | no limit |  | % |  |  |  | not measured (stretch) |
| Lowest charge to fire over the 16 codes (reported) | no limit |  | fC |  |  |  | not measured (stretch) |
| Highest charge to fire over the 16 codes (reported) | no limit |  | fC |  |  |  | not measured (stretch) |
| Whole circuit, trim logic acting: charge to fire from 50 nA, 200 ns pulses over the four inputs, at typical | at least 90, at most 110 | 104.02 | fC | tt | 104.02 | 104.02 | met on the schematic |
| Whole circuit, trim logic acting: charge to fire from 50 nA, 200 ns pulses over the four inputs | at least 80, at most 120 | 127.37 | fC | ss_cold | 104.02 | 127.37 | missed on the schematic |
| Largest current drawn by the detector and the latch set input, membrane ramp 1 V/ms then rest at threshold, worst trim code | at most 30 |  | nA |  |  |  | not measured |
| The same, in fixed-seed mismatch at typical | at most 30 |  | nA |  |  |  | not measured |
| Smallest leak current over membrane voltages 0.1 to 0.5 V (schematic) | at least 0.7 | 0.8942 | nA | ss_cold | 0.8942 | 1.1086 | met on the schematic |
| Largest leak current over membrane voltages 0.1 to 0.5 V (schematic) | at most 1.3 | 1.1777 | nA | ff_hot | 0.92498 | 1.1777 | met on the schematic |
| Smallest leak current, fixed-seed mismatch at typical (schematic) | at least 0.7 | 0.76326 | nA | tt sample 6 | 0.76326 | 1.1893 | met on the schematic |
| Largest leak current, fixed-seed mismatch at typical (schematic) | at most 1.3 | 1.2425 | nA | tt sample 28 | 0.79593 | 1.2425 | met on the schematic |
| Output pulse width at half supply into 100 fF | at least 35, at most 75 | 65.52 | ns | ss_cold | 47.76 | 65.52 | met on the schematic |
| Output pulse width into 100 fF, fixed-seed mismatch at typical | at least 35, at most 75 |  | ns |  |  |  | not measured |
| Highest output voltage during the 10 us supply ramp and the 5 us after it (no output pulse) | at most 0.12 | 0.023569 | V | ss_cold | 0.015634 | 0.023569 | met on the schematic |
| Membrane voltage 5 us after the supply ramp ends | at most 0.05 | 1.5777e-05 | V | ss | 1.8146e-06 | 1.5777e-05 | met on the schematic |
| Supply current averaged over 1 kHz firing, VDD pin plus reference | at most 150 | 103.46 | nA | tt | 103.46 | 103.46 | met on the schematic |
| Stretch: supply current averaged over 1 kHz firing | at most 80 | 103.46 | nA | tt | 103.46 | 103.46 | missed on the schematic (stretch) |
| Largest overshoot of an input pin's level after a step of its current, both edges, large and small steps, each pin's regulating loop (stability) | at most 10 | 42.05 | % | ss_cold | 19.07 | 42.05 | missed on the schematic |
| Worst firing-rate error of the model against the transistors at mean inputs of 5, 10, 15, 20 and 25 nA; parameters from block runs at the same corner | at most 5 |  | % |  |  |  | not measured |
| Failures of the trim search's self-checking bench around the model | at most 0 |  |  |  |  |  | not measured |
| Frames the trim search takes to reach its code on its bench | at most 4 |  |  |  |  |  | not measured |
| Unknown outputs after reset in the Icarus reset test | at most 0 |  |  |  |  |  | not measured |
| DRC, antenna and routing violations after the kit's stock flow | at most 0 |  |  |  |  |  | not measured |
| Setup slack at the slow Liberty corner, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Hold slack at the slow Liberty corner, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Setup slack at the fast Liberty corner, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Hold slack at the fast Liberty corner, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Charge into mem at the end of a 12-pulse burst after idle, against the charge sent, in % of the sent charge, at ff, 70 C and 1.08 V | at least -2, at most 2 | -2.412 | % | ff_hot temp=70 vdd=1.08 | -2.412 | -2.412 | missed on the schematic |
| Whole circuit, trim logic acting: charge to fire from 50 nA, 200 ns pulses over the four inputs, first pulse after 1 ms of idle with reset released | at least 80, at most 120 |  | fC |  |  |  | not measured |
| Output pulses for one crossing of the switching point | at least 1, at most 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| Output pulses in an idle millisecond after the release of reset | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Output pulses for a burst of 12 pulses of 50 nA, 200 ns (120 fC) after an idle millisecond | at least 1, at most 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| Time from the release of the power-on hold to the trim search's first trial, start asserted 2 us into the supply ramp | at least 0 | 17.843 | us | ss | 17.843 | 22.49 | met on the schematic |
| Highest membrane voltage from 35 to 60 us after the start of the supply ramp, after the hold has let go, idle inputs | at most 0.05 | 0.020679 | V | ff_hot | 0.00031022 | 0.020679 | met on the schematic |
| Charge into mem at the end of a 12-pulse burst after idle, against the charge sent, in % of the sent charge | at least -2, at most 2 | -1.6179 | % | ff_hot | -1.6179 | 0.48163 | met on the schematic |
| Largest gain error of the mirror for mem from 0 to 0.6 V | at least -2, at most 2 | 0.61194 | % | ff_hot | 0.38351 | 0.61194 | met on the schematic |
| Current the idle mirror delivers to mem, its standing current cancelled | at most 0.1 | 0.076843 | nA | ff_hot | 0.017566 | 0.076843 | met on the schematic |
| Pin voltage with 200 nA in all (headroom for the synapse sinks) | at least 0.3 | 0.36013 | V | ss_cold | 0.36013 | 0.85079 | met on the schematic |

## Set-up and commands

On a fresh machine of this kind (ngspice 45, Yosys with read_slang, the IHP SG13G2 kit under
`$PDK_ROOT`, Python 3 and `signoff`), from the clone:

    make trimmed    # the neuron trimmed and firing at typical: the trim search, then the charge to fire
    make test       # the tests: the measurement code's unit tests, then `signoff run signoff/neuron.toml`

`.ci/run` checks the tools, prints `signoff/pending` and runs `make test`. While designing,
`make BENCH CORNER=ss` runs one bench at one corner (`make pulse CORNER=ff_hot`; `make trim` at
27 C and 1.2 V), and `make powerup-late` runs the power-up with the reference brought late, which
is outside CI. `make crossings` runs each block's shortest bench once at four crossings of the
corners (slow and cold, fast and hot at low supply, and passives against transistors), also
outside CI; `doc/crossings.md` holds its last results, misses included. `make detector-law`
runs the detector alone with the bias block and the latch at tt, ss and ff and 0, 27 and 70 C
through `signoff sim` (benches/detector_law.sp): switching point, crowbar and charge to fire for
every code, also outside CI (some 2 to 4 min a point on one core, LAW_JOBS points at once); the
trim law notes in `doc/notes` hold its results.

The project needs `signoff`, the machine's sign-off command. It judges every row of the
specification from the benches here; the project writes no check of its own for what it checks.
Its last line is the verdict, and only **SIGNOFF PASS** is signed off. SIGNOFF OPEN means that all
that failed stands on the pending list, `signoff/pending`; SIGNOFF FAIL means that something
failed that the list does not hold.

## Benches

The plain decks run as the sign-off's decks, with a Python `post` script where a figure needs
more than ngspice's measures; the trim, main and burst benches are commands that write and run
their own decks through `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`: the search as one run with the
trim search's XSPICE gates, then each measurement as a run of the same netlist and sample without
the logic, stopped at the spike. The search runs at 27 C and 1.2 V whatever the run measures at, so
its deck is the same at every supply and temperature of a corner or sample, and ss_cold shares
ss's, ff_hot ff's: within one sign-off run, the first run to finish such a deck stores its record
(`spec/.shared_runs`, emptied with the sign-off's output) and the other runs read it in place of
running ngspice, each saying so in its `search.shared` (`rouvel/spice.py`, `run_shared`). The key
holds the cells file, whose first line names the bench, so trim, main and burst do not share with
each other, and two runs that start the same deck together both run it: in the run above, 12 of
the 42 searches at the corners ran ngspice (3 of trim's 32, main's 5, 4 of burst's 5). Each
mismatch sample runs its own. Runs and core-minutes are from that `.ci/run`
(each run's first to last file, so the sum also holds some waiting on the shared cores).

| bench | kind | what it measures | runs | core-minutes |
|---|---|---|---|---|
| trim | command (`benches/trim.py`) | the search at 27 C and 1.2 V from the supply ramp, then the charge to fire under 50 nA on the code found at the point's supply and temperature; at 27 C and 1.2 V at each process corner also the charge before trim, at code 1000 | 62 (3 stopped) | 42.6 |
| main | command (`benches/main.py`) | the search, then 50 nA, 200 ns pulses on each input every 1 us, the inputs 250 ns apart (40 nA on average), flowing from 2 us before the release | 5 | 5.7 |
| burst | command (`benches/main.py --after-idle`) | the search, then 50 nA, 200 ns pulses on each input every 1 us, the inputs 250 ns apart (40 nA on average), the first pulse 1 ms after the release | 5 (1 stopped) | 5.6 |
| sweep | deck (`benches/sweep.sp`, post `benches/sweep_post.py`) | charge to fire for all 16 codes, one 6 us frame a code (2 us of it reset) | 35 (8 stopped) | 29.7 |
| detector | deck (`benches/detector.sp`, post `benches/detector_post.py`) | vdd_det current at codes 0000 and 0001 (the worst of the 16): switching point found, then 1 V/ms up to it and resting there | 35 (2 stopped) | 14.5 |
| pulse | deck (`benches/pulse.sp`, post `benches/pulse_post.py`) | output pulse width into 100 fF, spikes per crossing | 35 (1 stopped) | 9.1 |
| mirror | deck (`benches/mirror.sp`, post `benches/mirror_post.py`) | burst after idle, gain over mem, idle error, pin headroom, pin steps (both edges, large and small, and steps near 1 and 5 nA on a third mirror) | 6 | 15.6 |
| powerup | deck (`benches/powerup.sp`) | 10 us ramp from nothing, run to 60 us: output peak, mem at 15 us and from 35 to 60 us | 5 | 0.9 |
| supply | deck (`benches/supply.sp`, post `benches/supply_post.py`) | average supply current over a millisecond with one 12-pulse burst, spikes idle and per burst | 1 | 0.6 |
| leak | deck (`benches/leak.sp`) | leak current for mem 0.1-0.5 V (DC) | 35 | 0.1 |
| all |  |  | 224 (15 stopped) | 124.3 |

Every transient bench starts the circuit from a 10 us supply ramp with nothing charged (`uic`):
ngspice finds no reliable DC operating point for the nA bias. Reset is released 30 us after the
ramp (40 us from its start), past the slowest release of the power-on hold (19.8 us after the
ramp, ss_cold). Synaptic inputs are kit NMOS cascode sinks switched by three short NMOS beside a
50 fF line (`benches/lib/synapse.sp`); the reference is a kit NMOS cascode sink of 10 nA; the trim
search's calibration current on in1 is an exact current behind the same switches and cascode, as
a tester would give it.

## Solver settings

One set for every run, in `signoff/neuron.toml`: backward Euler (`method=gear maxord=1`), reltol
1e-3, abstol 1e-15, vntol 1e-6, a 1 TOhm rshunt and 1 fF on every node. A deck that needs tighter
settings sets them in its own `.option` line: the mirror (gear of order 2 and reltol 1e-4, so
that a ringing pin loop is not damped by the integration), the leak, the detector and the pulse
decks (reltol 1e-4). The project runs no retry: a run that stops is void. About 1 % to 2 % of the
regenerative snaps stop ngspice ("timestep too small"): the kit's MOS are OSDI devices, whose
Newton iterates are not limited, and ngspice restarts every shorter step from an iterate that has
run off to NaN. The note "Simulator: stops at the regenerative snaps" in `doc/notes` has the
mechanism and the attempts; the voided runs stand on the pending list.

## Documents

- `doc/datasheet.md`: pins, figures, the trim procedure.
- `doc/crossings.md`: each block's shortest bench at the crossings of the corners (outside CI).
- `doc/design_review.rst`: the review of the plan, each finding with the test or run that covers it.
- `doc/notes/`: each design failure met while building, with its cause and fix.
