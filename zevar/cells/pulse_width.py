# ---------------------------------------------------------------------------
#  pulse_width.py          clock min pulse width, high and low, by search
# ---------------------------------------------------------------------------

from dataclasses import dataclass
from pathlib import Path

import numpy as np

from zevar import ngspice
from zevar.cells import bench
from zevar.cells.bench import SLEW_SHARE, SUPPLY_PINS, BenchError, CellError, pwl
from zevar.jobs import run_jobs
from zevar.kit import Kit

TEMPLATE = bench.SPICE / "pulse_width.sp"

# The table's clock slews are the least and greatest table slew and one
# between, as in the constraint tables.
SLEWS_NS = (0.01, 0.5, 1.5)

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


def clock_pwl(schedule, width):
    rest = schedule.rest
    other = schedule.vdd - rest
    points = [(0.0, rest)]
    for slot in range(5):
        wide = slot in (0, 2, 4)
        points += pulse_points(rest, other, schedule.first_edge(slot),
                               schedule.relaxed if wide else width, schedule.ramp)
    return pwl(points)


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


def deck(kit, cell, pins, temp_c, vdd, section, corner, sense, slew_ns, widths_ns, load_ff):
    # copy 0 has the relaxed pulse, each further copy one width under test
    if sense not in SENSES:
        raise BenchError(f"no clock pulse is {sense}")
    schedule = Schedule(sense, slew_ns, vdd)
    widths = [schedule.relaxed] + list(widths_ns)
    if not all(0.0 < width <= schedule.relaxed for width in widths):
        raise BenchError(f"pulse widths {widths_ns} do not lie in (0, {schedule.relaxed:.4g}] ns")
    clocks, instances, measures = [], [], []
    for copy, width in enumerate(widths):
        clocks.append(f"vclk{copy:<4d} clk{copy}  0   pwl({clock_pwl(schedule, width)})")
        instances.append(instance_line(kit, cell, pins, copy, f"clk{copy}", "d", "vpwr"))
        instances.append(f"cload{copy:<3d} q{copy}  0  {load_ff:.6g}f")
        measures += measure_lines(schedule, copy)
    step = min(schedule.ramp / 10.0, 0.02)
    return TEMPLATE.read_text().format(
        sense=sense, cell=cell, corner=corner, slew_ns=f"{slew_ns:.6g}", copies=len(widths),
        kit_models=kit.models_lib, section=section, temp_c=temp_c,
        cell_subckt=kit.cell_subckt(cell).strip(), vdd=vdd, data_pwl=data_pwl(schedule),
        clocks="\n".join(clocks), instances="\n".join(instances),
        step_ns=f"{step / 10.0:.6g}", stop_ns=f"{schedule.stop:.6g}",
        max_step_ns=f"{step:.6g}", measures="\n".join(measures))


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

def pulse_job(folder, kit, pdk_root, netlists, inputs, cell, pins, temp_c, vdd, section,
              corner, sense, slew_ns, widths_ns, load_ff):
    kit = Kit(kit, pdk_root, netlists=netlists)
    text = deck(kit, cell, pins, temp_c, vdd, section, corner, sense, slew_ns, widths_ns,
                load_ff)
    values = ngspice.run(text, folder, "pulse_width")
    return read(values, Schedule(sense, slew_ns, vdd), widths_ns)


def measure_pulse_widths(stage, arc):
    # Q at the lightest load of the delay tables
    load = stage.part["load_min_ff"]
    searches = {(sense, slew): Bracket(LEAST_NS, Schedule(sense, slew, stage.vdd).relaxed,
                                       PROBES, TOLERANCE_NS)
                for sense in SENSES for slew in SLEWS_NS}
    relaxed = {}
    for iteration in range(1, ITERATIONS + 1):
        open_searches = [(key, search) for key, search in searches.items() if not search.done]
        if not open_searches:
            break
        jobs = [stage.job(BENCH, f"min_pulse_width/{sense}/{slew:g}/{iteration}", pulse_job,
                          dict(stage.conditions(), sense=sense, slew_ns=slew,
                               widths_ns=search.widths(), load_ff=load))
                for (sense, slew), search in open_searches]
        found = run_jobs(jobs, "cells min pulse width")
        for (key, search), job, rows in zip(open_searches, jobs, found):
            relaxed[key], passed = classify(rows, stage.vdd)
            search.take(job.arguments["widths_ns"], passed)
    least = {key: search.least() for key, search in searches.items()}
    return {
        "pulse_width_slews_ns": list(SLEWS_NS),
        "min_pulse_width_ns":   {sense: [least[(sense, slew)] for slew in SLEWS_NS]
                                 for sense in SENSES},
        "pulse_width_search":   {sense: [{"slew_ns":    slew,
                                          "load_ff":    load,
                                          "bracket_ns": [searches[(sense, slew)].low,
                                                         searches[(sense, slew)].high],
                                          "iterations": searches[(sense, slew)].iterations,
                                          "relaxed_ns": relaxed[(sense, slew)],
                                          "history":    searches[(sense, slew)].history}
                                         for slew in SLEWS_NS]
                                 for sense in SENSES},
    }


BENCH = bench.register(bench.Bench(
    name="min_pulse_width",
    template=TEMPLATE,
    measures=("min_pulse_width_high", "min_pulse_width_low"),
    groups=("min_pulse_width",),
    run=measure_pulse_widths,
    sources=tuple(Path(__file__).with_name(name) for name in ("bench.py", "pulse_width.py")),
))
