# ---------------------------------------------------------------------------
#  test_between.py         nominal tables against direct runs between points
# ---------------------------------------------------------------------------

import json
import shutil
from pathlib import Path

import pytest

from zevar import interpolate, liberty
from zevar.cells import constraint, pulse_width
from zevar.proof import between

ROOT  = Path(__file__).resolve().parent.parent
SMALL = ROOT / "tests" / "cases" / "between" / "flop_small.lib"
CELL, CORNER = "small_flop", "tt_025C_1v80"
KEY   = "0" * 64

# CLK by D index of the small Liberty's constraint tables
RELATED     = [0.01, 0.5, 1.5]
CONSTRAINED = [0.02, 0.3, 1.2]
PULSE_SLEWS = [0.01, 0.1, 0.6, 1.5]

CONFIG = {
    "proof": {"grid_margin": 0.10,
              "between": {"bound_share": 0.05, "bound_ps": 2.0,
                          "constraint_points_ns": [[0.8, 0.6]],
                          "pulse_width_slews_ns": [0.3]}},
    "cell": [{"name": CELL, "clock": "CLK", "data": "D", "output": "Q",
              "arcs": ["D_setup_hold_CLK_rise"]}],
}


def library():
    return liberty.read(SMALL)


def setup_rise(related, constrained):
    return library().constraint_ns(CELL, "D", "CLK", "setup_rising", "rise_constraint",
                                   related, constrained)


def values_at(point, shift_ns=0.0):
    # every constraint of a point equal to the table's, setup_rise moved
    values = {}
    for quantity, (timing_type, sense) in between.GROUPS.items():
        values[quantity] = library().constraint_ns(CELL, "D", "CLK", timing_type,
                                                   f"{sense}_constraint", *point)
    values["setup_rise"] += shift_ns
    return values


def pulses_at(slew, shift_ns=0.0):
    return {"high": library().pulse_width_ns(CELL, "CLK", "high", slew) + shift_ns,
            "low": library().pulse_width_ns(CELL, "CLK", "low", slew)}


# ===========================================================================
#  Pulse width table
# ===========================================================================

@pytest.mark.parametrize("sense, slew, expected", [
    ("high", 0.3,  0.18 + 0.2 / 0.5 * 0.17),     # off the grid
    ("low",  0.3,  0.26 + 0.2 / 0.5 * 0.34),
    ("high", 1.2,  0.35 + 0.6 / 0.9 * 0.10),     # last interval
    ("low",  1.2,  0.60 + 0.6 / 0.9 * 0.32),
    ("high", 2.0,  0.35 + 1.4 / 0.9 * 0.10),     # beyond the last index
    ("low",  0.005, 0.24 - 0.005 / 0.09 * 0.02),  # before the first
])
def test_the_pulse_width_table_reads_linear_as_opensta_does(sense, slew, expected):
    assert library().pulse_width_ns(CELL, "CLK", sense, slew) == pytest.approx(expected,
                                                                               rel=1e-12)


def test_the_high_and_low_pulses_are_the_rise_and_fall_constraint():
    slews, high = library().pulse_width_table(CELL, "CLK", "high")
    _, low = library().pulse_width_table(CELL, "CLK", "low")
    assert slews.tolist() == PULSE_SLEWS
    assert high.tolist() == [0.16, 0.18, 0.35, 0.45] and low.tolist() == [0.24, 0.26, 0.6, 0.92]


def test_a_pulse_of_no_known_sense_fails():
    with pytest.raises(liberty.LibertyError, match="no clock pulse is sideways"):
        library().pulse_width_table(CELL, "CLK", "sideways")


def test_a_pulse_width_over_two_variables_fails(tmp_path):
    text = SMALL.read_text().replace('rise_constraint ("pulse_4")',
                                     'rise_constraint ("constraint_3x3")')
    path = tmp_path / "two.lib"
    path.write_text(text)
    with pytest.raises(liberty.LibertyError, match="not one table over related_pin_transition"):
        liberty.read(path).pulse_width_table(CELL, "CLK", "high")


def test_linear_reads_a_one_value_axis_as_a_constant():
    assert interpolate.linear([0.5], [0.2], 1.3) == 0.2
    with pytest.raises(interpolate.InterpolationError, match="2 values do not fit"):
        interpolate.linear([0.1, 0.2, 0.3], [1.0, 2.0], 0.15)


# ===========================================================================
#  Rows and their bound
# ===========================================================================

def rows(constraints=(), pulses=()):
    return between.judge(library(), CONFIG, CELL, list(constraints), list(pulses))


def row_of(found, table):
    return next(row for row in found if row.table == table)


@pytest.mark.parametrize("sign", [1.0, -1.0])
@pytest.mark.parametrize("share, passes", [(0.999, True), (1.001, False)])
def test_a_constraint_just_past_five_percent_misses_on_either_side(sign, share, passes):
    # In the last interval of both axes the table reads about 0.19 ns, so
    # 5 % of the direct run is near 9.5 ps and decides the bound.
    table = setup_rise(0.8, 0.6)
    direct = table / (1.0 + sign * 0.05 * share)
    found = row_of(rows([((0.8, 0.6), dict(values_at((0.8, 0.6)), setup_rise=direct))]),
                   "setup_rise")
    assert found.bound_ns == pytest.approx(0.05 * abs(direct), rel=1e-12)
    assert found.error_ns == pytest.approx(sign * 0.05 * share * direct, rel=1e-9)
    assert found.passed is passes


@pytest.mark.parametrize("sign", [1.0, -1.0])
@pytest.mark.parametrize("error_ps, passes", [(1.99, True), (2.01, False)])
def test_a_small_constraint_is_held_to_two_picoseconds(sign, error_ps, passes):
    # setup_rise reads 8.6 ps at CLK 1.3 ns and D 0.05 ns, where 5 % of the
    # value is far under the 2 ps floor
    point = (1.3, 0.05)
    table = setup_rise(*point)
    assert table == pytest.approx(0.0085714, abs=1e-6)
    direct = table - sign * error_ps * 1e-3
    found = row_of(rows([(point, dict(values_at(point), setup_rise=direct))]), "setup_rise")
    assert found.bound_ns == pytest.approx(0.002)
    assert found.passed is passes


@pytest.mark.parametrize("share, passes", [(0.999, True), (1.001, False)])
def test_a_pulse_width_just_past_its_bound_misses(share, passes):
    table = library().pulse_width_ns(CELL, "CLK", "high", 0.3)
    direct = table / (1.0 + 0.05 * share)
    found = rows(pulses=[((0.3,), dict(pulses_at(0.3), high=direct))])
    assert row_of(found, "min_pulse_width_high").passed is passes
    assert row_of(found, "min_pulse_width_low").passed


@pytest.mark.parametrize("point", [(0.55, 0.6), (0.8, 0.29)])
def test_a_point_near_a_grid_line_fails_even_where_the_values_agree(point):
    # 0.55 ns lies 5 % of its interval past 0.5 ns, 0.29 ns 3.4 % short of 0.3 ns
    found = rows([(point, values_at(point))])
    assert all(row.margin and not row.passed for row in found)
    assert all(abs(row.error_ns) < 1e-12 for row in found)


def test_the_hold_tables_are_read_with_their_own_timing_type():
    found = rows([((0.8, 0.6), values_at((0.8, 0.6)))])
    hold = row_of(found, "hold_fall")
    assert hold.liberty_ns == pytest.approx(library().constraint_ns(
        CELL, "D", "CLK", "hold_rising", "fall_constraint", 0.8, 0.6))
    assert hold.liberty_ns < 0 < row_of(found, "setup_fall").liberty_ns


# ===========================================================================
#  Record
# ===========================================================================

def record(constraints=None, pulses=None, key=KEY, cell=CELL):
    constraints = constraints or [((0.8, 0.6), values_at((0.8, 0.6)))]
    pulses = pulses or [((0.3,), pulses_at(0.3))]
    return {"generator": between.GENERATOR, "cell": cell, "corner": CORNER, "key": key,
            "constraints": [{"related_ns": r, "constrained_ns": c, "values_ns": values}
                            for (r, c), values in constraints],
            "pulse_widths": [{"slew_ns": slew, "values_ns": values}
                             for (slew,), values in pulses]}


def test_a_record_reads_back_what_was_written(tmp_path):
    path = between.write(tmp_path / "runs.json", record())
    key, constraints, pulses = between.read(path, CELL, CORNER)
    assert key == KEY and constraints[0][0] == (0.8, 0.6) and pulses[0][0] == (0.3,)
    assert constraints[0][1]["hold_rise"] == pytest.approx(values_at((0.8, 0.6))["hold_rise"])


@pytest.mark.parametrize("spoil, message", [
    (lambda text: text[:-40], "cannot be read"),
    (lambda text: text.replace('"hold_fall"', '"hold_late"'), "cannot be read"),
    (lambda text: text.replace('"key": "' + KEY, '"key": "' + KEY[:12]), "no sha256 key"),
    (lambda text: text.replace('"slew_ns": 0.3', '"slew_ns": NaN'), "not a number"),
    (lambda text: text.replace('"cell": "small_flop"', '"cell": "other_flop"'),
     "not of small_flop"),
])
def test_a_garbled_record_fails(tmp_path, spoil, message):
    path = between.write(tmp_path / "runs.json", record())
    path.write_text(spoil(path.read_text()))
    with pytest.raises(between.BetweenError, match=message):
        between.read(path, CELL, CORNER)


def test_a_missing_record_fails(tmp_path):
    with pytest.raises(between.BetweenError, match="are missing: run zevar proof --full"):
        between.read(tmp_path / "none.json", CELL, CORNER)


def committed(tmp_path, monkeypatch, data):
    # a committed folder with the small Liberty and its direct runs
    folder = tmp_path / "liberty"
    (folder / CORNER).mkdir(parents=True)
    shutil.copy(SMALL, folder / CORNER / f"{CELL}.lib")
    between.write(between.path(folder, CORNER, CELL), data)
    monkeypatch.setattr(between, "inputs_key", lambda config, kit, cell, corner: KEY)
    return folder


def test_committed_runs_within_their_bound_pass(tmp_path, monkeypatch):
    folder = committed(tmp_path, monkeypatch, record())
    assert between.check_committed(CONFIG, None, folder) == ([], 6)


def test_a_committed_miss_fails_naming_its_table_and_point(tmp_path, monkeypatch):
    values = dict(values_at((0.8, 0.6)), hold_rise=values_at((0.8, 0.6))["hold_rise"] + 0.02)
    folder = committed(tmp_path, monkeypatch, record([((0.8, 0.6), values)]))
    failures, passing = between.check_committed(CONFIG, None, folder)
    assert passing == 5 and len(failures) == 1
    assert "hold_rise at 0.8/0.6 ns reads" in failures[0] and "past the bound" in failures[0]


def test_a_stale_key_fails(tmp_path, monkeypatch):
    folder = committed(tmp_path, monkeypatch, record(key="1" * 64))
    failures, passing = between.check_committed(CONFIG, None, folder)
    assert passing == 0 and "has key 111111111111, its inputs now give 000000000000" in \
        failures[0]


def test_a_point_the_configuration_asks_for_and_the_file_lacks_fails(tmp_path, monkeypatch):
    folder = committed(tmp_path, monkeypatch, record())
    config = json.loads(json.dumps(CONFIG))
    config["proof"]["between"]["pulse_width_slews_ns"] = [0.3, 1.2]
    failures, _ = between.check_committed(config, None, folder)
    assert len(failures) == 1 and "the configuration asks" in failures[0]


def test_a_configured_arc_without_its_tables_fails(tmp_path, monkeypatch):
    folder = committed(tmp_path, monkeypatch, record())
    library = folder / CORNER / f"{CELL}.lib"
    library.write_text(library.read_text().replace("setup_rising", "recovery_rising"))
    failures, passing = between.check_committed(CONFIG, None, folder)
    assert passing == 0 and "0 timing groups of type setup_rising" in failures[0]


def test_a_cell_without_a_flop_setup_arc_is_not_judged(tmp_path, monkeypatch):
    folder = committed(tmp_path, monkeypatch, record())
    config = json.loads(json.dumps(CONFIG))
    config["cell"][0]["arcs"] = ["CLK_rise_Q"]
    assert between.check_committed(config, None, folder) == ([], 0)


def test_the_key_holds_the_simulation_code_and_not_the_report():
    names = {path.name for path in between.bench_files()}
    assert {"constraint.py", "pulse_width.py", "ngspice.py", "jobs.py", "constraint.sp",
            "pulse_width.sp"} <= names
    assert "between.py" not in names and "text.py" in names


def test_committed_tables_without_their_runs_fail(tmp_path, monkeypatch):
    folder = committed(tmp_path, monkeypatch, record())
    between.path(folder, CORNER, CELL).unlink()
    failures, _ = between.check_committed(CONFIG, None, folder)
    assert len(failures) == 1 and "are missing" in failures[0]


# ===========================================================================
#  Report
# ===========================================================================

@pytest.mark.parametrize("reverse", [False, True])
def test_the_report_names_the_worst_row_in_either_order(reverse):
    found = rows([((0.8, 0.6), dict(values_at((0.8, 0.6)), setup_rise=0.1))],
                 [((0.3,), pulses_at(0.3, shift_ns=0.001))])
    if reverse:
        found = found[::-1]
    text = between.report(found, CELL, CORNER, "zevar proof --full", "abc1234",
                          CONFIG["proof"]["between"])
    assert "1 of 6 rows miss" in text and "setup_rise at 0.8/0.6 ns" in text
    assert text.count("| miss |") == 1


# ===========================================================================
#  Direct runs
# ===========================================================================

class FakeKit:
    name, netlists = "sky130A", "netlists/{cell}.spice"
    root = Path("/opt/pdk/sky130A")


def test_direct_runs_are_the_cell_stage_searches(monkeypatch):
    config = {
        "vdd": 1.8, "section_nominal": "tt",
        "corner": [{"name": CORNER, "temp_c": 25}],
        "cells": {"load_min_ff": 0.5, "fine_step_ns": 0.2, "trtol": 1,
                  "constraint": {"setup_mode": "push_out", "hold_mode": "push_out"},
                  **{key: 1.0 for key in between.GRID_KEYS}},
        **CONFIG,
    }
    seen = []

    def fake_jobs(jobs, label):
        seen.extend(jobs)
        if jobs[0].function is constraint.search_job:
            return [{"constraints": values_at((job.arguments["related_ns"],
                                               job.arguments["constrained_ns"]))}
                    for job in jobs]
        # every width from 0.3 ns on captures
        return [{"least_ns": 0.3004 if job.arguments["sense"] == "high" else 0.3008}
                for job in jobs]

    monkeypatch.setattr(between, "run_jobs", fake_jobs)
    monkeypatch.setattr(pulse_width, "run_jobs", fake_jobs)
    monkeypatch.setattr(between, "inputs_key", lambda config, kit, cell, corner: KEY)
    made = between.simulate(config, FakeKit(), CELL, CORNER)
    search = seen[0]
    assert search.function is constraint.search_job
    assert (search.arguments["related_ns"], search.arguments["constrained_ns"]) == (0.8, 0.6)
    assert search.arguments["load_ff"] == 0.5 and search.arguments["step_ns"] == 0.2
    assert search.arguments["settings"] is config["cells"]["constraint"]
    assert {job.function for job in seen[1:]} == {pulse_width.pulse_job}
    assert made["key"] == KEY and made["constraints"][0]["values_ns"] == values_at((0.8, 0.6))
    assert made["pulse_widths"][0]["values_ns"] == {"high": 0.3004, "low": 0.3008}
    assert [job.arguments["sense"] for job in seen[1:]] == ["high", "low"]
    assert all(job.arguments["slew_ns"] == 0.3 for job in seen[1:])
