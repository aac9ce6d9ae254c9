# ---------------------------------------------------------------------------
#  ngspice.py              run one deck and read its named values
# ---------------------------------------------------------------------------

import re
import shutil
import subprocess
from pathlib import Path

from zevar.jobs import die_with_parent


class NgspiceError(RuntimeError):
    pass


SPICEINIT = "set num_threads=1\n"

# Lines of the form "name = value" from print, echo and meas.
VALUE_LINE = re.compile(r"^\s*([A-Za-z_@][\w.\[\]@:()#]*)\s*=\s*(\S+)(?:\s|$)")

FAILURE_MARKS = (
    "error",
    "failed",
    "singular matrix",
    "timestep too small",
    "no such vector",
    "measure statement",
    "is not available",
    "warning from checkvalid",
    "ignored",
    "model issue",
)

# Harmless lines that contain a failure word.
BENIGN_MARKS = (
    "no compatibility mode",
    "error in the circuit: none",
    "warning: can't find the initialization file",
)


def spiceinit(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)


def run(deck, folder, name="deck"):
    # One ngspice process, one thread, in the worker's own folder.
    if shutil.which("ngspice") is None:
        raise NgspiceError("ngspice is not on PATH")
    folder = Path(folder)
    spiceinit(folder)
    deck_path = folder / f"{name}.sp"
    deck_path.write_text(deck)
    done = subprocess.run(["ngspice", "-b", deck_path.name], cwd=folder,
                          capture_output=True, text=True, preexec_fn=die_with_parent)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode != 0:
        raise NgspiceError(f"ngspice exited {done.returncode} on {deck_path}: {_tail(log)}")
    # A dropped netlist line is named first, because the measure that then
    # fails is only its consequence.
    problems = sorted(failures(log), key=lambda line: "ignored" not in line.lower())
    if problems:
        raise NgspiceError(f"ngspice reported on {deck_path}: {problems[0]}")
    return parse_values(log)


def failures(log):
    found = []
    for line in log.splitlines():
        low = line.lower()
        if any(mark in low for mark in BENIGN_MARKS):
            continue
        if any(mark in low for mark in FAILURE_MARKS):
            found.append(line.strip())
    return found


def parse_values(log):
    # Every printed name keeps all its values in order of appearance.
    values = {}
    for line in log.splitlines():
        match = VALUE_LINE.match(line)
        if not match:
            continue
        try:
            number = float(match.group(2))
        except ValueError:
            continue
        values.setdefault(match.group(1).lower(), []).append(number)
    return values


def one(values, name):
    series = values.get(name.lower())
    if not series:
        raise NgspiceError(f"ngspice printed no value for {name}")
    if len(series) != 1:
        raise NgspiceError(f"ngspice printed {len(series)} values for {name}, expected one")
    return series[0]


def _tail(log, lines=8):
    return " | ".join(log.strip().splitlines()[-lines:])
