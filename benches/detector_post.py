#!/usr/bin/env python3
"""Crowbar of the detector and the latch set input: the largest 1 us average of the vdd_det current
over each code's ramp and rest, worst code."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from rouvel import measure  # noqa: E402

FIRST_FRAME_S = 80e-6
FRAME_S = 130e-6
FIND_S = 30e-6
SETTLE_S = 3e-6
WINDOW_S = 1e-6


def worst(folder, vdd):
    """The largest 1 us average of the vdd_det current in each code's frame, codes 0 to 15."""
    path = Path(folder) / "detector.txt"
    table = measure.read_table(path, ["time", "i(vdet)", "v(mem)", "v(xcore.det2)", "v(trim3)", "v(trim2)",
                                      "v(trim1)", "v(trim0)"])
    time = table["time"]
    # ngspice gives a source's current into its positive node: the supply delivers -i
    drawn = [-value for value in table["i(vdet)"]]
    currents = []
    for code in range(16):
        start = FIRST_FRAME_S + code * FRAME_S
        stop = start + FRAME_S
        applied = measure.decode_code([measure.sample(time, table[f"v(trim{bit})"], start + SETTLE_S)
                                       for bit in (3, 2, 1, 0)], vdd)
        if applied != code:
            raise measure.MeasureError(f"{path}: code {applied:04b} applied in frame {code}")
        # the fast search crosses first; the slow ramp from 80 mV below must cross again in the frame
        found = measure.crossing(time, table["v(xcore.det2)"], vdd / 2, "rise", after=start + SETTLE_S)
        if found > start + FIND_S:
            raise measure.MeasureError(f"{path}: code {code:04b} was not found within {FIND_S * 1e6:g} us")
        below = measure.crossing(time, table["v(xcore.det2)"], vdd / 2, "fall", after=found)
        rested = measure.crossing(time, table["v(xcore.det2)"], vdd / 2, "rise", after=below)
        if rested > stop:
            raise measure.MeasureError(f"{path}: code {code:04b} did not reach its switching point again in its frame")
        currents.append(measure.window_average_max(time, drawn, WINDOW_S, below, stop))
    return currents


def main():
    currents = worst(os.environ["SIGNOFF_DIR"], float(os.environ["SIGNOFF_VDD"]))
    print("vdd_det current by code (nA): " + " ".join(f"{current * 1e9:.2f}" for current in currents), file=sys.stderr)
    print(f"i_max_na = {max(currents) * 1e9:.4g}")
    print(f"worst_code = {currents.index(max(currents))}")


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, KeyError) as error:
        print(f"detector bench failed: {error}", file=sys.stderr)
        sys.exit(1)
