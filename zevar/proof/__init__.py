# ---------------------------------------------------------------------------
#  proof.py                Monte Carlo proof of sigma at unseen points
# ---------------------------------------------------------------------------

import hashlib
import json
import math
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from zevar import liberty, statistics
from zevar.cells import bench
from zevar.cells import stage as cell_stage
from zevar import config as configuration
from zevar import pending as pending_list
from zevar.jobs import BUILD, Job, run_jobs, seed_of
from zevar.kit import Kit

GENERATOR = "zevar proof (zevar.proof)"

QUANTITIES = bench.QUANTITIES

# Points of this release and their part of [proof]; point B follows later.
POINTS = {"A": "delay_a"}

PENDING = Path("signoff/pending")


class ProofError(RuntimeError):
    pass


@dataclass(frozen=True)
class Point:
    name: str
    slew_ns: float
    load_ff: float


@dataclass(frozen=True)
class Grids:
    slews_ns: np.ndarray       # simulated grid of the nominal tables
    loads_ff: np.ndarray
    fine_slews_ns: np.ndarray  # refined grid of the sigma tables
    fine_loads_ff: np.ndarray


def montecarlo_path(corner, cell):
    return BUILD / "proof" / corner / f"{cell}.montecarlo.json"


def liberty_path(liberty_dir, corner, cell):
    return Path(liberty_dir) / corner / f"{cell}.lib"


def _setup(config, cell):
    entry = configuration.cell(config, cell)
    pins = {"clock": entry["clock"], "data": entry["data"], "output": entry["output"]}
    arc = f"{pins['clock']}_rise_{pins['output']}"
    if arc not in entry["arcs"]:
        raise ProofError(f"{cell} has no arc {arc} in the configuration")
    part = config["proof"]
    if part["decks"] * part["copies"] != part["samples"]:
        raise ProofError(f"[proof] runs {part['decks']} decks of {part['copies']} copies, "
                         f"which is not {part['samples']} samples")
    return pins, arc, part


# ===========================================================================
#  Points
# ===========================================================================

def off_grid(value, axis, what, share):
    axis = np.asarray(axis, dtype=float)
    if not axis[0] < value < axis[-1]:
        raise ProofError(f"{what} {value:.6g} lies outside its grid "
                         f"({axis[0]:.6g} to {axis[-1]:.6g})")
    upper = int(np.searchsorted(axis, value, side="right"))
    low, high = axis[upper - 1], axis[upper]
    fraction = (value - low) / (high - low)
    if min(fraction, 1.0 - fraction) < share:
        raise ProofError(f"{what} {value:.6g} lies {fraction:.3f} of the way from "
                         f"{low:.6g} to {high:.6g}, nearer a grid point than "
                         f"{share:.2f} of the interval")
    return fraction


def delay_point(config, name, grids):
    part = config["proof"][POINTS[name]]
    share = config["proof"]["grid_margin"]
    interval = int(part["load_interval"])
    fraction = float(part["load_fraction"])
    loads = grids.loads_ff
    if not 0 <= interval < loads.size - 1:
        raise ProofError(f"point {name}: load interval {interval} is not inside the "
                         f"{loads.size}-load grid")
    point = Point(name, float(part["slew_ns"]),
                  float(loads[interval] + fraction * (loads[interval + 1] - loads[interval])))
    off_grid(point.slew_ns, grids.slews_ns, f"point {name} slew (ns)", share)
    off_grid(point.slew_ns, grids.fine_slews_ns, f"point {name} slew (ns), refined grid", share)
    off_grid(point.load_ff, grids.loads_ff, f"point {name} load (fF)", share)
    off_grid(point.load_ff, grids.fine_loads_ff, f"point {name} load (fF), refined grid", share)
    return point


def _index(table, library):
    if {table.variable_1, table.variable_2} != {liberty.SLEW_VARIABLE, liberty.LOAD_VARIABLE}:
        raise ProofError(f"a table over {table.variable_1} and {table.variable_2} has no "
                         f"slew and load grid")
    slews = table.index_1 if table.variable_1 == liberty.SLEW_VARIABLE else table.index_2
    loads = table.index_2 if table.variable_1 == liberty.SLEW_VARIABLE else table.index_1
    return slews / library.time_per_ns, loads * 1e3 / library.capacitance_per_pf


def grids_of(library, cell, pins):
    # The simulated grid from the nominal tables, the refined one from the
    # sigma tables of the candidate Liberty.
    where = (cell, pins["output"], pins["clock"])
    slews, loads = _index(library.table(*where, "cell_rise"), library)
    fine = []
    for quantity in QUANTITIES:
        group = liberty.SIGMA_GROUP[quantity]
        if not library.has_table(*where, group):
            raise ProofError(f"the candidate Liberty of {cell} has no {group}")
        fine.append(_index(library.table(*where, group), library))
    for other in fine[1:]:
        if not (np.allclose(other[0], fine[0][0]) and np.allclose(other[1], fine[0][1])):
            raise ProofError(f"the sigma tables of {cell} do not share one grid")
    return Grids(slews, loads, *fine[0])


# ===========================================================================
#  Monte Carlo
# ===========================================================================

def measure_settings(config):
    # The time step, tolerance, settle time and fixed time grid of the cell
    # stage's nominal tables, so that sigma_MC is measured as they were.
    part = config["cells"]
    return {
        "settle_ns": bench.settle_for(part["max_output_slew_ns"]),
        "step_ns":   part["fine_step_ns"],
        "trtol":     part["trtol"],
        "grid":      {key: part[key] for key in cell_stage.GRID_KEYS},
    }


def check_window(timing, centers, rows, grid, what):
    # Each copy's crossings must stay on the fixed grid around the nominal
    # ones, with one output slew to spare.
    for copy, row in enumerate(rows):
        for sense, _ in cell_stage.EDGES:
            delay, slew = cell_stage.DELAYS[sense], cell_stage.TRANSITIONS[sense]
            room = (grid["window_slews"] * centers[slew]
                    + cell_stage.margin_ns(timing, centers[delay], grid) - centers[slew])
            moved = abs(row[delay] - centers[delay])
            if not moved <= room:
                raise ProofError(f"{what}: copy {copy} moved Q {sense} by {moved * 1e3:.1f} ps "
                                 f"from the nominal, past the fixed time grid "
                                 f"(room {room * 1e3:.1f} ps)")


def simulate_deck(folder, kit, pdk_root, netlists, cell, corner, pins, temp_c, vdd, section,
                  slew_ns, load_ff, centers, measure, copies, seed, inputs):
    # inputs is the digest of the bench, cell stage and kit files; it keys the
    # cache only.
    timing = bench.Timing(slew_ns, measure["settle_ns"], measure["step_ns"])
    grid = cell_stage.time_grid(timing, cell_stage.copy_edges(centers), measure["grid"])
    rows = bench.simulate(folder, Kit(kit, pdk_root, netlists=netlists), cell, pins, temp_c,
                          vdd, section,
                          timing, [load_ff] * copies, [[]], corner=corner, seed=seed,
                          name="proof", grid_ns=grid, trtol=measure["trtol"],
                          keep_plots=False)[0]
    check_window(timing, centers, rows, measure["grid"],
                 f"{cell} at slew {slew_ns:.4g} ns, load {load_ff:.4g} fF, seed {seed}")
    return {q: [row[q] for row in rows] for q in QUANTITIES}


def _inputs_digest(kit, cell):
    sha = hashlib.sha256()
    for path in (Path(bench.__file__), bench.TEMPLATE, Path(cell_stage.__file__),
                 kit.models_lib, kit.netlist_path(cell)):
        sha.update(Path(path).read_bytes())
    return sha.hexdigest()


def run(config, kit, liberty_dir, cell, corner, report_dir):
    pins, arc, part = _setup(config, cell)
    library = liberty.read(liberty_path(liberty_dir, corner, cell))
    grids = grids_of(library, cell, pins)
    temp_c = configuration.corner(config, corner)["temp_c"]
    common = dict(kit=kit.name, pdk_root=str(kit.root.parent), netlists=kit.netlists,
                  cell=cell, corner=corner, pins=pins, temp_c=temp_c, vdd=config["vdd"],
                  measure=measure_settings(config), inputs=_inputs_digest(kit, cell))
    jobs, plan = [], []
    for name in POINTS:
        point = delay_point(config, name, grids)
        # time grid centred on the nominal crossings
        centers = {q: library.lookup_ns(cell, pins["output"], pins["clock"], q,
                                        point.slew_ns, point.load_ff) for q in QUANTITIES}
        where = dict(slew_ns=point.slew_ns, load_ff=point.load_ff, centers=centers)
        seeds = [seed_of(cell, arc, corner, f"point {name}", f"deck {deck}")
                 for deck in range(part["decks"])]
        for deck, seed in enumerate(seeds):
            jobs.append(Job("proof", f"{cell}/{corner}/{arc}/{name}/deck{deck}", simulate_deck,
                            dict(common, **where, section=config["section_mismatch"],
                                 copies=part["copies"], seed=seed)))
        jobs.append(Job("proof", f"{cell}/{corner}/{arc}/{name}/nominal", simulate_deck,
                        dict(common, **where, section=config["section_nominal"],
                             copies=1, seed=None)))
        plan.append((point, seeds))
    results = iter(run_jobs(jobs, "proof montecarlo"))
    points = {}
    for point, seeds in plan:
        decks = [{"seed": seed, "values": next(results)} for seed in seeds]
        nominal = next(results)
        points[point.name] = {
            "slew_ns": point.slew_ns, "load_ff": point.load_ff,
            "section": config["section_mismatch"], "decks": decks,
            "nominal": {q: nominal[q][0] for q in QUANTITIES},
        }
    record = {"generator": GENERATOR, "cell": cell, "corner": corner, "arc": arc,
              "points": points}
    path = montecarlo_path(corner, cell)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(record, indent=1, sort_keys=True) + "\n")
    return compare(config, liberty_dir, cell, corner, report_dir, PENDING, command="zevar proof")


def read_montecarlo(path, cell, corner, arc, part):
    path = Path(path)
    if not path.is_file():
        raise ProofError(f"no Monte Carlo results at {path}: run zevar proof first")
    try:
        record = json.loads(path.read_text())
        if (record["cell"], record["corner"], record["arc"]) != (cell, corner, arc):
            raise ProofError(f"{path} holds {record['arc']} of {record['cell']} at "
                             f"{record['corner']}, not {arc} of {cell} at {corner}")
        points = {}
        for name, entry in record["points"].items():
            samples = {q: [float(v) for deck in entry["decks"] for v in deck["values"][q]]
                       for q in QUANTITIES}
            counts = {len(deck["values"][q]) for deck in entry["decks"] for q in QUANTITIES}
            if len(entry["decks"]) != part["decks"] or counts != {part["copies"]}:
                raise ProofError(f"{path}: point {name} holds {len(entry['decks'])} decks of "
                                 f"{sorted(counts)} copies, the configuration asks "
                                 f"{part['decks']} of {part['copies']}")
            nominal = {q: float(entry["nominal"][q]) for q in QUANTITIES}
            points[name] = (Point(name, float(entry["slew_ns"]), float(entry["load_ff"])),
                            samples, nominal)
    except (KeyError, TypeError, ValueError, json.JSONDecodeError) as error:
        raise ProofError(f"Monte Carlo results {path} lack or garble {error}") from error
    for name, (_, samples, nominal) in points.items():
        every = [v for q in QUANTITIES for v in samples[q]] + list(nominal.values())
        if not all(math.isfinite(v) and v > 0 for v in every):
            raise ProofError(f"{path}: point {name} holds a value that is not positive")
    return points


# ===========================================================================
#  Comparison
# ===========================================================================

bound_ns = statistics.bound_ns
passes   = statistics.passes


def pending_key(corner, cell, arc, quantity, point):
    return f"plan:proof:{corner}/{cell}/{arc}/{quantity}/{point}"


def error_text(error_share):
    # Adding zero turns a rounded -0.0 into +0.0.
    return f"{round(error_share * 100, 1) + 0.0:+.1f} %"


def sigma_pov(library, cell, pins, quantity, point):
    # Interpolated in the candidate Liberty as OpenSTA does, with a digest of
    # the whole table, so that the verdict holds for every entry.
    group = liberty.SIGMA_GROUP[quantity]
    where = (cell, pins["output"], pins["clock"], group)
    table = library.table(*where)
    digest = liberty.sigma_digest(np.asarray(table.values) / library.time_per_ns)
    return library.lookup_ns(*where, point.slew_ns, point.load_ff), digest


def judge(quantity, point, samples, nominal_ns, pov_ns, part):
    sigma = statistics.sample_sigma(samples)
    low, high = statistics.sigma_interval_factors(len(samples), part["confidence"])
    error = pov_ns - sigma
    return {
        "quantity":      quantity,
        "point":         point.name,
        "slew_ns":       point.slew_ns,
        "load_ff":       point.load_ff,
        "samples":       len(samples),
        "sigma_pov_ns":  pov_ns,
        "sigma_mc_ns":   sigma,
        "interval_ns":   [low * sigma, high * sigma],
        "mean_mc_ns":    statistics.mean(samples),
        "nominal_ns":    nominal_ns,
        "mean_shift_ns": statistics.mean(samples) - nominal_ns,
        "skewness":      statistics.skewness(samples),
        "error_ns":      error,
        "error_share":   error / sigma,
        "ratio":         pov_ns / sigma,
        "inside":        low <= pov_ns / sigma <= high,
        "bound_ns":      bound_ns(sigma, part["bound_share"], part["bound_ps"]),
        "passed":        passes(pov_ns, sigma, part["bound_share"], part["bound_ps"]),
    }


def compare(config, liberty_dir, cell, corner, report_dir, pending_path,
            command="zevar proof-compare"):
    pins, arc, part = _setup(config, cell)
    recorded = read_montecarlo(montecarlo_path(corner, cell), cell, corner, arc, part)
    library = liberty.read(liberty_path(liberty_dir, corner, cell))
    grids = grids_of(library, cell, pins)
    rows = []
    for name in POINTS:
        # point from today's grid, against the one simulated
        point = delay_point(config, name, grids)
        if name not in recorded:
            raise ProofError(f"the Monte Carlo results hold no point {name}: run zevar proof")
        simulated, samples, nominal = recorded[name]
        if not (math.isclose(simulated.slew_ns, point.slew_ns, rel_tol=1e-9)
                and math.isclose(simulated.load_ff, point.load_ff, rel_tol=1e-9)):
            raise ProofError(f"the Monte Carlo of point {name} ran at slew "
                             f"{simulated.slew_ns:.6g} ns and load {simulated.load_ff:.6g} fF, "
                             f"but the grid now puts it at {point.slew_ns:.6g} ns and "
                             f"{point.load_ff:.6g} fF: run zevar proof")
        for quantity in QUANTITIES:
            pov, digest = sigma_pov(library, cell, pins, quantity, point)
            row = judge(quantity, point, samples[quantity], nominal[quantity], pov, part)
            row["sigma_digest"] = digest
            row["pending_key"] = pending_key(corner, cell, arc, quantity, name)
            rows.append(row)
    # The record is written even when the pending list cannot be read, so
    # that the next Liberty leaves a missed group out all the same.
    misses = [row for row in rows if not row["passed"]]
    try:
        listed, failure = _listed(misses, pending_path), None
    except pending_list.PendingError as error:
        listed, failure = set(), error
    for row in rows:
        row["listed_pending"] = row["pending_key"] in listed
    record = {"generator": GENERATOR, "cell": cell, "corner": corner, "arc": arc,
              "command": command, "commit": commit(), "rows": rows}
    path = liberty.proof_path(corner, cell)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(record, indent=1, sort_keys=True) + "\n")
    write_report(config, corner, report_dir)
    if failure:
        raise failure
    for row in misses:
        if row["pending_key"] in listed:
            print(f"proof miss listed in {pending_path}: {row['pending_key']} "
                  f"{error_text(row['error_share'])}", flush=True)
    return [_describe(row, cell, arc, corner) for row in misses
            if row["pending_key"] not in listed]


def _listed(misses, pending_path):
    # A miss stands only where the list names it with its measured error.
    if not misses:
        return set()
    rows = pending_list.read(pending_path)
    listed = set()
    for miss in misses:
        for row in rows:
            if row.key == miss["pending_key"] and error_text(miss["error_share"]) in row.reason:
                listed.add(miss["pending_key"])
    return listed


def _describe(row, cell, arc, corner):
    return (f"{cell} {arc} {row['quantity']} at point {row['point']} ({corner}): "
            f"sigma_POV {row['sigma_pov_ns'] * 1e3:.3f} ps against sigma_MC "
            f"{row['sigma_mc_ns'] * 1e3:.3f} ps, error {error_text(row['error_share'])} beyond "
            f"the bound of {row['bound_ns'] * 1e3:.3f} ps, and the pending list does not "
            f"name {row['pending_key']} with that error")


def commit():
    root = liberty.SOURCE_ROOT
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root,
                              capture_output=True, text=True, check=True).stdout.strip()
        changes = subprocess.run(["git", "status", "--porcelain", "--", "zevar", "spice",
                                  "config"], cwd=root, capture_output=True, text=True,
                                 check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "outside a git work tree"
    return f"{head} with uncommitted changes" if changes else head


# ===========================================================================
#  Report
# ===========================================================================

def _table(header, rows):
    widths = [max(len(str(r[i])) for r in [header] + rows) for i in range(len(header))]
    lines = ["| " + " | ".join(str(c).ljust(w) for c, w in zip(header, widths)) + " |",
             "| " + " | ".join("-" * w for w in widths) + " |"]
    lines += ["| " + " | ".join(str(c).ljust(w) for c, w in zip(r, widths)) + " |" for r in rows]
    return lines


def _result(row):
    if row["passed"]:
        return "pass"
    text = "miss, listed pending" if row.get("listed_pending") else "miss"
    return text + ", left out of the Liberty"


def undrawn_share(corner, cell):
    path = BUILD / "cells" / corner / f"{cell}.sigma.json"
    try:
        record = json.loads(path.read_text())
        shares = {q: float(record["undrawn_share"][q]) for q in QUANTITIES}
        pairs = [str(pair) for pair in record["undrawn_pairs"]]
    except (OSError, KeyError, TypeError, ValueError) as error:
        raise ProofError(f"sigma record {path} gives no share of variance with no kit draw "
                         f"({error})") from error
    return shares, pairs


def write_report(config, corner, report_dir):
    part = config["proof"]
    low, high = statistics.sigma_interval_factors(part["samples"], part["confidence"])
    records = [json.loads(p.read_text())
               for p in sorted((BUILD / "proof" / corner).glob("*.json"))
               if not p.name.endswith(".montecarlo.json")]
    point = part[POINTS["A"]]
    lines = [
        f"<!-- Generated by {GENERATOR}; rebuild it, do not edit it. -->",
        "",
        f"# Proof of sigma at unseen points, {corner}",
        "",
        "## 1. Method",
        "",
        f"The sigma that the Liberty gives for each arc quantity is compared with the sigma of "
        f"a {part['samples']}-sample Monte Carlo of the kit's mismatch (section "
        f"{config['section_mismatch']}) on the netlist that the cell stage simulates, the "
        "C-only extraction of the kit's layout. The samples run as "
        f"{part['decks']} decks of {part['copies']} cell copies, and each deck has a fixed seed "
        f"derived from the cell, arc, corner, point and deck names. The Liberty sigma is "
        f"interpolated at the point as OpenSTA does, bilinear in the index values of its table. "
        f"Each copy is measured with the bench, time step, tolerance and fixed time grid of the "
        f"cell stage's nominal tables. "
        f"A point passes when |sigma_POV - sigma_MC| is at most the larger of "
        f"{part['bound_share'] * 100:g} % of sigma_MC and {part['bound_ps']:g} ps.",
        "",
        f"The interval beside each Monte Carlo sigma is its {part['confidence'] * 100:g} % "
        f"interval from the chi-square distribution, {low:.3f} to {high:.3f} times the estimate "
        f"for {part['samples']} samples. The mean shift is the Monte Carlo mean less one nominal "
        f"run at the point (section {config['section_nominal']}), and the skewness is the "
        f"adjusted sample skewness. Sampling alone can make a correct method miss the bound, "
        f"so each miss is read beside its interval. The ratio is sigma_POV over sigma_MC. A "
        f"ratio outside the interval factors is a finding even where the 1 ps floor passes "
        f"the point.",
        "",
        "## 2. Points",
        "",
        f"Point A lies at slew {point['slew_ns']:g} ns and "
        f"{point['load_fraction'] * 100:g} % of the way from load index "
        f"{point['load_interval']} to load index {point['load_interval'] + 1} of the cell's "
        f"simulated grid, counted from zero. The proof stops unless the point lies off the "
        f"simulated grid and off the refined sigma grid in both axes by at least "
        f"{part['grid_margin']:g} of an interval.",
        "",
        "## 3. Results",
    ]
    if not records:
        raise ProofError(f"no proof records under {BUILD / 'proof' / corner} for the report")
    for number, record in enumerate(records, 1):
        rows = [[record["arc"], row["quantity"], row["point"], f"{row['slew_ns']:.4f}",
                 f"{row['load_ff']:.3f}", f"{row['sigma_pov_ns'] * 1e3:.3f}",
                 f"{row['sigma_mc_ns'] * 1e3:.3f}",
                 f"{row['interval_ns'][0] * 1e3:.3f} to {row['interval_ns'][1] * 1e3:.3f}",
                 f"{row['mean_shift_ns'] * 1e3:+.3f}", f"{row['skewness']:+.3f}",
                 f"{row['ratio']:.3f}", error_text(row["error_share"]), _result(row)]
                for row in record["rows"]]
        lines += [
            "",
            f"Table {number} gives the results of {record['cell']}, made by "
            f"`{record['command']}` at commit {record['commit']}.",
            "",
        ]
        lines += _table(["Arc", "Quantity", "Point", "Slew (ns)", "Load (fF)",
                         "sigma_POV (ps)", "sigma_MC (ps)", "Interval (ps)",
                         "Mean shift (ps)", "Skewness", "Ratio", "Error", "Result"], rows)
        outside = [row for row in record["rows"] if not row["inside"]]
        if outside:
            lines += ["", "These quantities have a sigma_POV outside the interval of their "
                      "Monte Carlo sigma, whatever the verdict, and each stands as a finding "
                      "about the method: " + ", ".join(
                          f"{row['quantity']} at point {row['point']} (ratio "
                          f"{row['ratio']:.3f})" for row in outside) + "."]
        else:
            lines += ["", "Every sigma_POV lies inside the interval of its Monte Carlo sigma."]
    lines += ["", "## 4. Variance with no kit draw behind it", "",
              "Some carried parameters stand for no draw of the kit's Monte Carlo, which "
              "therefore cannot prove their part of sigma. Table "
              f"{len(records) + 1} gives the greatest share of each quantity's variance over "
              "the refined sigma grid that such parameters carry, from the propagation.", ""]
    rows = []
    for record in records:
        shares, pairs = undrawn_share(corner, record["cell"])
        rows.append([record["cell"], ", ".join(pairs) or "none"]
                    + [f"{shares[q]:.2%}" for q in QUANTITIES])
    lines += _table(["Cell", "Pairs with no kit draw"] + list(QUANTITIES), rows)
    path = Path(report_dir) / f"proof_{corner}.md"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    return path
