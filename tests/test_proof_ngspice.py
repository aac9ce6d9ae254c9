# ---------------------------------------------------------------------------
#  test_proof_ngspice.py   a small proof Monte Carlo in ngspice
# ---------------------------------------------------------------------------

import json
import sys
from pathlib import Path

import numpy as np
import pytest

from zevar import config as configuration
from zevar import interpolate, jobs, liberty, ngspice
from zevar.cells import clock_to_q, grid
from zevar.kit import Kit, cards
from zevar.liberty import writer
from zevar.proof import compare, deck, montecarlo, paired, points, verdicts

from conftest import copy_case_records, restamp_sigma

sys.path.insert(0, str(Path(__file__).resolve().parent / "cases"))
import proof_pairs  # noqa: E402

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
    # Point B of the case grid lies where the case's hand-made nominal
    # tables are far from the netlist, so this test proves point A alone.
    build = tmp_path / "build"
    monkeypatch.setattr(jobs, "BUILD", build)
    monkeypatch.setenv("ZEVAR_WORKERS", "2")
    monkeypatch.delitem(points.POINTS, "B")
    pending_path = tmp_path / "pending"
    pending_path.write_text("")
    copy_case_records(build / "cells")
    move_nominal_to_point_a(build / "cells" / CORNER / f"{CELL}.json")
    proof_pairs.add_pairs(build / "cells", clock_to_q.QUANTITIES)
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

    # draws read back
    check_draws(kit, point)
    check_prediction_by_hand(kit, config, build, point)
    check_draws_by_a_second_simulation(tmp_path, kit, config, folders, point)


def check_draws(kit, point):
    # Every transistor at its netlist size; without a draw the model copy
    # holds the kit card's value; each draw moves its parameter by a
    # plausible number of the kit's sigmas, and no two copies alike.
    sizes = {t.name: (t.w_um, t.l_um) for t in kit.transistors(CELL)}
    assert {name: tuple(size) for name, size in point["geometry"].items()} == \
        pytest.approx(sizes, abs=1e-9)
    special = cards.device_text(kit, "tt", "sky130_fd_pr__special_nfet_01v8")
    for target in ("toxe", "vth0", "voff"):
        assert point["nominal_draws"]["X1"][target] == \
            pytest.approx(special.card_value(target, 0.36, 0.15), rel=1e-9)
    for transistor, targets in point["nominal_draws"].items():
        device = next(t.device for t in kit.transistors(CELL) if t.name == transistor)
        text = cards.device_text(kit, "tt_mm", device)
        for draw in text.draws():
            values = [v for entry in point["decks"] for v in entry["draws"][transistor][draw.target]]
            z = (np.array(values) - targets[draw.target]) / text.sigma(draw, *sizes[transistor])
            assert len(set(values)) == 4 and np.all(np.abs(z) < 6.0)


def check_prediction_by_hand(kit, config, build, point):
    # t_nom + sum of s dp for copy 0 of deck 0, with each sensitivity from
    # the case's own formula at the point
    found = montecarlo.read(montecarlo.montecarlo_path(CORNER, CELL), CELL, CORNER,
                            "CLK_rise_Q", config["proof"])["A"]
    record = paired.read_record(build / "cells", CORNER, CELL)
    terms = paired.terms(kit, "tt_mm", paired.delay_model(record), found)
    draws = {"X18 Vfb": ("X18", "vth0"), "X18 tox": ("X18", "toxe"),
             "X23 Vfb": ("X23", "delvto"), "X4 Vfb": ("X4", "delvto")}
    for number, quantity in enumerate(clock_to_q.QUANTITIES):
        hand = point["nominal"][quantity]
        for pair, (transistor, target) in draws.items():
            s = proof_pairs.sensitivity(pair, number, point["slew_ns"], point["load_ff"])
            hand += s * (point["decks"][0]["draws"][transistor][target][0]
                         - point["nominal_draws"][transistor][target])
        predicted = paired.prediction(quantity, found.point.name,
                                      (found.point.slew_ns, found.point.load_ff),
                                      paired.delay_model(record), terms, found).predicted
        assert predicted[0] == pytest.approx(hand, rel=1e-12)


def check_draws_by_a_second_simulation(tmp_path, kit, config, folders, point):
    # The nominal section with deck 0's read-back draws set by alter and
    # altermod must measure what the Monte Carlo deck measured.
    vectors = deck.draw_vectors(kit, "tt_mm", CELL, 2)
    lines = []
    for transistor, entry in vectors.items():
        for target, per_copy in entry["draws"].items():
            for copy, vector in enumerate(per_copy):
                value = point["decks"][0]["draws"][transistor][target][copy]
                if ":" in vector:
                    model = vector[1:vector.index("[")]
                    lines.append(f"altermod {model} {target} = {value!r}")
                else:
                    lines.append(f"alter {vector} = {value!r}")
    measure = deck.measure_settings(config)
    library = liberty.read(folders.candidate / CORNER / f"{CELL}.lib")
    centers = {q: library.lookup_ns(CELL, "Q", "CLK", q, point["slew_ns"], point["load_ff"])
               for q in clock_to_q.QUANTITIES}
    timing = clock_to_q.Timing(point["slew_ns"], measure["settle_ns"], measure["step_ns"])
    times = grid.time_grid(timing, grid.copy_edges(centers), measure["grid"])
    text = clock_to_q.deck(kit, CELL, {"clock": "CLK", "data": "D", "output": "Q"}, 25, 1.8,
                           "tt", timing, [point["load_ff"]] * 2, [lines], grid_ns=times,
                           trtol=measure["trtol"], keep_plots=False)
    rows = clock_to_q.read(ngspice.run(text, tmp_path / "second", "second"), 1, 2, 1.8)[0]
    for copy, row in enumerate(rows):
        for quantity, value in row.items():
            measured = point["decks"][0]["values"][quantity][copy]
            assert value == pytest.approx(measured, abs=1e-6)
            # and far from the nominal run, so that a draw set wrongly shows
            assert abs(measured - point["nominal"][quantity]) > 1e-4
