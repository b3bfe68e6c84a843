# Rouvel

Rouvel is a trimmed integrate-and-fire neuron macro on IHP SG13G2 (sg13_lv MOS and cap_cmim,
1.2 V) for the input layer of a neuromorphic inference accelerator. Four synaptic inputs are
summed by one PMOS mirror onto a MIM membrane; a two-stage current-starved detector, whose
switching point is an NMOS gate voltage set from a 10 nA reference and trimmed by four bits, fires
a clear-dominant latch; a delay on a MIM gives the 55 ns output pulse and re-arms the latch; a
power-on hold keeps the membrane and the latch cleared until the bias has settled. A synthesisable
SystemVerilog search sets the trim code by successive approximation so that the neuron fires on
100 fC at 27 C and 1.2 V.

This is a first cut: every block is hand-written transistors and the whole circuit fires at
typical with the trim search acting, but several rows of the specification are not met yet, and
the model, the drawn core and the trim search's own benches are not built. `signoff/pending`
lists all of it.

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

From `signoff run signoff/neuron.toml` as `.ci/run` runs it on a clean clone of commit
69ea853 (the pending list and this table were updated from that run's report afterwards). Every
figure is from the schematic: the leaf cells `cells/*.spice` with `cells/core.spice` and
`cells/neuron.spice`; no layout is drawn yet. "Worst" is the figure nearest its limit over the
runs of the row, "Where" the corner, supply, temperature or mismatch sample that gave it. A row
marked missed or not measured stands on `signoff/pending` with its reason.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Charge to fire after the trim search, 27 C and 1.2 V, every process corner | at least 95, at most 105 | 114.72 | fC | ss temp=27 vdd=1.2 | 98.536 | 114.72 | missed on the schematic |
| Charge to fire after the trim search, 27 C and 1.2 V, fixed-seed mismatch at typical | at least 95, at most 105 |  | fC |  |  |  | not measured |
| Charge to fire before trim, at the code where the search starts (reported, binds nothing) | no limit | 109.45 | fC | tt temp=27 vdd=1.2 | 82.57 | 140.22 | measured on the schematic (stretch) |
| Charge to fire with the code found at 27 C and 1.2 V, over 1.08 to 1.32 V and 0 to 70 C | at least 80, at most 120 |  | fC |  |  |  | not measured |
| Stretch: charge to fire within 10% over supply and temperature on the code found at 27 C and 1.2 V | at least 90, at most 110 |  | fC |  |  |  | not measured (stretch) |
| Largest change of charge to fire between adjacent codes, in % of 100 fC (reported) | no limit |  | % |  |  |  | not measured (stretch) |
| Largest change of charge to fire between adjacent codes, fixed-seed mismatch at typical (reported) | no limit |  | % |  |  |  | not measured (stretch) |
| Lowest charge to fire over the 16 codes (reported) | no limit |  | fC |  |  |  | not measured (stretch) |
| Highest charge to fire over the 16 codes (reported) | no limit |  | fC |  |  |  | not measured (stretch) |
| Whole circuit, trim logic acting: charge to fire from 50 nA, 200 ns pulses over the four inputs, at typical | at least 90, at most 110 | 103.79 | fC | tt | 103.79 | 103.79 | met on the schematic |
| Whole circuit, trim logic acting: charge to fire from 50 nA, 200 ns pulses over the four inputs | at least 80, at most 120 | 123.11 | fC | ss_cold | 103.79 | 123.11 | missed on the schematic |
| Largest current drawn by the detector and the latch set input, membrane ramp 1 V/ms then rest at threshold, worst trim code | at most 30 |  | nA |  |  |  | not measured |
| The same, in fixed-seed mismatch at typical | at most 30 |  | nA |  |  |  | not measured |
| Smallest leak current over membrane voltages 0.1 to 0.5 V (schematic) | at least 0.7 | 0.93621 | nA | ss_cold | 0.93621 | 1.2485 | met on the schematic |
| Largest leak current over membrane voltages 0.1 to 0.5 V (schematic) | at most 1.3 | 1.3268 | nA | ff_hot | 0.96839 | 1.3268 | missed on the schematic |
| Smallest leak current, fixed-seed mismatch at typical (schematic) | at least 0.7 | 0.75498 | nA | tt sample 6 | 0.75498 | 1.2259 | met on the schematic |
| Largest leak current, fixed-seed mismatch at typical (schematic) | at most 1.3 | 1.2806 | nA | tt sample 28 | 0.78746 | 1.2806 | met on the schematic |
| Output pulse width at half supply into 100 fF | at least 35, at most 75 | 67.19 | ns | ff | 54.53 | 67.19 | met on the schematic |
| Output pulse width into 100 fF, fixed-seed mismatch at typical | at least 35, at most 75 |  | ns |  |  |  | not measured |
| Highest output voltage during the 10 us supply ramp and the 5 us after it (no output pulse) | at most 0.12 | 0.02579 | V | ss_cold | 0.015627 | 0.02579 | met on the schematic |
| Membrane voltage 5 us after the supply ramp ends | at most 0.05 | 1.6384e-05 | V | ss | 2.3899e-06 | 1.6384e-05 | met on the schematic |
| Supply current averaged over 1 kHz firing, VDD pin plus reference | at most 150 | 91.78 | nA | tt | 91.78 | 91.78 | met on the schematic |
| Stretch: supply current averaged over 1 kHz firing | at most 80 | 91.78 | nA | tt | 91.78 | 91.78 | missed on the schematic (stretch) |
| Worst firing-rate error of the model against the transistors at mean inputs of 5, 10, 15, 20 and 25 nA; parameters from block runs at the same corner | at most 5 |  | % |  |  |  | not measured |
| Failures of the trim search's self-checking bench around the model | at most 0 |  |  |  |  |  | not measured |
| Frames the trim search takes to reach its code on its bench | at most 4 |  |  |  |  |  | not measured |
| Unknown outputs after reset in the Icarus reset test | at most 0 |  |  |  |  |  | not measured |
| DRC, antenna and routing violations after the kit's stock flow | at most 0 |  |  |  |  |  | not measured |
| Setup slack at the slow Liberty corner, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Hold slack at the slow Liberty corner, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Setup slack at the fast Liberty corner, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Hold slack at the fast Liberty corner, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Whole circuit, trim logic acting: charge to fire from 50 nA, 200 ns pulses over the four inputs, first pulse after 1 ms of idle with reset released | at least 80, at most 120 | 125.09 | fC | ss_cold | 100.99 | 125.09 | missed on the schematic |
| Output pulses for one crossing of the switching point | at least 1, at most 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| Output pulses in an idle millisecond after the release of reset | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Output pulses for a burst of 12 pulses of 50 nA, 200 ns (120 fC) after an idle millisecond | at least 1, at most 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| Time from the release of the power-on hold to the trim search's first trial, start asserted 2 us into the supply ramp | at least 0 | 43.946 | us | ss | 43.946 | 65.223 | met on the schematic |
| Highest membrane voltage from 100 to 150 us after the start of the supply ramp, after the hold has let go, idle inputs | at most 0.05 (0.1 in that run) | 0.020075 | V | ff_hot | 0.0010274 | 0.020075 | met on the schematic |
| Charge into mem at the end of a 12-pulse burst after idle, against the charge sent, in % of the sent charge | at least -2, at most 2 | -1.1539 | % | ff_hot | -1.1539 | -0.49108 | met on the schematic |
| Largest gain error of the mirror for mem from 0 to 0.6 V | at least -2, at most 2 | -0.46999 | % | ff | -0.46999 | 0.46604 | met on the schematic |
| Current the idle mirror delivers to mem, its standing current cancelled | at most 0.1 | 0.061473 | nA | ff_hot | 0.01637 | 0.061473 | met on the schematic |
| Pin voltage with 200 nA in all (headroom for the synapse sinks) | at least 0.3 | 0.3674 | V | ss_cold | 0.3674 | 0.85143 | met on the schematic |
| Overshoot of a pin's level after a 50 nA step (stability of each pin's loop) | at most 10 | -0.00017661 | % | ff | -0.0089818 | -0.00017661 | met on the schematic |

## Set-up and commands

On a fresh machine of this kind (ngspice 45, Yosys with read_slang, the IHP SG13G2 kit under
`$PDK_ROOT`, Python 3), from the clone:

    make trimmed    # the neuron trimmed and firing at typical: the trim search, then the charge to fire
    make test       # the tests: the measurement code's unit tests, then `signoff run signoff/neuron.toml`

`.ci/run` installs what it needs and runs `make test`. While designing, `make bench BENCH=pulse
CORNER=ss` runs one bench at one corner.

The project needs `signoff`, the machine's sign-off command. It judges every row of the
specification from the benches here; the project writes no check of its own for what it checks.
Its last line is the verdict, and only **SIGNOFF PASS** is signed off. SIGNOFF OPEN means that all
that failed stands on the pending list, `signoff/pending`, which CI prints.

## Benches

Each bench was timed once at tt with `signoff sim signoff/neuron.toml BENCH --corner tt --samples 0`
while other runs shared the machine's 8 cores (wall time, schematic). The decks run through
`benches/deck.py`, which adds signoff's header and cells and retries a solver stop (below).

| bench | kind | what it measures | time at tt |
|---|---|---|---|
| trim | command (`benches/trim.py`) | the search at 27 C and 1.2 V from the supply ramp, then the charge to fire under 50 nA on the code found at the point's supply and temperature; before trim at code 1000 | 3 min 41 s (3 runs) |
| main | command (`benches/main.py`) | the search, then 50 nA, 200 ns pulses round-robin over in1..in4, flowing before the release | 6 min 18 s |
| burst | command (`benches/main.py --after-idle`) | as main, the first pulse 1 ms after the release | 5 min 39 s |
| sweep | deck (`benches/sweep.sp`) | charge to fire for all 16 codes, one 5 us frame a code | 2 min 30 s |
| detector | deck (`benches/detector.sp`) | vdd_det current, every code: switching point found at 20 V/ms, then 1 V/ms from 80 mV below it, resting there | 4 min 9 s (timed with 100 us frames; now 130 us) |
| leak | deck (`benches/leak.sp`) | leak current for mem 0.1-0.5 V (DC) | 1 s |
| mirror | deck (`benches/mirror.sp`) | burst after idle, gain over mem, idle error, pin headroom, pin loop step | 11 s |
| pulse | deck (`benches/pulse.sp`) | output pulse width into 100 fF, spikes per crossing | 49 s |
| powerup | deck (`benches/powerup.sp`) | 10 us ramp from nothing, run to 150 us: output peak, mem at 15 us and after the hold's release | 31 s |
| supply | deck (`benches/supply.sp`) | average supply current over a millisecond with one 12-pulse burst, spikes idle and per burst | 50 s |

Every transient bench starts the circuit from a 10 us supply ramp with nothing charged (`uic`):
ngspice finds no reliable DC operating point for the nA bias. Reset is released 80 us after the
start, past the slowest release of the power-on hold. The simulator runs backward Euler with
reltol 1e-4, abstol 1e-15, vntol 1e-6, a 1 TOhm shunt and at least 1 fF on every node; a run that
still stops on "timestep too small" is made again with a tighter reltol, and any other error
voids its figure (`doc/notes/solver-gear-timestep.md`). Synaptic inputs are kit NMOS cascode sinks
switched by three short NMOS beside a 50 fF line (`benches/lib/synapse.sp`); the reference is a
kit NMOS cascode sink of 10 nA; the trim search's calibration current on in1 is an exact current
behind the same switches and cascode, as a tester would give it.

The whole sign-off (`make test`) took 91 minutes on 8 cores in the run of the results table, three
times the 30 minutes that
CI aims at: the locked rows ask for some 240 transient runs, the slowest being the 57 trim runs
and the 35 detector runs.

## Documents

- `doc/datasheet.md`: pins, figures, the trim procedure.
- `doc/design_review.rst`: the review of the plan, each finding with the test or run that covers it.
- `doc/notes/`: each design failure met while building, with its cause and fix.
