# ---------------------------------------------------------------------------
#  test_pending.py         the pending list and its gate rule
# ---------------------------------------------------------------------------

import pytest

from zevar import pending


def write(tmp_path, text):
    path = tmp_path / "pending"
    path.write_text(text)
    return path


def test_rows_are_read_with_their_reasons(tmp_path):
    path = write(tmp_path, "# comment\n\nzevar:liberty:tt_n40C_1v80/present  release 5\n")
    rows = pending.check(path)
    assert rows == [pending.Row("zevar:liberty:tt_n40C_1v80/present", "release 5")]


def test_missing_list_fails(tmp_path):
    with pytest.raises(pending.PendingError, match="missing"):
        pending.read(tmp_path / "pending")


def test_row_without_reason_fails(tmp_path):
    path = write(tmp_path, "zevar:liberty:tt_n40C_1v80/present\n")
    with pytest.raises(pending.PendingError, match="key and a reason"):
        pending.read(path)


@pytest.mark.parametrize("key", [
    "zevar:reference",
    "zevar:reference:tt_025C_1v80",
    "zevar:goals:kit_median_error_tt_025C_1v80_constraints_pct",
    "plan:proof_gate:dfxtp_1",
    "plan:timed_paths",
    "plan:unseen_points:dfxtp_1",     # the proof at unseen points
])
def test_accuracy_gate_on_the_list_fails(tmp_path, key):
    path = write(tmp_path, f"{key}  waiting\n")
    with pytest.raises(pending.PendingError, match="accuracy gate"):
        pending.check(path)


def test_a_name_that_only_contains_a_gate_word_passes(tmp_path):
    path = write(tmp_path, "plan:study:reference_csv_histograms  release 2\n")
    assert len(pending.check(path)) == 1
