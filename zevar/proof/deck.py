# ---------------------------------------------------------------------------
#  deck.py                 one Monte Carlo deck and the files it reads
# ---------------------------------------------------------------------------

import hashlib
import os
from pathlib import Path

from zevar.cells import clock_to_q, grid
from zevar.kit import Kit, section_files
from zevar.proof import ProofError

QUANTITIES = clock_to_q.QUANTITIES

SOURCE_ROOT = Path(__file__).resolve().parents[2]


def measure_settings(config):
    # The time step, tolerance, settle time and fixed time grid of the cell
    # stage's nominal tables, so that sigma_MC is measured as they were.
    part = config["cells"]
    return {
        "settle_ns": clock_to_q.settle_for(part["max_output_slew_ns"]),
        "step_ns":   part["fine_step_ns"],
        "trtol":     part["trtol"],
        "grid":      {key: part[key] for key in grid.GRID_KEYS},
    }


def check_window(timing, centers, rows, settings, what):
    # Each copy's crossings must stay on the fixed grid around the nominal
    # ones, with one output slew to spare.
    for copy, row in enumerate(rows):
        for sense, _ in grid.EDGES:
            delay, slew = grid.DELAYS[sense], grid.TRANSITIONS[sense]
            room = (settings["window_slews"] * centers[slew]
                    + grid.margin_ns(timing, centers[delay], settings) - centers[slew])
            moved = abs(row[delay] - centers[delay])
            if not moved <= room:
                raise ProofError(f"{what}: copy {copy} moved Q {sense} by {moved * 1e3:.1f} ps "
                                 f"from the nominal, past the fixed time grid "
                                 f"(room {room * 1e3:.1f} ps)")


def simulate_deck(folder, kit, pdk_root, netlists, cell, corner, pins, temp_c, vdd, section,
                  slew_ns, load_ff, centers, measure, copies, seed, inputs):
    # inputs is the digest of the files the deck reads; it keys the cache only
    timing = clock_to_q.Timing(slew_ns, measure["settle_ns"], measure["step_ns"])
    times = grid.time_grid(timing, grid.copy_edges(centers), measure["grid"])
    rows = clock_to_q.simulate(folder, Kit(kit, pdk_root, netlists=netlists), cell, pins,
                               temp_c, vdd, section, timing, [load_ff] * copies, [[]],
                               corner=corner, seed=seed, name="proof", grid_ns=times,
                               trtol=measure["trtol"], keep_plots=False)[0]
    check_window(timing, centers, rows, measure["grid"],
                 f"{cell} at slew {slew_ns:.4g} ns, load {load_ff:.4g} fF, seed {seed}")
    return {q: [row[q] for row in rows] for q in QUANTITIES}


# ===========================================================================
#  Files read
# ===========================================================================

def _sha256(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def bench_files():
    # the clock-to-Q bench's template and code, and this deck's code
    paths = [clock_to_q.BENCH.template, *clock_to_q.BENCH.sources, __file__]
    return sorted({Path(path).resolve() for path in paths})


def input_files(config, kit, cell):
    # sha256 of every file a deck reads, named without the clone's or the
    # kit's location: the cell's netlist, the bench, and every file that the
    # two model sections include.
    netlist = Path(kit.netlist_path(cell))
    root = Path(os.path.normpath(Path(kit.root).absolute()))
    models = set()
    for section in (config["section_mismatch"], config["section_nominal"]):
        models.update(section_files(kit, section))
    return {
        "netlist": {netlist.name: _sha256(netlist)},
        "bench":   {p.relative_to(SOURCE_ROOT).as_posix(): _sha256(p) for p in bench_files()},
        "kit":     {f"{kit.name}:{p.relative_to(root).as_posix()}": _sha256(p)
                    for p in sorted(models)},
    }
