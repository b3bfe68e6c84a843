#!/usr/bin/env python3
"""The whole neuron, trim search acting: after the search, 50 nA, 200 ns pulses on each input every
1 us, the inputs 250 ns apart (40 nA on average). By default the pulses already run when reset is
released; with --after-idle the reset is released first and the pulses start after a millisecond
of idle."""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from rouvel import measure, rig, spice  # noqa: E402

# Pulses start 2 us before the release, so that every input has carried a pulse and the mirror a
# settled train when the membrane opens.
LEAD_S = 2e-6
# A charge tolerance of 1 fC: each pulse edge moves some 50 fF of synapse line, and 0.1 fC held the
# step near 1 ns through every pulse (20,922 steps for 10 us of pulses at tt). At tt, code 1000, a
# constant 50 nA fired 0.28 fC early against a run at 2 ns steps.
OPTIONS = ".option chgtol=1e-15"
IDLE_S = 1e-3
# 10 us after the first counted pulse leaves room for 120 fC at the train's 40 nA average.
COUNT_S = 10e-6


def schedule(after_idle):
    """First pulse, start of the charge count, end of the run and the maximum step."""
    if after_idle:
        first = rig.RELEASE_S + IDLE_S
        # 250 ns steps through the idle millisecond; the pulse edges are breakpoints
        return first, first - 10e-9, first + COUNT_S, "250n"
    return rig.RELEASE_S - LEAD_S, rig.RELEASE_S, rig.RELEASE_S + COUNT_S, "100n"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--after-idle", action="store_true")
    after_idle = parser.parse_args().after_idle
    first, start, stop, step = schedule(after_idle)

    point = spice.Point()
    logic = spice.build_sar(point.folder)
    code = rig.run_search(point, logic)
    spice.figure("code", code)

    control = rig.measure_control(point.temp, stop, "pulses", point.vdd, step=step)
    spice.run(point.folder, rig.deck(point, [rig.PULSED_INPUTS, rig.BENCH_CODE], control,
                                     "input pulses on four inputs on the code found", options=OPTIONS, vsup=point.vdd, first=first,
                                     **rig.code_values(code)), "pulses")
    spice.figure("q_fire_fc", charge(point.folder / "pulses.txt", point.vdd, start))


def charge(path, vdd, start):
    pins = [f"i(vm{pin})" for pin in (1, 2, 3, 4)]
    table = measure.read_table(path, ["time", *pins, "v(spike)", "v(xneuron.xcore.hold)"])
    rig.hold_released(table, rig.RELEASE_S, vdd, path)
    if measure.count_pulses(table["time"], table["v(spike)"], vdd / 2, rig.RELEASE_S, start):
        raise measure.MeasureError(f"{path}: the neuron fired before the count started")
    total = [sum(values) for values in zip(*(table[pin] for pin in pins))]
    return measure.charge_to_fire(table["time"], total, table["v(spike)"], start, vdd)


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        print(f"main bench failed: {error}", file=sys.stderr)
        sys.exit(1)
