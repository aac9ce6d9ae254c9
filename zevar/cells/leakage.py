# ---------------------------------------------------------------------------
#  leakage.py              leakage power of each stable state of a flop
# ---------------------------------------------------------------------------

import itertools
from pathlib import Path

from zevar import ngspice
from zevar.cells import bench
from zevar.cells.bench import SLEW_SHARE, BenchError, CellError, pwl
from zevar.cells.pulse_width import instance_line
from zevar.jobs import run_jobs
from zevar.kit import Kit

TEMPLATE = bench.SPICE / "leakage.sp"

# Levels of clock, data and output in every state.
ROLES  = ("clock", "data", "output")
STATES = tuple(itertools.product((0, 1), repeat=len(ROLES)))

# Junction conductance of the operating point. At ngspice's default of
# 1e-12 S the solver's own conductance across the cell's junctions draws
# about three times the leakage itself, and at 1e-15 S well under 1 % of it.
GMIN_S = 1e-15

# Share of VDD within which Q must stand on its rail.
RAIL_SHARE = 0.10

# transient that sets each state
EDGE_SLEW_NS = 0.05
CAPTURE_NS   = 1.0       # clock rise that stores Q
FALL_NS      = 3.0       # clock fall after it
CLOCK_NS     = 5.0       # clock rise of the states with the clock high
DATA_NS      = 6.0       # data edge to its level
READ_NS      = 8.0       # node voltages read for the operating point


# ===========================================================================
#  Decks
# ===========================================================================

def internal_nodes(kit, cell):
    ports = set(kit.cell_ports(cell))
    return sorted({node for transistor in kit.transistors(cell)
                   for node in (transistor.drain, transistor.gate, transistor.source)} - ports)


def state_pwl(state, vdd):
    # Q stored by a clock pulse with data at its level, then clock and data
    # moved to theirs
    clock, data, output = state
    ramp = EDGE_SLEW_NS / SLEW_SHARE
    clock_points = [(0.0, 0.0), (CAPTURE_NS, 0.0), (CAPTURE_NS + ramp, vdd),
                    (FALL_NS, vdd), (FALL_NS + ramp, 0.0)]
    if clock:
        clock_points += [(CLOCK_NS, 0.0), (CLOCK_NS + ramp, vdd)]
    data_points = [(0.0, output * vdd), (DATA_NS, output * vdd), (DATA_NS + ramp, data * vdd)]
    return pwl(clock_points), pwl(data_points)


def deck(kit, cell, pins, temp_c, vdd, section, corner, purpose, sources, nodesets, options,
         control):
    instances = [instance_line(kit, cell, pins, copy, f"clk{copy}", f"d{copy}", f"vpwr{copy}")
                 for copy in range(len(STATES))]
    return TEMPLATE.read_text().format(
        cell=cell, corner=corner, purpose=purpose, copies=len(STATES),
        kit_models=kit.models_lib, section=section, temp_c=temp_c, options=options,
        cell_subckt=kit.cell_subckt(cell).strip(), sources="\n".join(sources),
        instances="\n".join(instances), nodesets="\n".join(nodesets),
        control="\n".join(control))


def supply_line(copy, vdd):
    return f"vpwr{copy:<4d} vpwr{copy}  0   {vdd}"


def states_deck(kit, cell, pins, temp_c, vdd, section, corner):
    nodes = internal_nodes(kit, cell)
    sources, control = [], [f"tran {EDGE_SLEW_NS / 20:.6g}n {READ_NS:.6g}n 0 "
                            f"{EDGE_SLEW_NS:.6g}n"]
    for copy, state in enumerate(STATES):
        clock, data = state_pwl(state, vdd)
        sources += [supply_line(copy, vdd), f"vclk{copy:<4d} clk{copy}  0   pwl({clock})",
                    f"vd{copy:<6d} d{copy}    0   pwl({data})"]
        names = [f"xdut{copy}.{node}" for node in nodes] + [f"q{copy}"]
        control += [f"meas tran n{copy}_{index} find v({name}) at={READ_NS:.6g}n"
                    for index, name in enumerate(names)]
    return deck(kit, cell, pins, temp_c, vdd, section, corner, "states set by a transient",
                sources, [], "", control)


def read_states(values, kit, cell):
    # node -> volts of each state, Q last
    nodes = internal_nodes(kit, cell) + ["output"]
    return [{node: ngspice.one(values, f"n{copy}_{index}") for index, node in enumerate(nodes)}
            for copy in range(len(STATES))]


def operating_deck(kit, cell, pins, temp_c, vdd, section, corner, found):
    # One operating point of all states, each from the node voltages its
    # transient left, so that the stored state is the one the solver finds.
    sources, nodesets, control = [], [], ["op"]
    for copy, (state, volts) in enumerate(zip(STATES, found)):
        clock, data, _ = state
        sources += [supply_line(copy, vdd), f"vclk{copy:<4d} clk{copy}  0   {clock * vdd}",
                    f"vd{copy:<6d} d{copy}    0   {data * vdd}"]
        for node, value in sorted(volts.items()):
            name = f"q{copy}" if node == "output" else f"xdut{copy}.{node}"
            nodesets.append(f".nodeset v({name})={value:.9g}")
        control += [f"let power{copy} = -{vdd} * i(vpwr{copy})", f"print power{copy}",
                    f"let output{copy} = v(q{copy})", f"print output{copy}"]
    return deck(kit, cell, pins, temp_c, vdd, section, corner, "operating point", sources,
                nodesets, f"gmin={GMIN_S:g}", control)


def read_power(values, vdd):
    # Supply power of each state in nW. A lost state or a supply that takes
    # power back fails.
    result = []
    for copy, state in enumerate(STATES):
        output = ngspice.one(values, f"output{copy}")
        if abs(output - state[2] * vdd) > RAIL_SHARE * vdd:
            raise BenchError(f"state {state_name(state)} was lost at the operating point (Q "
                             f"{output:.3g} V)")
        power = ngspice.one(values, f"power{copy}") * 1e9
        if not power > 0.0:
            raise CellError(f"state {state_name(state)} draws {power:.4g} nW from its supply")
        result.append(power)
    return result


def state_name(state):
    return " ".join(f"{role}={level}" for role, level in zip(ROLES, state))


# ===========================================================================
#  Jobs and bench
# ===========================================================================

def states_job(folder, kit, pdk_root, netlists, inputs, cell, pins, temp_c, vdd, section,
               corner):
    kit = Kit(kit, pdk_root, netlists=netlists)
    values = ngspice.run(states_deck(kit, cell, pins, temp_c, vdd, section, corner), folder,
                         "leakage_states")
    return read_states(values, kit, cell)


def leakage_job(folder, kit, pdk_root, netlists, inputs, cell, pins, temp_c, vdd, section,
                corner, found):
    kit = Kit(kit, pdk_root, netlists=netlists)
    values = ngspice.run(operating_deck(kit, cell, pins, temp_c, vdd, section, corner, found),
                         folder, "leakage")
    return read_power(values, vdd)


def measure_leakage(stage, arc):
    conditions = stage.conditions()
    found = run_jobs([stage.job(BENCH, "leakage/states", states_job, conditions)],
                     "cells leakage states")[0]
    powers = run_jobs([stage.job(BENCH, "leakage/power", leakage_job,
                                 dict(conditions, found=found))],
                      "cells leakage power")[0]
    return {"leakage_states": [dict(zip(ROLES, state), power_nw=power)
                               for state, power in zip(STATES, powers)]}


BENCH = bench.register(bench.Bench(
    name="leakage_power",
    template=TEMPLATE,
    measures=("leakage_power",),
    groups=("leakage_power", "cell_leakage_power"),
    run=measure_leakage,
    sources=tuple(Path(__file__).with_name(name)
                  for name in ("bench.py", "leakage.py", "pulse_width.py")),
))
