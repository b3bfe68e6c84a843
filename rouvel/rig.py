"""Decks of the whole neuron for the trim, main and burst benches.

A search deck runs the trim search at 27 C and 1.2 V from the supply ramp; a measurement deck applies
the code found from the bench and measures at the point's supply and temperature. They are two
ngspice runs of the same netlist under the same seed, so the code is applied to the same mismatch
sample. The measurement decks hold no logic and no clock: the code is static there, and a running
clock would only cost time steps."""

import re

from rouvel.measure import MeasureError
from rouvel import spice
from rouvel.spice import DONE, ROOT

# TRIM PROCEDURE
# The search keeps the last code that does not fire within 2 us of the release, so the charge lands
# in (Q_CAL, Q_CAL + step]. Q_CAL sits half a typical step below 100 fC to centre it.
Q_CAL_FC = 97.5
SAMPLE_WINDOW_S = 2e-6
I_CAL = Q_CAL_FC * 1e-15 / SAMPLE_WINDOW_S
I_TEST = 50e-9
SEARCH_VDD = 1.2
SEARCH_TEMP = 27.0
START_CODE = 0b1000
CLOCK_S = 1e-6
FRAME_CLOCKS = 5
BITS = 4

# POWER-UP AND RELEASE
# Every run starts with a 10 us supply ramp from an uncharged circuit (uic): ngspice finds no
# reliable DC operating point for the nA bias, and a chip starts so too. A measurement holds reset
# until 30 us after the ramp, past the slowest release of the power-on hold (about 20 us after the
# ramp at ss_cold, powerup bench), and checks that it has let go.
RAMP_S = 10e-6
RELEASE_S = 40e-6

RTL = ROOT / "rtl" / "trim_sar.sv"


def wait_cycles(rtl=RTL):
    """The search's power-on wait in clocks, the default of its WAIT_CYCLES parameter."""
    found = re.findall(r"\bparameter\s+int\s+WAIT_CYCLES\s*=\s*(\d+)", rtl.read_text())
    if len(found) != 1:
        raise MeasureError(f"{rtl}: no single default for WAIT_CYCLES")
    return int(found[0])


def search_stop(wait):
    """End of a search run: reset of the logic at 0.2 us, the wait, one clock to start, four frames,
    and two clocks for done to settle."""
    return 0.2e-6 + (wait + 1 + BITS * FRAME_CLOCKS + 2) * CLOCK_S


# SOLVER
# Both decks run the project's backward Euler options. A measurement adds a charge tolerance of
# 0.1 fC in place of ngspice's 10 fC default, which let a long step run over the detector's
# switching (tt, code 1000: 107.95 fC at a 100 ns maximum step, 109.38 fC at 10 ns and 109.66 fC at
# 2 ns; 109.57 fC at 100 ns with 0.1 fC). The search keeps the default and a 20 ns maximum step:
# its clock edges under the tighter tolerance took four times the steps.
MEASURE_OPTIONS = ".option chgtol=1e-16"

# DECK PARTS

SUPPLY = """* SUPPLY AND REFERENCE
vsupply vdd 0 pwl(0 0 {ramp} {vsup})
vbench vbench 0 1.5
xiref iref vbench 0 refsink iset=10n

* NEURON
xneuron vdd 0 iref in1 in2 in3 in4 trim3 trim2 trim1 trim0 rst spike neuron
cspike spike 0 100f

* INPUT PINS, each through an ammeter
vm1 in1 line1 0
vm2 in2 line2 0
vm3 in3 line3 0
vm4 in4 line4 0
"""


def constant_input(current):
    """A constant current on in1 from the exact source, named by its rig parameter; the other inputs idle."""
    return f"""* INPUTS: {{{current}}} on in1 from the start
xsyn1 line1 gate1 vbench 0 calsink iset={{{current}}}
xsyn2 line2 gate0 vbench 0 synapse iset={{itest}}
xsyn3 line3 gate0 vbench 0 synapse iset={{itest}}
xsyn4 line4 gate0 vbench 0 synapse iset={{itest}}
vgate1 gate1_src 0 pwl(0 0 {{ramp}} {{vsup}})
rgate1 gate1_src gate1 1k
rgate0 gate0 0 1k
"""


# The calibration current on in1 during the search.
SEARCH_INPUTS = constant_input("iin1")

SEARCH_LOGIC = """* TRIM SEARCH: the RTL synthesised to XSPICE gates, clocked at 1 MHz
vclk clk_src 0 pulse(0 {vsup} 0.5u 2n 2n 498n 1u)
rclk clk_src clk 1k
cclk clk 0 5f
vrstn rstn 0 pwl(0 0 0.2u 0 0.202u {vsup})
vstart start 0 pwl(0 0 2u 0 2.002u {vsup})
.model sar_in adc_bridge(in_low={0.4*vsup} in_high={0.6*vsup} rise_delay=1e-10 fall_delay=1e-10)
.model sar_out dac_bridge(out_low=0 out_high={vsup} t_rise=2e-9 t_fall=2e-9)
asar_in [clk rstn start spike] [dclk drstn dstart dspike] sar_in
xsar dclk drstn dstart dspike dtrim3 dtrim2 dtrim1 dtrim0 dmem_rst ddone trim_sar_gates
asar_out [dtrim3 dtrim2 dtrim1 dtrim0 dmem_rst ddone] [sar_trim3 sar_trim2 sar_trim1 sar_trim0 sar_rst sar_done] sar_out
rtrim3 sar_trim3 trim3 1k
rtrim2 sar_trim2 trim2 1k
rtrim1 sar_trim1 trim1 1k
rtrim0 sar_trim0 trim0 1k
rrst sar_rst rst 1k
"""

BENCH_CODE = """* TRIM AND RESET from the bench: the code found, reset released at {release}
vtrim3 trim3_src 0 pwl(0 0 {ramp} {code3*vsup})
vtrim2 trim2_src 0 pwl(0 0 {ramp} {code2*vsup})
vtrim1 trim1_src 0 pwl(0 0 {ramp} {code1*vsup})
vtrim0 trim0_src 0 pwl(0 0 {ramp} {code0*vsup})
vrst rst_src 0 pwl(0 0 {ramp} {vsup} {release} {vsup} {release+2n} 0)
rtrim3 trim3_src trim3 1k
rtrim2 trim2_src trim2 1k
rtrim1 trim1_src trim1 1k
rtrim0 trim0_src trim0 1k
rrst rst_src rst 1k
"""

# A constant 50 nA on in1 for the measurements.
CONSTANT_INPUT = constant_input("itest")

# 50 nA, 200 ns pulses round-robin over the four synapses, each input one pulse per microsecond.
PULSED_INPUTS = """* INPUTS: 50 nA x 200 ns pulses round-robin from {first}
xsyn1 line1 gate1 vbench 0 synapse iset={itest}
xsyn2 line2 gate2 vbench 0 synapse iset={itest}
xsyn3 line3 gate3 vbench 0 synapse iset={itest}
xsyn4 line4 gate4 vbench 0 synapse iset={itest}
vgate1 gate1_src 0 pulse(0 {vsup} {first} 2n 2n 198n 1u)
vgate2 gate2_src 0 pulse(0 {vsup} {first+250n} 2n 2n 198n 1u)
vgate3 gate3_src 0 pulse(0 {vsup} {first+500n} 2n 2n 198n 1u)
vgate4 gate4_src 0 pulse(0 {vsup} {first+750n} 2n 2n 198n 1u)
rgate1 gate1_src gate1 1k
rgate2 gate2_src gate2 1k
rgate3 gate3_src gate3 1k
rgate4 gate4_src gate4 1k
"""


def params(**values):
    return "\n".join(f".param {name}={value:.9g}" if isinstance(value, float) else f".param {name}={value}"
                     for name, value in values.items())


def deck(point, parts, control, title, logic=None, options=MEASURE_OPTIONS, header=None, **values):
    """Deck text: signoff's header and cells, the levels above them, the rig's parts and a control
    section. Keyword values set the parts' parameters."""
    settings = dict(vsup=SEARCH_VDD, ramp=RAMP_S, iin1=I_CAL, itest=I_TEST, release=RELEASE_S, first=1.0,
                    code3=1, code2=0, code1=0, code0=0)
    unknown = set(values) - set(settings)
    if unknown:
        raise ValueError(f"unknown rig parameters: {sorted(unknown)}")
    settings.update(values)
    lines = [
        f"* {title}",
        f".include {header or point.header}",
        f".include {point.netlist}",
        f".include {ROOT}/cells/core.spice",
        f".include {ROOT}/cells/neuron.spice",
        f".include {ROOT}/benches/lib/synapse.sp",
    ]
    if logic is not None:
        lines.append(f".include {logic}")
    lines += [options or "", params(**settings), SUPPLY, *parts, ".control", "set wr_singlescale", "set wr_vecnames", control,
              f"echo {DONE}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def code_values(code):
    """Rig parameters that apply a code from the bench."""
    return {f"code{bit}": (code >> bit) & 1 for bit in (3, 2, 1, 0)}


# CONTROL SECTIONS

def search_header(point):
    """The point's header at the search's own temperature and supply, in the run's folder. The search
    runs at 27 C and 1.2 V whatever point the run measures at, so its deck is then the same at every
    supply and temperature of a corner or sample (spice.run_shared). The header's first line, which
    names the point, becomes a fixed title; a header without exactly one .temp and one vdd line fails."""
    lines = point.header.read_text().splitlines()
    temp = [i for i, line in enumerate(lines) if re.match(r"\s*\.temp\s", line, re.I)]
    vdd = [i for i, line in enumerate(lines) if re.match(r"\s*\.param\s+vdd\s*=", line, re.I)]
    if len(temp) != 1 or len(vdd) != 1:
        raise MeasureError(f"{point.header}: not one .temp and one .param vdd line")
    lines[temp[0]] = f".temp {SEARCH_TEMP:g}"
    lines[vdd[0]] = f".param vdd={SEARCH_VDD:g}"
    if lines and lines[0].startswith("*"):
        lines[0] = f"* trim search at {SEARCH_TEMP:g} C and {SEARCH_VDD:g} V"
    path = point.folder / "search_header.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


def search_deck(point, logic, title="trim search"):
    wait = wait_cycles()
    control = "\n".join([f"option temp={SEARCH_TEMP:g}", f"tran 10n {search_stop(wait):.9g} 0 20n uic",
                         "wrdata search.txt v(trim3) v(trim2) v(trim1) v(trim0) v(sar_done) v(rst) v(spike) "
                         "v(xneuron.xcore.hold)"])
    return deck(point, [SEARCH_INPUTS, SEARCH_LOGIC], control, title, logic=logic, options=None,
                header=search_header(point))


def run_search(point, logic):
    """The trim search, shared with the other runs of the same corner or sample (spice.run_shared);
    returns the code found."""
    spice.run_shared(point.folder, search_deck(point, logic), "search", ["search.txt"])
    return read_search(point.folder / "search.txt")


def measure_control(temp, stop, name, vdd, step="100n"):
    """A run at a temperature from the supply ramp, recording the pins and the spike. It ends once the
    spike has passed three quarters of the supply, since nothing after the first spike is measured."""
    return "\n".join([f"option temp={temp:g}", f"stop when v(spike) > {0.75 * vdd:.6g}",
                      f"tran 10n {stop:.9g} 0 {step} uic",
                      f"wrdata {name}.txt i(vm1) i(vm2) i(vm3) i(vm4) v(spike) v(rst) v(trim3) v(trim2) v(trim1) "
                      "v(trim0) v(xneuron.xcore.hold)"])


def read_search(path):
    """The code that the search ended on, from its record; a search that did not finish fails."""
    from rouvel import measure
    table = measure.read_table(path, ["time", "v(trim3)", "v(trim2)", "v(trim1)", "v(trim0)", "v(sar_done)"])
    if table["v(sar_done)"][-1] < 0.8 * SEARCH_VDD:
        raise MeasureError(f"{path}: the search did not finish")
    return measure.decode_code([table[f"v(trim{bit})"][-1] for bit in (3, 2, 1, 0)], SEARCH_VDD)


def hold_released(table, release, vdd, path):
    from rouvel import measure
    if measure.sample(table["time"], table["v(xneuron.xcore.hold)"], release) > vdd / 2:
        raise MeasureError(f"{path}: the power-on hold is still asserted at the release")
