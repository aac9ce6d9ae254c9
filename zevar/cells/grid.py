# ---------------------------------------------------------------------------
#  grid.py                 table grid, max_capacitance and fixed time grid
# ---------------------------------------------------------------------------

import math

from zevar import interpolate
from zevar.cells.bench import CellError

DELAYS      = {"rise": "cell_rise",       "fall": "cell_fall"}
TRANSITIONS = {"rise": "rise_transition", "fall": "fall_transition"}

# bench clock edge of each Q edge
EDGES = (("rise", 2), ("fall", 3))

GRID_KEYS = ("window_slews", "window_points", "window_ramp_share", "window_delay_share",
             "grid_first_ps", "grid_growth", "grid_gap_ps")


# ===========================================================================
#  Table grid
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
