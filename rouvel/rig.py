"""The whole neuron with its trim search: the search at 27 C and 1.2 V, then the measurement at the
point's supply and temperature with the code found. Each is its own ngspice run of the same
netlist under the same seed, so the code is applied to the same mismatch sample; only the bench's
parameters differ. (A single process with alterparam and reset would do the same, but ngspice 45
aborts on reset with XSPICE devices under backward Euler.)"""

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
SEARCH_STOP_S = 125e-6
START_CODE = 0b1000

RIG = """
* SUPPLY AND REFERENCE
vsupply vdd 0 pwl(0 0 10u {vsup})
vbench vbench 0 1.5
xiref iref vbench 0 refsink iset=10n

* NEURON
xneuron vdd 0 iref in1 in2 in3 in4 trim3 trim2 trim1 trim0 rst spike neuron
cspike spike 0 100f

* SYNAPTIC INPUTS
vm1 in1 line1 0
vm2 in2 line2 0
vm3 in3 line3 0
vm4 in4 line4 0
* in1 carries the calibration current during the search: a large-area sink (calsink)
xsyn1 line1 gate1 vbench 0 calsink iset={iin1}
xsyn2 line2 gate2 vbench 0 synapse iset={I_TEST}
xsyn3 line3 gate3 vbench 0 synapse iset={I_TEST}
xsyn4 line4 gate4 vbench 0 synapse iset={I_TEST}
rgate1 gate1_src gate1 1k
rgate2 gate2_src gate2 1k
rgate3 gate3_src gate3 1k
rgate4 gate4_src gate4 1k
{GATES}

* TRIM AND RESET: the search drives them in mode 0, the bench in mode 1
btrim3 trim3_src 0 v = mode > 0.5 ? code3*vsup : v(sar_trim3)
btrim2 trim2_src 0 v = mode > 0.5 ? code2*vsup : v(sar_trim2)
btrim1 trim1_src 0 v = mode > 0.5 ? code1*vsup : v(sar_trim1)
btrim0 trim0_src 0 v = mode > 0.5 ? code0*vsup : v(sar_trim0)
brst rst_src 0 v = mode > 0.5 ? v(bench_rst) : v(sar_rst)
rtrim3 trim3_src trim3 1k
rtrim2 trim2_src trim2 1k
rtrim1 trim1_src trim1 1k
rtrim0 trim0_src trim0 1k
rrst rst_src rst 1k
vbench_rst bench_rst 0 pwl(0 0 10u {vsup} {t_release} {vsup} {t_release+2n} 0)

* TRIM SEARCH: the RTL synthesised to XSPICE gates, clocked at 1 MHz
vclk clk_src 0 pulse(0 {vsup} 0.5u 2n 2n 498n 1u)
rclk clk_src clk 1k
cclk clk 0 5f
vrstn rstn 0 pwl(0 0 0.2u 0 0.202u {vsup})
vstart start 0 pwl(0 0 2u 0 2.002u {vsup*(1-mode)})
.model sar_in adc_bridge(in_low={0.4*vsup} in_high={0.6*vsup} rise_delay=1e-10 fall_delay=1e-10)
.model sar_out dac_bridge(out_low=0 out_high={vsup} t_rise=2e-9 t_fall=2e-9)
asar_in [clk rstn start spike] [dclk drstn dstart dspike] sar_in
xsar dclk drstn dstart dspike dtrim3 dtrim2 dtrim1 dtrim0 dmem_rst ddone trim_sar_gates
asar_out [dtrim3 dtrim2 dtrim1 dtrim0 dmem_rst ddone] [sar_trim3 sar_trim2 sar_trim1 sar_trim0 sar_rst sar_done] sar_out
"""


# POWER-UP AND RELEASE
# Every run starts with a 10 us supply ramp from an uncharged circuit (uic): ngspice finds no
# reliable DC operating point for the nA bias, and a chip starts so too. The search itself begins
# with the ramp, its reset released at 0.2 us and start asserted at 2 us while the power-on hold
# still holds mem, so the search's own wait is exercised in every trim run. A measurement holds
# reset until well after the hold has let go, and checks that it has.
RELEASE_S = 80e-6


def hold_released(table, release, vdd, path):
    from rouvel import measure
    if measure.sample(table["time"], table["v(xneuron.xcore.hold)"], release) > vdd / 2:
        raise measure.MeasureError(f"{path}: the power-on hold is still asserted at the release")


def params(**values):
    return "\n".join(f".param {name}={value:.6g}" if isinstance(value, float) else f".param {name}={value}"
                     for name, value in values.items())


def deck(point, logic, gates, control, title, **values):
    """Deck text: signoff's header and cells, the levels above them, the rig and a control section.
    Keyword values override the rig's parameters (mode 1 drives trim and reset from the bench)."""
    # t_first: the main bench's first input pulse, far off unless the bench sets it
    settings = dict(vsup=SEARCH_VDD, mode=0, code3=1, code2=0, code1=0, code0=0, iin1=I_CAL, I_TEST=I_TEST,
                    t_release=RELEASE_S, t_first=1.0)
    unknown = set(values) - set(settings)
    if unknown:
        raise ValueError(f"unknown rig parameters: {sorted(unknown)}")
    settings.update(values)
    parts = [
        f"* {title}",
        f".include {point.header}",
        f".include {point.netlist}",
        f".include {ROOT}/cells/core.spice",
        f".include {ROOT}/cells/neuron.spice",
        f".include {ROOT}/benches/lib/synapse.sp",
        f".include {logic}",
        params(**settings),
        RIG.replace("{GATES}", gates),
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        control,
        f"echo {DONE}",
        ".endc",
        ".end",
    ]
    return "\n".join(parts) + "\n"


def code_values(code):
    """Rig parameters that apply a code from the bench."""
    return {f"code{bit}": (code >> bit) & 1 for bit in (3, 2, 1, 0)}


def search_control():
    """Run the search at 27 C and 1.2 V and record it."""
    return f"""option temp={SEARCH_TEMP:g}
tran 10n {SEARCH_STOP_S:g} 0 20n uic
wrdata search.txt v(trim3) v(trim2) v(trim1) v(trim0) v(sar_done) v(rst) v(spike) v(xneuron.xcore.hold)"""


def measure_control(temp, stop, name, step="10n"):
    """A run at a temperature from the supply ramp, recording the pins and the spike."""
    return "\n".join([f"option temp={temp:g}", f"tran 1n {stop:g} 0 {step} uic",
                      f"wrdata {name}.txt i(vm1) i(vm2) i(vm3) i(vm4) v(spike) v(rst) v(trim3) v(trim2) v(trim1) "
                      "v(trim0) v(xneuron.xcore.hold)"])
