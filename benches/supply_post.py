#!/usr/bin/env python3
"""Spikes in the idle millisecond and in the millisecond of the burst, from the supply deck."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from rouvel import measure  # noqa: E402

BURST_S = 1000e-6
END_S = 2000e-6


def counts(path, vdd, release):
    table = measure.read_table(path, ["time", "v(spike)", "v(xneuron.xcore.hold)"])
    time, spike = table["time"], table["v(spike)"]
    if measure.sample(time, table["v(xneuron.xcore.hold)"], release) > vdd / 2:
        raise measure.MeasureError(f"{path}: the power-on hold is still asserted at the release")
    idle = measure.count_pulses(time, spike, vdd / 2, release, BURST_S)
    burst = measure.count_pulses(time, spike, vdd / 2, BURST_S, END_S)
    return idle, burst


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    release = measure.read_settings(folder / "supply_frames.txt", ["release_s"])["release_s"]
    idle, burst = counts(folder / "supply.txt", float(os.environ["SIGNOFF_VDD"]), release)
    print(f"spikes_idle = {idle}")
    print(f"spikes_burst = {burst}")


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, KeyError) as error:
        print(f"supply bench failed: {error}", file=sys.stderr)
        sys.exit(1)
