#!/usr/bin/env python3
"""Crowbar of the detector and the latch set input: the largest 1 us average of the vdd_det current
over each code's slow ramp and rest, worst code."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from rouvel import measure  # noqa: E402

WINDOW_S = 1e-6
SLOPE_V_PER_S = 1e3
SLOPE_TOLERANCE = 0.1
LEAST_BACKOFF_V = 0.04
REST_BELOW_V = 0.002
REST_ABOVE_V = 0.02
COLUMNS = ["time", "i(vdet)", "v(mem)", "v(xcore.det2)", "v(trim3)", "v(trim2)", "v(trim1)", "v(trim0)",
           "v(xcore.hold)"]
TIMING = ("first_s", "frame_s", "frames", "ramp_start_s", "ramp_s", "rest_s")


def read_timing(path):
    """The frame timing that the deck's control section writes beside its record."""
    timing = measure.read_settings(path, TIMING)
    if timing["frames"] < 1 or timing["frames"] != int(timing["frames"]):
        raise measure.MeasureError(f"{path}: {timing['frames']:g} frames")
    if min(timing[name] for name in TIMING) < 0 or timing["ramp_s"] <= 0 or timing["rest_s"] < WINDOW_S:
        raise measure.MeasureError(f"{path}: frame timing out of range")
    return timing


def check_hold(time, hold, first, vdd):
    """The power-on hold must have let go before the first frame and stay released."""
    after = [level for moment, level in zip(time, hold) if moment >= first]
    if not after:
        raise measure.MeasureError(f"the run ends before the first frame at {first * 1e6:g} us")
    if max(after) > 0.1 * vdd:
        raise measure.MeasureError(f"the power-on hold is at {max(after):.3f} V after the first frame starts")


def frame_figures(time, table, drawn, start, timing, vdd):
    """Code, current, switching point and rest offset of the frame that starts at start."""
    mem, det2 = table["v(mem)"], table["v(xcore.det2)"]
    ramp_start = start + timing["ramp_start_s"]
    ramp_stop = ramp_start + timing["ramp_s"]
    rest_stop = ramp_stop + timing["rest_s"]
    code = measure.decode_code([measure.sample(time, table[f"v(trim{bit})"], ramp_start) for bit in (3, 2, 1, 0)], vdd)
    if measure.sample(time, det2, ramp_start) > 0.1 * vdd:
        raise measure.MeasureError(f"code {code:04b}: det2 is already high where the slow ramp starts")
    try:
        crossed = measure.crossing(time, det2, vdd / 2, "rise", after=ramp_start)
    except measure.MeasureError:
        crossed = rest_stop
    if crossed >= rest_stop:
        raise measure.MeasureError(f"code {code:04b}: det2 does not cross half supply on the slow ramp or the rest")
    switch = measure.sample(time, mem, crossed)
    low, high = measure.sample(time, mem, ramp_start), measure.sample(time, mem, ramp_stop)
    slope = (high - low) / timing["ramp_s"]
    if abs(slope / SLOPE_V_PER_S - 1) > SLOPE_TOLERANCE:
        raise measure.MeasureError(f"code {code:04b}: mem ramps at {slope * 1e-3:.3f} V/ms")
    if switch - low < LEAST_BACKOFF_V:
        raise measure.MeasureError(f"code {code:04b}: the slow ramp starts only {(switch - low) * 1e3:.1f} mV "
                                   "below the switching point")
    rest = measure.integral(time, mem, ramp_stop, rest_stop) / timing["rest_s"]
    if not -REST_BELOW_V <= rest - switch <= REST_ABOVE_V:
        raise measure.MeasureError(f"code {code:04b}: mem rests {(rest - switch) * 1e3:.1f} mV from its switching point")
    current = measure.window_average_max(time, drawn, WINDOW_S, ramp_start, rest_stop)
    return code, current, switch, rest - switch


def codes(folder, vdd):
    """Figures of each frame: code, largest 1 us current, switching point and rest offset."""
    folder = Path(folder)
    timing = read_timing(folder / "detector_frames.txt")
    table = measure.read_table(folder / "detector.txt", COLUMNS)
    time = table["time"]
    measure.check_time(time)
    check_hold(time, table["v(xcore.hold)"], timing["first_s"], vdd)
    # ngspice gives a source's current into its positive node: the supply delivers -i
    drawn = [-value for value in table["i(vdet)"]]
    frames = []
    for index in range(int(timing["frames"])):
        start = timing["first_s"] + index * timing["frame_s"]
        frames.append(frame_figures(time, table, drawn, start, timing, vdd))
    return frames


def worst(frames):
    """The frame with the largest current."""
    return max(frames, key=lambda frame: frame[1])


def main():
    frames = codes(os.environ["SIGNOFF_DIR"], float(os.environ["SIGNOFF_VDD"]))
    for code, current, switch, offset in frames:
        print(f"code {code:04b}: {current * 1e9:.2f} nA, switches at {switch:.4f} V, rests {offset * 1e3:+.1f} mV from it",
              file=sys.stderr)
    code, current, _, _ = worst(frames)
    print(f"i_max_na = {current * 1e9:.4g}")
    print(f"worst_code = {code}")
    print(f"rest_offset_mv = {max(frame[3] for frame in frames) * 1e3:.3g}")


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, KeyError, ValueError) as error:
        print(f"detector bench failed: {error}", file=sys.stderr)
        sys.exit(1)
