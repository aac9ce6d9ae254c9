# ---------------------------------------------------------------------------
#  test_jobs.py            job keys, seeds and kept results
# ---------------------------------------------------------------------------

import json
import os
import shutil
import signal
import subprocess
import sys
import time
from pathlib import Path

import pytest

from zevar import jobs

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(CASES))
import stop_jobs  # noqa: E402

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


def test_key_changes_with_arguments(monkeypatch):
    # the code digest fixed, so that the key is a literal
    monkeypatch.setattr(jobs, "code_digest", lambda module: "code")
    one = jobs.Job("t", "x", square, {"value": 2})
    two = jobs.Job("t", "x", square, {"value": 3})
    assert one.key() != two.key()
    assert one.key() == jobs.Job("t", "x", square, {"value": 2}).key()
    # first 24 hex digits of the sha256 of the sorted JSON {"arguments":
    # {"value": 2}, "code": "code", "function": "test_jobs.square", "name": "x",
    # "stage": "t"}
    assert one.key() == "3f4ba4adc68cdbfb832eb786"


def test_key_changes_with_the_code_of_the_job(tmp_path, monkeypatch):
    # an edited copy of the kit's handle registry is code that every job runs
    job = jobs.Job("t", "x", square, {"value": 2})
    before = job.key()
    package = tmp_path / "zevar"
    shutil.copytree(ROOT / "zevar", package)
    handles = package / "kit" / "handles.py"
    handles.write_text(handles.read_text() + "\n# one more line\n")
    monkeypatch.setattr(jobs, "__file__", str(package / "jobs.py"))
    jobs.code_digest.cache_clear()
    try:
        assert job.key() != before
    finally:
        jobs.code_digest.cache_clear()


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


# ===========================================================================
#  One serialisation
# ===========================================================================

def test_fresh_and_kept_results_read_the_same(tmp_path, monkeypatch):
    # A fresh result comes back through the same JSON as a kept one, so that
    # its keys are sorted either way.
    monkeypatch.setattr(jobs, "BUILD", tmp_path)
    monkeypatch.setenv("ZEVAR_WORKERS", "1")
    batch = stop_jobs.batch(tmp_path / "marks")[:2]
    fresh = jobs.run_jobs(batch, "fresh")
    kept = jobs.run_jobs(batch, "kept")
    assert fresh == kept
    assert list(fresh[0]) == ["a", "b", "square", "value"] == list(kept[0])


def test_one_worker_and_several_write_the_same_bytes(tmp_path, monkeypatch):
    written = {}
    for count in ("1", "3"):
        monkeypatch.setattr(jobs, "BUILD", tmp_path / count)
        monkeypatch.setenv("ZEVAR_WORKERS", count)
        results = jobs.run_jobs(stop_jobs.batch(tmp_path / "marks"), "determinism")
        assert [r["square"] for r in results] == [0, 1, 4, 9] * 2
        folder = tmp_path / count / "cache" / "stop"
        written[count] = {p.name: p.read_bytes() for p in folder.iterdir()}
    assert len(written["1"]) == 8 and written["1"] == written["3"]


@pytest.mark.parametrize("value, message", [("two", "not a whole number"), ("0", "at least 1")])
def test_a_garbled_worker_count_fails(monkeypatch, value, message):
    monkeypatch.setenv("ZEVAR_WORKERS", value)
    with pytest.raises(jobs.JobError, match=message):
        jobs.workers()


def test_an_atomic_write_leaves_no_part_file(tmp_path):
    path = jobs.write_atomic(tmp_path / "deep" / "record.json", "{}")
    assert path.read_text() == "{}"
    assert [p.name for p in path.parent.iterdir()] == ["record.json"]


# ===========================================================================
#  Stop and resume
# ===========================================================================

def alive(pid):
    try:
        os.kill(pid, 0)
    except ProcessLookupError:
        return False
    stat = Path(f"/proc/{pid}/stat")
    return stat.exists() and stat.read_text().split()[2] != "Z"


def wait_for(condition, polls=300):
    # polls of 0.1 s, a bound on a test that must not hang
    for _ in range(polls):
        if condition():
            return True
        time.sleep(0.1)
    return False


def run_driver(build, marks, workers="2"):
    environment = dict(os.environ, ZEVAR_BUILD=str(build), ZEVAR_WORKERS=workers,
                       PYTHONPATH=f"{ROOT}{os.pathsep}{CASES}")
    return subprocess.Popen([sys.executable, str(CASES / "stop_jobs.py"), str(marks)],
                            env=environment, stdout=subprocess.PIPE, text=True)


@pytest.mark.parametrize("stop", [signal.SIGTERM, signal.SIGINT])
def test_a_stopped_run_leaves_no_process_and_resumes_to_the_same_bytes(tmp_path, stop):
    marks = tmp_path / "marks"
    marks.mkdir()
    (marks / "hold").write_text("")
    stopped = tmp_path / "stopped"
    driver = run_driver(stopped, marks)
    cache = stopped / "cache" / "stop"

    # stop once the four quick jobs are kept and two held jobs run
    assert wait_for(lambda: len(list(marks.glob("*.pids"))) == 2
                    and len(list(cache.glob("*.json"))) == 4)
    pids = [int(p) for f in marks.glob("*.pids") for p in f.read_text().split()]
    driver.send_signal(stop)
    driver.communicate(timeout=30)
    assert driver.returncode != 0
    assert wait_for(lambda: not any(alive(pid) for pid in pids)), pids
    assert not list(cache.glob(".*.part"))

    # the rerun runs only the four held jobs
    (marks / "hold").unlink()
    rerun = run_driver(stopped, marks)
    output, _ = rerun.communicate(timeout=60)
    assert rerun.returncode == 0 and "run     4" in output

    clean = tmp_path / "clean"
    whole = run_driver(clean, marks)
    output, _ = whole.communicate(timeout=60)
    assert whole.returncode == 0 and "run     8" in output
    files = {p.name: p.read_bytes() for p in cache.iterdir()}
    assert files == {p.name: p.read_bytes() for p in (clean / "cache" / "stop").iterdir()}


def test_an_unreadable_kept_result_runs_again(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(jobs, "BUILD", tmp_path)
    monkeypatch.setenv("ZEVAR_WORKERS", "1")
    batch = stop_jobs.batch(tmp_path / "marks")[:2]
    jobs.run_jobs(batch, "first")
    batch[0].cache_path().write_text("")
    results = jobs.run_jobs(batch, "again")
    out = capsys.readouterr().out
    assert "quick0 cannot be read; it runs again" in out and "run     1" in out
    assert results[0]["square"] == 0
