"""The trim search as XSPICE digital gates: rtl/trim_sar.sv synthesised by Yosys to simple cells,
written as an ngspice subcircuit of d_and, d_or, d_xor, d_inverter and d_dff instances.

The gates replace d_cosim in the transistor benches. d_cosim cannot take back a step that ngspice
rejects; with the neuron around it, clock edges were gained and lost after some 30 us, and a clock
inside Icarus stopped the solver with 'timestep too small'. XSPICE's own gates back up with the
analog solver."""

import json
import subprocess
import tempfile
from pathlib import Path

from rouvel.measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "trim_sar.sv"
TOP = "trim_sar"
PORTS = ["clk", "rst_n", "start", "spike", "trim", "mem_rst", "done"]
DELAY = "1e-10"

MODELS = f""".model sar_and d_and(rise_delay={DELAY} fall_delay={DELAY})
.model sar_or d_or(rise_delay={DELAY} fall_delay={DELAY})
.model sar_xor d_xor(rise_delay={DELAY} fall_delay={DELAY})
.model sar_not d_inverter(rise_delay={DELAY} fall_delay={DELAY})
.model sar_dff d_dff(clk_delay={DELAY} set_delay={DELAY} reset_delay={DELAY})
.model sar_low d_pulldown
.model sar_high d_pullup
"""

GATES = {"$_AND_": "sar_and", "$_OR_": "sar_or", "$_XOR_": "sar_xor"}
# flop type: (set pin, reset pin, polarity of the asynchronous pin: True if active high). Yosys
# names the asynchronous pin R whether it sets or resets.
FLOPS = {"$_DFF_P_": (None, None, True), "$_DFF_PP0_": (None, "R", True), "$_DFF_PN0_": (None, "R", False),
         "$_DFF_PP1_": ("R", None, True), "$_DFF_PN1_": ("R", None, False)}


def synthesise(rtl=RTL, top=TOP):
    """Yosys netlist of simple cells, as its JSON."""
    with tempfile.TemporaryDirectory() as folder:
        out = Path(folder) / "netlist.json"
        script = (f"read_slang {rtl}; synth -flatten -top {top}; dffunmap; abc -g AND,OR,XOR; "
                  f"opt_clean; write_json {out}")
        result = subprocess.run(["yosys", "-q", "-p", script], capture_output=True, text=True)
        if result.returncode != 0 or not out.exists():
            raise MeasureError("yosys failed: " + (result.stderr or result.stdout).strip()[-500:])
        return json.loads(out.read_text())


def subcircuit(netlist, top=TOP, name="trim_sar_gates"):
    """ngspice text of the module as digital gates, ports in the order of PORTS with buses split MSB first."""
    module = netlist["modules"][top]
    names, pins = {}, []
    for port in PORTS:
        if port not in module["ports"]:
            raise MeasureError(f"the netlist has no port {port}")
        bits = module["ports"][port]["bits"]
        labels = [port] if len(bits) == 1 else [f"{port}{index}" for index in range(len(bits))]
        for bit, label in zip(bits, labels):
            if isinstance(bit, str):
                raise MeasureError(f"port {label} is tied to a constant")
            names.setdefault(bit, label)
        pins += list(reversed(labels))

    def net(bit):
        if bit == "0":
            return "sar_zero"
        if bit == "1":
            return "sar_one"
        if isinstance(bit, str):
            raise MeasureError(f"an undriven bit ({bit}) in the netlist")
        return names.get(bit, f"n{bit}")

    lines = [f".subckt {name} " + " ".join(pins), "asar_zero sar_zero sar_low", "asar_one sar_one sar_high"]
    for index, (cell_name, cell) in enumerate(sorted(module["cells"].items())):
        kind, pin = cell["type"], {key: net(value[0]) for key, value in cell["connections"].items()}
        label = f"a{index}"
        if kind in GATES:
            lines.append(f"{label} [{pin['A']} {pin['B']}] {pin['Y']} {GATES[kind]}")
        elif kind == "$_NOT_":
            lines.append(f"{label} {pin['A']} {pin['Y']} sar_not")
        elif kind in FLOPS:
            set_pin, reset_pin, high = FLOPS[kind]
            asynchronous = {"set": "NULL", "reset": "NULL"}
            for role, source in (("set", set_pin), ("reset", reset_pin)):
                if source:
                    if high:
                        asynchronous[role] = pin[source]
                    else:
                        lines.append(f"{label}{role} {pin[source]} {label}_{role} sar_not")
                        asynchronous[role] = f"{label}_{role}"
            lines.append(f"{label} {pin['D']} {pin['C']} {asynchronous['set']} {asynchronous['reset']} {pin['Q']} NULL sar_dff")
        else:
            raise MeasureError(f"cell {cell_name} of type {kind} has no XSPICE gate here")
    lines.append(f".ends {name}")
    return MODELS + "\n".join(lines) + "\n"


def write(path):
    Path(path).write_text(subcircuit(synthesise()))


if __name__ == "__main__":
    import sys
    write(sys.argv[1])
