# ---------------------------------------------------------------------------
#  pulse_width.py          clock min pulse width, high and low, by search
# ---------------------------------------------------------------------------

from dataclasses import dataclass
from pathlib import Path

import numpy as np

from zevar import ngspice
from zevar.cells import bench
from zevar.cells.bench import SLEW_SHARE, SUPPLY_PINS, BenchError, CellError, pwl
from zevar.cells.constraint import Session
from zevar.jobs import run_jobs
from zevar.kit import Kit

TEMPLATE = bench.SPICE / "pulse_width.sp"

SENSES = ("high", "low")     # clock level of the pulse
EDGES  = ("rise", "fall")    # Q edges that each pulse width must launch

# A capture may push Q out by the kit's violation_delay_degrade_pct of 10.
PUSH_OUT = 1.10

# Share of VDD within which Q must stand on its new rail at the end.
RAIL_SHARE = 0.10

# schedule
DATA_SLEW_NS = 0.05      # fast data edge, settled long before the pulse
DATA_LEAD_NS = 1.0       # data edge to the start of the pulse's first ramp
SETTLE_NS    = 1.5       # Q at the lightest load settles after its clock edge
START_NS     = 0.1

# search
LEAST_NS     = 0.01      # low end of the first bracket, must not capture
PROBES       = 8         # widths simulated between the bracket ends
ITERATIONS   = 5
TOLERANCE_NS = 0.001     # bracket width at the end

# The time step is a tenth of the clock ramp and at least 5 ps. At a 0.01 ns
# slew a tenth of the ramp over the whole transient nearly doubled the run
# and moved no Q delay by more than 0.2 ps.
LEAST_STEP_NS = 0.005
MOST_STEP_NS  = 0.02


# ===========================================================================
#  Schedule
# ===========================================================================

@dataclass(frozen=True)
class Schedule:
    # Five slots of equal length. The first sets Q low with a relaxed pulse,
    # the second raises D and tries the pulse under test, the third captures
    # D with a relaxed pulse whatever the second did, and the fourth and
    # fifth do the same for a falling D.
    sense: str
    slew_ns: float
    vdd: float

    @property
    def ramp(self):
        return self.slew_ns / SLEW_SHARE

    @property
    def relaxed(self):
        # widest pulse, Q settled before its second edge
        return self.ramp + SETTLE_NS

    @property
    def slot(self):
        return DATA_LEAD_NS + self.ramp + self.relaxed + SETTLE_NS

    def start(self, slot):
        return START_NS + slot * self.slot

    def first_edge(self, slot):
        # 50 % crossing of the pulse's first edge
        return self.start(slot) + DATA_LEAD_NS + self.ramp / 2.0

    def launch(self, slot, width):
        # the rising clock edge that launches Q, first or second of the pulse
        return self.first_edge(slot) + (0.0 if self.sense == "high" else width)

    @property
    def stop(self):
        return self.start(5)

    @property
    def rest(self):
        # clock level between pulses
        return 0.0 if self.sense == "high" else self.vdd


def pulse_points(rest, other, middle, width, ramp):
    # Straight ramps crossing 50 % at middle and middle + width. A pulse
    # narrower than its ramp turns before reaching the other rail.
    if width >= ramp:
        return [(middle - ramp / 2.0, rest), (middle + ramp / 2.0, other),
                (middle + width - ramp / 2.0, other), (middle + width + ramp / 2.0, rest)]
    peak = rest + (other - rest) * (ramp + width) / (2.0 * ramp)
    return [(middle - ramp / 2.0, rest), (middle + width / 2.0, peak),
            (middle + width + ramp / 2.0, rest)]


def clock_points(schedule, width):
    rest = schedule.rest
    other = schedule.vdd - rest
    points = [(0.0, rest)]
    for slot in range(5):
        wide = slot in (0, 2, 4)
        points += pulse_points(rest, other, schedule.first_edge(slot),
                               schedule.relaxed if wide else width, schedule.ramp)
    return points


def clock_pwl(schedule, width):
    return pwl(clock_points(schedule, width))


def clock_vector(schedule, width):
    # the clock as alter takes it, in seconds
    return "[ " + " ".join(f"{t:.9g}e-9 {v:.6g}"
                           for t, v in clock_points(schedule, width)) + " ]"


def data_pwl(schedule):
    ramp = DATA_SLEW_NS / SLEW_SHARE
    up, down = schedule.start(1), schedule.start(3)
    return pwl([(0.0, 0.0), (up, 0.0), (up + ramp, schedule.vdd),
                (down, schedule.vdd), (down + ramp, 0.0)])


# ===========================================================================
#  Deck
# ===========================================================================

def instance_line(kit, cell, pins, copy, clock, data, supply):
    # one copy on its own output and the given clock, data and supply nodes
    nodes = []
    for port in kit.cell_ports(cell):
        if port == pins["clock"]:
            nodes.append(clock)
        elif port == pins["data"]:
            nodes.append(data)
        elif port == pins["output"]:
            nodes.append(f"q{copy}")
        elif port in SUPPLY_PINS:
            nodes.append(supply if SUPPLY_PINS[port] == "vpwr" else "vgnd")
        else:
            raise BenchError(f"{cell} port {port} has no connection in the bench")
    return f"xdut{copy:<4d} {' '.join(nodes)}  {cell}"


def measure_lines(schedule, copy):
    q, half = f"v(q{copy})", 0.5 * schedule.vdd
    return [
        f"meas tran low{copy} find {q} at={schedule.start(1):.6g}n",
        f"meas tran up{copy} when {q}={half} rise=1 td={schedule.start(1):.6g}n",
        f"meas tran end_up{copy} find {q} at={schedule.start(2):.6g}n",
        f"meas tran high{copy} find {q} at={schedule.start(3):.6g}n",
        f"meas tran down{copy} when {q}={half} fall=1 td={schedule.start(3):.6g}n",
        f"meas tran end_down{copy} find {q} at={schedule.start(4):.6g}n",
    ]


def step_ns(schedule):
    return min(max(schedule.ramp / 10.0, LEAST_STEP_NS), MOST_STEP_NS)


def deck(kit, cell, pins, temp_c, vdd, section, corner, sense, slew_ns, copies, load_ff):
    # copy 0 has the relaxed pulse, each further copy a width set before
    # each transient
    if sense not in SENSES:
        raise BenchError(f"no clock pulse is {sense}")
    schedule = Schedule(sense, slew_ns, vdd)
    clocks, instances = [], []
    for copy in range(copies):
        clocks.append(f"vclk{copy:<4d} clk{copy}  0   "
                      f"pwl({clock_pwl(schedule, schedule.relaxed)})")
        instances.append(instance_line(kit, cell, pins, copy, f"clk{copy}", "d", "vpwr"))
        instances.append(f"cload{copy:<3d} q{copy}  0  {load_ff:.6g}f")
    return TEMPLATE.read_text().format(
        sense=sense, cell=cell, corner=corner, slew_ns=f"{slew_ns:.6g}", copies=copies,
        kit_models=kit.models_lib, section=section, temp_c=temp_c,
        cell_subckt=kit.cell_subckt(cell).strip(), vdd=vdd, data_pwl=data_pwl(schedule),
        clocks="\n".join(clocks), instances="\n".join(instances))


def transient_lines(schedule, widths_ns):
    # the clock of each copy, then one transient and its measures
    widths = [schedule.relaxed] + list(widths_ns)
    if not all(0.0 < width <= schedule.relaxed for width in widths):
        raise BenchError(f"pulse widths {list(widths_ns)} do not lie in "
                         f"(0, {schedule.relaxed:.4g}] ns")
    lines = [f"alter @vclk{copy}[pwl] = {clock_vector(schedule, width)}"
             for copy, width in enumerate(widths)]
    step = step_ns(schedule)
    lines.append(f"tran {step / 10.0:.6g}n {schedule.stop:.6g}n 0 {step:.6g}n")
    for copy in range(len(widths)):
        lines += measure_lines(schedule, copy)
    return lines + ["destroy all"]


def read(values, schedule, widths_ns):
    # Each copy, the relaxed one first, gives the delay of each Q edge from
    # its launching clock edge and Q at the end of its slot. A copy that
    # never captures meets its Q edge only at the next relaxed pulse, a
    # slot later.
    vdd = schedule.vdd
    rows = []
    for copy, width in enumerate([schedule.relaxed] + list(widths_ns)):
        low = ngspice.one(values, f"low{copy}")
        high = ngspice.one(values, f"high{copy}")
        if low > RAIL_SHARE * vdd or high < (1.0 - RAIL_SHARE) * vdd:
            raise BenchError(f"copy {copy} did not start its pulses from the set state (Q "
                             f"{low:.3g} V and {high:.3g} V after the relaxed pulses)")
        up = ngspice.one(values, f"up{copy}") * 1e9
        down = ngspice.one(values, f"down{copy}") * 1e9
        rows.append({
            "width_ns":   width,
            "rise_ns":    up - schedule.launch(1, width),
            "fall_ns":    down - schedule.launch(3, width),
            "rise_end_v": ngspice.one(values, f"end_up{copy}"),
            "fall_end_v": ngspice.one(values, f"end_down{copy}"),
        })
    return rows


# ===========================================================================
#  Criterion and search
# ===========================================================================

def captured(row, relaxed, vdd):
    # Both Q edges within the push-out of their relaxed delay, each ending
    # on its new rail.
    on_rails = (row["rise_end_v"] >= (1.0 - RAIL_SHARE) * vdd
                and row["fall_end_v"] <= RAIL_SHARE * vdd)
    return on_rails and all(row[f"{edge}_ns"] <= PUSH_OUT * relaxed[f"{edge}_ns"]
                            for edge in EDGES)


def classify(rows, vdd):
    # relaxed delays, and whether each width under test captured
    relaxed, tested = rows[0], rows[1:]
    if not captured(relaxed, relaxed, vdd):
        raise BenchError(f"the relaxed pulse of {relaxed['width_ns']:.4g} ns did not capture "
                         f"(Q {relaxed['rise_end_v']:.3g} V and {relaxed['fall_end_v']:.3g} V "
                         f"at the end of its slots)")
    return {edge: relaxed[f"{edge}_ns"] for edge in EDGES}, \
        [captured(row, relaxed, vdd) for row in tested]


class Bracket:
    # Least pulse width that captures. The first iteration simulates both
    # ends of the bracket and the probes between them. Each later one
    # simulates only the probes between the last width that failed and the
    # first that captured.
    def __init__(self, low_ns, high_ns, probes, tolerance_ns):
        if not (0.0 < low_ns < high_ns) or probes < 1 or tolerance_ns <= 0.0:
            raise CellError(f"no pulse width search from {low_ns} to {high_ns} ns with "
                            f"{probes} probes")
        self.low, self.high = low_ns, high_ns
        self.probes, self.tolerance = probes, tolerance_ns
        self.iterations, self.history = 0, []

    @property
    def done(self):
        return self.iterations > 0 and self.high - self.low <= self.tolerance

    def widths(self):
        points = np.linspace(self.low, self.high, self.probes + 2).tolist()
        return points if self.iterations == 0 else points[1:-1]

    def take(self, widths, passed):
        if len(widths) != len(passed):
            raise CellError(f"the pulse width search got {len(passed)} verdicts for "
                            f"{len(widths)} widths")
        if self.iterations > 0:
            widths = [self.low] + list(widths) + [self.high]
            passed = [False] + list(passed) + [True]
        self.iterations += 1
        self.history.append([[width, bool(flag)] for width, flag in zip(widths, passed)])
        if passed[0]:
            raise CellError(f"a pulse of {widths[0]:.4g} ns, the low end of the bracket, "
                            f"captures")
        if not passed[-1]:
            raise CellError(f"a pulse of {widths[-1]:.4g} ns, the high end of the bracket, "
                            f"does not capture")
        first = passed.index(True)
        if not all(passed[first:]):
            raise CellError(f"a pulse of {widths[first]:.4g} ns captures but a wider one "
                            f"does not, so capture does not grow with the pulse width")
        self.low, self.high = widths[first - 1], widths[first]

    def least(self):
        if not self.done:
            raise CellError(f"the pulse width bracket {self.low:.5g} to {self.high:.5g} ns is "
                            f"still wider than {self.tolerance * 1e3:.3g} ps after "
                            f"{self.iterations} iterations")
        return self.high


# ===========================================================================
#  Job and bench
# ===========================================================================

class Decks:
    # One ngspice process in pipe mode for every transient of a search, so
    # that the kit loads once. Each transient sets the copies' clocks again.
    def __init__(self, folder, kit, pdk_root, netlists, cell, pins, temp_c, vdd, section,
                 corner, sense, slew_ns, load_ff, copies):
        kit = Kit(kit, pdk_root, netlists=netlists)
        self.schedule = Schedule(sense, slew_ns, vdd)
        self.copies = copies
        text = deck(kit, cell, pins, temp_c, vdd, section, corner, sense, slew_ns, copies,
                    load_ff)
        self.session = Session(text, folder, "pulse_width")

    def run(self, widths_ns):
        # rows of the relaxed copy and of each width; copies left over
        # repeat the relaxed pulse
        widths = list(widths_ns)
        if len(widths) >= self.copies:
            raise BenchError(f"{len(widths)} widths for {self.copies - 1} copies under test")
        spare = [self.schedule.relaxed] * (self.copies - 1 - len(widths))
        answer = self.session.send(transient_lines(self.schedule, widths + spare))
        return read(ngspice.parse_values(answer), self.schedule, widths + spare)[:len(widths) + 1]

    def close(self):
        self.session.close()


def search(run, bracket, vdd):
    # The bracketed search on run(widths) -> rows. Returns the bracket and
    # the relaxed delays.
    relaxed = None
    for _ in range(ITERATIONS):
        if bracket.done:
            break
        widths = bracket.widths()
        relaxed, passed = classify(run(widths), vdd)
        bracket.take(widths, passed)
    bracket.least()
    return bracket, relaxed


def pulse_job(folder, kit, pdk_root, netlists, inputs, cell, pins, temp_c, vdd, section,
              corner, sense, slew_ns, load_ff):
    # the least width of one sense and clock slew, every iteration on one
    # ngspice process
    decks = Decks(folder, kit, pdk_root, netlists, cell, pins, temp_c, vdd, section, corner,
                  sense, slew_ns, load_ff, PROBES + 3)
    try:
        bracket, relaxed = search(decks.run, Bracket(LEAST_NS, decks.schedule.relaxed,
                                                     PROBES, TOLERANCE_NS), vdd)
    finally:
        decks.close()
    return {"least_ns": bracket.least(), "bracket_ns": [bracket.low, bracket.high],
            "iterations": bracket.iterations, "relaxed_ns": relaxed,
            "history": bracket.history}


def search_widths(slews_ns, make_job, label):
    # one job a sense and clock slew; make_job(sense, slew_ns) gives it.
    # Returns (sense, slew) -> the job's result.
    keys = [(sense, slew) for sense in SENSES for slew in slews_ns]
    found = run_jobs([make_job(sense, slew) for sense, slew in keys], label)
    return dict(zip(keys, found))


def measure_pulse_widths(stage, arc):
    # Q at the lightest load of the delay tables
    load = stage.part["load_min_ff"]
    slews = list(stage.part["pulse_width"]["slews_ns"])

    def make_job(sense, slew):
        return stage.job(BENCH, f"min_pulse_width/{sense}/{slew:g}", pulse_job,
                         dict(stage.conditions(), sense=sense, slew_ns=slew, load_ff=load),
                         simulations=ITERATIONS)

    found = search_widths(slews, make_job, "cells min pulse width")
    return {
        "pulse_width_slews_ns": slews,
        "min_pulse_width_ns":   {sense: [found[(sense, slew)]["least_ns"] for slew in slews]
                                 for sense in SENSES},
        "pulse_width_search":   {sense: [{"slew_ns":    slew,
                                          "load_ff":    load,
                                          "bracket_ns": found[(sense, slew)]["bracket_ns"],
                                          "iterations": found[(sense, slew)]["iterations"],
                                          "relaxed_ns": found[(sense, slew)]["relaxed_ns"],
                                          "history":    found[(sense, slew)]["history"]}
                                         for slew in slews]
                                 for sense in SENSES},
    }


BENCH = bench.register(bench.Bench(
    name="min_pulse_width",
    template=TEMPLATE,
    measures=("min_pulse_width_high", "min_pulse_width_low"),
    groups=("min_pulse_width",),
    run=measure_pulse_widths,
    sources=tuple(Path(__file__).with_name(name)
                  for name in ("bench.py", "pulse_width.py", "constraint.py")),
))
