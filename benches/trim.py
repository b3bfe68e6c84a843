#!/usr/bin/env python3
"""Charge to fire after the trim search: the search at 27 C and 1.2 V, then a constant 50 nA from reset."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from rouvel import measure, rig, spice  # noqa: E402

# 7 us after the release leaves room for 120 fC at 50 nA (2.4 us) and the spike's edges.
STOP_AFTER_RELEASE_S = 7e-6


def main():
    point = spice.Point()
    logic = spice.build_sar(point.folder)
    # The charge before trim binds no row: it is reported at 27 C and 1.2 V at each process corner
    # (q_fire_before_trim), and no row reads it in a mismatch sample, so those runs leave it out.
    nominal = abs(point.vdd - rig.SEARCH_VDD) < 1e-6 and abs(point.temp - rig.SEARCH_TEMP) < 1e-6
    report_untrimmed = nominal and not point.sample

    code = rig.run_search(point, logic)
    print(f"code found {code:04b}", file=sys.stderr)
    spice.figure("code", code)
    spice.figure("search_margin_us", search_margin(point.folder / "search.txt"))

    stop = rig.RELEASE_S + STOP_AFTER_RELEASE_S
    spice.run(point.folder, rig.deck(point, [rig.CONSTANT_INPUT, rig.BENCH_CODE],
                                     rig.measure_control(point.temp, stop, "trimmed", point.vdd),
                                     "charge to fire on the code found", vsup=point.vdd, **rig.code_values(code)),
              "trimmed")
    spice.figure("q_fire_fc", charge(point.folder / "trimmed.txt", point.vdd, code))
    if report_untrimmed:
        spice.run(point.folder, rig.deck(point, [rig.CONSTANT_INPUT, rig.BENCH_CODE],
                                         rig.measure_control(point.temp, stop, "untrimmed", rig.SEARCH_VDD),
                                         "charge to fire before trim", **rig.code_values(rig.START_CODE)),
                  "untrimmed")
        spice.figure("q_fire_untrimmed_fc", charge(point.folder / "untrimmed.txt", rig.SEARCH_VDD, rig.START_CODE))


def search_margin(path):
    """Time from the release of the power-on hold to the search's first trial, in us."""
    table = measure.read_table(path, ["time", "v(rst)", "v(xneuron.xcore.hold)"])
    return measure.search_margin(table["time"], table["v(rst)"], table["v(xneuron.xcore.hold)"], rig.SEARCH_VDD) * 1e6


def charge(path, vdd, code):
    table = measure.read_table(path, ["time", "i(vm1)", "v(spike)", "v(trim3)", "v(trim2)", "v(trim1)", "v(trim0)",
                                      "v(xneuron.xcore.hold)"])
    rig.hold_released(table, rig.RELEASE_S, vdd, path)
    applied = measure.decode_code([table[f"v(trim{bit})"][-1] for bit in (3, 2, 1, 0)], vdd)
    if applied != code:
        raise measure.MeasureError(f"{path}: code {applied:04b} applied, {code:04b} found")
    return measure.charge_to_fire(table["time"], table["i(vm1)"], table["v(spike)"], rig.RELEASE_S, vdd)


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        print(f"trim bench failed: {error}", file=sys.stderr)
        sys.exit(1)
