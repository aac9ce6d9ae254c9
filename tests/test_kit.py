# ---------------------------------------------------------------------------
#  test_kit.py             kit paths, text, cards, handles and ngspice runner
# ---------------------------------------------------------------------------

import json
import math
import shutil
from pathlib import Path

import pytest

import zevar.kit
from zevar import config as configuration
from zevar import ngspice
from zevar.kit import (Kit, KitError, kit_models, parse_transistors, section_digest,
                       section_files, section_text)
from zevar.kit.cards import device_text
from zevar.kit.handles import INSTANCE_HANDLES, MODEL_HANDLES, alter_line, device_path
from zevar.kit.text import Scope, evaluate

CELL = "sky130_fd_sc_hd__dfxtp_1"
NETLISTS = "netlists/{cell}.spice"
ROOT = Path(__file__).resolve().parent.parent
NFET = "sky130_fd_pr__nfet_01v8"
PFET_HVT = "sky130_fd_pr__pfet_01v8_hvt"
SPECIAL = "sky130_fd_pr__special_nfet_01v8"


@pytest.fixture(scope="module")
def kit():
    return Kit("sky130A")


# ===========================================================================
#  Kit
# ===========================================================================

def test_unknown_kit_name_fails():
    with pytest.raises(KitError, match="unknown kit 'nokit'"):
        Kit("nokit")


def test_missing_kit_folder_fails(tmp_path):
    with pytest.raises(KitError, match="missing"):
        Kit("sky130A", pdk_root=tmp_path)


def test_missing_kit_file_fails(tmp_path):
    (tmp_path / "sky130A/libs.tech/combined").mkdir(parents=True)
    with pytest.raises(KitError, match="sky130.lib.spice is missing"):
        Kit("sky130A", pdk_root=tmp_path)


def test_dfxtp_1_transistors_match_the_kit_netlist():
    transistors = Kit().transistors(CELL)
    assert len(transistors) == 24
    by_name = {transistor.name: transistor for transistor in transistors}
    assert by_name["X18"].device == "sky130_fd_pr__nfet_01v8"
    assert (by_name["X18"].w_um, by_name["X18"].l_um) == (0.42, 0.15)
    assert by_name["X11"].device == "sky130_fd_pr__pfet_01v8_hvt"
    assert by_name["X11"].w_um == 1.0
    assert by_name["X12"].device == "sky130_fd_pr__special_nfet_01v8"
    assert by_name["X12"].w_um == 0.36


def test_extracted_netlist_is_read_with_areas_and_capacitors(tmp_path):
    (tmp_path / "c.spice").write_text(
        "* extracted\n.subckt c A Y\n"
        "X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 ad=0.169 pd=1.82 as=0.08775 ps=0.92 w=0.65 l=0.15\n"
        "Cw0 A VGND 1.946e-17\n.ends\n")
    kit = Kit(netlists=str(tmp_path / "{cell}.spice"))
    (transistor,) = kit.transistors("c")
    assert (transistor.w_um, transistor.l_um) == (0.65, 0.15)
    assert "Cw0" in kit.cell_subckt("c")


def test_missing_extracted_netlist_fails(tmp_path):
    kit = Kit(netlists=str(tmp_path / "{cell}.spice"))
    with pytest.raises(KitError, match="make netlists"):
        kit.cell_subckt(CELL)


def test_cell_size_from_lef():
    assert Kit().cell_size_um(CELL) == (7.36, 2.72)


def test_unknown_cell_fails():
    with pytest.raises(KitError, match="not in"):
        Kit().cell_subckt("sky130_fd_sc_hd__nocell_1")


@pytest.mark.parametrize("text, message", [
    ("X1 a b c d sky130_fd_pr__nfet_01v8 w=420000u l=150000u\n.ends\n", "no .subckt"),
    (".subckt c A\nX1 a b c d sky130_fd_pr__nfet_01v8 w=420000u l=150000u\n", "no .ends"),
    (".subckt c A\nX1 a b c sky130_fd_pr__nfet_01v8 w=420000u l=150000u\n.ends\n", "cannot read"),
    (".subckt c A\nX1 a b c d sky130_fd_pr__nfet_01v8 w=0.4x2 l=150000u\n.ends\n", "cannot read"),
    (".subckt c A\nX1 a b c d sky130_fd_pr__nfet_01v8 ad w=0.42 l=0.15\n.ends\n", "cannot read"),
    (".subckt c A\nX1 a b c d sky130_fd_pr__nfet_01v8 ad=0.1 l=0.15\n.ends\n", "cannot read"),
    (".subckt c A\nX1 a b c d sky130_fd_pr__nfet_g5v0d10v5 w=420000u l=150000u\n.ends\n",
     "does not model"),
    (".subckt c A\n.ends\n", "no transistor"),
])
def test_garbled_netlist_fails(text, message):
    with pytest.raises(KitError, match=message):
        parse_transistors(text, "c")


# ===========================================================================
#  ngspice runner
# ===========================================================================

def test_values_are_parsed_in_order():
    log = "Index x\nvout = 1.5e-01\nmeas1               =  2.000000e-10 targ=  3e-10 trig=  1e-10\nvout = 2\n"
    values = ngspice.parse_values(log)
    assert values["vout"] == [0.15, 2.0]
    assert values["meas1"] == [2e-10]


def test_one_value_required():
    with pytest.raises(ngspice.NgspiceError, match="no value"):
        ngspice.one({}, "x")
    with pytest.raises(ngspice.NgspiceError, match="2 values"):
        ngspice.one({"x": [1.0, 2.0]}, "x")


def test_failed_measure_is_a_failure():
    log = "Error: measure  dr  :  out of interval\nvout = 1\n"
    assert ngspice.failures(log)


@pytest.mark.parametrize("line", [
    "Warning: Model issue on line 2 : .model nmod nmos level=54 toxee=4e-9",
    "unrecognized parameter (toxee) - ignored",
    "Warning: IC on non-existent node - zz, ignored",
])
def test_a_dropped_model_parameter_or_node_is_a_failure(line):
    assert ngspice.failures(f"{line}\nvout = 1\n") == [line]


def test_an_ignored_netlist_line_is_a_failure():
    # ngspice drops such a line with a warning and simulates the rest
    log = "Warning: 'rq q vgnd' is not a valid resistor instance line, ignored!\nvout = 1\n"
    assert ngspice.failures(log) == [
        "Warning: 'rq q vgnd' is not a valid resistor instance line, ignored!"]


@pytest.mark.ngspice
def test_small_deck_runs_and_reports(tmp_path):
    deck = "* divider\nv1 a 0 1.8\nr1 a b 1k\nr2 b 0 2k\n.control\nop\nprint v(b)\n.endc\n.end\n"
    values = ngspice.run(deck, tmp_path, "divider")
    assert ngspice.one(values, "v(b)") == pytest.approx(1.2, rel=1e-6)
    assert (tmp_path / ".spiceinit").read_text().strip() == "set num_threads=1"


@pytest.mark.ngspice
def test_deck_with_an_error_fails(tmp_path):
    deck = "* broken\nv1 a 0 1.8\nr1 a b 1k\n.control\nop\nprint v(nonode)\n.endc\n.end\n"
    with pytest.raises(ngspice.NgspiceError, match="vector nonode is not available"):
        ngspice.run(deck, tmp_path, "broken")


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(shutil, "which", lambda name: None)
    with pytest.raises(ngspice.NgspiceError, match="not on PATH"):
        ngspice.run("* x\n.end\n", tmp_path, "x")


# ===========================================================================
#  Model sections
# ===========================================================================

def test_section_text_reads_one_section_and_fails_on_a_missing_one(tmp_path):
    lib = tmp_path / "models.lib"
    lib.write_text(".lib tt\n.param a=1\n.endl tt\n.lib tt_mm\n.param a=2\n.endl tt_mm\n")
    assert section_text(lib, "tt").strip() == ".param a=1"
    assert section_text(lib, "tt_mm").strip() == ".param a=2"
    with pytest.raises(KitError, match="section ss is not in"):
        section_text(lib, "ss")


def test_kit_text_holds_the_device_and_no_diodes(kit):
    special = kit_models(kit, "tt_mm", SPECIAL)
    assert ".param MC_MM_SWITCH=1" in special
    assert "sky130_fd_pr__special_nfet_01v8__tt.pm3.spice" in special
    assert "models_global.spice" in special
    assert "models_fet.spice" not in special
    assert "models_fet.spice" in kit_models(kit, "tt", NFET)
    assert "diode" not in special and "models_bjt" not in special


def test_missing_section_fails(kit):
    with pytest.raises(KitError, match="section nokit"):
        kit_models(kit, "nokit", NFET)


# ===========================================================================
#  Kit expressions
# ===========================================================================

@pytest.mark.parametrize("text, message", [
    ("{gauss(0, 1, 1)}", "unknown random function"),
    ("{undefined_name * 2}", "not defined"),
    ("{1 +* 2}", "cannot read"),
])
def test_garbled_kit_expressions_fail(text, message):
    with pytest.raises(KitError, match=message):
        evaluate(text, Scope({}), 0.0)


def test_kit_expression_by_hand():
    scope = Scope({"a": "{2*b}", "b": "3"}, fixed={"l": 0.15})
    value = evaluate("{a*AGAUSS(0,1.0,1)/sqrt(l) + 1u}", scope, 1.0)
    assert value == pytest.approx(6 / math.sqrt(0.15) + 1e-6, rel=1e-12)


# ===========================================================================
#  Draws and the kit's own formulas
# ===========================================================================

def test_nfet_sigma_by_hand(kit):
    # 3.356e-3 / sqrt(W L) times the kit's width and length factor
    width, length = 0.42, 0.15
    hand = (3.356e-3 / math.sqrt(width * length) * (0.064 / length + 0.992)
            * (0.245 / width + 0.965) * (0.056 / (width * length) + 0.999))
    text = device_text(kit, "tt", NFET)
    draw, = text.draws()
    assert (draw.target, draw.handle) == ("delvto", "delvto")
    assert text.sigma(draw, width, length) == pytest.approx(hand, rel=1e-9)
    assert hand == pytest.approx(0.05545, rel=1e-3)


def test_pfet_hvt_sigma_by_hand(kit):
    text = device_text(kit, "tt", PFET_HVT)
    draw, = text.draws()
    assert text.sigma(draw, 0.42, 0.15) == pytest.approx(5.5e-3 / math.sqrt(0.063), rel=1e-9)


def test_special_draws_by_hand(kit):
    text = device_text(kit, "tt", SPECIAL)
    sigma = {draw.target: text.sigma(draw, 0.36, 0.15) for draw in text.draws()}
    area = math.sqrt(0.36 * 0.15)
    assert sigma["vth0"] == pytest.approx(3.356e-3 / area, rel=1e-9)
    assert sigma["toxe"] == pytest.approx(4.148e-9 * 3.443e-3 / area, rel=1e-9)
    assert sigma["voff"] == pytest.approx(0.007 / area, rel=1e-9)
    assert {draw.target: draw.handle for draw in text.draws()} == {
        "toxe": "toxe", "vth0": "delvto", "voff": "voff"}


def test_fixed_copy_fixes_one_draw_and_renames(kit):
    text = device_text(kit, "tt", SPECIAL)
    draw = next(draw for draw in text.draws() if draw.target == "voff")
    copy = text.fixed_copy(draw, "zevar_fixed_voff", 1.0)
    assert copy.lstrip().lower().startswith(".subckt  zevar_fixed_voff".lower()[:8])
    assert "zevar_fixed_voff" in copy.splitlines()[0]
    assert ".ends zevar_fixed_voff" in copy
    voff_lines = [line for line in copy.splitlines() if line.startswith("+ voff =")]
    assert voff_lines and all("AGAUSS" not in line and "(1.0)" in line for line in voff_lines)
    assert copy.count("MC_MM_SWITCH*AGAUSS(0,1.0,1)") == 2 * len(voff_lines)


# ===========================================================================
#  Bins and card values
# ===========================================================================

def test_model_bins(kit):
    # W 0.39 um lies on the edge of both special bins; ngspice takes the later card
    special = device_text(kit, "tt", SPECIAL)
    assert special.model_bin(0.39, 0.15) == "sky130_fd_pr__special_nfet_01v8__model.1"
    assert special.model_bin(0.42, 0.18) == "sky130_fd_pr__special_nfet_01v8__model.0"
    assert device_text(kit, "tt", NFET).model_bin(0.42, 0.15) == "nshort_model.48"
    with pytest.raises(KitError, match="no model bin"):
        special.model_bin(1.0, 0.15)


def test_card_value_reads_both_bins_of_special_nfet(kit):
    for width in (0.36, 0.39, 0.42):
        assert device_text(kit, "tt", SPECIAL).card_value("voff", width, 0.15) == -0.20753


def test_card_value_on_a_bin_edge_is_the_later_card(kit):
    # W 1.0 um ends phighvt_model.40 and starts phighvt_model.32, defined before it
    text = device_text(kit, "tt", PFET_HVT)
    assert text.model_bin(1.0, 0.15) == "phighvt_model.40"
    assert text.card_value("voff", 1.0, 0.15) == -0.393639927559887


def test_card_value_evaluates_an_expression(kit):
    # {1.1932E-8-sw_polycd}, with sw_polycd 0 in tt
    assert device_text(kit, "tt", NFET).card_value("lint", 0.42, 0.15) == 1.1932e-08


@pytest.mark.parametrize("section, width, parameter, message", [
    ("tt",    1.0,  "voff",    "no model bin"),
    ("tt",    0.36, "nokit",   "has no nokit in its bin"),
    ("tt_mm", 0.36, "voff",    "draws mismatch"),
])
def test_card_value_outside_its_ground_fails(kit, section, width, parameter, message):
    with pytest.raises(KitError, match=message):
        device_text(kit, section, SPECIAL).card_value(parameter, width, 0.15)


# ===========================================================================
#  Handles
# ===========================================================================

def test_handles_use_alter_for_the_instance_and_altermod_for_the_model():
    assert INSTANCE_HANDLES == ("delvto", "mulu0")
    assert "voff" in MODEL_HANDLES and "toxe" in MODEL_HANDLES
    path = device_path("xdut0.x18", NFET)
    assert path == "m.xdut0.x18.msky130_fd_pr__nfet_01v8"
    assert alter_line(path, "delvto", "step_value") == (
        "alter @m.xdut0.x18.msky130_fd_pr__nfet_01v8[delvto] = step_value")
    special = device_path("xdut0.x12", SPECIAL)
    assert alter_line(special, "voff", "nominal_1") == (
        "altermod m.xdut0.x12.msky130_fd_pr__special_nfet_01v8 voff = nominal_1")
    assert alter_line(device_path("xdut", SPECIAL), "voff", "0.1",
                      "xdut:sky130_fd_pr__special_nfet_01v8__model.1") == (
        "altermod xdut:sky130_fd_pr__special_nfet_01v8__model.1 voff = 0.1")


def test_an_unknown_handle_fails():
    with pytest.raises(KitError, match="no handle vth0"):
        alter_line(device_path("xdut", NFET), "vth0", "0.1")


@pytest.mark.ngspice
def test_card_values_equal_ngspice_for_every_transistor_of_dfxtp_1(tmp_path):
    # every model handle read back from each size's own model copy
    kit = Kit(netlists=NETLISTS)
    sizes = sorted({(transistor.device, transistor.w_um, transistor.l_um)
                    for transistor in kit.transistors(CELL)})
    text, lines, probes, expected = [], [], [], []
    for device in sorted({size[0] for size in sizes}):
        text += [line for line in kit_models(kit, "tt", device).splitlines()[1:]
                 if line not in text]
    for number, (device, width, length) in enumerate(sizes):
        lines.append(f"x{number} d g 0 0 {device} w={width} l={length}")
        cards = device_text(kit, "tt", device)
        for handle in MODEL_HANDLES:
            probes.append(f"@x{number}:{cards.model_bin(width, length)}[{handle}]")
            expected.append(cards.card_value(handle, width, length))
    deck = "\n".join(["* card values of dfxtp_1", *text, ".option scale=1e-6",
                      "vd d 0 0.9", "vg g 0 0.9", *lines, ".control", "set numdgt=12", "op",
                      "print " + " ".join(probes), ".endc", ".end", ""])
    values = ngspice.run(deck, tmp_path, "cards")
    for probe, value in zip(probes, expected):
        assert ngspice.one(values, probe) == pytest.approx(value, rel=1e-9), probe


# ===========================================================================
#  Digests of every included file
# ===========================================================================

def copied_kit(tmp_path):
    # The kit's combined models copied, the rest of the kit linked.
    real = Kit("sky130A").root
    root = tmp_path / "pdk" / "sky130A"
    shutil.copytree(real / "libs.tech" / "combined", root / "libs.tech" / "combined")
    (root / "libs.ref").symlink_to(real / "libs.ref")
    return Kit("sky130A", pdk_root=str(tmp_path / "pdk"), netlists=NETLISTS)


def test_a_changed_included_file_changes_every_digest(tmp_path):
    # models_global.spice holds the mismatch slopes, three includes deep in
    # neither section's own text
    from zevar.cells import stage
    from zevar.cells.clock_to_q import BENCH
    from zevar.proof import deck
    kit = copied_kit(tmp_path)
    config = configuration.load(ROOT / "config" / "library.toml")
    assert len(section_files(kit, "tt")) > 100

    def digests():
        zevar.kit._every_file.cache_clear()
        return (section_digest(kit, "tt"), section_digest(kit, "tt_mm"),
                stage.Stage(config, kit, ROOT / "models", CELL, "tt_025C_1v80").inputs(BENCH),
                json.dumps(deck.input_files(config, kit, CELL), sort_keys=True))

    before = digests()
    target = kit.root / "libs.tech" / "combined" / "continuous" / "models_global.spice"
    target.write_text(target.read_text() + "\n* one more comment line\n")
    after = digests()
    assert all(one != two for one, two in zip(before, after))


def test_a_missing_included_file_fails(tmp_path):
    kit = copied_kit(tmp_path)
    (kit.root / "libs.tech" / "combined" / "continuous" / "models_global.spice").unlink()
    zevar.kit._every_file.cache_clear()
    with pytest.raises(KitError, match="models_global.spice, included by .* is missing"):
        section_files(kit, "tt")
