# ---------------------------------------------------------------------------
#  test_setup_hold.py      setup and hold proof: points, search, verdicts
# ---------------------------------------------------------------------------

import json
from copy import deepcopy
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from zevar import cli
from zevar import config as configuration
from zevar import interpolate, liberty
from zevar.cells import constraint
from zevar.cells.constraint import CAPTURED, VIOLATED, Outcome
from zevar.liberty import reader, writer
from zevar.liberty.digest import sigma_digest
from zevar.proof import (ProofError, compare, montecarlo, paired, setup_hold,
                         setup_hold_verdicts, verdicts)
from zevar.proof.points import off_grid

ROOT      = Path(__file__).resolve().parent.parent
CASES     = ROOT / "tests" / "cases" / "setup_hold"
COMMITTED = ROOT / "liberty" / "tt_025C_1v80" / "sky130_fd_sc_hd__dfxtp_1.lib"
CELL, CORNER = "sky130_fd_sc_hd__dfxtp_1", "tt_025C_1v80"
ARC       = "D_setup_hold_CLK_rise"
CONFIG    = configuration.load()

GRID      = np.array([0.01, 0.5, 1.5])
FINE      = interpolate.refine(GRID)              # 0.01, 0.255, 0.5, 1.0, 1.5
PLACES    = {"A": (0.35, 0.13), "B": (1.2, 1.35), "C": (0.0979, 0.0864)}


def by_hand(xs, ys, table, x, y):
    # bilinear from the four corners of the interval that holds the point
    i = min(max(k for k in range(len(xs)) if xs[k] <= x), len(xs) - 2)
    j = min(max(k for k in range(len(ys)) if ys[k] <= y), len(ys) - 2)
    u = (x - xs[i]) / (xs[i + 1] - xs[i])
    v = (y - ys[j]) / (ys[j + 1] - ys[j])
    return ((1 - u) * (1 - v) * table[i][j] + u * (1 - v) * table[i + 1][j]
            + (1 - u) * v * table[i][j + 1] + u * v * table[i + 1][j + 1])


# ===========================================================================
#  Reader
# ===========================================================================

def test_the_data_pin_holds_setup_and_hold_from_the_clock():
    library = liberty.read(COMMITTED)
    assert library.timing_types(CELL, "D", "CLK") == ["setup_rising", "hold_rising"]
    setup = library.table(CELL, "D", "CLK", "rise_constraint", "setup_rising")
    hold = library.table(CELL, "D", "CLK", "rise_constraint", "hold_rising")
    assert setup.values[0][0] == 0.0732209 and hold.values[0][0] == -0.0315314
    assert not np.array_equal(setup.values, hold.values)


def test_a_constraint_table_without_its_timing_type_fails():
    with pytest.raises(reader.LibertyError, match="pin D has 2 timing groups from CLK, "
                                                  "expected one"):
        liberty.read(COMMITTED).table(CELL, "D", "CLK", "rise_constraint")


def test_an_unknown_timing_type_fails():
    with pytest.raises(reader.LibertyError, match="has 0 timing groups of type "
                                                  "recovery_rising from CLK"):
        liberty.read(COMMITTED).table(CELL, "D", "CLK", "rise_constraint", "recovery_rising")


# ===========================================================================
#  Constraint interpolation
# ===========================================================================

SMALL       = CASES / "constraint_small.lib"
RELATED     = [0.01, 0.5, 1.5]
CONSTRAINED = [0.02, 0.3, 1.2]
SURFACE     = [[0.10, 0.16, 0.31], [0.04, 0.12, 0.22], [-0.01, 0.07, 0.19]]


@pytest.mark.parametrize("related, constrained", [
    (0.35, 0.13),     # first interval of both axes, off the grid
    (1.2,  0.9),      # last interval of both axes
    (0.2,  1.0),      # first interval of the clock's slew, last of the data's
])
@pytest.mark.parametrize("timing_type", ["setup_rising", "hold_rising"])
def test_constraint_lookup_matches_a_hand_bilinear(related, constrained, timing_type):
    # hold holds the setup surface with the clock's slew as index_2
    found = liberty.read(SMALL).constraint_ns("small_flop", "D", "CLK", timing_type,
                                              "rise_constraint", related, constrained)
    expected = by_hand(RELATED, CONSTRAINED, SURFACE, related, constrained)
    assert found == pytest.approx(expected, rel=1e-12)
    # the surface reads another value with its axes exchanged
    assert abs(by_hand(CONSTRAINED, RELATED, SURFACE, related, constrained) - expected) > 1e-3


def test_a_lookup_on_the_other_kind_of_table_fails():
    library = liberty.read(SMALL)
    setup = library.table("small_flop", "D", "CLK", "rise_constraint", "setup_rising")
    with pytest.raises(reader.LibertyError, match="is not a slew and load table"):
        setup.at(0.2, 0.01)
    delay = library.table("small_flop", "Q", "CLK", "cell_rise")
    with pytest.raises(reader.LibertyError, match="is not a constraint table"):
        delay.at_constraint(0.35, 0.13)


# ===========================================================================
#  Points
# ===========================================================================

GRIDS = setup_hold.Grids(GRID, GRID, FINE, FINE)


@pytest.mark.parametrize("name", ["A", "B", "C"])
def test_the_configured_points_lie_off_both_grids(name):
    point = setup_hold.constraint_point(CONFIG, name, GRIDS)
    assert (point.related_ns, point.constrained_ns) == PLACES[name]


def configured_grids():
    part = CONFIG["cells"]["constraint"]
    return setup_hold.Grids(np.array(part["related_slews_ns"]),
                            np.array(part["constrained_slews_ns"]),
                            interpolate.refine(part["sensitivity_related_ns"]),
                            interpolate.refine(part["sensitivity_constrained_ns"]))


@pytest.mark.parametrize("name", setup_hold.POINTS)
def test_every_configured_point_lies_off_the_configured_grids(name):
    # off the table's grid and the refined sigma grid by the proof's own
    # check, and off the sensitivity grid itself
    part, share = CONFIG["cells"]["constraint"], CONFIG["proof"]["grid_margin"]
    point = setup_hold.constraint_point(CONFIG, name, configured_grids())
    for value, axis in ((point.related_ns, part["sensitivity_related_ns"]),
                        (point.constrained_ns, part["sensitivity_constrained_ns"])):
        fraction = off_grid(value, axis, "slew", share)
        assert min(fraction, 1 - fraction) >= share
    assert (point.related_ns, point.constrained_ns) == PLACES[name]


def test_point_c_lies_in_the_first_interval_of_the_sensitivity_grid():
    part = CONFIG["cells"]["constraint"]
    related, constrained = PLACES["C"]
    assert part["sensitivity_related_ns"][0] < related < part["sensitivity_related_ns"][1]
    assert part["sensitivity_constrained_ns"][0] < constrained < \
        part["sensitivity_constrained_ns"][1]


@pytest.mark.parametrize("point", CONFIG["proof"]["between"]["constraint_points_ns"])
def test_every_point_between_the_grid_lines_lies_off_the_table_grid(point):
    part, share = CONFIG["cells"]["constraint"], CONFIG["proof"]["grid_margin"]
    for value, axis in zip(point, (part["related_slews_ns"], part["constrained_slews_ns"])):
        fraction = off_grid(value, axis, "slew", share)
        assert min(fraction, 1 - fraction) >= share


@pytest.mark.parametrize("slew", CONFIG["proof"]["between"]["pulse_width_slews_ns"])
def test_every_pulse_width_slew_between_lies_off_the_pulse_width_grid(slew):
    share = CONFIG["proof"]["grid_margin"]
    fraction = off_grid(slew, CONFIG["cells"]["pulse_width"]["slews_ns"], "slew", share)
    assert min(fraction, 1 - fraction) >= share


@pytest.mark.parametrize("kind, index", [("related", 0), ("constrained", 1)])
def test_every_interval_of_each_table_axis_holds_a_point_between(kind, index):
    axis = CONFIG["cells"]["constraint"][f"{kind}_slews_ns"]
    values = [point[index] for point in CONFIG["proof"]["between"]["constraint_points_ns"]]
    for low, high in zip(axis, axis[1:]):
        assert any(low < value < high for value in values), (low, high)


def test_every_interval_of_the_pulse_width_axis_holds_a_slew_between():
    axis = CONFIG["cells"]["pulse_width"]["slews_ns"]
    values = CONFIG["proof"]["between"]["pulse_width_slews_ns"]
    for low, high in zip(axis, axis[1:]):
        assert any(low < value < high for value in values), (low, high)


SIGMA_GROUP = """        ocv_sigma_rise_constraint ("sigma_5x4") {
          sigma_type : early_and_late;
          values ("0.01, 0.02, 0.03, 0.04", "0.02, 0.03, 0.04, 0.05", \\
                  "0.03, 0.04, 0.05, 0.06", "0.04, 0.05, 0.06, 0.07", \\
                  "0.05, 0.06, 0.07, 0.08");
        }
"""
SIGMA_TEMPLATE = """  lu_table_template ("sigma_5x4") {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("0.01, 0.2, 0.5, 1.0, 1.5");
    index_2 ("0.02, 0.1, 0.3, 1.2");
  }
"""


def test_the_refined_grid_of_a_liberty_with_sigma_is_its_own(tmp_path):
    # The sigma table's grid is not the configured sensitivity grid halved,
    # and the check takes it as it stands.
    pins = {"clock": "CLK", "data": "D", "output": "Q"}
    text = SMALL.read_text()
    text = text.replace('  lu_table_template ("slew_by_load") {',
                        SIGMA_TEMPLATE + '  lu_table_template ("slew_by_load") {')
    text = text.replace('"-0.01, 0.07, 0.19");\n        }\n',
                        '"-0.01, 0.07, 0.19");\n        }\n' + SIGMA_GROUP, 1)
    path = tmp_path / "sigma.lib"
    path.write_text(text)
    grids = setup_hold.nominal_grids(liberty.read(path), "small_flop", pins, CONFIG)
    assert grids.fine_related_ns.tolist() == [0.01, 0.2, 0.5, 1.0, 1.5]
    assert grids.fine_constrained_ns.tolist() == [0.02, 0.1, 0.3, 1.2]
    grids = setup_hold.nominal_grids(liberty.read(SMALL), "small_flop", pins, CONFIG)
    part = CONFIG["cells"]["constraint"]
    assert grids.fine_related_ns.tolist() == \
        interpolate.refine(part["sensitivity_related_ns"]).tolist()
    assert grids.related_ns.tolist() == RELATED


def test_point_a_and_b_are_rows_between_the_grid_lines():
    rows = [tuple(point) for point in CONFIG["proof"]["between"]["constraint_points_ns"]]
    assert rows[0] == PLACES["A"] and PLACES["B"] in rows and PLACES["C"] in rows


def moved(axis, value):
    config = deepcopy(CONFIG)
    config["proof"]["constraint_a"][axis] = value
    return config


@pytest.mark.parametrize("value, refined, fraction", [
    (0.599,    None,  "0.099"),   # just above 0.5 on the simulated grid
    (0.45149,  None,  "0.901"),   # just below 0.5 on the simulated grid
    (0.279255, True,  "0.099"),   # just above 0.255 on the refined grid only
    (0.601,    False, None),      # 0.101 above 0.5, just outside the margin
    (0.279745, False, None),      # 0.101 above 0.255 on the refined grid
])
@pytest.mark.parametrize("axis, what", [("related_ns", "related"),
                                        ("constrained_ns", "constrained")])
def test_a_point_inside_the_grid_margin_fails(axis, what, value, refined, fraction):
    config = moved(axis, value)
    if refined is False:
        assert getattr(setup_hold.constraint_point(config, "A", GRIDS), axis) == value
        return
    where = r", refined grid" if refined else ""
    with pytest.raises(ProofError, match=rf"point A {what} slew \(ns\){where} {value:.6g} "
                                         rf"lies {fraction} of the way"):
        setup_hold.constraint_point(config, "A", GRIDS)


@pytest.mark.parametrize("value", [0.005, 1.6])
@pytest.mark.parametrize("axis", ["related_ns", "constrained_ns"])
def test_a_point_outside_the_grid_fails(axis, value):
    with pytest.raises(ProofError, match=rf"{value:.6g} lies outside its grid"):
        setup_hold.constraint_point(moved(axis, value), "A", GRIDS)


def test_an_unknown_point_fails():
    with pytest.raises(ProofError, match="point D is not a constraint point of the proof"):
        setup_hold.constraint_point(CONFIG, "D", GRIDS)


# ===========================================================================
#  Verdicts
# ===========================================================================

def constraint_verdict(quantity="setup_rise", point="A", pov=0.0056, used=0.0054,
                       passed=True, digest="0" * 64):
    # raw verdict, figures as the file keeps them so that a read compares equal
    f = verdicts.figure
    related, constrained = PLACES[point]
    return verdicts.ConstraintVerdict(
        quantity=quantity, point=point, samples=200, sigma_pov_ns=pov, sigma_mc_ns=used,
        interval_ns=(f(0.911 * used), f(1.109 * used)), mean_mc_ns=0.09, nominal_ns=0.09,
        mean_shift_ns=0.0, skewness=0.1, error_ns=f(pov - used), error_share=f(pov / used - 1),
        ratio=f(pov / used), inside=True, bound_ns=f(max(0.1 * used, 0.001)),
        raw_passed=passed, sigma_fit_ns=pov, sigma_lin_draws_ns=used, sigma_lin_kit_ns=used,
        rho_squared=0.5, paired_ns=used, paired_error_share=f(pov / used - 1),
        paired_bound_ns=f(max(0.1 * used, 0.001)), paired_passed=passed, used="raw",
        sigma_used_ns=used, passed=passed, sigma_digest=digest, key="1" * 64,
        related_ns=related, constrained_ns=constrained)


def test_constraint_verdicts_read_back_equal(tmp_path):
    written = (constraint_verdict(), constraint_verdict("hold_fall", "B", 0.0121, 0.0119))
    path = verdicts.constraint_path(tmp_path, CORNER, CELL)
    verdicts.write(path, CELL, CORNER, ARC, written)
    found = verdicts.read(path, CELL, CORNER)
    assert found.verdicts == written and found.arc == ARC


@pytest.mark.parametrize("drop, message", [
    (False, r"verdict 0 holds unknown fields \['load_ff', 'slew_ns'\]"),
    (True,  "verdict 0 lacks related_ns"),
])
def test_delay_verdicts_in_a_constraint_file_fail(tmp_path, drop, message):
    # a delay verdict's entries carry its slew and load in place of the slews
    text = verdicts.file_text(CELL, CORNER, ARC, [constraint_verdict()])
    delay = json.loads(text)["verdicts"][0]
    del delay["related_ns"], delay["constrained_ns"]
    if not drop:
        delay.update(slew_ns=0.035, load_ff=34.61)
    path = verdicts.constraint_path(tmp_path, CORNER, CELL)
    path.parent.mkdir(parents=True)
    path.write_text(json.dumps({"cell": CELL, "corner": CORNER, "arc": ARC,
                                "verdicts": [delay]}))
    with pytest.raises(verdicts.VerdictsError, match=message):
        verdicts.read(path, CELL, CORNER)


def test_constraint_verdicts_in_a_delay_file_fail(tmp_path):
    path = verdicts.path(tmp_path, CORNER, CELL)
    verdicts.write(path, CELL, CORNER, ARC, [constraint_verdict()])
    with pytest.raises(verdicts.VerdictsError, match=r"unknown fields \['constrained_ns', "
                                                     r"'related_ns'\]"):
        verdicts.read(path, CELL, CORNER)


def test_a_file_named_neither_way_fails():
    with pytest.raises(verdicts.VerdictsError, match="is not named as a verdicts file"):
        verdicts.kind_of(Path("liberty") / CORNER / f"{CELL}.json")


def test_a_missing_constraint_verdicts_file_fails(tmp_path):
    with pytest.raises(verdicts.VerdictsError, match=r"constraint_verdicts\.json is missing"):
        verdicts.read(verdicts.constraint_path(tmp_path, CORNER, CELL), CELL, CORNER)


# ===========================================================================
#  Writer decisions
# ===========================================================================

CRITERION        = (0.10, 1.0)
SETUP_RISE_GROUP = "ocv_sigma_rise_constraint of setup_rising"


def sigma_table(scale=1.0):
    # 5x5 sigma in ns on the refined grid, at the Liberty's seven decimals
    return np.round([[scale * (0.004 + 0.002 * r + 0.001 * c + 0.0015 * r * c)
                      for c in FINE] for r in FINE], 7)


def sigma_tables(table):
    return SimpleNamespace(constraints={}, constraint_sigma={
                               q: table for q in constraint.QUANTITIES},
                           constraint_sigma_related_ns=FINE,
                           constraint_sigma_constrained_ns=FINE)


def judged(table, point="A", passed=True, used=None, digest=None):
    pov = by_hand(FINE, FINE, table, *PLACES[point])
    return constraint_verdict("setup_rise", point, pov, pov if used is None else used,
                              passed, digest or sigma_digest(table))


def decision(table, *found):
    return writer.decide_constraints(sigma_tables(table),
                                     SimpleNamespace(verdicts=found), CRITERION)


def test_a_pass_at_the_table_value_writes_the_group():
    table = sigma_table()
    found = decision(table, judged(table), judged(table, "B"))[SETUP_RISE_GROUP]
    assert found.write and "passed the proof at point A" in found.note


def test_a_miss_leaves_the_group_out():
    table = sigma_table()
    found = decision(table, judged(table, passed=False))[SETUP_RISE_GROUP]
    assert not found.write and "missed the proof at point A" in found.note


def test_a_changed_table_leaves_the_group_out():
    # the far corner moves, the value at point A does not
    table = sigma_table()
    verdict = judged(table)
    table[4][4] += 0.001
    found = decision(table, verdict)[SETUP_RISE_GROUP]
    assert not found.write and "changed since its proof at point A" in found.note


@pytest.mark.parametrize("moved, write", [(1.01, False), (0.99, True)])
def test_a_verdict_off_the_table_value_counts_as_a_change(moved, write):
    # sigma_POV may differ from the table at the point by PROOF_SAME_NS
    table = sigma_table()
    pov = by_hand(FINE, FINE, table, *PLACES["A"])
    shifted = constraint_verdict("setup_rise", "A", pov + moved * writer.PROOF_SAME_NS, pov,
                                 True, sigma_digest(table))
    assert decision(table, shifted)[SETUP_RISE_GROUP].write is write


@pytest.mark.parametrize("missed", ["A", "B"])
@pytest.mark.parametrize("reverse", [False, True])
def test_a_miss_at_either_point_leaves_the_group_out_in_either_order(missed, reverse):
    table = sigma_table()
    found = [judged(table, point, passed=point != missed) for point in ("A", "B")]
    result = decision(table, *(found[::-1] if reverse else found))[SETUP_RISE_GROUP]
    assert not result.write and f"missed the proof at point {missed}" in result.note


def test_no_verdicts_leave_every_group_out():
    found = writer.decide_constraints(sigma_tables(sigma_table()), None, CRITERION)
    assert set(found) == set(writer.constraint_sigma_groups())
    assert all(not d.write and "no proof is recorded yet" in d.note for d in found.values())


@pytest.mark.parametrize("past", [True, False])
@pytest.mark.parametrize("scale, side", [(1.0, -1), (1.0, 1), (6.0, -1), (6.0, 1)])
def test_a_verdict_just_past_the_bound_leaves_the_group_out(scale, side, past):
    # Sigma at A is about 4.9 ps, where the 1 ps floor binds, and 29 ps at
    # six times the table, where 10 % binds. The verdict still claims a pass.
    table = sigma_table(scale)
    pov = by_hand(FINE, FINE, table, *PLACES["A"])
    edge = pov + side * 0.001 if scale == 1.0 else pov / (1 - side * 0.1)
    assert abs(pov - edge) == pytest.approx(max(0.1 * edge, 0.001), rel=1e-9)
    used = pov + (edge - pov) * (1 + (1e-4 if past else -1e-4))
    found = decision(table, judged(table, used=used))[SETUP_RISE_GROUP]
    assert found.write is not past


# ===========================================================================
#  Search of copies
# ===========================================================================

SEARCH = {"tolerance_ps": 0.05, "iterations": 30, "expansions": 4}
START  = {"setup_rise": 0.05, "setup_fall": 0.05}
TRUTHS = [{"setup_rise": 0.0483, "setup_fall": 0.0527},
          {"setup_rise": 0.0561, "setup_fall": 0.0449},
          {"setup_rise": 0.0402, "setup_fall": 0.0615}]


class CopyRuns:
    # each copy captures above its own constraint and is violated below it
    def __init__(self, truths):
        self.truths, self.copies = truths, len(truths)
        self.schedule = constraint.Schedule(0.35, 0.13, 1.0, 0.1, 1.0)

    def evaluate(self, kind, offsets):
        assert len(offsets) == self.copies and kind == "setup"
        return [{name: self.outcome(copy, name, offset) for name, offset in entry.items()}
                for copy, entry in enumerate(offsets)]

    def outcome(self, copy, name, offset):
        past = offset - self.truths[copy][name]
        if past <= 0:
            return Outcome(VIOLATED)
        return Outcome(CAPTURED, -0.3 * past, self.delay(copy, offset))

    @staticmethod
    def delay(copy, offset):
        return 0.33 + 0.001 * copy + 0.1 * offset


def search(truths):
    runs = CopyRuns(truths)
    return runs, setup_hold.search_copies(runs, "setup", START, (-0.02, 0.02), SEARCH)


def test_each_copy_finds_its_own_constraint():
    runs, (values, delays, history) = search(TRUTHS)
    for copy, truths in enumerate(TRUTHS):
        for name, truth in truths.items():
            assert truth < values[name][copy] <= truth + 5e-5
            assert delays[name][copy] == CopyRuns.delay(copy, values[name][copy])
    assert history["expansions"] == 0 and runs.schedule.reach_ns == pytest.approx(0.1)


@pytest.mark.parametrize("truth", [0.0820, 0.0210])
def test_a_copy_outside_the_first_bracket_is_found_after_an_expansion(truth):
    truths = deepcopy(TRUTHS)
    truths[1]["setup_rise"] = truth
    runs, (values, _, history) = search(truths)
    assert truth < values["setup_rise"][1] <= truth + 5e-5
    assert values["setup_fall"][2] == pytest.approx(0.0615, abs=5e-5)
    assert history["expansions"] == 1
    assert runs.schedule.reach_ns >= max(abs(v) for v in values["setup_rise"])


def test_a_copy_beyond_every_expansion_fails():
    # four widths of 40 ps take the bracket to 230 ps
    truths = deepcopy(TRUTHS)
    truths[2]["setup_fall"] = 0.3
    with pytest.raises(ProofError, match=r"the setup search: the bracket of .*2/setup_fall.* "
                                         r"does not hold the constraint after 4 expansions"):
        search(truths)


# ===========================================================================
#  Time window
# ===========================================================================

PART    = setup_hold.measure_settings(CONFIG)["grid"]
CENTERS = {"setup": [(2, 0.36, 0.05), (4, 0.34, 0.045)],
           "hold":  [(2, 0.35, 0.05), (4, 0.37, 0.048)]}


@pytest.mark.parametrize("side", [-1, 1])
@pytest.mark.parametrize("past", [True, False])
def test_a_copy_off_the_fine_grid_fails_by_name(side, past):
    # Copy 2 expects its hold_fall edge 0.2 ns later than the others, and the
    # room around it follows its own edge.
    runs = SimpleNamespace(grid_part=PART,
                           schedule=constraint.Schedule(0.35, 0.13, 1.0, 0.1, 1.0))
    late = {kind: list(edges) for kind, edges in CENTERS.items()}
    cycle, center, slew = late["hold"][1]
    center += 0.2
    late["hold"][1] = (cycle, center, slew)
    ramp = 0.35 / 0.6     # clock ramp of a 0.35 ns slew from 20 % to 80 %
    room = (PART["window_slews"] * slew + PART["window_ramp_share"] * ramp
            + PART["window_delay_share"] * center)
    delays = {tested.name: [middle] * 3 for kind, edges in CENTERS.items()
              for tested, (_, middle, _) in zip(constraint.of_kind(kind), edges)}
    delays["hold_fall"][2] = center + side * room * (1 + (1e-6 if past else -1e-6))
    centers = [CENTERS, CENTERS, late]
    if not past:
        setup_hold.check_window(runs, centers, delays, "deck 0")
        return
    with pytest.raises(ProofError, match=rf"deck 0: copy 2 hold_fall puts Q "
                                         rf"{room * 1e3:.1f} ps from its expected edge"):
        setup_hold.check_window(runs, centers, delays, "deck 0")


def test_the_deck_grid_holds_every_copy_window():
    centers = [CENTERS, {kind: [(k, d + 0.2, w) for k, d, w in edges]
                         for kind, edges in CENTERS.items()}]
    found = setup_hold.union(centers)
    assert found["hold"] == CENTERS["hold"] + [(k, d + 0.2, w) for k, d, w in CENTERS["hold"]]


# ===========================================================================
#  Monte Carlo record
# ===========================================================================

PART_MC = montecarlo.proof_part(CONFIG)


def record():
    copies = PART_MC["copies"]
    rng = np.random.default_rng(7)
    draws = {"X23": 0.002, "X22": -0.001}
    entry = {
        "related_ns": 0.35, "constrained_ns": 0.13, "inputs": "2" * 64,
        "nominal": {q: 0.05 for q in constraint.QUANTITIES},
        "nominal_draws": {t: {"delvto": v} for t, v in draws.items()},
        "geometry": {t: [0.42, 0.15] for t in draws},
        "decks": [{"values": {q: list(0.05 + 0.004 * rng.standard_normal(copies))
                              for q in constraint.QUANTITIES},
                   "draws": {t: {"delvto": list(v + 0.01 * rng.standard_normal(copies))}
                             for t, v in draws.items()}}
                  for _ in range(PART_MC["decks"])]}
    return {"cell": CELL, "corner": CORNER, "arc": ARC, "points": {"A": entry}}


def read_record(tmp_path, data):
    path = tmp_path / "record.json"
    path.write_text(data if isinstance(data, str) else json.dumps(data))
    return setup_hold.read(path, CELL, CORNER, ARC, PART_MC)


def test_a_whole_record_reads_every_copy(tmp_path):
    found = read_record(tmp_path, record())["A"]
    assert all(len(found.samples[q]) == 200 for q in constraint.QUANTITIES)
    assert found.draws["X22"]["delvto"].size == 200


def test_a_deck_of_24_copies_fails(tmp_path):
    data = record()
    data["points"]["A"]["decks"][3]["values"]["hold_fall"].pop()
    with pytest.raises(ProofError, match=r"point A holds 8 decks of \[24, 25\] copies, the "
                                         r"configuration asks 8 of 25"):
        read_record(tmp_path, data)


@pytest.mark.parametrize("place", ["sample", "nominal"])
def test_a_value_that_is_not_a_number_fails(tmp_path, place):
    data = record()
    if place == "sample":
        data["points"]["A"]["decks"][5]["values"]["setup_fall"][11] = float("nan")
    else:
        data["points"]["A"]["nominal"]["hold_rise"] = float("inf")
    with pytest.raises(ProofError, match="point A holds a value that is not a number"):
        read_record(tmp_path, data)


def test_a_missing_record_fails(tmp_path):
    with pytest.raises(ProofError, match="no setup and hold Monte Carlo results at"):
        setup_hold.read(tmp_path / "none.json", CELL, CORNER, ARC, PART_MC)


@pytest.mark.parametrize("text", ['{"cell": "sky130', '{"cell": 1}'])
def test_a_garbled_record_fails(tmp_path, text):
    with pytest.raises(ProofError, match="Monte Carlo results .* lack or garble"):
        read_record(tmp_path, text)


# ===========================================================================
#  Paired prediction
# ===========================================================================

SENSITIVITY_A = [[-0.070, -0.090, -0.200], [-0.500, -0.550, -0.700], [-1.300, -1.350, -1.600]]
SENSITIVITY_B = [[0.060, 0.400, 1.100], [0.080, 0.420, 1.150], [0.100, 0.450, 1.250]]


@pytest.mark.parametrize("point", ["A", "B"])
def test_a_copy_is_predicted_by_the_sensitivities_at_the_point(point):
    model = paired.Model(CELL, [], {"setup_rise": [SENSITIVITY_A, SENSITIVITY_B]}, GRID, GRID,
                         {})
    terms = [paired.Term("X23 vth0", "X23", "delvto", 0.004, 0.005, 0),
             paired.Term("X22 vth0", "X22", "delvto", 0.003, 0.0035, 1)]
    rng = np.random.default_rng(3)
    draws = {"X23": 0.002 + 0.005 * rng.standard_normal(6),
             "X22": -0.001 + 0.0035 * rng.standard_normal(6)}
    simulated = SimpleNamespace(
        samples={"setup_rise": list(0.09 + 0.003 * rng.standard_normal(6))},
        nominal={"setup_rise": 0.09},
        draws={t: {"delvto": v} for t, v in draws.items()},
        nominal_draws={"X23": {"delvto": 0.002}, "X22": {"delvto": -0.001}})
    found = paired.prediction("setup_rise", point, PLACES[point], model, terms, simulated)
    slope_a = by_hand(GRID, GRID, SENSITIVITY_A, *PLACES[point])
    slope_b = by_hand(GRID, GRID, SENSITIVITY_B, *PLACES[point])
    for copy in range(6):
        expected = (0.09 + slope_a * (draws["X23"][copy] - 0.002)
                    + slope_b * (draws["X22"][copy] + 0.001))
        assert found.predicted[copy] == pytest.approx(expected, rel=1e-12)


# ===========================================================================
#  Second simulation
# ===========================================================================

@pytest.mark.ngspice
def test_two_nominal_copies_give_the_cell_stage_constraints(tmp_path):
    # The deck of many copies, each on its own data source, against the
    # constraint tables of the cell stage's one-copy bench at the point of
    # its sensitivity grid at CLK 0.12 ns and D 0.5 ns, which it searched
    # from the configured brackets as the deck does. Both searches close to
    # 0.05 ps.
    from zevar.kit import Kit
    cells = CONFIG["cells"]
    settings = cells["constraint"]
    kit = Kit(CONFIG["kit"], netlists=CONFIG["netlists"])
    found = setup_hold.simulate_deck(
        tmp_path, kit=kit.name, pdk_root=str(kit.root.parent), netlists=kit.netlists,
        cell=CELL, corner=CORNER, pins={"clock": "CLK", "data": "D", "output": "Q"},
        temp_c=25, vdd=CONFIG["vdd"], section=CONFIG["section_nominal"],
        draws_section=CONFIG["section_mismatch"], related_ns=0.12, constrained_ns=0.5,
        load_ff=cells["load_min_ff"], settings=settings,
        modes={kind: settings[f"{kind}_mode"] for kind in constraint.KINDS},
        search=CONFIG["proof"]["constraint"], measure=setup_hold.measure_settings(CONFIG),
        copies=2, seed=None, start=None, inputs="")
    library = liberty.read(COMMITTED)
    for quantity, (timing_type, sense) in setup_hold.GROUPS.items():
        table = library.table(CELL, "D", "CLK", f"{sense}_constraint", timing_type)
        related, constrained = table.axes(reader.RELATED_VARIABLE,
                                          reader.CONSTRAINED_VARIABLE)
        row = int(np.flatnonzero(np.isclose(related / library.time_per_ns, 0.12))[0])
        column = int(np.flatnonzero(np.isclose(constrained / library.time_per_ns, 0.5))[0])
        expected = table.values[row][column] / library.time_per_ns
        first, second = found["values"][quantity]
        assert first == pytest.approx(second, abs=0.1e-3)
        assert first == pytest.approx(expected, abs=0.1e-3)


# ===========================================================================
#  Proof wiring
# ===========================================================================

def test_a_cell_without_a_flop_constraint_arc_has_nothing_to_prove(monkeypatch):
    config = deepcopy(CONFIG)
    config["cell"][0]["arcs"] = ["CLK_rise_Q"]
    assert not setup_hold.has_arc(config, CELL)
    assert setup_hold_verdicts.prove(config, None, None, CELL, CORNER, None, "zevar proof") == []


def test_a_liberty_without_the_data_pin_holds_no_constraints():
    library = liberty.read(ROOT / "tests" / "cases" / "liberty_small.lib")
    cell = library.root.children("cell")[0].args[0]
    assert not setup_hold.holds_constraints(library, cell, {"clock": "CLK", "data": "D",
                                                            "output": "Q"})


@pytest.mark.parametrize("change, stale", [(None, False), ("digest", True),
                                           (2e-6, True), (0.5e-6, False)])
def test_a_kept_verdict_whose_table_changed_stands_unproved(change, stale):
    found = constraint_verdict()
    digest = "f" * 64 if change == "digest" else found.sigma_digest
    pov = found.sigma_pov_ns + (change if isinstance(change, float) else 0.0)
    changed = compare.changed_since([found], lambda verdict: (pov, digest))
    assert changed == ([found] if stale else [])
    if stale:
        assert "stands unproved" in compare.unproved_text(found, CELL, ARC, CORNER)


def test_the_delay_misses_are_printed_before_a_constraint_failure(capsys):
    def failing():
        raise ProofError("no verdict of setup_rise at constraint point A")
    with pytest.raises(ProofError, match="no verdict of setup_rise"):
        cli._constraints(["cell_rise at point A missed"], failing)
    assert "proof miss: cell_rise at point A missed" in capsys.readouterr().out
    assert cli._constraints([], lambda: ["hold_rise"]) == ["hold_rise"]
