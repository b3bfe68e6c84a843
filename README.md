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

RESULTS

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
| detector | deck (`benches/detector.sp`) | vdd_det current, every code: switching point found at 20 V/ms, then 1 V/ms from 80 mV below it, resting there | 4 min 9 s (at 100 us frames) |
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

The whole sign-off (`make test`) takes about an hour on 8 cores, longer than the 30 minutes that
CI aims at: the locked rows ask for some 240 transient runs, the slowest being the 57 trim runs
and the 35 detector runs.

## Documents

- `doc/datasheet.md`: pins, figures, the trim procedure.
- `doc/design_review.rst`: the review of the plan, each finding with the test or run that covers it.
- `doc/notes/`: each design failure met while building, with its cause and fix.
