# ---------------------------------------------------------------------------
#  montecarlo.py           decks at the unseen points and their record
# ---------------------------------------------------------------------------

import hashlib
import json
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from zevar import config as configuration
from zevar import jobs, liberty
from zevar.jobs import Job, run_jobs, seed_of
from zevar.proof import ProofError, deck
from zevar.proof.points import POINTS, QUANTITIES, Point, arc_of, delay_point, grids_of
from zevar.proof.verdicts import GENERATOR


@dataclass(frozen=True)
class Simulated:
    point:         Point
    samples:       dict    # quantity -> values of every copy, in ns
    nominal:       dict    # quantity -> one nominal run at the point, in ns
    inputs:        str     # digest of the inputs it ran on
    draws:         dict    # transistor -> kit parameter -> value of every copy
    nominal_draws: dict    # transistor -> kit parameter -> value without a draw
    geometry:      dict    # transistor -> (w, l) in um, read back


def montecarlo_path(corner, cell):
    return jobs.BUILD / "proof" / corner / f"{cell}.montecarlo.json"


def liberty_path(folder, corner, cell):
    return Path(folder) / corner / f"{cell}.lib"


def proof_part(config):
    part = config["proof"]
    if part["decks"] * part["copies"] != part["samples"]:
        raise ProofError(f"[proof] runs {part['decks']} decks of {part['copies']} copies, "
                         f"which is not {part['samples']} samples")
    return part


def seeds(cell, arc, corner, name, decks):
    return [seed_of(cell, arc, corner, f"point {name}", f"deck {deck_number}")
            for deck_number in range(decks)]


def inputs_digest(config, cell, corner, point, files):
    # Everything the decks of a point depend on: the files they read, the
    # cell, corner and settings, the seeds and the point itself.
    pins, arc = arc_of(config, cell)
    part = proof_part(config)
    entry = {
        "files":    files,
        "cell":     cell,
        "corner":   corner,
        "arc":      arc,
        "pins":     pins,
        "temp_c":   configuration.corner(config, corner)["temp_c"],
        "vdd":      config["vdd"],
        "sections": [config["section_mismatch"], config["section_nominal"]],
        "measure":  deck.measure_settings(config),
        "copies":   part["copies"],
        "seeds":    seeds(cell, arc, corner, point.name, part["decks"]),
        "point":    {"name": point.name, "slew_ns": point.slew_ns, "load_ff": point.load_ff},
    }
    text = json.dumps(entry, sort_keys=True, separators=(",", ":"))
    return hashlib.sha256(text.encode()).hexdigest()


# ===========================================================================
#  Running
# ===========================================================================

def deck_arguments(config, kit, cell, corner, files):
    # what every deck of a cell and corner shares
    pins, _ = arc_of(config, cell)
    files_digest = hashlib.sha256(json.dumps(files, sort_keys=True).encode()).hexdigest()
    return dict(kit=kit.name, pdk_root=str(kit.root.parent), netlists=kit.netlists,
                cell=cell, corner=corner, pins=pins,
                temp_c=configuration.corner(config, corner)["temp_c"], vdd=config["vdd"],
                draws_section=config["section_mismatch"],
                measure=deck.measure_settings(config), inputs=files_digest)


def point_jobs(config, common, name, slew_ns, load_ff, centers, nominal=True):
    # The decks of one point, each with its own seed, then its nominal deck.
    cell, corner = common["cell"], common["corner"]
    _, arc = arc_of(config, cell)
    part = proof_part(config)
    where = dict(slew_ns=slew_ns, load_ff=load_ff, centers=centers)
    point_seeds = seeds(cell, arc, corner, name, part["decks"])
    work = [Job("proof", f"{cell}/{corner}/{arc}/{name}/deck{number}", deck.simulate_deck,
                dict(common, **where, section=config["section_mismatch"],
                     copies=part["copies"], seed=seed))
            for number, seed in enumerate(point_seeds)]
    if nominal:
        work.append(Job("proof", f"{cell}/{corner}/{arc}/{name}/nominal", deck.simulate_deck,
                        dict(common, **where, section=config["section_nominal"],
                             copies=1, seed=None)))
    return work, point_seeds


def simulate(config, kit, candidate_dir, cell, corner, names=None):
    # names are the points to simulate, every point of the proof by default.
    # Both decks read back the draws the mismatch section would make, so
    # that the nominal deck gives each parameter's value without a draw.
    pins, arc = arc_of(config, cell)
    library = liberty.read(liberty_path(candidate_dir, corner, cell))
    grids = grids_of(library, cell, pins)
    files = deck.input_files(config, kit, cell)
    common = deck_arguments(config, kit, cell, corner, files)
    work, plan = [], []
    for name in names or tuple(POINTS):
        point = delay_point(config, name, grids)
        # time grid centred on the nominal crossings
        centers = {q: library.lookup_ns(cell, pins["output"], pins["clock"], q,
                                        point.slew_ns, point.load_ff) for q in QUANTITIES}
        point_work, point_seeds = point_jobs(config, common, name, point.slew_ns,
                                             point.load_ff, centers)
        work += point_work
        plan.append((point, point_seeds))
    results = iter(run_jobs(work, "proof montecarlo"))
    points = {}
    for point, point_seeds in plan:
        runs = [next(results) for _ in point_seeds]
        nominal = next(results)
        for run in runs:
            if run["geometry"] != nominal["geometry"]:
                raise ProofError(f"the decks of point {point.name} read back other transistor "
                                 f"sizes than its nominal deck")
        points[point.name] = {
            "slew_ns": point.slew_ns, "load_ff": point.load_ff,
            "section": config["section_mismatch"],
            "decks": [{"seed": seed, "values": run["values"], "draws": run["draws"]}
                      for seed, run in zip(point_seeds, runs)],
            "nominal": {q: nominal["values"][q][0] for q in QUANTITIES},
            "nominal_draws": {name: {target: values[0] for target, values in entry.items()}
                              for name, entry in nominal["draws"].items()},
            "geometry": nominal["geometry"],
            "inputs": inputs_digest(config, cell, corner, point, files),
        }
    record = {"generator": GENERATOR, "cell": cell, "corner": corner, "arc": arc,
              "points": points}
    return jobs.write_atomic(montecarlo_path(corner, cell),
                             json.dumps(record, indent=1, sort_keys=True) + "\n")


# ===========================================================================
#  Record
# ===========================================================================

def read(path, cell, corner, arc, part):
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
            samples = {q: [float(v) for deck_entry in entry["decks"]
                           for v in deck_entry["values"][q]] for q in QUANTITIES}
            counts = {len(deck_entry["values"][q]) for deck_entry in entry["decks"]
                      for q in QUANTITIES}
            if len(entry["decks"]) != part["decks"] or counts != {part["copies"]}:
                raise ProofError(f"{path}: point {name} holds {len(entry['decks'])} decks of "
                                 f"{sorted(counts)} copies, the configuration asks "
                                 f"{part['decks']} of {part['copies']}")
            nominal = {q: float(entry["nominal"][q]) for q in QUANTITIES}
            point = Point(name, float(entry["slew_ns"]), float(entry["load_ff"]))
            draws, nominal_draws, geometry = check_draws(entry, path, name, part)
            points[name] = Simulated(point, samples, nominal, str(entry["inputs"]), draws,
                                     nominal_draws, geometry)
    except (KeyError, TypeError, ValueError, AttributeError, json.JSONDecodeError) as error:
        raise ProofError(f"Monte Carlo results {path} lack or garble {error}") from error
    for name, simulated in points.items():
        every = [v for q in QUANTITIES for v in simulated.samples[q]]
        every += list(simulated.nominal.values())
        if not all(math.isfinite(v) and v > 0 for v in every):
            raise ProofError(f"{path}: point {name} holds a value that is not positive")
    return points


def check_draws(entry, path, name, part):
    # The same transistors and kit parameters in every deck and in the
    # nominal deck, a value for every copy, and a size for every transistor.
    nominal = {transistor: {target: float(value) for target, value in targets.items()}
               for transistor, targets in entry["nominal_draws"].items()}
    geometry = {transistor: tuple(float(v) for v in size)
                for transistor, size in entry["geometry"].items()}
    if not nominal or set(geometry) != set(nominal):
        raise ProofError(f"{path}: point {name} reads back the draws of "
                         f"{sorted(nominal)} and the sizes of {sorted(geometry)}")
    for number, deck_entry in enumerate(entry["decks"]):
        if set(deck_entry["draws"]) != set(nominal):
            raise ProofError(f"{path}: point {name} deck {number} reads back other "
                             f"transistors than the nominal deck")
        for transistor, targets in nominal.items():
            if set(deck_entry["draws"][transistor]) != set(targets):
                raise ProofError(f"{path}: point {name} deck {number} reads back "
                                 f"{sorted(deck_entry['draws'][transistor])} of {transistor}, "
                                 f"the nominal deck {sorted(targets)}")
    draws = {}
    for transistor, targets in nominal.items():
        if len(geometry[transistor]) != 2 or not all(math.isfinite(v) and v > 0
                                                     for v in geometry[transistor]):
            raise ProofError(f"{path}: point {name} gives {transistor} no width and length")
        draws[transistor] = {}
        for target in targets:
            values = []
            for number, deck_entry in enumerate(entry["decks"]):
                found = deck_entry["draws"][transistor][target]
                if len(found) != part["copies"]:
                    raise ProofError(f"{path}: point {name} deck {number} reads back "
                                     f"{len(found)} values of {transistor} {target} for "
                                     f"{part['copies']} copies")
                values += [float(v) for v in found]
            draws[transistor][target] = np.array(values)
    every = [v for targets in draws.values() for values in targets.values() for v in values]
    every += [v for targets in nominal.values() for v in targets.values()]
    if not all(math.isfinite(v) for v in every):
        raise ProofError(f"{path}: point {name} reads back a draw that is not a number")
    return draws, nominal, geometry
