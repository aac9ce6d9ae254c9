# ---------------------------------------------------------------------------
#  test_propagate.py       sum of variances on the refined grid
# ---------------------------------------------------------------------------

import copy
import json
import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from zevar import interpolate
from zevar.cells import propagate, record
from zevar.cells.clock_to_q import QUANTITIES
from zevar.cells.propagate import PropagationError
from zevar.cells.record import RecordError
from zevar.devices.models import ModelError

ROOT = Path(__file__).resolve().parent.parent
MODELS = ROOT / "tests" / "cases" / "cell_models"
CELL, CORNER = "sky130_fd_sc_hd__dfxtp_1", "tt_025C_1v80"

SLEWS = np.array(interpolate.log_axis(0.01, 1.5, 7))
LOADS = np.array(interpolate.log_axis(0.5, 142.0, 7))
POINT_A = (0.035, interpolate.point_in_interval(LOADS, 1, 0.30))
POINT_B = (1.25, interpolate.point_in_interval(LOADS, 5, 0.75))


def quadrature_terms(slew, load):
    # Terms in ps of a known surface, with a clock-path term that grows with
    # slew, a driver term that grows with load, and smaller ones.
    return np.array([2.5 + 45.0 * slew + 0.0 * load,
                     1.0 + 1.0 * load + 0.0 * slew,
                     2.0 + 0.0 * slew + 0.0 * load,
                     0.5 + 10.0 * slew + 0.05 * load,
                     0.3 + 0.0 * slew + 0.0 * load])


DEVICE_SIGMAS = np.array([0.05, 0.02, 0.03, 0.015, 0.01])


def surface_sensitivities():
    slew, load = np.meshgrid(SLEWS, LOADS, indexing="ij")
    return quadrature_terms(slew, load) / DEVICE_SIGMAS[:, None, None]


# ===========================================================================
#  Sum of variances
# ===========================================================================

def test_variances_add_and_sigmas_do_not():
    variance = propagate.arc_variance([[3.0], [4.0]], [1.0, 1.0])
    assert math.sqrt(variance[0]) == pytest.approx(5.0)


def test_a_term_is_sensitivity_times_its_own_sigma():
    variance = propagate.arc_variance([[2.0], [10.0]], [3.0, 0.5])
    assert variance[0] == pytest.approx(6.0 ** 2 + 5.0 ** 2)


def test_sign_of_a_sensitivity_does_not_matter():
    assert propagate.arc_variance([[-3.0], [4.0]], [1.0, 1.0])[0] == pytest.approx(25.0)


def test_sensitivities_and_sigmas_must_pair_up():
    with pytest.raises(PropagationError, match="2 sensitivities against 1 sigmas"):
        propagate.arc_variance([[1.0], [2.0]], [1.0])


# ===========================================================================
#  Refined grid on a known quadrature surface
# ===========================================================================

@pytest.mark.parametrize("point", [POINT_A, POINT_B], ids=["A", "B"])
def test_refined_sigma_holds_the_proof_points_to_one_percent(point):
    fine = propagate.refined_sigma(SLEWS, LOADS, surface_sensitivities(), DEVICE_SIGMAS)
    value = interpolate.bilinear(interpolate.refine(SLEWS), interpolate.refine(LOADS), fine,
                                 *point)
    truth = math.sqrt(np.sum(quadrature_terms(*point) ** 2))
    assert abs(value / truth - 1.0) <= 0.01


@pytest.mark.parametrize("point", [POINT_A, POINT_B], ids=["A", "B"])
def test_sigma_interpolated_on_the_simulated_grid_misses_that_bound(point):
    # The same surface read from sigma on the 7x7 grid is more than 1 % high,
    # which is why the root sum of squares is taken on the refined grid.
    coarse = np.sqrt(propagate.arc_variance(surface_sensitivities(), DEVICE_SIGMAS))
    value = interpolate.bilinear(SLEWS, LOADS, coarse, *point)
    truth = math.sqrt(np.sum(quadrature_terms(*point) ** 2))
    assert value / truth - 1.0 > 0.01


def test_points_of_the_simulated_grid_keep_their_exact_sigma():
    fine = propagate.refined_sigma(SLEWS, LOADS, surface_sensitivities(), DEVICE_SIGMAS)
    for i, slew in enumerate(SLEWS):
        for j, load in enumerate(LOADS):
            truth = math.sqrt(np.sum(quadrature_terms(slew, load) ** 2))
            assert fine[2 * i, 2 * j] == pytest.approx(truth, rel=1e-12)


# ===========================================================================
#  Files
# ===========================================================================

PAIRS = [
    {"transistor": "X18", "device": "sky130_fd_pr__nfet_01v8", "parameter": "Vfb",
     "handle": "delvto", "unit": "V", "sigma": 0.0554463, "w_um": 0.42, "l_um": 0.15,
     "base": None},
    {"transistor": "X12", "device": "sky130_fd_pr__special_nfet_01v8", "parameter": "voff",
     "handle": "voff", "unit": "V", "sigma": 0.0301232, "w_um": 0.36, "l_um": 0.15,
     "base": -0.20753},
]


# handles the kit draws, as the device stage reads them from the kit
DRAWN = {"sky130_fd_pr__nfet_01v8":         ["delvto"],
         "sky130_fd_pr__special_nfet_01v8": ["delvto", "toxe", "voff"]}


def write_cell(folder, change=None):
    # a small cell file with two pairs on a 3x3 grid, in ns per volt
    slews, loads = [0.01, 0.1, 1.5], [0.5, 10.0, 140.0]
    first = [[0.045, 0.046, 0.047], [0.10, 0.11, 0.12], [1.30, 1.31, 1.33]]
    second = [[0.002, 0.004, 0.009], [0.003, 0.005, 0.010], [0.004, 0.006, 0.012]]
    data = {"generator": "zevar cells (zevar.cells.stage)", "cell": CELL, "corner": CORNER,
            "kit": "sky130A", "section": "tt", "temp_c": 25, "vdd": 1.8,
            "inputs": {"kit": {"sky130A:section tt": "a" * 64}},
            "slews_ns": slews, "loads_ff": loads, "pairs": copy.deepcopy(PAIRS),
            "sensitivities": {q: copy.deepcopy([first, second]) for q in QUANTITIES}}
    if change:
        change(data)
    path = Path(folder) / CORNER / f"{CELL}.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(data))
    return data


def test_build_matches_a_hand_sum_at_a_grid_point(tmp_path):
    data = write_cell(tmp_path)
    found = propagate.build(tmp_path, MODELS, CELL, CORNER, DRAWN)
    # by hand at slew 0.1 ns, load 10 fF, with the device sigmas of the models
    vfb = 3.356e-3 * 0.992 * 0.965 * 0.999 / math.sqrt(0.42 * 0.15) \
        * (1 + 0.064 / 0.992 / 0.15) * (1 + 0.245 / 0.965 / 0.42) \
        * (1 + 0.056 / 0.999 / (0.42 * 0.15))
    voff = 0.007 / math.sqrt(0.36 * 0.15)
    hand = math.sqrt((0.11 * vfb) ** 2 + (0.005 * voff) ** 2)
    assert found.sigma["cell_rise"][2][2] == pytest.approx(hand, rel=1e-6)
    assert found.sigma_by_pair == pytest.approx([vfb, voff], rel=1e-6)
    written = json.loads((tmp_path / CORNER / f"{CELL}.sigma.json").read_text())
    assert len(written["slews_ns"]) == 5 and written["loads_ff"][1] == pytest.approx(5.25)
    assert data["slews_ns"] == written["slews_ns"][0::2]


def test_build_between_grid_points_interpolates_sensitivities_not_sigma(tmp_path):
    write_cell(tmp_path)
    found = propagate.build(tmp_path, MODELS, CELL, CORNER, DRAWN)
    vfb, voff = found.sigma_by_pair
    # midpoint in both axes of the last cell
    first = (0.11 + 0.12 + 1.31 + 1.33) / 4
    second = (0.005 + 0.010 + 0.006 + 0.012) / 4
    hand = math.sqrt((first * vfb) ** 2 + (second * voff) ** 2)
    assert found.sigma["fall_transition"][3][3] == pytest.approx(hand, rel=1e-9)


def test_the_sigma_record_reads_back_beside_its_cell_record(tmp_path):
    write_cell(tmp_path)
    found = propagate.build(tmp_path, MODELS, CELL, CORNER, DRAWN)
    read = record.read(tmp_path, CORNER, CELL, propagated=True)
    assert read.sigma_slews_ns.tolist() == found.slews_ns.tolist()
    assert read.sigma["cell_fall"].tolist() == found.sigma["cell_fall"].tolist()


def test_a_missing_cell_file_fails(tmp_path):
    with pytest.raises(RecordError, match="run the cell stage"):
        propagate.build(tmp_path, MODELS, CELL, CORNER, DRAWN)


def test_a_garbled_cell_file_fails(tmp_path):
    path = tmp_path / CORNER / f"{CELL}.json"
    path.parent.mkdir(parents=True)
    path.write_text('{"cell": "sky130_fd_sc_hd__dfxtp_1", "slews_ns": [0.01,')
    with pytest.raises(RecordError, match="cannot be read"):
        propagate.build(tmp_path, MODELS, CELL, CORNER, DRAWN)


@pytest.mark.parametrize("change, message", [
    (lambda d: [d.pop("pairs"), d.pop("sensitivities")], "lacks the key 'pairs'"),
    (lambda d: d.pop("pairs"), "sensitivities have no pairs beside them"),
    (lambda d: d["sensitivities"]["cell_fall"].pop(), "shape"),
    (lambda d: d["sensitivities"]["cell_rise"][0][0].__setitem__(0, float("nan")), "finite"),
    (lambda d: d.__setitem__("corner", "tt_125C_1v80"), "holds"),
])
def test_an_incomplete_cell_file_fails(tmp_path, change, message):
    write_cell(tmp_path, change)
    with pytest.raises(RecordError, match=message):
        propagate.build(tmp_path, MODELS, CELL, CORNER, DRAWN)


def test_a_missing_device_model_fails(tmp_path):
    models = tmp_path / "models"
    shutil.copytree(MODELS, models)
    (models / "sky130_fd_pr__special_nfet_01v8.toml").unlink()
    write_cell(tmp_path)
    with pytest.raises(ModelError, match="missing"):
        propagate.build(tmp_path, models, CELL, CORNER, DRAWN)


def test_a_model_that_steps_another_handle_fails(tmp_path):
    def other_handle(data):
        data["pairs"][0]["handle"] = "mulu0"
    write_cell(tmp_path, other_handle)
    with pytest.raises(PropagationError, match="handle"):
        propagate.build(tmp_path, MODELS, CELL, CORNER, DRAWN)


def test_share_with_no_kit_draw_by_hand(tmp_path):
    # Without voff among the kit's draws, X12 voff carries the greatest share
    # at the largest slew and load: 0.012² voff² / (1.33² vfb² + 0.012² voff²).
    write_cell(tmp_path)
    drawn = dict(DRAWN, sky130_fd_pr__special_nfet_01v8=["delvto", "toxe"])
    found = propagate.build(tmp_path, MODELS, CELL, CORNER, drawn)
    vfb, voff = found.sigma_by_pair
    shares = [(s2 * voff) ** 2 / ((s1 * vfb) ** 2 + (s2 * voff) ** 2)
              for s1, s2 in ((0.045, 0.002), (1.33, 0.012), (0.047, 0.009),
                             (0.0455, 0.0055), (0.10, 0.003))]
    assert found.undrawn_pairs == ["X12 voff"]
    assert found.undrawn_share["cell_rise"] == pytest.approx(max(shares), rel=1e-9)
    assert propagate.build(tmp_path, MODELS, CELL, CORNER, DRAWN).undrawn_share == {
        q: 0.0 for q in QUANTITIES}


def test_a_device_with_no_list_of_draws_fails(tmp_path):
    write_cell(tmp_path)
    with pytest.raises(PropagationError, match="no list of kit draws for sky130_fd_pr__nfet"):
        propagate.build(tmp_path, MODELS, CELL, CORNER,
                        {"sky130_fd_pr__special_nfet_01v8": ["voff"]})
