# ---------------------------------------------------------------------------
#  histograms.py           error histograms by arc class
# ---------------------------------------------------------------------------

import csv
import hashlib
import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from zevar import jobs
from zevar.proof import ProofError, verdicts
from zevar.proof.report import markdown_table

GENERATOR = "zevar histograms (zevar.proof.histograms)"
COMMAND   = "zevar histograms"
REFERENCE = Path("build/signoff/zevar/models/reference.tt_025C_1v80.csv")
SIGNOFF   = "signoff run signoff/zevar.toml"
COLUMNS   = ("cell", "arc", "timing_type", "table", "index", "own_ps", "kit_ps")
REPORT    = "histograms.md"
IMAGES    = "histogram_*.png"

BIN_WIDTH = 2.0       # in the unit of the class, % or ps
FEW_ROWS  = 30        # fewer rows than this show single rows, not a shape

FIGURE_INCHES = (4.0, 3.0)
FIGURE_DPI    = 80

# Words of a timing type that name only the edge. A delay arc whose type
# holds nothing else is launched by a clock edge.
EDGE_WORDS = {"rise", "fall", "rising", "falling", "edge"}
JOINED     = {"recovery": "recovery and removal", "removal": "recovery and removal"}

ERRORS = {"sigma":   "sigma_POV against sigma_MC",
          "nominal": "nominal against the kit's tables"}
TITLES = {"sigma":   "Sigma against Monte Carlo",
          "nominal": "Nominal against the kit's tables"}


@dataclass(frozen=True)
class Error:
    error:     str      # "sigma" or "nominal"
    arc_class: str
    cell:      str
    value:     float    # in the unit of the class
    unit:      str
    passed:    bool = None


@dataclass(frozen=True)
class Source:
    path:    Path
    writer:  str
    rows:    int
    digest:  str


# ===========================================================================
#  Arc classes
# ===========================================================================

def arc_class(timing_type, table):
    # The class follows from the row itself, so that a new kind of arc
    # forms a class of its own without a change here.
    if table.endswith("_transition"):
        return "transition"
    # Liberty takes a timing group without a type as combinational.
    words = [word for word in re.split(r"[_\s-]+", timing_type.strip()) if word]
    if not words:
        return "combinational"
    rest = [word for word in words if word not in EDGE_WORDS]
    if not rest:
        return "clock-to-Q"
    name = " ".join(rest)
    return JOINED.get(name, name)


def verdict_timing(arc):
    # The pins of an arc name are upper case (CLK_rise_Q, RESET_B_recovery_CLK),
    # its timing words lower case.
    words = [word for word in arc.split("_") if word.islower()]
    if not words:
        raise ProofError(f"arc {arc} names no timing, so its class is unknown")
    return "_".join(words)


def slug(name):
    return re.sub(r"[^a-z0-9]+", "_", name.lower()).strip("_")


# ===========================================================================
#  Reading
# ===========================================================================

def _sha256(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def _number(text, name, line, path):
    try:
        value = float(text)
    except ValueError:
        raise ProofError(f"{path} line {line}: {name} {text!r} is not a number") from None
    if not math.isfinite(value):
        raise ProofError(f"{path} line {line}: {name} {text!r} is not finite")
    return value


def read_reference(path):
    path = Path(path)
    if not path.is_file():
        raise ProofError(f"reference table {path} is missing: run {SIGNOFF}")
    try:
        lines = path.read_text().splitlines()
    except UnicodeDecodeError as error:
        raise ProofError(f"reference table {path} is not text: {error}") from error
    table = list(csv.reader(lines))
    if not table:
        raise ProofError(f"reference table {path} is empty")
    header = [name.strip() for name in table[0]]
    missing = [name for name in COLUMNS if name not in header]
    if missing:
        raise ProofError(f"reference table {path} lacks the columns {', '.join(missing)}")
    rows, seen = [], set()
    for line, fields in enumerate(table[1:], 2):
        if len(fields) != len(header):
            raise ProofError(f"{path} line {line}: {len(fields)} fields under a header of "
                             f"{len(header)}")
        row = dict(zip(header, (field.strip() for field in fields)))
        for name in ("cell", "arc", "table", "index"):
            if not row[name]:
                raise ProofError(f"{path} line {line}: {name} is empty")
        for name in ("own_ps", "kit_ps"):
            row[name] = _number(row[name], name, line, path)
        entry = tuple(row[name] for name in ("cell", "arc", "timing_type", "table", "index"))
        if entry in seen:
            raise ProofError(f"{path} line {line}: entry {' '.join(entry)} is given twice")
        seen.add(entry)
        rows.append(row)
    if not rows:
        raise ProofError(f"reference table {path} holds no entry")
    return rows


def read_verdicts(folder):
    # every committed verdicts file, named folder/CORNER/CELL.verdicts.json
    paths = sorted(Path(folder).glob(f"*/*{verdicts.SUFFIX}"))
    if not paths:
        raise ProofError(f"no verdicts file under {folder}")
    return [verdicts.read(path, path.name[:-len(verdicts.SUFFIX)], path.parent.name)
            for path in paths]


# ===========================================================================
#  Errors
# ===========================================================================

def sigma_errors(files):
    found = []
    for file in files:
        timing = verdict_timing(file.arc)
        for verdict in file.verdicts:
            if not verdict.sigma_mc_ns > 0:
                raise ProofError(f"{file.path}: {verdict.quantity} at point {verdict.point} "
                                 f"has a Monte Carlo sigma of {verdict.sigma_mc_ns} ns")
            difference = verdict.sigma_pov_ns - verdict.sigma_mc_ns
            found.append(Error("sigma", arc_class(timing, verdict.quantity), file.cell,
                               100.0 * difference / verdict.sigma_mc_ns, "%", verdict.passed))
    return found


def nominal_errors(rows):
    classes = {}
    for row in rows:
        classes.setdefault(arc_class(row["timing_type"], row["table"]), []).append(row)
    found = []
    for name, members in classes.items():
        # A share of a kit value at or under zero, as in a hold table,
        # means nothing, so such a class is counted in ps.
        in_ps = any(row["kit_ps"] <= 0 for row in members)
        for row in members:
            difference = row["own_ps"] - row["kit_ps"]
            value = difference if in_ps else 100.0 * difference / row["kit_ps"]
            found.append(Error("nominal", name, row["cell"], value, "ps" if in_ps else "%"))
    return found


def grouped(errors):
    # (error, class) -> errors, in the order of ERRORS and then by class
    groups = {}
    for item in errors:
        groups.setdefault((item.error, item.arc_class), []).append(item)
    order = list(ERRORS)
    return dict(sorted(groups.items(), key=lambda pair: (order.index(pair[0][0]), pair[0][1])))


# ===========================================================================
#  Bins and figures
# ===========================================================================

def bins(values, width=BIN_WIDTH):
    # (low, high, count) from the lowest bin to the highest, the empty ones
    # between them too; a bin holds its low edge and not its high one.
    if not values:
        raise ProofError("no values to bin")
    numbers = [math.floor(value / width) for value in values]
    counts = {number: 0 for number in range(min(numbers), max(numbers) + 1)}
    for number in numbers:
        counts[number] += 1
    return [(number * width, (number + 1) * width, count) for number, count in counts.items()]


@dataclass(frozen=True)
class Summary:
    rows:     int
    cells:    int
    median:   float
    absolute: float     # median of the absolute errors
    least:    float
    greatest: float
    passed:   int = None


def summary(members):
    values = np.array([item.value for item in members], dtype=float)
    passed = None
    if all(item.passed is not None for item in members):
        passed = sum(1 for item in members if item.passed)
    return Summary(len(members), len({item.cell for item in members}), float(np.median(values)),
                   float(np.median(np.abs(values))), float(values.min()), float(values.max()),
                   passed)


def bin_text(low, high):
    return f"{low + 0.0:g} to {high + 0.0:g}"


def draw(path, title, unit, counted, caption):
    from matplotlib.figure import Figure
    from matplotlib.ticker import MaxNLocator, MultipleLocator

    figure = Figure(figsize=FIGURE_INCHES, dpi=FIGURE_DPI)
    axes = figure.add_axes((0.15, 0.25, 0.8, 0.63))
    lows = [low for low, _, _ in counted]
    axes.bar(lows, [count for _, _, count in counted], width=BIN_WIDTH, align="edge",
             color="#4477aa", edgecolor="black", linewidth=0.5)
    axes.axvline(0.0, color="black", linewidth=0.6, linestyle=":")
    low, high = min(lows[0], 0.0) - BIN_WIDTH, max(counted[-1][1], 0.0) + BIN_WIDTH
    axes.set_xlim(low, high)
    # ticks on bin edges, at most about eight
    axes.xaxis.set_major_locator(MultipleLocator(
        BIN_WIDTH * math.ceil((high - low) / BIN_WIDTH / 8)))
    axes.yaxis.set_major_locator(MaxNLocator(integer=True))
    axes.set_xlabel(f"Error ({unit})", fontsize=8)
    axes.set_ylabel("Rows", fontsize=8)
    axes.tick_params(labelsize=7)
    axes.set_title(title, fontsize=8)
    figure.text(0.02, 0.02, caption, fontsize=6)
    # No software version, so that the same counts give the same file.
    figure.savefig(path, dpi=FIGURE_DPI, metadata={"Software": None})


# ===========================================================================
#  Report
# ===========================================================================

def _signed(value):
    return f"{round(value, 1) + 0.0:+.1f}"


def _few_rows(errors, error):
    members = [item for item in errors if item.error == error]
    classes = grouped(members)
    if all(len(group) >= FEW_ROWS for group in classes.values()):
        return []
    cells = sorted({item.cell for item in members})
    named = cells[0] if len(cells) == 1 else f"{len(cells)} cells"
    return [f"The histograms of {ERRORS[error]} hold {len(members)} rows from {named}, and "
            f"the fullest class holds {max(len(group) for group in classes.values())}. That "
            f"is too few rows to show the shape of a distribution, so each bar counts single "
            f"rows and the figures say where those rows lie, nothing more.", ""]


def report_text(errors, sources, commit, command=COMMAND):
    groups = grouped(errors)
    lines = [
        f"<!-- Generated by {GENERATOR}; rebuild it, do not edit it. -->",
        "",
        "# Error histograms by arc class",
        "",
        "## 1. Method",
        "",
        "Two errors are counted for each arc class. The sigma error of a proof row is "
        "sigma_POV less the raw Monte Carlo sigma sigma_MC, in percent of sigma_MC, as the "
        "committed verdicts files give them. A row counts as passed when its verdict passed, "
        "whichever estimate the verdict used. The nominal error of a table entry is Zevar's "
        "nominal value less the kit's value for the same entry, in percent of the kit's value, "
        "from the reference table that "
        f"`{SIGNOFF}` writes. A class whose kit values include zero or a negative value, as a "
        "hold table may, gives its nominal error in ps instead.",
        "",
        "The arc class is read from each row, so that a new kind of arc forms a class of its "
        "own. Transition tables form the class transition. Every other table takes the timing "
        "type of its arc, which a verdicts file gives as the lower-case words of the arc name "
        "(rise in CLK_rise_Q). A type that names only an edge forms clock-to-Q, and recovery "
        f"and removal form one class. Bins are {BIN_WIDTH:g} wide in the unit of the class, "
        "and each holds its low edge and not its high edge.",
        "",
        f"This report and its figures were made by `{command}` at commit {commit}.",
        "",
        "## 2. Inputs",
        "",
        "Table 1 lists the files read, with the command that writes each of them.",
        "",
    ]
    lines += markdown_table(["File", "Written by", "Rows", "sha256"],
                    [[f"`{source.path}`", f"`{source.writer}`", source.rows,
                      f"`{source.digest[:16]}`"] for source in sources])
    lines += ["", "## 3. Summary", ""]
    table_number = 2
    for error in ERRORS:
        chosen = {key: members for key, members in groups.items() if key[0] == error}
        if not chosen:
            continue
        found = {name: summary(members) for (_, name), members in chosen.items()}
        verdicts_given = all(item.passed is not None for item in found.values())
        header = ["Arc class", "Unit", "Rows", "Cells", "Median", "Median absolute",
                  "Least", "Greatest"] + (["Passed"] if verdicts_given else [])
        rows = []
        for (_, name), members in chosen.items():
            item = found[name]
            rows.append([name, members[0].unit, item.rows, item.cells, _signed(item.median),
                         f"{item.absolute:.1f}", _signed(item.least), _signed(item.greatest)]
                        + ([item.passed] if verdicts_given else []))
        lines += [f"Table {table_number} gives the error of {ERRORS[error]} for each arc "
                  "class.", ""]
        lines += markdown_table(header, rows) + [""]
        every = [member for members in chosen.values() for member in members]
        units = {member.unit for member in every}
        if len(units) == 1:
            whole = summary(every)
            lines += [f"Over all {whole.rows} rows of {ERRORS[error]}, the median absolute "
                      f"error is {whole.absolute:.2f} {units.pop()}.", ""]
        lines += _few_rows(errors, error)
        table_number += 1
    section = 4
    for error in ERRORS:
        chosen = {key: members for key, members in groups.items() if key[0] == error}
        if not chosen:
            continue
        lines += [f"## {section}. {TITLES[error]}", ""]
        for number, ((_, name), members) in enumerate(chosen.items(), 1):
            unit = members[0].unit
            lines += [f"### {section}.{number} {name}", ""]
            lines += [f"Table {table_number} counts the rows of {name} in each bin of "
                      f"{ERRORS[error]}, and the figure below it draws the same counts.", ""]
            lines += markdown_table([f"Error ({unit})", "Rows"],
                            [[bin_text(low, high), count]
                             for low, high, count in bins([m.value for m in members])])
            lines += ["", f"![{ERRORS[error]}, {name}]({image_name(error, name)})", ""]
            table_number += 1
        section += 1
    return "\n".join(lines).rstrip("\n") + "\n"


def image_name(error, name):
    return f"histogram_{error}_{slug(name)}.png"


# ===========================================================================
#  Command
# ===========================================================================

def build(verdicts_dir, reference, reports_dir, commit, command=COMMAND):
    files = read_verdicts(verdicts_dir)
    rows = read_reference(reference)
    errors = sigma_errors(files) + nominal_errors(rows)
    sources = [Source(file.path, "zevar proof", len(file.verdicts), file.digest)
               for file in files]
    sources.append(Source(Path(reference), SIGNOFF, len(rows), _sha256(reference)))
    reports_dir = Path(reports_dir)
    reports_dir.mkdir(parents=True, exist_ok=True)
    # figures of classes that no longer appear
    for old in reports_dir.glob(IMAGES):
        old.unlink()
    caption = f"{command}, commit {commit}"
    written = []
    for (error, name), members in grouped(errors).items():
        path = reports_dir / image_name(error, name)
        draw(path, f"{ERRORS[error]}, {name}", members[0].unit,
             bins([m.value for m in members]), caption)
        written.append(path)
    text = report_text(errors, sources, commit, command)
    written.insert(0, jobs.write_atomic(reports_dir / REPORT, text))
    return written
