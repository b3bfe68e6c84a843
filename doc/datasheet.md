# Rouvel neuron: datasheet

Integrate-and-fire neuron macro, IHP SG13G2 (sg13_lv MOS, cap_cmim), 1.2 V. First cut: the
figures below are from the schematic (the kit's SPICE of every device, estimated wire loads, every
node carrying at least 1 fF), made by the sign-off run named in the README's results table. No
figure here comes from a drawn or extracted layout: the core is not drawn yet.

## Function

The four synaptic inputs draw current out of their pins; one summing mirror copies the total onto
the membrane capacitor. When the membrane crosses the detector's switching point, the latch sets,
the membrane is reset and a pulse of about 55 ns appears at `spike`. The delay then re-arms the
latch once the detector has fallen back. A 1 nA leak empties an idle membrane. The charge to fire
is set by the 4-bit trim code, which the trim search finds at 27 C and 1.2 V.

## Pins

| pin | direction | description |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| iref | in | the system sinks 10 nA from this pin (a PMOS diode to vdd inside) |
| in1..in4 | in | synaptic currents drawn out of the pin, 0 to 50 nA each; the pin rests at 0.4 to 0.9 V (regulated), at least 0.3 V with 200 nA in all |
| trim3..trim0 | in, CMOS | trim code, trim3 the MSB; code up lowers the charge to fire |
| rst | in, CMOS | holds the membrane at 0 while high |
| spike | out, CMOS | one pulse per firing, 35 to 75 ns into 100 fF |

Subcircuit: `neuron vdd vss iref in1 in2 in3 in4 trim3 trim2 trim1 trim0 rst spike`
(`cells/neuron.spice`).

## Figures

DATASHEET_TABLE

## Power-up

After the supply and iref come up, the power-on hold keeps the membrane at 0 and the latch
cleared until the bias lines have settled: 14 to 56 us after the end of a 10 us supply ramp over
the corners (powerup bench). No pulse appears during the ramp or at the release. Without iref the
hold stays asserted.

## Trim procedure

1. Bring up vdd and iref. Hold the search's `rst_n` low for at least one clock of the 1 MHz
   trim clock, then release it.
2. Draw the calibration current I_cal = 48.75 nA out of in1 (Q_cal = 97.5 fC in 2 us) and keep
   in2..in4 idle, at 27 C and 1.2 V.
3. Assert `start` (a rising edge; it may come at any time after `rst_n`). The search holds the
   membrane and waits 100 clocks from the release of `rst_n`, longer than the slowest power-on
   hold, then runs four frames of five clocks, MSB first: the membrane is released on the frame's
   second clock, the firing flag is sampled 2 us later, and a bit that fired is cleared at the
   next frame.
4. `done` rises about 122 us after `rst_n`; `trim[3:0]` then holds the code, which lands the
   charge to fire in (Q_cal, Q_cal + one step].
5. Stop I_cal. The code is kept by the search's outputs, or stored by the system and driven on
   trim3..trim0.

The search is `rtl/trim_sar.sv` (synthesisable SystemVerilog). In the transistor benches it acts
as XSPICE gates synthesised from that file by Yosys (`rouvel/gates.py`).

## Not met in this first cut

Every row that is not met, and every part that is not built, is listed with its figure in
`signoff/pending`. In short: the trim span covers about -22 % to +15 % of the charge at tt (the
plan asks for +-35 %), so the search cannot reach the calibration charge at ss; the Verilog-A
model, the drawn core and the trim search's own benches and flow are not built.
