# ---------------------------------------------------------------------------
#  test_proof_ngspice.py   a small proof Monte Carlo in ngspice
# ---------------------------------------------------------------------------

import json
import shutil
from pathlib import Path

import numpy as np
import pytest

from zevar import config as configuration
from zevar import interpolate, jobs
from zevar.kit import Kit
from zevar.liberty import writer
from zevar.proof import compare, montecarlo, verdicts

from conftest import copy_case_records, restamp_sigma

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
CELL, CORNER = "sky130_fd_sc_hd__dfxtp_1", "tt_025C_1v80"
# A point of point A's form, slew 0.035 ns and 30 % of load interval 1 to 2
# of the case grid (1.93 fF), on the extracted netlist. Crossings in ns from a
# run with no grid and a largest step of 1 ps.
POINT_A = {"slew_ns": 0.035, "load_ff": 1.93,
           "centers": {"cell_rise": 0.29352, "cell_fall": 0.30486,
                       "rise_transition": 0.03904, "fall_transition": 0.02459}}


def move_nominal_to_point_a(path):
    # The case tables are hand-made and lie up to 115 ps off the extracted
    # netlist's crossings. Each is moved by one constant so that its value at
    # point A is the run's, because the proof centres its time grid there.
    record = json.loads(path.read_text())
    for quantity, center in POINT_A["centers"].items():
        table = np.asarray(record["nominal"][quantity])
        found = interpolate.bilinear(record["slews_ns"], record["loads_ff"], table,
                                     POINT_A["slew_ns"], POINT_A["load_ff"])
        record["nominal"][quantity] = (table + (center - found)).tolist()
    path.write_text(json.dumps(record, indent=1))


@pytest.mark.ngspice
def test_small_montecarlo_runs_keeps_and_reads_back(tmp_path, monkeypatch, capsys):
    # Two decks of two copies on the case Liberty; the case sigma is not a
    # characterisation, so only the plumbing and the figures are judged.
    build = tmp_path / "build"
    monkeypatch.setattr(jobs, "BUILD", build)
    monkeypatch.setenv("ZEVAR_WORKERS", "2")
    pending_path = tmp_path / "pending"
    pending_path.write_text("")
    copy_case_records(build / "cells")
    move_nominal_to_point_a(build / "cells" / CORNER / f"{CELL}.json")
    restamp_sigma(build / "cells")
    config = configuration.load(ROOT / "config" / "library.toml")
    config["proof"].update(samples=4, decks=2, copies=2)
    config["proof"]["delay_a"].update(load_interval=1, load_fraction=0.30)
    kit = Kit("sky130A", netlists=str(ROOT / "netlists" / "{cell}.spice"))
    folders = compare.Folders(tmp_path / "candidate", tmp_path / "liberty",
                              tmp_path / "committed", tmp_path / "reports", build / "cells")
    writer.write_candidate(config, kit, build / "cells",
                           folders.candidate, CELL, CORNER)

    montecarlo.simulate(config, kit, folders.candidate, CELL, CORNER)
    compare.compare(config, kit, folders, CELL, CORNER, pending_path, command="zevar proof")
    record = json.loads(montecarlo.montecarlo_path(CORNER, CELL).read_text())
    point = record["points"]["A"]
    assert point["slew_ns"] == pytest.approx(POINT_A["slew_ns"])
    assert point["load_ff"] == pytest.approx(POINT_A["load_ff"])
    assert len({entry["seed"] for entry in point["decks"]}) == 2
    rise = [v for entry in point["decks"] for v in entry["values"]["cell_rise"]]
    assert len(set(rise)) == 4
    # clock-to-Q rise of dfxtp_1 lies between 0.1 and 0.5 ns at this point
    assert all(0.1 < v < 0.5 for v in rise)
    assert 0.1 < point["nominal"]["cell_rise"] < 0.5
    # the nominal deck on its time grid against the run without one
    for quantity in ("cell_rise", "cell_fall"):
        assert point["nominal"][quantity] == pytest.approx(POINT_A["centers"][quantity],
                                                           abs=1e-4)
    found = verdicts.read(verdicts.path(folders.liberty, CORNER, CELL), CELL, CORNER)
    first = found.path.read_bytes()
    verdict = {v.quantity: v for v in found.verdicts}["cell_rise"]
    assert verdict.sigma_mc_ns == pytest.approx(np.std(rise, ddof=1), rel=1e-12)

    # A second run reads every deck from the cache and writes the same verdicts.
    capsys.readouterr()
    montecarlo.simulate(config, kit, folders.candidate, CELL, CORNER)
    assert "run     0" in capsys.readouterr().out
    compare.compare(config, kit, folders, CELL, CORNER, pending_path, command="zevar proof")
    assert found.path.read_bytes() == first
