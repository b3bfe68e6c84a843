#!/usr/bin/env python3
"""Trim law from the sweep deck's records: largest step, lowest and highest charge."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from rouvel import measure  # noqa: E402

RELEASE_S = 40e-6


def charges(folder, vdd):
    found = []
    for code in range(16):
        path = Path(folder) / f"sweep_{code}.txt"
        table = measure.read_table(path, ["time", "i(vm1)", "v(spike)", "v(trim3)", "v(trim2)", "v(trim1)", "v(trim0)",
                                          "v(xneuron.xcore.hold)"])
        if measure.sample(table["time"], table["v(xneuron.xcore.hold)"], RELEASE_S) > vdd / 2:
            raise measure.MeasureError(f"{path}: the power-on hold is still asserted at the release")
        applied = measure.decode_code([table[f"v(trim{bit})"][-1] for bit in (3, 2, 1, 0)], vdd)
        if applied != code:
            raise measure.MeasureError(f"{path}: code {applied:04b} applied, {code:04b} asked")
        found.append(measure.charge_to_fire(table["time"], table["i(vm1)"], table["v(spike)"], RELEASE_S, vdd))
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
