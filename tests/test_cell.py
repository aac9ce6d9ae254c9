# ---------------------------------------------------------------------------
#  test_cell.py            cell stage checks without ngspice
# ---------------------------------------------------------------------------

import json
import math
import shutil
from pathlib import Path

import pytest

from zevar import config as configuration
from zevar import ngspice
from zevar.cells import bench, capacitance, clock_to_q, grid, record, sensitivity, stage
from zevar.cells.bench import BenchError, CellError
from zevar.cells.record import Pair
from zevar.devices.models import ModelError
from zevar.kit import Kit, KitError
from zevar.kit.cards import device_text

ROOT = Path(__file__).resolve().parent.parent
MODELS = ROOT / "tests" / "cases" / "cell_models"
CELL = "sky130_fd_sc_hd__dfxtp_1"
PART = configuration.load(ROOT / "config" / "library.toml")["cells"]
GRID = {key: PART[key] for key in grid.GRID_KEYS}

QUANTITIES = clock_to_q.QUANTITIES
QUIET = {"cell_rise": 0.20, "cell_fall": 0.18, "rise_transition": 0.015,
         "fall_transition": 0.011}


def linear_slews(per_ff, offset=0.01, calls=None):
    def evaluate(loads, longest):
        if calls is not None:
            calls.append((list(loads), longest))
        return [offset + per_ff * load for load in loads]
    return evaluate


# ===========================================================================
#  max_capacitance search
# ===========================================================================

def test_search_stops_inside_its_tolerance_under_the_limit():
    calls = []
    found = grid.search_max_capacitance(linear_slews(0.0105, calls=calls), 0.5, 250.0, 1.5,
                                        probes=14, iterations=5, tolerance=0.002)
    truth = (1.5 - 0.01) / 0.0105
    low, high = found["bracket_ff"]
    assert low <= truth < high and high / low - 1 <= 0.002
    assert found["max_capacitance_ff"] == low
    assert found["worst_slew_ns"] <= 1.5
    assert found["iterations"] == len(calls) == 3
    # the first deck has no known slew, later ones the slew at the high end
    assert calls[0][1] is None and calls[1][1] > 1.5


def test_a_load_just_past_the_limit_is_not_max_capacitance():
    # The second iteration puts a probe exactly at 1.5 ns, which is still
    # under the limit, and the next probe up just past it.
    def evaluate(loads, longest):
        return [1.5 + 1e-6 * (load - loads[5]) if longest else 0.006 * load for load in loads]
    found = grid.search_max_capacitance(evaluate, 0.5, 1000.0, 1.5, probes=8, iterations=2,
                                        tolerance=0.5)
    assert found["worst_slew_ns"] == 1.5
    assert found["bracket_ff"][1] > found["max_capacitance_ff"]


def test_the_worst_of_rise_and_fall_slew_counts_in_either_order():
    assert grid.worst_slew({"rise_transition": 1.2, "fall_transition": 1.6}) == 1.6
    assert grid.worst_slew({"rise_transition": 1.6, "fall_transition": 1.2}) == 1.6


def test_a_bracket_whose_high_end_stays_under_the_limit_fails():
    with pytest.raises(CellError, match="search_high_ff"):
        grid.search_max_capacitance(linear_slews(0.001), 0.5, 250.0, 1.5, 14, 5, 0.002)


def test_a_bracket_whose_low_end_is_over_the_limit_fails():
    with pytest.raises(CellError, match="low end"):
        grid.search_max_capacitance(linear_slews(0.0105, offset=1.6), 0.5, 250.0, 1.5,
                                    14, 5, 0.002)


def test_the_search_fails_after_its_counted_iterations():
    with pytest.raises(CellError, match="after 2 iterations"):
        grid.search_max_capacitance(linear_slews(0.0105), 0.5, 250.0, 1.5, 4, 2, 0.002)


def test_a_slew_that_falls_with_load_fails():
    def evaluate(loads, longest):
        return [2.0 if k in (3, 9) else 1.0 for k in range(len(loads))]
    with pytest.raises(CellError, match="does not rise with load"):
        grid.search_max_capacitance(evaluate, 0.5, 250.0, 1.5, 8, 5, 0.002)


def test_grid_axes_end_at_max_capacitance():
    slews, loads = grid.grid_axes(PART, 142.0)
    assert (slews[0], slews[-1], len(slews)) == (0.01, 1.5, 7)
    assert (loads[0], loads[-1], len(loads)) == (0.5, 142.0, 7)


# ===========================================================================
#  Time grid and windows
# ===========================================================================

def test_time_grid_is_fine_around_each_crossing_and_coarse_far_from_it():
    timing = clock_to_q.Timing(0.01, clock_to_q.settle_for(1.5))
    times = grid.time_grid(timing, grid.copy_edges(QUIET), GRID)
    assert times == sorted(times)
    assert all(b - a >= 0.05e-3 - 1e-9 for a, b in zip(times, times[1:]))
    center = timing.clock_half(2) + QUIET["cell_rise"]
    near = [t for t in times if abs(t - center) < 0.005]
    assert max(b - a for a, b in zip(near, near[1:])) <= QUIET["rise_transition"] / 5 + 1e-6
    assert not [t for t in times if timing.clock_half(2) + 1.0 < t < timing.clock_rise(3)]


def widest_step(times, center, reach=0.005):
    # widest gap of the grid across center plus and minus reach
    below = [t for t in times if t <= center - reach]
    above = [t for t in times if t >= center + reach]
    if not (below and above):
        return math.inf
    inside = [t for t in times if below[-1] <= t <= above[0]]
    return max(b - a for a, b in zip(inside, inside[1:]))


def test_each_crossing_is_fine_on_its_own_clock_edge():
    # Q rises after clock edge 2 and falls after edge 3. Delays 0.2 ns apart
    # leave each crossing on the coarse clock path if the edges swap.
    timing = clock_to_q.Timing(0.01, clock_to_q.settle_for(1.5))
    centers = {"cell_rise": 0.20, "cell_fall": 0.40, "rise_transition": 0.015,
               "fall_transition": 0.011}
    times = grid.time_grid(timing, grid.copy_edges(centers), GRID)
    # output slew over 5 window points, plus the 0.05 ps least gap
    assert widest_step(times, timing.clock_half(2) + 0.20) <= 0.015 / 5 + 0.05e-3
    assert widest_step(times, timing.clock_half(3) + 0.40) <= 0.011 / 5 + 0.05e-3


def test_time_grid_refuses_an_edge_with_no_slew():
    timing = clock_to_q.Timing(0.01, 1.0)
    with pytest.raises(CellError, match="no time grid for delay 0.2 ns and slew 0.0 ns"):
        grid.time_grid(timing, [(2, 0.2, 0.0)], GRID)


@pytest.mark.parametrize("share, passes", [(0.999, True), (1.001, False)])
def test_a_crossing_just_past_the_fixed_grid_fails(share, passes):
    timing = clock_to_q.Timing(0.1, 1.0)
    room = grid.margin_ns(timing, QUIET["cell_fall"], GRID)
    moved = dict(QUIET, cell_fall=QUIET["cell_fall"] + share * room)
    if passes:
        grid.check_windows(timing, QUIET, [QUIET, moved], GRID, "case")
    else:
        with pytest.raises(CellError, match="Q fall moved"):
            grid.check_windows(timing, QUIET, [QUIET, moved], GRID, "case")


# ===========================================================================
#  Null step
# ===========================================================================

def gridded_rows(null_shift_ps, pairs=1):
    rows = [[dict(QUIET)]]
    for _ in range(pairs):
        rows += [[dict(QUIET, cell_rise=0.2010)], [dict(QUIET, cell_rise=0.1990)]]
    rows.append([dict(QUIET, cell_fall=QUIET["cell_fall"] + null_shift_ps * 1e-3)])
    return rows


@pytest.mark.parametrize("shift, passes", [(0.0099, True), (-0.0099, True), (0.0101, False),
                                           (-0.0101, False)])
def test_a_null_step_just_past_its_limit_fails(shift, passes):
    timing = clock_to_q.Timing(0.1, 1.0)
    points = [{"load_ff": 1.0, "centers": QUIET}]
    rows = gridded_rows(shift)
    if passes:
        result = sensitivity.read_batches(rows, [None], points, timing, GRID, 0.01)
        assert result[0]["null_ps"] == pytest.approx(abs(shift))
        assert result[0]["plus"][0]["cell_rise"] == 0.2010
        assert result[0]["minus"][0]["cell_rise"] == 0.1990
    else:
        with pytest.raises(CellError, match="null step"):
            sensitivity.read_batches(rows, [None], points, timing, GRID, 0.01)


def test_a_batch_with_transients_missing_fails():
    timing = clock_to_q.Timing(0.1, 1.0)
    points = [{"load_ff": 1.0, "centers": QUIET}]
    with pytest.raises(CellError, match="transients"):
        sensitivity.read_batches(gridded_rows(0.0)[:-1], [None], points, timing, GRID, 0.01)


def test_a_measurement_with_no_crossing_fails():
    values = {"qas0c0": [0.0], "qbs0c0": [1.8], "drs0c0": [2e-10], "srs0c0": [1.5e-11],
              "dfs0c0": [1.8e-10]}
    with pytest.raises(ngspice.NgspiceError, match="sfs0c0"):
        clock_to_q.read(values, 1, 1, 1.8)


# ===========================================================================
#  Screening
# ===========================================================================

@pytest.mark.parametrize("terms, kept", [
    ([900.0, 95.0, 5.0], [0, 1]),          # exactly 99.5 %
    ([900.0, 94.0, 6.0], [0, 1, 2]),       # just past it
])
def test_screen_keeps_pairs_until_they_carry_the_share(terms, kept):
    found, dropped = sensitivity.screen({"cell_rise": [terms]}, 0.995)
    assert found == kept
    assert dropped["cell_rise"] == pytest.approx(sum(terms[2:]) / 1000 if kept == [0, 1] else 0.0)


@pytest.mark.parametrize("corners", [[[10.0, 990.0], [990.0, 10.0]],
                                     [[990.0, 10.0], [10.0, 990.0]]])
def test_screen_keeps_what_any_corner_needs(corners):
    found, dropped = sensitivity.screen({"cell_rise": corners}, 0.995)
    assert found == [0, 1] and dropped["cell_rise"] == 0.0


def test_screen_reports_the_worst_corner_and_quantity_apart():
    terms = {"cell_rise": [[990.0, 6.0, 4.0], [996.0, 2.0, 2.0]],
             "cell_fall": [[998.0, 1.0, 1.0], [999.0, 0.5, 0.5]]}
    found, dropped = sensitivity.screen(terms, 0.995)
    assert found == [0, 1]
    assert dropped["cell_rise"] == pytest.approx(0.004)
    assert dropped["cell_fall"] == pytest.approx(0.001)


def test_screen_of_a_quantity_with_no_variance_fails():
    with pytest.raises(CellError, match="no variance"):
        sensitivity.screen({"cell_rise": [[0.0, 0.0]]}, 0.995)


def test_central_terms_take_half_the_spread():
    result = {"plus": [dict(QUIET, cell_rise=0.2030)], "minus": [dict(QUIET, cell_rise=0.1990)]}
    assert sensitivity.central_terms(result, QUANTITIES)["cell_rise"][0] == pytest.approx(0.0020)


def test_sensitivity_is_the_spread_over_two_sigma():
    # central difference by hand
    vfb = Pair("X18", "sky130_fd_pr__nfet_01v8", "Vfb", "delvto", "V", 0.05, 0.42, 0.15)
    result = {"plus": [dict(QUIET, cell_rise=0.2010)], "minus": [dict(QUIET, cell_rise=0.1990)]}
    found = sensitivity.central_sensitivities(result, [vfb], QUANTITIES)
    # (0.2010 - 0.1990) ns / (2 x 0.05 V) = 0.02 ns/V
    assert found["cell_rise"][0] == pytest.approx(0.02, rel=1e-9)
    assert found["cell_fall"][0] == 0.0


# ===========================================================================
#  Pairs and handles
# ===========================================================================

@pytest.fixture(scope="module")
def kit():
    return Kit("sky130A")


def test_dfxtp_1_has_28_pairs_with_the_case_models(kit):
    pairs = sensitivity.cell_pairs(kit, CELL, MODELS, "tt")
    assert len(pairs) == 28
    x18 = next(p for p in pairs if p.name == "X18 Vfb")
    assert x18.sigma == pytest.approx(0.0554, abs=0.0001) and x18.base is None
    x12 = next(p for p in pairs if p.name == "X12 voff")
    assert x12.base == -0.20753 and x12.sigma == pytest.approx(0.0301, abs=0.0001)


def test_a_missing_device_model_fails(kit, tmp_path):
    shutil.copytree(MODELS, tmp_path / "models")
    (tmp_path / "models" / "sky130_fd_pr__pfet_01v8_hvt.toml").unlink()
    with pytest.raises(ModelError, match="missing"):
        sensitivity.cell_pairs(kit, CELL, tmp_path / "models", "tt")


def test_a_garbled_device_model_fails(kit, tmp_path):
    shutil.copytree(MODELS, tmp_path / "models")
    path = tmp_path / "models" / "sky130_fd_pr__nfet_01v8.toml"
    path.write_text(path.read_text().replace("coefficient = ", "coefficient = = "))
    with pytest.raises(ModelError, match="cannot be read"):
        sensitivity.cell_pairs(kit, CELL, tmp_path / "models", "tt")


def test_an_unknown_kit_fails():
    with pytest.raises(KitError, match="nokit"):
        Kit("nokit")


def test_model_value_reads_both_bins_of_special_nfet(kit):
    special = device_text(kit, "tt", "sky130_fd_pr__special_nfet_01v8")
    for width in (0.36, 0.39):
        assert special.card_value("voff", width, 0.15) == -0.20753


def test_model_value_outside_every_bin_fails(kit):
    special = device_text(kit, "tt", "sky130_fd_pr__special_nfet_01v8")
    with pytest.raises(KitError, match="no model bin"):
        special.card_value("voff", 1.0, 0.15)


def test_model_value_in_a_mismatch_section_fails(kit):
    special = device_text(kit, "tt_mm", "sky130_fd_pr__special_nfet_01v8")
    with pytest.raises(KitError, match="draws mismatch"):
        special.card_value("voff", 0.36, 0.15)


def test_handles_use_alter_for_the_instance_and_altermod_for_the_model():
    vfb = Pair("X18", "sky130_fd_pr__nfet_01v8", "Vfb", "delvto", "V", 0.05, 0.42, 0.15)
    voff = Pair("X12", "sky130_fd_pr__special_nfet_01v8", "voff", "voff", "V", 0.03,
                0.36, 0.15, -0.20753)
    assert sensitivity.nominal_lines([vfb, voff], 0) == [
        "let nominal_0 = @m.xdut0.x18.msky130_fd_pr__nfet_01v8[delvto]",
        "let nominal_1 = -0.20753"]
    assert sensitivity.step_lines(vfb, 0, 0, -1) == [
        "let step_value = nominal_0 - 0.05",
        "alter @m.xdut0.x18.msky130_fd_pr__nfet_01v8[delvto] = step_value"]
    assert sensitivity.restore_lines(voff, 1, 0) == [
        "altermod m.xdut0.x12.msky130_fd_pr__special_nfet_01v8 voff = nominal_1"]


def test_batches_restore_each_pair_before_the_next_and_end_on_a_null_step():
    timing = clock_to_q.Timing(0.1, 1.0)
    pairs = [Pair("X18", "sky130_fd_pr__nfet_01v8", "Vfb", "delvto", "V", 0.05, 0.42, 0.15),
             Pair("X1", "sky130_fd_pr__nfet_01v8", "Vfb", "delvto", "V", 0.04, 0.65, 0.15)]
    points = [{"load_ff": 1.0, "centers": QUIET}, {"load_ff": 2.0, "centers": QUIET}]
    steps = clock_to_q.batches(pairs, points, timing, GRID)
    assert len(steps) == 2 * (2 * len(pairs) + 2)
    assert steps[0][0].startswith("let nominal_0") and "alter cload0 = 1e-15" in steps[0]
    assert steps[3][0] == "alter @m.xdut0.x18.msky130_fd_pr__nfet_01v8[delvto] = nominal_0"
    assert steps[5] == ["alter @m.xdut0.x1.msky130_fd_pr__nfet_01v8[delvto] = nominal_1"]
    assert not any(line.startswith("let nominal") for line in steps[6])


# ===========================================================================
#  Pin capacitance
# ===========================================================================

def test_capacitance_edges_do_not_overlap():
    edges, span, stop = capacitance.schedule(0.1, 1.0)
    starts = sorted(edges.values())
    assert all(b - a == pytest.approx(span) for a, b in zip(starts, starts[1:]))
    assert starts[-1] + span == pytest.approx(stop)


@pytest.mark.parametrize("rise, fall", [(-3.6e-15, 3.6e-15)])
def test_capacitance_is_charge_over_swing_in_pf(rise, fall):
    values = {"charge_clock_rise": [rise], "charge_clock_fall": [fall],
              "charge_data_rise": [2 * rise], "charge_data_fall": [2 * fall]}
    found = capacitance.read(values, {"clock": "CLK", "data": "D"}, 1.8)
    assert found["CLK"] == pytest.approx({"rise": 0.002, "fall": 0.002})
    assert found["D"] == pytest.approx({"rise": 0.004, "fall": 0.004})


def test_charge_of_the_wrong_sign_fails():
    values = {"charge_clock_rise": [3.6e-15], "charge_clock_fall": [3.6e-15],
              "charge_data_rise": [-3.6e-15], "charge_data_fall": [3.6e-15]}
    with pytest.raises(CellError, match="wrong sign"):
        capacitance.read(values, {"clock": "CLK", "data": "D"}, 1.8)


@pytest.mark.parametrize("items, sizes", [(list(range(7)), [3, 4]), (list(range(5)), [2, 3]),
                                          (list(range(4)), [4]), ([], [])])
def test_jobs_split_points_evenly_and_keep_them_all(items, sizes):
    parts = sensitivity.chunks(items, 4)
    assert [len(p) for p in parts] == sizes
    assert [i for p in parts for i in p] == items


@pytest.mark.parametrize("slowest, passes", [(1.5 * 1.002 - 1e-6, True),
                                             (1.5 * 1.002 + 1e-6, False)])
@pytest.mark.parametrize("order", [0, 1])
def test_a_table_slew_just_past_the_limit_and_tolerance_fails(slowest, passes, order):
    rows = [{"rise_transition": 1.49, "fall_transition": 0.6},
            {"rise_transition": 0.6, "fall_transition": slowest}]
    rows = rows if order == 0 else rows[::-1]
    if passes:
        assert grid.check_max_capacitance([0.01, 1.5], rows, 1.5, 0.002) == slowest
    else:
        with pytest.raises(CellError, match="search tolerance"):
            grid.check_max_capacitance([0.01, 1.5], rows, 1.5, 0.002)


# ===========================================================================
#  Bench options of the fixed grid
# ===========================================================================

class PlainKit:
    models_lib = "models.lib"

    def cell_subckt(self, name):
        return ".subckt flop CLK D VGND VNB VPB VPWR Q\n.ends\n"

    def cell_ports(self, name):
        return ["CLK", "D", "VGND", "VNB", "VPB", "VPWR", "Q"]


def test_a_grid_that_does_not_rise_fails():
    timing = clock_to_q.Timing(0.1, 1.0, 0.2)
    with pytest.raises(BenchError, match="rise"):
        clock_to_q.deck(PlainKit(), "flop", {"clock": "CLK", "data": "D", "output": "Q"}, 25, 1.8,
                   "tt", timing, [1.0], [[]], grid_ns=[0.5, 0.5])


def test_a_gridded_deck_saves_only_what_it_measures_and_drops_each_plot():
    timing = clock_to_q.Timing(0.1, 1.0, 0.2)
    text = clock_to_q.deck(PlainKit(), "flop", {"clock": "CLK", "data": "D", "output": "Q"}, 25,
                      1.8, "tt", timing, [1.0, 2.0], [[], []], grid_ns=[0.5, 0.75], trtol=1,
                      keep_plots=False)
    assert ".option reltol=1e-4 trtol=1" in text
    assert "vgrid     grid   0   pwl(0 0 0.500000n 0 0.750000n 0)" in text
    assert "save v(clk) v(d) v(q0) v(q1)" in text
    assert text.count("destroy all") == 2 and "tran 0.05n" in text
    plain = clock_to_q.deck(PlainKit(), "flop", {"clock": "CLK", "data": "D", "output": "Q"}, 25,
                       1.8, "tt", clock_to_q.Timing(0.1, 1.0), [1.0], [[]])
    assert "vgrid" not in plain and "destroy" not in plain and "save" not in plain


# ===========================================================================
#  Bench registry
# ===========================================================================

CONFIG = configuration.load(ROOT / "config" / "library.toml")
ENTRY = configuration.cell(CONFIG, CELL)
# dfxtp_1 with its clock arc alone, for a registry of test benches
CLOCK_ENTRY = dict(ENTRY, arcs=["CLK_rise_Q"])
CLOCK_CONFIG = dict(CONFIG, cell=[CLOCK_ENTRY])


def quiet_bench(name, fills, arc=None):
    # a bench that simulates nothing and fills the given record fields
    return bench.Bench(name=name, template=ROOT / "spice" / "clock_to_q.sp",
                       measures=("cell_rise",), groups=("cell_rise",),
                       run=lambda stage, arc: dict(fills), arc=arc)


@pytest.fixture
def registry(monkeypatch):
    monkeypatch.setattr(bench, "REGISTRY", {})


def test_the_package_serves_the_arc_of_dfxtp_1_and_its_pins():
    chosen = [(served.name, arc) for served, arc in bench.for_cell(ENTRY)]
    assert chosen == [("clock_to_q", "CLK_rise_Q"), ("constraint", "D_setup_hold_CLK_rise"),
                      ("pin_capacitance", None), ("min_pulse_width", None),
                      ("leakage_power", None), ("internal_power", None)]
    assert bench.lookup("clock_to_q").measures == QUANTITIES


def test_each_arc_takes_its_bench_and_every_cell_the_cell_benches(registry):
    arc = bench.register(quiet_bench("arc", {}, arc="{clock}_rise_{output}"))
    pins = bench.register(quiet_bench("pins", {}))
    assert bench.for_cell(CLOCK_ENTRY) == [(arc, "CLK_rise_Q"), (pins, None)]


def test_an_arc_that_no_bench_serves_fails(registry):
    bench.register(quiet_bench("reset", {}, arc="{reset}_fall_{output}"))
    with pytest.raises(BenchError, match="no bench serves arc CLK_rise_Q of sky130_fd_sc_hd"):
        bench.for_cell(CLOCK_ENTRY)


def test_an_arc_that_two_benches_serve_fails(registry):
    bench.register(quiet_bench("first", {}, arc="{clock}_rise_{output}"))
    bench.register(quiet_bench("second", {}, arc="CLK_rise_{output}"))
    with pytest.raises(BenchError, match="served by first and second"):
        bench.for_cell(CLOCK_ENTRY)


def test_a_bench_registered_twice_fails(registry):
    bench.register(quiet_bench("first", {}))
    with pytest.raises(BenchError, match="registered already"):
        bench.register(quiet_bench("first", {}))


def test_an_unknown_bench_fails(registry):
    with pytest.raises(BenchError, match="no bench named nobench"):
        bench.lookup("nobench")
    with pytest.raises(BenchError, match="no bench named nobench"):
        bench.unregister("nobench")


# ===========================================================================
#  Stage
# ===========================================================================

GRID_FIELDS = {"arc": "CLK_rise_Q", "slews_ns": [0.01, 0.1], "loads_ff": [0.5, 10.0],
               "nominal": {"cell_rise": [[0.2, 0.3], [0.25, 0.35]]}}
PIN_FIELDS = {"pin_capacitance": {"CLK": {"rise": 0.002, "fall": 0.0021}},
              "pin_capacitance_slew_ns": 0.1}


def test_the_stage_writes_what_its_benches_fill(registry, kit, tmp_path):
    bench.register(quiet_bench("pins", PIN_FIELDS))
    bench.register(quiet_bench("arc", GRID_FIELDS, arc="{clock}_rise_{output}"))
    made = stage.build(CLOCK_CONFIG, kit, MODELS, tmp_path, CELL, "tt_025C_1v80")
    written = json.loads((tmp_path / "tt_025C_1v80" / f"{CELL}.json").read_text())
    assert list(written) == ["generator", "cell", "corner", "arc", "kit", "section", "temp_c",
                             "vdd", "inputs", "slews_ns", "loads_ff", "pin_capacitance",
                             "pin_capacitance_slew_ns", "nominal"]
    assert sorted(written["inputs"]) == ["benches", "config", "kit", "models", "netlist"]
    assert sorted(written["inputs"]["benches"]) == ["arc", "pins"]
    assert list(written["inputs"]["kit"]) == ["sky130A:section tt"]
    assert written["nominal"] == GRID_FIELDS["nominal"] and made.pairs is None
    assert record.read(tmp_path, "tt_025C_1v80", CELL).capacitance_pf == {"CLK": (0.002, 0.0021)}


@pytest.mark.parametrize("fills, message", [
    ({"pin_capacitance_slew_ns": 0.2}, "fills pin_capacitance_slew_ns of .* filled already"),
    ({"cell": "other"}, "fills cell of .* filled already"),
    ({"leakage_nw": 1.0}, "fills leakage_nw, which the cell record does not hold"),
])
def test_a_field_filled_twice_or_unknown_fails(registry, kit, tmp_path, fills, message):
    bench.register(quiet_bench("pins", PIN_FIELDS))
    bench.register(quiet_bench("arc", dict(GRID_FIELDS, **fills), arc="{clock}_rise_{output}"))
    with pytest.raises(CellError, match=message):
        stage.build(CLOCK_CONFIG, kit, MODELS, tmp_path, CELL, "tt_025C_1v80")


# ===========================================================================
#  Cell record
# ===========================================================================

CORNER = "tt_025C_1v80"
VFB = {"transistor": "X18", "device": "sky130_fd_pr__nfet_01v8", "parameter": "Vfb",
       "handle": "delvto", "unit": "V", "sigma": 0.0554463, "w_um": 0.42, "l_um": 0.15,
       "base": None}


def cell_data():
    table = [[0.25, 0.3], [0.27, 0.32]]
    return {
        "generator": "zevar cells (zevar.cells.stage)", "cell": CELL, "corner": CORNER,
        "arc": "CLK_rise_Q", "kit": "sky130A", "section": "tt", "temp_c": 25, "vdd": 1.8,
        "inputs": {"kit": {"sky130A:section tt": "a" * 64}},
        "slews_ns": [0.01, 1.5], "loads_ff": [0.5, 141.27], "max_capacitance_ff": 141.27,
        "max_capacitance_search": {"iterations": 3},
        "pin_capacitance": {"CLK": {"rise": 0.00203, "fall": 0.00202},
                            "D": {"rise": 0.00181, "fall": 0.00183}},
        "pin_capacitance_slew_ns": 0.1,
        "nominal": {q: [list(row) for row in table] for q in QUANTITIES},
        "nominal_coarse_ps": {q: 0.01 for q in QUANTITIES},
        "pairs": [dict(VFB)],
        "sensitivities": {q: [[[0.1, -0.2], [0.3, 0.4]]] for q in QUANTITIES},
        "screening": {"share": 0.995},
        "null_step_ps": 0.0,
    }


def sigma_data():
    return {
        "generator": "zevar propagate (zevar.cells.propagate)", "cell": CELL,
        "corner": CORNER, "slews_ns": [0.01, 0.755, 1.5], "loads_ff": [0.5, 70.885, 141.27],
        "sigma": {q: [[0.004, 0.005, 0.006] for _ in range(3)] for q in QUANTITIES},
        "pairs": ["X18 Vfb"], "sigma_by_pair": [0.0554463], "undrawn_pairs": [],
        "undrawn_share": {q: 0.0 for q in QUANTITIES},
        "inputs": {"cells": {f"{CELL}.json": "b" * 64}},
    }


def write_record(folder, cell_change=None, sigma_change=None):
    data, sigma = cell_data(), sigma_data()
    for change, entry in ((cell_change, data), (sigma_change, sigma)):
        if change:
            change(entry)
    path = Path(folder) / CORNER / f"{CELL}.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(data, indent=1) + "\n")
    path.with_name(f"{CELL}.sigma.json").write_text(json.dumps(sigma, indent=1) + "\n")
    return path


def test_a_record_read_and_written_again_is_the_same_file(tmp_path):
    path = write_record(tmp_path)
    sigma_path = path.with_name(f"{CELL}.sigma.json")
    before = path.read_bytes(), sigma_path.read_bytes()
    found = record.read(tmp_path, CORNER, CELL, propagated=True)
    record.write(found, tmp_path)
    record.write(found.propagation, tmp_path)
    assert (path.read_bytes(), sigma_path.read_bytes()) == before


def test_a_propagated_record_gives_the_tables_of_the_liberty(tmp_path):
    write_record(tmp_path)
    found = record.read(tmp_path, CORNER, CELL, propagated=True)
    assert found.capacitance_pf == {"CLK": (0.00203, 0.00202), "D": (0.00181, 0.00183)}
    assert found.nominal["cell_fall"].shape == (2, 2) and found.slews_ns[-1] == 1.5
    assert found.sigma_loads_ff[1] == 70.885 and found.sigma["cell_rise"].shape == (3, 3)
    assert found.undrawn_share["cell_rise"] == 0.0 and found.undrawn_pairs == []
    assert found.pairs[0].name == "X18 Vfb" and found.pairs[0].base is None


def test_a_record_read_alone_has_no_sigma(tmp_path):
    write_record(tmp_path)
    with pytest.raises(record.RecordError, match="without its sigma tables"):
        record.read(tmp_path, CORNER, CELL).sigma


@pytest.mark.parametrize("name, message", [("json", "run the cell stage first"),
                                           ("sigma.json", "run the propagation first")])
def test_a_missing_record_fails(tmp_path, name, message):
    write_record(tmp_path).with_name(f"{CELL}.{name}").unlink()
    with pytest.raises(record.RecordError, match=message):
        record.read(tmp_path, CORNER, CELL, propagated=True)


def test_a_garbled_record_fails(tmp_path):
    path = write_record(tmp_path)
    path.write_text(path.read_text()[:-40])
    with pytest.raises(record.RecordError, match="cannot be read"):
        record.read(tmp_path, CORNER, CELL)


def shift_refined(data, share):
    data["slews_ns"][2] *= 1 + share


@pytest.mark.parametrize("cell_change, sigma_change, message", [
    (lambda d: d.pop("vdd"), None, "lacks the key 'vdd'"),
    (lambda d: d.__setitem__("note", "x"), None, "unknown key 'note'"),
    (lambda d: d.__setitem__("corner", "tt_125C_1v80"), None, "holds .* at tt_125C_1v80"),
    (lambda d: d["nominal"]["cell_fall"].pop(), None, r"nominal cell_fall has shape \(1, 2\)"),
    (lambda d: d["nominal"].__setitem__("cell_fall", [[0.2, 0.0], [0.2, 0.3]]), None,
     "nominal cell_fall holds a value that is not positive"),
    (lambda d: d["sensitivities"]["cell_rise"][0][0].__setitem__(0, float("nan")), None,
     "sensitivities cell_rise holds a value that is not finite"),
    (lambda d: d.__setitem__("slews_ns", [0.01, 0.01]), None, "slews_ns does not rise"),
    (lambda d: d.__setitem__("loads_ff", []), None, "loads_ff holds no value"),
    (lambda d: d["pin_capacitance"]["D"].pop("fall"), None, "D is not a rise and a fall"),
    (lambda d: d["pairs"][0].pop("unit"), None, "pairs hold a garbled entry"),
    (lambda d: d.__setitem__("nominal_coarse_ps", [0.01]), None, "nominal_coarse_ps is not a"),
    (None, lambda d: d["sigma"].pop("fall_transition"), "sigma holds .* but undrawn_share"),
    (None, lambda d: d.__setitem__("undrawn_pairs", ["X1 Vfb"]), "X1 Vfb are not pairs"),
    (None, lambda d: d.__setitem__("sigma_by_pair", []), "0 sigmas for 1 pairs"),
    (None, lambda d: shift_refined(d, 2e-6), "refined slews_ns do not hold the simulated"),
])
def test_an_incomplete_or_garbled_record_fails(tmp_path, cell_change, sigma_change, message):
    write_record(tmp_path, cell_change, sigma_change)
    with pytest.raises(record.RecordError, match=message):
        record.read(tmp_path, CORNER, CELL, propagated=True)


@pytest.mark.parametrize("share, passes", [(0.5e-9, True), (2e-9, False)])
def test_max_capacitance_just_under_the_largest_load_fails(tmp_path, share, passes):
    write_record(tmp_path, lambda d: d.__setitem__("max_capacitance_ff", 141.27 * (1 - share)))
    if passes:
        record.read(tmp_path, CORNER, CELL)
    else:
        with pytest.raises(record.RecordError, match="lies below the largest load"):
            record.read(tmp_path, CORNER, CELL)


@pytest.mark.parametrize("share, passes", [(1.0, True), (0.0, True), (1.0 + 1e-9, False),
                                           (-1e-9, False)])
def test_an_undrawn_share_just_past_its_range_fails(tmp_path, share, passes):
    write_record(tmp_path, sigma_change=lambda d: d["undrawn_share"].__setitem__("cell_fall",
                                                                                share))
    if passes:
        record.read(tmp_path, CORNER, CELL, propagated=True)
    else:
        with pytest.raises(record.RecordError, match="not a share"):
            record.read(tmp_path, CORNER, CELL, propagated=True)


@pytest.mark.parametrize("share, passes", [(0.5e-6, True), (2e-6, False)])
def test_a_refined_grid_just_off_the_simulated_one_fails(tmp_path, share, passes):
    write_record(tmp_path, sigma_change=lambda d: shift_refined(d, share))
    if passes:
        record.read(tmp_path, CORNER, CELL, propagated=True)
    else:
        with pytest.raises(record.RecordError, match="do not hold the simulated"):
            record.read(tmp_path, CORNER, CELL, propagated=True)


def test_a_field_a_reader_needs_must_be_there(tmp_path):
    write_record(tmp_path, lambda d: d.pop("sensitivities"))
    found = record.read(tmp_path, CORNER, CELL)
    with pytest.raises(record.RecordError, match="lacks the key 'sensitivities'"):
        found.require("pairs", "sensitivities")


def test_a_table_without_its_grid_fails():
    data = cell_data()
    data.pop("loads_ff")
    with pytest.raises(record.RecordError, match="nominal has no grid"):
        record.CellRecord(**data)


def test_only_records_are_written(tmp_path):
    with pytest.raises(record.RecordError, match="no file holds a dict"):
        record.write(cell_data(), tmp_path)


@pytest.mark.parametrize("inputs, message", [
    ({}, "inputs is not a table of named entries"),
    ({"kit": {"sky130A:section tt": "a" * 63}}, "is not a sha256 digest"),
    ({"kit": {"sky130A:section tt": "A" * 64}}, "is not a sha256 digest"),
    ({"kit": []}, "inputs kit is not a table"),
])
def test_a_garbled_input_digest_fails(tmp_path, inputs, message):
    write_record(tmp_path, cell_change=lambda data: data.__setitem__("inputs", inputs))
    with pytest.raises(record.RecordError, match=message):
        record.read(tmp_path, CORNER, CELL)
