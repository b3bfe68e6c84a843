# Rouvel neuron: datasheet

Integrate-and-fire neuron macro, IHP SG13G2 (sg13_lv MOS, cap_cmim), 1.2 V. First cut: the
figures below are from the schematic (the kit's SPICE of every device, estimated wire loads, every
node carrying at least 1 fF), made by the sign-off run named in the README's results table. No
figure here comes from a drawn or extracted layout: the core is not drawn yet.

## Function

The four synaptic inputs draw current out of their pins; one summing mirror copies the total onto
the membrane capacitor. When the membrane crosses the detector's switching point, the latch sets,
the membrane is reset and a pulse of about 60 ns appears at `spike`. The delay then re-arms the
latch once the detector has fallen back. The membrane stays in reset until then: some 1 us after
each spike (0.93-0.97 us at ff, 27 C, 1.2 V, sweep bench on the schematic; the sweep frame note),
and input charge that arrives in that time is lost (some 50 fC at 50 nA), so the firing rate under
a constant input carries this dead time. A 1 nA leak empties an idle membrane. The charge to fire
is set by the 4-bit trim code, which the trim search finds at 27 C and 1.2 V.

The code and the trimmed charge hold for a constant 50 nA on one input. Under 50 nA the detector
fires 0.57-0.81 us after the membrane crosses its switching point (tt, 27 C, 1.2 V, the 16 codes),
so the same code needs more charge under a larger current and less under sparse 200 ns pulses,
between which the membrane stands still: at tt, 27 C codes 0000, 1000 and 1111 need 219, 183 and
147 fC under a constant 200 nA, against 129, 111 and 86 fC under 50 nA. These figures are from the
detector alone with the bias block and the latch, on the schematic (`make detector-law`, its tt,
27 C point).

## Pins

| pin | direction | description |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| iref | in | the system sinks 10 nA from this pin (a PMOS diode to vdd inside) |
| in1..in4 | in | synaptic currents drawn out of the pin, 0 to 50 nA each; the pin rests at 0.38 to 0.90 V over the corners (regulated; mirror bench), at least 0.3 V with 200 nA in all |
| trim3..trim0 | in, CMOS | trim code, trim3 the MSB; code up lowers the charge to fire |
| rst | in, CMOS | holds the membrane at 0 while high |
| spike | out, CMOS | one pulse per firing, 35 to 75 ns into 100 fF |

Subcircuit: `neuron vdd vss iref in1 in2 in3 in4 trim3 trim2 trim1 trim0 rst spike`
(`cells/neuron.spice`).

## Figures

Every row of the specification and of the project's own configuration, from the `.ci/run` sign-off run of
commit bbe39ac (schematic; see the README for how it was run). "Where" names the corner, supply,
temperature or mismatch sample of the worst value.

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

The four-input rows use 50 nA, 200 ns pulses on each input every 1 us, the inputs 250 ns apart
(40 nA on average).

![Trim law at tt, ss and ff](trim_law.png)

![Output pulse at tt](pulse.png)

The two plots are drawn by `doc/plots.py` from the records of that run.

## Static current of each block

The neuron idle at tt (1.2 V, 27 C), code 1000, 40 to 60 us after the release of reset, each
block on its own ammeter (`make currents`, `benches/currents.sp`, schematic of commit de34939; commit
3534b27 gave the same figures before the latch's starve was halved, since it draws nothing at idle).
The supply row above adds the firing at 1 kHz to this.

| block | current (nA) | what draws it |
|---|---|---|
| bias, with iref | 28.7 | the 10 nA reference, its PMOS master and the branches for vbn, vbs and the cascode bias |
| summing mirror | 29.1 | four regulated pins (a 4-5 nA tail each), their standing sinks and the keeper reference |
| core on vdd | 12.4 | the delay's 10 nA local reference, the power-on hold's timer and the logic's leakage |
| core on vdd_det | 22.2 | the detector's two stage currents (14 and 8 nA); the latch's set-side starve (1.5 nA) is off at idle |
| total from vdd | 92.4 | |

The leak sink carries only what the idle mirror delivers to mem (under 0.1 nA, mirror bench)
while mem rests near 0 V. The stretch of 80 nA and the goal of 40 nA are reached only by cutting the mirror's pins and the
detector's stage currents: those two blocks and the bias draw four fifths of the total.

## Power-up

After the supply and iref come up, the power-on hold keeps the membrane at 0 and the latch
cleared until the bias lines have settled: 13.7 (ff) to 19.8 us (ss_cold) after the end of a
10 us supply ramp (powerup bench, schematic, one run a corner, recorded in the hold-release note
in `doc/notes`). A start-up boost in the bias block charges vbn and vbs within a few us of the
ramp and then disarms itself. No pulse appears during the ramp or at the release.

If iref comes late, the hold waits for it: with iref brought 40 us after the ramp the hold let go
23 to 31 us after iref at tt, ss, ff and ss_cold (`make powerup-late`, outside CI). At ff_hot it
let go 1.6 us before iref arrived, because the bench's own reference sink, switched off, still
leaked some 3.5 nA out of the pin and the neuron ran on that. The hold cannot tell such a leak
from a weak reference: a system whose reference comes late should keep the trim search's `rst_n`
low until it is on.

## Trim procedure

1. Bring up vdd and iref. Hold the search's `rst_n` low for at least one clock of the 1 MHz
   trim clock, then release it.
2. Draw the calibration current I_cal = 48.75 nA out of in1 (Q_cal = 97.5 fC in 2 us) and keep
   in2..in4 idle, at 27 C and 1.2 V.
3. Assert `start` (a rising edge; it may come at any time after `rst_n`). The search holds the
   membrane and waits 40 clocks from the release of `rst_n`, longer than the slowest power-on
   hold when `rst_n` is released with the supply, then runs four frames of five clocks, MSB first: the membrane is released on the frame's
   second clock, the firing flag is sampled 2 us later, and a bit that fired is cleared at the
   next frame.
4. `done` rises about 63 us after `rst_n`; `trim[3:0]` then holds the code, which lands the
   charge to fire in (Q_cal, Q_cal + one step].
5. Stop I_cal. The code is kept by the search's outputs, or stored by the system and driven on
   trim3..trim0.

The search is `rtl/trim_sar.sv` (synthesisable SystemVerilog). In the transistor benches it acts
as XSPICE gates synthesised from that file by Yosys (`rouvel/gates.py`).

## Not met in this first cut

Every row that is not met, and every part that is not built, is listed with its figure in
`signoff/pending`. In short: the trim span covers about -22 % to +15 % of the charge at tt (the
plan asks for +-35 %), so the search cannot reach the calibration charge at ss (three recorded
attempts at the trim law, the trim law notes); the input pins' loops overshoot up to 42 % after a
small step near 1 nA (the pin-loop note); the Verilog-A
model, the drawn core and the trim search's own benches and flow are not built.
