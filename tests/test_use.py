# ---------------------------------------------------------------------------
#  test_use.py             register design in Yosys and OpenSTA
# ---------------------------------------------------------------------------

import dataclasses
from pathlib import Path

import pytest

from zevar import liberty, pending
from zevar.kit import Kit
from zevar.use import KIT_CORNER, PENDING, TOP, UseError, mapping, timing, zevar_libraries

CASES   = Path("tests/cases")
DESIGN  = CASES / "registers.v"
GARBLED = CASES / "use_garbled.lib"
CORNER  = "tt_025C_1v80"
CELL    = "sky130_fd_sc_hd__dfxtp_1"


@pytest.fixture(scope="module")
def kit_liberty():
    return Kit().liberty(KIT_CORNER)


@pytest.fixture(scope="module")
def zevar_paths():
    return zevar_libraries()[CORNER]


@pytest.fixture(scope="module")
def mapped(tmp_path_factory, zevar_paths, kit_liberty):
    folder = tmp_path_factory.mktemp("mapped")
    return mapping.map_design(DESIGN, TOP, zevar_paths, kit_liberty, folder)


@pytest.fixture(scope="module")
def timed(tmp_path_factory, mapped, zevar_paths, kit_liberty):
    folder = tmp_path_factory.mktemp("timed")
    result = timing.time_design(mapped.netlist, TOP, [kit_liberty, *zevar_paths], folder,
                                zevar_paths, PENDING)
    return result, (folder / "sta.log").read_text()


def corners(zevar_paths):
    return timing.library_corners(zevar_paths)


# ===========================================================================
#  Mapping
# ===========================================================================

def test_every_register_maps_onto_a_zevar_cell(mapped):
    assert mapped.registers == 4
    assert mapped.register_cells == [CELL] * 4
    assert mapped.cells == {CELL: 4, "sky130_fd_sc_hd__xor2_1": 1}
    assert mapped.netlist.read_text().count(f"{CELL} ") == 4


def test_liberty_that_does_not_parse_fails(tmp_path, kit_liberty):
    with pytest.raises(UseError, match="use_garbled.lib cannot be read"):
        mapping.map_design(DESIGN, TOP, [GARBLED], kit_liberty, tmp_path)


def test_register_with_asynchronous_reset_maps_onto_no_cell(tmp_path, zevar_paths, kit_liberty):
    with pytest.raises(UseError, match="async set or reset are not supported"):
        mapping.map_design(CASES / "registers_reset.v", TOP, zevar_paths, kit_liberty, tmp_path)


def test_yosys_warning_fails(tmp_path, zevar_paths, kit_liberty):
    with pytest.raises(UseError, match="Yosys printed warnings:\nWarning: Resizing cell port"):
        mapping.map_design(CASES / "registers_warning.v", TOP, zevar_paths, kit_liberty,
                           tmp_path)


def test_abc_warning_fails():
    with pytest.raises(UseError, match="ABC: Warning: Detected 3 multi-output cells"):
        mapping.check_log("ABC: Warning: Detected 3 multi-output cells\nEnd of script.\n")


def test_log_without_its_end_fails():
    with pytest.raises(UseError, match="no 'End of script.' line"):
        mapping.check_log("7. Executing DFFLIBMAP pass\n")


def test_register_left_generic_fails():
    with pytest.raises(UseError, match=r"cells left unmapped: \$_DFF_P_"):
        mapping.check_cells(["$_DFF_P_"], ["$_DFF_P_"], {CELL})


def test_register_on_a_cell_outside_zevar_fails():
    with pytest.raises(UseError, match="2 registers in the design but 1 Zevar cells"):
        mapping.check_cells(["$_DFF_P_", "$_DFF_P_"], [CELL, "sky130_fd_sc_hd__dfxtp_2"], {CELL})


def test_design_without_register_fails():
    with pytest.raises(UseError, match="holds no register"):
        mapping.check_cells(["$_XOR_"], ["sky130_fd_sc_hd__xor2_1"], {CELL})


def test_missing_design_fails(tmp_path, zevar_paths, kit_liberty):
    with pytest.raises(UseError, match="register design .*nothing.v is missing"):
        mapping.map_design(tmp_path / "nothing.v", TOP, zevar_paths, kit_liberty, tmp_path)


def test_missing_yosys_fails(tmp_path, monkeypatch, zevar_paths, kit_liberty):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(UseError, match="yosys is not on PATH"):
        mapping.map_design(DESIGN, TOP, zevar_paths, kit_liberty, tmp_path)


def test_folder_without_liberty_fails(tmp_path):
    with pytest.raises(UseError, match="no Zevar Liberty in"):
        zevar_libraries(tmp_path)


# ===========================================================================
#  Timing
# ===========================================================================

def test_clock_to_q_equals_zevar_tables(timed, zevar_paths, kit_liberty):
    result, _ = timed
    rows = timing.check(result, zevar_paths, kit_liberty)
    assert (result.instance, result.cell, result.clock_pin, result.output_pin) == \
        ("_5_", CELL, "CLK", "Q")
    assert (result.clock_slew, result.load) == (timing.INPUT_SLEW, timing.OUTPUT_LOAD)
    assert len(rows) == 9 and all(row.agrees for row in rows)
    assert {row.quantity.split(",")[0] for row in rows} >= {"rise arrival", "fall sigma"}


def test_kit_read_last_times_with_the_kit_tables(tmp_path, mapped, zevar_paths, kit_liberty):
    # The library-order trap: OpenSTA takes the kit's dfxtp_1 and says nothing.
    result = timing.time_design(mapped.netlist, TOP, [*zevar_paths, kit_liberty], tmp_path,
                                zevar_paths, PENDING)
    kit = liberty.read(kit_liberty)
    for edge in ("rise", "fall"):
        table = kit.lookup_ns(CELL, "Q", "CLK", f"cell_{edge}", timing.INPUT_SLEW,
                              timing.OUTPUT_LOAD * 1e3)
        mean_min, sigma_min, mean_max, sigma_max = result.arrival[edge]
        assert timing.Row(edge, mean_max, table).agrees
        assert (sigma_min, sigma_max) == (0.0, 0.0)
    with pytest.raises(UseError, match="the kit's Liberty was read after Zevar's"):
        timing.check(result, zevar_paths, kit_liberty)


def _shift_rise_mean(result, zevar_paths, tolerances):
    library = liberty.read(zevar_paths[-1])
    mean, _ = timing.hand_values(library, result)["rise"]
    offset = tolerances * timing.Row("rise", mean, mean).tolerance
    _, sigma_min, _, sigma_max = result.arrival["rise"]
    arrival = dict(result.arrival, rise=(mean + offset, sigma_min, mean + offset, sigma_max))
    return dataclasses.replace(result, arrival=arrival)


def test_arrival_within_the_rounding_passes(timed, zevar_paths):
    result, _ = timed
    timing.check(_shift_rise_mean(result, zevar_paths, 0.9), zevar_paths)


def test_arrival_just_past_the_rounding_fails(timed, zevar_paths):
    result, _ = timed
    with pytest.raises(UseError, match="rise arrival, min: OpenSTA"):
        timing.check(_shift_rise_mean(result, zevar_paths, 1.1), zevar_paths)


def test_sigma_twice_the_table_fails(timed, zevar_paths):
    result, _ = timed
    mean_min, sigma_min, mean_max, sigma_max = result.arrival["fall"]
    arrival = dict(result.arrival, fall=(mean_min, 2 * sigma_min, mean_max, 2 * sigma_max))
    with pytest.raises(UseError, match="fall sigma, min"):
        timing.check(dataclasses.replace(result, arrival=arrival), zevar_paths)


def test_swapped_edges_fail(timed, zevar_paths):
    result, _ = timed
    arrival = {"rise": result.arrival["fall"], "fall": result.arrival["rise"]}
    with pytest.raises(UseError, match="rise arrival, min"):
        timing.check(dataclasses.replace(result, arrival=arrival), zevar_paths)


def test_clock_slew_other_than_the_flow_sets_fails(timed, zevar_paths):
    result, _ = timed
    with pytest.raises(UseError, match="clock slew at _5_ is 0, the flow sets 0.07"):
        timing.check(dataclasses.replace(result, clock_slew=0.0), zevar_paths)


def test_missing_arrival_section_fails(timed):
    _, text = timed
    cut = text.replace("== arrival _5_/Q", "")
    with pytest.raises(UseError, match="no 'arrival _5_/Q' section"):
        timing.parse(cut)


def test_missing_end_fails(timed):
    _, text = timed
    with pytest.raises(UseError, match="no 'end' section"):
        timing.parse(text.replace("== end", ""))


def test_scalar_mode_fails(timed):
    _, text = timed
    with pytest.raises(UseError, match="POCV mode scalar"):
        timing.parse(text.replace("mode normal", "mode scalar"))


def test_unknown_warning_fails(timed, zevar_paths):
    _, text = timed
    line = (f"Warning 1110: cell sky130_fd_sc_hd__tt_025C_1v80/{CELL} port IQ_N not found in "
            f"cell zevar_{CELL}__{CORNER}/{CELL}.")
    with pytest.raises(UseError, match="OpenSTA printed a warning: Warning 1110"):
        timing.screen(line + "\n" + text, corners(zevar_paths), pending.read(PENDING))


def without_group(tmp_path, zevar_paths, timing_type):
    # A copy of Zevar's Liberty with the timing group of one type cut out.
    text = zevar_paths[-1].read_text()
    mark = text.index(f"timing_type : {timing_type};")
    start = text.rindex("timing ()", 0, mark)
    depth, end = 0, start
    for end in range(text.index("{", start), len(text)):
        depth += {"{": 1, "}": -1}.get(text[end], 0)
        if depth == 0:
            break
    path = tmp_path / zevar_paths[-1].name
    path.write_text(text[:start] + text[end + 1:])
    return [path]


def test_missing_group_needs_its_pending_row(tmp_path, mapped, zevar_paths, kit_liberty):
    # OpenSTA warns that Zevar's cell lacks the kit's pulse width group
    paths = without_group(tmp_path, zevar_paths, "min_pulse_width")
    empty = tmp_path / "pending"
    empty.write_text("")
    with pytest.raises(UseError, match="min_pulse_width is not pending"):
        timing.time_design(mapped.netlist, TOP, [kit_liberty, *paths], tmp_path / "sta",
                           paths, empty)


def test_liberty_that_sta_cannot_read_fails(tmp_path, mapped, kit_liberty):
    with pytest.raises(UseError, match="sta failed with code 1"):
        timing.time_design(mapped.netlist, TOP, [kit_liberty, GARBLED], tmp_path, [GARBLED])


def test_missing_sta_fails(tmp_path, monkeypatch, mapped, zevar_paths, kit_liberty):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(UseError, match="sta is not on PATH"):
        timing.time_design(mapped.netlist, TOP, [kit_liberty, *zevar_paths], tmp_path,
                           zevar_paths)


# ===========================================================================
#  Liberty without sigma
# ===========================================================================

def without_sigma(tmp_path, zevar_paths, group):
    # A copy of Zevar's Liberty with one sigma group cut out.
    text = zevar_paths[-1].read_text()
    start = text.index(f"{group} (")
    end = text.index("}", start) + 1
    path = tmp_path / zevar_paths[-1].name
    path.write_text(text[:start] + text[end:])
    return [path]


def test_a_liberty_without_rise_sigma_fails(tmp_path, timed, zevar_paths):
    result, _ = timed
    paths = without_sigma(tmp_path, zevar_paths, "ocv_sigma_cell_rise")
    with pytest.raises(UseError, match="no positive ocv_sigma_cell_rise .* no proof miss"):
        timing.check(result, paths)


def test_a_sigma_left_out_after_a_listed_miss_passes(tmp_path, timed, zevar_paths):
    # OpenSTA's sigma of the copy is taken as zero, as it would print it.
    result, _ = timed
    paths = without_sigma(tmp_path, zevar_paths, "ocv_sigma_cell_fall")
    arrival = dict(result.arrival)
    mean_min, _, mean_max, _ = arrival["fall"]
    arrival["fall"] = (mean_min, 0.0, mean_max, 0.0)
    key = f"plan:proof:{CORNER}/{CELL}/CLK_rise_Q/cell_fall/A"
    listed = [pending.Row(key, "missed by +12.0 % at point A")]
    rows = timing.check(dataclasses.replace(result, arrival=arrival), paths,
                        pending_rows=listed)
    assert all(row.agrees for row in rows)
    other = [pending.Row(key.replace("cell_fall", "cell_rise"), "missed by +12.0 %")]
    with pytest.raises(UseError, match="no positive ocv_sigma_cell_fall"):
        timing.check(dataclasses.replace(result, arrival=arrival), paths, pending_rows=other)
