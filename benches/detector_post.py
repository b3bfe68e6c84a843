#!/usr/bin/env python3
"""Crowbar of the detector and the latch set input: the largest 1 us average of the vdd_det current
over the ramp and the rest, worst code."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from rouvel import measure  # noqa: E402

RAMP_START_S = 5e-6
STOP_S = 75e-6
WINDOW_S = 1e-6


def worst(folder):
    currents = []
    for code in range(16):
        path = Path(folder) / f"detector_{code}.txt"
        table = measure.read_table(path, ["time", "i(vdet)"])
        # ngspice gives a source's current into its positive node: the supply delivers -i
        drawn = [-value for value in table["i(vdet)"]]
        currents.append(measure.window_average_max(table["time"], drawn, WINDOW_S, RAMP_START_S, STOP_S))
    return currents


def main():
    currents = worst(os.environ["SIGNOFF_DIR"])
    print("vdd_det current by code (nA): " + " ".join(f"{current * 1e9:.2f}" for current in currents), file=sys.stderr)
    print(f"i_max_na = {max(currents) * 1e9:.4g}")
    print(f"worst_code = {currents.index(max(currents))}")


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, KeyError) as error:
        print(f"detector bench failed: {error}", file=sys.stderr)
        sys.exit(1)
