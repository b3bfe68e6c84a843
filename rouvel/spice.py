"""Runs of ngspice for the command benches, under signoff's environment."""

import hashlib
import os
import re
import shutil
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


# SHARED RUNS
# The trim search runs at 27 C and 1.2 V whatever supply and temperature its run measures at, so
# within one sign-off run a bench would repeat the same search deck, byte for byte, at every point
# of a corner (ss and ss_cold share one, as do ff and ff_hot): the trim bench's 32 corner runs hold
# 3 different searches, beside the 30 mismatch samples' own. The main and burst benches' decks
# differ from the trim bench's in the first line of signoff's cells file, which names the bench.
# run_shared runs such a deck once and hands its record to the other runs. The store sits beside the benches' folders in the sign-off's output
# (spec/.shared_runs), which signoff empties at the start of every run, so it never outlives the
# kit and ngspice that made it. The key is the deck's text, with the run's folder taken out, and the
# text of every file it includes; a run that failed is not stored, and the next run with the same
# deck runs it again and fails in its own right.
SHARED_STORE = ".shared_runs"
INCLUDE = re.compile(r"(?im)^\s*\.include\s+(\S+)\s*$")


def shared_key(folder, deck_text):
    """Digest of a deck and of the files it includes, the same for the same deck in any run folder."""
    digest = hashlib.sha256(deck_text.replace(str(folder), "$RUN").encode())
    for name in INCLUDE.findall(deck_text):
        path = Path(name) if Path(name).is_absolute() else folder / name
        if not path.is_file():
            raise MeasureError(f"{folder}: the deck includes {name}, which is missing")
        digest.update(str(path).replace(str(folder), "$RUN").encode() + b"\0" + path.read_bytes() + b"\0")
    return digest.hexdigest()


def run_shared(folder, deck_text, name, outputs):
    """As run, for a deck that other runs of the same sign-off run make alike: the first run to finish
    it stores its log and outputs, and a run that finds them stored copies them in place of running
    ngspice, and says so in NAME.shared. outputs are the files that the deck writes in its folder."""
    folder = Path(folder)
    store = folder.parent.parent / SHARED_STORE
    stored = store / shared_key(folder, deck_text)
    files = [f"{name}.log", *outputs]
    (folder / f"{name}.sp").write_text(deck_text)
    if stored.is_dir():
        for file in files:
            shutil.copyfile(stored / file, folder / file)
        source = (stored / "source").read_text().strip()
        (folder / f"{name}.shared").write_text(f"ngspice did not run this deck here: the same deck ran in {source}\n")
        return (folder / f"{name}.log").read_text(errors="replace")
    text = run(folder, deck_text, name)
    store.mkdir(exist_ok=True)
    staging = store / f".{stored.name}.{os.getpid()}"
    staging.mkdir()
    for file in files:
        shutil.copyfile(folder / file, staging / file)
    (staging / "source").write_text(f"{folder}\n")
    try:
        os.rename(staging, stored)  # atomic: a run that finds the folder finds it whole
    except OSError:
        shutil.rmtree(staging)  # another run stored the same deck first
    return text


FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(?:\s|$)", re.M)


def printed_figures(log_text):
    """The "name = number" lines that a deck's measures, prints and echoes leave in its log."""
    return [(name, float(value)) for name, value in FIGURE.findall(log_text)]


def figure(name, value):
    print(f"{name} = {value:.6g}")
    sys.stdout.flush()
