# ---------------------------------------------------------------------------
#  verdicts.py             verdicts file of one cell and corner
# ---------------------------------------------------------------------------

import hashlib
import json
import math
import re
from dataclasses import asdict, dataclass, fields
from pathlib import Path

from zevar import jobs

GENERATOR         = "zevar proof (zevar.proof)"
SUFFIX            = ".verdicts.json"
CONSTRAINT_SUFFIX = ".constraint_verdicts.json"

# Which Monte Carlo sigma decides a verdict. The paired estimate decides
# where the linear prediction follows the copies closely enough that its
# error stays under about 2.2 %, the raw sample sigma elsewhere.
PAIRED_LEAST_RHO_SQUARED = 0.9
RULE = (f"paired estimate where rho squared is at least {PAIRED_LEAST_RHO_SQUARED:g}, "
        "else raw sample sigma")

# verdict used
PAIRED = "paired"
RAW    = "raw"

DIGEST = re.compile(r"^[0-9a-f]{64}$")

# Figures are written to ten significant digits, so that the file, and the
# Liberty that lists its digest, do not follow the last bits of a run.
FIGURE_DIGITS = 10


class VerdictsError(RuntimeError):
    pass


@dataclass(frozen=True)
class Estimate:
    quantity:           str
    point:              str
    samples:            int
    sigma_pov_ns:       float
    # raw sample sigma and its verdict
    sigma_mc_ns:        float
    interval_ns:        tuple  # low and high end of the sigma_MC interval
    mean_mc_ns:         float
    nominal_ns:         float
    mean_shift_ns:      float
    skewness:           float
    error_ns:           float
    error_share:        float
    ratio:              float
    inside:             bool   # the ratio lies inside the interval factors
    bound_ns:           float
    raw_passed:         bool
    # linear prediction on the copies' kit draws and the paired verdict
    sigma_fit_ns:       float  # at the point, with the fitted device sigmas
    sigma_lin_draws_ns: float  # over the copies' own draws
    sigma_lin_kit_ns:   float  # with the kit's per-instance variances
    rho_squared:        float  # between measured and predicted copies
    paired_ns:          float  # sigma_MC x sigma_lin,kit / sigma_lin,draws
    paired_error_share: float
    paired_bound_ns:    float
    paired_passed:      bool
    # verdict used
    used:               str    # "paired" or "raw"
    sigma_used_ns:      float  # the estimate that the verdict used
    passed:             bool
    sigma_digest:       str    # the whole sigma table as the Liberty prints it
    key:                str    # Monte Carlo inputs, criterion and rule

    @property
    def used_error_share(self):
        return self.paired_error_share if self.used == PAIRED else self.error_share

    @property
    def differs(self):
        # the raw and the paired verdict disagree
        return self.raw_passed != self.paired_passed


@dataclass(frozen=True)
class Verdict(Estimate):
    # a delay or slew at an input slew and output load
    slew_ns:            float
    load_ff:            float


@dataclass(frozen=True)
class ConstraintVerdict(Estimate):
    # a setup or hold at the clock's and the data's slew
    related_ns:         float
    constrained_ns:     float


@dataclass(frozen=True)
class Verdicts:
    path:     Path
    digest:   str              # sha256 of the file as read
    cell:     str
    corner:   str
    arc:      str
    verdicts: tuple


def path(folder, corner, cell):
    return Path(folder) / corner / f"{cell}{SUFFIX}"


def constraint_path(folder, corner, cell):
    return Path(folder) / corner / f"{cell}{CONSTRAINT_SUFFIX}"


def kind_of(file_path):
    # the verdict type that a file holds, from its name
    name = Path(file_path).name
    if name.endswith(CONSTRAINT_SUFFIX):
        return ConstraintVerdict
    if name.endswith(SUFFIX):
        return Verdict
    raise VerdictsError(f"{file_path} is not named as a verdicts file")


def pending_key(corner, cell, arc, quantity, point):
    return f"plan:proof:{corner}/{cell}/{arc}/{quantity}/{point}"


def error_text(error_share):
    # Adding zero turns a rounded -0.0 into +0.0.
    return f"{round(error_share * 100, 1) + 0.0:+.1f} %"


def key(montecarlo, criterion, rule=RULE):
    # montecarlo is the digest of a point's Monte Carlo inputs
    text = json.dumps({"montecarlo": montecarlo, "criterion": criterion, "rule": rule},
                      sort_keys=True, separators=(",", ":"))
    return hashlib.sha256(text.encode()).hexdigest()


# ===========================================================================
#  Writing
# ===========================================================================

def figure(value):
    return float(f"{value:.{FIGURE_DIGITS}g}")


def file_text(cell, corner, arc, verdicts):
    entries = []
    for verdict in verdicts:
        entry = asdict(verdict)
        for item in fields(verdict):
            if item.type is float:
                entry[item.name] = figure(entry[item.name])
        entry["interval_ns"] = [figure(v) for v in verdict.interval_ns]
        entries.append(entry)
    record = {"generator": GENERATOR, "cell": cell, "corner": corner, "arc": arc,
              "verdicts": entries}
    return json.dumps(record, indent=1, sort_keys=True) + "\n"


def write(path, cell, corner, arc, verdicts):
    return jobs.write_atomic(path, file_text(cell, corner, arc, verdicts))


# ===========================================================================
#  Reading
# ===========================================================================

def _field(value, kind, name):
    if kind is bool:
        if not isinstance(value, bool):
            raise ValueError(f"{name} is not true or false")
        return value
    if kind is int:
        if isinstance(value, bool) or not isinstance(value, int) or value < 2:
            raise ValueError(f"{name} is not a count of samples")
        return value
    if kind is float:
        if isinstance(value, bool) or not isinstance(value, (int, float)) \
                or not math.isfinite(value):
            raise ValueError(f"{name} is not a finite number")
        return float(value)
    if kind is tuple:
        if not isinstance(value, list) or len(value) != 2:
            raise ValueError(f"{name} is not a pair of numbers")
        return tuple(_field(v, float, name) for v in value)
    if not isinstance(value, str) or not value:
        raise ValueError(f"{name} is not a name")
    if name in ("sigma_digest", "key") and not DIGEST.match(value):
        raise ValueError(f"{name} is not a sha256 digest")
    if name == "used" and value not in (PAIRED, RAW):
        raise ValueError(f"used is {value!r}, not {PAIRED!r} or {RAW!r}")
    return value


def _verdict(entry, number, where, kind):
    names = [item.name for item in fields(kind)]
    if not isinstance(entry, dict):
        raise VerdictsError(f"{where}: verdict {number} is not a table of fields")
    extra = sorted(set(entry) - set(names))
    if extra:
        raise VerdictsError(f"{where}: verdict {number} holds unknown fields {extra}")
    values = {}
    for item in fields(kind):
        if item.name not in entry:
            raise VerdictsError(f"{where}: verdict {number} lacks {item.name}")
        try:
            values[item.name] = _field(entry[item.name], item.type, item.name)
        except ValueError as error:
            raise VerdictsError(f"{where}: verdict {number} garbles {error}") from error
    verdict = kind(**values)
    _check_used(verdict, number, where)
    return verdict


def _check_used(verdict, number, where):
    # The verdict used, its estimate and its outcome must agree with the
    # rule, so that an edited file cannot pass a raw miss as paired.
    rule = PAIRED if verdict.rho_squared >= PAIRED_LEAST_RHO_SQUARED else RAW
    estimate = verdict.paired_ns if rule == PAIRED else verdict.sigma_mc_ns
    outcome = verdict.paired_passed if rule == PAIRED else verdict.raw_passed
    if (verdict.used, verdict.sigma_used_ns, verdict.passed) != (rule, estimate, outcome):
        raise VerdictsError(f"{where}: verdict {number} uses the {verdict.used} verdict "
                            f"(estimate {verdict.sigma_used_ns!r} ns, passed {verdict.passed}) "
                            f"where rho squared {verdict.rho_squared!r} asks the {rule} one "
                            f"(estimate {estimate!r} ns, passed {outcome})")


def read(path, cell, corner):
    # The file's name says whether it holds delay or constraint verdicts.
    path = Path(path)
    if not path.is_file():
        raise VerdictsError(f"verdicts file {path} is missing")
    kind = kind_of(path)
    data = path.read_bytes()
    try:
        record = json.loads(data)
        named = (record["cell"], record["corner"], record["arc"])
        entries = record["verdicts"]
    except (json.JSONDecodeError, UnicodeDecodeError, KeyError, TypeError) as error:
        raise VerdictsError(f"verdicts file {path} cannot be read: {error!r}") from error
    if named[:2] != (cell, corner):
        raise VerdictsError(f"{path} holds the verdicts of {named[0]} at {named[1]}, "
                            f"not of {cell} at {corner}")
    if not isinstance(entries, list) or not all(isinstance(n, str) for n in named):
        raise VerdictsError(f"verdicts file {path} cannot be read: no list of verdicts")
    verdicts = tuple(_verdict(entry, number, path, kind)
                     for number, entry in enumerate(entries))
    seen = set()
    for verdict in verdicts:
        if (verdict.quantity, verdict.point) in seen:
            raise VerdictsError(f"{path} holds two verdicts of {verdict.quantity} at point "
                                f"{verdict.point}")
        seen.add((verdict.quantity, verdict.point))
    return Verdicts(path, hashlib.sha256(data).hexdigest(), named[0], named[1], named[2],
                    verdicts)
