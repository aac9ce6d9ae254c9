# ---------------------------------------------------------------------------
#  cli.py                  the zevar command
# ---------------------------------------------------------------------------

import argparse
import sys
import time
from pathlib import Path

from zevar import config as configuration
from zevar import jobs
from zevar.kit import Kit

DEFAULT_CELL   = "sky130_fd_sc_hd__dfxtp_1"
DEFAULT_CORNER = "tt_025C_1v80"
PENDING        = Path("signoff/pending")


def _timed(label, action):
    start = time.time()
    result = action()
    print(f"done  {label:<28s} {time.time() - start:8.1f} s", flush=True)
    return result


# ===========================================================================
#  Stages
# ===========================================================================

def devices(args, config, kit):
    from zevar.devices import fit
    return _timed("devices", lambda: fit.build(
        config, kit, Path(args.models), Path(args.reports), full=args.full))


def devices_check(args, config, kit):
    from zevar.devices import check
    from zevar import pending as pending_list
    rows = _timed("devices-check", lambda: check.run(
        config, kit, Path(args.models), Path(args.reports), full=args.full))
    misses = check.unlisted_misses(rows, pending_list.read(PENDING))
    for miss in misses:
        print(f"device check miss not on the pending list: {miss}")
    return 1 if misses else 0


def cells(args, config, kit):
    from zevar.cells import stage as cell
    return _timed("cells", lambda: cell.build(
        config, kit, Path(args.models), Path(args.cells), args.cell, args.corner))


def propagate(args, config, kit):
    from zevar.cells import propagate as propagation
    from zevar.kit import cards
    # handles the kit's Monte Carlo draws, by device
    drawn = {entry["name"]: [draw.handle for draw in cards.device_text(
                 kit, config["section_nominal"], entry["name"]).draws()]
             for entry in config["device"]}
    return _timed("propagate", lambda: propagation.build(
        Path(args.cells), Path(args.models), args.cell, args.corner, drawn))


def liberty(args, config, kit):
    from zevar.liberty import writer
    where = (config, kit, Path(args.cells))

    def both():
        writer.write_candidate(*where, Path(args.candidate), args.cell, args.corner)
        return writer.write_library(*where, Path(args.liberty), args.cell, args.corner)
    return _timed("liberty", both)


def proof(args, config, kit):
    # Point A alone, or with --full every point; a point not simulated
    # keeps its committed verdict while its key matches.
    # Setup and hold run with --full alone.
    # With --full the direct runs between the grid points follow, judged
    # against the candidate's nominal tables.
    from zevar.proof import between, compare, montecarlo, points, setup_hold_verdicts
    folders = compare.Folders(Path(args.candidate), Path(args.liberty), Path("liberty"),
                              Path(args.reports), Path(args.cells))
    names = tuple(points.POINTS) if args.full else points.QUICK
    command = "zevar proof --full" if args.full else "zevar proof"

    def both():
        montecarlo.simulate(config, kit, folders.candidate, args.cell, args.corner, names)
        misses = compare.compare(config, kit, folders, args.cell, args.corner, PENDING,
                                 command=command)
        misses += _constraints(misses, lambda: setup_hold_verdicts.prove(
            config, kit, folders, args.cell, args.corner, PENDING, command,
            simulate_all=args.full))
        if args.full:
            misses += between.prove(config, kit, folders, args.cell, args.corner, command,
                                    compare.commit())
        return misses
    return _misses(_timed("proof", both))


def between(args, config, kit):
    # the direct runs between the grid points alone, against the candidate
    from zevar.proof import between as direct, compare
    folders = compare.Folders(Path(args.candidate), Path(args.liberty), Path("liberty"),
                              Path(args.reports), Path(args.cells))
    return _misses(_timed("between", lambda: direct.prove(
        config, kit, folders, args.cell, args.corner, "zevar between", compare.commit())))


def proof_compare(args, config, kit):
    from zevar.proof import compare, setup_hold_verdicts
    folders = compare.Folders(Path(args.candidate), Path(args.liberty), Path("liberty"),
                              Path(args.reports), Path(args.cells))

    def both():
        misses = compare.compare(config, kit, folders, args.cell, args.corner, PENDING)
        return misses + _constraints(misses, lambda: setup_hold_verdicts.prove(
            config, kit, folders, args.cell, args.corner, PENDING, "zevar proof-compare"))
    return _misses(_timed("proof-compare", both))


def stale_check(args, config, kit):
    # Every committed Liberty against the inputs it records, and every
    # committed device model against the kit and settings it was fitted on.
    from zevar import pending as pending_list
    from zevar.devices import fit, models
    from zevar.liberty import digest
    rows = pending_list.read(PENDING)
    failures, notes = [], []
    libraries = sorted(Path("liberty").glob("*/*.lib"))
    if not libraries:
        failures.append("no committed Liberty under liberty/")
    for path in libraries:
        status = digest.digest_status(path, config_path=args.config, models_dir="models",
                                      kit=kit, cells_dir=args.cells)
        failures += [f"{path}: {item} differs from what the file records"
                     for item in status.changed]
        notes += [f"{path}: {item} is not built here, so it is not compared"
                  for item in status.unchecked]
        key = f"plan:stale:{path.parent.name}/{path.stem}"
        if not status.source_matches and not pending_list.lists(rows, key):
            failures.append(f"{path} was built from another source tree and {key} is not "
                            "pending")
    for entry in config["device"]:
        path = Path("models") / f"{entry['name']}.toml"
        if not path.is_file():
            if not entry.get("full_build_only", False):
                failures.append(f"{path} is missing")
            continue
        if dict(models.load(path).inputs) != dict(fit.model_inputs(config, kit, entry)):
            failures.append(f"{path} was fitted on other kit files or settings")
    for line in notes + failures:
        print(f"stale-check: {line}")
    print(f"stale-check: {len(libraries)} Liberty files, {len(failures)} failures")
    return 1 if failures else 0


def verdicts_check(args, config, kit):
    # The committed direct runs between the grid points are judged here too,
    # against the committed nominal tables.
    from zevar.proof import between, compare, setup_hold_verdicts
    failures, current = compare.check_committed(config, kit, Path("liberty"))
    more, more_current = setup_hold_verdicts.check_committed(config, kit, Path("liberty"))
    failures, current = failures + more, current + more_current
    missed, passing = between.check_committed(config, kit, Path("liberty"))
    for failure in failures + missed:
        print(f"verdicts-check: {failure}")
    print(f"verdicts-check: {current} committed verdicts current, {passing} rows between the "
          f"grid points within their bound, {len(failures) + len(missed)} failures")
    return 1 if failures or missed else 0


def histograms(args, config, kit):
    from zevar.proof import compare
    from zevar.proof import histograms as errors
    written = _timed("histograms", lambda: errors.build(
        Path("liberty"), errors.REFERENCE, Path(args.reports), compare.commit()))
    for path in written:
        print(f"wrote {path}")
    return 0


def sigma_cost(args, config, kit):
    from zevar.devices import report
    from zevar.proof import compare, cost
    command = f"{cost.COMMAND} --models {args.models} --cells {args.cells}"
    written = _timed("sigma-cost", lambda: cost.build(
        config, kit, Path(args.models), Path(args.cells), Path(args.reports), args.cell,
        args.corner, command, compare.commit(), report.machine()))
    print(f"wrote {written}")
    return 0


def _constraints(misses, prove):
    # The delay misses are printed before a failure of the constraint proof
    # ends the command, so that neither hides the other.
    from zevar.proof import ProofError
    try:
        return prove()
    except ProofError:
        _misses(misses)
        raise


def _misses(misses):
    if misses:
        for miss in misses:
            print(f"proof miss: {miss}")
        return 1
    return 0


def run_all(args, config, kit):
    # The main job on its default: one cell at one corner, from the devices
    # up. The candidate is written before the proof and the library proper
    # after it, each once.
    from zevar.liberty import writer
    where = (config, kit, Path(args.cells))
    devices(args, config, kit)
    code = devices_check(args, config, kit)
    cells(args, config, kit)
    propagate(args, config, kit)
    _timed("candidate", lambda: writer.write_candidate(
        *where, Path(args.candidate), args.cell, args.corner))
    code |= proof(args, config, kit)
    _timed("liberty", lambda: writer.write_library(
        *where, Path(args.liberty), args.cell, args.corner))
    return code


def netlists(args, config, kit):
    # The C-only extraction of the kit's layout that signoff simulates too.
    import subprocess
    pattern = config["netlists"]
    scratch = Path("build/extracted")
    done = subprocess.run(["signoff", "extract", "signoff/zevar.toml", args.cell,
                           "--to", str(scratch)], capture_output=True, text=True)
    source = scratch / f"{args.cell}.spice"
    if done.returncode != 0 or not source.is_file():
        print(f"netlists: signoff extract failed: {done.stdout}{done.stderr}")
        return 1
    target = Path(pattern.format(cell=args.cell))
    target.parent.mkdir(parents=True, exist_ok=True)
    header = (f"* Generated by zevar netlists, from `signoff extract signoff/zevar.toml "
              f"{args.cell}` (Magic, C only, on the kit's layout); do not edit.\n")
    jobs.write_atomic(target, header + source.read_text())
    print(f"wrote {target}")
    return 0


def publish(args, config, kit):
    # Copy the views just built over the committed ones, each Liberty with
    # the verdicts file that its sigma groups rest on.
    from zevar import liberty
    from zevar.proof import between, setup_hold, verdicts
    libraries = sorted(Path(args.liberty).glob("*/*.lib"))
    sets, stale = [], []
    for path in libraries:
        corner, cell = path.parent.name, path.stem
        files = [path, verdicts.path(args.liberty, corner, cell)]
        constraint_file = verdicts.constraint_path(args.liberty, corner, cell)
        entry = configuration.cell(config, cell)
        pins = {"clock": entry["clock"], "data": entry["data"], "output": entry["output"]}
        # a library without constraint tables has no constraint verdicts file
        if setup_hold.has_arc(config, cell) and \
                setup_hold.holds_constraints(liberty.read(path), cell, pins):
            files += [constraint_file, between.path(args.liberty, corner, cell)]
        else:
            stale += [Path("liberty") / corner / constraint_file.name,
                      between.path("liberty", corner, cell)]
        sets.append(files)
    lacking = [str(found) for files in sets for found in files[1:] if not found.is_file()]
    if lacking:
        print(f"publish: no verdicts or direct runs file {', '.join(lacking)}: run zevar "
              f"proof --full")
        return 1
    for source in sorted(Path(args.models).glob("*.toml")):
        jobs.write_atomic(Path("models") / source.name, source.read_text())
        print(f"published models/{source.name}")
    for files in sets:
        for source in files:
            target = Path("liberty") / source.parent.name / source.name
            target.parent.mkdir(parents=True, exist_ok=True)
            jobs.write_atomic(target, source.read_text())
            print(f"published {target}")
    for path in stale:
        if path.is_file():
            path.unlink()
            print(f"removed {path}, whose library holds no constraint tables")
    return 0


def pending(args, config, kit):
    from zevar import pending as pending_list
    try:
        rows = pending_list.check(PENDING) if args.check else pending_list.read(PENDING)
    except pending_list.PendingError as error:
        print(f"pending: {error}")
        return 1
    print(f"{len(rows)} pending rows in {PENDING}")
    for row in rows:
        print(f"  {row.key:<64s} {row.reason}")
    return 0


COMMANDS = {
    "devices":        (devices,        "device Monte Carlo, sensitivities and BPV fit"),
    "devices-check":  (devices_check,  "recovery and playback of the device models"),
    "cells":          (cells,          "nominal tables and sensitivities of a cell"),
    "propagate":      (propagate,      "sigma tables from the sensitivities"),
    "liberty":        (liberty,        "write the Liberty of a cell and corner"),
    "proof":          (proof,          "Monte Carlo at the unseen points and comparison"),
    "proof-compare":  (proof_compare,  "comparison alone, from the Monte Carlo in build"),
    "between":        (between,        "direct runs between the grid points, against the candidate"),
    "verdicts-check": (verdicts_check, "keys of the committed verdicts against their inputs"),
    "stale-check":    (stale_check,    "committed Liberty and models against their inputs"),
    "histograms":     (histograms,     "error histograms by arc class"),
    "sigma-cost":     (sigma_cost,     "cost of a sigma entry, propagation against Monte Carlo"),
    "run":            (run_all,        "every stage for one cell and corner"),
    "netlists":       (netlists,       "extract the cell netlist from the kit's layout"),
    "publish":        (publish,        "copy built models and Liberty over the committed ones"),
    "pending":        (pending,        "print the pending list"),
}


# ===========================================================================
#  Entry
# ===========================================================================

def parser():
    top = argparse.ArgumentParser(prog="zevar", description="LVF sigma by propagation of variance")
    top.add_argument("--config", default="config/library.toml")
    top.add_argument("--debug", action="store_true", help="a traceback for every error")
    sub = top.add_subparsers(dest="command", required=True)
    for name, (_, text) in COMMANDS.items():
        command = sub.add_parser(name, help=text)
        command.add_argument("--cell",    default=DEFAULT_CELL)
        command.add_argument("--corner",  default=DEFAULT_CORNER)
        command.add_argument("--models",  default="build/models")
        command.add_argument("--cells",   default="build/cells")
        command.add_argument("--liberty", default="build/liberty")
        command.add_argument("--candidate", default="build/candidate",
                             help="Liberty with every sigma group, for the proof")
        command.add_argument("--reports", default="reports")
        command.add_argument("--full",    action="store_true",
                             help="every device and held-out geometry")
        command.add_argument("--check",   action="store_true",
                             help="pending: fail when an accuracy gate is listed")
    return top


# Commands that read no kit file, so that they run where no kit is installed.
WITHOUT_KIT = {"pending", "publish"}


def _is_project_error(error):
    return type(error).__module__.split(".")[0] == "zevar" or isinstance(error, OSError)


def main(argv=None):
    args = parser().parse_args(argv)
    try:
        config = configuration.load(args.config)
        kit = None
        if args.command not in WITHOUT_KIT:
            kit = Kit(config["kit"], netlists=config.get("netlists"))
        function = COMMANDS[args.command][0]
        result = function(args, config, kit)
    except KeyboardInterrupt:
        print(f"zevar {args.command}: stopped", file=sys.stderr, flush=True)
        return 130
    except Exception as error:
        # One line for a fault of the input or the run; the traceback only
        # under --debug, or for a fault of the program itself.
        if args.debug or not _is_project_error(error):
            raise
        message = " ".join(str(error).split()) or type(error).__name__
        print(f"zevar {args.command}: {message}", file=sys.stderr, flush=True)
        return 2
    return result if isinstance(result, int) else 0


if __name__ == "__main__":
    sys.exit(main())
