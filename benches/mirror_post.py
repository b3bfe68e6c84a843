#!/usr/bin/env python3
"""Overshoot of each regulated pin after steps of its current, from the mirror deck's step table."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from rouvel import measure  # noqa: E402

# PINS: figure name, mirror, pin column, switch gate column (high while the switched sink draws).
# The pins of one mirror take their turns: each pin's record runs from the other
# pins' last edge before its rise to their first edge after its fall.
PINS = [
    ("small50", "c", "v(in2_c)", "v(step2_c)"),
    ("small200", "c", "v(in3_c)", "v(step3_c)"),
    ("step50", "c", "v(in1_c)", "v(step1_c)"),
    ("small_idle", "d", "v(in1_d)", "v(step1_d)"),
    ("small1", "e", "v(in1_e)", "v(step1_e)"),
    ("small5", "e", "v(in2_e)", "v(step2_e)"),
]

# A level is the mean over the last tenth of the time it is held. Over the last
# fifth of that time the pin must stay within SETTLED of it, in parts of the
# largest deviation of the edge that leads into it. After the fall the pin must
# come back to the level it held before the rise, since it draws the same
# current again; the keeper's reference moves it by a few percent of that
# deviation over some 200 us more.
LEVEL_PART = 0.1
SETTLED_PART = 0.2
SETTLED = 0.1
RAIL = 0.02
GUARD_S = 1e-9


def window(time, value, start, stop):
    if not time[0] <= start < stop <= time[-1]:
        raise measure.MeasureError(f"no samples from {start:g} to {stop:g} s in a run of {time[0]:g} to {time[-1]:g} s")
    pairs = [(moment, level) for moment, level in zip(time, value) if start <= moment <= stop]
    if len(pairs) < 3:
        raise measure.MeasureError(f"fewer than three samples from {start:g} to {stop:g} s")
    return [moment for moment, _ in pairs], [level for _, level in pairs]


def level(time, value, start, stop):
    """Time-weighted mean of value over the last tenth of start to stop."""
    begin = stop - LEVEL_PART * (stop - start)
    return measure.integral(time, value, begin, stop) / (stop - begin)


def edges(time, gate, vdd):
    """Where the switch gate's one rise and one fall begin.

    An edge begins a nanosecond before the gate leaves its rail (2 % of the supply
    from it), since the switch couples charge onto the pin from then on."""
    if measure.count_pulses(time, gate, vdd / 2) != 1:
        raise measure.MeasureError("the switch gate must rise exactly once")
    rise = measure.crossing(time, gate, RAIL * vdd, "rise") - GUARD_S
    fall = measure.crossing(time, gate, (1 - RAIL) * vdd, "fall", after=rise) - GUARD_S
    return rise, fall


def overshoot(time, pin, start, stop, settled, more_current):
    """Overshoot of one edge in %, the pin's largest deviation in V and its deviation in the move's direction.

    The pin moves down when its sink draws more. Its response in that direction is
    the loop's own error (a dip, or a lift when the sink draws less). The overshoot
    is the largest excursion beyond the settled level on the other side, after the
    largest excursion in the move's direction, in % of the largest deviation from
    the settled level anywhere after the edge. A switch's own charge kick, which may
    come before the response on the other side, is not counted."""
    moments, values = window(time, pin, start, stop)
    sign = -1.0 if more_current else 1.0
    along = [sign * (value - settled) for value in values]
    peak = max(range(len(along)), key=along.__getitem__)
    largest = max(abs(value - settled) for value in values)
    if largest <= 0:
        raise measure.MeasureError(f"the pin does not move after the edge at {start:g} s")
    beyond = max(0.0, max(-deviation for deviation in along[peak:]))
    return 100.0 * beyond / largest, largest, along[peak]


def check_settled(time, pin, start, stop, settled, scale, what):
    begin = stop - SETTLED_PART * (stop - start)
    _, values = window(time, pin, begin, stop)
    worst = max(abs(value - settled) for value in values)
    if worst > SETTLED * scale:
        raise measure.MeasureError(f"{what}: the pin is still {worst * 1e3:.3g} mV from its level "
                                   f"{SETTLED_PART:.0%} before {stop:g} s (allowed {SETTLED * scale * 1e3:.3g} mV)")


def pin_figures(time, pin, rise, fall, start, stop, name):
    """Overshoots of the rise and the fall of one pin's sink, and the step's own sizes.

    The pin's record runs from start to stop; its level before the rise is also its
    settled level after the fall, since the sink then draws the same current again."""
    if not start < rise < fall < stop:
        raise measure.MeasureError(f"{name}: its edges at {rise:g} and {fall:g} s overlap another pin's")
    low = level(time, pin, start, rise)
    high = level(time, pin, rise, fall)
    on, on_largest, dip = overshoot(time, pin, rise, fall, high, True)
    off, off_largest, lift = overshoot(time, pin, fall, stop, low, False)
    check_settled(time, pin, start, rise, low, on_largest, f"{name} before its rise")
    check_settled(time, pin, rise, fall, high, on_largest, f"{name} before its fall")
    check_settled(time, pin, fall, stop, low, off_largest, f"{name} at the end of its record")
    return {"on": on, "off": off, "dip": dip, "lift": lift, "move": low - high}


def figures(path, vdd, pins=PINS):
    columns = ["time"] + [column for _, _, pin, gate in pins for column in (pin, gate)]
    table = measure.read_table(path, columns)
    time = table["time"]
    measure.check_time(time)
    steps = {name: edges(time, table[gate], vdd) for name, _, _, gate in pins}
    results = {}
    for name, mirror, pin, _ in pins:
        rise, fall = steps[name]
        others = [moment for other, group, _, _ in pins if group == mirror and other != name for moment in steps[other]]
        start = max([moment for moment in others if moment < rise], default=time[0])
        stop = min([moment for moment in others if moment > fall], default=time[-1])
        results[name] = pin_figures(time, table[pin], rise, fall, start, stop, name)
    return results


def worst(results):
    """The largest overshoot over every edge of every pin, in %."""
    return max(max(result["on"], result["off"]) for result in results.values())


def main():
    vdd = float(os.environ["SIGNOFF_VDD"])
    results = figures(Path(os.environ["SIGNOFF_DIR"]) / "mirror_steps.txt", vdd)
    for name, result in results.items():
        print(f"overshoot_{name}_on_pct = {result['on']:.4g}")
        print(f"overshoot_{name}_off_pct = {result['off']:.4g}")
    step = results["step50"]
    print(f"pin_dip_mv = {step['dip'] * 1e3:.4g}")
    print(f"pin_lift_mv = {step['lift'] * 1e3:.4g}")
    print(f"pin_move_mv = {step['move'] * 1e3:.4g}")
    print(f"pin_overshoot_pct = {worst(results):.4g}")


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, KeyError, ValueError) as error:
        print(f"mirror bench failed: {error}", file=sys.stderr)
        sys.exit(1)
