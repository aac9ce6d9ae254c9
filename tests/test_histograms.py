# ---------------------------------------------------------------------------
#  test_histograms.py      error histograms by arc class
# ---------------------------------------------------------------------------

import json
import shutil
from pathlib import Path

import pytest

from zevar.proof import ProofError, histograms, verdicts
from zevar.proof.histograms import Error

ROOT      = Path(__file__).resolve().parent.parent
CASES     = ROOT / "tests" / "cases"
REFERENCE = CASES / "histogram_reference.csv"
VERDICTS  = CASES / "histogram_verdicts"
CELL, CORNER = "sky130_fd_sc_hd__dfxtp_1", "tt_025C_1v80"
HEADER    = "cell,arc,timing_type,table,index,own_ps,kit_ps\n"
ROW       = "sky130_fd_sc_hd__dfxtp_1,CLK-Q,rising_edge,cell_rise,0 0,105,100\n"


def counts(members):
    return [(low, high, count) for low, high, count in histograms.bins(
        [member.value for member in members])]


def by_class(errors, error):
    return {name: members for (kind, name), members in histograms.grouped(errors).items()
            if kind == error}


def reference(tmp_path, text):
    path = tmp_path / "reference.csv"
    path.write_text(text)
    return path


# ===========================================================================
#  Arc classes
# ===========================================================================

@pytest.mark.parametrize("timing, table, name", [
    ("rising_edge",     "cell_rise",       "clock-to-Q"),
    ("falling_edge",    "cell_fall",       "clock-to-Q"),
    ("rise",            "cell_fall",       "clock-to-Q"),
    ("rising_edge",     "rise_transition", "transition"),
    ("setup_rising",    "rise_constraint", "setup"),
    ("hold_falling",    "fall_constraint", "hold"),
    ("recovery_rising", "rise_constraint", "recovery and removal"),
    ("removal_rising",  "rise_constraint", "recovery and removal"),
    ("combinational",   "cell_rise",       "combinational"),
    ("",                "cell_rise",       "combinational"),
    ("clock_gating",    "cell_rise",       "clock gating"),
])
def test_class_follows_the_row(timing, table, name):
    assert histograms.arc_class(timing, table) == name


@pytest.mark.parametrize("arc, timing", [
    ("CLK_rise_Q",                "rise"),
    ("RESET_B_recovery_rise_CLK", "recovery_rise"),
])
def test_timing_of_a_verdict_arc(arc, timing):
    assert histograms.verdict_timing(arc) == timing


def test_arc_without_a_timing_word_fails():
    with pytest.raises(ProofError, match="names no timing"):
        histograms.verdict_timing("CLK_Q")


# ===========================================================================
#  Bins
# ===========================================================================

def test_bins_by_hand():
    assert histograms.bins([4.0, -4.0, 1.9]) == [(-4.0, -2.0, 1), (-2.0, 0.0, 0),
                                                  (0.0, 2.0, 1), (2.0, 4.0, 0), (4.0, 6.0, 1)]


def test_a_value_on_an_edge_falls_in_the_upper_bin():
    assert histograms.bins([3.999999]) == [(2.0, 4.0, 1)]
    assert histograms.bins([4.0]) == [(4.0, 6.0, 1)]
    assert histograms.bins([-2.0]) == [(-2.0, 0.0, 1)]
    assert histograms.bins([-2.000001]) == [(-4.0, -2.0, 1)]


def test_no_values_fail():
    with pytest.raises(ProofError, match="no values"):
        histograms.bins([])


# ===========================================================================
#  Nominal against the kit
# ===========================================================================

def test_nominal_bins_of_the_case_by_hand():
    classes = by_class(histograms.nominal_errors(histograms.read_reference(REFERENCE)),
                       "nominal")
    assert list(classes) == ["clock-to-Q", "hold", "setup", "transition"]
    # +5, -3, +5.5, -10 (on an edge), -5 (dfrtp_4)
    assert counts(classes["clock-to-Q"]) == [
        (-10.0, -8.0, 1), (-8.0, -6.0, 0), (-6.0, -4.0, 1), (-4.0, -2.0, 1), (-2.0, 0.0, 0),
        (0.0, 2.0, 0), (2.0, 4.0, 0), (4.0, 6.0, 2)]
    # +2 and -1
    assert counts(classes["transition"]) == [(-2.0, 0.0, 1), (0.0, 2.0, 0), (2.0, 4.0, 1)]
    # +3 ps and +5 ps, since one kit value is zero
    assert counts(classes["hold"]) == [(2.0, 4.0, 1), (4.0, 6.0, 1)]
    assert {member.unit for member in classes["hold"]} == {"ps"}
    assert counts(classes["setup"]) == [(10.0, 12.0, 1)]
    assert {member.unit for member in classes["setup"]} == {"%"}


def test_summary_of_the_case_by_hand():
    classes = by_class(histograms.nominal_errors(histograms.read_reference(REFERENCE)),
                       "nominal")
    found = histograms.summary(classes["clock-to-Q"])
    assert (found.rows, found.cells) == (5, 2)
    assert (found.median, found.absolute) == (-3.0, 5.0)
    assert (found.least, found.greatest) == (-10.0, 5.5)
    assert found.passed is None


@pytest.mark.parametrize("values", [(-3.0, 5.0), (5.0, -3.0)])
def test_least_and_greatest_in_either_order(values):
    members = [Error("nominal", "clock-to-Q", CELL, value, "%") for value in values]
    found = histograms.summary(members)
    assert (found.least, found.greatest, found.median) == (-3.0, 5.0, 1.0)


@pytest.mark.parametrize("kit, unit", [("0.001", "%"), ("0", "ps"), ("-0.001", "ps")])
def test_a_kit_value_at_or_under_zero_counts_the_class_in_ps(tmp_path, kit, unit):
    path = reference(tmp_path, HEADER + ROW +
                     f"sky130_fd_sc_hd__dfxtp_1,CLK-Q,rising_edge,cell_rise,0 1,1,{kit}\n")
    found = histograms.nominal_errors(histograms.read_reference(path))
    assert {member.unit for member in found} == {unit}


# ===========================================================================
#  Garbled reference tables
# ===========================================================================

def test_missing_reference_fails(tmp_path):
    with pytest.raises(ProofError, match="is missing: run signoff"):
        histograms.read_reference(tmp_path / "reference.csv")


@pytest.mark.parametrize("text, message", [
    ("", "is empty"),
    (HEADER, "holds no entry"),
    (HEADER.replace(",kit_ps", ""), "lacks the columns kit_ps"),
    (HEADER.replace("own_ps", "own"), "lacks the columns own_ps"),
    (HEADER + ROW.replace(",105,", ",fast,"), "line 2: own_ps 'fast' is not a number"),
    (HEADER + ROW.replace(",100\n", ",nan\n"), "line 2: kit_ps 'nan' is not finite"),
    (HEADER + ROW.replace(",105,100", ",105"), "line 2: 6 fields under a header of 7"),
    (HEADER + ROW.replace("CLK-Q", ""), "line 2: arc is empty"),
    (HEADER + ROW + ROW, "line 3: entry .* is given twice"),
])
def test_garbled_reference_fails(tmp_path, text, message):
    with pytest.raises(ProofError, match=message):
        histograms.read_reference(reference(tmp_path, text))


def test_reference_that_is_not_text_fails(tmp_path):
    path = tmp_path / "reference.csv"
    path.write_bytes(b"\xff\xfe\x00garbage")
    with pytest.raises(ProofError, match="is not text"):
        histograms.read_reference(path)


# ===========================================================================
#  Sigma against Monte Carlo
# ===========================================================================

def test_sigma_bins_of_the_case_by_hand():
    classes = by_class(histograms.sigma_errors(histograms.read_verdicts(VERDICTS)), "sigma")
    assert list(classes) == ["clock-to-Q", "transition"]
    # +4.5, -9.0, -3.2, +9.1
    assert counts(classes["clock-to-Q"]) == [
        (-10.0, -8.0, 1), (-8.0, -6.0, 0), (-6.0, -4.0, 0), (-4.0, -2.0, 1), (-2.0, 0.0, 0),
        (0.0, 2.0, 0), (2.0, 4.0, 0), (4.0, 6.0, 1), (6.0, 8.0, 0), (8.0, 10.0, 1)]
    # +5.0, -3.3, -1.5, +5.3
    assert counts(classes["transition"]) == [
        (-4.0, -2.0, 1), (-2.0, 0.0, 1), (0.0, 2.0, 0), (2.0, 4.0, 0), (4.0, 6.0, 2)]
    found = histograms.summary(classes["clock-to-Q"])
    assert (found.rows, found.cells, found.passed) == (4, 1, 3)


def test_missing_verdicts_fail(tmp_path):
    with pytest.raises(ProofError, match="no verdicts file under"):
        histograms.read_verdicts(tmp_path)


def copy_verdicts(tmp_path):
    folder = tmp_path / "liberty"
    shutil.copytree(VERDICTS, folder)
    return folder, folder / CORNER / f"{CELL}{verdicts.SUFFIX}"


def test_garbled_verdicts_fail(tmp_path):
    folder, path = copy_verdicts(tmp_path)
    path.write_text(path.read_text()[:200])
    with pytest.raises(verdicts.VerdictsError, match="cannot be read"):
        histograms.read_verdicts(folder)


def test_monte_carlo_sigma_of_zero_fails(tmp_path):
    folder, path = copy_verdicts(tmp_path)
    record = json.loads(path.read_text())
    record["verdicts"][0]["sigma_mc_ns"] = 0.0
    path.write_text(json.dumps(record))
    with pytest.raises(ProofError, match="Monte Carlo sigma of 0.0 ns"):
        histograms.sigma_errors(histograms.read_verdicts(folder))


# ===========================================================================
#  Report and figures
# ===========================================================================

def few(count):
    return [Error("sigma", "clock-to-Q", CELL, 1.0, "%", True) for _ in range(count)]


def test_few_rows_are_said_under_the_limit():
    assert histograms._few_rows(few(histograms.FEW_ROWS - 1), "sigma")
    assert histograms._few_rows(few(histograms.FEW_ROWS), "sigma") == []


def test_build_writes_report_and_small_figures(tmp_path):
    from matplotlib.image import imread
    reports = tmp_path / "reports"
    reports.mkdir()
    (reports / "histogram_sigma_gone.png").write_bytes(b"old")
    written = histograms.build(VERDICTS, REFERENCE, reports, "abc1234")
    names = sorted(path.name for path in written)
    assert names == ["histogram_nominal_clock_to_q.png", "histogram_nominal_hold.png",
                     "histogram_nominal_setup.png", "histogram_nominal_transition.png",
                     "histogram_sigma_clock_to_q.png", "histogram_sigma_transition.png",
                     "histograms.md"]
    assert not (reports / "histogram_sigma_gone.png").exists()
    assert imread(reports / "histogram_sigma_clock_to_q.png").shape[:2] == (240, 320)
    text = (reports / "histograms.md").read_text()
    assert "made by `zevar histograms` at commit abc1234" in text
    assert "too few rows to show the shape of a distribution" in text
    # |+4.5|, |-9.0|, |+5.0|, |-3.3|, |-3.2|, |+9.1|, |-1.5|, |+5.3|
    assert "Over all 8 rows of sigma_POV against sigma_MC, the median absolute error is " \
           "4.75 %." in text
    assert "Over all 10 rows of nominal" not in text
    assert "| -10 to -8 | 1    |" in text
    assert "![sigma_POV against sigma_MC, clock-to-Q](histogram_sigma_clock_to_q.png)" in text


def test_build_with_a_missing_reference_writes_nothing(tmp_path):
    reports = tmp_path / "reports"
    with pytest.raises(ProofError, match="is missing"):
        histograms.build(VERDICTS, tmp_path / "reference.csv", reports, "abc1234")
    assert not reports.exists()
