"""Runs of ngspice for the command benches, under signoff's environment."""

import os
import re
import subprocess
import sys
from pathlib import Path

from rouvel.measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent
DONE = "rouvel run complete"

# A line of these in the log voids the run: ngspice's error and fatal lines, aborted or
# interrupted analyses, a time step too small, a failed convergence, an unknown vector. A pause
# that the deck asked for (stop when) is not one of them.
FATAL = re.compile(r"(?im)^(?:\s*(?:error\b(?!\s*=)|error:|fatal\b).*"
                   r"|.*(?:timestep too small|simulation\(s\) aborted|interrupted due to error|singular matrix"
                   r"|no such vector|not converg|doanalyses(?!: pause requested)).*)$")


class Point:
    """The corner and the supply and temperature that signoff asks for."""

    def __init__(self, environ=None):
        environ = os.environ if environ is None else environ
        missing = [name for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_TEMP")
                   if not environ.get(name)]
        if missing:
            raise MeasureError("not run by signoff: " + ", ".join(missing) + " unset")
        self.folder = Path(environ["SIGNOFF_DIR"])
        self.header = Path(environ["SIGNOFF_HEADER"])
        self.netlist = Path(environ["SIGNOFF_NETLIST"])
        self.vdd = float(environ["SIGNOFF_VDD"])
        self.temp = float(environ["SIGNOFF_TEMP"])
        self.corner = environ.get("SIGNOFF_CORNER", "")
        # signoff gives a mismatch sample its seed and leaves SIGNOFF_SEED empty at a corner
        self.sample = environ.get("SIGNOFF_SEED", "")


def build_sar(folder):
    """The trim search synthesised from its RTL to XSPICE gates, in the run's folder."""
    from rouvel import gates
    target = folder / "trim_sar_gates.sp"
    gates.write(target)
    return target.name


def run(folder, deck_text, name="run"):
    """Run one deck in batch mode; any error line or a missing completion mark fails the run."""
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(deck_text)
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    bad = [line.strip() for line in FATAL.findall(text)]
    if result.returncode != 0 or bad or DONE not in text:
        reason = bad[0] if bad else f"exit {result.returncode}" if result.returncode else "the run did not complete"
        raise MeasureError(f"ngspice {deck}: {reason} (see {log})")
    return text


FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(?:\s|$)", re.M)


def printed_figures(log_text):
    """The "name = number" lines that a deck's measures, prints and echoes leave in its log."""
    return [(name, float(value)) for name, value in FIGURE.findall(log_text)]


def figure(name, value):
    print(f"{name} = {value:.6g}")
    sys.stdout.flush()
