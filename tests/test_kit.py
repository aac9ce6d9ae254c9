# ---------------------------------------------------------------------------
#  test_kit.py             kit paths, netlists and the ngspice runner
# ---------------------------------------------------------------------------

import shutil

import pytest

from zevar import ngspice
from zevar.kit import Kit, KitError, parse_transistors

CELL = "sky130_fd_sc_hd__dfxtp_1"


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
    by_name = {t.name: t for t in transistors}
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


def test_section_text_reads_one_section_and_fails_on_a_missing_one(tmp_path):
    from zevar.kit import section_text
    lib = tmp_path / "models.lib"
    lib.write_text(".lib tt\n.param a=1\n.endl tt\n.lib tt_mm\n.param a=2\n.endl tt_mm\n")
    assert section_text(lib, "tt").strip() == ".param a=1"
    assert section_text(lib, "tt_mm").strip() == ".param a=2"
    with pytest.raises(KitError, match="section ss is not in"):
        section_text(lib, "ss")
