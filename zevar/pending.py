# ---------------------------------------------------------------------------
#  pending.py              read signoff/pending and hold its rules
# ---------------------------------------------------------------------------

import re
from dataclasses import dataclass
from pathlib import Path

# Accuracy gates may never stand on the list (kit median, unseen points,
# timed paths), whatever key form names them.
GATE_KEYS = re.compile(r"(^|[:/])(reference|kit_median\w*|proof_gate|unseen_points|timed_paths)($|[:/])")

ROW = re.compile(r"^(\S+)\s+(\S.*)$")


class PendingError(RuntimeError):
    pass


@dataclass(frozen=True)
class Row:
    key: str
    reason: str


def read(path):
    path = Path(path)
    if not path.is_file():
        raise PendingError(f"pending list {path} is missing")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        match = ROW.match(line)
        if not match:
            raise PendingError(f"{path}:{number}: a row needs a key and a reason: {line!r}")
        rows.append(Row(match.group(1), match.group(2).strip()))
    return rows


def gate_rows(rows):
    return [row for row in rows if GATE_KEYS.search(row.key)]


def check(path):
    rows = read(path)
    gates = gate_rows(rows)
    if gates:
        names = ", ".join(row.key for row in gates)
        raise PendingError(f"an accuracy gate stands on the pending list: {names}")
    return rows


def lists(rows, name):
    # Whether a row names this item; the row's reason must carry its error.
    return any(row.key == name for row in rows)
