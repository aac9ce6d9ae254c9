# ---------------------------------------------------------------------------
#  test_jobs.py            job keys, seeds and kept results
# ---------------------------------------------------------------------------

from zevar import jobs

CALLS = []


def square(folder, value):
    CALLS.append(value)
    return {"square": value * value}


def test_seed_follows_names_only():
    # sha256 of "proof/dfxtp_1/3" begins b0cf778, which is 185399160, plus one
    assert jobs.seed_of("proof", "dfxtp_1", 3) == 185399161
    assert jobs.seed_of("proof", "dfxtp_1", 3) == jobs.seed_of("proof", "dfxtp_1", 3)
    assert jobs.seed_of("proof", "dfxtp_1", 3) != jobs.seed_of("proof", "dfxtp_1", 4)
    assert jobs.seed_of("a", "bc") != jobs.seed_of("ab", "c")


def test_key_changes_with_arguments():
    one = jobs.Job("t", "x", square, {"value": 2})
    two = jobs.Job("t", "x", square, {"value": 3})
    assert one.key() != two.key()
    assert one.key() == jobs.Job("t", "x", square, {"value": 2}).key()
    # first 24 hex digits of the sha256 of the sorted JSON
    # {"arguments": {"value": 2}, "function": "test_jobs.square", "name": "x", "stage": "t"}
    assert one.key() == "7bdf3638dd0d99d809d3f35e"


def test_finished_jobs_are_read_back_not_rerun(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(jobs, "BUILD", tmp_path)
    monkeypatch.setenv("ZEVAR_WORKERS", "1")
    CALLS.clear()
    batch = [jobs.Job("t", f"j{v}", square, {"value": v}) for v in (1, 2, 3)]
    first = jobs.run_jobs(batch, "first", limit=2)
    assert CALLS == [1, 2] and first[2] is None
    second = jobs.run_jobs(batch, "second")
    assert CALLS == [1, 2, 3]
    assert [r["square"] for r in second] == [1, 4, 9]
    assert "simulations" in capsys.readouterr().out
