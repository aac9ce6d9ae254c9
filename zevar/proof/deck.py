# ---------------------------------------------------------------------------
#  deck.py                 one Monte Carlo deck and the files it reads
# ---------------------------------------------------------------------------

import functools
import hashlib
import math
import os
import re
import subprocess
from pathlib import Path

from zevar import ngspice
from zevar.jobs import die_with_parent
from zevar.cells import clock_to_q, grid
from zevar.kit import Kit, cards, section_files
from zevar.kit.handles import device_path, value_vector
from zevar.proof import ProofError

QUANTITIES = clock_to_q.QUANTITIES

# Digits of a printed draw. ngspice's default of 6 would hold a toxe draw of
# 0.06 nm on 4.1 nm to four digits.
PRINT_DIGITS = 12

# Room for the round-off of a read-back W or L against the netlist's, in um.
GEOMETRY_ROOM_UM = 1e-9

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
                  draws_section, slew_ns, load_ff, centers, measure, copies, seed, inputs):
    # inputs is the digest of the files the deck reads; it keys the cache only
    kit = Kit(kit, pdk_root, netlists=netlists)
    timing = clock_to_q.Timing(slew_ns, measure["settle_ns"], measure["step_ns"])
    times = grid.time_grid(timing, grid.copy_edges(centers), measure["grid"])
    vectors = draw_vectors(kit, draws_section, cell, copies)
    text = clock_to_q.deck(kit, cell, pins, temp_c, vdd, section, timing, [load_ff] * copies,
                           [readback_lines(vectors)], corner=corner, seed=seed,
                           grid_ns=times, trtol=measure["trtol"], keep_plots=False)
    values = ngspice.run(text, folder, "proof")
    rows = clock_to_q.read(values, 1, copies, vdd)[0]
    check_window(timing, centers, rows, measure["grid"],
                 f"{cell} at slew {slew_ns:.4g} ns, load {load_ff:.4g} fF, seed {seed}")
    draws, geometry = read_draws(values, vectors)
    return {"values":   {q: [row[q] for row in rows] for q in QUANTITIES},
            "draws":    draws,
            "geometry": geometry}


# ===========================================================================
#  Kit draws read back
# ===========================================================================

def draw_vectors(kit, section, cell, copies):
    # transistor -> device, netlist size, and the vectors of its W, L and
    # kit draws, one a copy. A model draw lives in the instance's own copy
    # of its model bin, which ngspice names after the instance. Only the bin
    # in use is copied, so a wrong bin fails the run as a missing vector.
    found = {}
    for transistor in kit.transistors(cell):
        text = cards.device_text(kit, section, transistor.device)
        model_bin = text.model_bin(transistor.w_um, transistor.l_um)
        instances = [f"xdut{copy}.{transistor.name.lower()}" for copy in range(copies)]
        paths = [device_path(instance, transistor.device) for instance in instances]
        entry = {"device": transistor.device,
                 "netlist_um": (transistor.w_um, transistor.l_um),
                 "w": [value_vector(path, "w") for path in paths],
                 "l": [value_vector(path, "l") for path in paths],
                 "draws": {}}
        for draw in text.draws():
            if draw.where == "instance":
                entry["draws"][draw.target] = [value_vector(path, draw.target)
                                               for path in paths]
            else:
                entry["draws"][draw.target] = [f"@{instance}:{model_bin}[{draw.target}]"
                                               for instance in instances]
        found[transistor.name] = entry
    return found


def readback_lines(vectors):
    # printed before the transient, one short line a transistor and copy
    lines = [f"set numdgt={PRINT_DIGITS}"]
    for entry in vectors.values():
        for copy, (w, l) in enumerate(zip(entry["w"], entry["l"])):
            names = [w, l] + [per_copy[copy] for per_copy in entry["draws"].values()]
            lines.append("print " + " ".join(names))
    return lines


def read_draws(values, vectors):
    # draws: transistor -> target -> value per copy; geometry: transistor ->
    # [w, l] in um, the same for every copy and equal to the netlist's
    draws, geometry = {}, {}
    for name, entry in vectors.items():
        sizes = []
        for axis in ("w", "l"):
            read = [ngspice.one(values, vector) * 1e6 for vector in entry[axis]]
            if not all(math.isfinite(v) and v > 0 for v in read) or \
                    max(read) - min(read) > GEOMETRY_ROOM_UM:
                raise ProofError(f"{name} reads back {axis.upper()} of {read} um over the "
                                 f"copies")
            sizes.append(read[0])
        netlist = entry["netlist_um"]
        if any(abs(size - want) > GEOMETRY_ROOM_UM for size, want in zip(sizes, netlist)):
            raise ProofError(f"{name} reads back W {sizes[0]:.9g} um and L {sizes[1]:.9g} um, "
                             f"the netlist gives W {netlist[0]:g} um and L {netlist[1]:g} um")
        geometry[name] = sizes
        draws[name] = {}
        for target, per_copy in entry["draws"].items():
            read = [ngspice.one(values, vector) for vector in per_copy]
            if not all(math.isfinite(v) for v in read):
                raise ProofError(f"{name} reads back a {target} that is not a number")
            draws[name][target] = read
    return draws, geometry


# ===========================================================================
#  Files read
# ===========================================================================

def file_sha256(path):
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
        "netlist": {netlist.name: file_sha256(netlist)},
        "bench":   {p.relative_to(SOURCE_ROOT).as_posix(): file_sha256(p)
                    for p in bench_files()},
        "judging": {f"{p.parent.name}/{p.name}": file_sha256(p) for p in judging_files()},
        "kit":     {f"{kit.name}:{p.relative_to(root).as_posix()}": file_sha256(p)
                    for p in sorted(models)},
        "ngspice": ngspice_version(),
    }


def judging_files():
    # the code that reads, estimates and judges the Monte Carlo
    package = Path(__file__).resolve().parent
    return sorted([package.parent / "statistics.py", package.parent / "ngspice.py",
                   *(package / name for name in ("compare.py", "verdicts.py", "paired.py"))])


@functools.lru_cache(maxsize=None)
def ngspice_version():
    # The kit's draws come from ngspice's random generator, so its version is
    # an input of every verdict.
    try:
        done = subprocess.run(["ngspice", "-v"], capture_output=True, text=True,
                              preexec_fn=die_with_parent)
    except OSError as error:
        raise ProofError(f"ngspice cannot be asked for its version: {error}") from error
    found = re.search(r"ngspice-\S+", done.stdout + done.stderr)
    if done.returncode != 0 or not found:
        raise ProofError("ngspice gave no version line")
    return found.group(0)
