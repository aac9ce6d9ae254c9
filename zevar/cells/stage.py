# ---------------------------------------------------------------------------
#  cell.py                 grid, nominal tables and pair sensitivities
# ---------------------------------------------------------------------------

import functools
import hashlib
import json
import math
import re
from dataclasses import asdict, dataclass
from pathlib import Path

from zevar import interpolate, ngspice
from zevar.cells import bench
from zevar import config as configuration
from zevar.devices import models as device_models
from zevar.jobs import Job, run_jobs
from zevar.kit import DEVICE_INSTANCE, Kit
from zevar.kit import section_text as kit_section_text

GENERATOR = "zevar cells (zevar.cells.stage)"

QUANTITIES  = bench.QUANTITIES
DELAYS      = {"rise": "cell_rise",       "fall": "cell_fall"}
TRANSITIONS = {"rise": "rise_transition", "fall": "fall_transition"}

# bench clock edge of each Q edge
EDGES = (("rise", 2), ("fall", 3))

# handles on the BSIM4 instance
INSTANCE_HANDLES = ("delvto", "mulu0")

GRID_KEYS = ("window_slews", "window_points", "window_ramp_share", "window_delay_share",
             "grid_first_ps", "grid_growth", "grid_gap_ps")

CAPACITANCE_TEMPLATE = Path(__file__).resolve().parents[2] / "spice" / "pin_capacitance.sp"


class CellError(RuntimeError):
    pass


# Keys of CELL.json, which propagation, the Liberty writer and the proof read.
#
#   generator, cell, corner, arc       what the file holds and who wrote it
#   kit, section, temp_c, vdd          conditions of every simulation
#   slews_ns, loads_ff                 the 7 input slews and 7 loads of the grid
#   max_capacitance_ff                 largest load of the grid
#   max_capacitance_search             slew, limit, bracket, iteration count,
#                                      every load tried with its worst slew, and
#                                      the worst output slew of the nominal table
#                                      at max_capacitance
#   pin_capacitance                    pin -> rise, fall in pF, charge over swing
#   pin_capacitance_slew_ns            input slew of those edges
#   nominal                            quantity -> [slew][load] in ns
#   nominal_coarse_ps                  quantity -> largest change from the
#                                      coarse pass to the table, in ps
#   pairs                              kept pairs with transistor, device,
#                                      parameter, handle, unit, sigma (the step),
#                                      w_um, l_um and base (kit value, or None)
#   sensitivities                      quantity -> [pair][slew][load], dt/dp in
#                                      ns per unit of the parameter
#   screening                          corners, share, every pair with its
#                                      corner terms in ns², kept pair names and
#                                      dropped_share per quantity
#   null_step_ps                       largest null-step change of any batch


# ===========================================================================
#  Grid
# ===========================================================================

def worst_slew(row):
    return max(row["rise_transition"], row["fall_transition"])


def search_max_capacitance(evaluate, low_ff, high_ff, limit_ns, probes, iterations,
                           tolerance):
    # evaluate(loads, longest) returns the worst output slew of each load,
    # given the slew expected at the largest load (None at first). Each
    # iteration spreads its probes over the bracket on a log scale.
    if not (0 < low_ff < high_ff) or probes < 1 or iterations < 1:
        raise CellError(f"no search from {low_ff} to {high_ff} fF with {probes} probes")
    longest, history = None, []
    for iteration in range(1, iterations + 1):
        loads = interpolate.log_axis(low_ff, high_ff, probes + 2)
        slews = list(evaluate(loads, longest))
        if len(slews) != len(loads):
            raise CellError(f"the search got {len(slews)} slews for {len(loads)} loads")
        history.append([[load, slew] for load, slew in zip(loads, slews)])
        if not slews[0] <= limit_ns:
            raise CellError(f"output slew {slews[0]:.4g} ns at {low_ff:.4g} fF, the low end "
                            f"of the bracket, is over {limit_ns} ns")
        if not slews[-1] > limit_ns:
            raise CellError(f"output slew {slews[-1]:.4g} ns at {high_ff:.4g} fF, the high "
                            f"end of the bracket, does not pass {limit_ns} ns. Raise "
                            f"cells.search_high_ff")
        first = next(index for index, slew in enumerate(slews) if slew > limit_ns)
        if any(slew <= limit_ns for slew in slews[first:]):
            raise CellError("the search found a slew under the limit above a load over it, "
                            "so output slew does not rise with load")
        low_ff, high_ff, longest = loads[first - 1], loads[first], slews[first]
        if high_ff / low_ff - 1.0 <= tolerance:
            return {"max_capacitance_ff": low_ff, "bracket_ff": [low_ff, high_ff],
                    "worst_slew_ns": slews[first - 1], "iterations": iteration,
                    "history": history}
    raise CellError(f"the max_capacitance bracket {low_ff:.5g} to {high_ff:.5g} fF is still "
                    f"wider than {tolerance:.2%} after {iterations} iterations")


def check_max_capacitance(slews, rows, limit_ns, tolerance):
    # The search runs at one input slew and finds max_capacitance to within
    # its tolerance, so every slew of the table is held to the same.
    slowest = max(worst_slew(row) for row in rows)
    for slew, row in zip(slews, rows):
        if worst_slew(row) > limit_ns * (1.0 + tolerance):
            raise CellError(f"output slew {worst_slew(row):.5f} ns at input slew {slew:.4g} ns "
                            f"and max_capacitance passes {limit_ns} ns by more than the "
                            f"search tolerance of {tolerance:.2%}")
    return slowest


def grid_axes(part, max_capacitance_ff):
    slews = interpolate.log_axis(part["slew_min_ns"], part["slew_max_ns"], part["slews"])
    loads = interpolate.log_axis(part["load_min_ff"], max_capacitance_ff, part["loads"])
    return slews, loads


# ===========================================================================
#  Time grid
# ===========================================================================

def margin_ns(timing, delay_ns, part):
    # room for a crossing to move under the step of one pair
    return part["window_ramp_share"] * timing.ramp + part["window_delay_share"] * delay_ns


def time_grid(timing, edges, part):
    # Breakpoints pin the time points wherever a measured crossing may fall,
    # so that a step of a pair moves the crossing along points that stay put.
    # Left to ngspice's own steps they jump by tenths of a picosecond.
    points = set()
    first = part["grid_first_ps"] * 1e-3
    for clock, delay, slew in edges:
        if not (delay > 0 and slew > 0):
            raise CellError(f"no time grid for delay {delay} ns and slew {slew} ns")
        # output window
        half_point = timing.clock_half(clock)
        center = half_point + delay
        half_width = part["window_slews"] * slew + margin_ns(timing, delay, part)
        spacing = slew / part["window_points"]
        count = math.ceil(half_width / spacing)
        points.update(center + step * spacing for step in range(-count, count + 1))
        # clock path, fine at the clock crossing
        for sense, reach in ((1.0, center + half_width - half_point),
                             (-1.0, half_point - timing.clock_rise(clock))):
            offset = 0.0
            while offset <= reach:
                points.add(half_point + sense * offset)
                offset += first + part["grid_growth"] * offset
    ordered, gap = [], part["grid_gap_ps"] * 1e-3
    for point in sorted(round(value, 6) for value in points):
        if point > 0 and (not ordered or point - ordered[-1] >= gap):
            ordered.append(point)
    return ordered


def copy_edges(row):
    return [(clock, row[DELAYS[sense]], row[TRANSITIONS[sense]]) for sense, clock in EDGES]


def check_windows(timing, centers, rows, part, what):
    for row in rows:
        for sense, clock in EDGES:
            delay = centers[DELAYS[sense]]
            moved = abs(row[DELAYS[sense]] - delay)
            room = margin_ns(timing, delay, part)
            if moved > room:
                raise CellError(f"{what}: Q {sense} moved {moved * 1e3:.2f} ps from "
                                f"{delay:.5f} ns, past the fixed grid of {room * 1e3:.1f} ps "
                                f"either side. Raise cells.window_ramp_share or "
                                f"window_delay_share")


# ===========================================================================
#  Pairs
# ===========================================================================

@dataclass(frozen=True)
class Pair:
    transistor: str
    device:     str
    parameter:  str
    handle:     str
    unit:       str
    sigma:      float
    w_um:       float
    l_um:       float
    base:       float = None     # kit value of a model-copy handle

    @property
    def name(self):
        return f"{self.transistor} {self.parameter}"


def cell_pairs(kit, cell, models_dir, section):
    models, pairs = {}, []
    for transistor in kit.transistors(cell):
        if transistor.device not in models:
            models[transistor.device] = device_models.load(
                Path(models_dir) / f"{transistor.device}.toml")
        for parameter in models[transistor.device].parameters:
            base = None
            if parameter.handle not in INSTANCE_HANDLES:
                base = kit_model_value(kit, section, transistor.device, parameter.handle,
                                       transistor.w_um, transistor.l_um)
            pairs.append(Pair(transistor.name, transistor.device, parameter.name,
                              parameter.handle, parameter.unit,
                              parameter.sigma(transistor.w_um, transistor.l_um),
                              transistor.w_um, transistor.l_um, base))
    if not pairs:
        raise CellError(f"{cell} has no transistor and parameter pair")
    return pairs


def instance_path(copy, pair):
    return f"m.xdut{copy}.{pair.transistor.lower()}.{DEVICE_INSTANCE[pair.device]}"


def nominal_lines(pairs, copy):
    # These run before the first transient, so that their vectors live in
    # the const plot and outlast every later transient.
    lines = []
    for index, pair in enumerate(pairs):
        if pair.handle in INSTANCE_HANDLES:
            lines.append(f"let nominal_{index} = @{instance_path(copy, pair)}[{pair.handle}]")
        else:
            lines.append(f"let nominal_{index} = {pair.base!r}")
    return lines


def set_lines(pair, copy, vector):
    path = instance_path(copy, pair)
    if pair.handle in INSTANCE_HANDLES:
        return [f"alter @{path}[{pair.handle}] = {vector}"]
    # An altermod line carries one parameter, because ngspice 45 sets only
    # the first of two. The instance name reaches its own model copy.
    return [f"altermod {path} {pair.handle} = {vector}"]


def step_lines(pair, index, copy, sign):
    operator = "+" if sign > 0 else "-"
    return ([f"let step_value = nominal_{index} {operator} {pair.sigma!r}"]
            + set_lines(pair, copy, "step_value"))


def restore_lines(pair, index, copy):
    return set_lines(pair, copy, f"nominal_{index}")


# ===========================================================================
#  Kit model cards
# ===========================================================================

INCLUDE    = re.compile(r"^\s*\.include\s+\"?([^\"\s]+)\"?", re.I | re.M)
ASSIGNMENT = re.compile(r"(\w+)\s*=\s*(\{[^}]*\}|'[^']*'|[^\s=]+)")
BASE       = re.compile(r"^\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*"
                        r"(\+\s*MC_MM_SWITCH\s*\*.*)?$", re.I | re.S)


def _included_files(path, text, seen):
    for name in INCLUDE.findall(text):
        child = (Path(path).parent / name).resolve()
        if child in seen:
            continue
        if not child.is_file():
            raise CellError(f"kit file {child}, included by {path}, is missing")
        seen.append(child)
        _included_files(child, child.read_text(), seen)
    return seen


def device_cards(kit, section, device):
    return _device_cards(str(kit.models_lib), section, device)


@functools.lru_cache(maxsize=None)
def _device_cards(models_lib, section, device):
    section_text = kit_section_text(models_lib, section)
    if not re.search(r"^\.param\s+MC_MM_SWITCH\s*=\s*0\s*$", section_text, re.M | re.I):
        raise CellError(f"section {section} draws mismatch, so a model card has no "
                        "single base value to step from")
    bodies = []
    for path in _included_files(models_lib, section_text, []):
        bodies += re.findall(rf"^\.subckt\s+{re.escape(device)}\s(.*?)^\.ends",
                             path.read_text(), re.M | re.S | re.I)
    if len(bodies) != 1:
        raise CellError(f"{device} is defined {len(bodies)} times under section {section}")
    cards = []
    for card in re.split(r"^\.model\s+", bodies[0], flags=re.M | re.I)[1:]:
        joined = " ".join(line.lstrip("+") for line in card.splitlines()[1:]
                          if line.startswith("+"))
        cards.append({name.lower(): value for name, value in ASSIGNMENT.findall(joined)})
    if not cards:
        raise CellError(f"{device} has no model card under section {section}")
    return cards


def kit_model_value(kit, section, device, parameter, w_um, l_um):
    # A geometry on the edge of two bins may take either, so every bin that
    # holds it must give the same base value.
    values, key = set(), parameter.lower()
    for card in device_cards(kit, section, device):
        try:
            box = [float(card[edge]) * 1e6 for edge in ("lmin", "lmax", "wmin", "wmax")]
        except (KeyError, ValueError):
            continue
        inside = (box[0] * (1 - 1e-9) <= l_um <= box[1] * (1 + 1e-9)
                  and box[2] * (1 - 1e-9) <= w_um <= box[3] * (1 + 1e-9))
        if not inside:
            continue
        if key not in card:
            raise CellError(f"{device} has no {parameter} in its bin for W {w_um} L {l_um}")
        match = BASE.match(card[key].strip("{}'"))
        if not match:
            raise CellError(f"cannot read the base of {device} {parameter}: {card[key]}")
        values.add(float(match.group(1)))
    if len(values) != 1:
        raise CellError(f"{device} {parameter} at W {w_um} L {l_um} has base values "
                        f"{sorted(values)} in its bins, not one")
    return values.pop()


# ===========================================================================
#  Simulation jobs
# ===========================================================================

def copies_job(folder, kit, pdk_root, netlists, inputs, cell, pins, temp_c, vdd, section,
               corner, slew_ns, settle_ns, step_ns, trtol, loads_ff):
    timing = bench.Timing(slew_ns, settle_ns, step_ns)
    kit = Kit(kit, pdk_root, netlists=netlists)
    rows = bench.simulate(folder, kit, cell, pins, temp_c, vdd, section, timing, loads_ff, [[]],
                          corner=corner, trtol=trtol, keep_plots=False, name="copies")
    return rows[0]


def gridded_job(folder, kit, pdk_root, netlists, inputs, cell, pins, temp_c, vdd, section,
                corner, slew_ns, settle_ns, step_ns, trtol, part, points, pairs,
                null_step_ps):
    # one copy, load and grid set per point
    timing = bench.Timing(slew_ns, settle_ns, step_ns)
    kit = Kit(kit, pdk_root, netlists=netlists)
    pairs = [Pair(**pair) for pair in pairs]
    # The deck's own breakpoint gives way to the first point's grid.
    rows = bench.simulate(folder, kit, cell, pins, temp_c, vdd, section, timing,
                          [points[0]["load_ff"]], batches(pairs, points, timing, part),
                          corner=corner, grid_ns=[1.0], trtol=trtol, keep_plots=False,
                          name="gridded")
    return read_batches(rows, pairs, points, timing, part, null_step_ps)


def batches(pairs, points, timing, part):
    # A pair is restored with the step of the next pair, and the last one
    # with the null step, so that no transient is spent on a restore.
    steps = []
    for number, point in enumerate(points):
        grid = time_grid(timing, copy_edges(point["centers"]), part)
        lines = nominal_lines(pairs, 0) if number == 0 else []
        steps.append(lines + [f"alter cload0 = {point['load_ff'] * 1e-15!r}",
                              f"alter @vgrid[pwl] = {bench.grid_vector(grid)}"])
        pending = []
        for index, pair in enumerate(pairs):
            steps.append(pending + step_lines(pair, index, 0, +1))
            steps.append(step_lines(pair, index, 0, -1))
            pending = restore_lines(pair, index, 0)
        steps.append(pending)
    return steps


def read_batches(rows, pairs, points, timing, part, null_step_ps):
    per_point = 2 * len(pairs) + 2
    if len(rows) != per_point * len(points):
        raise CellError(f"the gridded deck gave {len(rows)} transients, "
                        f"expected {per_point * len(points)}")
    result = []
    for number, point in enumerate(points):
        block = [row[0] for row in rows[number * per_point:(number + 1) * per_point]]
        nominal, null = block[0], block[-1]
        what = f"slew {timing.slew_ns:.4g} ns, load {point['load_ff']:.4g} fF"
        check_windows(timing, point["centers"], block, part, what)
        moved = max(abs(null[quantity] - nominal[quantity]) for quantity in QUANTITIES) * 1e3
        if moved > null_step_ps:
            raise CellError(f"{what}: the null step moved a quantity by {moved:.4f} ps, "
                            f"more than {null_step_ps} ps, so a restore did not hold")
        result.append({"load_ff": point["load_ff"],
                       "nominal": nominal,
                       "plus":    block[1:-1:2],
                       "minus":   block[2:-1:2],
                       "null_ps": moved})
    return result


def central_terms(result):
    # quantity -> per pair (t(+sigma) - t(-sigma)) / 2 in ns
    return {quantity: [(plus[quantity] - minus[quantity]) / 2.0
                       for plus, minus in zip(result["plus"], result["minus"])]
            for quantity in QUANTITIES}


def central_sensitivities(result, pairs):
    # quantity -> per pair dt/dp in ns per unit of the parameter
    return {quantity: [half / pair.sigma for half, pair in zip(halves, pairs)]
            for quantity, halves in central_terms(result).items()}


# ===========================================================================
#  Pin capacitance
# ===========================================================================

def capacitance_schedule(slew_ns, settle_ns):
    # loading pulse, then the measured edges
    span = slew_ns / bench.SLEW_SHARE + settle_ns
    start = 0.2
    edges = {
        ("clock", "rise"): start + 2 * span,
        ("clock", "fall"): start + 3 * span,
        ("data",  "rise"): start + 4 * span,
        ("data",  "fall"): start + 5 * span,
    }
    return edges, span, start + 6 * span


def pwl(points):
    return " ".join(f"{t:.6g}n {v:.6g}" for t, v in points)


def capacitance_deck(kit, cell, pins, temp_c, vdd, section, corner, slew_ns, settle_ns):
    edges, span, stop = capacitance_schedule(slew_ns, settle_ns)
    ramp = slew_ns / bench.SLEW_SHARE
    # clock pulse that loads Q with the low D
    start = edges[("clock", "rise")] - 2 * span
    clock = [(0.0, 0.0), (start, 0.0), (start + ramp, vdd), (start + span, vdd),
             (start + span + ramp, 0.0)]
    data = [(0.0, 0.0)]
    for pin, points in (("clock", clock), ("data", data)):
        for sense, level in (("rise", vdd), ("fall", 0.0)):
            edge = edges[(pin, sense)]
            points += [(edge, vdd - level), (edge + ramp, level)]
    # charge of each edge over its ramp and settling
    measures = []
    for (pin, sense), edge in sorted(edges.items()):
        source = "vclk" if pin == "clock" else "vd"
        measures.append(f"meas tran charge_{pin}_{sense} integ i({source}) "
                        f"from={edge:.6g}n to={edge + span:.6g}n")
    return CAPACITANCE_TEMPLATE.read_text().format(
        cell=cell, corner=corner, slew_ns=f"{slew_ns:.6g}", kit_models=kit.models_lib,
        section=section, temp_c=temp_c, cell_subckt=kit.cell_subckt(cell).strip(), vdd=vdd,
        clock_pwl=pwl(clock), data_pwl=pwl(data),
        instance=bench.instance_line(kit, cell, pins, 0),
        step_ns=f"{ramp / 40:.6g}", stop_ns=f"{stop:.6g}", max_step_ns=f"{ramp / 10:.6g}",
        measures="\n".join(measures))


def read_capacitance(values, pins, vdd):
    # A source that drives a rising edge delivers charge, so its current
    # reads negative in ngspice.
    result = {}
    for pin in ("clock", "data"):
        rise = -ngspice.one(values, f"charge_{pin}_rise") / vdd * 1e12
        fall = ngspice.one(values, f"charge_{pin}_fall") / vdd * 1e12
        if not (rise > 0 and fall > 0):
            raise CellError(f"pin {pins[pin]} took charge of the wrong sign "
                            f"({rise:.4g} pF rise, {fall:.4g} pF fall)")
        result[pins[pin]] = {"rise": rise, "fall": fall}
    return result


def capacitance_job(folder, kit, pdk_root, netlists, inputs, cell, pins, temp_c, vdd,
                    section, corner, slew_ns, settle_ns):
    kit = Kit(kit, pdk_root, netlists=netlists)
    text = capacitance_deck(kit, cell, pins, temp_c, vdd, section, corner, slew_ns, settle_ns)
    return read_capacitance(ngspice.run(text, folder, "pin_capacitance"), pins, vdd)


# ===========================================================================
#  Screening
# ===========================================================================

def screen(terms, share):
    # terms holds quantity -> [corner][pair] variance
    kept = set()
    for quantity, corners in terms.items():
        for number, row in enumerate(corners):
            total = sum(row)
            if not total > 0:
                raise CellError(f"{quantity} has no variance at screening corner {number}")
            # largest terms first
            carried = 0.0
            for index in sorted(range(len(row)), key=lambda index: -row[index]):
                if carried >= share * total:
                    break
                kept.add(index)
                carried += row[index]
    # share left out at the worst corner
    dropped = {quantity: max(sum(term for index, term in enumerate(row) if index not in kept)
                             / sum(row) for row in corners)
               for quantity, corners in terms.items()}
    return sorted(kept), dropped


# ===========================================================================
#  Build
# ===========================================================================

def inputs_digest(kit, cell):
    # Keys the cache of every job to the netlist, the kit's model library and
    # the code and templates that write and read the decks.
    sha = hashlib.sha256(kit.cell_subckt(cell).encode())
    for path in (kit.models_lib, bench.TEMPLATE, CAPACITANCE_TEMPLATE, Path(bench.__file__),
                 Path(__file__)):
        sha.update(Path(path).read_bytes())
    return sha.hexdigest()


def chunks(items, most):
    count = math.ceil(len(items) / most) if items else 0
    return [items[number * len(items) // count:(number + 1) * len(items) // count]
            for number in range(count)]


class Stage:
    # settings and jobs of one cell at one corner
    def __init__(self, config, kit, models_dir, cell, corner):
        self.part = config["cells"]
        entry = configuration.cell(config, cell)
        self.arc = entry["arcs"][0]
        self.pins = {"clock": entry["clock"], "data": entry["data"], "output": entry["output"]}
        self.temp_c = configuration.corner(config, corner)["temp_c"]
        self.vdd, self.section = config["vdd"], config["section_nominal"]
        self.pairs = cell_pairs(kit, cell, models_dir, self.section)
        self.common = dict(kit=kit.name, pdk_root=str(kit.root.parent),
                           netlists=kit.netlists, inputs=inputs_digest(kit, cell), cell=cell,
                           pins=self.pins, temp_c=self.temp_c, vdd=self.vdd,
                           section=self.section, corner=corner)
        self.limit = self.part["max_output_slew_ns"]
        self.settle = bench.settle_for(self.limit)
        self.name = f"{cell}/{corner}"
        self.slews = self.loads = self.centers = None

    def max_capacitance(self):
        part = self.part

        def evaluate(loads, longest):
            # room for the first deck's unknown slew
            longest = longest or self.limit * part["search_settle_slews"]
            job = Job("cells", f"{self.name}/max_capacitance", copies_job,
                      dict(self.common, slew_ns=part["slew_max_ns"],
                           settle_ns=bench.settle_for(longest), step_ns=part["search_step_ns"],
                           trtol=part["trtol"], loads_ff=loads))
            return [worst_slew(row) for row in run_jobs([job], "cells max_capacitance")[0]]

        search = search_max_capacitance(evaluate, part["load_min_ff"], part["search_high_ff"],
                                         self.limit, part["search_probes"],
                                         part["search_iterations"], part["search_tolerance"])
        self.slews, self.loads = grid_axes(part, search["max_capacitance_ff"])
        return search

    def coarse(self):
        # grid centres, all loads of a slew in one deck
        jobs = [Job("cells", f"{self.name}/coarse/{slew:.6g}", copies_job,
                    dict(self.common, slew_ns=slew, settle_ns=self.settle,
                         step_ns=self.part["coarse_step_ns"], trtol=self.part["trtol"],
                         loads_ff=self.loads))
                for slew in self.slews]
        self.centers = [[{quantity: row[quantity] for quantity in QUANTITIES} for row in rows]
                        for rows in run_jobs(jobs, "cells nominal coarse")]

    def gridded(self, label, slew_index, load_indices, pairs):
        points = [{"load_ff": self.loads[index], "centers": self.centers[slew_index][index]}
                  for index in load_indices]
        slew = self.slews[slew_index]
        where = f"{slew:.6g}/{','.join(str(index) for index in load_indices)}"
        return Job("cells", f"{self.name}/{label}/{where}", gridded_job,
                   dict(self.common, slew_ns=slew, settle_ns=self.settle,
                        step_ns=self.part["fine_step_ns"], trtol=self.part["trtol"],
                        part={key: self.part[key] for key in GRID_KEYS}, points=points,
                        pairs=[asdict(pair) for pair in pairs],
                        null_step_ps=self.part["null_step_ps"]),
                   simulations=len(points) * (2 * len(pairs) + 2))

    def capacitance(self):
        job = Job("cells", f"{self.name}/pin_capacitance", capacitance_job,
                  dict(self.common, slew_ns=self.part["capacitance_slew_ns"],
                       settle_ns=self.part["capacitance_settle_ns"]))
        return run_jobs([job], "cells pin capacitance")[0]


def build(config, kit, models_dir, out_dir, cell, corner):
    stage = Stage(config, kit, models_dir, cell, corner)
    part, pairs = stage.part, stage.pairs

    # grid
    search = stage.max_capacitance()
    slews, loads = stage.slews, stage.loads
    everywhere = list(range(len(loads)))

    # nominal tables on the fixed grid
    stage.coarse()
    fine = run_jobs([stage.gridded("nominal", slew, everywhere, [])
                     for slew in range(len(slews))], "cells nominal")
    nominal = {quantity: [[point["nominal"][quantity] for point in rows] for rows in fine]
               for quantity in QUANTITIES}
    # change from the coarse pass
    coarse_change = {quantity: 1e3 * max(abs(point["nominal"][quantity] - center[quantity])
                                         for rows, centers in zip(fine, stage.centers)
                                         for point, center in zip(rows, centers))
                     for quantity in QUANTITIES}
    slowest = check_max_capacitance(slews, [rows[-1]["nominal"] for rows in fine],
                                    stage.limit, part["search_tolerance"])

    capacitance = stage.capacitance()

    # screening at the corners with every pair
    ends = (0, len(slews) - 1), (0, len(loads) - 1)
    corners = [(slew, load) for slew in ends[0] for load in ends[1]]
    screened = run_jobs([stage.gridded("screen", slew, ends[1], pairs) for slew in ends[0]],
                        "cells screening")
    done = {(slew, load): rows[number] for slew, rows in zip(ends[0], screened)
            for number, load in enumerate(ends[1])}
    terms = {quantity: [[half * half for half in central_terms(done[point])[quantity]]
                        for point in corners]
             for quantity in QUANTITIES}
    # union of the pairs each corner needs
    kept_indices, dropped = screen(terms, part["screen_share"])
    kept = [pairs[index] for index in kept_indices]
    for point in corners:
        done[point] = dict(done[point],
                           plus=[done[point]["plus"][index] for index in kept_indices],
                           minus=[done[point]["minus"][index] for index in kept_indices])

    # every other point with the kept pairs
    plan = [(slew, group) for slew in range(len(slews))
            for group in chunks([load for load in everywhere if (slew, load) not in done],
                                part["points_per_job"])]
    finished = run_jobs([stage.gridded("sensitivity", slew, group, kept)
                         for slew, group in plan], "cells sensitivities")
    for (slew, group), rows in zip(plan, finished):
        done.update({(slew, load): row for load, row in zip(group, rows)})

    # dt/dp from the central differences
    sensitivities = {quantity: [[[None] * len(loads) for _ in slews] for _ in kept]
                     for quantity in QUANTITIES}
    for (slew, load), row in done.items():
        for quantity, values in central_sensitivities(row, kept).items():
            for number, value in enumerate(values):
                sensitivities[quantity][number][slew][load] = value

    record = {
        "generator":              GENERATOR,
        "cell":                   cell,
        "corner":                 corner,
        "arc":                    stage.arc,
        "kit":                    kit.name,
        "section":                stage.section,
        "temp_c":                 stage.temp_c,
        "vdd":                    stage.vdd,
        "slews_ns":               slews,
        "loads_ff":               loads,
        "max_capacitance_ff":     search["max_capacitance_ff"],
        "max_capacitance_search": {
            "slew_ns":       part["slew_max_ns"],
            "limit_ns":      stage.limit,
            "bracket_ff":    search["bracket_ff"],
            "worst_slew_ns": search["worst_slew_ns"],
            "iterations":    search["iterations"],
            "history":       search["history"],
            "table_slew_ns": slowest,
        },
        "pin_capacitance":         capacitance,
        "pin_capacitance_slew_ns": part["capacitance_slew_ns"],
        "nominal":                 nominal,
        "nominal_coarse_ps":       coarse_change,
        "pairs":                   [asdict(pair) for pair in kept],
        "sensitivities":           sensitivities,
        "screening": {
            "corners":       [[slews[slew], loads[load]] for slew, load in corners],
            "share":         part["screen_share"],
            "pairs":         [{"name": pair.name, "sigma": pair.sigma,
                               "terms_ns2": {quantity: [row[index] for row in terms[quantity]]
                                             for quantity in QUANTITIES}}
                              for index, pair in enumerate(pairs)],
            "kept":          [pair.name for pair in kept],
            "dropped_share": dropped,
        },
        "null_step_ps":            max(row["null_ps"] for row in done.values()),
    }
    folder = Path(out_dir) / corner
    folder.mkdir(parents=True, exist_ok=True)
    target = folder / f"{cell}.json"
    target.write_text(json.dumps(record, indent=1) + "\n")
    print(f"wrote {target}: max_capacitance {search['max_capacitance_ff']:.2f} fF, "
          f"{len(kept)} of {len(pairs)} pairs kept, dropped share "
          + ", ".join(f"{quantity} {dropped[quantity]:.3%}" for quantity in QUANTITIES),
          flush=True)
    return record
