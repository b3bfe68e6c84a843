#!/usr/bin/env python3
"""The whole neuron, trim search acting: after the search, 50 nA, 200 ns pulses round-robin over the
four inputs. By default the pulses already run when reset is released; with --after-idle the reset
is released first and the pulses start after a millisecond of idle."""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from rouvel import measure, rig, spice  # noqa: E402

RELEASE_S = rig.RELEASE_S
SETTLED_FIRST_S = 5e-6
IDLE_S = 1e-3

# Each input takes one 200 ns pulse per microsecond, the four staggered by 250 ns.
GATES = """vpulse1 pulse1 0 pulse(0 {vsup} {t_first} 2n 2n 198n 1u)
vpulse2 pulse2 0 pulse(0 {vsup} {t_first+250n} 2n 2n 198n 1u)
vpulse3 pulse3 0 pulse(0 {vsup} {t_first+500n} 2n 2n 198n 1u)
vpulse4 pulse4 0 pulse(0 {vsup} {t_first+750n} 2n 2n 198n 1u)
bgate1 gate1_src 0 v = mode > 0.5 ? v(pulse1) : vsup
bgate2 gate2_src 0 v = mode > 0.5 ? v(pulse2) : 0
bgate3 gate3_src 0 v = mode > 0.5 ? v(pulse3) : 0
bgate4 gate4_src 0 v = mode > 0.5 ? v(pulse4) : 0"""


def schedule(after_idle):
    """First pulse, start of the charge count and end of the run."""
    if after_idle:
        first = RELEASE_S + IDLE_S
        return first, first - 10e-9, first + 10e-6
    return SETTLED_FIRST_S, RELEASE_S, RELEASE_S + 10e-6


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--after-idle", action="store_true")
    after_idle = parser.parse_args().after_idle
    first, start, stop = schedule(after_idle)

    point = spice.Point()
    logic = spice.build_sar(point.folder)
    spice.run(point.folder, rig.deck(point, logic, GATES, rig.search_control(), "trim search"), "search")
    search = measure.read_table(point.folder / "search.txt", ["time", "v(trim3)", "v(trim2)", "v(trim1)", "v(trim0)",
                                                             "v(sar_done)"])
    if search["v(sar_done)"][-1] < 0.8 * rig.SEARCH_VDD:
        raise measure.MeasureError("the search did not finish")
    code = measure.decode_code([search[f"v(trim{bit})"][-1] for bit in (3, 2, 1, 0)], rig.SEARCH_VDD)
    spice.figure("code", code)

    control = rig.measure_control(point.temp, stop, "pulses", step="100n" if after_idle else "20n")
    spice.run(point.folder, rig.deck(point, logic, GATES, control, "input pulses on four inputs on the code found",
                                     vsup=point.vdd, mode=1, t_first=first, **rig.code_values(code)), "pulses")
    spice.figure("q_fire_fc", charge(point.folder / "pulses.txt", point.vdd, start))


def charge(path, vdd, start):
    pins = [f"i(vm{pin})" for pin in (1, 2, 3, 4)]
    table = measure.read_table(path, ["time", *pins, "v(spike)", "v(xneuron.xcore.hold)"])
    rig.hold_released(table, RELEASE_S, vdd, path)
    if measure.count_pulses(table["time"], table["v(spike)"], vdd / 2, RELEASE_S, start):
        raise measure.MeasureError(f"{path}: the neuron fired before the count started")
    total = [sum(values) for values in zip(*(table[pin] for pin in pins))]
    return measure.charge_to_fire(table["time"], total, table["v(spike)"], start, vdd)


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        print(f"main bench failed: {error}", file=sys.stderr)
        sys.exit(1)
