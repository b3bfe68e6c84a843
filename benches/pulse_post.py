#!/usr/bin/env python3
"""Output pulse width, spikes per crossing and the latch state after the pulse, from the pulse deck."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from rouvel import measure  # noqa: E402

WINDOW_S = 1e-6


def figures(path, vdd, release):
    table = measure.read_table(path, ["time", "v(spike)", "v(xneuron.xcore.q)", "v(xneuron.xcore.hold)"])
    time, spike = table["time"], table["v(spike)"]
    if measure.sample(time, table["v(xneuron.xcore.hold)"], release) > vdd / 2:
        raise measure.MeasureError(f"{path}: the power-on hold is still asserted at the release")
    rise = measure.crossing(time, spike, vdd / 2, "rise", after=release)
    fall = measure.crossing(time, spike, vdd / 2, "fall", after=rise)
    count = measure.count_pulses(time, spike, vdd / 2, rise - 1e-9, fall + WINDOW_S)
    latch = measure.sample(time, table["v(xneuron.xcore.q)"], fall + WINDOW_S)
    return (fall - rise) * 1e9, count, latch


def main():
    vdd = float(os.environ["SIGNOFF_VDD"])
    folder = Path(os.environ["SIGNOFF_DIR"])
    release = measure.read_settings(folder / "pulse_frames.txt", ["release_s"])["release_s"]
    width, count, latch = figures(folder / "pulse.txt", vdd, release)
    print(f"width_ns = {width:.4g}")
    print(f"spikes_per_crossing = {count}")
    print(f"latch_q_after_v = {latch:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, KeyError) as error:
        print(f"pulse bench failed: {error}", file=sys.stderr)
        sys.exit(1)
