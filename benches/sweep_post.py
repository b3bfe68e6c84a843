#!/usr/bin/env python3
"""Trim law from the sweep deck's records: largest step, lowest and highest charge."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from rouvel import measure  # noqa: E402

FRAMES = ("release_s", "frame_s", "firing_s")
CODES = 16


def charges(folder, vdd):
    """Charge to fire for codes 0 to 15, one frame each, from sweep.txt in the run's folder and the
    frame timing that the deck writes beside it."""
    timing = measure.read_settings(Path(folder) / "sweep_frames.txt", FRAMES)
    release_s, frame_s, firing_s = (timing[name] for name in FRAMES)
    if not 0 < firing_s < frame_s or release_s <= 0:
        raise measure.MeasureError(f"{folder}: frame timing out of range")
    path = Path(folder) / "sweep.txt"
    table = measure.read_table(path, ["time", "i(vm1)", "v(spike)", "v(trim3)", "v(trim2)", "v(trim1)", "v(trim0)",
                                      "v(xneuron.xcore.hold)"])
    time = table["time"]
    if measure.sample(time, table["v(xneuron.xcore.hold)"], release_s) > vdd / 2:
        raise measure.MeasureError(f"{path}: the power-on hold is still asserted at the release")
    found = []
    for code in range(CODES):
        release = release_s + code * frame_s
        applied = measure.decode_code([measure.sample(time, table[f"v(trim{bit})"], release) for bit in (3, 2, 1, 0)],
                                      vdd)
        if applied != code:
            raise measure.MeasureError(f"{path}: code {applied:04b} applied in frame {code}")
        fired = measure.crossing(time, table["v(spike)"], vdd / 2, "rise", after=release)
        if fired > release + firing_s:
            raise measure.MeasureError(f"{path}: code {code:04b} did not fire within {firing_s * 1e6:g} us")
        found.append(measure.charge_to_fire(time, table["i(vm1)"], table["v(spike)"], release, vdd))
    return found


def main():
    vdd = float(os.environ["SIGNOFF_VDD"])
    law = charges(os.environ["SIGNOFF_DIR"], vdd)
    print("trim law (fC, code 0 to 15): " + " ".join(f"{charge:.1f}" for charge in law), file=sys.stderr)
    step, low, high, falling = measure.trim_law(law)
    print(f"step_max_pct = {step / 100 * 100:.4g}")
    print(f"q_min_fc = {low:.4g}")
    print(f"q_max_fc = {high:.4g}")
    print(f"monotonic = {int(falling)}")


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, KeyError) as error:
        print(f"sweep failed: {error}", file=sys.stderr)
        sys.exit(1)
