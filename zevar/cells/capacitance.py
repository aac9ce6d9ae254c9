# ---------------------------------------------------------------------------
#  capacitance.py          pin capacitance bench, charge over swing
# ---------------------------------------------------------------------------

from pathlib import Path

from zevar import ngspice
from zevar.cells import bench
from zevar.cells.bench import SLEW_SHARE, CellError, instance_line, pwl
from zevar.jobs import run_jobs
from zevar.kit import Kit

TEMPLATE = bench.SPICE / "pin_capacitance.sp"

PINS   = ("clock", "data")
SENSES = ("rise", "fall")


# ===========================================================================
#  Deck
# ===========================================================================

def schedule(slew_ns, settle_ns):
    # loading pulse, then the measured edges
    span = slew_ns / SLEW_SHARE + settle_ns
    start = 0.2
    edges = {
        ("clock", "rise"): start + 2 * span,
        ("clock", "fall"): start + 3 * span,
        ("data",  "rise"): start + 4 * span,
        ("data",  "fall"): start + 5 * span,
    }
    return edges, span, start + 6 * span


def deck(kit, cell, pins, temp_c, vdd, section, corner, slew_ns, settle_ns):
    edges, span, stop = schedule(slew_ns, settle_ns)
    ramp = slew_ns / SLEW_SHARE
    # clock pulse that loads Q with the low D
    start = edges[("clock", "rise")] - 2 * span
    clock = [(0.0, 0.0), (start, 0.0), (start + ramp, vdd), (start + span, vdd),
             (start + span + ramp, 0.0)]
    data = [(0.0, 0.0)]
    for pin, points in (("clock", clock), ("data", data)):
        for sense, level in (("rise", vdd), ("fall", 0.0)):
            edge = edges[(pin, sense)]
            points += [(edge, vdd - level), (edge + ramp, level)]
    # charge of each edge over its ramp and settling
    measures = []
    for (pin, sense), edge in sorted(edges.items()):
        source = "vclk" if pin == "clock" else "vd"
        measures.append(f"meas tran charge_{pin}_{sense} integ i({source}) "
                        f"from={edge:.6g}n to={edge + span:.6g}n")
    return TEMPLATE.read_text().format(
        cell=cell, corner=corner, slew_ns=f"{slew_ns:.6g}", kit_models=kit.models_lib,
        section=section, temp_c=temp_c, cell_subckt=kit.cell_subckt(cell).strip(), vdd=vdd,
        clock_pwl=pwl(clock), data_pwl=pwl(data),
        instance=instance_line(kit, cell, pins, 0),
        step_ns=f"{ramp / 40:.6g}", stop_ns=f"{stop:.6g}", max_step_ns=f"{ramp / 10:.6g}",
        measures="\n".join(measures))


def read(values, pins, vdd):
    # A source that drives a rising edge delivers charge, so its current
    # reads negative in ngspice.
    result = {}
    for pin in PINS:
        rise = -ngspice.one(values, f"charge_{pin}_rise") / vdd * 1e12
        fall = ngspice.one(values, f"charge_{pin}_fall") / vdd * 1e12
        if not (rise > 0 and fall > 0):
            raise CellError(f"pin {pins[pin]} took charge of the wrong sign "
                            f"({rise:.4g} pF rise, {fall:.4g} pF fall)")
        result[pins[pin]] = {"rise": rise, "fall": fall}
    return result


# ===========================================================================
#  Job and bench
# ===========================================================================

def capacitance_job(folder, kit, pdk_root, netlists, inputs, cell, pins, temp_c, vdd,
                    section, corner, slew_ns, settle_ns):
    kit = Kit(kit, pdk_root, netlists=netlists)
    text = deck(kit, cell, pins, temp_c, vdd, section, corner, slew_ns, settle_ns)
    return read(ngspice.run(text, folder, "pin_capacitance"), pins, vdd)


def measure_pins(stage, arc):
    part = stage.part
    job = stage.job(BENCH, "pin_capacitance", capacitance_job,
                    dict(stage.conditions(), slew_ns=part["capacitance_slew_ns"],
                         settle_ns=part["capacitance_settle_ns"]))
    found = run_jobs([job], "cells pin capacitance")[0]
    # A result read back from the cache has its keys sorted, so pins and
    # senses are put back in the order of a fresh run.
    ordered = {}
    for role in PINS:
        entry = found[stage.pins[role]]
        ordered[stage.pins[role]] = {sense: entry[sense] for sense in SENSES}
    return {"pin_capacitance": ordered, "pin_capacitance_slew_ns": part["capacitance_slew_ns"]}


BENCH = bench.register(bench.Bench(
    name="pin_capacitance",
    template=TEMPLATE,
    measures=tuple(f"{sense}_capacitance" for sense in SENSES),
    groups=("capacitance", "rise_capacitance", "fall_capacitance"),
    run=measure_pins,
    sources=tuple(Path(__file__).with_name(name) for name in ("bench.py", "capacitance.py")),
))
