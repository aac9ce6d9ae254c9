# ---------------------------------------------------------------------------
#  cost.py                 cost of one sigma entry by both methods
# ---------------------------------------------------------------------------

import hashlib
import json
import math
import os
import resource
import time
from dataclasses import dataclass
from pathlib import Path

from zevar import config as configuration
from zevar import jobs, statistics
from zevar.cells import clock_to_q, propagate
from zevar.cells import record as cell_record
from zevar.cells.sensitivity import central_sensitivities
from zevar.cells.stage import Stage
from zevar.jobs import Job, run_jobs
from zevar.proof import ProofError, deck, montecarlo
from zevar.proof.report import markdown_table
from zevar.proof.points import arc_of

GENERATOR = "zevar sigma-cost (zevar.proof.cost)"
COMMAND   = "zevar sigma-cost"
REPORT    = "sigma_cost.md"
LABEL     = "sigma-cost"

# grid point of the entry, counted from zero
SLEW_INDEX = 2
LOAD_INDEX = 4

QUANTITIES = clock_to_q.QUANTITIES


@dataclass(frozen=True)
class Run:
    jobs:        int        # ngspice processes
    simulations: int        # transients, as the job records count them
    copies:      int        # cell copies in each transient
    wall_s:      float
    processor_s: float      # user and system time of workers and ngspice
    load:        float      # one-minute load average of the machine at the start

    @property
    def copy_transients(self):
        return self.simulations * self.copies


@dataclass(frozen=True)
class Cost:
    command:      str
    commit:       str
    machine:      dict      # processor, cores, workers and ngspice
    cell:         str
    corner:       str
    arc:          str
    slew_index:   int
    load_index:   int
    slew_ns:      float
    load_ff:      float
    pairs:        int       # kept pairs of the cell record
    samples:      int
    record:       str       # sha256 of the cell record read
    propagation:  Run
    montecarlo:   Run
    sigma_pov_ps: dict      # quantity -> sigma of this run's propagation
    sigma_mc_ps:  dict      # quantity -> sigma of this run's Monte Carlo


# ===========================================================================
#  Checks
# ===========================================================================

def _count(value, name, least=1):
    if isinstance(value, bool) or not isinstance(value, int) or value < least:
        raise ProofError(f"{name} is {value!r}, not a count of at least {least}")


def _positive(value, name):
    if isinstance(value, bool) or not isinstance(value, (int, float)) \
            or not math.isfinite(value) or value <= 0:
        raise ProofError(f"{name} is {value!r}, not a positive number")


def check(cost):
    for name in ("command", "commit", "cell", "corner", "arc", "record"):
        if not isinstance(getattr(cost, name), str) or not getattr(cost, name):
            raise ProofError(f"{name} of the sigma cost is not a name")
    for name in ("processor", "cores", "workers", "ngspice"):
        if name not in cost.machine:
            raise ProofError(f"the machine of the sigma cost lacks {name}")
    _count(cost.machine["workers"], "workers")
    _count(cost.slew_index, "slew index", least=0)
    _count(cost.load_index, "load index", least=0)
    _count(cost.pairs, "kept pairs")
    _count(cost.samples, "samples", least=2)
    _positive(cost.slew_ns, "slew")
    _positive(cost.load_ff, "load")
    for method in ("propagation", "montecarlo"):
        run = getattr(cost, method)
        if not isinstance(run, Run):
            raise ProofError(f"the {method} run of the sigma cost is not a run")
        for name in ("jobs", "simulations", "copies"):
            _count(getattr(run, name), f"{method} {name}")
        for name in ("wall_s", "processor_s"):
            _positive(getattr(run, name), f"{method} {name}")
        if isinstance(run.load, bool) or not isinstance(run.load, (int, float)) \
                or not math.isfinite(run.load) or run.load < 0:
            raise ProofError(f"{method} load is {run.load!r}, not a load average")
    if cost.montecarlo.copy_transients != cost.samples:
        raise ProofError(f"the Monte Carlo ran {cost.montecarlo.copy_transients} copies, "
                         f"not {cost.samples} samples")
    for name in ("sigma_pov_ps", "sigma_mc_ps"):
        sigmas = getattr(cost, name)
        if not isinstance(sigmas, dict) or set(sigmas) != set(QUANTITIES):
            raise ProofError(f"{name} does not give the quantities {', '.join(QUANTITIES)}")
        for quantity, value in sigmas.items():
            _positive(value, f"{name} of {quantity}")
    return cost


# ===========================================================================
#  Report
# ===========================================================================

def _ratio(montecarlo, propagation):
    return f"{montecarlo / propagation:.2f}"


def report_text(cost, points_per_job):
    check(cost)
    _count(points_per_job, "points per sensitivity job")
    pov, mc = cost.propagation, cost.montecarlo
    decks = mc.jobs
    rows = [
        ["ngspice processes (jobs)", pov.jobs, mc.jobs, _ratio(mc.jobs, pov.jobs)],
        ["Simulations", pov.simulations, mc.simulations, _ratio(mc.simulations,
                                                                 pov.simulations)],
        ["Cell copies in a simulation", pov.copies, mc.copies, ""],
        ["Copy-transients", pov.copy_transients, mc.copy_transients,
         _ratio(mc.copy_transients, pov.copy_transients)],
        ["Wall time (s)", f"{pov.wall_s:.1f}", f"{mc.wall_s:.1f}", _ratio(mc.wall_s, pov.wall_s)],
        ["Processor time (s)", f"{pov.processor_s:.1f}", f"{mc.processor_s:.1f}",
         _ratio(mc.processor_s, pov.processor_s)],
        ["Load average at the start", f"{pov.load:.2f}", f"{mc.load:.2f}", ""],
    ]
    sigmas = [[quantity, f"{cost.sigma_pov_ps[quantity]:.3f}", f"{cost.sigma_mc_ps[quantity]:.3f}",
               f"{(cost.sigma_pov_ps[quantity] / cost.sigma_mc_ps[quantity] - 1) * 100:+.1f} %"]
              for quantity in QUANTITIES]
    machine = cost.machine
    lines = [
        f"<!-- Generated by {GENERATOR}; rebuild it, do not edit it. -->",
        "",
        "# Cost of a sigma entry",
        "",
        "## 1. Method",
        "",
        f"One sigma entry of the {cost.arc} tables of {cost.cell} at {cost.corner} is found by "
        f"both methods in one run, at slew index {cost.slew_index} ({cost.slew_ns:.4g} ns) and "
        f"load index {cost.load_index} ({cost.load_ff:.4g} fF) of the simulated grid, counted "
        f"from zero. The propagation runs the sensitivity transients of that grid point as the "
        f"cell stage does. They are a nominal step, a plus and a minus step of each of the "
        f"{cost.pairs} pairs that the cell record keeps, and a null step, all on one cell copy "
        f"in one ngspice process. The Monte Carlo runs the proof's {cost.samples} samples at "
        f"the same point as {decks} decks of {mc.copies} copies, each deck one transient in its "
        f"own ngspice process. Every job of both methods runs afresh, since its kept result is "
        f"removed before the run.",
        "",
        "Simulations are counted as the project's job records count them, one for each "
        "transient whatever the number of cell copies in it. A copy-transient is one cell copy "
        "carried through one transient. Wall time is the time that each method's jobs take on "
        "the pool. Processor time is the user and system time of the workers and their ngspice "
        "processes, read as they end, and does not depend on how many workers share the jobs. "
        "Each ratio is the Monte Carlo's figure over the propagation's. The load average is "
        "the machine's one-minute figure as each method began, and any load beyond the "
        "pool's own workers slows both methods.",
        "",
        f"This report was made by `{cost.command}` at commit {cost.commit}. The cell record it "
        f"read has sha256 `{cost.record[:16]}`.",
        "",
        "## 2. Machine",
        "",
        "Table 1 gives the machine and the pool that ran both methods.",
        "",
    ]
    lines += markdown_table(["Item", "Value"], [["Processor", machine["processor"]],
                                        ["Cores", machine["cores"]],
                                        ["Workers", machine["workers"]],
                                        ["ngspice", machine["ngspice"]]])
    lines += [
        "",
        "## 3. Cost",
        "",
        "Table 2 gives the cost of the entry by each method.",
        "",
    ]
    lines += markdown_table(["Item", "Propagation", "Monte Carlo", "Ratio"], rows)
    lines += [
        "",
        f"The propagation's one job keeps one of the {machine['workers']} workers busy, while "
        f"the {decks} decks share them all, so the ratio of processor times is the one to "
        f"compare. The cell stage puts up to {points_per_job} grid points in each sensitivity "
        f"job, so that one ngspice start and kit load serves them all. Here a single point "
        f"bears that start alone, which overstates what one point of a stage job costs. The "
        f"screening at the four corners of the table, which steps every pair once before the "
        f"kept ones are chosen, is shared by the whole table and not counted here.",
        "",
        "## 4. Sigma of the entry",
        "",
        "Table 3 gives the sigma that each method found in this run, so that the two can be "
        "seen to measure the same entry. The error is sigma_POV over sigma_MC, less one.",
        "",
    ]
    lines += markdown_table(["Quantity", "sigma_POV (ps)", "sigma_MC (ps)", "Error"], sigmas)
    return "\n".join(lines) + "\n"


def write_report(path, cost, points_per_job):
    return jobs.write_atomic(path, report_text(cost, points_per_job))


# ===========================================================================
#  Runs
# ===========================================================================

def grid_point(made, slew_index, load_index):
    slews, loads = len(made.slews_ns), len(made.loads_ff)
    if not 0 <= slew_index < slews:
        raise ProofError(f"slew index {slew_index} lies outside the {slews}-slew grid")
    if not 0 <= load_index < loads:
        raise ProofError(f"load index {load_index} lies outside the {loads}-load grid")
    return float(made.slews_ns[slew_index]), float(made.loads_ff[load_index])


def timed(work, label, copies):
    # Results of these jobs are removed first, so that every job runs and
    # its time is counted.
    for job in work:
        job.cache_path().unlink(missing_ok=True)
    load = os.getloadavg()[0]
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    start = time.perf_counter()
    results = run_jobs(work, label)
    wall = time.perf_counter() - start
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    processor = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    return results, Run(len(work), sum(job.simulations for job in work), copies, wall,
                        processor, load)


def sensitivity_job(config, kit, models_dir, made, cell, corner, slew_index, load_index):
    # The grid and the crossings come from the cell record. The stage
    # centres its time grid on its coarse pass instead, which lies a few
    # picoseconds away (nominal_coarse_ps), well inside the grid's margin.
    tables = clock_to_q.Tables(Stage(config, kit, models_dir, cell, corner))
    tables.slews = [float(value) for value in made.slews_ns]
    tables.loads = [float(value) for value in made.loads_ff]
    tables.centers = [[{quantity: float(made.nominal[quantity][slew][load])
                        for quantity in QUANTITIES} for load in range(len(tables.loads))]
                      for slew in range(len(tables.slews))]
    return tables.gridded(LABEL, slew_index, [load_index], made.pairs)


def deck_jobs(config, kit, made, cell, corner, slew_index, load_index):
    slew_ns, load_ff = grid_point(made, slew_index, load_index)
    centers = {quantity: float(made.nominal[quantity][slew_index][load_index])
               for quantity in QUANTITIES}
    common = montecarlo.deck_arguments(config, kit, cell, corner,
                                       deck.input_files(config, kit, cell))
    work, _ = montecarlo.point_jobs(config, common, f"{LABEL} slew {slew_index} load {load_index}",
                                    slew_ns, load_ff, centers, nominal=False)
    return work


def measure(config, kit, models_dir, cells_dir, cell, corner, command, commit, machine,
            slew_index=SLEW_INDEX, load_index=LOAD_INDEX):
    made = cell_record.read(cells_dir, corner, cell)
    _, arc = arc_of(config, cell)
    if made.arc != arc:
        raise ProofError(f"the cell record of {cell} holds {made.arc}, not {arc}")
    slew_ns, load_ff = grid_point(made, slew_index, load_index)
    part = montecarlo.proof_part(config)

    # propagation
    work = [sensitivity_job(config, kit, models_dir, made, cell, corner, slew_index,
                            load_index)]
    results, propagation = timed(work, "sigma-cost propagation", copies=1)
    sensitivities = central_sensitivities(results[0][0], made.pairs, QUANTITIES)
    sigmas = propagate.pair_sigmas(made.pairs, models_dir)
    sigma_pov = {quantity: 1e3 * math.sqrt(float(propagate.arc_variance(values, sigmas)))
                 for quantity, values in sensitivities.items()}

    # Monte Carlo
    work = deck_jobs(config, kit, made, cell, corner, slew_index, load_index)
    results, montecarlo_run = timed(work, "sigma-cost montecarlo", copies=part["copies"])
    sigma_mc = {quantity: 1e3 * statistics.sample_sigma(
                    [value for result in results for value in result["values"][quantity]])
                for quantity in QUANTITIES}

    record_path = cell_record.path(cell_record.CellRecord, cells_dir, corner, cell)
    return check(Cost(command, commit, machine, cell, corner, arc, slew_index, load_index,
                      slew_ns, load_ff, len(made.pairs), part["samples"],
                      hashlib.sha256(Path(record_path).read_bytes()).hexdigest(),
                      propagation, montecarlo_run, sigma_pov, sigma_mc))


def build(config, kit, models_dir, cells_dir, reports_dir, cell, corner, command, commit,
          machine):
    cost = measure(config, kit, models_dir, cells_dir, cell, corner, command, commit, machine)
    return write_report(Path(reports_dir) / REPORT, cost, config["cells"]["points_per_job"])
