# ---------------------------------------------------------------------------
#  between.py              nominal tables against direct runs between points
# ---------------------------------------------------------------------------

import hashlib
import json
import math
from dataclasses import dataclass
from pathlib import Path

from zevar import config as configuration
from zevar import jobs, liberty
from zevar.cells import constraint, pulse_width
from zevar.cells.grid import GRID_KEYS
from zevar.jobs import Job, run_jobs
from zevar.kit import section_digest
from zevar.proof import ProofError, deck
from zevar.proof.points import off_grid

GENERATOR = "zevar proof (zevar.proof.between)"
SUFFIX    = ".between.json"

# Liberty group of each constraint quantity: timing_type and D edge
GROUPS = {
    "setup_rise": ("setup_rising", "rise"),
    "setup_fall": ("setup_rising", "fall"),
    "hold_rise":  ("hold_rising",  "rise"),
    "hold_fall":  ("hold_rising",  "fall"),
}


class BetweenError(ProofError):
    pass


@dataclass(frozen=True)
class Row:
    table:      str      # setup_rise .. hold_fall, or min_pulse_width_high or _low
    where:      tuple    # (CLK slew, D slew) of a constraint, (CLK slew,) of a pulse width
    liberty_ns: float
    direct_ns:  float
    bound_ns:   float
    margin:     str      # why the point is too near a grid line, or empty

    @property
    def error_ns(self):
        return self.liberty_ns - self.direct_ns

    @property
    def passed(self):
        return not self.margin and abs(self.error_ns) <= self.bound_ns


def path(folder, corner, cell):
    return Path(folder) / corner / f"{cell}{SUFFIX}"


def pins_of(config, cell):
    entry = configuration.cell(config, cell)
    return {"clock": entry["clock"], "data": entry["data"], "output": entry["output"]}


def bound_ns(direct_ns, part):
    return max(part["bound_share"] * abs(direct_ns), part["bound_ps"] * 1e-3)


# ===========================================================================
#  Inputs
# ===========================================================================

# The settings of the constraint bench that a search reads. The grids and
# the sensitivity settings stay out of the key.
SEARCH_SETTINGS = ("setup_mode", "hold_mode", "window_ns", "widenings", "relaxed_ns",
                   "decided_share", "setup_bracket_ns", "hold_bracket_ns", "expansions",
                   "iterations", "tolerance_ps", "push_out", "disturbance")


def bench_settings(config):
    # what a direct run reads: the constraint search's settings, time step
    # and grid, and the pulse width search
    cells = config["cells"]
    return {"constraint": {name: cells["constraint"][name] for name in SEARCH_SETTINGS},
            "step_ns": cells["fine_step_ns"],
            "trtol": cells["trtol"], "grid": {key: cells[key] for key in GRID_KEYS},
            "load_ff": cells["load_min_ff"],
            "pulse_width": {"least_ns": pulse_width.LEAST_NS, "probes": pulse_width.PROBES,
                            "iterations": pulse_width.ITERATIONS,
                            "tolerance_ns": pulse_width.TOLERANCE_NS,
                            "steps_ns": [pulse_width.LEAST_STEP_NS,
                                         pulse_width.MOST_STEP_NS]}}


def bench_files():
    # Both benches' templates and code, the runner and the kit reader. This
    # module stays out, so that a change to the report keeps the runs.
    package = Path(__file__).resolve().parents[1]
    paths = [constraint.BENCH.template, *constraint.BENCH.sources,
             pulse_width.BENCH.template, *pulse_width.BENCH.sources,
             package / "ngspice.py", package / "jobs.py", *(package / "kit").glob("*.py")]
    return sorted({Path(item).resolve() for item in paths})


def inputs_key(config, kit, cell, corner):
    # Everything the direct runs depend on: netlist, kit section, benches,
    # settings, corner and the points themselves.
    part = config["proof"]["between"]
    netlist = Path(kit.netlist_path(cell))
    entry = {
        "netlist":  deck.file_sha256(netlist),
        "kit":      section_digest(kit, config["section_nominal"]),
        "bench":    {item.relative_to(deck.SOURCE_ROOT).as_posix(): deck.file_sha256(item)
                     for item in bench_files()},
        "ngspice":  deck.ngspice_version(),
        "settings": bench_settings(config),
        "cell":     cell,
        "pins":     pins_of(config, cell),
        "corner":   corner,
        "temp_c":   configuration.corner(config, corner)["temp_c"],
        "vdd":      config["vdd"],
        "section":  config["section_nominal"],
        "points":   {"constraint": part["constraint_points_ns"],
                     "pulse_width": part["pulse_width_slews_ns"]},
    }
    text = json.dumps(entry, sort_keys=True, separators=(",", ":"))
    return hashlib.sha256(text.encode()).hexdigest()


# ===========================================================================
#  Direct runs
# ===========================================================================

def simulate(config, kit, cell, corner):
    # The cell stage's own searches at every point of [proof.between].
    # Returns the record of direct runs.
    part, cells = config["proof"]["between"], config["cells"]
    settings = cells["constraint"]
    common = dict(kit=kit.name, pdk_root=str(kit.root.parent), netlists=kit.netlists,
                  cell=cell, pins=pins_of(config, cell), corner=corner,
                  temp_c=configuration.corner(config, corner)["temp_c"], vdd=config["vdd"],
                  section=config["section_nominal"], load_ff=cells["load_min_ff"],
                  inputs=inputs_key(config, kit, cell, corner))
    modes = {kind: settings[f"{kind}_mode"] for kind in constraint.KINDS}
    points = [tuple(float(v) for v in point) for point in part["constraint_points_ns"]]
    searches = run_jobs([Job("proof", f"{cell}/{corner}/between/constraint/{r:g}/{c:g}",
                             constraint.search_job,
                             dict(common, related_ns=r, constrained_ns=c, settings=settings,
                                  modes=modes, step_ns=cells["fine_step_ns"],
                                  trtol=cells["trtol"],
                                  part={key: cells[key] for key in GRID_KEYS}),
                             simulations=30)
                         for r, c in points], "proof between constraints")
    slews = [float(v) for v in part["pulse_width_slews_ns"]]

    def make_job(sense, slew):
        return Job("proof", f"{cell}/{corner}/between/min_pulse_width/{sense}/{slew:g}",
                   pulse_width.pulse_job, dict(common, sense=sense, slew_ns=slew),
                   simulations=pulse_width.ITERATIONS)

    widths = pulse_width.search_widths(slews, make_job, "proof between pulse widths") \
        if slews else {}
    return {
        "generator":    GENERATOR,
        "cell":         cell,
        "corner":       corner,
        "key":          common["inputs"],
        "constraints":  [{"related_ns": r, "constrained_ns": c,
                          "values_ns": {q: found["constraints"][q]
                                        for q in constraint.QUANTITIES}}
                         for (r, c), found in zip(points, searches)],
        "pulse_widths": [{"slew_ns": slew,
                          "values_ns": {sense: widths[(sense, slew)]["least_ns"]
                                        for sense in pulse_width.SENSES}}
                         for slew in slews],
    }


def figure(value):
    return float(f"{value:.10g}")


def write(target, record):
    entry = dict(record)
    for kind in ("constraints", "pulse_widths"):
        entry[kind] = [dict(item, values_ns={name: figure(value)
                                             for name, value in item["values_ns"].items()})
                       for item in record[kind]]
    return jobs.write_atomic(target, json.dumps(entry, indent=1, sort_keys=True) + "\n")


def read(target, cell, corner):
    # Every field is required and every value finite, so that a garbled or
    # cut file fails instead of judging fewer points.
    target = Path(target)
    if not target.is_file():
        raise BetweenError(f"direct runs {target} are missing: run zevar proof --full")
    try:
        record = json.loads(target.read_text())
        if (record["cell"], record["corner"]) != (cell, corner):
            raise BetweenError(f"{target} holds the direct runs of {record['cell']} at "
                               f"{record['corner']}, not of {cell} at {corner}")
        key = record["key"]
        constraints = [((float(item["related_ns"]), float(item["constrained_ns"])),
                        {q: float(item["values_ns"][q]) for q in constraint.QUANTITIES})
                       for item in record["constraints"]]
        pulses = [((float(item["slew_ns"]),),
                   {sense: float(item["values_ns"][sense]) for sense in pulse_width.SENSES})
                  for item in record["pulse_widths"]]
    except (json.JSONDecodeError, UnicodeDecodeError, KeyError, TypeError,
            ValueError) as error:
        raise BetweenError(f"direct runs {target} cannot be read: {error!r}") from error
    if not isinstance(key, str) or len(key) != 64:
        raise BetweenError(f"direct runs {target} hold no sha256 key")
    for where, values in constraints + pulses:
        if not all(math.isfinite(v) for v in (*where, *values.values())):
            raise BetweenError(f"direct runs {target} hold a value that is not a number at "
                               f"{where}")
    return key, constraints, pulses


# ===========================================================================
#  Judging
# ===========================================================================

def margin_text(value, axis, what, share):
    try:
        off_grid(value, axis, what, share)
    except ProofError as error:
        return str(error)
    return ""


def judge(library, config, cell, constraints, pulses):
    # Each direct run against the Liberty read as OpenSTA reads it, every
    # point at least grid_margin of an interval off the table's grid lines.
    part, share = config["proof"]["between"], config["proof"]["grid_margin"]
    pins = pins_of(config, cell)
    rows = []
    if constraints:
        related, constrained = library.constraint_grid_ns(cell, pins["data"], pins["clock"],
                                                          "setup_rising", "rise_constraint")
    for (r, c), values in constraints:
        margin = "; ".join(text for text in (
            margin_text(r, related, "CLK slew (ns)", share),
            margin_text(c, constrained, "D slew (ns)", share)) if text)
        for quantity, (timing_type, sense) in GROUPS.items():
            table = library.constraint_ns(cell, pins["data"], pins["clock"], timing_type,
                                          f"{sense}_constraint", r, c)
            rows.append(Row(quantity, (r, c), table, values[quantity],
                            bound_ns(values[quantity], part), margin))
    for (slew,), values in pulses:
        for sense in pulse_width.SENSES:
            slews, _ = library.pulse_width_table(cell, pins["clock"], sense)
            table = library.pulse_width_ns(cell, pins["clock"], sense, slew)
            rows.append(Row(f"min_pulse_width_{sense}", (slew,), table, values[sense],
                            bound_ns(values[sense], part),
                            margin_text(slew, slews, "CLK slew (ns)", share)))
    return rows


def expected_points(config):
    part = config["proof"]["between"]
    return ([tuple(float(v) for v in point) for point in part["constraint_points_ns"]],
            [(float(v),) for v in part["pulse_width_slews_ns"]])


def judge_file(config, kit, library_path, record_path, cell, corner):
    # Rows of a Liberty and its direct runs, and the faults that stop a
    # judgement: a stale key or a point the configuration asks for and the
    # file lacks.
    key, constraints, pulses = read(record_path, cell, corner)
    present = inputs_key(config, kit, cell, corner)
    if key != present:
        raise BetweenError(f"{record_path} has key {key[:12]}, its inputs now give "
                           f"{present[:12]}: run zevar proof --full")
    wanted = expected_points(config)
    held = ([where for where, _ in constraints], [where for where, _ in pulses])
    if held != wanted:
        raise BetweenError(f"{record_path} holds the points {held}, the configuration asks "
                           f"{wanted}")
    return judge(liberty.read(library_path), config, cell, constraints, pulses)


def failures_of(rows, record_path):
    found = []
    for row in rows:
        where = "/".join(f"{v:g}" for v in row.where)
        if row.margin:
            found.append(f"{record_path}: {row.table} at {where} ns: {row.margin}")
        elif not row.passed:
            found.append(f"{record_path}: {row.table} at {where} ns reads "
                         f"{row.liberty_ns * 1e3:.2f} ps against the direct run's "
                         f"{row.direct_ns * 1e3:.2f} ps, {row.error_ns * 1e3:+.2f} ps past "
                         f"the bound of {row.bound_ns * 1e3:.2f} ps")
    return found


def judged(config, cell):
    # whether the configuration gives the cell a flop setup and hold arc,
    # whose tables these checks read
    entry = configuration.cell(config, cell)
    return f"{entry['data']}_setup_hold_{entry['clock']}_rise" in entry["arcs"]


def check_committed(config, kit, folder):
    # Each committed Liberty of a cell with a flop setup and hold arc against
    # its committed direct runs. A Liberty that lacks the arc's tables fails.
    # Returns the failures and the count of rows that pass.
    failures, current = [], 0
    for library_path in sorted(Path(folder).glob("*/*.lib")):
        corner, cell = library_path.parent.name, library_path.stem
        try:
            if not judged(config, cell):
                continue
            record_path = path(folder, corner, cell)
            rows = judge_file(config, kit, library_path, record_path, cell, corner)
        except (RuntimeError, KeyError, ValueError, OSError) as error:
            failures.append(f"{cell} at {corner}: {error}")
            continue
        missed = failures_of(rows, record_path)
        failures += missed
        current += len(rows) - len(missed)
    return failures, current


# ===========================================================================
#  Report
# ===========================================================================

def report_path(folder, cell, corner):
    return Path(folder) / f"between_{cell}_{corner}.md"


def report(rows, cell, corner, command, commit, part):
    lines = [
        f"<!-- Generated by {GENERATOR} from `{command}` at commit {commit}; rebuild it, do "
        f"not edit it. -->",
        "",
        f"# Nominal tables between grid points, {corner}",
        "",
        "## 1. Method",
        "",
        f"The setup, hold and minimum pulse width tables of {cell} are read at points between "
        "their grid points as OpenSTA reads them, bilinear in the clock's and the data's "
        "slew for a constraint and linear in the clock's slew for a pulse width. Each value "
        "is held to a direct run of the cell stage's own search at that point, with Q at the "
        "lightest load of the delay tables. A row passes when the Liberty less the direct "
        f"run lies within the larger of {part['bound_share'] * 100:g} % of the direct run and "
        f"{part['bound_ps']:g} ps, and each point lies at least a tenth of an interval off "
        "every grid line.",
        "",
        "## 2. Results",
        "",
        "Table 1 gives every row in ps.",
        "",
        "| Table | CLK slew (ns) | D slew (ns) | Liberty | Direct run | Error | Bound | Result |",
        "| --- | --- | --- | --- | --- | --- | --- | --- |",
    ]
    for row in rows:
        data = f"{row.where[1]:g}" if len(row.where) == 2 else ""
        result = "pass" if row.passed else ("off the grid by too little" if row.margin
                                            else "miss")
        lines.append(f"| {row.table} | {row.where[0]:g} | {data} | {row.liberty_ns * 1e3:.2f} "
                     f"| {row.direct_ns * 1e3:.2f} | {row.error_ns * 1e3:+.2f} | "
                     f"{row.bound_ns * 1e3:.2f} | {result} |")
    misses = [row for row in rows if not row.passed]
    worst = max(rows, key=lambda row: abs(row.error_ns) / row.bound_ns)
    lines += ["", f"{len(misses)} of {len(rows)} rows miss. The largest error against its "
              f"bound is {worst.error_ns * 1e3:+.2f} ps against {worst.bound_ns * 1e3:.2f} ps, "
              f"{worst.table} at " + "/".join(f"{v:g}" for v in worst.where) + " ns."]
    return "\n".join(lines) + "\n"


def write_report(folder, rows, cell, corner, command, commit, part):
    return jobs.write_atomic(report_path(folder, cell, corner),
                             report(rows, cell, corner, command, commit, part))


def prove(config, kit, folders, cell, corner, command, commit):
    # Direct runs at every configured point, judged against the candidate
    # Liberty, written beside the library proper with a report. Returns the
    # failures.
    candidate = Path(folders.candidate) / corner / f"{cell}.lib"
    if not judged(config, cell):
        print(f"proof between: {cell} has no flop setup and hold arc", flush=True)
        return []
    record = simulate(config, kit, cell, corner)
    target = write(path(folders.liberty, corner, cell), record)
    rows = judge_file(config, kit, candidate, target, cell, corner)
    write_report(folders.reports, rows, cell, corner, command, commit,
                 config["proof"]["between"])
    found = failures_of(rows, target)
    print(f"proof between: {len(rows)} rows, {len(found)} failures", flush=True)
    return found
