# ---------------------------------------------------------------------------
#  test_liberty.py         Liberty writer, reader and digest record
# ---------------------------------------------------------------------------

import hashlib
import json
import re
import shutil
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from zevar import cli, liberty
from zevar import config as configuration
from zevar.kit import Kit
from zevar.cells import record as cell_record
from zevar.cells.clock_to_q import QUANTITIES
from zevar.liberty import digest, header, reader, writer

from conftest import copy_case_records
from zevar.proof import verdicts

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
CONFIG = ROOT / "config" / "library.toml"
CELL, CORNER = "sky130_fd_sc_hd__dfxtp_1", "tt_025C_1v80"


@pytest.fixture(scope="module")
def kit():
    return Kit("sky130A")


@pytest.fixture
def case(tmp_path):
    # Cell tables and device models copied so that a test may change them.
    cells = tmp_path / "cells"
    models = tmp_path / "models"
    shutil.copytree(CASES / "liberty_models", models)
    copy_case_records(cells, models)
    return tmp_path, cells, models


def build(kit, case, candidate=False):
    folder, cells, models = case
    write = writer.write_candidate if candidate else writer.write_library
    out = folder / ("candidate" if candidate else "liberty")
    return write(configuration.load(CONFIG), kit, cells, out, CELL, CORNER)


def case_tables():
    return cell_record.read(CASES / "liberty_cells", CORNER, CELL, propagated=True)


# ===========================================================================
#  Interpolation
# ===========================================================================

SMALL = CASES / "liberty_small.lib"

SIGMA_AT_A = 0.0056635   # ocv_sigma_cell_rise of the case at point A, ns


@pytest.mark.parametrize("slew, load, expected", [
    (0.2, 0.004, 1.9166666667),   # first interval in both axes
    (0.8, 0.055, 11.8),           # last interval in both axes
    (1.5, 0.19,  47.0),           # beyond the last point in both axes
    (0.0, 0.001, 0.5),            # below the first slew, on the first load
    (0.5, 0.01,  5.0),            # on a grid point
])
@pytest.mark.parametrize("group", ["cell_rise", "cell_fall"])
def test_interpolation_matches_hand_figures(slew, load, expected, group):
    # cell_fall holds the same surface with the axes swapped.
    table = liberty.read(SMALL).table("small_cell", "Q", "CLK", group)
    assert table.at(slew, load) == pytest.approx(expected, rel=1e-9)


def test_lookup_of_no_number_fails():
    table = liberty.read(SMALL).table("small_cell", "Q", "CLK", "cell_rise")
    with pytest.raises(liberty.LibertyError, match="first index nan is not a number"):
        table.at(float("nan"), 0.004)


def test_lookup_converts_units_to_ns_and_ff():
    library = liberty.read(SMALL)
    assert library.lookup_ns("small_cell", "Q", "CLK", "cell_rise", 0.8, 55.0) == \
        pytest.approx(11.8)


# ===========================================================================
#  Reader on garbled text
# ===========================================================================

def garble(tmp_path, old, new):
    text = SMALL.read_text()
    assert old in text
    path = tmp_path / "garbled.lib"
    path.write_text(text.replace(old, new, 1))
    return path


@pytest.mark.parametrize("old, new, message", [
    ('"6.0, 10.0, 20.0"', '"6.0, 10.0"', "do not fit"),
    ('"6.0, 10.0, 20.0"', '"6.0, ten, 20.0"', "not a number"),
    ('"3.0, 5.0, 9.0", \\\n                  "6.0, 10.0, 20.0"', '"3.0, 5.0, 9.0"', "do not fit"),
    ('index_2 ("0.001, 0.01, 0.1");\n  }\n  lu_table_template ("load_by_slew")',
     'index_2 ("0.001, 0.1, 0.01");\n  }\n  lu_table_template ("load_by_slew")',
     "does not increase"),
    ('cell_rise ("slew_by_load")', 'cell_rise ("no_template")', "template"),
    ("direction : output;", "direction : output", "expected ';'"),
    ("  }\n}\n", "  }\n", "ends inside"),
    ("/* Hand-made", "/ Hand-made", "cannot be read"),
    ("direction : output;", "direction : output;\n      direction : input;",
     "group pin sets direction twice"),
])
def test_garbled_liberty_fails(tmp_path, old, new, message):
    path = garble(tmp_path, old, new)
    with pytest.raises(liberty.LibertyError, match=message):
        liberty.read(path).table("small_cell", "Q", "CLK", "cell_rise").at(0.2, 0.004)


def test_missing_table_fails():
    with pytest.raises(liberty.LibertyError, match="0 ocv_sigma_cell_rise groups"):
        liberty.read(SMALL).table("small_cell", "Q", "CLK", "ocv_sigma_cell_rise")


def test_missing_liberty_fails(tmp_path):
    with pytest.raises(liberty.LibertyError, match="missing"):
        liberty.read(tmp_path / "none.lib")


# ===========================================================================
#  Writer
# ===========================================================================

def test_written_tables_read_back_edge_by_edge(kit, case):
    library = liberty.read(build(kit, case, candidate=True))
    found = case_tables()
    for quantity in QUANTITIES:
        nominal = library.table(CELL, "Q", "CLK", quantity)
        assert np.allclose(nominal.index_1, found.slews_ns, atol=1e-9)
        assert np.allclose(nominal.index_2, found.loads_ff * 1e-3, atol=1e-9)
        assert np.allclose(nominal.values, found.nominal[quantity], atol=1e-9)
        sigma = library.table(CELL, "Q", "CLK", liberty.sigma_group(quantity))
        assert np.allclose(sigma.index_1, found.sigma_slews_ns, atol=1e-9)
        assert np.allclose(sigma.values, found.sigma[quantity], atol=1e-9)


def test_sigma_at_a_point_off_both_grids(kit, case):
    # cell_rise sigma of the case by hand at slew 0.035 ns and load 1.93 fF,
    # between slews 0.0231 and 0.03815 ns and loads 1.3 and 2.35 fF.
    library = liberty.read(build(kit, case, candidate=True))
    s, t = (0.035 - 0.0231) / (0.03815 - 0.0231), (1.93 - 1.3) / (2.35 - 1.3)
    expected = ((1 - s) * (1 - t) * 0.0056086 + (1 - s) * t * 0.0056403
                + s * (1 - t) * 0.0056539 + s * t * 0.0056858)
    value = library.lookup_ns(CELL, "Q", "CLK", "ocv_sigma_cell_rise", 0.035, 1.93)
    assert value == pytest.approx(expected, abs=1e-12)
    assert value == pytest.approx(SIGMA_AT_A, abs=1e-7)


def test_header_and_groups(kit, case):
    path = build(kit, case, candidate=True)
    text = path.read_text()
    lines = text.splitlines()
    assert lines[0].startswith("/* Generated by zevar liberty (zevar.liberty)")
    root = liberty.read(path).root
    assert root.args == [f"zevar_{CELL}__{CORNER}"]
    shipped = header.parse_header(header.header_text(kit.liberty(CORNER)))
    for name in header.HEADER_STRINGS:
        assert root.attributes[name] == shipped.strings[name]
    for name in header.HEADER_NUMBERS:
        assert float(root.attributes[name]) == shipped.numbers[name]
    assert float(root.attributes["nom_temperature"]) == 25.0
    cell = root.child("cell", CELL)
    width, height = kit.cell_size_um(CELL)
    assert float(cell.attributes["area"]) == pytest.approx(width * height, abs=1e-6)
    assert {g.args[0] for g in cell.children("pg_pin")} == {"VPWR", "VGND", "VPB", "VNB"}
    clock = cell.child("pin", "CLK")
    assert clock.attributes["clock"] == "true"
    assert float(clock.attributes["rise_capacitance"]) == pytest.approx(0.00181)
    assert float(clock.attributes["fall_capacitance"]) == pytest.approx(0.00173)
    assert float(clock.attributes["capacitance"]) == pytest.approx(0.00177)
    q = cell.child("pin", "Q")
    assert q.attributes["function"] == "IQ"
    assert float(q.attributes["max_capacitance"]) == pytest.approx(0.160)
    timing = q.child("timing")
    assert (timing.attributes["timing_type"], timing.attributes["timing_sense"]) == \
        ("rising_edge", "non_unate")
    for quantity in QUANTITIES:
        assert timing.child(liberty.sigma_group(quantity)).attributes["sigma_type"] == \
            "early_and_late"
    flop = cell.child("ff", "IQ", "IQ_N")
    assert (flop.attributes["clocked_on"], flop.attributes["next_state"]) == ("CLK", "D")


def test_max_transition_is_the_last_slew(kit, case):
    # last slew of the case grid, 0.6507 ns before it
    cell = liberty.read(build(kit, case)).root.child("cell", CELL)
    for pin in ("CLK", "D"):
        assert float(cell.child("pin", pin).attributes["max_transition"]) == 1.5


def test_units_follow_the_header(kit):
    # A header in ps and fF scales every value, so the units are read, not typed.
    text = header.header_text(kit.liberty(CORNER))
    text = text.replace('time_unit : "1ns"', 'time_unit : "1ps"')
    text = text.replace('capacitive_load_unit(1.0000000000, "pf")',
                        'capacitive_load_unit(1.0000000000, "ff")')
    shipped = header.parse_header(text)
    found = case_tables()
    written = writer.render(CELL, CORNER, {"clock": "CLK", "data": "D", "output": "Q"},
                            found, shipped, (1.0, 25.0, 1.8), 20.0,
                            [digest.Input("model", "m.toml", "0" * 64)], "0" * 64, [],
                            {q: True for q in QUANTITIES})
    library = liberty.Library(reader.parse(written))
    table = library.table(CELL, "Q", "CLK", "cell_fall")
    assert table.index_2[0] == pytest.approx(found.loads_ff[0])
    assert table.values[0, 0] == pytest.approx(found.nominal["cell_fall"][0, 0] * 1e3)
    assert library.lookup_ns(CELL, "Q", "CLK", "cell_fall", 0.01, 0.5) == \
        pytest.approx(found.nominal["cell_fall"][0, 0])


def test_thresholds_unlike_the_bench_fail(kit):
    text = header.header_text(kit.liberty(CORNER))
    text = text.replace("slew_lower_threshold_pct_rise : 20.000000000",
                        "slew_lower_threshold_pct_rise : 10.000000000")
    with pytest.raises(liberty.LibertyError, match="slew_lower_threshold_pct_rise"):
        header.parse_header(text)


def test_header_without_a_unit_fails(kit):
    text = header.header_text(kit.liberty(CORNER)).replace('time_unit : "1ns";', "")
    with pytest.raises(liberty.LibertyError, match="0 time_unit"):
        header.parse_header(text)


def test_rebuild_writes_the_same_bytes(kit, case):
    first = build(kit, case).read_bytes()
    assert build(kit, case).read_bytes() == first


def test_corner_name_must_agree_with_the_configuration():
    config = configuration.load(CONFIG)
    assert writer.operating_point(config, "tt_n40C_1v80") == (1.0, -40.0, 1.8)
    config["corner"][1]["temp_c"] = 27
    with pytest.raises(liberty.LibertyError, match="names 25 C"):
        writer.operating_point(config, CORNER)


# ===========================================================================
#  Cell tables
# ===========================================================================

def edit(cells, name, change):
    path = cells / CORNER / name
    data = json.loads(path.read_text())
    change(data)
    path.write_text(json.dumps(data))


def test_garbled_cell_tables_fail(kit, case):
    # the cell record's own reader, whose cases stand with the cell stage
    edit(case[1], f"{CELL}.sigma.json", lambda d: d["loads_ff"].__setitem__(2, 1.31))
    with pytest.raises(cell_record.RecordError, match="do not hold the simulated"):
        build(kit, case)


def test_missing_sigma_tables_fail(kit, case):
    (case[1] / CORNER / f"{CELL}.sigma.json").unlink()
    with pytest.raises(cell_record.RecordError, match="no sigma record at .* run the propagation"):
        build(kit, case)


# ===========================================================================
#  Proof verdicts
# ===========================================================================

def case_digest(quantity):
    return digest.sigma_digest(np.round(case_tables().sigma[quantity], writer.DIGITS))


def verdict(quantity, point, pov_ns, passed, error_share, table_digest=None):
    # sigma_MC is set so that a verdict marked passed passes the criterion too
    mc_ns = pov_ns / (1 + error_share)
    return verdicts.Verdict(
        quantity=quantity, point=point, slew_ns=0.035, load_ff=1.93, samples=200,
        sigma_pov_ns=pov_ns, sigma_mc_ns=mc_ns, interval_ns=(0.911 * mc_ns, 1.109 * mc_ns),
        mean_mc_ns=0.3, nominal_ns=0.3, mean_shift_ns=0.0, skewness=0.0,
        error_ns=pov_ns - mc_ns, error_share=error_share, ratio=pov_ns / mc_ns, inside=True,
        bound_ns=max(0.1 * mc_ns, 0.001), raw_passed=passed, sigma_fit_ns=pov_ns,
        sigma_lin_draws_ns=mc_ns, sigma_lin_kit_ns=mc_ns, rho_squared=0.5, paired_ns=mc_ns,
        paired_error_share=error_share, paired_bound_ns=max(0.1 * mc_ns, 0.001),
        paired_passed=passed, used="raw", sigma_used_ns=mc_ns, passed=passed,
        sigma_digest=table_digest or case_digest(quantity), key="0" * 64)


def verdicts_file(folder, *found):
    path = verdicts.path(folder / "liberty", CORNER, CELL)
    return verdicts.write(path, CELL, CORNER, "CLK_rise_Q", found)


FALL_PASSED = verdict("cell_fall", "A", 0.005, True, 0.0)


def at_both(found):
    # the verdict at point A and the same verdict at point B, whose place
    # the writer reads from the verdict itself
    return found, replace(found, point="B")


def rise_sigma_written(kit, case):
    path = build(kit, case)
    return liberty.read(path).has_table(CELL, "Q", "CLK", "ocv_sigma_cell_rise"), path.read_text()


def test_a_missed_arc_loses_its_sigma(kit, case):
    verdicts_file(case[0], verdict("cell_rise", "A", SIGMA_AT_A, False, 0.132), FALL_PASSED)
    written, text = rise_sigma_written(kit, case)
    assert "ocv_sigma_cell_rise is left out: it missed the proof at point A" in text
    assert "+13.2 %" in text
    assert not written


def test_a_miss_stays_out_after_its_sigma_changed(kit, case):
    # missed and changed since: still out, never written with a comment
    verdicts_file(case[0], verdict("cell_rise", "A", SIGMA_AT_A * 1.001, False, 0.132))
    written, text = rise_sigma_written(kit, case)
    assert "ocv_sigma_cell_rise is left out: it missed the proof at point A" in text
    assert not written


def test_a_pass_of_other_values_writes_nothing(kit, case):
    # passed, but for sigma that has changed since: out until proved again
    verdicts_file(case[0], verdict("cell_rise", "A", SIGMA_AT_A * 1.001, True, 0.02))
    written, text = rise_sigma_written(kit, case)
    assert "ocv_sigma_cell_rise is left out: it changed since its proof at point A" in text
    assert not written


@pytest.mark.parametrize("first, second", [
    (("A", SIGMA_AT_A, True, 0.02), ("B", SIGMA_AT_A * 1.001, False, 0.2)),
    (("A", SIGMA_AT_A * 1.001, False, 0.2), ("B", SIGMA_AT_A, True, 0.02)),
    (("A", SIGMA_AT_A * 1.001, True, 0.02), ("B", SIGMA_AT_A, False, 0.2)),
    (("A", SIGMA_AT_A, False, 0.2), ("B", SIGMA_AT_A * 1.001, True, 0.02)),
])
def test_a_miss_at_either_point_wins_over_a_change_in_either_order(kit, case, first, second):
    verdicts_file(case[0], verdict("cell_rise", *first), verdict("cell_rise", *second))
    written, text = rise_sigma_written(kit, case)
    assert "ocv_sigma_cell_rise is left out: it missed the proof at point" in text
    assert not written


def test_a_group_with_no_proof_is_left_out(kit, case):
    verdicts_file(case[0], FALL_PASSED)
    written, text = rise_sigma_written(kit, case)
    assert "ocv_sigma_cell_rise is left out: no proof is recorded yet" in text
    assert not written


def test_no_verdicts_file_writes_no_sigma(kit, case):
    path = build(kit, case)
    library = liberty.read(path)
    assert not any(library.has_table(CELL, "Q", "CLK", group)
                   for group in map(liberty.sigma_group, QUANTITIES))
    assert "  proof  " not in path.read_text()


def test_the_library_keeps_the_candidate_groups_byte_for_byte(kit, case):
    verdicts_file(case[0], *at_both(verdict("cell_rise", "A", SIGMA_AT_A, True, 0.021)),
                  verdict("fall_transition", "A", 0.005, False, 0.5))
    candidate = build(kit, case, candidate=True).read_text()
    final = build(kit, case).read_text()
    for group in ("ocv_sigma_cell_rise", "ocv_sigma_fall_transition"):
        start = candidate.index(f"{group} (")
        block = candidate[start:candidate.index("}", start) + 1]
        assert (block in final) == (group == "ocv_sigma_cell_rise")
    assert "Candidate for the proof" in candidate and "Candidate" not in final


def test_a_change_away_from_the_point_leaves_the_group_out(kit, case):
    # The corner entry far from point A moves, the value at A does not.
    verdicts_file(case[0], verdict("cell_rise", "A", SIGMA_AT_A, True, 0.021))
    path = case[1] / CORNER / f"{CELL}.sigma.json"
    data = json.loads(path.read_text())
    data["sigma"]["cell_rise"][12][12] *= 3.0
    path.write_text(json.dumps(data))
    written, text = rise_sigma_written(kit, case)
    assert "ocv_sigma_cell_rise is left out: it changed since its proof at point A" in text
    assert not written


def test_a_pass_under_another_criterion_is_judged_again(kit, case):
    # error +8 % (0.42 ps) passed 10 % and 1 ps, and fails 5 % and 0.1 ps
    verdicts_file(case[0], *at_both(verdict("cell_rise", "A", SIGMA_AT_A, True, 0.08)))
    assert rise_sigma_written(kit, case)[0]
    config = configuration.load(CONFIG)
    config["proof"].update(bound_share=0.05, bound_ps=0.1)
    path = writer.write_library(config, kit, case[1], case[0] / "liberty", CELL, CORNER)
    text = path.read_text()
    assert "ocv_sigma_cell_rise is left out: it missed the proof at point A" in text
    assert not liberty.read(path).has_table(CELL, "Q", "CLK", "ocv_sigma_cell_rise")


def test_a_passed_arc_keeps_its_sigma(kit, case):
    verdicts_file(case[0], *at_both(verdict("cell_rise", "A", SIGMA_AT_A, True, 0.021)))
    written, text = rise_sigma_written(kit, case)
    assert "ocv_sigma_cell_rise passed the proof at point A" in text
    assert written


def test_a_pass_at_one_point_alone_writes_nothing(kit, case):
    verdicts_file(case[0], verdict("cell_rise", "A", SIGMA_AT_A, True, 0.021))
    written, text = rise_sigma_written(kit, case)
    assert "ocv_sigma_cell_rise is left out: no proof is recorded at point B" in text
    assert not written


def test_verdicts_of_another_cell_fail(kit, case):
    path = verdicts_file(case[0], FALL_PASSED)
    path.write_text(path.read_text().replace(f'"cell": "{CELL}"', '"cell": "nocell"'))
    with pytest.raises(verdicts.VerdictsError, match="verdicts of nocell"):
        build(kit, case)


def test_a_verdict_without_its_table_digest_fails(kit, case):
    path = verdicts_file(case[0], verdict("cell_rise", "A", SIGMA_AT_A, True, 0.021))
    record = json.loads(path.read_text())
    del record["verdicts"][0]["sigma_digest"]
    path.write_text(json.dumps(record))
    with pytest.raises(verdicts.VerdictsError, match="verdict 0 lacks sigma_digest"):
        build(kit, case)


# ===========================================================================
#  Commands
# ===========================================================================

def plain_config(folder):
    # the configuration on the kit's plain netlist, as the case tables are
    path = folder / "library.toml"
    path.write_text(CONFIG.read_text().replace('netlists         = "netlists/{cell}.spice"', ""))
    return str(path)


def test_the_command_writes_the_candidate_and_the_library(case, monkeypatch):
    folder, cells, models = case
    monkeypatch.chdir(folder)
    verdicts_file(folder, *at_both(verdict("cell_rise", "A", SIGMA_AT_A, True, 0.021)))
    assert cli.main(["--config", plain_config(folder), "liberty", "--cells", str(cells),
                     "--models", str(models), "--liberty", "liberty",
                     "--candidate", "candidate"]) == 0
    groups = list(map(liberty.sigma_group, QUANTITIES))
    candidate = liberty.read(folder / "candidate" / CORNER / f"{CELL}.lib")
    final = liberty.read(folder / "liberty" / CORNER / f"{CELL}.lib")
    assert [candidate.has_table(CELL, "Q", "CLK", g) for g in groups] == [True] * 4
    assert [final.has_table(CELL, "Q", "CLK", g) for g in groups] == [True] + [False] * 3


def test_publish_copies_each_liberty_with_its_verdicts(kit, case, monkeypatch, capsys):
    folder, cells, models = case
    monkeypatch.chdir(folder)
    shutil.copytree(models, folder / "built_models")
    (folder / "models").mkdir(exist_ok=True)
    writer.write_library(configuration.load(CONFIG), kit, cells, folder / "built", CELL,
                         CORNER)
    command = ["--config", plain_config(folder), "publish", "--liberty", "built",
               "--models", "built_models"]
    # no verdicts beside the Liberty: nothing is published
    assert cli.main(command) == 1
    assert "no verdicts or direct runs file" in capsys.readouterr().out
    assert not (folder / "liberty").exists()
    verdicts.write(verdicts.path(folder / "built", CORNER, CELL), CELL, CORNER, "CLK_rise_Q",
                   [FALL_PASSED])
    # a constraint verdicts file left from a library that held constraint tables
    stale = verdicts.constraint_path(folder / "liberty", CORNER, CELL)
    stale.parent.mkdir(parents=True)
    stale.write_text("{}")
    assert cli.main(command) == 0
    for name in (f"{CELL}.lib", f"{CELL}.verdicts.json"):
        assert (folder / "liberty" / CORNER / name).read_bytes() == \
            (folder / "built" / CORNER / name).read_bytes()
    assert (folder / "models" / "sky130_fd_pr__nfet_01v8.toml").is_file()
    assert not stale.exists()


def test_garbled_verdicts_file_fails(kit, case):
    path = verdicts_file(case[0], FALL_PASSED)
    path.write_text(path.read_text()[:-20])
    with pytest.raises(verdicts.VerdictsError, match="cannot be read"):
        build(kit, case)


# ===========================================================================
#  Digest record
# ===========================================================================

def status(path, models, config=CONFIG):
    # the case's cell records stand beside its models
    return digest.digest_status(path, config_path=config, models_dir=models,
                                cells_dir=Path(models).parent / "cells")


def test_digest_matches_the_files_it_was_built_from(kit, case):
    path = build(kit, case)
    result = status(path, case[2])
    assert result.matches and result.changed == ()
    assert result.source_matches


def test_record_lists_the_header_liberty(kit, case):
    # header corner's Liberty with its own sha256
    name = "libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
    sha = hashlib.sha256((kit.root / name).read_bytes()).hexdigest()
    inputs = digest.read_record(build(kit, case)).inputs
    assert digest.Input("kit", f"sky130A:{name}", sha) in inputs


def test_a_changed_model_breaks_the_digest(kit, case):
    path = build(kit, case)
    model = case[2] / "sky130_fd_pr__pfet_01v8_hvt.toml"
    model.write_text(model.read_text().replace("0.0001", "0.0002"))
    result = status(path, case[2])
    assert not result.matches
    assert result.changed == ("model sky130_fd_pr__pfet_01v8_hvt.toml",)


def test_a_missing_model_breaks_the_digest(kit, case):
    path = build(kit, case)
    (case[2] / "sky130_fd_pr__nfet_01v8.toml").unlink()
    result = status(path, case[2])
    assert not result.matches and "missing" in result.changed[0]


def test_a_changed_cell_configuration_breaks_the_digest(kit, case, tmp_path):
    path = build(kit, case)
    changed = tmp_path / "library.toml"
    changed.write_text(CONFIG.read_text().replace("null_step_ps    = 0.01",
                                                  "null_step_ps    = 0.02"))
    assert not status(path, case[2], changed).matches
    proof = tmp_path / "proof.toml"
    proof.write_text(CONFIG.read_text().replace("grid_margin  = 0.10", "grid_margin  = 0.11"))
    assert not status(path, case[2], proof).matches
    unrelated = tmp_path / "other.toml"
    unrelated.write_text(CONFIG.read_text().replace("resampled_fits  = 200",
                                                    "resampled_fits  = 201"))
    assert status(path, case[2], unrelated).matches


def test_a_garbled_digest_record_fails(kit, case):
    path = build(kit, case)
    text = path.read_text()
    path.write_text(text.replace("sky130_fd_sc_hd/lef/", "sky130_fd_sc_hd/other/"))
    with pytest.raises(liberty.LibertyError, match="does not match the inputs"):
        status(path, case[2])
    path.write_text("\n".join(line for line in text.splitlines()
                              if "data digest" not in line))
    with pytest.raises(liberty.LibertyError, match="no complete digest record"):
        status(path, case[2])


def test_source_digest_follows_git_blob_hashes(tmp_path):
    (tmp_path / "zevar").mkdir()
    (tmp_path / "zevar" / "a.py").write_text("x = 1\n")
    first = digest.source_digest(tmp_path)
    # git hash-object of the same text
    assert digest.git_blob(b"x = 1\n") == "7d4290a117a4ddcc11daae7ea675841033830c8f"
    (tmp_path / "zevar" / "a.py").write_text("x = 2\n")
    assert digest.source_digest(tmp_path) != first


def test_record_lists_the_verdicts_file_and_follows_it(kit, case):
    found = verdicts_file(case[0], FALL_PASSED)
    path = build(kit, case)
    inputs = digest.read_record(path).inputs
    sha = hashlib.sha256(found.read_bytes()).hexdigest()
    assert inputs[-1] == digest.Input("proof", found.name, sha)
    assert status(path, case[2]).matches
    found.write_text(found.read_text().replace('"skewness": 0.0', '"skewness": 0.5'))
    assert status(path, case[2]).changed == (f"proof {found.name}",)
    found.unlink()
    assert "missing" in status(path, case[2]).changed[0]


def test_record_reads_the_netlist_line(case, tmp_path):
    # an extracted netlist is an input of its own kind
    extracted = Kit("sky130A", netlists=str(ROOT / "netlists" / "{cell}.spice"))
    path = build(extracted, case)
    inputs = digest.read_record(path).inputs
    assert [i.kind for i in inputs].count("netlist") == 1
    assert status(path, case[2]).matches


def test_a_record_line_that_cannot_be_read_fails(kit, case):
    path = build(kit, case)
    text = path.read_text()
    path.write_text(text.replace("/*   config", "/*   setting", 1))
    with pytest.raises(liberty.LibertyError, match="cannot read the record line"):
        digest.read_record(path)


# ===========================================================================
#  Stale check of the committed views
# ===========================================================================

def stale_project(tmp_path, kit):
    # A project folder with the committed models, case records stamped with
    # them, and a Liberty built from those records.
    shutil.copytree(ROOT / "models", tmp_path / "models")
    shutil.copytree(ROOT / "netlists", tmp_path / "netlists")
    copy_case_records(tmp_path / "cells", tmp_path / "models")
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "pending").write_text("")
    writer.write_library(configuration.load(CONFIG), kit, tmp_path / "cells",
                         tmp_path / "liberty", CELL, CORNER)
    return tmp_path / "liberty" / CORNER / f"{CELL}.lib"


def stale_check(capsys, folder):
    code = cli.main(["--config", str(CONFIG), "stale-check", "--cells", str(folder / "cells")])
    return code, capsys.readouterr().out


def test_a_current_project_passes_the_stale_check(kit, tmp_path, monkeypatch, capsys):
    stale_project(tmp_path, kit)
    monkeypatch.chdir(tmp_path)
    code, out = stale_check(capsys, tmp_path)
    assert code == 0 and "1 Liberty files, 0 failures" in out


def test_a_hand_edited_table_value_is_stale(kit, tmp_path, monkeypatch, capsys):
    path = stale_project(tmp_path, kit)
    text = path.read_text()
    start = text.index("values (", text.index("cell_rise ("))
    edited = text[:start] + text[start:].replace("0.", "0.9", 1)
    path.write_text(edited)
    monkeypatch.chdir(tmp_path)
    code, out = stale_check(capsys, tmp_path)
    assert code == 1 and "body of the file, edited since it was written" in out


@pytest.mark.parametrize("change, message", [
    ("model", "model sky130_fd_pr__nfet_01v8.toml differs from what the file records"),
    ("record", "cells sky130_fd_sc_hd__dfxtp_1.json differs from what the file records"),
    ("source", "was built from another source tree and plan:stale:"),
])
def test_a_changed_input_is_stale(kit, tmp_path, monkeypatch, capsys, change, message):
    path = stale_project(tmp_path, kit)
    if change == "model":
        model = tmp_path / "models" / "sky130_fd_pr__nfet_01v8.toml"
        model.write_text(model.read_text() + "\n")
    elif change == "record":
        record = tmp_path / "cells" / CORNER / f"{CELL}.json"
        record.write_text(record.read_text() + "\n")
    else:
        text = path.read_text()
        recorded = re.search(r"/\* source digest (\w+) \*/", text).group(1)
        path.write_text(text.replace(recorded, "0" * 64))
    monkeypatch.chdir(tmp_path)
    code, out = stale_check(capsys, tmp_path)
    assert code == 1 and message in out


def test_a_listed_stale_source_passes(kit, tmp_path, monkeypatch, capsys):
    path = stale_project(tmp_path, kit)
    text = path.read_text()
    recorded = re.search(r"/\* source digest (\w+) \*/", text).group(1)
    path.write_text(text.replace(recorded, "0" * 64))
    (tmp_path / "signoff" / "pending").write_text(
        f"plan:stale:{CORNER}/{CELL}  built from an older source tree\n")
    monkeypatch.chdir(tmp_path)
    assert stale_check(capsys, tmp_path)[0] == 0


def test_a_record_that_is_not_built_here_is_named(kit, tmp_path, monkeypatch, capsys):
    stale_project(tmp_path, kit)
    monkeypatch.chdir(tmp_path)
    code = cli.main(["--config", str(CONFIG), "stale-check", "--cells", "nowhere"])
    out = capsys.readouterr().out
    assert code == 0 and "sigma sky130_fd_sc_hd__dfxtp_1.sigma.json is not built here" in out


def test_the_committed_liberty_record_reads_and_a_garbled_copy_fails(tmp_path):
    committed = ROOT / "liberty" / CORNER / f"{CELL}.lib"
    record = digest.read_record(committed)
    kinds = [item.kind for item in record.inputs]
    assert set(kinds) == set(digest.KINDS) and kinds.count("netlist") == 1
    copy = tmp_path / committed.name
    copy.write_text(committed.read_text().replace("/*   netlist ", "/*   netlist:", 1))
    with pytest.raises(liberty.LibertyError, match="cannot read the record line"):
        digest.read_record(copy)


# ===========================================================================
#  Records against each other
# ===========================================================================

def test_a_cell_record_of_another_configuration_fails(kit, case):
    config = configuration.load(CONFIG)
    config["cells"]["screen_share"] = 0.5
    with pytest.raises(liberty.LibertyError, match="built under another configuration"):
        writer.write_library(config, kit, case[1], case[0] / "liberty", CELL, CORNER)


def test_cell_and_sigma_records_of_other_models_fail(kit, case):
    path = case[1] / CORNER / f"{CELL}.sigma.json"
    data = json.loads(path.read_text())
    data["inputs"]["models"]["sky130_fd_pr__nfet_01v8.toml"] = "c" * 64
    path.write_text(json.dumps(data))
    with pytest.raises(liberty.LibertyError, match="name other device models"):
        build(kit, case)
