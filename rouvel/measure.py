"""Waveform measurements of the neuron benches: crossings, charge, pulse widths and the trim law."""

import bisect
import math


class MeasureError(Exception):
    """A waveform or a table that cannot give the figure asked for."""


# TABLES

def read_table(path, columns):
    """Columns of an ngspice wrdata file written with wr_vecnames and wr_singlescale."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from error
    if len(lines) < 3:
        raise MeasureError(f"{path}: fewer than two rows of data")
    header = [name.lower() for name in lines[0]]
    table = {}
    for name in columns:
        if name.lower() not in header:
            raise MeasureError(f"{path}: no column {name} (has {' '.join(lines[0])})")
    index = {name: header.index(name.lower()) for name in columns}
    rows = []
    for number, words in enumerate(lines[1:], start=2):
        if len(words) != len(header):
            raise MeasureError(f"{path}:{number}: {len(words)} values for {len(header)} columns")
        try:
            values = [float(word) for word in words]
        except ValueError as error:
            raise MeasureError(f"{path}:{number}: not a number ({error})") from error
        if any(math.isnan(value) or math.isinf(value) for value in values):
            raise MeasureError(f"{path}:{number}: a value is not finite")
        rows.append(values)
    for name in columns:
        table[name] = [row[index[name]] for row in rows]
    return table


def read_settings(path, names):
    """Named numbers, one "name value" pair a line, as a deck's control section writes them beside
    its record; every name asked for must be there."""
    try:
        lines = [line.split() for line in open(path).read().splitlines() if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from error
    settings = {}
    for words in lines:
        if len(words) != 2:
            raise MeasureError(f"{path}: cannot read the line '{' '.join(words)}'")
        try:
            settings[words[0]] = float(words[1])
        except ValueError as error:
            raise MeasureError(f"{path}: {words[0]} is not a number") from error
        if math.isnan(settings[words[0]]) or math.isinf(settings[words[0]]):
            raise MeasureError(f"{path}: {words[0]} is not finite")
    missing = [name for name in names if name not in settings]
    if missing:
        raise MeasureError(f"{path}: no {', '.join(missing)}")
    return settings


def check_time(time):
    if any(later < earlier for earlier, later in zip(time, time[1:])):
        raise MeasureError("time does not increase")


# CROSSINGS AND INTEGRALS

def crossing(time, value, level, edge="rise", after=None):
    """Time of the first crossing of level on the given edge, after a time, by linear interpolation."""
    if edge not in ("rise", "fall"):
        raise ValueError(f"edge must be rise or fall, not {edge}")
    check_time(time)
    start = time[0] if after is None else after
    for k in range(1, len(time)):
        if time[k] <= start:
            continue
        before, now = value[k - 1], value[k]
        if edge == "rise" and before < level <= now or edge == "fall" and before > level >= now:
            moment = time[k - 1] + (level - before) * (time[k] - time[k - 1]) / (now - before)
            if moment >= start:
                return moment
    raise MeasureError(f"no {edge} through {level:g} after {start:g} s")


def sample(time, value, moment):
    """Value at a moment, by linear interpolation."""
    check_time(time)
    if not time[0] <= moment <= time[-1]:
        raise MeasureError(f"{moment:g} s lies outside the run ({time[0]:g} to {time[-1]:g} s)")
    for k in range(1, len(time)):
        if time[k] >= moment:
            span = time[k] - time[k - 1]
            if span == 0:
                return value[k]
            return value[k - 1] + (value[k] - value[k - 1]) * (moment - time[k - 1]) / span
    return value[-1]


def integral(time, value, start, stop):
    """Trapezoidal integral of value from start to stop."""
    check_time(time)
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"cannot integrate from {start:g} to {stop:g} s over a run of {time[0]:g} to {time[-1]:g} s")
    points = [(start, sample(time, value, start))]
    points += [(moment, level) for moment, level in zip(time, value) if start < moment < stop]
    points.append((stop, sample(time, value, stop)))
    return sum((b[0] - a[0]) * (a[1] + b[1]) / 2 for a, b in zip(points, points[1:]))


def window_average_max(time, value, window, start, stop):
    """Largest average of value over any window of the given length that lies within start to stop."""
    check_time(time)
    if not (time[0] <= start and start + window <= stop <= time[-1]):
        raise MeasureError(f"no {window:g} s window fits from {start:g} to {stop:g} s in a run of {time[0]:g} to {time[-1]:g} s")
    running = [0.0]
    for k in range(1, len(time)):
        running.append(running[-1] + (time[k] - time[k - 1]) * (value[k] + value[k - 1]) / 2)

    def area(moment):
        k = bisect.bisect_left(time, moment)
        if k == 0:
            return 0.0
        if k >= len(time):
            return running[-1]
        span = time[k] - time[k - 1]
        part = 0.0 if span == 0 else (moment - time[k - 1]) / span
        level = value[k - 1] + (value[k] - value[k - 1]) * part
        return running[k - 1] + (moment - time[k - 1]) * (value[k - 1] + level) / 2

    openings = [moment for moment in time if start <= moment <= stop - window] + [start, stop - window]
    return max((area(moment + window) - area(moment)) / window for moment in openings)


# NEURON FIGURES

def charge_to_fire(time, pin_current, spike, release, vdd):
    """Input charge in fC from the release of reset to the spike's rising edge at half supply."""
    fired = crossing(time, spike, vdd / 2, "rise", after=release)
    return integral(time, pin_current, release, fired) * 1e15


def search_margin(time, frame_reset, hold, vdd):
    """Time from the release of the power-on hold to the trim search's first trial, in s.

    The first trial starts where the search first releases the membrane (the first fall of its
    reset; it may hold the membrane while it waits). A first trial that starts while the hold is
    still asserted, or a hold that never lets go, is an error."""
    first = crossing(time, frame_reset, vdd / 2, "fall")
    if sample(time, hold, first) > vdd / 2:
        raise MeasureError(f"the search's first trial at {first * 1e6:.2f} us starts while the power-on hold is asserted")
    released = crossing(time, hold, vdd / 2, "fall")
    return first - released


def pulse_widths(time, value, level):
    """Widths of the complete high pulses through level, in s."""
    check_time(time)
    widths, rose = [], None
    for k in range(1, len(time)):
        before, now = value[k - 1], value[k]
        if before < level <= now:
            rose = time[k - 1] + (level - before) * (time[k] - time[k - 1]) / (now - before)
        elif before > level >= now and rose is not None:
            fell = time[k - 1] + (level - before) * (time[k] - time[k - 1]) / (now - before)
            widths.append(fell - rose)
            rose = None
    return widths


def count_pulses(time, value, level, start=None, stop=None):
    """Rising edges through level between start and stop."""
    check_time(time)
    start = time[0] if start is None else start
    stop = time[-1] if stop is None else stop
    return sum(1 for k in range(1, len(time))
               if start < time[k] <= stop and value[k - 1] < level <= value[k])


def decode_code(levels, vdd):
    """A trim code from its bit voltages, most significant first; a bit between the rails is an error."""
    code = 0
    for position, level in enumerate(levels):
        if level > 0.8 * vdd:
            bit = 1
        elif level < 0.2 * vdd:
            bit = 0
        else:
            raise MeasureError(f"trim bit {len(levels) - 1 - position} sits at {level:.3f} V, between the rails")
        code = code * 2 + bit
    return code


def trim_law(charges):
    """Largest step between adjacent codes in % of 100 fC, lowest and highest charge, and monotonicity."""
    if len(charges) < 2:
        raise MeasureError("a trim law needs two codes or more")
    steps = [later - earlier for earlier, later in zip(charges, charges[1:])]
    falling = all(step < 0 for step in steps)
    return max(abs(step) for step in steps), min(charges), max(charges), falling
