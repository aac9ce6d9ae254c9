# ---------------------------------------------------------------------------
#  test_power.py           pulse width, leakage and internal power of a flop
# ---------------------------------------------------------------------------

import json
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from zevar import config as configuration
from zevar import ngspice
from zevar.cells import bench, leakage, power, pulse_width, record
from zevar.cells.bench import BenchError, CellError
from zevar.kit import Kit
from zevar.liberty import header, reader, writer
from zevar.liberty.reader import LibertyError

from conftest import copy_case_records, restamp_sigma

ROOT   = Path(__file__).resolve().parent.parent
CASES  = ROOT / "tests" / "cases"
CONFIG = ROOT / "config" / "library.toml"
CELL, CORNER = "sky130_fd_sc_hd__dfxtp_1", "tt_025C_1v80"
PINS = {"clock": "CLK", "data": "D", "output": "Q"}
VDD  = 1.8


class StubKit:
    # a cell of one resistor, for decks that are written and not run
    name = "nokit"
    models_lib = CASES / "cell_empty.lib"

    def __init__(self, ports=("CLK", "D", "VGND", "VNB", "VPB", "VPWR", "Q")):
        self.ports = list(ports)

    def cell_subckt(self, cell):
        return f".subckt {cell} {' '.join(self.ports)}\nrq Q VGND 1k\n.ends\n"

    def cell_ports(self, cell):
        return self.ports

    def transistors(self, cell):
        return []


def crossings(points, level):
    # times at which a piecewise-linear wave crosses level, by hand
    found = []
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if (v0 - level) * (v1 - level) < 0:
            found.append(t0 + (level - v0) * (t1 - t0) / (v1 - v0))
    return found


def pwl_points(text):
    values = [float(word.rstrip("n")) for word in text.split()]
    return list(zip(values[0::2], values[1::2]))


# ===========================================================================
#  Pulse width: schedule
# ===========================================================================

@pytest.mark.parametrize("width", [0.3, 0.05])
@pytest.mark.parametrize("rest, other", [(0.0, VDD), (VDD, 0.0)])
def test_a_pulse_crosses_half_swing_at_its_middle_and_a_width_later(width, rest, other):
    # The ramp is 0.0833 ns, so the narrow pulse turns before the rail.
    ramp = 0.05 / bench.SLEW_SHARE
    points = [(0.0, rest), *pulse_width.pulse_points(rest, other, 2.0, width, ramp), (5.0, rest)]
    assert crossings(points, VDD / 2) == pytest.approx([2.0, 2.0 + width], abs=1e-12)
    peak = max(abs(v - rest) for _, v in points)
    assert peak == pytest.approx(VDD if width >= ramp else VDD * (ramp + width) / (2 * ramp))


@pytest.mark.parametrize("sense, rest", [("high", 0.0), ("low", VDD)])
def test_each_tested_pulse_launches_q_at_a_rising_clock_edge(sense, rest):
    schedule = pulse_width.Schedule(sense, 0.01, VDD)
    points = pwl_points(pulse_width.clock_pwl(schedule, 0.2))
    assert points[0][1] == rest
    rising = [t for t in crossings(points, VDD / 2)
              if np.interp(t + 1e-4, *zip(*points)) > VDD / 2]
    # The deck writes times to six figures, a tenth of a picosecond here.
    for slot in (1, 3):
        assert any(abs(t - schedule.launch(slot, 0.2)) < 1e-4 for t in rising)
    # D moves only at the start of the slots that test a pulse
    data = pwl_points(pulse_width.data_pwl(schedule))
    moves = crossings(data, VDD / 2)
    assert len(moves) == 2
    assert schedule.start(1) < moves[0] < schedule.first_edge(1) - schedule.ramp / 2 - 0.9
    assert schedule.start(3) < moves[1] < schedule.first_edge(3) - schedule.ramp / 2 - 0.9


@pytest.mark.parametrize("widths, message", [
    ([0.0], r"do not lie in \(0, 1.517\] ns"),
    ([1.6], r"do not lie in \(0, 1.517\] ns"),
])
def test_a_width_outside_the_slot_fails(widths, message):
    with pytest.raises(BenchError, match=message):
        pulse_width.transient_lines(pulse_width.Schedule("high", 0.01, VDD), widths)


def test_each_transient_sets_every_clock_and_measures_every_copy():
    schedule = pulse_width.Schedule("low", 0.5, VDD)
    lines = pulse_width.transient_lines(schedule, [0.4, 0.6])
    alters = [line for line in lines if line.startswith("alter")]
    assert [line.split()[1] for line in alters] == ["@vclk0[pwl]", "@vclk1[pwl]",
                                                    "@vclk2[pwl]"]
    # the vector in seconds crosses half swing where the pulse of 0.4 ns does
    numbers = [float(word) for word in alters[1].split("[ ")[1].rstrip(" ]").split()]
    expected = [value for point in pwl_points(pulse_width.clock_pwl(schedule, 0.4))
                for value in point]
    found = [value * (1e9 if number % 2 == 0 else 1.0) for number, value in enumerate(numbers)]
    # the deck text holds six figures, the vector nine
    assert found == pytest.approx(expected, abs=1e-4)
    assert sum(line.startswith("meas tran up") for line in lines) == 3
    assert [line for line in lines if line.startswith("tran")] == ["tran 0.002n 28.4333n 0 0.02n"]


@pytest.mark.parametrize("slew, step", [(0.01, 0.005), (0.1, 0.016667), (1.5, 0.02)])
def test_the_time_step_is_a_tenth_of_the_ramp_within_its_limits(slew, step):
    assert pulse_width.step_ns(pulse_width.Schedule("high", slew, VDD)) == \
        pytest.approx(step, rel=1e-4)


def test_a_pulse_of_no_known_sense_fails():
    with pytest.raises(BenchError, match="no clock pulse is sideways"):
        pulse_width.deck(StubKit(), "stub", PINS, 25, VDD, "tt", CORNER, "sideways", 0.01,
                         3, 0.5)


def test_a_port_with_no_connection_fails():
    kit = StubKit(("CLK", "D", "SCE", "VGND", "VNB", "VPB", "VPWR", "Q"))
    with pytest.raises(BenchError, match="port SCE has no connection"):
        pulse_width.deck(kit, "stub", PINS, 25, VDD, "tt", CORNER, "high", 0.01, 3, 0.5)


# ===========================================================================
#  Pulse width: criterion
# ===========================================================================

RELAXED = {"width_ns": 1.5, "rise_ns": 0.27, "fall_ns": 0.29, "rise_end_v": VDD,
           "fall_end_v": 0.0}


def probe(**change):
    return {**RELAXED, "width_ns": 0.2, **change}


@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("share, passes", [(1.0 - 1e-6, True), (1.0 + 1e-6, False)])
def test_push_out_just_past_ten_percent_fails(edge, share, passes):
    limit = pulse_width.PUSH_OUT * RELAXED[f"{edge}_ns"]
    assert pulse_width.captured(probe(**{f"{edge}_ns": limit * share}), RELAXED, VDD) is passes


@pytest.mark.parametrize("rise, fall", [(0.6, 0.29), (0.27, 0.6)])
def test_either_edge_pushed_out_fails_the_width(rise, fall):
    assert not pulse_width.captured(probe(rise_ns=rise, fall_ns=fall), RELAXED, VDD)


@pytest.mark.parametrize("change, passes", [
    ({"rise_end_v": 0.9 * VDD + 1e-6}, True),
    ({"rise_end_v": 0.9 * VDD - 1e-6}, False),
    ({"fall_end_v": 0.1 * VDD - 1e-6}, True),
    ({"fall_end_v": 0.1 * VDD + 1e-6}, False),
])
def test_q_just_off_its_new_rail_at_the_end_fails(change, passes):
    assert pulse_width.captured(probe(**change), RELAXED, VDD) is passes


def test_a_relaxed_pulse_that_does_not_capture_fails():
    with pytest.raises(BenchError, match="the relaxed pulse of 1.5 ns did not capture"):
        pulse_width.classify([dict(RELAXED, rise_end_v=0.0), probe()], VDD)


def fake_values(schedule, widths, **change):
    # printed values of copies that all capture with the relaxed delays
    values = {}
    for copy, width in enumerate([schedule.relaxed] + widths):
        values.update({
            f"low{copy}": [0.0], f"high{copy}": [VDD],
            f"up{copy}": [(schedule.launch(1, width) + 0.27) * 1e-9],
            f"down{copy}": [(schedule.launch(3, width) + 0.29) * 1e-9],
            f"end_up{copy}": [VDD], f"end_down{copy}": [0.0]})
    values.update({name: [value] for name, value in change.items()})
    return values


def test_delays_are_read_from_the_launching_edge():
    schedule = pulse_width.Schedule("low", 0.5, VDD)
    rows = pulse_width.read(fake_values(schedule, [0.4]), schedule, [0.4])
    assert [row["width_ns"] for row in rows] == [schedule.relaxed, 0.4]
    for row in rows:
        assert (row["rise_ns"], row["fall_ns"]) == pytest.approx((0.27, 0.29), abs=1e-9)


@pytest.mark.parametrize("name, volts", [("low1", 0.9), ("high0", 0.9)])
def test_a_copy_that_did_not_start_from_its_state_fails(name, volts):
    schedule = pulse_width.Schedule("high", 0.01, VDD)
    with pytest.raises(BenchError, match="did not start its pulses from the set state"):
        pulse_width.read(fake_values(schedule, [0.2], **{name: volts}), schedule, [0.2])


def test_a_missing_measure_fails():
    schedule = pulse_width.Schedule("high", 0.01, VDD)
    values = fake_values(schedule, [0.2])
    del values["down1"]
    with pytest.raises(ngspice.NgspiceError, match="printed no value for down1"):
        pulse_width.read(values, schedule, [0.2])


# ===========================================================================
#  Pulse width: search
# ===========================================================================

def run_search(bracket, least, iterations):
    for _ in range(iterations):
        if bracket.done:
            break
        widths = bracket.widths()
        bracket.take(widths, [width >= least for width in widths])
    return bracket


def test_the_search_ends_on_the_least_width_that_captures():
    found = run_search(pulse_width.Bracket(0.01, 1.5, 8, 0.001), 0.161562, 5)
    assert 0.161562 <= found.least() <= 0.161562 + 0.001
    assert found.iterations == 4 and found.high - found.low <= 0.001


def test_the_first_iteration_simulates_both_ends_and_later_ones_only_between():
    bracket = pulse_width.Bracket(0.01, 1.0, 8, 0.001)
    first = bracket.widths()
    assert (len(first), first[0], first[-1]) == (10, 0.01, 1.0)
    bracket.take(first, [width >= 0.5 for width in first])
    assert len(bracket.widths()) == 8 and bracket.low < min(bracket.widths())


@pytest.mark.parametrize("tolerance, done", [(0.001 + 1e-9, True), (0.001 - 1e-9, False)])
def test_a_bracket_just_wider_than_its_tolerance_is_not_done(tolerance, done):
    # probes 1 ps apart leave a bracket of 1 ps
    bracket = pulse_width.Bracket(0.1, 0.109, 8, tolerance)
    widths = bracket.widths()
    bracket.take(widths, [width >= 0.1045 for width in widths])
    assert bracket.high - bracket.low == pytest.approx(0.001)
    assert bracket.done is done


def test_a_bracket_still_open_after_its_iterations_fails():
    found = run_search(pulse_width.Bracket(0.01, 1.5, 8, 0.001), 0.161562, 3)
    with pytest.raises(CellError, match="still wider than 1 ps after 3 iterations"):
        found.least()


@pytest.mark.parametrize("passed, message", [
    ([True] * 10, "the low end of the bracket, captures"),
    ([False] * 10, "the high end of the bracket, does not capture"),
    ([False, False, True, False, True, True, True, True, True, True],
     "captures but a wider one does not"),
    ([False, True], "got 2 verdicts for 10 widths"),
])
def test_a_bracket_whose_verdicts_do_not_fit_fails(passed, message):
    bracket = pulse_width.Bracket(0.01, 1.0, 8, 0.001)
    with pytest.raises(CellError, match=message):
        bracket.take(bracket.widths(), passed)


class FakeStage:
    part, vdd = {"load_min_ff": 0.5, "pulse_width": {"slews_ns": [0.01, 0.2, 1.5]}}, VDD

    def conditions(self):
        return {}

    def job(self, served, label, function, arguments, simulations=1):
        return type("FakeJob", (), {"name": label, "arguments": arguments})()


def threshold_run(least):
    # rows of a transient whose copies capture from least on
    def run(widths):
        return [dict(RELAXED)] + [probe(width_ns=width,
                                        rise_ns=0.27 + (0.0 if width >= least else 5.0))
                                  for width in widths]
    return run


def threshold_rows(least):
    # each job's search on threshold rows, as pulse_job runs it on ngspice
    def run(jobs, label):
        found = []
        for job in jobs:
            bracket, relaxed = pulse_width.search(
                threshold_run(least[job.arguments["sense"]]),
                pulse_width.Bracket(pulse_width.LEAST_NS, 1.5, pulse_width.PROBES,
                                    pulse_width.TOLERANCE_NS), VDD)
            found.append({"least_ns": bracket.least(), "bracket_ns": [bracket.low, bracket.high],
                          "iterations": bracket.iterations, "relaxed_ns": relaxed,
                          "history": bracket.history})
        return found
    return run


def test_a_search_runs_its_transients_until_the_bracket_closes():
    log = []

    def run(widths):
        log.append(list(widths))
        return threshold_run(0.161562)(widths)

    bracket, relaxed = pulse_width.search(run, pulse_width.Bracket(0.01, 1.5, 8, 0.001), VDD)
    assert 0.161562 <= bracket.least() <= 0.161562 + 0.001
    assert len(log) == bracket.iterations == 4 and len(log[0]) == 10 and len(log[1]) == 8
    assert relaxed == {"rise": 0.27, "fall": 0.29}


def test_the_bench_writes_each_sense_at_each_slew(monkeypatch):
    monkeypatch.setattr(pulse_width, "run_jobs", threshold_rows({"high": 0.16, "low": 0.24}))
    found = pulse_width.measure_pulse_widths(FakeStage(), None)
    assert found["pulse_width_slews_ns"] == [0.01, 0.2, 1.5]
    for sense, least in (("high", 0.16), ("low", 0.24)):
        assert all(least <= width <= least + 0.001 for width in found["min_pulse_width_ns"][sense])
    search = found["pulse_width_search"]["low"][0]
    assert search["relaxed_ns"] == {"rise": 0.27, "fall": 0.29} and search["load_ff"] == 0.5


def test_the_bench_fails_when_its_iterations_run_out(monkeypatch):
    monkeypatch.setattr(pulse_width, "run_jobs", threshold_rows({"high": 0.16, "low": 0.24}))
    monkeypatch.setattr(pulse_width, "ITERATIONS", 2)
    with pytest.raises(CellError, match="still wider than 1 ps after 2 iterations"):
        pulse_width.measure_pulse_widths(FakeStage(), None)


# ===========================================================================
#  Leakage
# ===========================================================================

@pytest.mark.parametrize("state", leakage.STATES)
def test_each_state_is_set_by_its_stimulus(state):
    # Q is D at the last rising clock, by hand from the two waves.
    clock, data = (pwl_points(text) for text in leakage.state_pwl(state, VDD))
    at = leakage.READ_NS
    rises = [t for t in crossings(clock, VDD / 2) if np.interp(t + 1e-3, *zip(*clock)) > VDD / 2]
    stored = np.interp(rises[-1], *zip(*data)) > VDD / 2
    found = (np.interp(at, *zip(*clock)) > VDD / 2, np.interp(at, *zip(*data)) > VDD / 2, stored)
    assert tuple(int(level) for level in found) == state


def test_the_operating_point_sets_the_inner_nodes_only():
    transistor = type("Transistor", (), {})
    inner = []
    for drain, gate, source in (("Q", "a_1", "VGND"), ("a_2", "CLK", "a_1"), ("a_3", "D", "a_2")):
        item = transistor()
        item.drain, item.gate, item.source = drain, gate, source
        inner.append(item)
    kit = StubKit()
    kit.transistors = lambda cell: inner
    assert leakage.internal_nodes(kit, "stub") == ["a_1", "a_2", "a_3"]


def power_values(**change):
    values = {}
    for copy, state in enumerate(leakage.STATES):
        values[f"power{copy}"] = [1.5e-11 + 1e-12 * copy]
        values[f"output{copy}"] = [state[2] * VDD]
    values.update({name: [value] for name, value in change.items()})
    return values


def test_leakage_is_the_supply_power_in_nw():
    found = leakage.read_power(power_values(), VDD)
    assert found == pytest.approx([0.015 + 0.001 * copy for copy in range(8)], rel=1e-12)


@pytest.mark.parametrize("volts, passes", [(0.18 - 1e-6, True), (0.18 + 1e-6, False)])
def test_a_state_whose_q_left_its_rail_fails(volts, passes):
    # copy 0 holds Q low
    values = power_values(output0=volts)
    if passes:
        leakage.read_power(values, VDD)
    else:
        with pytest.raises(BenchError, match="clock=0 data=0 output=0 was lost"):
            leakage.read_power(values, VDD)


@pytest.mark.parametrize("watts", [0.0, -1e-12])
def test_a_supply_that_gives_no_power_fails(watts):
    with pytest.raises(CellError, match="clock=1 data=1 output=1 draws"):
        leakage.read_power(power_values(power7=watts), VDD)


def test_a_missing_leakage_print_fails():
    values = power_values()
    del values["power3"]
    with pytest.raises(ngspice.NgspiceError, match="printed no value for power3"):
        leakage.read_power(values, VDD)


def test_a_leakage_deck_holds_one_supply_per_state_and_its_gmin():
    found = [{"a_1": 0.0, "output": 0.0}] * len(leakage.STATES)
    text = leakage.operating_deck(StubKit(), "stub", PINS, 25, VDD, "tt", CORNER, found)
    assert len(re.findall(r"^vpwr\d+ ", text, re.M)) == len(leakage.STATES)
    assert ".option reltol=1e-4 gmin=1e-15" in text
    assert ".nodeset v(xdut7.a_1)=0" in text and ".nodeset v(q7)=0" in text


# ===========================================================================
#  Internal power
# ===========================================================================

def test_q_follows_d_at_each_rising_clock_of_the_events():
    levels = dict(zip([name for _, _, name in power.EVENTS], power.expected_outputs()))
    assert (levels["clock_rise_low"], levels["clock_rise_high"]) == (0, 1)
    assert (levels["output_rise"], levels["output_fall"]) == (1, 0)
    # the data events leave Q where it was
    assert levels["data_rise_open"] == levels["data_rise_shut"] == 0


@pytest.mark.parametrize("slew", [0.01, 1.5])
def test_each_input_edge_lies_in_its_own_window(slew):
    clock, data, stop = power.stimulus(slew, VDD)
    window = power.window_ns(slew)
    edges = sorted(crossings(pwl_points(clock), VDD / 2) + crossings(pwl_points(data), VDD / 2))
    assert len(edges) == len(power.EVENTS)
    for number, edge in enumerate(edges):
        assert number * window < edge < (number + 1) * window - power.SETTLE_NS
    assert stop > len(power.EVENTS) * window


def energy_values(loads, window_ns, **change):
    values = {}
    for copy in range(len(loads)):
        for _, _, name in power.EVENTS:
            if name is None:
                continue
            tag = f"{name}_{copy}"
            level = dict(zip([n for _, _, n in power.EVENTS], power.expected_outputs()))[name]
            values.update({f"charge_{tag}": [-1.0e-14], f"standing_{tag}": [-2.0e-9],
                           f"output_{tag}": [level * VDD]})
    values.update({name: [value] for name, value in change.items()})
    return values


def test_energy_is_supply_charge_less_standing_power_over_the_window():
    window = power.window_ns(0.01)
    found = power.read(energy_values([0.5], window), 0.01, [0.5], VDD)
    by_hand = VDD * (1.0e-14 - 2.0e-9 * window * 1e-9) * 1e15
    assert found[0]["clock_rise_low"] == pytest.approx(by_hand, rel=1e-12)


def test_a_q_off_its_expected_rail_fails():
    values = energy_values([0.5], power.window_ns(0.01), output_output_rise_0=0.5)
    with pytest.raises(BenchError, match="Q is 0.5 V after output_rise, not 1.8 V"):
        power.read(values, 0.01, [0.5], VDD)


def event_row(**change):
    row = {name: 10.0 for _, _, name in power.EVENTS if name is not None}
    row.update(change)
    return row


@pytest.mark.parametrize("low, high", [(19.0, 17.0), (17.0, 19.0)])
def test_figures_by_hand(low, high):
    # One slew and two loads, 1 fF and 10 fF.
    rows = [event_row(clock_rise_low=low, clock_rise_high=high, clock_fall_low=23.0,
                      clock_fall_high=25.0, data_rise_open=13.0, data_fall_shut=5.5,
                      output_rise=39.0 + 3.24 * load, output_fall=41.0)
            for load in (1.0, 10.0)]
    clock, data, output = power.figures([rows], [1.0, 10.0], VDD)
    assert clock == {"rise": [pytest.approx(18.0)], "fall": [pytest.approx(24.0)]}
    assert (data["clock_low"]["rise"], data["clock_high"]["fall"]) == ([13.0], [5.5])
    # the rising edge loses the load's C V² and the clock's own rise
    assert output["rise"] == [[pytest.approx(21.0), pytest.approx(21.0)]]
    assert output["fall"] == [[pytest.approx(23.0), pytest.approx(23.0)]]


# ===========================================================================
#  Record
# ===========================================================================

SLEWS = [0.01, 0.5, 1.5]
LOADS = [0.5, 5.0, 50.0]

# Unequal figures everywhere, so that an exchanged sense, level or axis shows.
POWER_FIELDS = {
    "leakage_states": [{"clock": c, "data": d, "output": q,
                        "power_nw": round(0.01 + 0.001 * (4 * c + 2 * d + q), 6)}
                       for c in (0, 1) for d in (0, 1) for q in (0, 1)],
    "pulse_width_slews_ns": SLEWS,
    "min_pulse_width_ns": {"high": [0.16, 0.31, 0.45], "low": [0.24, 0.5, 0.92]},
    "pulse_width_search": {"high": [], "low": []},
    "energy_slews_ns": SLEWS,
    "energy_loads_ff": LOADS,
    "clock_energy_fj": {"rise": [18.5, 17.6, 18.1], "fall": [23.9, 22.9, 23.5]},
    "data_energy_fj": {"clock_low": {"rise": [13.4, 13.0, 13.6], "fall": [17.3, 16.9, 17.5]},
                       "clock_high": {"rise": [-0.2, -0.4, 0.4], "fall": [5.5, 5.4, 6.1]}},
    "output_energy_fj": {"rise": [[18.9, 19.2, 19.8], [18.8, 19.1, 19.6], [18.6, 18.9, 19.5]],
                         "fall": [[22.4, 22.8, 23.2], [22.3, 22.7, 23.1], [22.5, 22.9, 23.3]]},
    "energy_events_fj": {"output_rise": [[39.0, 54.0, 200.0]] * 3},
}


def add_power_fields(cells, change=None):
    path = Path(cells) / CORNER / f"{CELL}.json"
    data = json.loads(path.read_text())
    data.update(json.loads(json.dumps(POWER_FIELDS)))
    if change:
        change(data)
    path.write_text(json.dumps(data, indent=1) + "\n")
    restamp_sigma(cells)
    return path


def test_a_record_with_power_figures_is_written_back_the_same(tmp_path):
    path = add_power_fields(copy_case_records(tmp_path / "cells"))
    before = path.read_bytes()
    found = record.read(tmp_path / "cells", CORNER, CELL)
    assert found.min_pulse_width_ns["low"].tolist() == [0.24, 0.5, 0.92]
    record.write(found, tmp_path / "cells")
    assert path.read_bytes() == before


@pytest.mark.parametrize("change, message", [
    (lambda d: d["leakage_states"][0].__setitem__("clock", 2), "a level other than 0 or 1"),
    (lambda d: d["leakage_states"][1].update(output=0), r"state \(0, 0, 0\) is listed twice"),
    (lambda d: d["leakage_states"][2].__setitem__("power_nw", -0.01), "not above 0"),
    (lambda d: d["leakage_states"][3].pop("power_nw"), "is not a clock, data and output"),
    (lambda d: d["min_pulse_width_ns"].pop("low"), "holds high, not high and low"),
    (lambda d: d["min_pulse_width_ns"]["high"].pop(), r"has shape \(2,\), expected \(3,\)"),
    (lambda d: d["min_pulse_width_ns"]["high"].__setitem__(0, 0.0), "not positive"),
    (lambda d: d.pop("energy_loads_ff"), "output_energy_fj has no energy_loads_ff beside it"),
    (lambda d: d["data_energy_fj"].pop("clock_high"), "not a clock_low and a clock_high"),
    (lambda d: d["output_energy_fj"]["fall"][1].append(1.0), "output_energy_fj fall"),
])
def test_a_garbled_power_figure_fails(tmp_path, change, message):
    add_power_fields(copy_case_records(tmp_path / "cells"), change)
    with pytest.raises(record.RecordError, match=message):
        record.read(tmp_path / "cells", CORNER, CELL)


# ===========================================================================
#  Liberty
# ===========================================================================

@pytest.fixture(scope="module")
def kit():
    return Kit("sky130A")


def write_candidate(kit, folder, with_power=True, change=None):
    cells = copy_case_records(folder / "cells")
    if with_power:
        add_power_fields(cells, change)
    return writer.write_candidate(configuration.load(CONFIG), kit, cells, folder / "candidate",
                                  CELL, CORNER)


def numbers(group, name):
    return [float(v) for v in group.complex[name][0][0].split(",")]


def test_the_written_groups_hold_the_record_figures(kit, tmp_path):
    cell = reader.read(write_candidate(kit, tmp_path)).root.child("cell", CELL)
    # leakage in nW, the cell's as the mean of its states
    states = {group.attributes["when"]: float(group.attributes["value"])
              for group in cell.children("leakage_power")}
    assert states["!CLK&!D&!Q"] == 0.01 and states["!CLK&!D&Q"] == 0.011
    assert states["!CLK&D&!Q"] == 0.012 and states["CLK&!D&!Q"] == 0.014
    assert float(cell.attributes["cell_leakage_power"]) == pytest.approx(0.0135, abs=1e-7)
    # clock energy in pJ and its pulse widths, high as rise_constraint
    clock = cell.child("pin", "CLK")
    energy = clock.child("internal_power")
    assert numbers(energy.child("rise_power"), "values") == [0.0185, 0.0176, 0.0181]
    assert numbers(energy.child("fall_power"), "values") == [0.0239, 0.0229, 0.0235]
    width = clock.child("timing")
    assert (width.attributes["related_pin"], width.attributes["timing_type"]) == \
        ("CLK", "min_pulse_width")
    assert numbers(width.child("rise_constraint"), "values") == [0.16, 0.31, 0.45]
    assert numbers(width.child("fall_constraint"), "values") == [0.24, 0.5, 0.92]
    # data energy by clock level
    data = {group.attributes["when"]: group for group in cell.child("pin", "D").children(
        "internal_power")}
    assert numbers(data["!CLK"].child("rise_power"), "values") == [0.0134, 0.013, 0.0136]
    assert numbers(data["CLK"].child("rise_power"), "values") == [-0.0002, -0.0004, 0.0004]
    # output energy from the clock, slew by load
    output = cell.child("pin", "Q").child("internal_power")
    assert output.attributes["related_pin"] == "CLK"
    rise = output.child("rise_power")
    assert numbers(rise, "index_2") == [0.0005, 0.005, 0.05]
    assert [float(v) for v in rise.complex["values"][0][2].split(",")] == \
        [0.0186, 0.0189, 0.0195]


def test_the_templates_name_their_variables(kit, tmp_path):
    root = reader.read(write_candidate(kit, tmp_path)).root
    pulse = root.child("lu_table_template", "pulse_3")
    assert pulse.attributes == {"variable_1": "related_pin_transition"}
    energy = root.child("power_lut_template", "energy_3x3")
    assert energy.attributes == {"variable_1": "input_transition_time",
                                 "variable_2": "total_output_net_capacitance"}


def body_lines(path):
    text = Path(path).read_text()
    return text[text.index("library ("):].splitlines()


def test_the_new_groups_leave_every_other_line_as_it_was(kit, tmp_path):
    plain = body_lines(write_candidate(kit, tmp_path / "plain", with_power=False))
    full = iter(body_lines(write_candidate(kit, tmp_path / "full")))
    # every line of the plain file, in its order, among the lines of the full one
    assert all(any(line == other for other in full) for line in plain)


def test_a_record_without_the_figures_names_each_group_left_out(kit, tmp_path):
    text = write_candidate(kit, tmp_path, with_power=False).read_text()
    for group in ("leakage_power", "min_pulse_width", "internal_power"):
        assert f"/* {group} is left out: the cell record holds no figures for it" in text
    assert "leakage_power ()" not in text and "timing_type : min_pulse_width" not in text


@pytest.mark.parametrize("share, passes", [(1.0, True), (1.0 + 1e-6, False)])
def test_energy_loads_just_past_max_capacitance_fail(kit, tmp_path, share, passes):
    def reach(data):
        data["energy_loads_ff"] = [0.5, 5.0, data["max_capacitance_ff"] * share]
    if passes:
        write_candidate(kit, tmp_path, change=reach)
    else:
        with pytest.raises(LibertyError, match="past max_capacitance"):
            write_candidate(kit, tmp_path, change=reach)


def unit_header(**strings):
    shipped = header.parse_header(header.header_text(Kit("sky130A").liberty(CORNER)))
    return header.Header(dict(shipped.strings, **strings), shipped.numbers,
                         shipped.capacitance_value, shipped.capacitance_unit,
                         shipped.technology)


@pytest.mark.parametrize("strings, energy, leakage_scale", [
    ({}, 1e-3, 1.0),                                       # pJ and nW
    ({"leakage_power_unit": "1pW"}, 1e-3, 1000.0),
    ({"voltage_unit": "1mV"}, 1e3, 1.0),                   # pF times mV squared, 1 aJ
])
def test_energy_is_in_capacitance_times_voltage_squared(strings, energy, leakage_scale):
    found = writer.scales(unit_header(**strings))
    assert (found.energy, found.leakage) == (pytest.approx(energy), leakage_scale)
    assert (found.time, found.load) == (1.0, pytest.approx(1e-3))


@pytest.mark.parametrize("strings, message", [
    ({"leakage_power_unit": "1fW"}, "leakage_power_unit 1fW is not one Zevar writes"),
    ({"voltage_unit": "1kV"}, "voltage_unit 1kV is not one Zevar writes"),
])
def test_a_unit_zevar_does_not_write_fails(strings, message):
    with pytest.raises(LibertyError, match=message):
        writer.scales(unit_header(**strings))


def test_opensta_reads_the_written_liberty_without_a_warning(kit, tmp_path):
    if shutil.which("sta") is None:
        pytest.fail("OpenSTA (sta) is not on PATH, so the written Liberty cannot be read")
    path = write_candidate(kit, tmp_path)
    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty {path}\nputs \"cells [llength [get_lib_cells "
                      f"*/{CELL}]]\"\n")
    done = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)],
                          capture_output=True, text=True)
    log = done.stdout + done.stderr
    assert done.returncode == 0, log
    assert "cells 1" in log
    assert not re.search(r"warning|error", log, re.I), log


# ===========================================================================
#  Second simulations on the kit's cell
# ===========================================================================

@pytest.fixture(scope="module")
def cell_kit():
    return Kit("sky130A", netlists=str(ROOT / "netlists" / "{cell}.spice"))


def job_conditions(kit):
    return dict(kit=kit.name, pdk_root=str(kit.root.parent), netlists=kit.netlists, inputs="",
                cell=CELL, pins=PINS, temp_c=25, vdd=VDD, section="tt", corner=CORNER)


def second_deck(kit, title, lines, control):
    return "\n".join([f"* {title}", ".option scale=1e-6", ".option reltol=1e-4 trtol=1",
                      f".lib {kit.models_lib} tt", ".temp 25", kit.cell_subckt(CELL).strip(),
                      *lines, ".control", *control, "quit", ".endc", ".end", ""])


def flop_line(name, clock, data, supply, output):
    # ports in the extracted netlist's order, CLK D VGND VNB VPB VPWR Q
    return f"{name} {clock} {data} 0 0 {supply} {supply} {output} {CELL}"


def ramps(start_level, edges, ramp):
    # PWL text of a wave that turns over at each 50 % time of edges
    level, points = start_level, [(0.0, start_level)]
    for middle in edges:
        level = VDD - level
        points += [(middle - ramp / 2, VDD - level), (middle + ramp / 2, level)]
    return " ".join(f"{t:.6g}n {v:.6g}" for t, v in points)


# A run of the search at clock slew 0.01 ns put the high pulse at 0.16156 ns
# and the low pulse at 0.23551 ns.
WIDTHS = {"high": 0.16156, "low": 0.23551}


@pytest.mark.ngspice
@pytest.mark.parametrize("sense", ["high", "low"])
def test_pulse_width_against_a_second_simulation(cell_kit, tmp_path, sense):
    # The second simulation gives each Q edge a copy of its own. Q is set by
    # a relaxed pulse, D moves 1 ns before the pulse under test, and the
    # delay is taken from the launching clock edge by trig and targ. 3 %
    # above the figure both edges capture within the push-out and 3 % below
    # one does not, so a halved or doubled figure or one of the other sense
    # fails.
    width = WIDTHS[sense]
    ramp = 0.01 / bench.SLEW_SHARE
    tries = [1.5, 0.97 * width, 1.03 * width]
    rest = 0.0 if sense == "high" else VDD
    lines, control, half = [f"vpwr vpwr 0 {VDD}"], ["tran 0.001n 9n 0 0.002n"], VDD / 2
    for copy, (edge, pulse) in enumerate((e, p) for e in ("rise", "fall") for p in tries):
        start = 0 if edge == "rise" else VDD
        second = 4.0 if sense == "high" else 4.0 + pulse
        clock = [1.0, 2.5, 4.0, 4.0 + pulse]
        lines += [f"vclk{copy} clk{copy} 0 pwl({ramps(rest, clock, ramp)})",
                  f"vd{copy} d{copy} 0 pwl({ramps(start, [3.0], 0.05 / bench.SLEW_SHARE)})",
                  flop_line(f"xflop{copy}", f"clk{copy}", f"d{copy}", "vpwr", f"q{copy}"),
                  f"cq{copy} q{copy} 0 0.5f"]
        sense_word = "rise" if edge == "rise" else "fall"
        control += [f"meas tran delay{copy} trig v(clk{copy}) val={half} rise=1 "
                    f"td={second - 0.01:.6g}n targ v(q{copy}) val={half} {sense_word}=1 "
                    f"td={second - 0.01:.6g}n",
                    f"meas tran end{copy} find v(q{copy}) at=8.9n"]
    values = ngspice.run(second_deck(cell_kit, f"{sense} pulses", lines, control), tmp_path,
                         "second")
    works = []
    for edge_number, edge in enumerate(("rise", "fall")):
        copies = [3 * edge_number + n for n in range(3)]
        relaxed = ngspice.one(values, f"delay{copies[0]}")
        works.append([ngspice.one(values, f"delay{copy}") <= 1.10 * relaxed
                      and abs(ngspice.one(values, f"end{copy}") - (VDD if edge == "rise" else 0))
                      < 0.1 * VDD for copy in copies[1:]])
    short, wide = (all(found[n] for found in works) for n in (0, 1))
    assert (short, wide) == (False, True)
    # and the bench's own transient classes the two widths alike
    conditions = {key: value for key, value in job_conditions(cell_kit).items()
                  if key != "inputs"}
    decks = pulse_width.Decks(tmp_path, **conditions, sense=sense, slew_ns=0.01, load_ff=0.5,
                              copies=4)
    try:
        rows = decks.run(tries[1:])
    finally:
        decks.close()
    assert len(rows) == 3 and pulse_width.classify(rows, VDD)[1] == [False, True]


# Inner nodes of the extracted dfxtp_1, by hand from its netlist. a_27_47 is
# CLK inverted and a_193_47 is CLK again. a_381_47 is D inverted and passes
# to the master node a_466_413 while CLK is low, and a_634_159 is the
# master's inverse. The slave node a_891_413 follows Q, and a_1059_315 is
# its inverse.
def inner_levels(clock, data, output):
    master = (1 - data) if not clock else (1 - output)
    return {"a_27_47": 1 - clock, "a_193_47": clock, "a_381_47": 1 - data,
            "a_466_413": master, "a_634_159": 1 - master, "a_891_413": output,
            "a_1059_315": 1 - output}


@pytest.mark.ngspice
def test_leakage_against_an_operating_point_set_by_hand(cell_kit, tmp_path):
    # The bench finds each state by a transient and takes every node from
    # it; the second simulation sets the storage nodes from the logic by
    # hand. The least, the greatest and one between, within 1 %.
    conditions = job_conditions(cell_kit)
    found = leakage.states_job(tmp_path, **conditions)
    product = dict(zip(leakage.STATES, leakage.leakage_job(tmp_path, **conditions,
                                                           found=found)))
    chosen = [min(product, key=product.get), max(product, key=product.get), (0, 0, 0)]
    assert len(set(chosen)) == 3
    lines, control = [], ["op"]
    for copy, (clock, data, output) in enumerate(chosen):
        lines += [f"vpwr{copy} vpwr{copy} 0 {VDD}", f"vclk{copy} clk{copy} 0 {clock * VDD}",
                  f"vd{copy} d{copy} 0 {data * VDD}",
                  flop_line(f"xflop{copy}", f"clk{copy}", f"d{copy}", f"vpwr{copy}",
                            f"q{copy}"),
                  f".nodeset v(q{copy})={output * VDD}"]
        lines += [f".nodeset v(xflop{copy}.{node})={level * VDD}"
                  for node, level in inner_levels(clock, data, output).items()]
        control += [f"let supply{copy} = -{VDD} * i(vpwr{copy})", f"print supply{copy}"]
    text = second_deck(cell_kit, "states set by hand", lines, control)
    values = ngspice.run(text.replace(".option reltol=1e-4 trtol=1",
                                      ".option reltol=1e-4 gmin=1e-15"), tmp_path, "by_hand")
    for copy, state in enumerate(chosen):
        by_hand = ngspice.one(values, f"supply{copy}") * 1e9
        assert product[state] == pytest.approx(by_hand, rel=0.01), state


@pytest.mark.ngspice
def test_internal_energy_against_single_event_runs(cell_kit, tmp_path):
    # Each copy of the second simulation makes one measured edge after two
    # clock cycles, and its energy is the supply's charge over 7 ns less the
    # current at the end over the same time, as the signoff check takes it.
    rows = power.energy_job(tmp_path, **job_conditions(cell_kit), slew_ns=0.01,
                            loads_ff=[0.5, 50.0])
    clock, data, output = power.figures([rows], [0.5, 50.0], VDD)
    # D moves at the clock's slew, as in the bench
    ramp = 0.01 / bench.SLEW_SHARE
    warm = [1.0, 3.0, 5.0, 7.0]
    cases = {  # clock edges, D from, D edges, measured edge
        "rise_low":       (warm + [9.0], 0.0, [], 9.0),
        "rise_high":      (warm + [9.0], VDD, [], 9.0),
        "fall_low":       (warm + [9.0, 11.0], 0.0, [], 11.0),
        "fall_high":      (warm + [9.0, 11.0], VDD, [], 11.0),
        "q_rise":         (warm + [9.0], 0.0, [8.0], 9.0),
        "q_fall":         (warm + [9.0], VDD, [8.0], 9.0),
        "data_fall_open": (warm, 0.0, [7.5, 8.5], 8.5),
        "data_rise_shut": (warm + [9.0], 0.0, [10.0], 10.0),
    }
    lines, control, window = [], ["tran 0.0005n 19n 0 0.002n"], 7.0
    for name, (clock_edges, start, moves, edge) in cases.items():
        lines += [f"vpwr_{name} vpwr_{name} 0 {VDD}",
                  f"vclk_{name} clk_{name} 0 pwl({ramps(0.0, clock_edges, ramp)})",
                  f"vd_{name} d_{name} 0 pwl({ramps(start, moves, ramp)})",
                  flop_line(f"xflop_{name}", f"clk_{name}", f"d_{name}", f"vpwr_{name}",
                            f"q_{name}"),
                  f"cq_{name} q_{name} 0 0.5f"]
        first, last = edge - 0.1, edge - 0.1 + window
        control += [f"meas tran charge_{name} integ i(vpwr_{name}) from={first:.6g}n "
                    f"to={last:.6g}n",
                    f"meas tran end_{name} find i(vpwr_{name}) at={last:.6g}n"]
    values = ngspice.run(second_deck(cell_kit, "single edges", lines, control), tmp_path,
                         "single")
    energy = {name: -VDD * (ngspice.one(values, f"charge_{name}")
                            - ngspice.one(values, f"end_{name}") * window * 1e-9) * 1e15
              for name in cases}
    held = 0.5 * (energy["rise_low"] + energy["rise_high"])
    assert clock["rise"][0] == pytest.approx(held, rel=0.02)
    assert clock["fall"][0] == pytest.approx(0.5 * (energy["fall_low"] + energy["fall_high"]),
                                             rel=0.02)
    assert data["clock_low"]["fall"][0] == pytest.approx(energy["data_fall_open"], rel=0.02)
    # A D rise with the master latch shut gives back about as much through
    # D's coupling to the supply as its inverter draws, a small negative
    # figure, held to 0.1 fJ.
    assert data["clock_high"]["rise"][0] == pytest.approx(energy["data_rise_shut"], abs=0.1)
    assert output["rise"][0][0] == pytest.approx(energy["q_rise"] - held - 0.5 * VDD ** 2,
                                                 rel=0.03)
    assert output["fall"][0][0] == pytest.approx(energy["q_fall"] - held, rel=0.03)
    # By hand, 50 fF take 162 fJ from the supply on the rising edge alone,
    # eight times the output's own energy. With that taken out the energy
    # moves by a few percent from 0.5 fF to 50 fF.
    for sense in ("rise", "fall"):
        assert output[sense][0][1] == pytest.approx(output[sense][0][0], rel=0.10)
