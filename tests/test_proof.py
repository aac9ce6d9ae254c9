# ---------------------------------------------------------------------------
#  test_proof.py           proof points, criterion, paired prediction, verdicts
# ---------------------------------------------------------------------------

import dataclasses
import json
import math
import re
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

from zevar import cli, jobs, liberty, pending, statistics
from zevar.ngspice import NgspiceError
from zevar import config as configuration
from zevar.cells import clock_to_q
from zevar.kit import Kit
from zevar.cells import record as cell_record
from zevar.cells.clock_to_q import QUANTITIES as CELL_QUANTITIES
from zevar.liberty import writer
from zevar.kit import cards as kit_cards
from zevar.proof import (ProofError, between, compare, deck, montecarlo, paired, points,
                         setup_hold_verdicts, verdicts)

from conftest import copy_case_records, restamp_sigma

sys.path.insert(0, str(Path(__file__).resolve().parent / "cases"))
import proof_pairs  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
CONFIG = ROOT / "config" / "library.toml"
CELL, CORNER, ARC = "sky130_fd_sc_hd__dfxtp_1", "tt_025C_1v80", "CLK_rise_Q"
QUANTITIES = CELL_QUANTITIES
KIT = Kit("sky130A")

# Point A of the case grids: slew 0.035 ns, 30 % from 23.3 fF to 61.0 fF.
# Point B: slew 1.25 ns, 75 % from 61.0 fF to 160.0 fF.
LOAD_A = 34.61
LOAD_B = 135.25
PLACES = {"A": (0.035, LOAD_A), "B": (1.25, LOAD_B)}


# ===========================================================================
#  Statistics
# ===========================================================================

def wilson_hilferty(freedom, z):
    # Chi-square quantile at normal quantile z, by the Wilson-Hilferty cube.
    h = 2.0 / (9.0 * freedom)
    return freedom * (1.0 - h + z * math.sqrt(h)) ** 3


def test_interval_factors_for_200_samples():
    low, high = statistics.sigma_interval_factors(200, 0.95)
    assert round(low, 3) == 0.911 and round(high, 3) == 1.109
    z = 1.959964
    assert low == pytest.approx(math.sqrt(199 / wilson_hilferty(199, z)), rel=1e-4)
    assert high == pytest.approx(math.sqrt(199 / wilson_hilferty(199, -z)), rel=1e-4)


def test_interval_factors_for_1000_samples():
    low, high = statistics.sigma_interval_factors(1000, 0.95)
    assert (round(low, 3), round(high, 3)) == (0.958, 1.046)


@pytest.mark.parametrize("count, confidence, message", [
    (1,   0.95, "at least 2 samples"),
    (200, 1.0,  "not between 0 and 1"),
    (200, 0.0,  "not between 0 and 1"),
])
def test_interval_without_meaning_fails(count, confidence, message):
    with pytest.raises(statistics.StatisticsError, match=message):
        statistics.sigma_interval_factors(count, confidence)


def test_sigma_and_skewness_by_hand():
    assert statistics.sample_sigma([1.0, 2.0, 3.0, 4.0]) == pytest.approx(math.sqrt(5.0 / 3.0))
    # [0, 0, 0, 1]: g1 = 0.09375 / 0.1875 ** 1.5, G1 = g1 sqrt(12) / 2 = 2
    assert statistics.skewness([0.0, 0.0, 0.0, 1.0]) == pytest.approx(2.0)
    assert statistics.skewness([0.0, 1.0, 1.0, 1.0]) == pytest.approx(-2.0)


@pytest.mark.parametrize("values, message", [
    ([1.0],                    "too small"),
    ([1.0, float("nan"), 2.0], "not finite"),
    ([[1.0, 2.0]],             "one row of values"),
])
def test_garbled_sample_fails(values, message):
    with pytest.raises(statistics.StatisticsError, match=message):
        statistics.sample_sigma(values)


# ===========================================================================
#  Criterion
# ===========================================================================

@pytest.mark.parametrize("pov_ps, mc_ps, passed", [
    (22.001, 20.0, False),   # 10 % above
    (21.999, 20.0, True),
    (17.999, 20.0, False),   # 10 % below
    (18.001, 20.0, True),
    (6.001,  5.0,  False),   # 1 ps above
    (5.999,  5.0,  True),
    (3.999,  5.0,  False),   # 1 ps below
    (4.001,  5.0,  True),
    (9.95,   9.0,  True),    # the 1 ps floor is the greater bound
    (12.05,  11.0, True),    # 10 % is the greater bound
    (12.15,  11.0, False),
])
def test_criterion_just_past_each_limit(pov_ps, mc_ps, passed):
    assert compare.passes(pov_ps * 1e-3, mc_ps * 1e-3, 0.10, 1.0) is passed


# Each pair differs by exactly its bound in binary. The 1 ps floor is the
# double nearest 0.001 ns, and 10 % of 0.01953125 ns (5 x 2^-8) is
# 2^-9 = 0.001953125 ns, to which 0.1 x 0.01953125 rounds exactly.
@pytest.mark.parametrize("pov_ns, mc_ns, bound", [
    (0.002953125, 0.001953125, 1e-3),          # 1 ps above, 10 % is 0.195 ps
    (0.0068125,   0.0078125,   1e-3),          # 1 ps below, 10 % is 0.781 ps
    (0.021484375, 0.01953125,  0.001953125),   # 10 % above, 11 x 2^-9 against 10 x 2^-9
    (0.017578125, 0.01953125,  0.001953125),   # 10 % below, 9 x 2^-9
])
def test_criterion_holds_an_error_of_exactly_the_bound(pov_ns, mc_ns, bound):
    assert abs(pov_ns - mc_ns) == bound
    assert compare.bound_ns(mc_ns, 0.10, 1.0) == bound
    assert compare.passes(pov_ns, mc_ns, 0.10, 1.0) is True


# ===========================================================================
#  Points
# ===========================================================================

@pytest.mark.parametrize("value, message", [
    (1.0999, "nearer a grid point"), (1.1001, None), (1.8999, None),
    (1.9001, "nearer a grid point"), (-0.5, "outside its grid"), (3.5, "outside its grid"),
    (2.0, "nearer a grid point"), (0.5, None),
])
def test_point_off_grid_just_past_each_limit(value, message):
    axis = [0.0, 1.0, 2.0, 3.0]
    if message is None:
        assert 0.0 < points.off_grid(value, axis, "load", 0.1) < 1.0
    else:
        with pytest.raises(ProofError, match=message):
            points.off_grid(value, axis, "load", 0.1)


def case_grids():
    found = cell_record.read(CASES / "liberty_cells", CORNER, CELL, propagated=True)
    return points.Grids(found.slews_ns, found.loads_ff, found.sigma_slews_ns,
                        found.sigma_loads_ff)


def test_point_a_on_the_case_grid():
    point = points.delay_point(configuration.load(CONFIG), "A", case_grids())
    assert (point.slew_ns, point.load_ff) == (0.035, pytest.approx(LOAD_A))


@pytest.mark.parametrize("key, value, message", [
    ("load_fraction", 0.5, "refined grid"),    # on a refined midpoint
    ("load_fraction", 0.05, "load"),
    ("slew_ns", 0.0232, "slew"),
    ("slew_ns", 2.0, "outside"),
    ("load_interval", 6, "not inside"),
])
def test_point_on_a_grid_fails(key, value, message):
    config = configuration.load(CONFIG)
    config["proof"]["delay_a"][key] = value
    with pytest.raises(ProofError, match=message):
        points.delay_point(config, "A", case_grids())


def test_a_point_the_proof_does_not_know_fails():
    with pytest.raises(ProofError, match="point C is not a point of the proof"):
        points.delay_point(configuration.load(CONFIG), "C", case_grids())


def test_nominal_grids_refine_the_simulated_grid():
    grids = case_grids()
    library = liberty.read(CASES / "liberty_small.lib")
    small = points.nominal_grids(library, "small_cell", {"clock": "CLK", "output": "Q"})
    assert np.allclose(small.fine_slews_ns, [0.1, 0.3, 0.5, 0.75, 1.0])
    assert np.allclose(small.fine_loads_ff, [1.0, 5.5, 10.0, 55.0, 100.0])
    assert np.allclose(grids.fine_loads_ff[1::2], (grids.loads_ff[:-1] + grids.loads_ff[1:]) / 2)


# ===========================================================================
#  Comparison
# ===========================================================================

def scratch_build(tmp_path, monkeypatch):
    # build/ in a scratch folder, with the case's cell tables and pairs
    build = tmp_path / "build"
    monkeypatch.setattr(jobs, "BUILD", build)
    copy_case_records(build / "cells")
    proof_pairs.add_pairs(build / "cells", QUANTITIES)
    restamp_sigma(build / "cells")
    return build


def write_candidate(config, folder):
    return writer.write_candidate(config, KIT, jobs.BUILD / "cells",
                                  folder, CELL, CORNER)


@pytest.fixture
def case(tmp_path, monkeypatch):
    # A candidate Liberty built from the case tables.
    scratch_build(tmp_path, monkeypatch)
    config = configuration.load(CONFIG)
    folder = tmp_path / "candidate"
    write_candidate(config, folder)
    return config, folder, tmp_path


def sigma_at(folder, quantity, name, load_ff=None):
    slew, load = PLACES[name]
    library = liberty.read(folder / CORNER / f"{CELL}.lib")
    return library.lookup_ns(CELL, "Q", "CLK", liberty.sigma_group(quantity), slew,
                             load if load_ff is None else load_ff)


def sigma_at_a(folder, quantity, load_ff=LOAD_A):
    return sigma_at(folder, quantity, "A", load_ff)


def case_point(name, load_ff):
    return points.Point(name, PLACES[name][0], load_ff)


# ===========================================================================
#  Kit draws of the copies
# ===========================================================================

# Transistors whose draws the case reads back, with their sizes in the
# extracted netlist and each parameter's value without a draw.
DRAWN = {
    "X18": ("sky130_fd_pr__special_nfet_01v8", (0.36, 0.15),
            {"vth0": -0.2993931675, "toxe": 4.148e-09, "voff": -0.20753}),
    "X23": ("sky130_fd_pr__nfet_01v8",         (0.42, 0.15), {"delvto": 0.0}),
    "X4":  ("sky130_fd_pr__pfet_01v8_hvt",     (1.0, 0.15),  {"delvto": 0.0}),
    "X7":  ("sky130_fd_pr__pfet_01v8_hvt",     (1.0, 0.15),  {"delvto": 0.0}),
    "X12": ("sky130_fd_pr__pfet_01v8_hvt",     (0.42, 0.15), {"delvto": 0.0}),
}

# kit draw that each kept pair stands for; X12 Nsub has none
PAIR_DRAW = {"X18 Vfb": ("X18", "vth0"), "X18 tox": ("X18", "toxe"),
             "X23 Vfb": ("X23", "delvto"), "X4 Vfb": ("X4", "delvto")}


def kit_sigma(transistor, target):
    device, (w_um, l_um), _ = DRAWN[transistor]
    text = kit_cards.device_text(KIT, "tt_mm", device)
    draw = next(d for d in text.draws() if d.target == target)
    return text.sigma(draw, w_um, l_um)


def orthonormal_columns(count, columns, seed):
    # zero-mean columns, each of sample sigma 1 and uncorrelated with the
    # others, so that sample variances add exactly
    rng = np.random.default_rng(seed)
    raw = rng.standard_normal((count, columns))
    raw -= raw.mean(axis=0)
    q, _ = np.linalg.qr(raw)
    return q * math.sqrt(count - 1)


def hand_prediction(quantity, name, nominal_ns, draws, nominal_draws, copy):
    # t_nom + sum of s dp for one copy, each sensitivity from its formula
    slew, load = PLACES[name]
    number = QUANTITIES.index(quantity)
    total = nominal_ns
    for pair, (transistor, target) in PAIR_DRAW.items():
        s = proof_pairs.sensitivity(pair, number, slew, load)
        total += s * (draws[transistor][target][copy] - nominal_draws[transistor][target])
    return total


def write_montecarlo(config, folder, ratios, shift_ns=0.0008, load_ff=LOAD_A, names=("A", "B"),
                     rho_squared=0.98, draw_scale=None, loads=None, ratios_b=None):
    # Samples whose sigma is exactly the Liberty sigma over ratio (at point B
    # over ratios_b, CLEAN unless given), built on read-back draws so that
    # the copies follow their linear prediction with exactly rho_squared.
    # draw_scale stretches the draws of a kit parameter against the kit's
    # sigma.
    part = config["proof"]
    count = part["samples"]
    loads = dict(loads or {})
    loads.setdefault("A", load_ff)
    record = {"cell": CELL, "corner": CORNER, "arc": ARC, "points": {}}
    for number_point, name in enumerate(names):
        slew, load = PLACES[name][0], loads.get(name, PLACES[name][1])
        targets = [(t, target) for t, (_, _, nominal) in DRAWN.items() for target in nominal]
        z = orthonormal_columns(count, len(targets) + 1, 7 + number_point)
        draws = {t: {} for t in DRAWN}
        nominal_draws = {t: dict(DRAWN[t][2]) for t in DRAWN}
        for column, (transistor, target) in enumerate(targets):
            scale = (draw_scale or {}).get(target, 1.0)
            draws[transistor][target] = (DRAWN[transistor][2][target]
                                         + z[:, column] * kit_sigma(transistor, target) * scale)
        values, nominal = {}, {}
        for number, quantity in enumerate(QUANTITIES):
            nominal[quantity] = 0.2 + 0.01 * number
            linear = np.array([hand_prediction(quantity, name, 0.0, draws, nominal_draws, copy)
                               for copy in range(count)])
            linear = (linear - linear.mean()) / np.std(linear, ddof=1)
            share = rho_squared[quantity] if isinstance(rho_squared, dict) else rho_squared
            ratio = (ratios_b or CLEAN) if name == "B" else ratios
            sigma = sigma_at(folder, quantity, name, load) / ratio[quantity]
            values[quantity] = (nominal[quantity] + shift_ns
                                + sigma * (math.sqrt(share) * linear
                                           + math.sqrt(1.0 - share) * z[:, -1]))
        decks = []
        for number in range(part["decks"]):
            span = slice(number * part["copies"], (number + 1) * part["copies"])
            decks.append({"seed": number,
                          "values": {q: values[q][span].tolist() for q in QUANTITIES},
                          "draws": {t: {target: v[span].tolist() for target, v in d.items()}
                                    for t, d in draws.items()}})
        inputs = montecarlo.inputs_digest(config, CELL, CORNER, case_point(name, load),
                                          deck.input_files(config, KIT, CELL))
        record["points"][name] = {
            "slew_ns": slew, "load_ff": load, "decks": decks, "nominal": nominal,
            "nominal_draws": nominal_draws,
            "geometry": {t: list(DRAWN[t][1]) for t in DRAWN}, "inputs": inputs}
    path = montecarlo.montecarlo_path(CORNER, CELL)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(record))
    return path


CLEAN = {"cell_rise": 1.03, "cell_fall": 0.96, "rise_transition": 1.0, "fall_transition": 1.08}


def folders(candidate, tmp_path):
    return compare.Folders(candidate, tmp_path / "liberty", tmp_path / "committed",
                           tmp_path / "reports", jobs.BUILD / "cells")


def run_compare(config, candidate, tmp_path, pending_text=None):
    pending_path = tmp_path / "pending"
    if pending_text is not None:
        pending_path.write_text(pending_text)
    return compare.compare(config, KIT, folders(candidate, tmp_path), CELL, CORNER, pending_path)


def written(tmp_path):
    return verdicts.read(verdicts.path(tmp_path / "liberty", CORNER, CELL), CELL, CORNER)


def by_quantity(tmp_path, point="A"):
    return {v.quantity: v for v in written(tmp_path).verdicts if v.point == point}


def test_clean_sigma_passes(case):
    config, candidate, tmp_path = case
    write_montecarlo(config, candidate, CLEAN)
    assert run_compare(config, candidate, tmp_path) == []
    verdict = by_quantity(tmp_path)["cell_rise"]
    assert verdict.error_share == pytest.approx(0.03, abs=1e-9)
    assert verdict.mean_shift_ns == pytest.approx(0.0008, abs=1e-12)
    assert verdict.interval_ns[0] / verdict.sigma_mc_ns == pytest.approx(0.9107, abs=1e-4)


def test_summed_sigmas_are_a_proof_miss(case):
    # Sigma 2.3 times too large, as when standard deviations are summed. The
    # paired figures do not follow the sigma record, so both verdicts miss.
    config, candidate, tmp_path = case
    write_montecarlo(config, candidate, CLEAN)
    run_compare(config, candidate, tmp_path, "")
    before = written(tmp_path).verdicts
    path = jobs.BUILD / "cells" / CORNER / f"{CELL}.sigma.json"
    data = json.loads(path.read_text())
    data["sigma"] = {q: (np.array(t) * 2.3).tolist() for q, t in data["sigma"].items()}
    path.write_text(json.dumps(data))
    write_candidate(config, candidate)
    misses = run_compare(config, candidate, tmp_path, "")
    assert len(misses) == 8
    assert all("beyond the bound" in miss for miss in misses)
    assert "cell_rise at point A" in misses[0] and "+136.9 %" in misses[0]
    after = written(tmp_path).verdicts
    for old, new in zip(before, after):
        assert not new.raw_passed and not new.paired_passed
        assert new.sigma_pov_ns == pytest.approx(2.3 * old.sigma_pov_ns, rel=1e-3)
        for name in ("sigma_mc_ns", "sigma_fit_ns", "sigma_lin_draws_ns", "sigma_lin_kit_ns",
                     "rho_squared", "paired_ns"):
            assert getattr(new, name) == getattr(old, name)


def test_a_listed_miss_stands_only_with_its_error(case):
    config, candidate, tmp_path = case
    # cell_rise sigma is 5.66 ps at A, so 30 % is past the 1 ps floor.
    write_montecarlo(config, candidate, dict(CLEAN, cell_rise=1.3))
    key = verdicts.pending_key(CORNER, CELL, ARC, "cell_rise", "A")
    assert run_compare(config, candidate, tmp_path, f"{key}  missed by +30.0 % at A\n") == []
    misses = run_compare(config, candidate, tmp_path, f"{key}  missed by +29.9 % at A\n")
    assert len(misses) == 1 and "cell_rise" in misses[0]
    other = verdicts.pending_key(CORNER, CELL, ARC, "cell_fall", "A")
    assert len(run_compare(config, candidate, tmp_path, f"{other}  missed by +30.0 %\n")) == 1


def report_results(tmp_path):
    # Result column of each report row, by quantity
    lines = (tmp_path / "reports" / f"proof_{CORNER}.md").read_text().splitlines()
    header = next(line for line in lines if line.startswith("| Arc "))
    names = [cell.strip() for cell in header.strip("|").split("|")]
    rows = [[cell.strip() for cell in line.strip("|").split("|")]
            for line in lines if line.startswith(f"| {ARC} ")]
    return {(row[names.index("Quantity")], row[names.index("Point")]):
            row[names.index("Result")] for row in rows}


def test_a_listed_miss_is_reported_as_a_miss(case):
    config, candidate, tmp_path = case
    write_montecarlo(config, candidate, dict(CLEAN, cell_rise=1.3))
    key = verdicts.pending_key(CORNER, CELL, ARC, "cell_rise", "A")
    assert run_compare(config, candidate, tmp_path, f"{key}  missed by +30.0 % at A\n") == []
    results = report_results(tmp_path)
    assert results[("cell_rise", "A")] == "miss, listed pending, left out of the Liberty"
    assert results[("cell_fall", "A")] == "pass"


def test_a_miss_with_no_pending_list_fails(case):
    config, candidate, tmp_path = case
    write_montecarlo(config, candidate, dict(CLEAN, cell_rise=0.8))
    with pytest.raises(pending.PendingError, match="missing"):
        run_compare(config, candidate, tmp_path)


def test_a_missed_group_is_judged_again_from_the_candidate(case):
    # The library proper loses the group, the candidate keeps it for the proof.
    config, candidate, tmp_path = case
    write_montecarlo(config, candidate, dict(CLEAN, cell_rise=1.25))
    assert len(run_compare(config, candidate, tmp_path, "")) == 1
    path = writer.write_library(config, KIT, jobs.BUILD / "cells",
                                tmp_path / "liberty", CELL, CORNER)
    library = liberty.read(path)
    assert not library.has_table(CELL, "Q", "CLK", "ocv_sigma_cell_rise")
    assert library.has_table(CELL, "Q", "CLK", "ocv_sigma_cell_fall")
    misses = run_compare(config, candidate, tmp_path, "")
    assert len(misses) == 1 and "+25.0 %" in misses[0]


def test_a_candidate_without_a_group_fails(case):
    config, candidate, tmp_path = case
    write_montecarlo(config, candidate, CLEAN)
    final = tmp_path / "final"
    writer.write_library(config, KIT, jobs.BUILD / "cells", final,
                         CELL, CORNER)
    with pytest.raises(ProofError, match="candidate Liberty of .* has no ocv_sigma_cell_rise"):
        run_compare(config, final, tmp_path, "")


def test_sigma_mc_by_a_second_route(case):
    config, candidate, tmp_path = case
    path = write_montecarlo(config, candidate, CLEAN)
    run_compare(config, candidate, tmp_path)
    record = json.loads(path.read_text())["points"]
    for verdict in written(tmp_path).verdicts:
        raw = record[verdict.point]["decks"]
        values = [v for entry in raw for v in entry["values"][verdict.quantity]]
        mean = sum(values) / len(values)
        sigma = math.sqrt(sum((v - mean) ** 2 for v in values) / (len(values) - 1))
        assert verdict.sigma_mc_ns == pytest.approx(sigma, rel=1e-9)
        assert verdict.samples == 200


def test_missing_montecarlo_fails(case):
    config, candidate, tmp_path = case
    with pytest.raises(ProofError, match="run zevar proof first"):
        run_compare(config, candidate, tmp_path)


def test_montecarlo_of_another_point_fails(case):
    config, candidate, tmp_path = case
    write_montecarlo(config, candidate, CLEAN, load_ff=2.0)
    with pytest.raises(ProofError, match="grid now puts it"):
        run_compare(config, candidate, tmp_path)


@pytest.mark.parametrize("change, message", [
    (lambda point: point.__setitem__("inputs", "0" * 64), "ran on other inputs"),
    (lambda point: point["decks"][3]["values"]["cell_fall"].pop(),
     "8 decks of \\[24, 25\\] copies"),
    (lambda point: point.pop("inputs"), "lack or garble 'inputs'"),
])
def test_an_edited_montecarlo_record_fails(case, change, message):
    config, candidate, tmp_path = case
    path = write_montecarlo(config, candidate, CLEAN)
    record = json.loads(path.read_text())
    change(record["points"]["A"])
    path.write_text(json.dumps(record))
    with pytest.raises(ProofError, match=message):
        run_compare(config, candidate, tmp_path)


def test_an_unreadable_montecarlo_record_fails(case):
    config, candidate, tmp_path = case
    write_montecarlo(config, candidate, CLEAN).write_text("{")
    with pytest.raises(ProofError, match="lack or garble"):
        run_compare(config, candidate, tmp_path)


def test_report_names_its_run(case):
    config, candidate, tmp_path = case
    write_montecarlo(config, candidate, CLEAN)
    run_compare(config, candidate, tmp_path)
    text = (tmp_path / "reports" / f"proof_{CORNER}.md").read_text()
    assert "made by `zevar proof-compare` at commit" in text
    assert "0.911 to 1.109 times the estimate" in text
    rows = [line for line in text.splitlines() if line.startswith(f"| {ARC}")]
    assert len(rows) == 8 and all(row.rstrip(" |").endswith("pass") for row in rows)


def test_record_is_written_before_the_pending_list_is_read(case):
    config, candidate, tmp_path = case
    write_montecarlo(config, candidate, dict(CLEAN, cell_rise=0.8))
    with pytest.raises(pending.PendingError, match="missing"):
        run_compare(config, candidate, tmp_path)
    assert [v.quantity for v in written(tmp_path).verdicts if not v.passed] == ["cell_rise"]


# ===========================================================================
#  Verdicts file
# ===========================================================================

def test_verdicts_carry_their_key_and_table_digest(case):
    config, candidate, tmp_path = case
    write_montecarlo(config, candidate, CLEAN)
    run_compare(config, candidate, tmp_path)
    found = written(tmp_path)
    files = deck.input_files(config, KIT, CELL)
    keys = {name: compare.present_key(config, CELL, CORNER, case_point(name, PLACES[name][1]),
                                      files) for name in PLACES}
    assert [(v.point, v.quantity) for v in found.verdicts] == \
        [(name, q) for name in PLACES for q in QUANTITIES]
    assert all(v.key == keys[v.point] for v in found.verdicts)
    assert keys["A"] != keys["B"]
    library = liberty.read(candidate / CORNER / f"{CELL}.lib")
    table = library.table(CELL, "Q", "CLK", "ocv_sigma_cell_rise")
    assert found.verdicts[0].sigma_digest == compare.sigma_digest(table.values)


def test_a_second_comparison_writes_the_same_bytes(case):
    config, candidate, tmp_path = case
    write_montecarlo(config, candidate, CLEAN)
    run_compare(config, candidate, tmp_path)
    first = verdicts.path(tmp_path / "liberty", CORNER, CELL).read_bytes()
    run_compare(config, candidate, tmp_path)
    assert verdicts.path(tmp_path / "liberty", CORNER, CELL).read_bytes() == first


def one_verdict(**change):
    verdict = verdicts.Verdict(
        quantity="cell_rise", point="A", slew_ns=0.035, load_ff=LOAD_A, samples=200,
        sigma_pov_ns=0.0057, sigma_mc_ns=0.0056, interval_ns=(0.0051, 0.0062),
        mean_mc_ns=0.3, nominal_ns=0.3, mean_shift_ns=0.0, skewness=0.1, error_ns=0.0001,
        error_share=0.018, ratio=1.018, inside=True, bound_ns=0.001, raw_passed=True,
        sigma_fit_ns=0.0058, sigma_lin_draws_ns=0.0057, sigma_lin_kit_ns=0.0058,
        rho_squared=0.97, paired_ns=0.0057, paired_error_share=0.0, paired_bound_ns=0.001,
        paired_passed=True, used="paired", sigma_used_ns=0.0057, passed=True,
        sigma_digest="a" * 64, key="b" * 64)
    return dataclasses.replace(verdict, **change)


MISSED_B = one_verdict(point="B", paired_passed=False, passed=False)


def garbled_file(tmp_path, change):
    path = verdicts.write(tmp_path / "case.verdicts.json", CELL, CORNER, ARC, [one_verdict()])
    record = json.loads(path.read_text())
    change(record, record["verdicts"][0])
    path.write_text(json.dumps(record))
    return path


def test_the_verdicts_file_reads_back_what_was_written(tmp_path):
    path = verdicts.write(tmp_path / "case.verdicts.json", CELL, CORNER, ARC,
                          [one_verdict(), MISSED_B])
    found = verdicts.read(path, CELL, CORNER)
    assert found.verdicts == (one_verdict(), MISSED_B)
    assert found.arc == ARC and len(found.digest) == 64


def test_figures_are_written_to_ten_significant_digits(tmp_path):
    verdict = one_verdict(load_ff=31.614109999999997, sigma_mc_ns=0.010798740028178317,
                          interval_ns=(0.00983400637456698, 0.01197499193867309))
    path = verdicts.write(tmp_path / "case.verdicts.json", CELL, CORNER, ARC, [verdict])
    found = verdicts.read(path, CELL, CORNER).verdicts[0]
    assert (found.load_ff, found.sigma_mc_ns) == (31.61411, 0.01079874003)
    assert found.interval_ns == (0.009834006375, 0.01197499194)
    assert found.samples == 200 and found.key == verdict.key


@pytest.mark.parametrize("change, message", [
    (lambda r, v: v.pop("key"),                      "verdict 0 lacks key"),
    (lambda r, v: v.__setitem__("key", "b" * 63),    "garbles key is not a sha256 digest"),
    (lambda r, v: v.__setitem__("passed", 1),        "garbles passed is not true or false"),
    (lambda r, v: v.__setitem__("samples", 1),       "garbles samples is not a count"),
    (lambda r, v: v.__setitem__("samples", True),    "garbles samples is not a count"),
    (lambda r, v: v.__setitem__("sigma_mc_ns", "x"), "garbles sigma_mc_ns is not a finite"),
    (lambda r, v: v.__setitem__("error_share", float("inf")), "garbles error_share"),
    (lambda r, v: v.__setitem__("interval_ns", [1.0]), "garbles interval_ns"),
    (lambda r, v: v.__setitem__("quantity", ""),     "garbles quantity is not a name"),
    (lambda r, v: v.__setitem__("extra", 1),         r"unknown fields \['extra'\]"),
    (lambda r, v: r["verdicts"].append(dict(v)),     "two verdicts of cell_rise at point A"),
    (lambda r, v: r["verdicts"].append(3),           "verdict 1 is not a table"),
    (lambda r, v: r.__setitem__("verdicts", {}),     "no list of verdicts"),
    (lambda r, v: r.pop("arc"),                      "cannot be read"),
    (lambda r, v: r.__setitem__("corner", "tt_125C_1v80"), "not of sky130"),
    (lambda r, v: v.__setitem__("used", "median"),    "garbles used is 'median'"),
    (lambda r, v: v.__setitem__("used", "raw"),       "uses the raw verdict .* asks the paired"),
    (lambda r, v: v.__setitem__("rho_squared", 0.8999), "uses the paired verdict .* asks the raw"),
    (lambda r, v: v.__setitem__("sigma_used_ns", 0.0056), "estimate 0.0056 ns"),
    (lambda r, v: v.__setitem__("paired_passed", False), "passed True"),
])
def test_a_garbled_verdicts_file_fails(tmp_path, change, message):
    path = garbled_file(tmp_path, change)
    with pytest.raises(verdicts.VerdictsError, match=message):
        verdicts.read(path, CELL, CORNER)


def test_a_verdicts_file_that_is_no_json_fails(tmp_path):
    path = tmp_path / "case.verdicts.json"
    path.write_bytes(b"\xff{")
    with pytest.raises(verdicts.VerdictsError, match="cannot be read"):
        verdicts.read(path, CELL, CORNER)
    with pytest.raises(verdicts.VerdictsError, match="is missing"):
        verdicts.read(tmp_path / "none.json", CELL, CORNER)


# ===========================================================================
#  Keys
# ===========================================================================

def key_of(config=None, files=None, point=None, rule=verdicts.RULE):
    config = config or configuration.load(CONFIG)
    files = files or deck.input_files(config, KIT, CELL)
    inputs = montecarlo.inputs_digest(config, CELL, CORNER, point or case_point("A", LOAD_A),
                                      files)
    return verdicts.key(inputs, compare.criterion(config), rule)


def changed_file(part):
    def change(files):
        name = sorted(files[part])[0]
        files[part][name] = "0" * 64
    return change


def changed_config(*path, value):
    def change(config):
        entry = config
        for name in path[:-1]:
            entry = entry[name]
        entry[path[-1]] = value
    return change


@pytest.mark.parametrize("what, change", [
    ("netlist",     changed_file("netlist")),
    ("bench",       changed_file("bench")),
    ("kit file",    changed_file("kit")),
    ("seeds",       changed_config("proof", "decks", value=10)),
    ("copies",      changed_config("proof", "copies", value=20)),
    ("criterion",   changed_config("proof", "bound_share", value=0.09)),
    ("floor",       changed_config("proof", "bound_ps", value=1.1)),
    ("time step",   changed_config("cells", "fine_step_ns", value=0.1)),
    ("temperature", lambda config: config["corner"][1].__setitem__("temp_c", 27)),
])
def test_the_key_follows_each_monte_carlo_input(what, change):
    config = configuration.load(CONFIG)
    files = deck.input_files(config, KIT, CELL)
    before = key_of(config, files)
    if what in ("netlist", "bench", "kit file"):
        change(files)
    else:
        change(config)
        config["proof"]["samples"] = config["proof"]["decks"] * config["proof"]["copies"]
    assert key_of(config, files) != before


def test_the_key_follows_the_point_and_the_rule():
    before = key_of()
    assert key_of(point=case_point("A", LOAD_A * (1 + 1e-12))) != before
    assert key_of(point=points.Point("B", 0.035, LOAD_A)) != before
    assert key_of(rule="paired estimate") != before
    assert key_of() == before


def test_the_key_ignores_the_report_settings():
    config = configuration.load(CONFIG)
    before = key_of(config)
    config["proof"]["confidence"] = 0.9
    config["proof"]["grid_margin"] = 0.2
    assert key_of(config) == before


def test_input_files_name_no_location():
    files = deck.input_files(configuration.load(CONFIG), KIT, CELL)
    assert set(files) == {"netlist", "bench", "judging", "kit", "ngspice"}
    assert files["ngspice"].startswith("ngspice-")
    names = [name for kind, part in files.items() if kind != "ngspice" for name in part]
    assert not any(name.startswith("/") or ":/" in name for name in names)
    assert "spice/clock_to_q.sp" in files["bench"]
    assert "zevar/proof/deck.py" in files["bench"]
    assert "sky130A:libs.tech/combined/sky130.lib.spice" in files["kit"]
    assert "sky130A:libs.tech/combined/continuous/models_fet.spice" in files["kit"]


# ===========================================================================
#  Kept verdicts
# ===========================================================================

def committed_b(config, candidate, tmp_path, key=None, extra=()):
    # A committed file from a run of every point, then a run that simulates
    # point A alone. key replaces the key of point B; extra verdicts are
    # made from cell_rise at point B by the changes given.
    write_montecarlo(config, candidate, CLEAN)
    run_compare(config, candidate, tmp_path)
    found = [dataclasses.replace(v, key=key) if key and v.point == "B" else v
             for v in written(tmp_path).verdicts]
    found += [dataclasses.replace(found[4], **change) for change in extra]
    verdicts.write(verdicts.path(tmp_path / "committed", CORNER, CELL), CELL, CORNER, ARC,
                   found)
    write_montecarlo(config, candidate, CLEAN, names=("A",))
    return found


def test_a_verdict_not_simulated_is_kept_while_its_key_matches(case):
    config, candidate, tmp_path = case
    committed = committed_b(config, candidate, tmp_path)
    run_compare(config, candidate, tmp_path)
    assert written(tmp_path).verdicts == tuple(committed)
    assert report_results(tmp_path)[("cell_rise", "B")] == \
        "pass, kept from the committed verdicts"
    assert report_results(tmp_path)[("cell_rise", "A")] == "pass"


def test_a_verdict_not_simulated_is_dropped_when_its_key_differs(case, capsys):
    config, candidate, tmp_path = case
    committed_b(config, candidate, tmp_path, key="c" * 64)
    with pytest.raises(ProofError, match="no verdict of point B is simulated or kept"):
        run_compare(config, candidate, tmp_path)
    assert "dropped the verdict of cell_rise at point B, whose inputs have changed" in \
        capsys.readouterr().out


def test_a_verdict_of_an_unknown_point_is_dropped(case, capsys):
    config, candidate, tmp_path = case
    committed = committed_b(config, candidate, tmp_path, extra=[{"point": "C"}])
    run_compare(config, candidate, tmp_path)
    assert written(tmp_path).verdicts == tuple(committed[:8])
    assert "cell_rise at point C, which the proof does not judge" in capsys.readouterr().out


def test_a_committed_verdict_of_another_quantity_is_dropped(case, capsys):
    config, candidate, tmp_path = case
    committed = committed_b(config, candidate, tmp_path, extra=[{"quantity": "setup_rising"}])
    run_compare(config, candidate, tmp_path)
    assert written(tmp_path).verdicts == tuple(committed[:8])
    assert "setup_rising at point B, which the proof does not judge" in capsys.readouterr().out


def test_a_simulated_point_replaces_its_committed_verdict(case):
    config, candidate, tmp_path = case
    write_montecarlo(config, candidate, CLEAN)
    run_compare(config, candidate, tmp_path)
    committed = verdicts.path(tmp_path / "committed", CORNER, CELL)
    committed.parent.mkdir(parents=True)
    shutil.copy(verdicts.path(tmp_path / "liberty", CORNER, CELL), committed)
    write_montecarlo(config, candidate, dict(CLEAN, cell_rise=1.05),
                     ratios_b=dict(CLEAN, cell_rise=1.07))
    run_compare(config, candidate, tmp_path)
    assert by_quantity(tmp_path)["cell_rise"].error_share == pytest.approx(0.05, abs=1e-9)
    assert by_quantity(tmp_path, "B")["cell_rise"].error_share == pytest.approx(0.07, abs=1e-9)


@pytest.mark.parametrize("names, fails", [(("A",), True), (("A", "B"), False)])
def test_a_garbled_committed_file_fails_where_a_verdict_is_kept(case, names, fails):
    # A run of every point keeps no verdict, so it does not read the file.
    config, candidate, tmp_path = case
    write_montecarlo(config, candidate, CLEAN, names=names)
    path = verdicts.path(tmp_path / "committed", CORNER, CELL)
    path.parent.mkdir(parents=True)
    path.write_text("[")
    if fails:
        with pytest.raises(verdicts.VerdictsError, match="cannot be read"):
            run_compare(config, candidate, tmp_path)
    else:
        assert run_compare(config, candidate, tmp_path) == []


# ===========================================================================
#  Committed keys
# ===========================================================================

def commit_views(config, candidate, tmp_path):
    # the library proper and its verdicts as publish leaves them
    write_montecarlo(config, candidate, CLEAN)
    run_compare(config, candidate, tmp_path)
    writer.write_library(config, KIT, jobs.BUILD / "cells",
                         tmp_path / "liberty", CELL, CORNER)
    return tmp_path / "liberty"


def test_current_verdicts_pass_the_check(case):
    config, candidate, tmp_path = case
    folder = commit_views(config, candidate, tmp_path)
    assert compare.check_committed(config, KIT, folder) == ([], 8)


@pytest.mark.parametrize("change, stale, message", [
    (changed_config("proof", "bound_share", value=0.09), 8,
     "verdict of cell_rise at point A has key"),
    (changed_config("proof", "delay_a", "slew_ns", value=0.036), 4, "at point A has key"),
    (changed_config("proof", "delay_a", "slew_ns", value=0.0232), 4, "nearer a grid point"),
    (changed_config("proof", "delay_b", "slew_ns", value=1.26), 4, "at point B has key"),
    (changed_config("proof", "delay_b", "load_fraction", value=0.95), 4, "nearer a grid point"),
])
def test_a_changed_input_fails_the_check_naming_the_verdict(case, change, stale, message):
    config, candidate, tmp_path = case
    folder = commit_views(config, candidate, tmp_path)
    change(config)
    failures, current = compare.check_committed(config, KIT, folder)
    assert len(failures) == stale and current == 8 - stale
    assert re.search(message, failures[0])


def test_one_stale_verdict_fails_alone(case):
    config, candidate, tmp_path = case
    folder = commit_views(config, candidate, tmp_path)
    path = verdicts.path(folder, CORNER, CELL)
    found = verdicts.read(path, CELL, CORNER).verdicts
    stale = [dataclasses.replace(v, key="d" * 64) if v.quantity == "cell_fall" else v
             for v in found]
    verdicts.write(path, CELL, CORNER, ARC, stale)
    failures, current = compare.check_committed(config, KIT, folder)
    assert current == 6 and len(failures) == 2
    assert "verdict of cell_fall at point A has key dddddddddddd" in failures[0]
    assert "verdict of cell_fall at point B has key dddddddddddd" in failures[1]


def test_a_verdict_the_proof_does_not_judge_fails_the_check(case):
    config, candidate, tmp_path = case
    folder = commit_views(config, candidate, tmp_path)
    path = verdicts.path(folder, CORNER, CELL)
    found = verdicts.read(path, CELL, CORNER).verdicts
    verdicts.write(path, CELL, CORNER, ARC,
                   [*found, dataclasses.replace(found[0], quantity="setup_rising")])
    failures, current = compare.check_committed(config, KIT, folder)
    assert current == 8
    assert failures == [f"{path}: verdict of setup_rising at point A: the proof does not "
                        f"judge setup_rising"]


def test_a_missing_verdict_fails_the_check(case):
    config, candidate, tmp_path = case
    folder = commit_views(config, candidate, tmp_path)
    path = verdicts.path(folder, CORNER, CELL)
    found = verdicts.read(path, CELL, CORNER).verdicts
    verdicts.write(path, CELL, CORNER, ARC, [v for v in found if v.point != "B"][1:])
    failures, current = compare.check_committed(config, KIT, folder)
    assert current == 3
    assert failures == [f"{path}: no verdict of cell_rise at point A"] + \
        [f"{path}: no verdict of {q} at point B" for q in QUANTITIES]


@pytest.mark.parametrize("damage, message", [
    (lambda path: path.unlink(),        "is missing"),
    (lambda path: path.write_text("{"), "cannot be read"),
])
def test_a_missing_or_garbled_verdicts_file_fails_the_check(case, damage, message):
    config, candidate, tmp_path = case
    folder = commit_views(config, candidate, tmp_path)
    damage(verdicts.path(folder, CORNER, CELL))
    failures, current = compare.check_committed(config, KIT, folder)
    assert current == 0 and len(failures) == 1
    assert failures[0].startswith(f"{CELL} at {CORNER}: ") and message in failures[0]


def test_a_check_with_nothing_to_check_fails(tmp_path):
    failures, current = compare.check_committed(configuration.load(CONFIG), KIT, tmp_path)
    assert (failures, current) == ([f"no committed Liberty under {tmp_path}"], 0)


def test_the_command_fails_on_a_stale_key(case, monkeypatch, capsys):
    # The case views stand in liberty/ of the scratch folder, built on the
    # kit's plain netlist from records that hold the clock arc alone.
    config, candidate, tmp_path = case
    commit_views(config, candidate, tmp_path)
    monkeypatch.chdir(tmp_path)
    changed = tmp_path / "library.toml"
    text = CONFIG.read_text().replace('netlists         = "netlists/{cell}.spice"', "")
    changed.write_text(text.replace('arcs  = ["CLK_rise_Q", "D_setup_hold_CLK_rise"]',
                                    'arcs  = ["CLK_rise_Q"]'))
    assert cli.main(["--config", str(changed), "verdicts-check"]) == 0
    assert ("8 committed verdicts current, 0 rows between the grid points within their "
            "bound, 0 failures") in capsys.readouterr().out
    changed.write_text(changed.read_text().replace("bound_ps     = 1.0", "bound_ps     = 1.5"))
    assert cli.main(["--config", str(changed), "verdicts-check"]) == 1
    out = capsys.readouterr().out
    assert "verdicts-check: " in out and "verdict of cell_rise at point A has key" in out


# ===========================================================================
#  Paired prediction
# ===========================================================================

def read_back(path, name):
    # the Monte Carlo record as the comparison reads it, and the raw file
    config = configuration.load(CONFIG)
    found = montecarlo.read(path, CELL, CORNER, ARC, config["proof"])[name]
    return found, json.loads(path.read_text())["points"][name]


def test_the_kit_sigma_of_a_minimum_nfet_is_the_plan_figure():
    # 55.4 mV at W 0.42 um, L 0.15 um, with the geometry factor of 4.15
    assert kit_sigma("X23", "delvto") == pytest.approx(0.0554, abs=1e-4)


@pytest.mark.parametrize("name", ["A", "B"])
@pytest.mark.parametrize("copy", [0, 137])
def test_the_prediction_of_one_copy_by_hand(case, name, copy):
    config, candidate, tmp_path = case
    path = write_montecarlo(config, candidate, CLEAN)
    simulated, raw = read_back(path, name)
    record = paired.read_record(jobs.BUILD / "cells", CORNER, CELL)
    terms = paired.terms(KIT, "tt_mm", paired.delay_model(record), simulated)
    draws = {t: {target: [v for entry in raw["decks"] for v in entry["draws"][t][target]]
                 for target in raw["nominal_draws"][t]} for t in raw["nominal_draws"]}
    for quantity in QUANTITIES:
        found = paired.prediction(quantity, simulated.point.name,
                                  (simulated.point.slew_ns, simulated.point.load_ff),
                                  paired.delay_model(record), terms, simulated)
        hand = hand_prediction(quantity, name, raw["nominal"][quantity], draws,
                               raw["nominal_draws"], copy)
        assert found.predicted[copy] == pytest.approx(hand, rel=1e-12)


def test_the_paired_figures_by_hand(case):
    # Every draw 1.2 times the kit's sigma: sigma_lin,draws is 1.2 times
    # sigma_lin,kit, so the paired estimate is sigma_MC / 1.2.
    config, candidate, tmp_path = case
    scale = {"vth0": 1.2, "toxe": 1.2, "voff": 1.2, "delvto": 1.2}
    write_montecarlo(config, candidate, CLEAN, draw_scale=scale, rho_squared=0.93)
    run_compare(config, candidate, tmp_path, "")
    slew, load = PLACES["A"]
    for number, quantity in enumerate(QUANTITIES):
        verdict = by_quantity(tmp_path)[quantity]
        kit = math.sqrt(sum((proof_pairs.sensitivity(pair, number, slew, load)
                             * kit_sigma(*PAIR_DRAW[pair])) ** 2 for pair in PAIR_DRAW))
        fit = math.sqrt(sum((proof_pairs.sensitivity(f"{t} {p}", number, slew, load) * s) ** 2
                            for t, _, p, _, _, s in proof_pairs.PAIRS))
        assert verdict.sigma_lin_kit_ns == pytest.approx(kit, rel=1e-9)
        assert verdict.sigma_lin_draws_ns == pytest.approx(1.2 * kit, rel=1e-9)
        assert verdict.sigma_fit_ns == pytest.approx(fit, rel=1e-9)
        assert verdict.paired_ns == pytest.approx(verdict.sigma_mc_ns / 1.2, rel=1e-9)
        assert verdict.rho_squared == pytest.approx(0.93, abs=1e-9)
        assert verdict.used == "paired"
        assert verdict.paired_error_share == pytest.approx(
            verdict.sigma_pov_ns / verdict.paired_ns - 1.0, rel=1e-9)


# Draws stretched against the kit's sigma make the paired estimate
# sigma_MC / scale, so a ratio r gives a paired error of r x scale - 1.
@pytest.mark.parametrize("scale, ratio, raw, paired_passed, result", [
    (1.1, 1.08, True,  False, "miss, left out of the Liberty, raw and paired verdicts differ"),
    (0.9, 1.25, False, True,  "pass, raw and paired verdicts differ"),
])
def test_differing_verdicts_in_both_orders(case, scale, ratio, raw, paired_passed, result):
    config, candidate, tmp_path = case
    ratios = {q: 1.05 if scale < 1 else 0.95 for q in QUANTITIES}
    write_montecarlo(config, candidate, dict(ratios, cell_rise=ratio), ratios_b=ratios,
                     draw_scale={t: scale for t in ("vth0", "toxe", "voff", "delvto")})
    misses = run_compare(config, candidate, tmp_path, "")
    verdict = by_quantity(tmp_path)["cell_rise"]
    assert (verdict.raw_passed, verdict.paired_passed) == (raw, paired_passed)
    assert verdict.used == "paired" and verdict.passed is paired_passed and verdict.differs
    assert verdict.paired_error_share == pytest.approx(ratio * scale - 1.0, rel=1e-9)
    assert verdict.sigma_used_ns == verdict.paired_ns
    assert report_results(tmp_path)[("cell_rise", "A")] == result
    assert len(misses) == (0 if paired_passed else 1)
    text = (tmp_path / "reports" / f"proof_{CORNER}.md").read_text()
    assert "The raw and the paired verdict differ for cell_rise at point A" in text


@pytest.mark.parametrize("share, used, passed", [(0.8999, "raw", True), (0.9001, "paired", False)])
def test_rho_squared_just_past_its_limit(case, share, used, passed):
    # raw error +8 %, paired error +18.8 %
    config, candidate, tmp_path = case
    write_montecarlo(config, candidate, dict(CLEAN, cell_rise=1.08),
                     draw_scale={t: 1.1 for t in ("vth0", "toxe", "voff", "delvto")},
                     rho_squared={q: 0.98 if q != "cell_rise" else share for q in QUANTITIES},
                     ratios_b={q: 0.95 for q in QUANTITIES})
    run_compare(config, candidate, tmp_path, "")
    verdict = by_quantity(tmp_path)["cell_rise"]
    assert verdict.rho_squared == pytest.approx(share, abs=1e-9)
    assert (verdict.used, verdict.passed) == (used, passed)
    text = (tmp_path / "reports" / f"proof_{CORNER}.md").read_text()
    assert ("with rho² under 0.9 for cell_rise at point A (0.900)" in text) is (used == "raw")


def change_point(path, name, change):
    record = json.loads(path.read_text())
    change(record["points"][name])
    path.write_text(json.dumps(record))


def drop_transistor(point, transistor):
    del point["nominal_draws"][transistor]
    del point["geometry"][transistor]
    for entry in point["decks"]:
        del entry["draws"][transistor]


def rename_transistor(point, old, new):
    point["nominal_draws"][new] = point["nominal_draws"].pop(old)
    point["geometry"][new] = point["geometry"].pop(old)
    for entry in point["decks"]:
        entry["draws"][new] = entry["draws"].pop(old)


@pytest.mark.parametrize("change, message", [
    (lambda p: drop_transistor(p, "X23"), "read back no delvto of X23, which pair X23 Vfb"),
    (lambda p: rename_transistor(p, "X7", "X99"),
     "no pair of the cell record stands for the kit's delvto draw of X99"),
    (lambda p: p["decks"][2]["draws"]["X18"]["toxe"].pop(),
     "deck 2 reads back 24 values of X18 toxe for 25 copies"),
    (lambda p: p["decks"][5]["draws"]["X18"].pop("voff"), "deck 5 reads back \\['toxe', 'vth0'\\]"),
    (lambda p: p["decks"][1]["draws"].pop("X4"), "deck 1 reads back other transistors"),
    (lambda p: p["decks"][0]["draws"]["X4"]["delvto"].__setitem__(3, "x"), "lack or garble"),
    (lambda p: p["decks"][0]["draws"]["X4"]["delvto"].__setitem__(3, float("nan")),
     "a draw that is not a number"),
    (lambda p: p["geometry"].pop("X4"), "and the sizes of"),
    (lambda p: p["geometry"].__setitem__("X4", [1.0]), "gives X4 no width and length"),
    (lambda p: p.pop("nominal_draws"), "lack or garble 'nominal_draws'"),
])
def test_missing_or_garbled_draws_fail(case, change, message):
    config, candidate, tmp_path = case
    path = write_montecarlo(config, candidate, CLEAN)
    change_point(path, "B", change)
    with pytest.raises(ProofError, match=message):
        run_compare(config, candidate, tmp_path, "")


def change_cell_record(change):
    path = jobs.BUILD / "cells" / CORNER / f"{CELL}.json"
    record = json.loads(path.read_text())
    change(record)
    path.write_text(json.dumps(record))
    restamp_sigma(jobs.BUILD / "cells")


@pytest.mark.parametrize("change, message", [
    (lambda r: r.pop("screening"), "lacks the key 'screening'"),
    (lambda r: r["screening"].pop("pairs"), "screening of .* lists no pairs"),
    (lambda r: r["screening"]["dropped_share"].pop("rise_transition"),
     "gives no dropped share of rise_transition"),
    (lambda r: r["screening"]["dropped_share"].__setitem__("cell_fall", 1.5),
     "drops a share of 1.5 of cell_fall"),
    (lambda r: r.pop("sensitivities"), "lacks the key 'sensitivities'"),
    (lambda r: r.update(sensitivities={q: np.zeros((5, 7, 7)).tolist() for q in QUANTITIES}),
     "linear prediction of cell_rise at point A does not move"),
])
def test_a_cell_record_without_what_the_prediction_needs_fails(case, change, message):
    config, candidate, tmp_path = case
    write_montecarlo(config, candidate, CLEAN)
    change_cell_record(change)
    with pytest.raises(ProofError, match=message):
        run_compare(config, candidate, tmp_path, "")


def test_a_miss_at_point_b_alone_leaves_the_group_out(case):
    # The library proper needs a passing verdict at both points.
    config, candidate, tmp_path = case
    write_montecarlo(config, candidate, CLEAN, ratios_b=dict(CLEAN, cell_fall=1.3))
    misses = run_compare(config, candidate, tmp_path, "")
    assert len(misses) == 1 and "cell_fall at point B" in misses[0]
    assert by_quantity(tmp_path)["cell_fall"].passed
    path = writer.write_library(config, KIT, jobs.BUILD / "cells", tmp_path / "liberty",
                                CELL, CORNER)
    library = liberty.read(path)
    assert not library.has_table(CELL, "Q", "CLK", "ocv_sigma_cell_fall")
    assert library.has_table(CELL, "Q", "CLK", "ocv_sigma_cell_rise")


def test_a_missing_cell_record_fails(case):
    config, candidate, tmp_path = case
    write_montecarlo(config, candidate, CLEAN)
    (jobs.BUILD / "cells" / CORNER / f"{CELL}.json").unlink()
    with pytest.raises(ProofError, match="needs the cell record: no cell record"):
        run_compare(config, candidate, tmp_path, "")


def test_report_gives_the_budget_and_the_screened_share(case):
    config, candidate, tmp_path = case
    write_montecarlo(config, candidate, CLEAN, draw_scale={"delvto": 1.1})
    run_compare(config, candidate, tmp_path, "")
    text = (tmp_path / "reports" / f"proof_{CORNER}.md").read_text()
    lines = text[text.index("## 4. Error budget"):].splitlines()
    header = next(line for line in lines if line.startswith("| Quantity "))
    names = [cell.strip() for cell in header.strip("|").split("|")]
    row = next(line for line in lines if line.startswith("| fall_transition | B "))
    cells = dict(zip(names, [cell.strip() for cell in row.strip("|").split("|")]))
    verdict = by_quantity(tmp_path, "B")["fall_transition"]
    assert cells["Screened share"] == "0.28%"
    assert cells["Device fit"] == \
        f"{(verdict.sigma_fit_ns / verdict.sigma_lin_kit_ns - 1) * 100:+.1f} %"
    assert cells["Linearisation"] == \
        f"{(verdict.sigma_mc_ns / verdict.sigma_lin_draws_ns - 1) * 100:+.1f} %"
    assert cells["Sampling, paired"] == f"{math.sqrt(0.02 / 199) * 100:.1f} %"
    # the three factors make the paired error
    product = (verdict.sigma_pov_ns / verdict.sigma_fit_ns
               * verdict.sigma_fit_ns / verdict.sigma_lin_kit_ns
               / (verdict.sigma_mc_ns / verdict.sigma_lin_draws_ns))
    assert product - 1.0 == pytest.approx(verdict.paired_error_share, rel=1e-9)


# ===========================================================================
#  Draws read back
# ===========================================================================

EXTRACTED = Kit("sky130A", netlists=str(ROOT / "netlists" / "{cell}.spice"))


def test_draw_vectors_name_the_instance_and_its_model_copy():
    # the names that an ngspice probe of the kit's decks printed
    vectors = deck.draw_vectors(EXTRACTED, "tt_mm", CELL, 2)
    assert vectors["X0"]["draws"] == {"delvto": ["@m.xdut0.x0.msky130_fd_pr__nfet_01v8[delvto]",
                                                 "@m.xdut1.x0.msky130_fd_pr__nfet_01v8[delvto]"]}
    assert sorted(vectors["X1"]["draws"]) == ["toxe", "voff", "vth0"]
    assert vectors["X1"]["draws"]["toxe"][1] == \
        "@xdut1.x1:sky130_fd_pr__special_nfet_01v8__model.1[toxe]"
    assert vectors["X2"]["w"][0] == "@m.xdut0.x2.msky130_fd_pr__pfet_01v8_hvt[w]"
    lines = deck.readback_lines(vectors)
    assert lines[0] == "set numdgt=12" and len(lines) == 1 + 24 * 2


def printed(vectors, change=None):
    # values as ngspice would print them, sizes in metres
    values = {}
    for name, entry in vectors.items():
        w_um, l_um = entry["netlist_um"]
        for vector in entry["w"]:
            values[vector.lower()] = [w_um * 1e-6]
        for vector in entry["l"]:
            values[vector.lower()] = [l_um * 1e-6]
        for target, per_copy in entry["draws"].items():
            for copy, vector in enumerate(per_copy):
                values[vector.lower()] = [0.001 * (copy + 1)]
    if change:
        change(values)
    return values


@pytest.mark.parametrize("shift_um, fails", [(2e-9, True), (-2e-9, True), (0.5e-9, False),
                                            (-0.5e-9, False)])
def test_a_read_back_width_just_past_the_netlist_fails(shift_um, fails):
    vectors = deck.draw_vectors(EXTRACTED, "tt_mm", CELL, 2)

    def shift(values):
        for copy in (0, 1):
            values[f"@m.xdut{copy}.x3.msky130_fd_pr__pfet_01v8_hvt[w]"] = \
                [(0.64 + shift_um) * 1e-6]
    if fails:
        with pytest.raises(ProofError, match="the netlist gives W 0.64 um"):
            deck.read_draws(printed(vectors, shift), vectors)
    else:
        assert deck.read_draws(printed(vectors, shift), vectors)[1]["X3"][0] == \
            pytest.approx(0.64, abs=1e-9)


def test_draws_read_back_from_printed_values():
    vectors = deck.draw_vectors(EXTRACTED, "tt_mm", CELL, 2)
    draws, geometry = deck.read_draws(printed(vectors), vectors)
    assert geometry["X1"] == [pytest.approx(0.36), pytest.approx(0.15)]
    assert draws["X1"]["vth0"] == [0.001, 0.002]
    assert set(draws) == {f"X{n}" for n in range(24)}


@pytest.mark.parametrize("change, error, message", [
    (lambda v: v.pop("@m.xdut1.x0.msky130_fd_pr__nfet_01v8[delvto]"), NgspiceError,
     "printed no value for @m.xdut1.x0"),
    (lambda v: v.__setitem__("@m.xdut1.x3.msky130_fd_pr__pfet_01v8_hvt[w]", [0.65e-6]),
     ProofError, "X3 reads back W of"),
    (lambda v: [v.__setitem__(f"@m.xdut{c}.x3.msky130_fd_pr__pfet_01v8_hvt[l]", [0.18e-6])
                for c in (0, 1)], ProofError, "the netlist gives W 0.64 um and L 0.15 um"),
    (lambda v: v.__setitem__("@m.xdut0.x3.msky130_fd_pr__pfet_01v8_hvt[w]", [-1.0]),
     ProofError, "X3 reads back W of"),
    (lambda v: v.__setitem__("@xdut0.x1:sky130_fd_pr__special_nfet_01v8__model.1[voff]",
                             [float("inf")]), ProofError, "X1 reads back a voff that is not"),
    (lambda v: v["@m.xdut0.x0.msky130_fd_pr__nfet_01v8[delvto]"].append(0.1), NgspiceError,
     "printed 2 values"),
])
def test_a_missing_or_wrong_read_back_fails(change, error, message):
    vectors = deck.draw_vectors(EXTRACTED, "tt_mm", CELL, 2)
    with pytest.raises(error, match=message):
        deck.read_draws(printed(vectors, change), vectors)


# ===========================================================================
#  Command
# ===========================================================================

@pytest.mark.parametrize("extra, names, command, constraints, direct", [
    ([],         ("A",),      "zevar proof",        False, []),
    (["--full"], ("A", "B"),  "zevar proof --full", True,  ["between"]),
])
def test_the_command_simulates_point_a_alone_unless_full(monkeypatch, extra, names, command,
                                                         constraints, direct):
    calls = []
    monkeypatch.setattr(montecarlo, "simulate",
                        lambda config, kit, candidate, cell, corner, chosen: calls.append(chosen))
    monkeypatch.setattr(compare, "compare", lambda *args, command: calls.append(command) or [])
    monkeypatch.setattr(setup_hold_verdicts, "prove",
                        lambda *args, simulate_all: calls.append(simulate_all) or [])
    monkeypatch.setattr(between, "prove", lambda *args: calls.append("between") or [])
    assert cli.main(["proof", *extra]) == 0
    assert calls == [names, command, constraints, *direct]


# ===========================================================================
#  Time grid window
# ===========================================================================

def window_case():
    config = configuration.load(CONFIG)
    grid = deck.measure_settings(config)["grid"]
    timing = clock_to_q.Timing(0.035, 1.0, 0.2)
    centers = {"cell_rise": 0.30, "cell_fall": 0.25,
               "rise_transition": 0.05, "fall_transition": 0.03}
    return timing, centers, grid


@pytest.mark.parametrize("sense, delay, slew", [("rise", "cell_rise", "rise_transition"),
                                               ("fall", "cell_fall", "fall_transition")])
@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_copy_just_past_the_time_grid_fails(sense, delay, slew, sign):
    timing, centers, grid = window_case()
    # room by hand: window_slews output slews plus the margin, less one slew
    margin = grid["window_ramp_share"] * timing.ramp + grid["window_delay_share"] * centers[delay]
    room = grid["window_slews"] * centers[slew] + margin - centers[slew]
    inside = dict(centers, **{delay: centers[delay] + sign * room * 0.999})
    deck.check_window(timing, centers, [centers, inside], grid, "case")
    outside = dict(centers, **{delay: centers[delay] + sign * room * 1.001})
    with pytest.raises(ProofError, match=f"copy 1 moved Q {sense}"):
        deck.check_window(timing, centers, [centers, outside], grid, "case")


# ===========================================================================
#  Ratio against the interval
# ===========================================================================

def test_ratio_outside_the_interval_is_a_finding_on_either_side(case):
    # Factors 0.9107 and 1.1086 for 200 samples: 0.905 passes the 10 % bound
    # but lies under the interval, 1.105 lies inside, 1.112 lies over it.
    config, candidate, tmp_path = case
    ratios = dict(cell_rise=1.105, cell_fall=0.905, rise_transition=1.0, fall_transition=1.112)
    write_montecarlo(config, candidate, ratios)
    run_compare(config, candidate, tmp_path, "")
    found = by_quantity(tmp_path)
    assert found["cell_fall"].ratio == pytest.approx(0.905, rel=1e-9)
    assert found["cell_fall"].passed and not found["cell_fall"].inside
    assert found["cell_rise"].inside and not found["fall_transition"].inside
    text = (tmp_path / "reports" / f"proof_{CORNER}.md").read_text()
    assert "cell_fall at point A (ratio 0.905), fall_transition at point A (ratio 1.112)" in text


def test_report_gives_the_share_with_no_kit_draw(case):
    config, candidate, tmp_path = case
    write_montecarlo(config, candidate, CLEAN)
    run_compare(config, candidate, tmp_path)
    text = (tmp_path / "reports" / f"proof_{CORNER}.md").read_text()
    row = re.search(r"^\| sky130_fd_sc_hd__dfxtp_1 \| X12 Nsub .*$", text, re.M).group(0)
    assert [cell.strip() for cell in row.split("|")[3:7]] == ["1.25%", "2.50%", "0.00%",
                                                              "50.00%"]


def test_a_sigma_record_without_the_share_fails(case):
    config, candidate, tmp_path = case
    write_montecarlo(config, candidate, CLEAN)
    path = jobs.BUILD / "cells" / CORNER / f"{CELL}.sigma.json"
    data = json.loads(path.read_text())
    del data["undrawn_share"]["fall_transition"]
    path.write_text(json.dumps(data))
    with pytest.raises(ProofError, match="gives no share of variance with no kit draw"):
        run_compare(config, candidate, tmp_path)


def test_a_garbled_run_record_fails_the_report(case):
    config, candidate, tmp_path = case
    write_montecarlo(config, candidate, CLEAN)
    run_compare(config, candidate, tmp_path)
    path = compare.report.run_path(CORNER, CELL)
    record = json.loads(path.read_text())
    del record["listed"]
    path.write_text(json.dumps(record))
    with pytest.raises(ProofError, match="lacks or garbles 'listed'"):
        compare.report.write_report(config, CORNER, folders(tmp_path / "candidate", tmp_path))


# ===========================================================================
#  Transposed table
# ===========================================================================

def transpose_group(text, group):
    # Swap the axes of one sigma table in a Liberty text, indexes kept.
    start = text.index(f"{group} (")
    opening = text.index("values (", start)
    closing = text.index(");", opening)
    rows = re.findall(r'"([^"]*)"', text[opening:closing])
    values = np.array([[float(v) for v in row.split(",")] for row in rows])
    swapped = ", \\\n".join('"' + ", ".join(f"{v:.7f}" for v in row) + '"' for row in values.T)
    return text[:opening] + "values (" + swapped + text[closing:]


def test_a_transposed_sigma_table_misses_at_point_a(tmp_path, monkeypatch):
    # The committed dfxtp_1 sigma at point A is 10.5 ps for cell_rise, and
    # the same table with its axes swapped reads 22.4 ps there.
    scratch_build(tmp_path, monkeypatch)
    config = configuration.load(CONFIG)
    committed = ROOT / "liberty" / CORNER / f"{CELL}.lib"
    candidate = tmp_path / "candidate"
    (candidate / CORNER).mkdir(parents=True)
    shutil.copy(committed, candidate / CORNER / f"{CELL}.lib")
    library = liberty.read(committed)
    grids = points.grids_of(library, CELL, {"clock": "CLK", "data": "D", "output": "Q"})
    load_a = points.delay_point(config, "A", grids).load_ff
    load_b = points.delay_point(config, "B", grids).load_ff
    assert load_a == pytest.approx(31.614, abs=1e-3)
    write_montecarlo(config, candidate, CLEAN, load_ff=load_a, loads={"B": load_b})
    assert run_compare(config, candidate, tmp_path) == []

    path = candidate / CORNER / f"{CELL}.lib"
    path.write_text(transpose_group(path.read_text(), "ocv_sigma_cell_rise"))
    assert sigma_at_a(candidate, "cell_rise", load_a) == pytest.approx(0.02244, abs=1e-5)
    misses = run_compare(config, candidate, tmp_path, "")
    assert len(misses) == 1 and "cell_rise at point A" in misses[0]


# ===========================================================================
#  Key of the judging code and ngspice
# ===========================================================================

def test_the_key_follows_the_judging_code_and_the_ngspice_version(tmp_path, monkeypatch):
    config = configuration.load(CONFIG)
    kit = Kit("sky130A", netlists=str(ROOT / "netlists" / "{cell}.spice"))
    before = deck.input_files(config, kit, CELL)
    monkeypatch.setattr(deck, "ngspice_version", lambda: "ngspice-0")
    assert deck.input_files(config, kit, CELL)["ngspice"] != before["ngspice"]
    monkeypatch.undo()
    copy = tmp_path / "zevar"
    shutil.copytree(ROOT / "zevar", copy)
    statistics_copy = copy / "statistics.py"
    statistics_copy.write_text(statistics_copy.read_text().replace("ddof=1", "ddof=0"))
    monkeypatch.setattr(deck, "judging_files", lambda: [statistics_copy])
    changed = deck.input_files(config, kit, CELL)["judging"]
    assert list(changed) == ["zevar/statistics.py"]
    assert changed["zevar/statistics.py"] != before["judging"]["zevar/statistics.py"]
