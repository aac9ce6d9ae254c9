# ---------------------------------------------------------------------------
#  constraint.py           setup and hold bench, search and sensitivities
# ---------------------------------------------------------------------------

import math
import shutil
import subprocess
from dataclasses import asdict, dataclass, replace
from pathlib import Path

import numpy as np
from scipy.interpolate import RectBivariateSpline

from zevar import ngspice
from zevar.cells import bench
from zevar.cells.bench import SLEW_SHARE, CellError, instance_line
from zevar.cells.clock_to_q import grid_vector
from zevar.cells.grid import GRID_KEYS, time_grid
from zevar.cells.record import Pair
from zevar.cells.sensitivity import (cell_pairs, chunks, nominal_lines, restore_lines, screen,
                                     set_lines)
from zevar.jobs import die_with_parent, run_jobs
from zevar.kit import Kit

TEMPLATE = bench.SPICE / "constraint.sp"

MODES = ("push_out", "disturbance")
KINDS = ("setup", "hold")

CAPTURED  = "captured"
VIOLATED  = "violated"
UNDECIDED = "undecided"

# Clock cycles of each transient. A preset cycle stores a known value
# before each test, so that a violated test never spoils the next one.
RELAXED_CYCLES = 3
TEST_CYCLES    = 4

# A schedule's reach is rounded up to this step past its furthest offset.
REACH_STEP_NS = 0.1


class ConstraintError(CellError):
    pass


@dataclass(frozen=True)
class Constraint:
    name:   str      # quantity of the record
    kind:   str      # setup or hold
    data:   str      # D edge under test
    output: str      # Q edge of a correct capture in push-out mode
    cycle:  int      # clock cycle of the test in its transient


CONSTRAINTS = (
    Constraint("setup_rise", "setup", "rise", "rise", 2),
    Constraint("setup_fall", "setup", "fall", "fall", 4),
    Constraint("hold_rise",  "hold",  "rise", "fall", 2),
    Constraint("hold_fall",  "hold",  "fall", "rise", 4),
)
QUANTITIES = tuple(constraint.name for constraint in CONSTRAINTS)

# Q edges of the relaxed transient and their cycles
RELAXED_EDGES = (("rise", 2), ("fall", 3))


def of_kind(kind):
    return [constraint for constraint in CONSTRAINTS if constraint.kind == kind]


def by_name(name):
    for constraint in CONSTRAINTS:
        if constraint.name == name:
            return constraint
    raise ConstraintError(f"no constraint named {name}")


# ===========================================================================
#  Schedule
# ===========================================================================

@dataclass(frozen=True)
class Schedule:
    related_ns:     float    # CLK slew
    constrained_ns: float    # D slew
    window_ns:      float    # from the end of a clock ramp to the read of Q
    reach_ns:       float    # furthest a tested D edge lies from its clock
    relaxed_ns:     float    # from a relaxed D edge to the tested reach

    START = 0.1

    @property
    def clock_ramp(self):
        return self.related_ns / SLEW_SHARE

    @property
    def data_ramp(self):
        return self.constrained_ns / SLEW_SHARE

    @property
    def before(self):
        # cycle start to the clock's 50 % crossing: a relaxed D edge, the gap
        # that makes it relaxed, then the reach of a tested edge
        return (self.data_ramp + self.relaxed_ns + self.data_ramp / 2 + self.reach_ns
                + self.clock_ramp / 2)

    @property
    def after(self):
        # the clock's 50 % crossing to the end of its falling ramp, and at
        # least to the end of a tested D edge after the clock
        high = self.clock_ramp / 2 + self.window_ns + self.clock_ramp
        return max(high, self.reach_ns + self.data_ramp)

    @property
    def period(self):
        return self.before + self.after

    def cycle_start(self, k):
        return self.START + (k - 1) * self.period

    def clock_half(self, k):
        return self.cycle_start(k) + self.before

    def clock_rise(self, k):
        return self.clock_half(k) - self.clock_ramp / 2

    def read(self, k):
        return self.clock_half(k) + self.clock_ramp / 2 + self.window_ns

    def relaxed_edge(self, k):
        # 50 % crossing of a relaxed D edge in cycle k
        return self.cycle_start(k) + self.data_ramp / 2

    def stop(self, cycles):
        return self.read(cycles) + 0.001

    @property
    def ramp(self):
        # the clock ramp, as grid.time_grid reads it
        return self.clock_ramp

    def widened(self, times):
        return replace(self, window_ns=self.window_ns * 2 ** times)


def reach_for(offsets):
    # Rounded up, so that a search keeps one schedule while its bracket holds.
    furthest = max(abs(offset) for offset in offsets)
    return REACH_STEP_NS * (math.floor(round(furthest / REACH_STEP_NS, 9)) + 1)


def clock_points(schedule, cycles, vdd):
    points = [(0.0, 0.0)]
    for k in range(1, cycles + 1):
        rise = schedule.clock_rise(k)
        fall = schedule.read(k)
        points += [(rise, 0.0), (rise + schedule.clock_ramp, vdd),
                   (fall, vdd), (fall + schedule.clock_ramp, 0.0)]
    return points


def data_points(schedule, kind, offsets, modes, vdd):
    # D edges as (50 % crossing, level after); setup offsets count before the
    # clock and hold offsets after it, so a larger offset is always safer.
    ramp = schedule.data_ramp
    if kind == "relaxed":
        start, edges = 0, [(schedule.relaxed_edge(2), 1), (schedule.relaxed_edge(3), 0)]
    elif kind == "setup":
        if modes["setup"] != "push_out":
            raise ConstraintError("a flip-flop's setup makes an output edge, so it takes the "
                                  "push_out mode")
        rise, fall = (by_name(name) for name in ("setup_rise", "setup_fall"))
        start = 0
        edges = [(schedule.clock_half(rise.cycle) - offsets["setup_rise"], 1),
                 (schedule.clock_half(fall.cycle) - offsets["setup_fall"], 0)]
    elif kind == "hold":
        rise, fall = (by_name(name) for name in ("hold_rise", "hold_fall"))
        after_rise = schedule.clock_half(rise.cycle) + offsets["hold_rise"]
        after_fall = schedule.clock_half(fall.cycle) + offsets["hold_fall"]
        if modes["hold"] == "push_out":
            # Q stores 1, then 0 against D rising late, then 0 again, then 1
            # against D falling late.
            start = 1
            edges = [(schedule.relaxed_edge(2), 0), (after_rise, 1),
                     (schedule.relaxed_edge(3), 0), (schedule.relaxed_edge(4), 1),
                     (after_fall, 0)]
        else:
            # Q holds 0 while D rises late, stores 1, and holds it while D falls late.
            start = 0
            edges = [(after_rise, 1), (after_fall, 0)]
    else:
        raise ConstraintError(f"no transient of kind {kind}")
    points, level = [(0.0, start * vdd)], start
    for half, after in edges:
        if after == level:
            raise ConstraintError(f"the {kind} transient sets D to {after} twice")
        begin = half - ramp / 2
        if begin <= points[-1][0]:
            raise ConstraintError(f"D edges of the {kind} transient overlap at {half:.6g} ns; "
                                  f"the offsets lie beyond the schedule's reach")
        points += [(begin, level * vdd), (half + ramp / 2, after * vdd)]
        level = after
    return points


def vector(points):
    return "[ " + " ".join(f"{t:.9g}e-9 {v:.6g}" for t, v in points) + " ]"


def expected(constraint, mode):
    # Q before and after a correct test
    if mode == "push_out":
        final = 1 if constraint.output == "rise" else 0
        return 1 - final, final
    stored = 0 if constraint.data == "rise" else 1
    return stored, stored


# ===========================================================================
#  Outcomes
# ===========================================================================

@dataclass(frozen=True)
class Outcome:
    state: str               # captured, violated or undecided
    g:     float = None      # criterion in ns or V, captured only
    delay: float = None      # Q edge from the clock's 50 % crossing, push-out only
    slew:  float = None      # 20 % to 80 % of that edge

    @property
    def passes(self):
        return self.state == CAPTURED and self.g is not None and self.g < 0


def crossings(times, volts, level, rising, start, end):
    # Every crossing of a level in one sense between start and end, by linear
    # interpolation between time points.
    times, volts = np.asarray(times, float), np.asarray(volts, float)
    over = (volts - level) * (1.0 if rising else -1.0)
    found = []
    for index in np.flatnonzero((over[:-1] < 0) & (over[1:] >= 0)):
        at = times[index] + (times[index + 1] - times[index]) * over[index] / (
            over[index] - over[index + 1])
        if start <= at <= end:
            found.append(float(at))
    return found


def final_state(times, volts, read, final, vdd, decided_share):
    if not times[0] <= read <= times[-1]:
        raise ConstraintError(f"the transient ends at {times[-1]:.6g} ns, before the read "
                              f"at {read:.6g} ns")
    end = float(np.interp(read, times, volts))
    if abs(end - final * vdd) <= decided_share * vdd:
        return CAPTURED
    if abs(end - (1 - final) * vdd) <= decided_share * vdd:
        return VIOLATED
    return UNDECIDED


def push_out(times, volts, clock_rise, clock_half, read, rising, vdd, decided_share,
             relaxed_delay=None, degrade=None):
    # g = delay of the expected Q edge minus degrade times its relaxed value.
    # The last crossing counts, so that a glitch that falls back is no edge.
    state = final_state(times, volts, read, 1 if rising else 0, vdd, decided_share)
    if state != CAPTURED:
        return Outcome(state)
    halves = crossings(times, volts, 0.5 * vdd, rising, clock_rise, read)
    if not halves:
        return Outcome(VIOLATED)
    delay = halves[-1] - clock_half
    low = crossings(times, volts, (0.2 if rising else 0.8) * vdd, rising, clock_rise, read)
    high = crossings(times, volts, (0.8 if rising else 0.2) * vdd, rising, clock_rise, read)
    slew = high[-1] - low[-1] if low and high and high[-1] > low[-1] else None
    g = None if relaxed_delay is None else delay - degrade * relaxed_delay
    return Outcome(CAPTURED, g, delay, slew)


def disturbance(times, volts, clock_rise, read, level, vdd, decided_share, share):
    # g = peak excursion of Q from the rail it holds, minus share of VDD
    state = final_state(times, volts, read, level, vdd, decided_share)
    if state != CAPTURED:
        return Outcome(state)
    times, volts = np.asarray(times, float), np.asarray(volts, float)
    inside = (times >= clock_rise) & (times <= read)
    excursion = float(np.max(np.abs(volts[inside] - level * vdd))) if inside.any() else 0.0
    return Outcome(CAPTURED, excursion - share * vdd)


def judge(times, volts, schedule, constraint, mode, settings, vdd, relaxed):
    k = constraint.cycle
    before, final = expected(constraint, mode)
    if mode == "push_out":
        return push_out(times, volts, schedule.clock_rise(k), schedule.clock_half(k),
                        schedule.read(k), final == 1, vdd, settings["decided_share"],
                        relaxed[constraint.output], settings["push_out"]["degrade"])
    if mode == "disturbance":
        return disturbance(times, volts, schedule.clock_rise(k), schedule.read(k), final, vdd,
                           settings["decided_share"],
                           settings["disturbance"]["excursion_share"])
    raise ConstraintError(f"unknown constraint mode {mode}; the modes are {', '.join(MODES)}")


# ===========================================================================
#  Session
# ===========================================================================

class Session:
    # One ngspice process in pipe mode, so that a search decides each offset
    # from the last transient without loading the kit again. Each command
    # batch ends on an echo of a marker, read back before the next batch.
    def __init__(self, text, folder, name="constraint"):
        if shutil.which("ngspice") is None:
            raise ngspice.NgspiceError("ngspice is not on PATH")
        self.folder, self.name = Path(folder), name
        ngspice.spiceinit(self.folder)
        (self.folder / f"{name}.sp").write_text(text)
        self.log = open(self.folder / f"{name}.log", "w")
        self.count = 0
        self.process = subprocess.Popen(["ngspice", "-p"], cwd=self.folder, text=True,
                                        stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                        stderr=subprocess.STDOUT, preexec_fn=die_with_parent)
        self.send([f"source {name}.sp", "set wr_singlescale", "option numdgt=12"])

    def send(self, lines):
        self.count += 1
        marker = f"zevar_done_{self.count}"
        try:
            self.process.stdin.write("\n".join(list(lines) + [f"echo {marker}"]) + "\n")
            self.process.stdin.flush()
        except BrokenPipeError:
            raise ngspice.NgspiceError(f"ngspice of {self.folder / self.name}.sp has "
                                       f"ended") from None
        answer = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                self.log.write("".join(answer))
                raise ngspice.NgspiceError(f"ngspice of {self.folder / self.name}.sp ended "
                                           f"without an answer: "
                                           f"{' | '.join(answer[-6:]).strip()}")
            if line.strip() == marker:
                break
            answer.append(line)
        text = "".join(answer)
        self.log.write(text)
        problems = ngspice.failures(text)
        if problems:
            raise ngspice.NgspiceError(f"ngspice reported on {self.folder / self.name}.sp: "
                                       f"{problems[0]}")
        return text

    def close(self):
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.flush()
            except BrokenPipeError:
                pass
            try:
                self.process.wait(timeout=30)
            except subprocess.TimeoutExpired:
                self.process.kill()
                self.process.wait()
        self.log.close()

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        self.close()


def deck(kit, cell, pins, temp_c, vdd, section, corner, related_ns, constrained_ns, load_ff,
         trtol=None):
    instances = [instance_line(kit, cell, pins, 0), f"cload0    q0     0   {load_ff:.6g}f"]
    return TEMPLATE.read_text().format(
        cell=cell, corner=corner, related_ns=f"{related_ns:.6g}",
        constrained_ns=f"{constrained_ns:.6g}",
        options="" if trtol is None else f"trtol={trtol:g}", kit_models=kit.models_lib,
        section=section, temp_c=temp_c, cell_subckt=kit.cell_subckt(cell).strip(), vdd=vdd,
        instances="\n".join(instances))


# ===========================================================================
#  Transients
# ===========================================================================

class Runs:
    # The transients of one point on an open session.
    def __init__(self, session, schedule, settings, modes, vdd, step_ns, grid_part=None):
        self.session, self.schedule = session, schedule
        self.settings, self.modes, self.vdd = settings, modes, vdd
        self.step_ns, self.grid_part = step_ns, grid_part
        self.transients = 0
        self.widenings = 0
        self.relaxed = None
        self.centers = {}      # transient kind -> Q edges for the time grid

    def _run(self, kind, offsets, schedule):
        cycles = RELAXED_CYCLES if kind == "relaxed" else TEST_CYCLES
        lines = [f"alter @vclk[pwl] = {vector(clock_points(schedule, cycles, self.vdd))}",
                 f"alter @vd[pwl] = "
                 f"{vector(data_points(schedule, kind, offsets, self.modes, self.vdd))}"]
        edges = self.centers.get(kind)
        grid = time_grid(schedule, edges, self.grid_part) if edges and self.grid_part else []
        lines.append(f"alter @vgrid[pwl] = {grid_vector(grid or [schedule.stop(cycles)])}")
        path = f"{self.session.name}_{kind}.txt"
        # a stale file of the last transient must not stand in for this one
        (self.session.folder / path).unlink(missing_ok=True)
        lines += [f"tran {self.step_ns / 4:.6g}n {schedule.stop(cycles):.9g}n 0 "
                  f"{self.step_ns:.6g}n",
                  f"wrdata {path} v(q0)", "destroy all"]
        self.session.send(lines)
        self.transients += 1
        try:
            data = np.loadtxt(self.session.folder / path, ndmin=2)
        except (OSError, ValueError) as error:
            raise ConstraintError(f"the waveform of Q for the {kind} transient cannot be "
                                  f"read: {error}") from None
        if data.shape[1] != 2 or data.shape[0] < 2:
            raise ConstraintError(f"ngspice wrote no waveform of Q for the {kind} transient")
        return data[:, 0] * 1e9, data[:, 1]

    def relaxed_delays(self):
        # Q edges with D far from the clock; undecided runs widen the window
        for times in range(self.settings["widenings"] + 1):
            schedule = self.schedule.widened(times)
            t, q = self._run("relaxed", {}, schedule)
            found = {}
            for edge, k in RELAXED_EDGES:
                found[edge] = push_out(t, q, schedule.clock_rise(k), schedule.clock_half(k),
                                       schedule.read(k), edge == "rise", self.vdd,
                                       self.settings["decided_share"])
            if all(outcome.state != UNDECIDED for outcome in found.values()):
                break
            self.widenings += 1
        else:
            raise ConstraintError(f"copy 0 stays between the rails in the relaxed transient "
                                  f"after {self.settings['widenings']} widenings of the window")
        for edge, outcome in found.items():
            if outcome.state != CAPTURED:
                raise ConstraintError(f"copy 0 did not store its value with relaxed timing "
                                      f"(Q {edge} {outcome.state})")
        self.relaxed = {edge: outcome.delay for edge, outcome in found.items()}
        self.relaxed_slews = {edge: outcome.slew for edge, outcome in found.items()}
        return self.relaxed

    def evaluate(self, kind, offsets):
        # Outcome of each constraint of a kind at its offset, one transient,
        # run again on a doubled window while any of them is undecided.
        if self.relaxed is None:
            raise ConstraintError("the relaxed transient must run before a test")
        names = [constraint.name for constraint in of_kind(kind)]
        for times in range(self.settings["widenings"] + 1):
            schedule = self.schedule.widened(times)
            t, q = self._run(kind, offsets, schedule)
            found = {name: judge(t, q, schedule, by_name(name), self.modes[kind],
                                 self.settings, self.vdd, self.relaxed) for name in names}
            undecided = [name for name, outcome in found.items() if outcome.state == UNDECIDED]
            if not undecided:
                return found
            if times < self.settings["widenings"]:
                self.widenings += 1
        where = ", ".join(f"{name} at {offsets[name] * 1e3:.3f} ps" for name in undecided)
        raise ConstraintError(f"copy 0 stays between the rails ({where}) after "
                              f"{self.settings['widenings']} widenings of the window")


# ===========================================================================
#  Search
# ===========================================================================

@dataclass
class Bracket:
    low:       float            # failing offset
    high:      float            # passing offset
    g_low:     float = None     # None where the low end was violated
    g_high:    float = None
    kept:      str = None       # end kept by the last step, for the Illinois rule

    @property
    def width(self):
        return self.high - self.low

    def next(self):
        # Regula falsi with the Illinois rule where both ends carry g, and a
        # bisection toward a violated end.
        if self.g_low is None or self.g_high is None:
            return 0.5 * (self.low + self.high)
        guess = self.high - self.g_high * (self.high - self.low) / (self.g_high - self.g_low)
        # keep the guess off the ends, so that the bracket always shrinks
        margin = 0.01 * self.width
        return min(max(guess, self.low + margin), self.high - margin)

    def take(self, offset, outcome):
        if outcome.passes:
            self.high, self.g_high = offset, outcome.g
            if self.kept == "low" and self.g_low is not None:
                self.g_low /= 2.0
            self.kept = "low"
        else:
            self.low, self.g_low = offset, outcome.g if outcome.state == CAPTURED else None
            if self.kept == "high" and self.g_high is not None:
                self.g_high /= 2.0
            self.kept = "high"


def search(evaluate, names, bracket_ns, tolerance_ns, iterations, expansions):
    # evaluate({name: offset}) -> {name: Outcome}, one transient for all
    # names. Each name's bracket is first checked at both ends and grown by
    # its width where an end lies on the wrong side; then it narrows until it
    # is tolerance_ns wide. Returns name -> (offset, outcome) at the passing end.
    low, high = bracket_ns
    if not low < high:
        raise ConstraintError(f"the bracket {low} to {high} ns does not rise")
    ends = {name: [low, high] for name in names}
    count = {"transients": 0, "expansions": 0}

    def run(offsets):
        if count["transients"] >= iterations:
            raise ConstraintError(f"the search of {', '.join(names)} did not close within "
                                  f"{iterations} transients")
        count["transients"] += 1
        return evaluate(offsets)

    # bracket ends, grown until they straddle the constraint
    known = {name: {} for name in names}
    while True:
        for side in (0, 1):
            wanted = {name: ends[name][side] for name in names
                      if ends[name][side] not in known[name]}
            if wanted:
                offsets = {name: wanted.get(name, ends[name][1]) for name in names}
                found = run(offsets)
                for name in wanted:
                    known[name][wanted[name]] = found[name]
        grown = False
        for name in names:
            first, last = ends[name]
            width = last - first
            if not known[name][last].passes:
                ends[name] = [last, last + width]
                grown = True
            elif known[name][first].passes:
                ends[name] = [first - width, first]
                grown = True
        if not grown:
            break
        count["expansions"] += 1
        if count["expansions"] > expansions:
            raise ConstraintError(f"the bracket of {', '.join(names)} does not hold the "
                                  f"constraint after {expansions} expansions from {low} to "
                                  f"{high} ns")
    brackets = {}
    for name in names:
        first, last = ends[name]
        outcome_low, outcome_high = known[name][first], known[name][last]
        brackets[name] = Bracket(first, last,
                                 outcome_low.g if outcome_low.state == CAPTURED else None,
                                 outcome_high.g)
    outcomes = {name: known[name][ends[name][1]] for name in names}

    # narrowing, all open names in one transient
    while True:
        open_names = [name for name in names if brackets[name].width > tolerance_ns]
        if not open_names:
            break
        offsets = {name: brackets[name].next() if name in open_names else brackets[name].high
                   for name in names}
        found = run(offsets)
        for name in open_names:
            brackets[name].take(offsets[name], found[name])
            if found[name].passes:
                outcomes[name] = found[name]
    return ({name: (brackets[name].high, outcomes[name]) for name in names},
            dict(count, brackets={name: [brackets[name].low, brackets[name].high]
                                  for name in names}))


# ===========================================================================
#  Implicit differentiation
# ===========================================================================

def settled(difference, first_step, share, allowance, reductions):
    # difference(step) -> {name: derivative by a central difference of that
    # step, or None where the step spoilt the capture}. The step is halved,
    # or quartered while it spoils a capture, until a smaller step moves each
    # derivative by less than share of itself or by less than allowance(name,
    # value, step), the change that the noise of the criterion makes at that
    # step. Returns name -> (derivative, step over the first step, change).
    result, previous, step = {}, {}, first_step
    for _ in range(reductions + 1):
        current = difference(step)
        for name, value in current.items():
            if name in result or value is None or name not in previous:
                continue
            change = abs(value - previous[name])
            if change <= max(share * abs(value), allowance(name, value, step)):
                result[name] = (value, step / first_step, change)
        if len(result) == len(current):
            return result
        previous = {name: value for name, value in current.items() if value is not None}
        spoilt = any(value is None for name, value in current.items() if name not in result)
        step /= 4.0 if spoilt else 2.0
    unsettled = sorted(set(current) - set(result))
    raise ConstraintError(f"the derivative of {', '.join(unsettled)} moves by more than "
                          f"{share:.0%} after {reductions} reductions of the step")


def null_move(start, end, slopes):
    # greatest move of a constraint between two runs at the same values, in
    # ns, as g's move over its slope
    return max(abs(end[name] - start[name]) / abs(slopes[name])
               if end[name] is not None else math.inf for name in start)


def settle_bound(terms):
    # (ds/dp times sigma, change accepted at its settled step) of each pair:
    # the root sum of squares of the changes over the sigma of the terms
    total = math.sqrt(sum(term ** 2 for term, _ in terms))
    if not total > 0:
        raise ConstraintError("a constraint has no variance at a point")
    return math.sqrt(sum(change ** 2 for _, change in terms)) / total


def followed_difference(evaluate, step, estimate, slope_s):
    # evaluate(sign, moves) -> {name: g or None} with the pair at its nominal
    # value plus sign times step and each offset moved by moves[name]. Each
    # end's constraint is the moved offset plus one Newton step on g, and
    # ds/dp their central difference.
    ends = {}
    for sign in (+1, -1):
        moves = {name: sign * estimate[name] * step for name in estimate}
        g = evaluate(sign, moves)
        ends[sign] = {name: None if g[name] is None
                      else moves[name] - g[name] / slope_s[name] for name in estimate}
    return {name: None if ends[+1][name] is None or ends[-1][name] is None
            else (ends[+1][name] - ends[-1][name]) / (2 * step) for name in estimate}


def offset_sensitivity(slope_g_p, slope_g_s):
    # ds/dp = -(dg/dp) / (dg/ds) at the constraint, where g(s, p) = 0
    if not slope_g_s < 0:
        raise ConstraintError(f"the criterion does not fall with the offset at the "
                              f"constraint (dg/ds {slope_g_s:.4g})")
    return -slope_g_p / slope_g_s


# ===========================================================================
#  Jobs
# ===========================================================================

def _open(folder, kit, pdk_root, netlists, cell, pins, temp_c, vdd, section, corner,
          related_ns, constrained_ns, load_ff, settings, trtol):
    kit = Kit(kit, pdk_root, netlists=netlists)
    text = deck(kit, cell, pins, temp_c, vdd, section, corner, related_ns, constrained_ns,
                load_ff, trtol)
    return Session(text, folder)


def search_point(session, related_ns, constrained_ns, settings, modes, vdd, step_ns, part,
                 start=None, half_width_ns=None):
    # Constraints of one point on an open session: one relaxed run that setup
    # and hold share, then one search a kind. With start, each constraint's
    # bracket lies half_width_ns either side of its own start; without, the
    # configured brackets hold for all.
    result = {"constraints": {}, "delays": {}, "slews": {}, "search": {}}
    if start is None:
        reach = [end for kind in KINDS for end in settings[f"{kind}_bracket_ns"]]
    else:
        reach = [start[name] + side * half_width_ns for name in QUANTITIES for side in (-1, 1)]
    schedule = Schedule(related_ns, constrained_ns, settings["window_ns"], reach_for(reach),
                        settings["relaxed_ns"])
    runs = Runs(session, schedule, settings, modes, vdd, step_ns)
    # The search runs on the fixed time grid of the sensitivities, fine
    # where Q crosses at the constraint, so that g is zero there on their
    # transients too. Left to its own steps g jumps by about 1 ps on a
    # steep hold criterion, a 0.07 ps jump of the constraint.
    coarse = runs.relaxed_delays()
    runs.grid_part = part
    runs.centers = centers_of(expected_delays(coarse, runs.relaxed_slews, settings), modes)
    result["relaxed"] = runs.relaxed_delays()
    result["relaxed_slews"] = runs.relaxed_slews
    for kind in KINDS:
        before = (runs.transients, runs.widenings)
        names = [constraint.name for constraint in of_kind(kind)]
        centre = {name: 0.0 if start is None else start[name] for name in names}

        def evaluate(relative, kind=kind, centre=centre):
            # the schedule follows the bracket as it grows
            offsets = {name: centre[name] + value for name, value in relative.items()}
            needed = reach_for(list(offsets.values()))
            if needed > runs.schedule.reach_ns:
                runs.schedule = replace(runs.schedule, reach_ns=needed)
            return runs.evaluate(kind, offsets)

        bracket = settings[f"{kind}_bracket_ns"] if start is None else \
            (-half_width_ns, half_width_ns)
        found, history = search(evaluate, names, bracket, settings["tolerance_ps"] * 1e-3,
                                settings["iterations"], settings["expansions"])
        for name, (offset, outcome) in found.items():
            result["constraints"][name] = centre[name] + offset
            result["delays"][name] = outcome.delay
            result["slews"][name] = outcome.slew
        result["search"][kind] = dict(history, widenings=runs.widenings - before[1])
    result["transients"] = runs.transients
    result["widenings"] = runs.widenings
    return result


def search_job(folder, kit, pdk_root, netlists, inputs, cell, pins, temp_c, vdd, section,
               corner, related_ns, constrained_ns, load_ff, settings, modes, step_ns, trtol,
               part, lines=()):
    # Constraints of one point from the configured brackets. lines run
    # before the first transient, such as the step of a pair.
    with _open(folder, kit, pdk_root, netlists, cell, pins, temp_c, vdd, section, corner,
               related_ns, constrained_ns, load_ff, settings, trtol) as session:
        if lines:
            session.send(lines)
        return search_point(session, related_ns, constrained_ns, settings, modes, vdd,
                            step_ns, part)


def row_job(folder, kit, pdk_root, netlists, inputs, cell, pins, temp_c, vdd, section, corner,
            related_ns, constrained_ns, starts, load_ff, settings, modes, step_ns, trtol, part):
    # Constraints at one clock slew and several data slews on one session, so
    # that the kit loads once a row. The first point is searched around its
    # predicted start, each later one around the constraint of the point
    # before it moved by the predicted change, in a narrower bracket.
    found = []
    with _open(folder, kit, pdk_root, netlists, cell, pins, temp_c, vdd, section, corner,
               related_ns, constrained_ns[0], load_ff, settings, trtol) as session:
        for number, (data_ns, predicted) in enumerate(zip(constrained_ns, starts)):
            if number == 0:
                start, half_width = predicted, settings["predicted_half_width_ps"] * 1e-3
            else:
                before, last = starts[number - 1], found[-1]["constraints"]
                start = {name: last[name] + predicted[name] - before[name]
                         for name in QUANTITIES}
                half_width = settings["following_half_width_ps"] * 1e-3
            try:
                result = search_point(session, related_ns, data_ns, settings, modes, vdd,
                                      step_ns, part, start, half_width)
            except ConstraintError as error:
                # a start far off the constraint runs out of expansions, so the
                # point is searched again from the configured brackets
                try:
                    result = search_point(session, related_ns, data_ns, settings, modes,
                                          vdd, step_ns, part)
                except ConstraintError as again:
                    starts_ps = ", ".join(f"{name} {value * 1e3:.2f} ps"
                                          for name, value in start.items())
                    raise ConstraintError(
                        f"CLK {related_ns:.4g} ns and D {data_ns:.4g} ns: around the "
                        f"starts ({starts_ps}) {error}; from the configured brackets "
                        f"{again}") from None
                result["search"]["retried"] = str(error)
            result["search"]["start"] = start
            found.append(result)
    return found


def sensitivity_job(folder, kit, pdk_root, netlists, inputs, cell, pins, temp_c, vdd, section,
                    corner, related_ns, constrained_ns, load_ff, settings, modes, step_ns,
                    trtol, part, nominal, pairs, null_step_ps):
    # dg/ds at the constraint, then ds/dp = -(dg/dp)/(dg/ds) of each pair,
    # each with its step halved until the derivative settles
    pairs = [Pair(**pair) for pair in pairs]
    offsets = nominal["constraints"]
    schedule = Schedule(related_ns, constrained_ns, settings["window_ns"],
                        reach_for(list(offsets.values())) + REACH_STEP_NS,
                        settings["relaxed_ns"])
    # spread of a constraint between two runs, in ns
    share, noise = settings["settle_share"], settings["noise_ps"] * 1e-3
    follow = settings["follow_ps"] * 1e-3
    reductions = settings["reductions"]
    where = f"CLK {related_ns:.4g} ns and D {constrained_ns:.4g} ns"
    with _open(folder, kit, pdk_root, netlists, cell, pins, temp_c, vdd, section, corner,
               related_ns, constrained_ns, load_ff, settings, trtol) as session:
        session.send(nominal_lines(pairs, 0))
        # Every handle is set to its restore value before the nominal run:
        # the first altermod of a model copy moves g by up to 0.002 ps, and
        # later restores return to the set value exactly.
        session.send([line for index, pair in enumerate(pairs)
                      for line in restore_lines(pair, index, 0)])
        run = Runs(session, schedule, settings, modes, vdd, step_ns, part)
        run.centers = centers_of(nominal, modes)

        def criterion(shift=0.0, relaxed=True):
            # g of every constraint at the nominal offsets moved by shift, one
            # move for all or a move by name, None where the test did not capture
            if relaxed:
                run.relaxed_delays()
            moves = shift if isinstance(shift, dict) else {name: shift for name in QUANTITIES}
            found = {}
            for kind in KINDS:
                names = [constraint.name for constraint in of_kind(kind)]
                outcomes = run.evaluate(kind, {name: offsets[name] + moves[name]
                                               for name in names})
                found.update({name: outcome.g if outcome.state == CAPTURED else None
                              for name, outcome in outcomes.items()})
            return found

        start = criterion()
        spoilt = [name for name, value in start.items() if value is None]
        if spoilt:
            raise ConstraintError(f"{', '.join(spoilt)} did not capture at the nominal "
                                  f"constraint, at {where}")

        def by_offset(step):
            # the pairs stand at their nominal values, so the relaxed run holds
            up, down = criterion(+step, False), criterion(-step, False)
            return {name: None if up[name] is None or down[name] is None
                    else (up[name] - down[name]) / (2 * step) for name in QUANTITIES}

        # g's own noise is the constraint's times the slope
        by_offsets = settled(by_offset, settings["offset_step_ps"] * 1e-3, share,
                             lambda name, value, step: noise * abs(value) / step, reductions)
        slope_s = {name: value for name, (value, _, _) in by_offsets.items()}
        for name, value in slope_s.items():
            if not value < 0:
                raise ConstraintError(f"the criterion of {name} does not fall with the "
                                      f"offset at the constraint (dg/ds {value:.4g}), at "
                                      f"{where}")

        terms, steps, changes = ({name: [] for name in QUANTITIES} for _ in range(3))
        for index, pair in enumerate(pairs):
            def by_pair(step, index=index, pair=pair):
                found = {}
                for sign in (+1, -1):
                    session.send([f"let step_value = nominal_{index} "
                                  f"{'+' if sign > 0 else '-'} {float(step)!r}"]
                                 + set_lines(pair, 0, "step_value"))
                    found[sign] = criterion()
                session.send(restore_lines(pair, index, 0))
                return {name: None if found[+1][name] is None or found[-1][name] is None
                        else offset_sensitivity((found[+1][name] - found[-1][name]) / (2 * step),
                                                slope_s[name])
                        for name in QUANTITIES}

            try:
                slope_p = settled(by_pair, pair.sigma, share,
                                  lambda name, value, step: noise / step, reductions)
            except ConstraintError as error:
                raise ConstraintError(f"{pair.name} at {where}: {error}") from None

            # A derivative that settled only within the criterion's noise at a
            # reduced step came from a step that a steep criterion forced,
            # where the constraint moves far under the full step. Those
            # constraints are stepped again with their offsets following the
            # estimate, so that the full step keeps its capture. A term under
            # follow_ps is left as it is, because its change is a small share
            # of any sigma and the second pass costs at least twelve transients.
            loose = {name: value for name, (value, ratio, change) in slope_p.items()
                     if ratio < 1 and change > share * abs(value)
                     and abs(value) * pair.sigma >= follow}
            if loose:
                def by_following(step, index=index, pair=pair, estimate=loose):
                    def evaluate(sign, moves):
                        session.send([f"let step_value = nominal_{index} "
                                      f"{'+' if sign > 0 else '-'} {float(step)!r}"]
                                     + set_lines(pair, 0, "step_value"))
                        return criterion({name: moves.get(name, 0.0) for name in QUANTITIES})
                    # restored even when a run fails, so that the next pair
                    # starts from the nominal values
                    try:
                        return followed_difference(evaluate, step, estimate, slope_s)
                    finally:
                        session.send(restore_lines(pair, index, 0))

                try:
                    followed = settled(by_following, pair.sigma, share,
                                       lambda name, value, step: noise / step, reductions)
                except ConstraintError:
                    followed = {}
                for name, found in followed.items():
                    if found[2] < slope_p[name][2]:
                        slope_p[name] = found
            for name in QUANTITIES:
                terms[name].append(slope_p[name][0])
                steps[name].append(slope_p[name][1])
                changes[name].append(slope_p[name][2])

        # null step after every restore, as a move of the constraint itself
        end = criterion()
        moved = null_move(start, end, slope_s) * 1e3
        if moved > null_step_ps:
            raise ConstraintError(f"the null step moved a constraint by {moved:.4f} ps, more "
                                  f"than {null_step_ps} ps, at {where}, so a restore did not "
                                  f"hold")
    return {"sensitivities": terms,
            "slopes": slope_s,
            "offset_steps": {name: step for name, (_, step, _) in by_offsets.items()},
            "pair_steps": steps,
            "pair_changes": changes,
            "criterion_ps": {name: start[name] * 1e3 for name in QUANTITIES},
            "null_ps": moved,
            "transients": run.transients,
            "widenings": run.widenings}


def expected_delays(relaxed, slews, settings):
    # Q edges as a push-out at the constraint would make them
    degrade = settings["push_out"]["degrade"]
    return {"relaxed": relaxed, "relaxed_slews": slews,
            "delays": {c.name: degrade * relaxed[c.output] for c in CONSTRAINTS},
            "slews":  {c.name: slews[c.output] for c in CONSTRAINTS}}


def centers_of(nominal, modes):
    # Q edges around which each transient's time grid is fine
    relaxed, slews = nominal["relaxed"], nominal["relaxed_slews"]
    centers = {"relaxed": [(k, relaxed[edge], slews[edge]) for edge, k in RELAXED_EDGES]}
    for kind in KINDS:
        edges = []
        for constraint in of_kind(kind):
            delay = nominal["delays"].get(constraint.name)
            slew = nominal["slews"].get(constraint.name)
            if modes[kind] != "push_out" or not delay or not slew:
                # a held output has no edge; the relaxed one of that sense stands in
                sense = constraint.output
                delay, slew = relaxed[sense], slews[sense]
            edges.append((constraint.cycle, delay, slew))
        centers[kind] = edges
    return centers


# ===========================================================================
#  Tables and sensitivities of the arc
# ===========================================================================

def predicted_starts(sensitivity_related, sensitivity_constrained, values, related,
                     constrained):
    # Constraints at the table's slews from those at the sensitivity grid, by
    # a spline of up to third order in the logarithm of both slews. Only the
    # search's bracket is centred on it, so its error costs transients, not
    # accuracy.
    axes = [np.log(sensitivity_related), np.log(sensitivity_constrained)]
    order = [min(3, len(axis) - 1) for axis in axes]
    spline = RectBivariateSpline(*axes, np.asarray(values, float), kx=order[0], ky=order[1],
                                 s=0)
    return spline(np.log(related), np.log(constrained))


def measure_arc(stage, arc):
    part, settings = stage.part, stage.part["constraint"]
    modes = {kind: settings[f"{kind}_mode"] for kind in KINDS}
    for kind, mode in modes.items():
        if mode not in MODES:
            raise ConstraintError(f"cells.constraint.{kind}_mode is {mode!r}, not one of "
                                  f"{', '.join(MODES)}")
    related, constrained = settings["related_slews_ns"], settings["constrained_slews_ns"]
    # The nominal tables take every slew of the two axes, the sensitivities
    # the slews of the sensitivity grid, which the table grid holds.
    simulated = []
    for kind, table_axis in (("related", related), ("constrained", constrained)):
        axis = settings[f"sensitivity_{kind}_ns"]
        if any(value not in table_axis for value in axis):
            raise ConstraintError(f"cells.constraint.sensitivity_{kind}_ns {axis} are not "
                                  f"slews of {kind}_slews_ns")
        simulated.append([table_axis.index(value) for value in axis])
    # Q load of the constraint benches: the lightest load of the delay
    # tables, at which signoff simulates setup and hold too.
    load_ff = part["load_min_ff"]
    points = [(r, c) for r in range(len(related)) for c in range(len(constrained))]
    grid_points = [(r, c) for r in simulated[0] for c in simulated[1]]
    common = dict(stage.conditions(), load_ff=load_ff, settings=settings, modes=modes,
                  step_ns=part["fine_step_ns"], trtol=part["trtol"])

    def where(point):
        return dict(related_ns=related[point[0]], constrained_ns=constrained[point[1]])

    def label(point):
        return f"{related[point[0]]:.6g}/{constrained[point[1]]:.6g}"

    grid_part = {key: part[key] for key in GRID_KEYS}

    # nominal constraints of the sensitivity grid from the configured brackets
    searches = run_jobs([stage.job(BENCH, f"constraint/search/{label(point)}", search_job,
                                   dict(common, **where(point), part=grid_part), simulations=6)
                         for point in grid_points], "cells constraint search")
    nominal = dict(zip(grid_points, searches))

    # the rest of the table a clock slew at a time, around predicted starts
    predicted = {name: predicted_starts(
                     [related[r] for r in simulated[0]], [constrained[c] for c in simulated[1]],
                     [[nominal[(r, c)]["constraints"][name] for c in simulated[1]]
                      for r in simulated[0]], related, constrained)
                 for name in QUANTITIES}
    rows = [(r, [c for c in range(len(constrained)) if (r, c) not in nominal])
            for r in range(len(related))]
    rows = [(r, columns) for r, columns in rows if columns]
    jobs = [stage.job(BENCH, f"constraint/row/{related[r]:.6g}", row_job,
                      dict(common, related_ns=related[r],
                           constrained_ns=[constrained[c] for c in columns],
                           starts=[{name: float(predicted[name][r, c]) for name in QUANTITIES}
                                   for c in columns], part=grid_part),
                      simulations=6 * len(columns))
            for r, columns in rows]
    for (r, columns), found in zip(rows, run_jobs(jobs, "cells constraint table")):
        nominal.update({(r, c): result for c, result in zip(columns, found)})

    pairs = cell_pairs(stage.kit, stage.cell, stage.models_dir, stage.section)
    at = {point: {"sensitivities": {name: [] for name in QUANTITIES}, "parts": []}
          for point in grid_points}

    def sensitivities(chosen_points, chosen_pairs, label_text):
        # At least the nominal and null runs, two steps of the offset and two
        # of each pair, each step a relaxed, a setup and a hold transient.
        plan = [(point, group) for point in chosen_points
                for group in chunks(list(range(len(chosen_pairs))), settings["pairs_per_job"])]
        jobs = [stage.job(BENCH, f"constraint/{label_text}/{label(point)}/"
                                 f"{group[0]}-{group[-1]}", sensitivity_job,
                          dict(common, **where(point), part=grid_part, nominal=nominal[point],
                               pairs=[asdict(chosen_pairs[index]) for index in group],
                               null_step_ps=part["null_step_ps"]),
                          simulations=6 + 8 + 12 * len(group))
                for point, group in plan]
        for (point, group), result in zip(plan, run_jobs(jobs, f"cells constraint {label_text}")):
            for name in QUANTITIES:
                at[point]["sensitivities"][name] += result["sensitivities"][name]
            at[point]["parts"].append((result, [chosen_pairs[index] for index in group]))

    # screening at the corners with every pair
    last_r, last_c = len(related) - 1, len(constrained) - 1
    corners = [(0, 0), (0, last_c), (last_r, 0), (last_r, last_c)]
    sensitivities(corners, pairs, "screening")
    terms = {name: [[(value * pair.sigma) ** 2
                     for value, pair in zip(at[point]["sensitivities"][name], pairs)]
                    for point in corners]
             for name in QUANTITIES}
    kept_indices, dropped = screen(terms, part["screen_share"])
    kept = [pairs[index] for index in kept_indices]
    for point in corners:
        at[point]["sensitivities"] = {name: [at[point]["sensitivities"][name][index]
                                             for index in kept_indices]
                                      for name in QUANTITIES}

    # every other point of the sensitivity grid with the kept pairs
    sensitivities([point for point in grid_points if point not in corners], kept,
                  "sensitivities")

    def table(value, chosen=None):
        # a table on the whole grid, or on the sensitivity grid
        rows_of, columns_of = chosen or (range(len(related)), range(len(constrained)))
        return [[value((r, c)) for c in columns_of] for r in rows_of]

    def grid_table(value):
        return table(value, simulated)

    def parts(point):
        return [result for result, _ in at[point]["parts"]]

    def accepted(point, name):
        # share of sigma that the changes accepted at the settled steps make
        return settle_bound([(result["sensitivities"][name][number] * pair.sigma,
                              result["pair_changes"][name][number] * pair.sigma)
                             for result, group in at[point]["parts"]
                             for number, pair in enumerate(group)])

    counts = {"search": sum(nominal[point]["transients"] for point in points),
              "sensitivities": sum(result["transients"] for point in grid_points
                                   for result in parts(point)),
              "widenings": sum(nominal[point]["widenings"] for point in points)
              + sum(result["widenings"] for point in grid_points for result in parts(point))}
    bound = {name: max(accepted(point, name) for point in grid_points) for name in QUANTITIES}
    print(f"{stage.name} {arc}: {len(kept)} of {len(pairs)} pairs kept, dropped share "
          + ", ".join(f"{name} {dropped[name]:.3%}" for name in QUANTITIES), flush=True)
    print(f"{stage.name} {arc}: {counts['search']} search transients at {len(points)} points "
          f"and {counts['sensitivities']} sensitivity transients at {len(grid_points)}, "
          f"{counts['widenings']} widenings; changes accepted at the settled steps, share of "
          f"sigma at most " + ", ".join(f"{name} {bound[name]:.3%}" for name in QUANTITIES),
          flush=True)
    return {
        "constraint_related_ns":     related,
        "constraint_constrained_ns": constrained,
        "constraint_sensitivity_related_ns":     [related[r] for r in simulated[0]],
        "constraint_sensitivity_constrained_ns": [constrained[c] for c in simulated[1]],
        "constraint_load_ff":        load_ff,
        "constraint_modes":          modes,
        "constraints":               {name: table(lambda point, name=name:
                                                  nominal[point]["constraints"][name])
                                      for name in QUANTITIES},
        "constraint_relaxed":        {edge: table(lambda point, edge=edge:
                                                  nominal[point]["relaxed"][edge])
                                      for edge, _ in RELAXED_EDGES},
        "constraint_search":         {"transients": counts,
                                      "points": {label(point): nominal[point]["search"]
                                                 for point in points}},
        "constraint_pairs":          kept,
        "constraint_sensitivities":  {name: [grid_table(lambda point, number=number, name=name:
                                                        at[point]["sensitivities"][name][number])
                                             for number in range(len(kept))]
                                      for name in QUANTITIES},
        "constraint_differentiation": {
            "slopes":       {name: grid_table(lambda point, name=name: float(np.mean(
                                 [result["slopes"][name] for result in parts(point)])))
                             for name in QUANTITIES},
            "offset_steps": {name: grid_table(lambda point, name=name: min(
                                 result["offset_steps"][name] for result in parts(point)))
                             for name in QUANTITIES},
            "pair_steps":   {name: grid_table(lambda point, name=name: min(
                                 step for result in parts(point)
                                 for step in result["pair_steps"][name]))
                             for name in QUANTITIES},
            "settle_bound": bound,
            "null_ps":      max(result["null_ps"] for point in grid_points
                                for result in parts(point)),
        },
        "constraint_screening": {
            "corners":       [[related[r], constrained[c]] for r, c in corners],
            "share":         part["screen_share"],
            "pairs":         [{"name": pair.name, "sigma": pair.sigma,
                               "terms_ns2": {name: [row[index] for row in terms[name]]
                                             for name in QUANTITIES}}
                              for index, pair in enumerate(pairs)],
            "kept":          [pair.name for pair in kept],
            "dropped_share": dropped,
        },
    }


# ===========================================================================
#  Registration
# ===========================================================================

BENCH = bench.register(bench.Bench(
    name="constraint",
    template=TEMPLATE,
    measures=QUANTITIES,
    groups=("setup_rising", "hold_rising", "rise_constraint", "fall_constraint",
            "ocv_sigma_rise_constraint", "ocv_sigma_fall_constraint"),
    run=measure_arc,
    arc="{data}_setup_hold_{clock}_rise",
    sources=tuple(Path(__file__).with_name(name)
                  for name in ("bench.py", "constraint.py", "clock_to_q.py", "grid.py",
                               "sensitivity.py")),
))
