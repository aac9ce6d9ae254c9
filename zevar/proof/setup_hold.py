# ---------------------------------------------------------------------------
#  setup_hold.py           Monte Carlo proof of setup and hold sigma
# ---------------------------------------------------------------------------

import hashlib
import json
import math
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

from zevar import config as configuration
from zevar import interpolate, jobs, liberty
from zevar.cells import constraint
from zevar.cells.bench import SPICE, SUPPLY_PINS
from zevar.cells.clock_to_q import grid_vector
from zevar.cells.grid import GRID_KEYS, margin_ns, time_grid
from zevar.jobs import Job, run_jobs
from zevar.kit import Kit
from zevar.ngspice import parse_values
from zevar.proof import ProofError, deck, montecarlo
from zevar.proof.points import off_grid
from zevar.proof.verdicts import GENERATOR

TEMPLATE = SPICE / "setup_hold_montecarlo.sp"

QUANTITIES = constraint.QUANTITIES

# Points of the constraint proof and their part of [proof]. None runs in CI:
# their committed verdicts stand while their keys match.
POINTS = {"A": "constraint_a", "B": "constraint_b", "C": "constraint_c"}

# Liberty group of each quantity on the data pin: timing_type and the sense
# of the D edge, whose constraint table and sigma it names.
GROUPS = {
    "setup_rise": ("setup_rising", "rise"),
    "setup_fall": ("setup_rising", "fall"),
    "hold_rise":  ("hold_rising",  "rise"),
    "hold_fall":  ("hold_rising",  "fall"),
}


@dataclass(frozen=True)
class Point:
    name:           str
    related_ns:     float    # CLK slew
    constrained_ns: float    # D slew


def arc_of(config, cell):
    entry = configuration.cell(config, cell)
    pins = {"clock": entry["clock"], "data": entry["data"], "output": entry["output"]}
    arc = f"{pins['data']}_setup_hold_{pins['clock']}_rise"
    if arc not in entry["arcs"]:
        raise ProofError(f"{cell} has no arc {arc} in the configuration")
    return pins, arc


def sigma_name(quantity):
    return liberty.sigma_group(f"{GROUPS[quantity][1]}_constraint")


# ===========================================================================
#  Points
# ===========================================================================

@dataclass(frozen=True)
class Grids:
    related_ns:          np.ndarray    # simulated grid of the constraint tables
    constrained_ns:      np.ndarray
    fine_related_ns:     np.ndarray    # refined grid of their sigma tables
    fine_constrained_ns: np.ndarray


def grids_of(library, cell, pins):
    # Every constraint table of the candidate shares one simulated grid and
    # every sigma table one refined grid.
    where = (cell, pins["data"], pins["clock"])
    found = {"nominal": [], "sigma": []}
    for quantity, (timing_type, sense) in GROUPS.items():
        group = f"{sense}_constraint"
        for kind, name in (("nominal", group), ("sigma", sigma_name(quantity))):
            if not library.has_table(*where, name, timing_type):
                raise ProofError(f"the candidate Liberty of {cell} has no {name} of "
                                 f"{timing_type}")
            found[kind].append(library.constraint_grid_ns(*where, timing_type, name))
    for kind, axes in found.items():
        for other in axes[1:]:
            if not (np.allclose(other[0], axes[0][0]) and np.allclose(other[1], axes[0][1])):
                raise ProofError(f"the {kind} constraint tables of {cell} do not share one grid")
    return Grids(*found["nominal"][0], *found["sigma"][0])


def holds_constraints(library, cell, pins):
    # A Liberty built from a record without constraint tables has none to prove.
    try:
        types = library.timing_types(cell, pins["data"], pins["clock"])
    except liberty.LibertyError:
        return False
    return any(GROUPS[quantity][0] in types for quantity in QUANTITIES)


def has_arc(config, cell):
    # whether the configuration gives the cell a flop setup and hold arc
    try:
        arc_of(config, cell)
    except ProofError:
        return False
    return True


def constraint_point(config, name, grids):
    if name not in POINTS:
        raise ProofError(f"point {name} is not a constraint point of the proof")
    part = config["proof"][POINTS[name]]
    share = config["proof"]["grid_margin"]
    point = Point(name, float(part["related_ns"]), float(part["constrained_ns"]))
    for value, axis, fine, what in (
            (point.related_ns, grids.related_ns, grids.fine_related_ns, "related slew"),
            (point.constrained_ns, grids.constrained_ns, grids.fine_constrained_ns,
             "constrained slew")):
        off_grid(value, axis, f"constraint point {name} {what} (ns)", share)
        off_grid(value, fine, f"constraint point {name} {what} (ns), refined grid", share)
    return point


def configured_point(config, name):
    part = config["proof"][POINTS[name]]
    return Point(name, float(part["related_ns"]), float(part["constrained_ns"]))


def nominal_grids(library, cell, pins, config):
    # For a Liberty that may lack its constraint sigma: the refined grid of
    # its sigma tables where it holds one, else the configured sensitivity
    # grid halved, as the propagation makes it.
    where = (cell, pins["data"], pins["clock"])
    related, constrained = library.constraint_grid_ns(*where, "setup_rising",
                                                      "rise_constraint")
    for quantity, (timing_type, _) in GROUPS.items():
        if library.has_table(*where, sigma_name(quantity), timing_type):
            return Grids(related, constrained,
                         *library.constraint_grid_ns(*where, timing_type, sigma_name(quantity)))
    settings = config["cells"]["constraint"]
    return Grids(related, constrained,
                 interpolate.refine(settings["sensitivity_related_ns"]),
                 interpolate.refine(settings["sensitivity_constrained_ns"]))


# ===========================================================================
#  Deck
# ===========================================================================

def copy_lines(kit, cell, pins, copy, load_ff):
    # one copy with its own data source and load
    nodes = []
    for port in kit.cell_ports(cell):
        if port == pins["clock"]:
            nodes.append("clk")
        elif port == pins["data"]:
            nodes.append(f"d{copy}")
        elif port == pins["output"]:
            nodes.append(f"q{copy}")
        elif port in SUPPLY_PINS:
            nodes.append(SUPPLY_PINS[port])
        else:
            raise ProofError(f"{cell} port {port} has no connection in the bench")
    return [f"vd{copy:<4d} d{copy}  0  pwl(0 0 1n 0)",
            f"xdut{copy:<4d} {' '.join(nodes)}  {cell}",
            f"cload{copy:<3d} q{copy}  0  {load_ff:.6g}f"]


def deck_text(kit, cell, pins, temp_c, vdd, section, corner, point, copies, load_ff, seed,
              trtol):
    instances = [line for copy in range(copies)
                 for line in copy_lines(kit, cell, pins, copy, load_ff)]
    return TEMPLATE.read_text().format(
        cell=cell, corner=corner, related_ns=f"{point.related_ns:.6g}",
        constrained_ns=f"{point.constrained_ns:.6g}", copies=copies,
        seed_option="" if seed is None else f"seed={int(seed)}",
        options="" if trtol is None else f"trtol={trtol:g}", kit_models=kit.models_lib,
        section=section, temp_c=temp_c, cell_subckt=kit.cell_subckt(cell).strip(), vdd=vdd,
        instances="\n".join(instances))


# ===========================================================================
#  Transients of a deck
# ===========================================================================

# Print lines sent to ngspice at a time. The session writes a whole batch
# before it reads the answer, so a batch whose answer passes the pipe's
# buffer would stop both sides.
READBACK_BATCH = 40


def read_back(session, vectors):
    lines = deck.readback_lines(vectors)
    answer = [session.send(lines[start:start + READBACK_BATCH])
              for start in range(0, len(lines), READBACK_BATCH)]
    return parse_values("".join(answer))


class DeckRuns:
    # Transients of every copy at once on an open session. Each copy has its
    # own offsets and its own relaxed delays; the clock and schedule are shared.
    def __init__(self, session, copies, schedule, settings, modes, vdd, step_ns, grid_part):
        self.session, self.copies, self.schedule = session, copies, schedule
        self.settings, self.modes, self.vdd = settings, modes, vdd
        self.step_ns, self.grid_part = step_ns, grid_part
        self.centers = {}
        self.relaxed = None
        self.relaxed_slews = None
        self.transients = 0
        self.widenings = 0

    def _run(self, kind, offsets, schedule):
        cycles = constraint.RELAXED_CYCLES if kind == "relaxed" else constraint.TEST_CYCLES
        vdd = self.vdd
        lines = [f"alter @vclk[pwl] = "
                 f"{constraint.vector(constraint.clock_points(schedule, cycles, vdd))}"]
        for copy in range(self.copies):
            points = constraint.data_points(schedule, kind, offsets[copy], self.modes, vdd)
            lines.append(f"alter @vd{copy}[pwl] = {constraint.vector(points)}")
        edges = self.centers.get(kind)
        grid = time_grid(schedule, edges, self.grid_part) if edges else []
        lines.append(f"alter @vgrid[pwl] = {grid_vector(grid or [schedule.stop(cycles)])}")
        path = f"{self.session.name}_{kind}.txt"
        (self.session.folder / path).unlink(missing_ok=True)
        lines += [f"tran {self.step_ns / 4:.6g}n {schedule.stop(cycles):.9g}n 0 "
                  f"{self.step_ns:.6g}n",
                  "wrdata " + path + " " + " ".join(f"v(q{c})" for c in range(self.copies)),
                  "destroy all"]
        self.session.send(lines)
        self.transients += 1
        try:
            data = np.loadtxt(self.session.folder / path, ndmin=2)
        except (OSError, ValueError) as error:
            raise ProofError(f"the waveforms of Q for the {kind} transient cannot be read: "
                             f"{error}") from None
        if data.shape[1] != self.copies + 1 or data.shape[0] < 2:
            raise ProofError(f"ngspice wrote {data.shape[1] - 1} waveforms of Q for the "
                             f"{kind} transient of {self.copies} copies")
        return data[:, 0] * 1e9, data[:, 1:]

    def relaxed_delays(self):
        # Q edges of every copy with D far from the clock
        settings = self.settings
        for times in range(settings["widenings"] + 1):
            schedule = self.schedule.widened(times)
            t, q = self._run("relaxed", [{}] * self.copies, schedule)
            found = [{edge: constraint.push_out(
                          t, q[:, copy], schedule.clock_rise(k), schedule.clock_half(k),
                          schedule.read(k), edge == "rise", self.vdd, settings["decided_share"])
                      for edge, k in constraint.RELAXED_EDGES}
                     for copy in range(self.copies)]
            undecided = [copy for copy, outcomes in enumerate(found)
                         if any(o.state == constraint.UNDECIDED for o in outcomes.values())]
            if not undecided:
                break
            self.widenings += 1
        else:
            raise ProofError(f"copies {undecided} stay between the rails in the relaxed "
                             f"transient after {settings['widenings']} widenings of the window")
        for copy, outcomes in enumerate(found):
            for edge, outcome in outcomes.items():
                if outcome.state != constraint.CAPTURED:
                    raise ProofError(f"copy {copy} did not store its value with relaxed "
                                     f"timing (Q {edge} {outcome.state})")
        self.relaxed = [{edge: o.delay for edge, o in outcomes.items()} for outcomes in found]
        self.relaxed_slews = [{edge: o.slew for edge, o in outcomes.items()}
                              for outcomes in found]
        return self.relaxed

    def evaluate(self, kind, offsets):
        # offsets[copy] -> {name: offset}; returns [copy] -> {name: Outcome},
        # run again on a doubled window while any copy is undecided
        if self.relaxed is None:
            raise ProofError("the relaxed transient must run before a test")
        names = [c.name for c in constraint.of_kind(kind)]
        settings = self.settings
        for times in range(settings["widenings"] + 1):
            schedule = self.schedule.widened(times)
            t, q = self._run(kind, offsets, schedule)
            found = [{name: constraint.judge(t, q[:, copy], schedule, constraint.by_name(name),
                                             self.modes[kind], settings, self.vdd,
                                             self.relaxed[copy])
                      for name in names}
                     for copy in range(self.copies)]
            undecided = [(copy, name) for copy, outcomes in enumerate(found)
                         for name, outcome in outcomes.items()
                         if outcome.state == constraint.UNDECIDED]
            if not undecided:
                return found
            if times < settings["widenings"]:
                self.widenings += 1
        where = ", ".join(f"copy {copy} {name} at {offsets[copy][name] * 1e3:.3f} ps"
                          for copy, name in undecided)
        raise ProofError(f"{where} stay between the rails after {settings['widenings']} "
                         f"widenings of the window")


def bracket_half_width(search, related_ns, constrained_ns):
    # A copy's constraint moves mostly with the switching thresholds of its
    # clock and data inputs, which a slower ramp turns into more time, so the
    # bracket widens with both slews.
    return (search["bracket_ps"] + search["bracket_ps_per_ns"]
            * (related_ns + constrained_ns)) * 1e-3


def search_copies(runs, kind, start, bracket_ns, search):
    # One bracketed secant search a copy and constraint, all in the same
    # transients. Brackets are relative to start[name], the offset each
    # copy's search is centred on.
    names = {f"{copy}/{c.name}": (copy, c.name)
             for copy in range(runs.copies) for c in constraint.of_kind(kind)}

    def evaluate(relative):
        offsets = [{} for _ in range(runs.copies)]
        for label, (copy, name) in names.items():
            offsets[copy][name] = start[name] + relative[label]
        needed = constraint.reach_for([v for entry in offsets for v in entry.values()])
        if needed > runs.schedule.reach_ns:
            runs.schedule = replace(runs.schedule, reach_ns=needed)
        outcomes = runs.evaluate(kind, offsets)
        return {label: outcomes[copy][name] for label, (copy, name) in names.items()}

    try:
        found, history = constraint.search(evaluate, list(names), bracket_ns,
                                           search["tolerance_ps"] * 1e-3, search["iterations"],
                                           search["expansions"])
    except constraint.ConstraintError as error:
        raise ProofError(f"the {kind} search: {error}") from None
    values = {name: [None] * runs.copies for name in {n for _, n in names.values()}}
    delays = {name: [None] * runs.copies for name in values}
    for label, (copy, name) in names.items():
        offset, outcome = found[label]
        values[name][copy] = start[name] + offset
        delays[name][copy] = outcome.delay
    return values, delays, history


def copy_centers(relaxed, slews, settings, modes):
    # Q edges of each copy, from its own relaxed run, around which the time
    # grid is fine. The deck's grid is the union of every copy's windows,
    # because at slow clocks the copies' edges spread by several windows.
    return [constraint.centers_of(constraint.expected_delays(delays, copy_slews, settings),
                                  modes)
            for delays, copy_slews in zip(relaxed, slews)]


def union(centers):
    # the edges of every copy, by transient kind
    return {kind: [edge for copy in centers for edge in copy[kind]] for kind in centers[0]}


def check_window(runs, centers, delays, what):
    # Each copy's Q edge at its constraint must lie on the fine part of the
    # time grid around its own expected edge.
    part = runs.grid_part
    for copy, own in enumerate(centers):
        for kind in constraint.KINDS:
            for tested, (_, center, slew) in zip(constraint.of_kind(kind), own[kind]):
                delay = delays[tested.name][copy]
                room = part["window_slews"] * slew + margin_ns(runs.schedule, center, part)
                if delay is not None and abs(delay - center) > room:
                    raise ProofError(f"{what}: copy {copy} {tested.name} puts Q "
                                     f"{abs(delay - center) * 1e3:.1f} ps from its expected "
                                     f"edge, past the fine time grid (room "
                                     f"{room * 1e3:.1f} ps)")


def simulate_deck(folder, kit, pdk_root, netlists, cell, corner, pins, temp_c, vdd, section,
                  draws_section, related_ns, constrained_ns, load_ff, settings, modes, search,
                  measure, copies, seed, start, inputs):
    # start is the constraint each copy's search is centred on, by quantity,
    # or None for the cell stage's own brackets. inputs keys the cache only.
    kit = Kit(kit, pdk_root, netlists=netlists)
    point = Point("", related_ns, constrained_ns)
    text = deck_text(kit, cell, pins, temp_c, vdd, section, corner, point, copies, load_ff,
                     seed, measure["trtol"])
    vectors = deck.draw_vectors(kit, draws_section, cell, copies)
    what = f"{cell} at CLK {related_ns:.4g} ns and D {constrained_ns:.4g} ns, seed {seed}"
    half_width = bracket_half_width(search, related_ns, constrained_ns)
    if start is None:
        reach = [end for kind in constraint.KINDS for end in settings[f"{kind}_bracket_ns"]]
    else:
        reach = [value + side * half_width for value in start.values() for side in (-1, 1)]
    schedule = constraint.Schedule(related_ns, constrained_ns, settings["window_ns"],
                                   constraint.reach_for(reach), settings["relaxed_ns"])
    result = {"values": {}, "delays": {}, "search": {}}
    with constraint.Session(text, folder, "setup_hold") as session:
        draws_before = read_back(session, vectors)
        runs = DeckRuns(session, copies, schedule, settings, modes, vdd, measure["step_ns"],
                        measure["grid"])
        # a coarse relaxed run places the fine time grid on every copy's edges
        centers = copy_centers(runs.relaxed_delays(), runs.relaxed_slews, settings, modes)
        runs.centers = union(centers)
        runs.relaxed_delays()
        for kind in constraint.KINDS:
            if start is None:
                kind_start = {c.name: 0.0 for c in constraint.of_kind(kind)}
                bracket = settings[f"{kind}_bracket_ns"]
            else:
                kind_start = {c.name: start[c.name] for c in constraint.of_kind(kind)}
                bracket = (-half_width, half_width)
            before = runs.transients
            values, delays, history = search_copies(runs, kind, kind_start, bracket, search)
            result["values"].update(values)
            result["delays"].update(delays)
            result["search"][kind] = {"transients": runs.transients - before,
                                      "expansions": history["expansions"]}
        check_window(runs, centers, result["delays"], what)
        # the draws stand for the whole search only if no transient moved them
        draws_after = read_back(session, vectors)
    if draws_after != draws_before:
        raise ProofError(f"{what}: the kit's draws read back after the search differ from "
                         f"those before it")
    draws, geometry = deck.read_draws(draws_before, vectors)
    result.update(draws=draws, geometry=geometry, transients=runs.transients,
                  widenings=runs.widenings,
                  relaxed={edge: [copy[edge] for copy in runs.relaxed]
                           for edge, _ in constraint.RELAXED_EDGES})
    return result


# ===========================================================================
#  Running
# ===========================================================================

# The settings of the cell stage's constraint bench that a deck reads. The
# others steer the sensitivities alone and stay out of the verdict's key.
BENCH_SETTINGS = ("setup_mode", "hold_mode", "window_ns", "widenings", "relaxed_ns",
                  "decided_share", "setup_bracket_ns", "hold_bracket_ns", "push_out",
                  "disturbance")


def bench_settings(config):
    part = config["cells"]["constraint"]
    return {name: part[name] for name in BENCH_SETTINGS}


def measure_settings(config):
    # the cell stage's step, tolerance and time grid
    part = config["cells"]
    return {"step_ns": part["fine_step_ns"], "trtol": part["trtol"],
            "grid": {key: part[key] for key in GRID_KEYS}}


def montecarlo_path(corner, cell):
    return jobs.BUILD / "proof" / corner / f"{cell}.constraint_montecarlo.json"


def bench_files():
    # the constraint bench's template and code, and this module and its deck
    paths = [constraint.BENCH.template, *constraint.BENCH.sources, TEMPLATE, __file__,
             deck.__file__]
    return sorted({Path(path).resolve() for path in paths})


def input_files(config, kit, cell):
    # The files of the delay proof's decks, with this bench in place of its
    # own and the code that judges a constraint beside the delay proof's.
    files = deck.input_files(config, kit, cell)
    files["bench"] = {p.relative_to(deck.SOURCE_ROOT).as_posix(): deck.file_sha256(p)
                      for p in bench_files()}
    judging = Path(__file__).with_name("setup_hold_verdicts.py")
    files["judging"][f"{judging.parent.name}/{judging.name}"] = deck.file_sha256(judging)
    return files


def seeds(cell, arc, corner, name, decks):
    return montecarlo.seeds(cell, arc, corner, name, decks)


def inputs_digest(config, cell, corner, point, files):
    pins, arc = arc_of(config, cell)
    part = montecarlo.proof_part(config)
    cells = config["cells"]
    entry = {
        "files":    files,
        "cell":     cell,
        "corner":   corner,
        "arc":      arc,
        "pins":     pins,
        "temp_c":   configuration.corner(config, corner)["temp_c"],
        "vdd":      config["vdd"],
        "sections": [config["section_mismatch"], config["section_nominal"]],
        "measure":  measure_settings(config),
        "bench":    bench_settings(config),
        "load_ff":  cells["load_min_ff"],
        "search":   config["proof"]["constraint"],
        "copies":   part["copies"],
        "seeds":    seeds(cell, arc, corner, point.name, part["decks"]),
        "point":    {"name": point.name, "related_ns": point.related_ns,
                     "constrained_ns": point.constrained_ns},
    }
    text = json.dumps(entry, sort_keys=True, separators=(",", ":"))
    return hashlib.sha256(text.encode()).hexdigest()


def simulate(config, kit, candidate_dir, cell, corner, names):
    # The nominal deck of each point first, whose constraints centre every
    # copy's search, then the decks of the mismatch section.
    pins, arc = arc_of(config, cell)
    part = montecarlo.proof_part(config)
    library = liberty.read(montecarlo.liberty_path(candidate_dir, corner, cell))
    grids = grids_of(library, cell, pins)
    files = input_files(config, kit, cell)
    files_digest = hashlib.sha256(json.dumps(files, sort_keys=True).encode()).hexdigest()
    cells = config["cells"]
    settings = bench_settings(config)
    modes = {kind: settings[f"{kind}_mode"] for kind in constraint.KINDS}
    common = dict(kit=kit.name, pdk_root=str(kit.root.parent), netlists=kit.netlists,
                  cell=cell, corner=corner, pins=pins,
                  temp_c=configuration.corner(config, corner)["temp_c"], vdd=config["vdd"],
                  draws_section=config["section_mismatch"], load_ff=cells["load_min_ff"],
                  settings=settings, modes=modes, search=config["proof"]["constraint"],
                  measure=measure_settings(config), inputs=files_digest)
    points = [constraint_point(config, name, grids) for name in names]
    where = {point.name: dict(related_ns=point.related_ns,
                              constrained_ns=point.constrained_ns) for point in points}
    nominal = run_jobs([Job("proof", f"{cell}/{corner}/{arc}/{point.name}/nominal",
                            simulate_deck,
                            dict(common, **where[point.name], section=config["section_nominal"],
                                 copies=1, seed=None, start=None),
                            simulations=30)
                        for point in points], "proof setup and hold nominal")
    work, plan = [], []
    for point, found in zip(points, nominal):
        start = {name: values[0] for name, values in found["values"].items()}
        point_seeds = seeds(cell, arc, corner, point.name, part["decks"])
        work += [Job("proof", f"{cell}/{corner}/{arc}/{point.name}/deck{number}", simulate_deck,
                     dict(common, **where[point.name], section=config["section_mismatch"],
                          copies=part["copies"], seed=seed, start=start),
                     simulations=25)
                 for number, seed in enumerate(point_seeds)]
        plan.append((point, point_seeds, found))
    results = iter(run_jobs(work, "proof setup and hold montecarlo"))
    record_points = {}
    for point, point_seeds, found in plan:
        runs = [next(results) for _ in point_seeds]
        for run in runs:
            if run["geometry"] != found["geometry"]:
                raise ProofError(f"the decks of constraint point {point.name} read back other "
                                 f"transistor sizes than its nominal deck")
        record_points[point.name] = {
            "related_ns": point.related_ns, "constrained_ns": point.constrained_ns,
            "section": config["section_mismatch"],
            "decks": [{"seed": seed, "values": run["values"], "draws": run["draws"],
                       "transients": run["transients"], "widenings": run["widenings"],
                       "search": run["search"]}
                      for seed, run in zip(point_seeds, runs)],
            "nominal": {q: found["values"][q][0] for q in QUANTITIES},
            "nominal_draws": {name: {target: values[0] for target, values in entry.items()}
                              for name, entry in found["draws"].items()},
            "geometry": found["geometry"],
            "inputs": inputs_digest(config, cell, corner, point, files),
        }
        counts = [run["transients"] for run in runs]
        print(f"proof setup and hold point {point.name}: {sum(counts)} deck transients, "
              f"{min(counts)} to {max(counts)} a deck, nominal {found['transients']}",
              flush=True)
    record = {"generator": GENERATOR, "cell": cell, "corner": corner, "arc": arc,
              "points": record_points}
    return jobs.write_atomic(montecarlo_path(corner, cell),
                             json.dumps(record, indent=1, sort_keys=True) + "\n")


# ===========================================================================
#  Record
# ===========================================================================

def read(path, cell, corner, arc, part):
    path = Path(path)
    if not path.is_file():
        raise ProofError(f"no setup and hold Monte Carlo results at {path}: run zevar proof "
                         f"--full first")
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
            point = Point(name, float(entry["related_ns"]), float(entry["constrained_ns"]))
            draws, nominal_draws, geometry = montecarlo.check_draws(entry, path, name, part)
            points[name] = montecarlo.Simulated(point, samples, nominal, str(entry["inputs"]),
                                                draws, nominal_draws, geometry)
    except (KeyError, TypeError, ValueError, AttributeError, json.JSONDecodeError) as error:
        raise ProofError(f"setup and hold Monte Carlo results {path} lack or garble "
                         f"{error}") from error
    for name, simulated in points.items():
        # a hold may lie on either side of the clock, so only finiteness holds
        every = [v for q in QUANTITIES for v in simulated.samples[q]]
        every += list(simulated.nominal.values())
        if not all(math.isfinite(v) for v in every):
            raise ProofError(f"{path}: point {name} holds a value that is not a number")
    return points
