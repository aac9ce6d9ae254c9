# ---------------------------------------------------------------------------
#  test_ngspice.py         runner children end with their worker
# ---------------------------------------------------------------------------

import subprocess

import pytest

from zevar import jobs, ngspice


def test_ngspice_dies_with_its_worker(tmp_path, monkeypatch):
    seen = {}

    def record(arguments, **options):
        seen.update(options)
        return subprocess.CompletedProcess(arguments, 0, "v = 1\n", "")
    monkeypatch.setattr(ngspice.shutil, "which", lambda name: "/bin/ngspice")
    monkeypatch.setattr(ngspice.subprocess, "run", record)
    assert ngspice.run("* deck\n.end\n", tmp_path)["v"] == [1.0]
    assert seen["preexec_fn"] is jobs.die_with_parent


def test_a_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(ngspice.shutil, "which", lambda name: None)
    with pytest.raises(ngspice.NgspiceError, match="ngspice is not on PATH"):
        ngspice.run("* deck\n.end\n", tmp_path)
