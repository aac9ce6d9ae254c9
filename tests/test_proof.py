# ---------------------------------------------------------------------------
#  test_proof.py           proof points, criterion and comparison
# ---------------------------------------------------------------------------

import json
import math
import re
import shutil
from pathlib import Path

import numpy as np
import pytest

from zevar import config as configuration
from zevar import liberty, pending, proof, statistics
from zevar.kit import Kit

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
CONFIG = ROOT / "config" / "library.toml"
CELL, CORNER, ARC = "sky130_fd_sc_hd__dfxtp_1", "tt_025C_1v80", "CLK_rise_Q"

# Point A of the case grids: slew 0.035 ns, 30 % from 23.3 fF to 61.0 fF.
LOAD_A = 34.61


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
    assert proof.passes(pov_ps * 1e-3, mc_ps * 1e-3, 0.10, 1.0) is passed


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
    assert proof.bound_ns(mc_ns, 0.10, 1.0) == bound
    assert proof.passes(pov_ns, mc_ns, 0.10, 1.0) is True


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
        assert 0.0 < proof.off_grid(value, axis, "load", 0.1) < 1.0
    else:
        with pytest.raises(proof.ProofError, match=message):
            proof.off_grid(value, axis, "load", 0.1)


def case_grids():
    tables = liberty.read_cell_tables(CASES / "liberty_cells", CORNER, CELL)
    return proof.Grids(tables.slews_ns, tables.loads_ff, tables.sigma_slews_ns,
                       tables.sigma_loads_ff)


def test_point_a_on_the_case_grid():
    point = proof.delay_point(configuration.load(CONFIG), "A", case_grids())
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
    with pytest.raises(proof.ProofError, match=message):
        proof.delay_point(config, "A", case_grids())


# ===========================================================================
#  Comparison
# ===========================================================================

def scratch_build(tmp_path, monkeypatch):
    # build/ in a scratch folder, with the case's cell tables
    build = tmp_path / "build"
    monkeypatch.setattr(liberty, "BUILD", build)
    monkeypatch.setattr(proof, "BUILD", build)
    shutil.copytree(CASES / "liberty_cells", build / "cells")
    return build


@pytest.fixture
def bench(tmp_path, monkeypatch):
    # A candidate Liberty built from the case tables.
    build = scratch_build(tmp_path, monkeypatch)
    config = configuration.load(CONFIG)
    folder = tmp_path / "liberty"
    liberty.build(config, Kit("sky130A"), build / "cells", CASES / "liberty_models", folder,
                  CELL, CORNER, candidate=True)
    return config, folder, tmp_path


def sigma_at_a(folder, quantity, load_ff=LOAD_A):
    library = liberty.read(folder / CORNER / f"{CELL}.lib")
    return library.lookup_ns(CELL, "Q", "CLK", liberty.SIGMA_GROUP[quantity], 0.035, load_ff)


def write_montecarlo(config, folder, ratios, shift_ns=0.0008, load_ff=LOAD_A):
    # Samples whose sigma is exactly the Liberty sigma over ratio.
    rng = np.random.default_rng(7)
    part = config["proof"]
    decks = [{"seed": deck, "values": {}} for deck in range(part["decks"])]
    nominal = {}
    for number, quantity in enumerate(liberty.QUANTITIES):
        z = rng.standard_normal(part["samples"])
        z = (z - z.mean()) / z.std(ddof=1)
        nominal[quantity] = 0.2 + 0.01 * number
        sigma = sigma_at_a(folder, quantity, load_ff)
        values = nominal[quantity] + shift_ns + z * sigma / ratios[quantity]
        for deck in decks:
            start = deck["seed"] * part["copies"]
            deck["values"][quantity] = values[start:start + part["copies"]].tolist()
    record = {"cell": CELL, "corner": CORNER, "arc": ARC,
              "points": {"A": {"slew_ns": 0.035, "load_ff": load_ff, "decks": decks,
                               "nominal": nominal}}}
    path = proof.montecarlo_path(CORNER, CELL)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(record))
    return path


CLEAN = {"cell_rise": 1.03, "cell_fall": 0.96, "rise_transition": 1.0, "fall_transition": 1.08}


def compare(config, folder, tmp_path, pending_text=None):
    pending_path = tmp_path / "pending"
    if pending_text is not None:
        pending_path.write_text(pending_text)
    return proof.compare(config, folder, CELL, CORNER, tmp_path / "reports", pending_path)


def test_clean_sigma_passes(bench):
    config, folder, tmp_path = bench
    write_montecarlo(config, folder, CLEAN)
    assert compare(config, folder, tmp_path) == []
    record = json.loads(liberty.proof_path(CORNER, CELL).read_text())
    row = {r["quantity"]: r for r in record["rows"]}["cell_rise"]
    assert row["error_share"] == pytest.approx(0.03, abs=1e-9)
    assert row["mean_shift_ns"] == pytest.approx(0.0008, abs=1e-12)
    assert row["interval_ns"][0] / row["sigma_mc_ns"] == pytest.approx(0.9107, abs=1e-4)


def test_summed_sigmas_are_a_proof_miss(bench):
    # Sigma 2.3 times too large, as when standard deviations are summed.
    config, folder, tmp_path = bench
    write_montecarlo(config, folder, CLEAN)
    tables = liberty.BUILD / "cells" / CORNER / f"{CELL}.sigma.json"
    data = json.loads(tables.read_text())
    data["sigma"] = {q: (np.array(t) * 2.3).tolist() for q, t in data["sigma"].items()}
    tables.write_text(json.dumps(data))
    liberty.build(config, Kit("sky130A"), tables.parent.parent, CASES / "liberty_models",
                  folder, CELL, CORNER, candidate=True)
    misses = compare(config, folder, tmp_path, "")
    assert len(misses) == 4
    assert all("beyond the bound" in miss for miss in misses)
    assert "cell_rise at point A" in misses[0] and "+136.9 %" in misses[0]


def test_a_listed_miss_stands_only_with_its_error(bench):
    config, folder, tmp_path = bench
    # cell_rise sigma is 5.66 ps at A, so 30 % is past the 1 ps floor.
    write_montecarlo(config, folder, dict(CLEAN, cell_rise=1.3))
    key = proof.pending_key(CORNER, CELL, ARC, "cell_rise", "A")
    assert compare(config, folder, tmp_path, f"{key}  missed by +30.0 % at point A\n") == []
    misses = compare(config, folder, tmp_path, f"{key}  missed by +29.9 % at point A\n")
    assert len(misses) == 1 and "cell_rise" in misses[0]
    other = proof.pending_key(CORNER, CELL, ARC, "cell_fall", "A")
    assert len(compare(config, folder, tmp_path, f"{other}  missed by +30.0 %\n")) == 1


def report_results(tmp_path):
    # Result column of each report row, by quantity
    lines = (tmp_path / "reports" / f"proof_{CORNER}.md").read_text().splitlines()
    header = next(line for line in lines if line.startswith("| Arc "))
    names = [cell.strip() for cell in header.strip("|").split("|")]
    rows = [[cell.strip() for cell in line.strip("|").split("|")]
            for line in lines if line.startswith(f"| {ARC} ")]
    return {row[names.index("Quantity")]: row[names.index("Result")] for row in rows}


def test_a_listed_miss_is_reported_as_a_miss(bench):
    # listed miss in the written report
    config, folder, tmp_path = bench
    write_montecarlo(config, folder, dict(CLEAN, cell_rise=1.3))
    key = proof.pending_key(CORNER, CELL, ARC, "cell_rise", "A")
    assert compare(config, folder, tmp_path, f"{key}  missed by +30.0 % at point A\n") == []
    results = report_results(tmp_path)
    assert results["cell_rise"].startswith("miss")
    assert results["cell_fall"].startswith("pass")


def test_a_miss_with_no_pending_list_fails(bench):
    config, folder, tmp_path = bench
    write_montecarlo(config, folder, dict(CLEAN, cell_rise=0.8))
    with pytest.raises(pending.PendingError, match="missing"):
        compare(config, folder, tmp_path)


def test_a_missed_group_is_judged_again_from_the_candidate(bench):
    # The library proper loses the group, the candidate keeps it for the proof.
    config, folder, tmp_path = bench
    write_montecarlo(config, folder, dict(CLEAN, cell_rise=1.25))
    assert len(compare(config, folder, tmp_path, "")) == 1
    final = tmp_path / "final"
    liberty.build(config, Kit("sky130A"), liberty.BUILD / "cells", CASES / "liberty_models",
                  final, CELL, CORNER)
    library = liberty.read(final / CORNER / f"{CELL}.lib")
    assert not library.has_table(CELL, "Q", "CLK", "ocv_sigma_cell_rise")
    assert library.has_table(CELL, "Q", "CLK", "ocv_sigma_cell_fall")
    misses = compare(config, folder, tmp_path, "")
    assert len(misses) == 1 and "+25.0 %" in misses[0]


def test_a_candidate_without_a_group_fails(bench):
    config, folder, tmp_path = bench
    write_montecarlo(config, folder, CLEAN)
    final = tmp_path / "final"
    liberty.build(config, Kit("sky130A"), liberty.BUILD / "cells", CASES / "liberty_models",
                  final, CELL, CORNER)
    with pytest.raises(proof.ProofError, match="candidate Liberty of .* has no ocv_sigma_cell_rise"):
        compare(config, final, tmp_path, "")


def test_sigma_mc_by_a_second_route(bench):
    config, folder, tmp_path = bench
    path = write_montecarlo(config, folder, CLEAN)
    compare(config, folder, tmp_path)
    raw = json.loads(path.read_text())["points"]["A"]["decks"]
    record = json.loads(liberty.proof_path(CORNER, CELL).read_text())
    for row in record["rows"]:
        values = [v for deck in raw for v in deck["values"][row["quantity"]]]
        mean = sum(values) / len(values)
        sigma = math.sqrt(sum((v - mean) ** 2 for v in values) / (len(values) - 1))
        assert row["sigma_mc_ns"] == pytest.approx(sigma, rel=1e-12)
        assert row["samples"] == 200


def test_missing_montecarlo_fails(bench):
    config, folder, tmp_path = bench
    with pytest.raises(proof.ProofError, match="run zevar proof first"):
        compare(config, folder, tmp_path)


def test_montecarlo_of_another_point_fails(bench):
    config, folder, tmp_path = bench
    write_montecarlo(config, folder, CLEAN, load_ff=2.0)
    with pytest.raises(proof.ProofError, match="grid now puts it"):
        compare(config, folder, tmp_path)


def test_garbled_montecarlo_fails(bench):
    config, folder, tmp_path = bench
    path = write_montecarlo(config, folder, CLEAN)
    record = json.loads(path.read_text())
    record["points"]["A"]["decks"][3]["values"]["cell_fall"].pop()
    path.write_text(json.dumps(record))
    with pytest.raises(proof.ProofError, match="copies"):
        compare(config, folder, tmp_path)
    path.write_text("{")
    with pytest.raises(proof.ProofError, match="garble"):
        compare(config, folder, tmp_path)


def test_report_names_its_run(bench):
    config, folder, tmp_path = bench
    write_montecarlo(config, folder, CLEAN)
    compare(config, folder, tmp_path)
    text = (tmp_path / "reports" / f"proof_{CORNER}.md").read_text()
    assert "made by `zevar proof-compare` at commit" in text
    assert "0.911 to 1.109 times the estimate" in text
    rows = [line for line in text.splitlines() if line.startswith(f"| {ARC}")]
    assert len(rows) == 4 and all(row.rstrip(" |").endswith("pass") for row in rows)


# ===========================================================================
#  Time grid window
# ===========================================================================

def window_case():
    config = configuration.load(CONFIG)
    grid = proof.measure_settings(config)["grid"]
    timing = proof.bench.Timing(0.035, 1.0, 0.2)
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
    proof.check_window(timing, centers, [centers, inside], grid, "case")
    outside = dict(centers, **{delay: centers[delay] + sign * room * 1.001})
    with pytest.raises(proof.ProofError, match=f"copy 1 moved Q {sense}"):
        proof.check_window(timing, centers, [centers, outside], grid, "case")


def test_record_is_written_before_the_pending_list_is_read(bench):
    config, folder, tmp_path = bench
    write_montecarlo(config, folder, dict(CLEAN, cell_rise=0.8))
    with pytest.raises(pending.PendingError, match="missing"):
        compare(config, folder, tmp_path)
    rows = json.loads(liberty.proof_path(CORNER, CELL).read_text())["rows"]
    assert [r["quantity"] for r in rows if not r["passed"]] == ["cell_rise"]


# ===========================================================================
#  Ratio against the interval
# ===========================================================================

def test_ratio_outside_the_interval_is_a_finding_on_either_side(bench):
    # Factors 0.9107 and 1.1086 for 200 samples: 0.905 passes the 10 % bound
    # but lies under the interval, 1.105 lies inside, 1.112 lies over it.
    config, folder, tmp_path = bench
    ratios = dict(cell_rise=1.105, cell_fall=0.905, rise_transition=1.0, fall_transition=1.112)
    write_montecarlo(config, folder, ratios)
    compare(config, folder, tmp_path, "")
    record = json.loads(liberty.proof_path(CORNER, CELL).read_text())
    rows = {r["quantity"]: r for r in record["rows"]}
    assert rows["cell_fall"]["ratio"] == pytest.approx(0.905, rel=1e-9)
    assert rows["cell_fall"]["passed"] and not rows["cell_fall"]["inside"]
    assert rows["cell_rise"]["inside"] and not rows["fall_transition"]["inside"]
    text = (tmp_path / "reports" / f"proof_{CORNER}.md").read_text()
    assert "cell_fall at point A (ratio 0.905), fall_transition at point A (ratio 1.112)" in text


def test_report_gives_the_share_with_no_kit_draw(bench):
    config, folder, tmp_path = bench
    write_montecarlo(config, folder, CLEAN)
    compare(config, folder, tmp_path)
    text = (tmp_path / "reports" / f"proof_{CORNER}.md").read_text()
    row = re.search(r"^\| sky130_fd_sc_hd__dfxtp_1 \| X12 Nsub .*$", text, re.M).group(0)
    assert [cell.strip() for cell in row.split("|")[3:7]] == ["1.25%", "2.50%", "0.00%",
                                                              "50.00%"]


def test_a_sigma_record_without_the_share_fails(bench):
    config, folder, tmp_path = bench
    write_montecarlo(config, folder, CLEAN)
    path = liberty.BUILD / "cells" / CORNER / f"{CELL}.sigma.json"
    data = json.loads(path.read_text())
    del data["undrawn_share"]["fall_transition"]
    path.write_text(json.dumps(data))
    with pytest.raises(proof.ProofError, match="gives no share of variance with no kit draw"):
        compare(config, folder, tmp_path)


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
    folder = tmp_path / "liberty"
    (folder / CORNER).mkdir(parents=True)
    shutil.copy(committed, folder / CORNER / f"{CELL}.lib")
    library = liberty.read(committed)
    load_a = proof.delay_point(config, "A", proof.grids_of(
        library, CELL, {"clock": "CLK", "data": "D", "output": "Q"})).load_ff
    assert load_a == pytest.approx(31.614, abs=1e-3)
    write_montecarlo(config, folder, CLEAN, load_ff=load_a)
    assert compare(config, folder, tmp_path) == []

    path = folder / CORNER / f"{CELL}.lib"
    path.write_text(transpose_group(path.read_text(), "ocv_sigma_cell_rise"))
    assert sigma_at_a_of(path, "cell_rise", load_a) == pytest.approx(0.02244, abs=1e-5)
    misses = compare(config, folder, tmp_path, "")
    assert len(misses) == 1 and "cell_rise at point A" in misses[0]


def sigma_at_a_of(path, quantity, load_ff):
    return liberty.read(path).lookup_ns(CELL, "Q", "CLK", liberty.SIGMA_GROUP[quantity],
                                        0.035, load_ff)
