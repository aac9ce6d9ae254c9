# ---------------------------------------------------------------------------
#  clock_to_q.py           clock-to-Q bench, its tables and sensitivities
# ---------------------------------------------------------------------------

from dataclasses import asdict, dataclass
from pathlib import Path

from zevar import ngspice
from zevar.cells import bench
from zevar.cells.bench import SLEW_SHARE, BenchError, instance_line, pwl
from zevar.cells.grid import (GRID_KEYS, check_max_capacitance, copy_edges, grid_axes,
                              search_max_capacitance, time_grid, worst_slew)
from zevar.cells.record import Pair
from zevar.cells.sensitivity import (central_sensitivities, central_terms, cell_pairs, chunks,
                                     nominal_lines, read_batches, restore_lines, screen,
                                     step_lines)
from zevar.jobs import run_jobs
from zevar.kit import Kit

TEMPLATE = bench.SPICE / "clock_to_q.sp"

# Data edges are fast and fixed, so that clock-to-Q sees only the clock slew.
DATA_SLEW_NS = 0.05

QUANTITIES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


# ===========================================================================
#  Timing
# ===========================================================================

@dataclass(frozen=True)
class Timing:
    slew_ns: float
    settle_ns: float
    max_step_ns: float = None    # None keeps the step that follows the ramp

    @property
    def ramp(self):
        return self.slew_ns / SLEW_SHARE

    @property
    def period(self):
        return 2.0 * (self.ramp + self.settle_ns)

    def clock_rise(self, k):
        # start of the k-th rising clock ramp, k from 1
        return 0.1 + (k - 1) * self.period

    @property
    def stop(self):
        return self.clock_rise(3) + self.ramp + self.settle_ns

    def clock_half(self, k):
        # 50 % crossing of the k-th rising clock ramp
        return self.clock_rise(k) + self.ramp / 2.0

    @property
    def max_step(self):
        if self.max_step_ns is not None:
            return self.max_step_ns
        return min(self.ramp / 20.0, self.stop / 400.0)


def settle_for(output_slew_ns):
    # Time after a clock edge for Q to finish, in output slews.
    return 0.4 + 2.5 * output_slew_ns / SLEW_SHARE


def clock_pwl(timing, vdd):
    points = [(0.0, 0.0)]
    for k in (1, 2, 3):
        rise = timing.clock_rise(k)
        fall = rise + timing.period / 2.0
        points += [(rise, 0.0), (rise + timing.ramp, vdd),
                   (fall, vdd), (fall + timing.ramp, 0.0)]
    return pwl(points)


def data_pwl(timing, vdd):
    # D rises in the low phase after the first edge and falls after the second.
    ramp = DATA_SLEW_NS / SLEW_SHARE
    up = timing.clock_rise(1) + timing.period / 2.0 + timing.ramp + timing.settle_ns / 2.0
    down = up + timing.period
    return pwl([(0.0, 0.0), (up, 0.0), (up + ramp, vdd),
                (down, vdd), (down + ramp, 0.0)])


# ===========================================================================
#  Deck
# ===========================================================================

def measure_lines(step, copy, timing, vdd):
    q = f"v(q{copy})"
    half, low, high = 0.5 * vdd, 0.2 * vdd, 0.8 * vdd
    second = timing.clock_rise(2) - 0.001
    third = timing.clock_rise(3) - 0.001
    tag = f"s{step}c{copy}"
    return [
        f"meas tran qa{tag} find {q} at={second:.6g}n",
        f"meas tran qb{tag} find {q} at={third:.6g}n",
        f"meas tran dr{tag} trig v(clk) val={half} rise=1 td={second:.6g}n "
        f"targ {q} val={half} rise=1 td={second:.6g}n",
        f"meas tran sr{tag} trig {q} val={low} rise=1 td={second:.6g}n "
        f"targ {q} val={high} rise=1 td={second:.6g}n",
        f"meas tran df{tag} trig v(clk) val={half} rise=1 td={third:.6g}n "
        f"targ {q} val={half} fall=1 td={third:.6g}n",
        f"meas tran sf{tag} trig {q} val={high} fall=1 td={third:.6g}n "
        f"targ {q} val={low} fall=1 td={third:.6g}n",
    ]


def grid_pwl(times_ns):
    # The grid source stays at 0 V and drives only a resistor, so it adds
    # breakpoints and nothing else.
    return " ".join(["0 0"] + [f"{t:.6f}n 0" for t in times_ns])


def grid_vector(times_ns):
    # same breakpoints, for an alter line
    return "[ 0 0 " + " ".join(f"{t:.6f}e-9 0" for t in times_ns) + " ]"


def deck(kit, cell, pins, temp_c, vdd, section, timing, loads_ff, steps,
         corner="", seed=None, grid_ns=None, trtol=None, keep_plots=True):
    # steps: control lines run before each transient; one entry a transient.
    # grid_ns gives the breakpoints of a quiet source vgrid, which pin time
    # points where they lie. A step may move them with grid_vector. With
    # keep_plots False only the measured nodes are saved and each plot is
    # dropped once measured, so that a deck of hundreds of steps stays small.
    if not steps:
        raise BenchError("a clock-to-Q deck needs at least one step")
    if grid_ns is not None and any(later <= earlier for earlier, later
                                   in zip([0.0] + list(grid_ns), grid_ns)):
        raise BenchError("the breakpoints of a clock-to-Q deck must rise from zero")
    instances = []
    for copy, load in enumerate(loads_ff):
        instances.append(instance_line(kit, cell, pins, copy))
        instances.append(f"cload{copy:<3d} q{copy}  0  {load:.6g}f")
    grid = ""
    if grid_ns is not None:
        grid = f"vgrid     grid   0   pwl({grid_pwl(grid_ns)})\nrgrid     grid   0   1k"
    control = []
    if not keep_plots:
        control.append("save v(clk) v(d) " + " ".join(f"v(q{copy})"
                                                      for copy in range(len(loads_ff))))
    for step, lines in enumerate(steps):
        control += list(lines)
        control.append(f"tran {timing.max_step / 4:.6g}n {timing.stop:.6g}n 0 "
                       f"{timing.max_step:.6g}n")
        for copy in range(len(loads_ff)):
            control += measure_lines(step, copy, timing, vdd)
        if not keep_plots:
            # Vectors made before the first transient live on in the const plot.
            control.append("destroy all")
    options = "" if trtol is None else f"trtol={trtol:g}"
    return TEMPLATE.read_text().format(
        cell=cell, corner=corner, slew_ns=f"{timing.slew_ns:.6g}", copies=len(loads_ff),
        seed_option="" if seed is None else f"seed={int(seed)}", options=options,
        kit_models=kit.models_lib, section=section, temp_c=temp_c,
        cell_subckt=kit.cell_subckt(cell).strip(), vdd=vdd,
        clock_pwl=clock_pwl(timing, vdd), data_pwl=data_pwl(timing, vdd), grid=grid,
        instances="\n".join(instances), control="\n".join(control))


# ===========================================================================
#  Reading
# ===========================================================================

def read(values, steps, copies, vdd):
    # Result [step][copy] -> quantity in ns; a copy that did not capture fails.
    result = []
    for step in range(steps):
        row = []
        for copy in range(copies):
            tag = f"s{step}c{copy}"
            before_rise = ngspice.one(values, f"qa{tag}")
            before_fall = ngspice.one(values, f"qb{tag}")
            if before_rise > 0.1 * vdd or before_fall < 0.9 * vdd:
                raise BenchError(f"copy {copy} of step {step} did not hold its state (Q "
                                 f"{before_rise:.3g} V and {before_fall:.3g} V before the edges)")
            row.append({
                "cell_rise":       ngspice.one(values, f"dr{tag}") * 1e9,
                "cell_fall":       ngspice.one(values, f"df{tag}") * 1e9,
                "rise_transition": ngspice.one(values, f"sr{tag}") * 1e9,
                "fall_transition": ngspice.one(values, f"sf{tag}") * 1e9,
            })
        result.append(row)
    return result


def simulate(folder, kit, cell, pins, temp_c, vdd, section, timing, loads_ff, steps,
             corner="", seed=None, name="clock_to_q", grid_ns=None, trtol=None,
             keep_plots=True):
    text = deck(kit, cell, pins, temp_c, vdd, section, timing, loads_ff, steps,
                corner=corner, seed=seed, grid_ns=grid_ns, trtol=trtol, keep_plots=keep_plots)
    values = ngspice.run(text, folder, name)
    return read(values, len(steps), len(loads_ff), vdd)


# ===========================================================================
#  Jobs
# ===========================================================================

def copies_job(folder, kit, pdk_root, netlists, inputs, cell, pins, temp_c, vdd, section,
               corner, slew_ns, settle_ns, step_ns, trtol, loads_ff):
    timing = Timing(slew_ns, settle_ns, step_ns)
    kit = Kit(kit, pdk_root, netlists=netlists)
    rows = simulate(folder, kit, cell, pins, temp_c, vdd, section, timing, loads_ff, [[]],
                    corner=corner, trtol=trtol, keep_plots=False, name="copies")
    return rows[0]


def gridded_job(folder, kit, pdk_root, netlists, inputs, cell, pins, temp_c, vdd, section,
                corner, slew_ns, settle_ns, step_ns, trtol, part, points, pairs,
                null_step_ps):
    # one copy, load and grid set per point
    timing = Timing(slew_ns, settle_ns, step_ns)
    kit = Kit(kit, pdk_root, netlists=netlists)
    pairs = [Pair(**pair) for pair in pairs]
    # The deck's own breakpoint gives way to the first point's grid.
    rows = simulate(folder, kit, cell, pins, temp_c, vdd, section, timing,
                    [points[0]["load_ff"]], batches(pairs, points, timing, part),
                    corner=corner, grid_ns=[1.0], trtol=trtol, keep_plots=False,
                    name="gridded")
    return read_batches(rows, pairs, points, timing, part, null_step_ps)


def batches(pairs, points, timing, part):
    # A pair is restored with the step of the next pair, and the last one
    # with the null step, so that no transient is spent on a restore.
    steps = []
    for number, point in enumerate(points):
        times = time_grid(timing, copy_edges(point["centers"]), part)
        lines = nominal_lines(pairs, 0) if number == 0 else []
        steps.append(lines + [f"alter cload0 = {point['load_ff'] * 1e-15!r}",
                              f"alter @vgrid[pwl] = {grid_vector(times)}"])
        pending = []
        for index, pair in enumerate(pairs):
            steps.append(pending + step_lines(pair, index, 0, +1))
            steps.append(step_lines(pair, index, 0, -1))
            pending = restore_lines(pair, index, 0)
        steps.append(pending)
    return steps


# ===========================================================================
#  Tables and sensitivities of an arc
# ===========================================================================

class Tables:
    # grid, coarse centres and gridded jobs of one arc of a cell
    def __init__(self, stage):
        self.stage, self.part = stage, stage.part
        self.conditions = stage.conditions()
        self.limit = self.part["max_output_slew_ns"]
        self.settle = settle_for(self.limit)
        self.slews = self.loads = self.centers = None

    def job(self, label, function, arguments, simulations=1):
        return self.stage.job(BENCH, label, function, dict(self.conditions, **arguments),
                              simulations)

    def max_capacitance(self):
        part = self.part

        def evaluate(loads, longest):
            # room for the first deck's unknown slew
            longest = longest or self.limit * part["search_settle_slews"]
            job = self.job("max_capacitance", copies_job,
                           dict(slew_ns=part["slew_max_ns"], settle_ns=settle_for(longest),
                                step_ns=part["search_step_ns"], trtol=part["trtol"],
                                loads_ff=loads))
            return [worst_slew(row) for row in run_jobs([job], "cells max_capacitance")[0]]

        search = search_max_capacitance(evaluate, part["load_min_ff"], part["search_high_ff"],
                                        self.limit, part["search_probes"],
                                        part["search_iterations"], part["search_tolerance"])
        self.slews, self.loads = grid_axes(part, search["max_capacitance_ff"])
        return search

    def coarse(self):
        # grid centres, all loads of a slew in one deck
        jobs = [self.job(f"coarse/{slew:.6g}", copies_job,
                         dict(slew_ns=slew, settle_ns=self.settle,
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
        return self.job(f"{label}/{where}", gridded_job,
                        dict(slew_ns=slew, settle_ns=self.settle,
                             step_ns=self.part["fine_step_ns"], trtol=self.part["trtol"],
                             part={key: self.part[key] for key in GRID_KEYS}, points=points,
                             pairs=[asdict(pair) for pair in pairs],
                             null_step_ps=self.part["null_step_ps"]),
                        simulations=len(points) * (2 * len(pairs) + 2))


def measure_arc(stage, arc):
    tables = Tables(stage)
    part = tables.part
    pairs = cell_pairs(stage.kit, stage.cell, stage.models_dir, stage.section)

    # grid
    search = tables.max_capacitance()
    slews, loads = tables.slews, tables.loads
    everywhere = list(range(len(loads)))

    # nominal tables on the fixed grid
    tables.coarse()
    fine = run_jobs([tables.gridded("nominal", slew, everywhere, [])
                     for slew in range(len(slews))], "cells nominal")
    nominal = {quantity: [[point["nominal"][quantity] for point in rows] for rows in fine]
               for quantity in QUANTITIES}
    # change from the coarse pass
    coarse_change = {quantity: 1e3 * max(abs(point["nominal"][quantity] - center[quantity])
                                         for rows, centers in zip(fine, tables.centers)
                                         for point, center in zip(rows, centers))
                     for quantity in QUANTITIES}
    slowest = check_max_capacitance(slews, [rows[-1]["nominal"] for rows in fine],
                                    tables.limit, part["search_tolerance"])

    # screening at the corners with every pair
    ends = (0, len(slews) - 1), (0, len(loads) - 1)
    corners = [(slew, load) for slew in ends[0] for load in ends[1]]
    screened = run_jobs([tables.gridded("screen", slew, ends[1], pairs) for slew in ends[0]],
                        "cells screening")
    done = {(slew, load): rows[number] for slew, rows in zip(ends[0], screened)
            for number, load in enumerate(ends[1])}
    terms = {quantity: [[half * half
                         for half in central_terms(done[point], QUANTITIES)[quantity]]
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
    finished = run_jobs([tables.gridded("sensitivity", slew, group, kept)
                         for slew, group in plan], "cells sensitivities")
    for (slew, group), rows in zip(plan, finished):
        done.update({(slew, load): row for load, row in zip(group, rows)})

    # dt/dp from the central differences
    sensitivities = {quantity: [[[None] * len(loads) for _ in slews] for _ in kept]
                     for quantity in QUANTITIES}
    for (slew, load), row in done.items():
        for quantity, values in central_sensitivities(row, kept, QUANTITIES).items():
            for number, value in enumerate(values):
                sensitivities[quantity][number][slew][load] = value

    print(f"{stage.name} {arc}: max_capacitance {search['max_capacitance_ff']:.2f} fF, "
          f"{len(kept)} of {len(pairs)} pairs kept, dropped share "
          + ", ".join(f"{quantity} {dropped[quantity]:.3%}" for quantity in QUANTITIES),
          flush=True)
    return {
        "arc":                    arc,
        "slews_ns":               slews,
        "loads_ff":               loads,
        "max_capacitance_ff":     search["max_capacitance_ff"],
        "max_capacitance_search": {
            "slew_ns":       part["slew_max_ns"],
            "limit_ns":      tables.limit,
            "bracket_ff":    search["bracket_ff"],
            "worst_slew_ns": search["worst_slew_ns"],
            "iterations":    search["iterations"],
            "history":       search["history"],
            "table_slew_ns": slowest,
        },
        "nominal":                nominal,
        "nominal_coarse_ps":      coarse_change,
        "pairs":                  kept,
        "sensitivities":          sensitivities,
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
        "null_step_ps":           max(row["null_ps"] for row in done.values()),
    }


# ===========================================================================
#  Registration
# ===========================================================================

BENCH = bench.register(bench.Bench(
    name="clock_to_q",
    template=TEMPLATE,
    measures=QUANTITIES,
    groups=QUANTITIES + tuple(f"ocv_sigma_{quantity}" for quantity in QUANTITIES)
    + ("max_capacitance",),
    run=measure_arc,
    arc="{clock}_rise_{output}",
    sources=tuple(Path(__file__).with_name(name)
                  for name in ("bench.py", "clock_to_q.py", "grid.py", "sensitivity.py")),
))
