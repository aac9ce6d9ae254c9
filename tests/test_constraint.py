# ---------------------------------------------------------------------------
#  test_constraint.py      setup and hold bench, propagation and Liberty
# ---------------------------------------------------------------------------

import json
import math
import shutil
import subprocess
from dataclasses import asdict
from pathlib import Path

import numpy as np
import pytest

from conftest import CELL, CORNER, copy_case_records, restamp_sigma
from zevar import config as configuration
from zevar import interpolate
from zevar.cells import constraint, propagate, record, sensitivity
from zevar.cells.constraint import CAPTURED, UNDECIDED, VIOLATED, ConstraintError, Outcome
from zevar.cells.grid import GRID_KEYS
from zevar.kit import Kit
from zevar.liberty import reader, writer

ROOT     = Path(__file__).resolve().parent.parent
CASES    = ROOT / "tests" / "cases"
CONFIG   = configuration.load(ROOT / "config" / "library.toml")
SETTINGS = CONFIG["cells"]["constraint"]
MODES    = {"setup": "push_out", "hold": "push_out"}
PINS     = {"clock": "CLK", "data": "D", "output": "Q"}
VDD      = 1.8


# ===========================================================================
#  Waveforms
# ===========================================================================

def ramp(times, start, end, low, high):
    # a straight edge from low at start to high at end
    return np.interp(times, [start, end], [low, high])


def wave(points, step=0.001):
    # piecewise-linear Q from (time ns, volts) corners, sampled every step
    times = np.arange(points[0][0], points[-1][0] + step / 2, step)
    return times, np.interp(times, *zip(*points))


def test_a_clean_edge_gives_its_delay_and_the_criterion_by_hand():
    # Q rises from 0.40 to 0.44 ns after a clock crossing at 0.10 ns, so the
    # 50 % crossing lies at 0.42 ns and the delay is 0.32 ns; against a
    # relaxed delay of 0.28 ns, g = 0.32 - 1.10 * 0.28 = 0.012 ns.
    times, volts = wave([(0.0, 0.0), (0.40, 0.0), (0.44, VDD), (2.0, VDD)])
    found = constraint.push_out(times, volts, 0.05, 0.10, 1.9, True, VDD, 0.1, 0.28, 1.10)
    assert found.state == CAPTURED
    assert found.delay == pytest.approx(0.32, abs=1e-9)
    assert found.g == pytest.approx(0.012, abs=1e-9)
    assert found.slew == pytest.approx(0.024, abs=1e-9)


def test_a_copy_that_glitches_and_falls_back_is_violated():
    # Q passes 50 % and falls back to the old rail, so it holds the wrong value
    times, volts = wave([(0.0, 0.0), (0.40, 0.0), (0.45, 1.2), (0.50, 0.0), (2.0, 0.0)])
    found = constraint.push_out(times, volts, 0.05, 0.10, 1.9, True, VDD, 0.1, 0.28, 1.10)
    assert found == Outcome(VIOLATED)


def test_a_glitch_before_the_edge_does_not_count_as_the_edge():
    # the last crossing is the edge: 0.82 ns, so a delay of 0.72 ns
    times, volts = wave([(0.0, 0.0), (0.40, 0.0), (0.45, 1.2), (0.50, 0.0), (0.80, 0.0),
                         (0.84, VDD), (2.0, VDD)])
    found = constraint.push_out(times, volts, 0.05, 0.10, 1.9, True, VDD, 0.1, 0.28, 1.10)
    assert found.delay == pytest.approx(0.72, abs=1e-9)


def test_a_falling_edge_is_measured_on_the_falling_sense():
    times, volts = wave([(0.0, VDD), (0.40, VDD), (0.44, 0.0), (2.0, 0.0)])
    found = constraint.push_out(times, volts, 0.05, 0.10, 1.9, False, VDD, 0.1, 0.30, 1.10)
    assert (found.state, found.delay) == (CAPTURED, pytest.approx(0.32, abs=1e-9))
    assert found.g == pytest.approx(0.32 - 0.33, abs=1e-9)
    # the same wave read as a rising edge ends on the wrong rail
    assert constraint.push_out(times, volts, 0.05, 0.10, 1.9, True, VDD, 0.1, 0.30,
                               1.10).state == VIOLATED


def test_an_output_already_at_its_value_has_no_edge_and_is_violated():
    times, volts = wave([(0.0, VDD), (2.0, VDD)])
    assert constraint.push_out(times, volts, 0.05, 0.10, 1.9, True, VDD, 0.1, 0.28,
                               1.10) == Outcome(VIOLATED)


@pytest.mark.parametrize("end, state", [
    (VDD - 0.179, CAPTURED),      # just inside 10 % of VDD from the rail
    (VDD - 0.181, UNDECIDED),     # just outside
    (0.181, UNDECIDED),
    (0.179, VIOLATED),            # on the other rail
])
def test_the_final_value_decides_within_a_tenth_of_the_rail(end, state):
    times, volts = wave([(0.0, 0.0), (0.40, 0.0), (0.44, end), (2.0, end)])
    found = constraint.push_out(times, volts, 0.05, 0.10, 1.9, True, VDD, 0.1, 0.28, 1.10)
    assert found.state == state


def test_a_read_after_the_end_of_the_waveform_fails():
    times, volts = wave([(0.0, 0.0), (1.0, VDD)])
    with pytest.raises(ConstraintError, match="before the read"):
        constraint.push_out(times, volts, 0.05, 0.10, 1.9, True, VDD, 0.1, 0.28, 1.10)


@pytest.mark.parametrize("bump, sign", [(0.181, +1), (0.179, -1)])
def test_disturbance_is_the_peak_excursion_less_a_tenth_of_vdd(bump, sign):
    # Q holds 0 with a bump just past and just short of 10 % of VDD
    times, volts = wave([(0.0, 0.0), (0.40, 0.0), (0.45, bump), (0.50, 0.0), (2.0, 0.0)])
    found = constraint.disturbance(times, volts, 0.05, 1.9, 0, VDD, 0.1, 0.10)
    assert found.state == CAPTURED
    assert found.g == pytest.approx(bump - 0.18, abs=1e-9)
    assert math.copysign(1, found.g) == sign


def test_disturbance_of_a_held_high_output_counts_from_the_high_rail():
    times, volts = wave([(0.0, VDD), (0.40, VDD), (0.45, VDD - 0.3), (0.50, VDD), (2.0, VDD)])
    found = constraint.disturbance(times, volts, 0.05, 1.9, 1, VDD, 0.1, 0.10)
    assert found.g == pytest.approx(0.3 - 0.18, abs=1e-9)


def test_disturbance_with_a_wrong_final_value_is_violated():
    times, volts = wave([(0.0, 0.0), (0.40, 0.0), (0.45, VDD), (2.0, VDD)])
    assert constraint.disturbance(times, volts, 0.05, 1.9, 0, VDD, 0.1,
                                  0.10) == Outcome(VIOLATED)


def test_an_unknown_mode_fails():
    times, volts = wave([(0.0, 0.0), (2.0, 0.0)])
    schedule = constraint.Schedule(0.01, 0.01, 1.0, 0.5, 1.0)
    with pytest.raises(ConstraintError, match="unknown constraint mode pull_in"):
        constraint.judge(times, volts, schedule, constraint.by_name("hold_rise"), "pull_in",
                         SETTINGS, VDD, {"rise": 0.3, "fall": 0.3})


def test_each_constraint_expects_its_q_before_and_after():
    pairs = {c.name: (constraint.expected(c, "push_out"), constraint.expected(c, "disturbance"))
             for c in constraint.CONSTRAINTS}
    assert pairs == {"setup_rise": ((0, 1), (0, 0)), "setup_fall": ((1, 0), (1, 1)),
                     "hold_rise":  ((1, 0), (0, 0)), "hold_fall":  ((0, 1), (1, 1))}


# ===========================================================================
#  Schedule
# ===========================================================================

def edges_of(points):
    # 50 % crossing and level after of each D edge
    return [((t0 + t1) / 2, round(v1 / VDD)) for (t0, v0), (t1, v1) in zip(points[1::2],
                                                                           points[2::2])]


def test_setup_edges_lie_before_their_clocks_by_their_offsets():
    schedule = constraint.Schedule(0.5, 0.1, 1.0, 0.5, 1.0)
    points = constraint.data_points(schedule, "setup", {"setup_rise": 0.12, "setup_fall": -0.05},
                                    MODES, VDD)
    (rise, up), (fall, down) = edges_of(points)
    assert (up, down) == (1, 0)
    assert schedule.clock_half(2) - rise == pytest.approx(0.12)
    assert schedule.clock_half(4) - fall == pytest.approx(-0.05)


def test_push_out_hold_stores_one_then_zero_against_late_edges():
    schedule = constraint.Schedule(0.5, 0.1, 1.0, 0.5, 1.0)
    points = constraint.data_points(schedule, "hold", {"hold_rise": 0.03, "hold_fall": -0.02},
                                    MODES, VDD)
    edges = edges_of(points)
    assert points[0][1] == VDD
    assert [level for _, level in edges] == [0, 1, 0, 1, 0]
    assert edges[1][0] - schedule.clock_half(2) == pytest.approx(0.03)
    assert edges[4][0] - schedule.clock_half(4) == pytest.approx(-0.02)


def test_disturbance_hold_keeps_q_still_at_each_test():
    schedule = constraint.Schedule(0.5, 0.1, 1.0, 0.5, 1.0)
    points = constraint.data_points(schedule, "hold", {"hold_rise": 0.03, "hold_fall": 0.04},
                                    {"setup": "push_out", "hold": "disturbance"}, VDD)
    assert points[0][1] == 0.0
    assert [level for _, level in edges_of(points)] == [1, 0]


def test_offsets_past_the_reach_fail():
    schedule = constraint.Schedule(0.5, 1.5, 1.0, 0.1, 0.2)
    with pytest.raises(ConstraintError, match="overlap"):
        constraint.data_points(schedule, "hold", {"hold_rise": -2.0, "hold_fall": 0.0}, MODES,
                               VDD)


def test_a_setup_by_disturbance_fails():
    schedule = constraint.Schedule(0.5, 0.1, 1.0, 0.5, 1.0)
    with pytest.raises(ConstraintError, match="takes the push_out mode"):
        constraint.data_points(schedule, "setup", {"setup_rise": 0.1, "setup_fall": 0.1},
                               {"setup": "disturbance", "hold": "push_out"}, VDD)


def test_the_clock_falls_after_each_read_and_cycles_do_not_overlap():
    schedule = constraint.Schedule(1.5, 1.5, 1.0, 0.7, 1.0)
    points = constraint.clock_points(schedule, 4, VDD)
    times = [t for t, _ in points]
    assert times == sorted(times)
    for k in (1, 2, 3):
        assert schedule.read(k) + schedule.clock_ramp <= schedule.cycle_start(k + 1) + 1e-12
    assert schedule.widened(2).window_ns == 4.0


@pytest.mark.parametrize("offsets, reach", [([0.0], 0.1), ([0.05, -0.3], 0.4),
                                            ([-0.3, 0.05], 0.4), ([0.1], 0.2)])
def test_reach_rounds_the_furthest_offset_up(offsets, reach):
    assert constraint.reach_for(offsets) == pytest.approx(reach)


# ===========================================================================
#  Search
# ===========================================================================

def push_out_curve(violation, relaxed=0.3, scale=0.01):
    # A delay that grows without bound as the offset nears a violation and
    # tends to its relaxed value far from it; the constraint, where it is
    # 1.10 times the relaxed value, lies at violation + scale / 0.1 / relaxed.
    def outcome(offset):
        if offset <= violation:
            return Outcome(VIOLATED)
        delay = relaxed + scale / (offset - violation)
        return Outcome(CAPTURED, delay - 1.10 * relaxed, delay)
    return outcome, violation + scale / (0.1 * relaxed)


def evaluator(curves, log):
    def evaluate(offsets):
        log.append(dict(offsets))
        return {name: curves[name](offset) for name, offset in offsets.items()}
    return evaluate


def test_the_search_closes_on_each_constraint_in_one_transient_a_step():
    rise, rise_at = push_out_curve(0.05)
    fall, fall_at = push_out_curve(-0.12, relaxed=0.25, scale=0.004)
    log = []
    found, history = constraint.search(evaluator({"setup_rise": rise, "setup_fall": fall}, log),
                                       ["setup_rise", "setup_fall"], [-0.3, 1.0], 5e-5, 40, 4)
    assert found["setup_rise"][0] == pytest.approx(rise_at, abs=5e-5)
    assert found["setup_fall"][0] == pytest.approx(fall_at, abs=5e-5)
    # the passing end is reported, with its own outcome
    assert found["setup_rise"][0] >= rise_at and found["setup_rise"][1].passes
    assert history["transients"] == len(log) and history["expansions"] == 0
    assert all(set(offsets) == {"setup_rise", "setup_fall"} for offsets in log)


def test_a_constraint_just_outside_the_bracket_widens_it():
    curve, at = push_out_curve(1.0)     # constraint at 1.33 ns, past the end at 1.0 ns
    log = []
    found, history = constraint.search(evaluator({"setup_rise": curve}, log), ["setup_rise"],
                                       [-0.3, 1.0], 5e-5, 40, 4)
    assert found["setup_rise"][0] == pytest.approx(at, abs=5e-5)
    assert history["expansions"] == 1


def test_a_constraint_below_the_bracket_widens_it_downward():
    curve, at = push_out_curve(-1.0)    # constraint at -0.67 ns, under -0.3 ns
    found, history = constraint.search(evaluator({"hold_rise": curve}, []), ["hold_rise"],
                                       [-0.3, 1.0], 5e-5, 40, 4)
    assert found["hold_rise"][0] == pytest.approx(at, abs=5e-5)
    assert history["expansions"] == 1


@pytest.mark.parametrize("expansions, passes", [(2, True), (1, False)])
def test_the_bracket_grows_a_counted_number_of_times(expansions, passes):
    curve, at = push_out_curve(2.0)     # needs two widths added to [-0.3, 1.0]
    search = lambda: constraint.search(evaluator({"setup_rise": curve}, []), ["setup_rise"],
                                       [-0.3, 1.0], 5e-5, 60, expansions)
    if passes:
        assert search()[0]["setup_rise"][0] == pytest.approx(at, abs=5e-5)
    else:
        with pytest.raises(ConstraintError, match="does not hold the constraint after 1"):
            search()


def test_the_search_fails_one_transient_short_of_its_need():
    curve, _ = push_out_curve(0.05)
    log = []
    constraint.search(evaluator({"setup_rise": curve}, log), ["setup_rise"], [-0.3, 1.0],
                      5e-5, 40, 4)
    with pytest.raises(ConstraintError, match=f"did not close within {len(log) - 1} transients"):
        constraint.search(evaluator({"setup_rise": curve}, []), ["setup_rise"], [-0.3, 1.0],
                          5e-5, len(log) - 1, 4)


def test_a_bracket_that_does_not_rise_fails():
    with pytest.raises(ConstraintError, match="does not rise"):
        constraint.search(evaluator({}, []), ["setup_rise"], [0.5, 0.5], 5e-5, 40, 4)


# ===========================================================================
#  Searches around a predicted start
# ===========================================================================

# constraint of each quantity in ns, each with a curve of its own
TRUTH = {"setup_rise": 0.0466, "setup_fall": 0.0829, "hold_rise": -0.0194,
         "hold_fall": -0.0091}


class CurveRuns:
    # Stands for Runs: each constraint's outcome follows a push-out curve
    # that reaches the criterion at its TRUTH, one transient an evaluation.
    def __init__(self, session, schedule, settings, modes, vdd, step_ns, grid_part=None):
        self.schedule, self.grid_part = schedule, grid_part
        self.transients, self.widenings, self.centers = 0, 0, {}
        self.relaxed_slews = {"rise": 0.05, "fall": 0.04}
        self.curves = {name: push_out_curve(value - 0.01 / 0.03)[0]
                       for name, value in TRUTH.items()}

    def relaxed_delays(self):
        self.transients += 1
        return {"rise": 0.3, "fall": 0.3}

    def evaluate(self, kind, offsets):
        self.transients += 1
        return {name: self.curves[name](offset) for name, offset in offsets.items()}


def search_at(monkeypatch, start=None, half_width_ns=None):
    monkeypatch.setattr(constraint, "Runs", CurveRuns)
    return constraint.search_point(None, 0.35, 0.13, SETTINGS, MODES, VDD, 0.2,
                                   {key: CONFIG["cells"][key] for key in GRID_KEYS},
                                   start, half_width_ns)


@pytest.mark.parametrize("moved_ps, expansions", [(12.0, 0), (-12.0, 0), (31.0, 1)])
def test_a_search_around_a_start_finds_each_constraint(monkeypatch, moved_ps, expansions):
    start = {name: value + moved_ps * 1e-3 for name, value in TRUTH.items()}
    found = search_at(monkeypatch, start, 0.02)
    for name, value in TRUTH.items():
        # the passing end of a bracket 0.05 ps wide
        assert value <= found["constraints"][name] <= value + 5e-5
    assert sum(found["search"][kind]["expansions"] for kind in constraint.KINDS) == \
        2 * expansions


def test_a_start_near_the_constraint_saves_transients(monkeypatch):
    full = search_at(monkeypatch)
    near = search_at(monkeypatch, {name: value + 0.004 for name, value in TRUTH.items()}, 0.02)
    assert near["transients"] < full["transients"]
    for name, value in TRUTH.items():
        assert near["constraints"][name] == pytest.approx(full["constraints"][name], abs=5e-5)


class OpenSession:
    def __enter__(self):
        return None

    def __exit__(self, *exc):
        return False


def row_at(monkeypatch, moved_ps, change_ps=0.0):
    # two points of one row whose predicted starts differ by change_ps
    monkeypatch.setattr(constraint, "Runs", CurveRuns)
    monkeypatch.setattr(constraint, "_open", lambda *args: OpenSession())
    starts = [{name: value + (moved_ps + step * change_ps) * 1e-3
               for name, value in TRUTH.items()} for step in (0, 1)]
    return constraint.row_job(None, "sky130A", "/opt/pdk", None, "", "cell", PINS, 25, VDD,
                              "tt", CORNER, 0.35, [0.13, 0.2], starts, 0.5,
                              dict(SETTINGS, predicted_half_width_ps=20.0,
                                   following_half_width_ps=5.0), MODES, 0.2, 1,
                              {key: CONFIG["cells"][key] for key in GRID_KEYS})


def test_a_later_point_starts_from_the_one_before_moved_by_the_predicted_change(monkeypatch):
    found = row_at(monkeypatch, 6.0, change_ps=3.0)
    assert len(found) == 2 and "retried" not in found[0]["search"]
    assert found[0]["search"]["start"]["hold_fall"] == pytest.approx(TRUTH["hold_fall"] + 0.006)
    assert found[1]["search"]["start"]["hold_fall"] == \
        pytest.approx(found[0]["constraints"]["hold_fall"] + 0.003)
    # 3 ps off within a 5 ps half width, so the narrower bracket holds it
    assert found[1]["search"]["hold"]["expansions"] == 0


def test_a_start_past_every_expansion_is_searched_again_from_the_brackets(monkeypatch):
    # 200 ps lies five bracket widths of 40 ps away, one past the expansions
    found = row_at(monkeypatch, 200.0)
    for name, value in TRUTH.items():
        assert value <= found[0]["constraints"][name] <= value + 5e-5
    assert "does not hold the constraint after 4 expansions" in found[0]["search"]["retried"]


def test_a_point_that_fails_both_ways_names_its_slews_and_starts(monkeypatch):
    monkeypatch.setattr(constraint, "search", lambda *args: (_ for _ in ()).throw(
        ConstraintError("the search of setup_rise did not close within 40 transients")))
    with pytest.raises(ConstraintError, match=r"CLK 0\.35 ns and D 0\.13 ns: around the "
                                              r"starts \(setup_rise 46\.60 ps"):
        row_at(monkeypatch, 0.0)


def cubic_in_logs(related, constrained):
    # a cubic in the logarithm of each slew, with a cross term
    x, y = np.log(related), np.log(constrained)
    return 0.05 + 0.01 * x - 0.003 * x ** 2 + 0.0004 * x ** 3 + 0.02 * y + 0.002 * x * y \
        - 0.0007 * y ** 3


def test_the_prediction_follows_a_cubic_in_the_logarithms():
    related, constrained = [0.01, 0.12, 0.5, 1.5], [0.01, 0.146, 0.5, 1.5]
    values = [[cubic_in_logs(r, c) for c in constrained] for r in related]
    table_r, table_c = [0.01, 0.075, 0.29, 1.15, 1.5], [0.065, 0.33, 0.9]
    found = constraint.predicted_starts(related, constrained, values, table_r, table_c)
    assert found.shape == (5, 3)
    for i, r in enumerate(table_r):
        for j, c in enumerate(table_c):
            assert found[i, j] == pytest.approx(cubic_in_logs(r, c), abs=1e-12)


def test_two_slews_an_axis_predict_linear_in_the_logarithms():
    found = constraint.predicted_starts([0.01, 1.0], [0.1, 1.0], [[0.0, 1.0], [2.0, 3.0]],
                                        [0.1], [0.1, 1.0])
    assert found[0].tolist() == pytest.approx([1.0, 2.0], abs=1e-12)


# ===========================================================================
#  Undecided offsets
# ===========================================================================

class FakeSession:
    name = "fake"
    folder = Path(".")


def settling_runs(settle_after_ns, monkeypatch):
    # Q of every test rises at its clock and reaches its rail settle_after_ns
    # after the clock ramp ends; before that it sits at mid-rail.
    schedule = constraint.Schedule(0.01, 0.01, 1.0, 0.3, 1.0)
    runs = constraint.Runs(FakeSession(), schedule, SETTINGS, MODES, VDD, 0.2)
    runs.relaxed = {"rise": 0.3, "fall": 0.3}
    windows = []

    def run(self, kind, offsets, used):
        windows.append(used.window_ns)
        times = np.arange(0.0, used.stop(4), 0.001)
        volts = np.zeros_like(times)
        for name in [c.name for c in constraint.of_kind(kind)]:
            test = constraint.by_name(name)
            k, (before, after) = test.cycle, constraint.expected(test, "push_out")
            middle = used.clock_half(k) + 0.3
            done = used.clock_half(k) + used.clock_ramp / 2 + settle_after_ns
            start, end = (used.cycle_start(k), used.read(k) + 1e-3)
            inside = (times >= start) & (times <= end)
            levels = np.interp(times[inside], [start, middle - 0.01, middle, done, done + 0.01],
                               [before * VDD, before * VDD, VDD / 2, VDD / 2, after * VDD])
            volts[inside] = levels
        self.transients += 1
        return times, volts

    monkeypatch.setattr(constraint.Runs, "_run", run)
    return runs, windows


def test_an_undecided_copy_widens_the_window_until_it_decides(monkeypatch):
    # settles 1.5 ns after the ramp: past a 1 ns window, inside a 2 ns one
    runs, windows = settling_runs(1.5, monkeypatch)
    found = runs.evaluate("setup", {"setup_rise": 0.1, "setup_fall": 0.1})
    assert windows == [1.0, 2.0] and runs.widenings == 1
    assert all(outcome.state == CAPTURED for outcome in found.values())


@pytest.mark.parametrize("widenings, passes", [(2, True), (1, False)])
def test_widenings_are_counted_and_the_copy_is_named(monkeypatch, widenings, passes):
    # settles 3.5 ns after the ramp, inside a window doubled twice
    runs, windows = settling_runs(3.5, monkeypatch)
    runs.settings = dict(SETTINGS, widenings=widenings)
    if passes:
        runs.evaluate("hold", {"hold_rise": 0.0, "hold_fall": 0.0})
        assert windows == [1.0, 2.0, 4.0]
    else:
        with pytest.raises(ConstraintError, match=r"copy 0 stays between the rails \(hold_rise "
                                                  r"at 0.000 ps, hold_fall at 0.000 ps\) "
                                                  r"after 1 widenings"):
            runs.evaluate("hold", {"hold_rise": 0.0, "hold_fall": 0.0})


# ===========================================================================
#  Implicit differentiation
# ===========================================================================

def curved(slopes, curvature, log):
    # central differences of f(p) = slope p + curvature p³: slope + curvature h²
    def difference(step):
        log.append(step)
        return {name: slope + curvature * step ** 2 for name, slope in slopes.items()}
    return difference


def test_the_step_halves_until_the_derivative_moves_under_two_percent():
    # With f = p + 0.5 p³ the change from h to h/2 is 0.375 h². From 0.25 to
    # 0.125 it is 0.0234, just past 2 % of 1.0078; from 0.125 to 0.0625 it is
    # 0.0059, under 2 %.
    log = []
    found = constraint.settled(curved({"setup_rise": 1.0}, 0.5, log), 1.0, 0.02,
                               lambda name, value, step: 0.0, 8)
    assert log == [1.0, 0.5, 0.25, 0.125, 0.0625]
    value, share, change = found["setup_rise"]
    assert share == 0.0625 and value == pytest.approx(1.0 + 0.5 / 256)
    assert change == pytest.approx(0.375 * 0.125 ** 2)


def test_each_name_settles_at_its_own_step():
    log = []
    found = constraint.settled(curved({"setup_rise": 1.0, "hold_rise": 20.0}, 0.5, log), 1.0,
                               0.02, lambda name, value, step: 0.0, 8)
    # 0.375 against 2 % of 20.125, 0.4025, from the first halving
    assert found["hold_rise"][1] == 0.5 and found["setup_rise"][1] == 0.0625


def test_a_step_that_spoils_a_capture_is_quartered():
    log = []

    def difference(step):
        log.append(step)
        return {"hold_rise": None if step > 0.1 else 2.0, "setup_rise": 1.0}

    # quartered while hold_rise is spoilt, then halved to compare it
    found = constraint.settled(difference, 1.0, 0.02, lambda name, value, step: 0.0, 8)
    assert log == [1.0, 0.25, 0.0625, 0.03125]
    assert found == {"setup_rise": (1.0, 0.25, 0.0), "hold_rise": (2.0, 0.03125, 0.0)}


def test_noise_within_its_allowance_settles():
    values = iter([1.00, 1.03])
    found = constraint.settled(lambda step: {"hold_fall": next(values)}, 1.0, 0.02,
                               lambda name, value, step: 0.031, 8)
    assert found["hold_fall"] == (1.03, 0.5, pytest.approx(0.03))


def test_noise_past_its_allowance_halves_again():
    values = iter([1.00, 1.032, 1.03])
    found = constraint.settled(lambda step: {"hold_fall": next(values)}, 1.0, 0.02,
                               lambda name, value, step: 0.031, 8)
    assert found["hold_fall"][:2] == (1.03, 0.25)


@pytest.mark.parametrize("reductions, passes", [(4, True), (3, False)])
def test_reductions_are_counted(reductions, passes):
    settle = lambda: constraint.settled(curved({"setup_rise": 1.0}, 0.5, []), 1.0, 0.02,
                                        lambda name, value, step: 0.0, reductions)
    if passes:
        assert settle()["setup_rise"][1] == 0.0625
    else:
        with pytest.raises(ConstraintError, match="setup_rise moves by more than 2% after 3"):
            settle()


@pytest.mark.parametrize("slope_g_p, slope_g_s, expected", [
    (0.004, -2.0, 0.002), (-0.004, -2.0, -0.002), (0.004, -0.5, 0.008), (0.002, -4.0, 0.0005)])
def test_offset_sensitivity_is_minus_dg_dp_over_dg_ds(slope_g_p, slope_g_s, expected):
    assert constraint.offset_sensitivity(slope_g_p, slope_g_s) == pytest.approx(expected)


@pytest.mark.parametrize("slope_g_s", [0.0, 0.3])
def test_a_criterion_that_does_not_fall_with_the_offset_fails(slope_g_s):
    with pytest.raises(ConstraintError, match="does not fall with the offset"):
        constraint.offset_sensitivity(0.001, slope_g_s)


@pytest.mark.parametrize("start, end, moved", [
    # g moves of 0.002 and 0.004 ns over slopes of -1 and -8: 2 and 0.5 ps
    ({"setup_rise": 0.0, "hold_rise": 0.0}, {"setup_rise": 0.002, "hold_rise": 0.004}, 0.002),
    ({"setup_rise": 0.0, "hold_rise": 0.0}, {"setup_rise": 0.0005, "hold_rise": -0.032},
     0.004),
])
def test_the_null_move_is_the_greatest_over_the_slope(start, end, moved):
    slopes = {"setup_rise": -1.0, "hold_rise": -8.0}
    assert constraint.null_move(start, end, slopes) == pytest.approx(moved)
    assert constraint.null_move(end, start, slopes) == pytest.approx(moved)


def test_a_null_run_that_no_longer_captures_is_an_endless_move():
    assert constraint.null_move({"hold_rise": 0.0}, {"hold_rise": None},
                                {"hold_rise": -8.0}) == math.inf


def test_the_settle_bound_is_the_changes_over_the_sigma():
    # terms 3 and 4 ps make 5 ps; changes 0.3 and 0.4 ps make 0.5 ps
    assert constraint.settle_bound([(3.0, 0.3), (-4.0, 0.4)]) == pytest.approx(0.1)
    assert constraint.settle_bound([(-4.0, 0.4), (3.0, 0.3)]) == pytest.approx(0.1)
    with pytest.raises(ConstraintError, match="no variance"):
        constraint.settle_bound([(0.0, 0.1)])


# ===========================================================================
#  Records and propagation
# ===========================================================================

RELATED     = [0.01, 0.5, 1.5]
CONSTRAINED = [0.01, 0.5, 1.5]
PAIR_A = {"transistor": "X23", "device": "sky130_fd_pr__nfet_01v8", "parameter": "Vfb",
          "handle": "delvto", "unit": "V", "sigma": 0.0554463, "w_um": 0.42, "l_um": 0.15,
          "base": None}
PAIR_B = dict(PAIR_A, transistor="X22")

# ds/dp in ns per volt, [related][constrained], every corner different
SENSITIVITY_A = [[-0.070, -0.090, -0.200], [-0.500, -0.550, -0.700], [-1.300, -1.350, -1.600]]
SENSITIVITY_B = [[0.060, 0.400, 1.100], [0.080, 0.420, 1.150], [0.100, 0.450, 1.250]]
# setup of D rise, [related][constrained] in ns, every corner different
SETUP_RISE = [[0.073, 0.140, 0.252], [0.040, 0.100, 0.200], [-0.004, 0.060, 0.137]]


def constraint_fields():
    tables = {"setup_rise": SETUP_RISE,
              "setup_fall": [[v + 0.04 for v in row] for row in SETUP_RISE],
              "hold_rise":  [[-v for v in row] for row in SETUP_RISE],
              "hold_fall":  [[-v - 0.03 for v in row] for row in SETUP_RISE]}
    return {
        "constraint_related_ns":     RELATED,
        "constraint_constrained_ns": CONSTRAINED,
        "constraint_sensitivity_related_ns":     RELATED,
        "constraint_sensitivity_constrained_ns": CONSTRAINED,
        "constraint_load_ff":        0.5,
        "constraint_modes":          dict(MODES),
        "constraints":               tables,
        "constraint_relaxed":        {"rise": [[0.27] * 3, [0.40] * 3, [0.49] * 3],
                                      "fall": [[0.29] * 3, [0.41] * 3, [0.50] * 3]},
        "constraint_pairs":          [PAIR_A, PAIR_B],
        "constraint_sensitivities":  {name: [SENSITIVITY_A, SENSITIVITY_B]
                                      for name in constraint.QUANTITIES},
    }


DRAWN = {name: ["delvto"] for name in ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8_hvt",
                                        "sky130_fd_pr__special_nfet_01v8")}
MODELS = CASES / "liberty_models"


def add_constraints(folder):
    # The case records of the Liberty tests hold no pair sensitivities of
    # their delays, so the constraint sigma is propagated alone and added.
    path = record.path(record.CellRecord, folder, CORNER, CELL)
    data = json.loads(path.read_text())
    data.update(constraint_fields())
    path.write_text(json.dumps(data, indent=1) + "\n")
    restamp_sigma(folder)
    fields = propagated(folder)
    sigma_path = record.path(record.SigmaRecord, folder, CORNER, CELL)
    sigma = json.loads(sigma_path.read_text())
    sigma.update(json.loads(json.dumps(fields, default=lambda array: array.tolist())))
    sigma_path.write_text(json.dumps(sigma, indent=1) + "\n")
    return folder


def propagated(folder):
    return propagate.constraint_fields(record.read(folder, CORNER, CELL), MODELS, DRAWN)


@pytest.fixture
def cells(tmp_path):
    return add_constraints(copy_case_records(tmp_path / "cells"))


def test_a_record_with_constraints_is_written_again_as_the_same_file(cells):
    path = record.path(record.CellRecord, cells, CORNER, CELL)
    first = path.read_bytes()
    record.write(record.read(cells, CORNER, CELL), cells)
    assert path.read_bytes() == first
    found = record.read(cells, CORNER, CELL)
    assert found.constraints["setup_rise"][0, 2] == 0.252
    assert found.constraint_sensitivities["hold_fall"].shape == (2, 3, 3)


@pytest.mark.parametrize("change, message", [
    (lambda d: d["constraints"]["hold_rise"].pop(), "constraints hold_rise has shape"),
    (lambda d: d.pop("constraint_related_ns"),
     "constraint_sensitivity_related_ns holds slews that constraint_related_ns does not"),
    (lambda d: d.pop("constraints") and d.pop("constraint_relaxed") and
     d.pop("constraint_related_ns") and d.pop("constraint_sensitivity_related_ns"),
     "no grid of constraint_sensitivity_related_ns"),
    (lambda d: d["constraint_sensitivity_constrained_ns"].__setitem__(1, 0.6),
     "constraint_sensitivity_constrained_ns holds slews that constraint_constrained_ns"),
    (lambda d: d.pop("constraint_pairs"), "constraint_sensitivities have no constraint_pairs"),
    (lambda d: d["constraint_relaxed"]["rise"][0].__setitem__(0, 0.0),
     "constraint_relaxed rise holds a value that is not positive"),
    (lambda d: d["constraint_sensitivities"].pop("hold_fall"),
     "constraints holds .* but constraint_sensitivities holds"),
    (lambda d: d["constraint_pairs"][0].pop("sigma"), "constraint_pairs hold a garbled entry"),
])
def test_a_garbled_constraint_record_fails(cells, change, message):
    path = record.path(record.CellRecord, cells, CORNER, CELL)
    data = json.loads(path.read_text())
    change(data)
    path.write_text(json.dumps(data))
    with pytest.raises(record.RecordError, match=message):
        record.read(cells, CORNER, CELL)


def sigma_by_hand(related, constrained, sigmas):
    # bilinear sensitivities at a point, then the root sum of squares
    terms = [interpolate.bilinear(RELATED, CONSTRAINED, table, related, constrained) * sigma
             for table, sigma in zip((SENSITIVITY_A, SENSITIVITY_B), sigmas)]
    return math.sqrt(sum(term ** 2 for term in terms))


def test_constraint_sigma_on_the_refined_grid_equals_a_hand_sum(cells):
    made = propagated(cells)
    assert made["constraint_related_ns"].tolist() == [0.01, 0.255, 0.5, 1.0, 1.5]
    sigmas = made["constraint_sigma_by_pair"]
    # At refined index 3 in the related axis (1.0 ns, last interval) and
    # 1 in the constrained (0.255 ns), both midpoints, of sensitivities
    # whose corners all differ.
    table = made["constraint_sigma"]["setup_fall"]
    assert table[3, 1] == pytest.approx(sigma_by_hand(1.0, 0.255, sigmas), rel=1e-12)
    assert table[1, 3] == pytest.approx(sigma_by_hand(0.255, 1.0, sigmas), rel=1e-12)
    assert table[3, 1] != pytest.approx(table[1, 3], rel=0.05)
    # on the simulated grid, ds/dp times sigma in root sum of squares
    corner = math.hypot(SENSITIVITY_A[2][2] * sigmas[0], SENSITIVITY_B[2][2] * sigmas[1])
    assert table[4, 4] == pytest.approx(corner, rel=1e-12)
    # summed sigmas would be far above it
    assert abs(SENSITIVITY_A[2][2] * sigmas[0]) + abs(SENSITIVITY_B[2][2] * sigmas[1]) > \
        1.3 * table[4, 4]


def test_sigma_between_points_is_not_the_interpolated_sigma(cells):
    # the refined entry lies under the mean of its neighbours, sigma being convex
    table = propagated(cells)["constraint_sigma"]["hold_rise"]
    assert table[3, 1] < 0.5 * (table[2, 1] + table[4, 1])


def test_a_sigma_record_without_one_constraint_field_fails(cells):
    path = record.path(record.SigmaRecord, cells, CORNER, CELL)
    data = json.loads(path.read_text())
    data.pop("constraint_undrawn_share")
    path.write_text(json.dumps(data))
    with pytest.raises(record.RecordError, match="constraint sigma lacks "
                                                 "constraint_undrawn_share"):
        record.read(cells, CORNER, CELL, propagated=True)


def test_a_refined_constraint_grid_off_the_simulated_one_fails(cells):
    path = record.path(record.SigmaRecord, cells, CORNER, CELL)
    data = json.loads(path.read_text())
    data["constraint_related_ns"][2] *= 1.001
    path.write_text(json.dumps(data))
    with pytest.raises(record.RecordError, match="refined constraint_related_ns"):
        record.read(cells, CORNER, CELL, propagated=True)


# ===========================================================================
#  Liberty
# ===========================================================================

def write(cells, out, proper=False):
    kit = Kit("sky130A")
    if proper:
        return writer.write_library(CONFIG, kit, cells, out, CELL, CORNER)
    return writer.write_candidate(CONFIG, kit, cells, out, CELL, CORNER)


def timing_of(library, kind):
    pin = library.root.child("cell", CELL).child("pin", "D")
    found = [group for group in pin.children("timing")
             if group.attributes.get("timing_type") == kind]
    assert len(found) == 1
    return found[0]


def table_of(library, group):
    template = library.root.child("lu_table_template", group.args[0])
    index = [np.array(reader._numbers(group.complex[name][0][0], name))
             for name in ("index_1", "index_2")]
    values = np.array([reader._numbers(row, "values") for row in group.complex["values"][0]])
    return template, index, values


def test_the_candidate_holds_setup_and_hold_of_d_with_their_sigma(cells, tmp_path):
    library = reader.read(write(cells, tmp_path / "candidate"))
    setup = timing_of(library, "setup_rising")
    assert setup.attributes["related_pin"] == "CLK"
    template, (related, constrained), values = table_of(library, setup.child("rise_constraint"))
    assert template.attributes == {"variable_1": "related_pin_transition",
                                   "variable_2": "constrained_pin_transition"}
    assert related.tolist() == RELATED and constrained.tolist() == CONSTRAINED
    # index_1 is the clock: a fast clock with a slow D needs the longest setup
    assert values[0, 2] == pytest.approx(0.252) and values[2, 0] == pytest.approx(-0.004)
    assert np.allclose(values, SETUP_RISE)
    hold = timing_of(library, "hold_rising")
    _, _, values = table_of(library, hold.child("fall_constraint"))
    assert np.allclose(values, [[-v - 0.03 for v in row] for row in SETUP_RISE])
    for group in (setup, hold):
        for sense in ("rise", "fall"):
            sigma = group.child(f"ocv_sigma_{sense}_constraint")
            assert sigma.attributes["sigma_type"] == "early_and_late"
            template, (related, _), values = table_of(library, sigma)
            assert template.args == ["sigma_constraint_5x5"] and related.size == 5
    made = record.read(cells, CORNER, CELL, propagated=True)
    _, _, values = table_of(library, hold.child("ocv_sigma_rise_constraint"))
    assert np.allclose(values, np.round(made.constraint_sigma["hold_rise"], 7))


def test_the_library_proper_leaves_constraint_sigma_out_with_a_note(cells, tmp_path):
    path = write(cells, tmp_path / "liberty", proper=True)
    library = reader.read(path)
    for kind in ("setup_rising", "hold_rising"):
        group = timing_of(library, kind)
        assert group.children("rise_constraint") and group.children("fall_constraint")
        assert not group.children("ocv_sigma_rise_constraint")
        assert not group.children("ocv_sigma_fall_constraint")
    text = path.read_text()
    assert ("/* ocv_sigma_rise_constraint of hold_rising is left out: no proof is recorded "
            "yet. */") in text


def q_pin_text(path):
    text = Path(path).read_text()
    start = text.index('    pin ("Q")')
    return text[start:]


def test_the_q_pin_and_its_clock_arc_are_unchanged_by_constraints(cells, tmp_path):
    plain = copy_case_records(tmp_path / "plain")
    without = write(plain, tmp_path / "without")
    with_constraints = write(cells, tmp_path / "with")
    assert q_pin_text(without) == q_pin_text(with_constraints)
    assert "constraint" not in Path(without).read_text()


def test_opensta_reads_the_candidate_with_no_warning(cells, tmp_path):
    # A missing sta fails here, as any check that cannot run.
    assert shutil.which("sta"), "sta is not on PATH"
    path = write(cells, tmp_path / "candidate")
    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty {path}\n"
                      f"report_lib_cell {CELL}\n")
    done = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)],
                          capture_output=True, text=True, timeout=120)
    log = done.stdout + done.stderr
    assert done.returncode == 0, log
    assert "warning" not in log.lower() and "error" not in log.lower(), log
    assert f"Cell {CELL}" in log


def test_opensta_warns_on_a_garbled_constraint_table(cells, tmp_path):
    # the check above sees OpenSTA's warnings: a table one value short
    path = write(cells, tmp_path / "candidate")
    text = path.read_text()
    start = text.index("rise_constraint (")
    row = text.index('"', text.index("values (", start))
    end = text.index(",", row)
    path.write_text(text[:row + 1] + text[end + 1:].lstrip())
    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty {path}\n")
    done = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)],
                          capture_output=True, text=True, timeout=120)
    assert "warning" in (done.stdout + done.stderr).lower()


# ===========================================================================
#  Session
# ===========================================================================

def test_a_session_without_ngspice_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(constraint.ngspice.NgspiceError, match="ngspice is not on PATH"):
        constraint.Session("* empty\n.end\n", tmp_path)


class WritingSession:
    # a session whose transient leaves the given waveform file, or none
    name = "fake"

    def __init__(self, folder, text):
        self.folder, self.text = folder, text

    def send(self, lines):
        if self.text is not None:
            (self.folder / f"{self.name}_setup.txt").write_text(self.text)
        return ""


@pytest.mark.parametrize("text, message", [
    (None, "cannot be read"),
    ("1e-9 0.0\n2e-9 0.1 0.2\n", "cannot be read"),
    ("1e-9 0.0\n2e-9 zero\n", "cannot be read"),
    ("1e-9 0.0\n", "no waveform of Q"),
])
def test_a_missing_or_garbled_waveform_fails(tmp_path, text, message):
    schedule = constraint.Schedule(0.01, 0.01, 1.0, 0.3, 1.0)
    runs = constraint.Runs(WritingSession(tmp_path, text), schedule, SETTINGS, MODES, VDD, 0.2)
    with pytest.raises(ConstraintError, match=message):
        runs._run("setup", {"setup_rise": 0.1, "setup_fall": 0.1}, schedule)


@pytest.mark.ngspice
def test_a_garbled_deck_fails_in_its_session(tmp_path):
    text = "* garbled\nr1 a 0\nxq a nosuch_flop\n.end\n"
    with pytest.raises(constraint.ngspice.NgspiceError, match="ngspice reported on"):
        with constraint.Session(text, tmp_path) as session:
            session.send(["tran 1p 1n"])


@pytest.mark.ngspice
def test_a_session_answers_each_batch_in_turn(tmp_path):
    text = "* divider\nv1 a 0 1\nr1 a b 1k\nr2 b 0 3k\n.end\n"
    with constraint.Session(text, tmp_path) as session:
        first = session.send(["op", "print v(b)"])
        second = session.send(["alter r2 = 1k", "op", "print v(b)"])
    assert "v(b) = 7.500000000000e-01" in first and "v(b) = 5.000000000000e-01" in second


# ===========================================================================
#  Against second simulations
# ===========================================================================

POINT = {"related_ns": 0.01, "constrained_ns": 0.01}


@pytest.fixture(scope="module")
def kit_arguments():
    kit = Kit("sky130A", netlists=str(ROOT / "netlists" / "{cell}.spice"))
    part = CONFIG["cells"]
    return dict(kit=kit.name, pdk_root=str(kit.root.parent), netlists=kit.netlists, inputs="",
                cell=CELL, pins=PINS, temp_c=25, vdd=VDD, section="tt", corner=CORNER,
                load_ff=part["load_min_ff"], settings=SETTINGS, modes=MODES,
                step_ns=part["fine_step_ns"], trtol=part["trtol"],
                part={key: part[key] for key in GRID_KEYS}, **POINT)


@pytest.fixture(scope="module")
def clock_pull_down(kit_arguments):
    # X23 is the nFET of the clock inverter in the extracted netlist.
    kit = Kit("sky130A", netlists=kit_arguments["netlists"])
    pairs = sensitivity.cell_pairs(kit, CELL, ROOT / "tests" / "cases" / "cell_models", "tt")
    return next(pair for pair in pairs if pair.name == "X23 Vfb")


@pytest.fixture(scope="module")
def nominal(kit_arguments, tmp_path_factory):
    return constraint.search_job(tmp_path_factory.mktemp("search"), **kit_arguments)


@pytest.mark.ngspice
def test_a_row_search_around_a_start_repeats_the_full_search(kit_arguments, nominal,
                                                             tmp_path):
    # The start lies 7 ps past each constraint, so each bracket is narrow.
    # Each search sets its schedule by the reach of its brackets, which moved
    # hold_fall by 0.16 ps here, so the two agree within 0.25 ps, far under
    # the table's bound and far tighter than a swapped edge or a factor of 2.
    arguments = {key: value for key, value in kit_arguments.items()
                 if key not in ("related_ns", "constrained_ns")}
    start = {name: value + 0.007 for name, value in nominal["constraints"].items()}
    found = constraint.row_job(tmp_path, **arguments, related_ns=POINT["related_ns"],
                               constrained_ns=[POINT["constrained_ns"]], starts=[start])
    assert len(found) == 1
    for name, value in nominal["constraints"].items():
        assert found[0]["constraints"][name] == pytest.approx(value, abs=2.5e-4)
    assert found[0]["transients"] < nominal["transients"]


@pytest.fixture(scope="module")
def implicit(kit_arguments, nominal, clock_pull_down, tmp_path_factory):
    return constraint.sensitivity_job(tmp_path_factory.mktemp("implicit"), **kit_arguments,
                                      nominal=nominal,
                                      pairs=[asdict(clock_pull_down)],
                                      null_step_ps=CONFIG["cells"]["null_step_ps"])


@pytest.mark.ngspice
def test_at_the_constraint_q_is_pushed_out_by_a_tenth_on_fine_steps(kit_arguments, nominal,
                                                                    implicit, tmp_path):
    # The second simulation takes 1 ps steps and no time grid. At the
    # searched offsets the delay must be 1.10 times its relaxed value: g over
    # its slope dg/ds puts the constraint of the fine run within 0.5 ps. A
    # run of this test found hold of a D fall 0.22 ps off, the others less.
    offsets = nominal["constraints"]
    schedule = constraint.Schedule(POINT["related_ns"], POINT["constrained_ns"],
                                   SETTINGS["window_ns"],
                                   constraint.reach_for(list(offsets.values())),
                                   SETTINGS["relaxed_ns"])
    arguments = {key: kit_arguments[key] for key in ("kit", "pdk_root", "netlists", "cell",
                                                     "pins", "temp_c", "vdd", "section",
                                                     "corner", "related_ns", "constrained_ns",
                                                     "load_ff", "settings", "trtol")}
    with constraint._open(tmp_path, **arguments) as session:
        runs = constraint.Runs(session, schedule, SETTINGS, MODES, VDD, 0.001)
        relaxed = runs.relaxed_delays()
        assert relaxed["rise"] == pytest.approx(nominal["relaxed"]["rise"], abs=2e-4)
        for kind in constraint.KINDS:
            found = runs.evaluate(kind, offsets)
            for name, outcome in found.items():
                assert outcome.state == CAPTURED, name
                assert abs(outcome.g / implicit["slopes"][name]) < 5e-4, name
    # setup of a D fall exceeds that of a rise, and hold is negative at fast slews
    assert 0.02 < offsets["setup_rise"] < offsets["setup_fall"] < 0.3
    assert -0.2 < offsets["hold_rise"] < 0 and -0.2 < offsets["hold_fall"] < 0


@pytest.mark.ngspice
def test_implicit_differentiation_equals_a_search_with_the_step_applied(
        kit_arguments, nominal, implicit, clock_pull_down, tmp_path):
    # The constraint searched again with X23's threshold stepped by plus and
    # minus the smallest settled step, to 0.002 ps, gives ds/dp by a central
    # difference. A run of this test gave -3.95, -4.27, +1.70 and +2.97 ps per
    # sigma for setup rise and fall and hold rise and fall, within 1.3 % of
    # the searches, so a doubled step, a swapped sense or a swapped edge
    # fails the bound.
    pair = clock_pull_down
    step = min(min(steps) for steps in implicit["pair_steps"].values()) * pair.sigma
    settings = dict(SETTINGS, tolerance_ps=0.002, iterations=80)
    found = {}
    for sign in (+1, -1):
        lines = sensitivity.nominal_lines([pair], 0) + \
            [f"let step_value = nominal_0 {'+' if sign > 0 else '-'} {step!r}"] + \
            sensitivity.set_lines(pair, 0, "step_value")
        found[sign] = constraint.search_job(tmp_path / f"step{sign:+d}",
                                            **dict(kit_arguments, settings=settings),
                                            lines=lines)["constraints"]
    for name in constraint.QUANTITIES:
        by_search = (found[+1][name] - found[-1][name]) / (2 * step) * pair.sigma
        by_implicit = implicit["sensitivities"][name][0] * pair.sigma
        assert abs(by_implicit) > 1e-3, name
        assert by_implicit == pytest.approx(by_search, rel=0.03), name
    assert implicit["null_ps"] <= CONFIG["cells"]["null_step_ps"]


# ===========================================================================
#  Offsets that follow the estimate
# ===========================================================================

def cliff_criterion(truth, slope, cliff):
    # g(s) = slope (s - truth) with slope < 0, violated where the offset lies
    # more than cliff inside the constraint
    def g(offset, true_offset):
        if true_offset - offset > cliff:
            return None
        return slope * (offset - true_offset)
    return g


@pytest.mark.parametrize("name, linear, curve", [("hold_rise", 0.086, 0.0005),
                                                 ("hold_fall", -0.025, -0.0002)])
def test_followed_offsets_keep_a_full_step_that_spoils_the_nominal_one(name, linear, curve):
    # A constraint that moves 86 ps under one sigma, on a criterion that is
    # violated 5 ps inside it: the nominal offset spoils the full step, and
    # offsets that follow an estimate 3 % off keep it and give the slope.
    slope_s, cliff = -0.5, 0.005
    g = cliff_criterion(0.0, slope_s, cliff)

    def moved(sign, step):
        return sign * linear * step + curve * step ** 2

    def plain(step):
        found = [g(0.0, moved(sign, step)) for sign in (+1, -1)]
        return None if None in found else -(found[0] - found[1]) / (2 * step) / slope_s

    assert plain(1.0) is None
    estimate = {name: linear * 1.03}
    found = constraint.followed_difference(
        lambda sign, moves: {name: g(moves[name], moved(sign, 1.0))}, 1.0, estimate,
        {name: slope_s})
    assert found[name] == pytest.approx(linear, rel=1e-12)


def test_a_followed_end_that_spoils_gives_none():
    slope_s, cliff = -0.5, 0.005
    g = cliff_criterion(0.0, slope_s, cliff)
    found = constraint.followed_difference(
        lambda sign, moves: {"hold_rise": g(moves["hold_rise"], sign * 0.086)}, 1.0,
        {"hold_rise": 0.02}, {"hold_rise": slope_s})
    assert found["hold_rise"] is None
