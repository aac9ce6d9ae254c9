# ---------------------------------------------------------------------------
#  cli.py                  the zevar command
# ---------------------------------------------------------------------------

import argparse
import shutil
import sys
import time
from pathlib import Path

from zevar import config as configuration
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
    from zevar import device
    return _timed("devices", lambda: device.build(
        config, kit, Path(args.models), Path(args.reports), full=args.full))


def devices_check(args, config, kit):
    from zevar import devicecheck
    from zevar import pending as pending_list
    rows = _timed("devices-check", lambda: devicecheck.check(
        config, kit, Path(args.models), Path(args.reports), full=args.full))
    misses = devicecheck.unlisted_misses(rows, pending_list.read(PENDING))
    for miss in misses:
        print(f"device check miss not on the pending list: {miss}")
    return 1 if misses else 0


def cells(args, config, kit):
    from zevar import cell
    return _timed("cells", lambda: cell.build(
        config, kit, Path(args.models), Path(args.cells), args.cell, args.corner))


def propagate(args, config, kit):
    from zevar import propagate as propagation
    return _timed("propagate", lambda: propagation.build(
        Path(args.cells), Path(args.models), args.cell, args.corner))


def liberty(args, config, kit):
    from zevar import liberty as writer
    return _timed("liberty", lambda: writer.build(
        config, kit, Path(args.cells), Path(args.models), Path(args.liberty),
        args.cell, args.corner))


def proof(args, config, kit):
    from zevar import proof as prover
    misses = _timed("proof", lambda: prover.run(
        config, kit, Path(args.liberty), args.cell, args.corner, Path(args.reports)))
    return _misses(misses)


def proof_compare(args, config, kit):
    from zevar import proof as prover
    misses = _timed("proof-compare", lambda: prover.compare(
        config, Path(args.liberty), args.cell, args.corner, Path(args.reports), PENDING))
    return _misses(misses)


def _misses(misses):
    if misses:
        for miss in misses:
            print(f"proof miss: {miss}")
        return 1
    return 0


def run_all(args, config, kit):
    # The main job on its default: one cell at one corner, from the devices up.
    devices(args, config, kit)
    code = devices_check(args, config, kit)
    cells(args, config, kit)
    propagate(args, config, kit)
    liberty(args, config, kit)
    code |= proof(args, config, kit)
    # The Liberty is written again so that a missed arc loses its sigma.
    liberty(args, config, kit)
    return code


def publish(args, config, kit):
    # Copy the views just built over the committed ones.
    for source in sorted(Path(args.models).glob("*.toml")):
        shutil.copyfile(source, Path("models") / source.name)
        print(f"published models/{source.name}")
    for source in sorted(Path(args.liberty).glob("*/*.lib")):
        target = Path("liberty") / source.parent.name / source.name
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copyfile(source, target)
        print(f"published {target}")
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
    "devices":       (devices,       "device Monte Carlo, sensitivities and BPV fit"),
    "devices-check": (devices_check, "recovery and playback of the device models"),
    "cells":         (cells,         "nominal tables and sensitivities of a cell"),
    "propagate":     (propagate,     "sigma tables from the sensitivities"),
    "liberty":       (liberty,       "write the Liberty of a cell and corner"),
    "proof":         (proof,         "Monte Carlo at the unseen points and comparison"),
    "proof-compare": (proof_compare, "comparison alone, from the Monte Carlo in build"),
    "run":           (run_all,       "every stage for one cell and corner"),
    "publish":       (publish,       "copy built models and Liberty over the committed ones"),
    "pending":       (pending,       "print the pending list"),
}


# ===========================================================================
#  Entry
# ===========================================================================

def parser():
    top = argparse.ArgumentParser(prog="zevar", description="LVF sigma by propagation of variance")
    top.add_argument("--config", default="config/library.toml")
    sub = top.add_subparsers(dest="command", required=True)
    for name, (_, text) in COMMANDS.items():
        command = sub.add_parser(name, help=text)
        command.add_argument("--cell",    default=DEFAULT_CELL)
        command.add_argument("--corner",  default=DEFAULT_CORNER)
        command.add_argument("--models",  default="build/models")
        command.add_argument("--cells",   default="build/cells")
        command.add_argument("--liberty", default="build/liberty")
        command.add_argument("--reports", default="reports")
        command.add_argument("--full",    action="store_true",
                             help="every device and held-out geometry")
        command.add_argument("--check",   action="store_true",
                             help="pending: fail when an accuracy gate is listed")
    return top


def main(argv=None):
    args = parser().parse_args(argv)
    config = configuration.load(args.config)
    kit = Kit(config["kit"])
    function = COMMANDS[args.command][0]
    result = function(args, config, kit)
    return result if isinstance(result, int) else 0


if __name__ == "__main__":
    sys.exit(main())
