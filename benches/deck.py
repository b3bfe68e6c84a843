#!/usr/bin/env python3
"""Runs one of the plain ngspice decks in benches/ as a command bench: signoff's header and cells
first, the deck's own includes made absolute, a completion mark at the end of its control
section, then its post script if it has one. A run that stops on a time step too small is made
again with a tighter reltol (rouvel.spice); every figure the deck prints is passed on."""

import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from rouvel import measure, spice  # noqa: E402

BENCHES = Path(__file__).resolve().parent


def compose(deck_path, header, netlist):
    """Deck text for one run: title, header, netlist, the deck with absolute includes, a done mark."""
    lines = Path(deck_path).read_text().splitlines()
    if not lines:
        raise measure.MeasureError(f"{deck_path} is empty")
    body, marked = [], False
    for line in lines[1:]:
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include":
            line = f".include {(Path(deck_path).parent / words[1]).resolve()}"
        if line.strip().lower() == ".endc" and not marked:
            body.append(f"echo {spice.DONE}")
            marked = True
        body.append(line)
    if not marked:
        raise measure.MeasureError(f"{deck_path} has no .control section")
    return "\n".join([lines[0], f".include {header}", f".include {netlist}", *body]) + "\n"


def main():
    if len(sys.argv) != 2:
        raise measure.MeasureError("usage: deck.py NAME (runs benches/NAME.sp)")
    name = sys.argv[1]
    point = spice.Point()
    text = spice.run(point.folder, compose(BENCHES / f"{name}.sp", point.header, point.netlist), header=point.header)
    figures = spice.printed_figures(text)
    if not figures:
        raise measure.MeasureError(f"{name}.sp printed no figure")
    for figure, value in figures:
        spice.figure(figure, value)
    post = BENCHES / f"{name}_post.py"
    if post.exists():
        result = subprocess.run([sys.executable, str(post)], capture_output=True, text=True)
        sys.stderr.write(result.stderr)
        if result.returncode != 0:
            raise measure.MeasureError(f"{post.name} exited with {result.returncode}")
        sys.stdout.write(result.stdout)


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        print(f"{sys.argv[1] if len(sys.argv) > 1 else 'deck'} bench failed: {error}", file=sys.stderr)
        sys.exit(1)
