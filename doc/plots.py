#!/usr/bin/env python3
"""Draws the datasheet's plots from a sign-off run's records (default: build/signoff/neuron/spec):
doc/trim_law.png, the charge to fire over the 16 codes at tt, ss and ff (sweep bench), and
doc/pulse.png, the output pulse at tt (pulse bench). Each plot names this script and the run."""

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import matplotlib  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

import sweep_post  # noqa: E402
from rouvel import measure  # noqa: E402

VDD = {"tt": 1.2, "ss": 1.08, "ff": 1.32}


def trim_law(run, out):
    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=100)
    for corner, style in (("tt", "o-"), ("ss", "s-"), ("ff", "^-")):
        try:
            law = sweep_post.charges(run / "sweep" / corner, VDD[corner])
        except measure.MeasureError:
            # a run that ngspice stopped has no law; the plot says so rather than leave it out silently
            axes.plot([], [], style, markersize=3, label=f"{corner}: run stopped, no law")
            continue
        axes.plot(range(16), law, style, markersize=3, label=f"{corner}, {VDD[corner]:g} V")
    axes.axhspan(95, 105, color="0.85", label="100 fC +-5 %")
    axes.axhline(97.5, color="0.4", linestyle=":", linewidth=1, label="Q_cal 97.5 fC")
    axes.set_xlabel("trim code")
    axes.set_ylabel("charge to fire (fC)")
    axes.set_xticks(range(0, 16, 3))
    axes.legend(fontsize=7)
    axes.set_title("Trim law, schematic, 50 nA on in1", fontsize=9)
    figure.text(0.01, 0.01, "drawn by doc/plots.py from the sign-off run's records", fontsize=5, color="0.5")
    figure.tight_layout()
    figure.savefig(out)


def pulse(run, out):
    folder = run / "pulse" / "tt"
    release = measure.read_settings(folder / "pulse_frames.txt", ["release_s"])["release_s"]
    table = measure.read_table(folder / "pulse.txt", ["time", "v(spike)"])
    rise = measure.crossing(table["time"], table["v(spike)"], 0.6, "rise", after=release)
    points = [(t, v) for t, v in zip(table["time"], table["v(spike)"]) if rise - 20e-9 <= t <= rise + 100e-9]
    figure, axes = plt.subplots(figsize=(5, 2.6), dpi=100)
    axes.plot([(t - rise) * 1e9 for t, _ in points], [v for _, v in points])
    axes.set_xlabel("time from the rising edge (ns)")
    axes.set_ylabel("spike (V)")
    axes.set_title("Output pulse into 100 fF, tt, schematic", fontsize=9)
    figure.text(0.01, 0.01, "drawn by doc/plots.py from the sign-off run's records", fontsize=5, color="0.5")
    figure.tight_layout()
    figure.savefig(out)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("run", nargs="?", default=str(ROOT / "build" / "signoff" / "neuron" / "spec"))
    run = Path(parser.parse_args().run)
    trim_law(run, ROOT / "doc" / "trim_law.png")
    pulse(run, ROOT / "doc" / "pulse.png")


if __name__ == "__main__":
    main()
