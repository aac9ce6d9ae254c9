# ---------------------------------------------------------------------------
#  compare.py              verdicts at the unseen points and their keys
# ---------------------------------------------------------------------------

import json
import math
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from zevar import jobs, liberty, statistics
from zevar import pending as pending_list
from zevar.liberty.digest import sigma_digest
from zevar.proof import ProofError, deck, montecarlo, paired, report, verdicts
from zevar.proof.points import (POINTS, QUANTITIES, Point, arc_of, delay_point, grids_of,
                                nominal_grids)
from zevar.proof.verdicts import GENERATOR, error_text, figure, pending_key

bound_ns = statistics.bound_ns
passes   = statistics.passes

# Largest change of a kept verdict's sigma at its point, in ns, that still
# counts as the sigma it judged.
SAME_NS = 1e-6


@dataclass(frozen=True)
class Folders:
    candidate: Path      # candidate Liberty, which the proof reads
    liberty:   Path      # library proper, where the verdicts file is written
    committed: Path      # committed views, whose verdicts may be kept
    reports:   Path
    cells:     Path      # cell stage records, for the report


def criterion(config):
    part = config["proof"]
    return {"bound_share": part["bound_share"], "bound_ps": part["bound_ps"]}


def order(verdict):
    return verdict.point, QUANTITIES.index(verdict.quantity)


# ===========================================================================
#  Judging
# ===========================================================================

def sigma_pov(library, cell, pins, quantity, point):
    # Interpolated in the candidate Liberty as OpenSTA does, with a digest of
    # the whole table, so that the verdict holds for every entry.
    where = (cell, pins["output"], pins["clock"], liberty.sigma_group(quantity))
    table = library.table(*where)
    digest = sigma_digest(np.asarray(table.values) / library.time_per_ns)
    return library.lookup_ns(*where, point.slew_ns, point.load_ff), digest


def judge(quantity, point, samples, nominal_ns, pov_ns, part, digest, key, predicted):
    # predicted is the paired prediction of the quantity at the point
    return verdicts.Verdict(**estimate(quantity, point.name, samples, nominal_ns, pov_ns, part,
                                       digest, key, predicted),
                            slew_ns=point.slew_ns, load_ff=point.load_ff)


def estimate(quantity, name, samples, nominal_ns, pov_ns, part, digest, key, predicted):
    # the figures of a verdict that do not depend on the kind of point
    sigma = statistics.sample_sigma(samples)
    low, high = statistics.sigma_interval_factors(len(samples), part["confidence"])
    error = pov_ns - sigma
    mean = statistics.mean(samples)
    share, floor = part["bound_share"], part["bound_ps"]
    paired_ns = predicted.paired_ns
    raw_passed = passes(pov_ns, sigma, share, floor)
    paired_passed = passes(pov_ns, paired_ns, share, floor)
    # decided on the figure as written, so that the file reads back the same
    rho_squared = figure(predicted.rho_squared)
    used = verdicts.PAIRED if rho_squared >= verdicts.PAIRED_LEAST_RHO_SQUARED \
        else verdicts.RAW
    return dict(
        quantity           = quantity,
        point              = name,
        samples            = len(samples),
        sigma_pov_ns       = pov_ns,
        sigma_mc_ns        = sigma,
        interval_ns        = (low * sigma, high * sigma),
        mean_mc_ns         = mean,
        nominal_ns         = nominal_ns,
        mean_shift_ns      = mean - nominal_ns,
        skewness           = statistics.skewness(samples),
        error_ns           = error,
        error_share        = error / sigma,
        ratio              = pov_ns / sigma,
        inside             = low <= pov_ns / sigma <= high,
        bound_ns           = bound_ns(sigma, share, floor),
        raw_passed         = raw_passed,
        sigma_fit_ns       = predicted.sigma_fit_ns,
        sigma_lin_draws_ns = predicted.sigma_lin_draws_ns,
        sigma_lin_kit_ns   = predicted.sigma_lin_kit_ns,
        rho_squared        = rho_squared,
        paired_ns          = paired_ns,
        paired_error_share = (pov_ns - paired_ns) / paired_ns,
        paired_bound_ns    = bound_ns(paired_ns, share, floor),
        paired_passed      = paired_passed,
        used               = used,
        sigma_used_ns      = paired_ns if used == verdicts.PAIRED else sigma,
        passed             = paired_passed if used == verdicts.PAIRED else raw_passed,
        sigma_digest       = digest,
        key                = key,
    )


def present_key(config, cell, corner, point, files):
    inputs = montecarlo.inputs_digest(config, cell, corner, point, files)
    return verdicts.key(inputs, criterion(config))


def keep(config, committed, cell, corner, grids, files, judged_points):
    # A committed verdict of a point that this run did not simulate stays
    # while its key is still the key of its inputs.
    path = verdicts.path(committed, corner, cell)
    if not path.is_file() or set(POINTS) <= set(judged_points):
        return []
    kept = []
    for verdict in verdicts.read(path, cell, corner).verdicts:
        if verdict.point in judged_points:
            continue
        where = f"{verdict.quantity} at point {verdict.point}"
        if verdict.point not in POINTS or verdict.quantity not in QUANTITIES:
            print(f"proof: dropped the verdict of {where}, which the proof does not judge",
                  flush=True)
            continue
        point = delay_point(config, verdict.point, grids)
        if verdict.key != present_key(config, cell, corner, point, files):
            print(f"proof: dropped the verdict of {where}, whose inputs have changed",
                  flush=True)
            continue
        kept.append(verdict)
    return kept


def changed_since(kept, current):
    # Kept verdicts whose sigma the candidate no longer writes: current(verdict)
    # gives the candidate's sigma at the verdict's point and its table digest.
    changed = []
    for verdict in kept:
        pov, digest = current(verdict)
        if digest != verdict.sigma_digest or abs(pov - verdict.sigma_pov_ns) > SAME_NS:
            changed.append(verdict)
    return changed


def unproved_text(verdict, cell, arc, corner):
    return (f"{cell} {arc} {verdict.quantity} at point {verdict.point} ({corner}): the "
            f"candidate's sigma table changed since its committed verdict, so it stands "
            f"unproved: run zevar proof --full")


# ===========================================================================
#  Comparison
# ===========================================================================

def compare(config, kit, folders, cell, corner, pending_path, command="zevar proof-compare"):
    pins, arc = arc_of(config, cell)
    part = montecarlo.proof_part(config)
    recorded = montecarlo.read(montecarlo.montecarlo_path(corner, cell), cell, corner, arc,
                               part)
    library = liberty.read(montecarlo.liberty_path(folders.candidate, corner, cell))
    grids = grids_of(library, cell, pins)
    files = deck.input_files(config, kit, cell)
    model = paired.delay_model(paired.read_record(folders.cells, corner, cell)) \
        if recorded else None
    judged = []
    for name, simulated in sorted(recorded.items()):
        # point from today's grid, against the one simulated
        point = delay_point(config, name, grids)
        if not (math.isclose(simulated.point.slew_ns, point.slew_ns, rel_tol=1e-9)
                and math.isclose(simulated.point.load_ff, point.load_ff, rel_tol=1e-9)):
            raise ProofError(f"the Monte Carlo of point {name} ran at slew "
                             f"{simulated.point.slew_ns:.6g} ns and load "
                             f"{simulated.point.load_ff:.6g} fF, but the grid now puts it at "
                             f"{point.slew_ns:.6g} ns and {point.load_ff:.6g} fF: "
                             f"run zevar proof")
        inputs = montecarlo.inputs_digest(config, cell, corner, point, files)
        if simulated.inputs != inputs:
            raise ProofError(f"the Monte Carlo of point {name} ran on other inputs than the "
                             f"files and settings of today: run zevar proof")
        key = verdicts.key(inputs, criterion(config))
        terms = paired.terms(kit, config["section_mismatch"], model, simulated)
        for quantity in QUANTITIES:
            pov, digest = sigma_pov(library, cell, pins, quantity, point)
            predicted = paired.prediction(quantity, point.name, (point.slew_ns, point.load_ff),
                                          model, terms, simulated)
            judged.append(judge(quantity, point, simulated.samples[quantity],
                                simulated.nominal[quantity], pov, part, digest, key,
                                predicted))
    kept = keep(config, folders.committed, cell, corner, grids, files, set(recorded))
    changed = changed_since(kept, lambda v: sigma_pov(library, cell, pins, v.quantity,
                                                      Point(v.point, v.slew_ns, v.load_ff)))
    every = sorted(judged + kept, key=order)
    for name in POINTS:
        if not any(verdict.point == name for verdict in every):
            raise ProofError(f"no verdict of point {name} is simulated or kept: "
                             f"run zevar proof")
    verdicts.write(verdicts.path(folders.liberty, corner, cell), cell, corner, arc, every)

    # The verdicts, run record and report are written even when the pending
    # list cannot be read, so that a miss leaves its group out all the same.
    misses = [v for v in every if not v.passed]
    try:
        listed, failure = listed_misses(misses, corner, cell, arc, pending_path), None
    except pending_list.PendingError as error:
        listed, failure = set(), error
    record = {"generator": GENERATOR, "cell": cell, "corner": corner, "arc": arc,
              "command": command, "commit": commit(), "simulated": sorted(recorded),
              "listed": sorted(listed)}
    jobs.write_atomic(report.run_path(corner, cell),
                      json.dumps(record, indent=1, sort_keys=True) + "\n")
    report.write_report(config, corner, folders)
    if failure:
        raise failure
    unlisted = []
    for miss in misses:
        key = pending_key(corner, cell, arc, miss.quantity, miss.point)
        if key in listed:
            print(f"proof miss listed in {pending_path}: {key} "
                  f"{error_text(miss.used_error_share)}", flush=True)
        else:
            unlisted.append(describe_miss(miss, cell, arc, corner, key))
    return unlisted + [unproved_text(v, cell, arc, corner) for v in changed]


def listed_misses(misses, corner, cell, arc, pending_path):
    # A miss stands only where the list names it with its measured error.
    if not misses:
        return set()
    rows = pending_list.read(pending_path)
    listed = set()
    for miss in misses:
        key = pending_key(corner, cell, arc, miss.quantity, miss.point)
        if any(row.key == key and error_text(miss.used_error_share) in row.reason
               for row in rows):
            listed.add(key)
    return listed


def describe_miss(verdict, cell, arc, corner, key):
    if verdict.used == verdicts.PAIRED:
        estimate = f"the paired estimate {verdict.paired_ns * 1e3:.3f} ps"
        bound = verdict.paired_bound_ns
    else:
        estimate = f"sigma_MC {verdict.sigma_mc_ns * 1e3:.3f} ps"
        bound = verdict.bound_ns
    return (f"{cell} {arc} {verdict.quantity} at point {verdict.point} ({corner}): "
            f"sigma_POV {verdict.sigma_pov_ns * 1e3:.3f} ps against {estimate} "
            f"(rho squared {verdict.rho_squared:.3f}), error "
            f"{error_text(verdict.used_error_share)} beyond the bound of {bound * 1e3:.3f} ps "
            f"(raw error {error_text(verdict.error_share)}), and the pending list does not "
            f"name {key} with that error")


def commit():
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=deck.SOURCE_ROOT,
                              capture_output=True, text=True, check=True).stdout.strip()
        changes = subprocess.run(["git", "status", "--porcelain", "--", "zevar", "spice",
                                  "config"], cwd=deck.SOURCE_ROOT, capture_output=True, text=True,
                                 check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "outside a git work tree"
    return f"{head} with uncommitted changes" if changes else head


# ===========================================================================
#  Committed keys
# ===========================================================================

def check_committed(config, kit, folder):
    # Each committed verdict's key against the inputs on disk now. Returns
    # the failures, each naming its file or verdict, and the count of
    # current verdicts.
    libraries = sorted(Path(folder).glob("*/*.lib"))
    if not libraries:
        return [f"no committed Liberty under {folder}"], 0
    failures, current = [], 0
    for path in libraries:
        corner, cell = path.parent.name, path.stem
        try:
            found = verdicts.read(verdicts.path(folder, corner, cell), cell, corner)
            pins, _ = arc_of(config, cell)
            grids = nominal_grids(liberty.read(path), cell, pins)
            files = deck.input_files(config, kit, cell)
        except (RuntimeError, KeyError, ValueError, OSError) as error:
            failures.append(f"{cell} at {corner}: {error}")
            continue
        for name in POINTS:
            for quantity in QUANTITIES:
                if not any(v.point == name and v.quantity == quantity for v in found.verdicts):
                    failures.append(f"{found.path}: no verdict of {quantity} at point {name}")
        for verdict in found.verdicts:
            where = f"{found.path}: verdict of {verdict.quantity} at point {verdict.point}"
            try:
                if verdict.quantity not in QUANTITIES:
                    raise ProofError(f"the proof does not judge {verdict.quantity}")
                point = delay_point(config, verdict.point, grids)
                key = present_key(config, cell, corner, point, files)
            except (RuntimeError, KeyError, ValueError) as error:
                failures.append(f"{where}: {error}")
                continue
            if verdict.key != key:
                failures.append(f"{where} has key {verdict.key[:12]}, its inputs now give "
                                f"{key[:12]}: run zevar proof")
            else:
                current += 1
    return failures, current
