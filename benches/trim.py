#!/usr/bin/env python3
"""Charge to fire after the trim search: the search at 27 C and 1.2 V, then a constant 50 nA from reset."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from rouvel import measure, rig, spice  # noqa: E402

GATES = """vgate1 gate1_src 0 {vsup}
vgate2 gate2_src 0 0
vgate3 gate3_src 0 0
vgate4 gate4_src 0 0"""

RELEASE_S = rig.RELEASE_S
STOP_S = RELEASE_S + 7e-6


def main():
    point = spice.Point()
    logic = spice.build_sar(point.folder)
    nominal = abs(point.vdd - rig.SEARCH_VDD) < 1e-6 and abs(point.temp - rig.SEARCH_TEMP) < 1e-6

    spice.run(point.folder, rig.deck(point, logic, GATES, rig.search_control(), "trim search"), "search")
    code = read_search(point.folder / "search.txt")
    print(f"code found {code:04b}", file=sys.stderr)
    spice.figure("code", code)
    spice.figure("search_margin_us", search_margin(point.folder / "search.txt"))

    spice.run(point.folder, rig.deck(point, logic, GATES, rig.measure_control(point.temp, STOP_S, "trimmed"),
                                     "charge to fire on the code found", vsup=point.vdd, mode=1, iin1=rig.I_TEST,
                                     **rig.code_values(code)), "trimmed")
    spice.figure("q_fire_fc", charge(point.folder / "trimmed.txt", point.vdd, code))
    if nominal:
        spice.run(point.folder, rig.deck(point, logic, GATES, rig.measure_control(point.temp, STOP_S, "untrimmed"),
                                         "charge to fire before trim", mode=1, iin1=rig.I_TEST,
                                         **rig.code_values(rig.START_CODE)), "untrimmed")
        spice.figure("q_fire_untrimmed_fc", charge(point.folder / "untrimmed.txt", rig.SEARCH_VDD, rig.START_CODE))


def read_search(path):
    table = measure.read_table(path, ["time", "v(trim3)", "v(trim2)", "v(trim1)", "v(trim0)", "v(sar_done)"])
    if table["v(sar_done)"][-1] < 0.8 * rig.SEARCH_VDD:
        raise measure.MeasureError(f"{path}: the search did not finish")
    return measure.decode_code([table[f"v(trim{bit})"][-1] for bit in (3, 2, 1, 0)], rig.SEARCH_VDD)


def search_margin(path):
    """Time from the release of the power-on hold to the search's first trial, in us."""
    table = measure.read_table(path, ["time", "v(rst)", "v(xneuron.xcore.hold)"])
    return measure.search_margin(table["time"], table["v(rst)"], table["v(xneuron.xcore.hold)"], rig.SEARCH_VDD) * 1e6


def charge(path, vdd, code):
    table = measure.read_table(path, ["time", "i(vm1)", "v(spike)", "v(trim3)", "v(trim2)", "v(trim1)", "v(trim0)",
                                      "v(xneuron.xcore.hold)"])
    rig.hold_released(table, RELEASE_S, vdd, path)
    applied = measure.decode_code([table[f"v(trim{bit})"][-1] for bit in (3, 2, 1, 0)], vdd)
    if applied != code:
        raise measure.MeasureError(f"{path}: code {applied:04b} applied, {code:04b} found")
    return measure.charge_to_fire(table["time"], table["i(vm1)"], table["v(spike)"], RELEASE_S, vdd)


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        print(f"trim bench failed: {error}", file=sys.stderr)
        sys.exit(1)
