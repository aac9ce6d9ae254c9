# ---------------------------------------------------------------------------
#  montecarlo.py           decks at the unseen points and their record
# ---------------------------------------------------------------------------

import hashlib
import json
import math
from dataclasses import dataclass
from pathlib import Path

from zevar import config as configuration
from zevar import jobs, liberty
from zevar.jobs import Job, run_jobs, seed_of
from zevar.proof import ProofError, deck
from zevar.proof.points import POINTS, QUANTITIES, Point, arc_of, delay_point, grids_of
from zevar.proof.verdicts import GENERATOR


@dataclass(frozen=True)
class Simulated:
    point:   Point
    samples: dict      # quantity -> values of every copy, in ns
    nominal: dict      # quantity -> one nominal run at the point, in ns
    inputs:  str       # digest of the inputs it ran on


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

def simulate(config, kit, candidate_dir, cell, corner, names=None):
    # names are the points to simulate, every point of the proof by default
    pins, arc = arc_of(config, cell)
    part = proof_part(config)
    library = liberty.read(liberty_path(candidate_dir, corner, cell))
    grids = grids_of(library, cell, pins)
    files = deck.input_files(config, kit, cell)
    files_digest = hashlib.sha256(json.dumps(files, sort_keys=True).encode()).hexdigest()
    common = dict(kit=kit.name, pdk_root=str(kit.root.parent), netlists=kit.netlists,
                  cell=cell, corner=corner, pins=pins,
                  temp_c=configuration.corner(config, corner)["temp_c"], vdd=config["vdd"],
                  measure=deck.measure_settings(config), inputs=files_digest)
    work, plan = [], []
    for name in names or tuple(POINTS):
        point = delay_point(config, name, grids)
        # time grid centred on the nominal crossings
        centers = {q: library.lookup_ns(cell, pins["output"], pins["clock"], q,
                                        point.slew_ns, point.load_ff) for q in QUANTITIES}
        where = dict(slew_ns=point.slew_ns, load_ff=point.load_ff, centers=centers)
        point_seeds = seeds(cell, arc, corner, name, part["decks"])
        for number, seed in enumerate(point_seeds):
            work.append(Job("proof", f"{cell}/{corner}/{arc}/{name}/deck{number}",
                            deck.simulate_deck,
                            dict(common, **where, section=config["section_mismatch"],
                                 copies=part["copies"], seed=seed)))
        work.append(Job("proof", f"{cell}/{corner}/{arc}/{name}/nominal", deck.simulate_deck,
                        dict(common, **where, section=config["section_nominal"],
                             copies=1, seed=None)))
        plan.append((point, point_seeds))
    results = iter(run_jobs(work, "proof montecarlo"))
    points = {}
    for point, point_seeds in plan:
        decks = [{"seed": seed, "values": next(results)} for seed in point_seeds]
        nominal = next(results)
        points[point.name] = {
            "slew_ns": point.slew_ns, "load_ff": point.load_ff,
            "section": config["section_mismatch"], "decks": decks,
            "nominal": {q: nominal[q][0] for q in QUANTITIES},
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
            points[name] = Simulated(point, samples, nominal, str(entry["inputs"]))
    except (KeyError, TypeError, ValueError, AttributeError, json.JSONDecodeError) as error:
        raise ProofError(f"Monte Carlo results {path} lack or garble {error}") from error
    for name, simulated in points.items():
        every = [v for q in QUANTITIES for v in simulated.samples[q]]
        every += list(simulated.nominal.values())
        if not all(math.isfinite(v) and v > 0 for v in every):
            raise ProofError(f"{path}: point {name} holds a value that is not positive")
    return points
