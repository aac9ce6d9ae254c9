# ---------------------------------------------------------------------------
#  test_cell_ngspice.py    cell stage figures against a second simulation
# ---------------------------------------------------------------------------

import copy
import importlib.util
import math
import re
from dataclasses import asdict
from pathlib import Path

import pytest

from zevar import config as configuration
from zevar import jobs, ngspice
from zevar.cells import bench, capacitance, clock_to_q, grid, record, sensitivity, stage
from zevar.kit import Kit
from zevar.kit.cards import device_text

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
MODELS = CASES / "cell_models"
CELL, CORNER = "sky130_fd_sc_hd__dfxtp_1", "tt_025C_1v80"
PINS = {"clock": "CLK", "data": "D", "output": "Q"}
CONFIG = configuration.load(ROOT / "config" / "library.toml")
PART = CONFIG["cells"]
GRID = {key: PART[key] for key in grid.GRID_KEYS}
VDD = 1.8


class IdealKit:
    # A kit of ideal parts in place of a cell, with an empty model section.
    name = "nokit"

    def __init__(self, subckt):
        self.root = CASES
        self.models_lib = CASES / "cell_empty.lib"
        self.subckt = subckt

    def cell_subckt(self, name):
        return self.subckt

    def netlist_path(self, name):
        return self.models_lib

    def transistors(self, name):
        return []

    def cell_ports(self, name):
        return self.subckt.splitlines()[0].split()[2:]


class SteppedKit:
    # The kit with one transistor of the cell on a renamed copy of its device
    # subcircuit, whose delvto carries a step in the netlist itself.
    def __init__(self, kit, transistor, device, step):
        self.kit = kit
        self.models_lib = kit.models_lib
        body = device_subckt(kit, device)
        stepped, count = re.subn(r"(\+\s*delvto\s*=\s*\{)([^}]*)\}",
                                 lambda m: f"{m.group(1)}({m.group(2)}) + {step!r}}}", body)
        assert count == 1
        self.device_text = stepped.replace(f".subckt  {device} ", ".subckt stepped_device ", 1)
        assert self.device_text.startswith(".subckt stepped_device ")
        self.transistor, self.device = transistor, device

    def cell_subckt(self, name):
        lines = []
        for line in self.kit.cell_subckt(name).splitlines():
            if line.split()[:1] == [self.transistor]:
                line = line.replace(self.device, "stepped_device")
            lines.append(line)
        return self.device_text + "\n" + "\n".join(lines) + "\n"

    def cell_ports(self, name):
        return self.kit.cell_ports(name)


def device_subckt(kit, device):
    path = kit.models_lib.parent / "continuous" / "models_fet.spice"
    match = re.search(rf"^\.subckt\s+{device}\s.*?^\.ends", path.read_text(), re.M | re.S)
    return match.group(0)


def pin_capacitors(kit, pin):
    # farads of the netlist's capacitors with the pin as one node
    farads = []
    for line in kit.cell_subckt(CELL).splitlines():
        fields = line.split()
        if fields[:1] and fields[0].upper().startswith("C") and pin in fields[1:3]:
            assert len(fields) == 4, line
            farads.append(float(fields[3]))
    return farads


# ===========================================================================
#  Ideal parts, no kit models
# ===========================================================================

@pytest.mark.ngspice
def test_pin_capacitance_of_known_capacitors(tmp_path):
    ideal = IdealKit(".subckt ideal_flop CLK D VGND VNB VPB VPWR Q\n"
                     "cclk CLK VGND 2f\ncd D VGND 3f\nrq Q VGND 1k\n.ends\n")
    text = capacitance.deck(ideal, "ideal_flop", PINS, 25, VDD, "tt", CORNER,
                            PART["capacitance_slew_ns"], PART["capacitance_settle_ns"])
    found = capacitance.read(ngspice.run(text, tmp_path, "ideal"), PINS, VDD)
    for pin, farads in (("CLK", 0.002), ("D", 0.003)):
        assert found[pin]["rise"] == pytest.approx(farads, rel=0.005)
        assert found[pin]["fall"] == pytest.approx(farads, rel=0.005)


@pytest.mark.ngspice
def test_an_output_that_never_switches_fails(tmp_path):
    ideal = IdealKit(".subckt stuck_flop CLK D VGND VNB VPB VPWR Q\n"
                     "rq Q VGND 1k\nrc CLK VGND 1meg\nrd D VGND 1meg\n.ends\n")
    timing = clock_to_q.Timing(0.1, 1.0, 0.05)
    with pytest.raises(ngspice.NgspiceError, match=r"meas tran drs0c0 .* failed"):
        clock_to_q.simulate(tmp_path, ideal, "stuck_flop", PINS, 25, VDD, "tt", timing, [1.0], [[]])


@pytest.mark.ngspice
@pytest.mark.parametrize("body, message", [
    pytest.param("rq Q VGND 1k\nxq Q VGND nosuch_flop\n", "unknown subckt",
                 id="unknown_subcircuit"),
    pytest.param("rq Q VGND\n", "not a valid resistor instance line",
                 id="resistor_without_value"),
])
def test_a_garbled_netlist_fails(tmp_path, body, message):
    ideal = IdealKit(".subckt garbled_flop CLK D VGND VNB VPB VPWR Q\n" + body + ".ends\n")
    timing = clock_to_q.Timing(0.1, 1.0, 0.05)
    with pytest.raises(ngspice.NgspiceError, match=message):
        clock_to_q.simulate(tmp_path, ideal, "garbled_flop", PINS, 25, VDD, "tt", timing, [1.0],
                            [[]])


# ===========================================================================
#  The kit's cell
# ===========================================================================

SLEW, SETTLE = 0.05313, clock_to_q.settle_for(PART["max_output_slew_ns"])
# Centres from a run of the extracted netlist at these points, with no grid
# and a largest step of 1 ps, as in the fine-step test below. The window check
# of the gridded job fails the test if one is off by more than its margin.
POINTS = [
    {"load_ff": 0.5, "centers": {"cell_rise": 0.2878, "cell_fall": 0.3026,
                                 "rise_transition": 0.0256, "fall_transition": 0.0183}},
    {"load_ff": 3.288, "centers": {"cell_rise": 0.3110, "cell_fall": 0.3183,
                                   "rise_transition": 0.0524, "fall_transition": 0.0301}},
]


@pytest.fixture(scope="module")
def kit():
    return Kit("sky130A", netlists=str(ROOT / "netlists" / "{cell}.spice"))


@pytest.fixture(scope="module")
def pull_down(kit):
    # X23 is the nFET of the clock inverter in the extracted netlist.
    return next(p for p in sensitivity.cell_pairs(kit, CELL, MODELS, "tt") if p.name == "X23 Vfb")


@pytest.fixture(scope="module")
def gridded(kit, pull_down, tmp_path_factory):
    return clock_to_q.gridded_job(tmp_path_factory.mktemp("gridded"), kit=kit.name,
                                  pdk_root=str(kit.root.parent), netlists=kit.netlists, inputs="",
                                  cell=CELL, pins=PINS, temp_c=25, vdd=VDD, section="tt",
                                  corner=CORNER, slew_ns=SLEW, settle_ns=SETTLE,
                                  step_ns=PART["fine_step_ns"], trtol=PART["trtol"], part=GRID,
                                  points=POINTS, pairs=[asdict(pull_down)],
                                  null_step_ps=PART["null_step_ps"])


def netlist_deck(folder, kit, point, name):
    timing = clock_to_q.Timing(SLEW, SETTLE, PART["fine_step_ns"])
    times = grid.time_grid(timing, grid.copy_edges(point["centers"]), GRID)
    rows = clock_to_q.simulate(folder, kit, CELL, PINS, 25, VDD, "tt", timing, [point["load_ff"]],
                               [[f"alter @vgrid[pwl] = {clock_to_q.grid_vector(times)}"]],
                               corner=CORNER, grid_ns=[1.0], trtol=PART["trtol"],
                               keep_plots=False, name=name)
    return rows[0][0]


@pytest.mark.ngspice
def test_a_load_set_by_alter_equals_the_load_in_the_netlist(kit, gridded, tmp_path):
    plain = netlist_deck(tmp_path, kit, POINTS[1], "plain")
    for quantity in clock_to_q.QUANTITIES:
        assert gridded[1]["nominal"][quantity] == pytest.approx(plain[quantity], abs=1e-5)


@pytest.mark.ngspice
def test_sensitivity_by_alter_equals_delvto_stepped_in_the_netlist(kit, pull_down, gridded,
                                                                    tmp_path):
    point, device, sigma = POINTS[1], pull_down.device, pull_down.sigma
    up = netlist_deck(tmp_path, SteppedKit(kit, "X23", device, sigma), point, "up")
    down = netlist_deck(tmp_path, SteppedKit(kit, "X23", device, -sigma), point, "down")
    for quantity in clock_to_q.QUANTITIES:
        by_alter = (gridded[1]["plus"][0][quantity] - gridded[1]["minus"][0][quantity]) / 2
        by_netlist = (up[quantity] - down[quantity]) / 2
        assert by_alter == pytest.approx(by_netlist, abs=1e-5)
    # A higher threshold of the clock inverter's pull-down delays Q both ways.
    # A run of this test measured 6.20 ps rise and 5.84 ps fall, so a halved
    # or doubled step or a swapped sense falls outside the bounds.
    for quantity in ("cell_rise", "cell_fall"):
        half = (up[quantity] - down[quantity]) / 2
        assert 4.0e-3 < half < 9.0e-3


@pytest.mark.ngspice
def test_every_restore_held(gridded):
    assert [point["null_ps"] for point in gridded] == [0.0, 0.0]


@pytest.mark.ngspice
def test_altermod_of_voff_moves_its_own_transistor_only(kit, tmp_path):
    # X1 is a special_nfet_01v8 pass gate of the extracted netlist.
    pair = next(p for p in sensitivity.cell_pairs(kit, CELL, MODELS, "tt") if p.name == "X1 voff")
    probe = "@m.xdut{}.x1.msky130_fd_pr__special_nfet_01v8[id]"
    show = ["op", f"print {probe.format(0)} {probe.format(1)}"]
    lines = [f"let nominal_0 = {pair.base!r}"] + show
    lines += sensitivity.step_lines(pair, 0, 0, +1) + show
    lines += sensitivity.restore_lines(pair, 0, 0) + show
    text = "\n".join([
        "* voff of one special_nfet_01v8 copy", ".option scale=1e-6",
        f".lib {kit.models_lib} tt", ".temp 25",
        ".subckt pass d g",
        "x1 d g 0 0 sky130_fd_pr__special_nfet_01v8 w=360000u l=150000u",
        ".ends",
        "xdut0 d g pass", "xdut1 d g pass", "vd d 0 0.9", "vg g 0 0.45",
        ".control", *lines, "quit", ".endc", ".end", ""])
    values = ngspice.run(text, tmp_path, "voff")
    own = values["@m.xdut0.x1.msky130_fd_pr__special_nfet_01v8[id]"]
    other = values["@m.xdut1.x1.msky130_fd_pr__special_nfet_01v8[id]"]
    assert own[1] < 0.7 * own[0]           # a higher voff cuts the subthreshold current
    assert own[2] == own[0]                # and the restore brings it back exactly
    assert other[0] == other[1] == other[2]


@pytest.fixture(scope="module")
def fine(kit, tmp_path_factory):
    # The second simulation has no grid and a largest step of 1 ps. It settles
    # as long as the gridded job, because on the extracted netlist a data edge
    # 0.5 ns before the clock still moves Q rise by 0.35 ps.
    timing = clock_to_q.Timing(SLEW, SETTLE, 0.001)
    return clock_to_q.simulate(tmp_path_factory.mktemp("fine"), kit, CELL, PINS, 25, VDD, "tt",
                               timing, [POINTS[1]["load_ff"]], [[]], corner=CORNER,
                               trtol=PART["trtol"], keep_plots=False)[0][0]


FALL_ON_GRID = ("the fixed grid puts Q fall of the extracted netlist at 0.318375 ns, 0.114 ps "
                "after the 0.318261 ns of the run on 1 ps steps (bound 0.1 ps), at slew "
                "0.05313 ns and load 3.288 fF")


@pytest.mark.ngspice
@pytest.mark.parametrize("quantity", [
    "cell_rise",
    pytest.param("cell_fall", marks=pytest.mark.xfail(strict=True, reason=FALL_ON_GRID)),
])
def test_nominal_on_the_fixed_grid_equals_a_run_on_fine_steps(gridded, fine, quantity):
    assert gridded[1]["nominal"][quantity] == pytest.approx(fine[quantity], abs=1e-4)


@pytest.mark.ngspice
def test_transitions_on_the_fixed_grid_equal_a_run_on_fine_steps(gridded, fine):
    for quantity in ("rise_transition", "fall_transition"):
        assert gridded[1]["nominal"][quantity] == pytest.approx(fine[quantity], rel=0.01)


@pytest.mark.ngspice
def test_pin_capacitance_is_near_the_gate_oxide_of_its_transistors(kit, tmp_path):
    # By hand, the oxide capacitance of the gates on each pin from the kit's
    # toxe, without overlap and fringe, plus the extracted capacitors that
    # have the pin as one node. A doubled or halved figure fails.
    text = capacitance.deck(kit, CELL, PINS, 25, VDD, "tt", CORNER,
                            PART["capacitance_slew_ns"], PART["capacitance_settle_ns"])
    found = capacitance.read(ngspice.run(text, tmp_path, "pins"), PINS, VDD)
    permittivity = 3.9 * 8.854e-12
    for pin in ("CLK", "D"):
        by_hand = 0.0
        for transistor in kit.transistors(CELL):
            if transistor.gate == pin:
                toxe = device_text(kit, "tt", transistor.device).card_value(
                    "toxe", transistor.w_um, transistor.l_um)
                by_hand += permittivity / toxe * transistor.w_um * transistor.l_um * 1e-12
        wiring = pin_capacitors(kit, pin)
        assert len(wiring) > 0
        by_hand += sum(wiring)
        for sense in ("rise", "fall"):
            assert 0.9 < found[pin][sense] * 1e-12 / by_hand < 1.3


# ===========================================================================
#  A bench registered from the test cases
# ===========================================================================

# An ideal buffer drives Q through 10 kOhm into 20 fF and the load.
IDEAL_BUFFER = (".subckt ideal_buffer CLK D VGND VNB VPB VPWR Q\n"
                "eq n1 VGND CLK VGND 1\nrq n1 Q 10k\ncq Q VGND 20f\nrd D VGND 1meg\n.ends\n")


def load_case(name):
    spec = importlib.util.spec_from_file_location(name, CASES / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def ramp_delay_ns(slew_ns, tau_ns):
    # 50 % delay of a first-order lag driven by a full ramp, by hand
    ramp = slew_ns / bench.SLEW_SHARE
    crossing = tau_ns * math.log(2.0 * tau_ns / ramp * math.expm1(ramp / tau_ns))
    assert crossing > ramp
    return crossing - ramp / 2.0


@pytest.fixture
def ideal_stage(monkeypatch, tmp_path):
    # the registry holds the case bench alone, and jobs run here and in turn
    monkeypatch.setattr(bench, "REGISTRY", {})
    monkeypatch.setattr(jobs, "BUILD", tmp_path / "build")
    monkeypatch.setenv("ZEVAR_WORKERS", "1")
    bench.register(load_case("ideal_delay").BENCH)
    config = copy.deepcopy(CONFIG)
    config["cell"] = [{"name": "ideal_buffer", "clock": "CLK", "data": "D", "output": "Q",
                       "arcs": ["CLK_to_Q"]}]
    # A slew near the lag's time constant moves the delay 3 % off the step
    # response's, so a bench that drops the ramp fails.
    config["cells"].update(slew_min_ns=0.1, load_min_ff=5.0)
    return config


@pytest.mark.ngspice
def test_a_bench_from_the_cases_runs_through_the_cell_stage(ideal_stage, tmp_path):
    folder = tmp_path / "cells"
    stage.build(ideal_stage, IdealKit(IDEAL_BUFFER), MODELS, folder, "ideal_buffer", CORNER)
    found = record.read(folder, CORNER, "ideal_buffer")
    slew, load = 0.1, 5.0
    assert (found.arc, found.slews_ns.tolist(), found.loads_ff.tolist()) == (
        "CLK_to_Q", [slew], [load])
    expected = ramp_delay_ns(slew, 10e3 * (20.0 + load) * 1e-15 * 1e9)
    for quantity in ("cell_rise", "cell_fall"):
        assert found.nominal[quantity][0, 0] == pytest.approx(expected, rel=1e-4)
    assert found.pairs is None and found.pin_capacitance is None
    # a second build from the job cache writes the same file
    path = record.path(record.CellRecord, folder, CORNER, "ideal_buffer")
    first = path.read_bytes()
    stage.build(ideal_stage, IdealKit(IDEAL_BUFFER), MODELS, folder, "ideal_buffer", CORNER)
    assert path.read_bytes() == first
