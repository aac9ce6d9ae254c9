# ---------------------------------------------------------------------------
#  setup_hold_verdicts.py  setup and hold verdicts and their keys
# ---------------------------------------------------------------------------

from pathlib import Path

import numpy as np

from zevar import liberty
from zevar.liberty.digest import sigma_digest
from zevar.proof import ProofError, compare, montecarlo, paired, setup_hold_report, verdicts
from zevar.proof.setup_hold import (GROUPS, POINTS, QUANTITIES, Point, arc_of,
                                    configured_point, constraint_point, grids_of, has_arc,
                                    holds_constraints, input_files, inputs_digest,
                                    montecarlo_path, nominal_grids, read, sigma_name,
                                    simulate)
from zevar.proof.verdicts import error_text, pending_key


# ===========================================================================
#  Verdicts
# ===========================================================================

def sigma_pov(library, cell, pins, quantity, point):
    # interpolated in the candidate Liberty as OpenSTA does, with a digest of
    # the whole table
    timing_type, _ = GROUPS[quantity]
    where = (cell, pins["data"], pins["clock"])
    group = sigma_name(quantity)
    table = library.table(*where, group, timing_type)
    digest = sigma_digest(np.asarray(table.values) / library.time_per_ns)
    return (library.constraint_ns(*where, timing_type, group, point.related_ns,
                                  point.constrained_ns), digest)


def present_key(config, cell, corner, point, files):
    return verdicts.key(inputs_digest(config, cell, corner, point, files),
                        compare.criterion(config))


def compare_points(config, kit, folders, cell, corner, simulated_names):
    # Verdicts of the points just simulated, and the committed ones of the
    # others while their keys match. Returns the verdicts in order.
    pins, arc = arc_of(config, cell)
    part = montecarlo.proof_part(config)
    library = liberty.read(montecarlo.liberty_path(folders.candidate, corner, cell))
    grids = grids_of(library, cell, pins)
    files = input_files(config, kit, cell)
    key_of = {name: present_key(config, cell, corner, constraint_point(config, name, grids),
                                files) for name in POINTS}
    judged = []
    if simulated_names:
        recorded = read(montecarlo_path(corner, cell), cell, corner, arc, part)
        model = paired.constraint_model(paired.read_record(folders.cells, corner, cell))
        for name in simulated_names:
            if name not in recorded:
                raise ProofError(f"the setup and hold Monte Carlo holds no point {name}: "
                                 f"run zevar proof --full")
            simulated = recorded[name]
            point = constraint_point(config, name, grids)
            if (simulated.point.related_ns, simulated.point.constrained_ns) != \
                    (point.related_ns, point.constrained_ns) or \
                    simulated.inputs != inputs_digest(config, cell, corner, point, files):
                raise ProofError(f"the setup and hold Monte Carlo of point {name} ran on other "
                                 f"inputs than the files and settings of today: run zevar "
                                 f"proof --full")
            terms = paired.terms(kit, config["section_mismatch"], model, simulated)
            for quantity in QUANTITIES:
                pov, digest = sigma_pov(library, cell, pins, quantity, point)
                predicted = paired.prediction(quantity, name,
                                              (point.related_ns, point.constrained_ns), model,
                                              terms, simulated)
                judged.append(verdicts.ConstraintVerdict(
                    **compare.estimate(quantity, name, simulated.samples[quantity],
                                       simulated.nominal[quantity], pov, part, digest,
                                       key_of[name], predicted),
                    related_ns=point.related_ns, constrained_ns=point.constrained_ns))
    kept = []
    committed = verdicts.constraint_path(folders.committed, corner, cell)
    if committed.is_file():
        for verdict in verdicts.read(committed, cell, corner).verdicts:
            where = f"{verdict.quantity} at constraint point {verdict.point}"
            if verdict.point in simulated_names:
                continue
            if verdict.point not in POINTS or verdict.quantity not in QUANTITIES:
                print(f"proof: dropped the verdict of {where}, which the proof does not judge",
                      flush=True)
            elif verdict.key != key_of[verdict.point]:
                print(f"proof: dropped the verdict of {where}, whose inputs have changed",
                      flush=True)
            else:
                kept.append(verdict)
    changed = compare.changed_since(kept, lambda v: sigma_pov(
        library, cell, pins, v.quantity, Point(v.point, v.related_ns, v.constrained_ns)))
    every = sorted(judged + kept, key=lambda v: (v.point, QUANTITIES.index(v.quantity)))
    for name in POINTS:
        for quantity in QUANTITIES:
            if not any(v.point == name and v.quantity == quantity for v in every):
                raise ProofError(f"no verdict of {quantity} at constraint point {name} is "
                                 f"simulated or kept: run zevar proof --full")
    verdicts.write(verdicts.constraint_path(folders.liberty, corner, cell), cell, corner, arc,
                   every)
    return every, changed


def check_committed(config, kit, folder):
    # Each committed constraint verdict's key against the inputs on disk
    # now; returns the failures and the count of current verdicts.
    failures, current = [], 0
    for path in sorted(Path(folder).glob("*/*.lib")):
        corner, cell = path.parent.name, path.stem
        if not has_arc(config, cell):
            continue
        pins, _ = arc_of(config, cell)
        try:
            library = liberty.read(path)
            if not holds_constraints(library, cell, pins):
                continue
            found = verdicts.read(verdicts.constraint_path(folder, corner, cell), cell, corner)
            grids = nominal_grids(library, cell, pins, config)
            files = input_files(config, kit, cell)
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
                point = constraint_point(config, verdict.point, grids)
                key = present_key(config, cell, corner, point, files)
            except (RuntimeError, KeyError, ValueError) as error:
                failures.append(f"{where}: {error}")
                continue
            if verdict.key != key:
                failures.append(f"{where} has key {verdict.key[:12]}, its inputs now give "
                                f"{key[:12]}: run zevar proof --full")
            else:
                current += 1
    return failures, current


# ===========================================================================
#  Proof
# ===========================================================================

def recorded_names(config, kit, cell, corner):
    # points of the Monte Carlo record in build/ that ran on today's inputs
    path = montecarlo_path(corner, cell)
    if not path.is_file():
        return ()
    _, arc = arc_of(config, cell)
    recorded = read(path, cell, corner, arc, montecarlo.proof_part(config))
    files = input_files(config, kit, cell)
    return tuple(name for name, simulated in sorted(recorded.items())
                 if name in POINTS and simulated.inputs == inputs_digest(
                     config, cell, corner, configured_point(config, name), files))


def prove(config, kit, folders, cell, corner, pending_path, command, simulate_all=False):
    # With simulate_all every point runs first; otherwise the points of the
    # record in build/ that ran on today's inputs are judged, and the others
    # keep their committed verdicts while their keys match. Returns the
    # misses that the pending list does not name with their error.
    if not has_arc(config, cell):
        return []
    pins, arc = arc_of(config, cell)
    candidate = liberty.read(montecarlo.liberty_path(folders.candidate, corner, cell))
    if not holds_constraints(candidate, cell, pins):
        print(f"proof setup and hold: the candidate Liberty of {cell} holds no constraint "
              f"tables", flush=True)
        return []
    if simulate_all:
        simulate(config, kit, folders.candidate, cell, corner, tuple(POINTS))
    names = recorded_names(config, kit, cell, corner)
    every, changed = compare_points(config, kit, folders, cell, corner, names)
    misses = [v for v in every if not v.passed]
    listed = compare.listed_misses(misses, corner, cell, arc, pending_path)
    if set(names) == set(POINTS):
        setup_hold_report.write_report(config, folders, cell, corner, every, listed, command)
    unlisted = []
    for miss in misses:
        key = pending_key(corner, cell, arc, miss.quantity, miss.point)
        if key in listed:
            print(f"proof miss listed in {pending_path}: {key} "
                  f"{error_text(miss.used_error_share)}", flush=True)
        else:
            unlisted.append(compare.describe_miss(miss, cell, arc, corner, key))
    print(f"proof setup and hold: {len(every)} verdicts, {len(names)} points judged from "
          f"this build, {len(misses)} misses", flush=True)
    return unlisted + [compare.unproved_text(v, cell, arc, corner) for v in changed]
