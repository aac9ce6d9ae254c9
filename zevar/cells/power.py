# ---------------------------------------------------------------------------
#  power.py                internal energy of clock, data and output events
# ---------------------------------------------------------------------------

from pathlib import Path

from zevar import ngspice
from zevar.cells import bench
from zevar.cells.bench import SLEW_SHARE, BenchError, CellError, pwl
from zevar.cells.pulse_width import instance_line
from zevar.jobs import run_jobs
from zevar.kit import Kit

TEMPLATE = bench.SPICE / "internal_power.sp"

SENSES = ("rise", "fall")

# Input slews of the energy tables: the least and greatest table slew and
# one between.
SLEWS_NS = (0.01, 0.5, 1.5)

# Loads of the output table, in multiples of the least load of the delay
# tables.
LOAD_STEPS = (1.0, 10.0, 100.0)

# Each event of the transient has a window of its own and names the pin
# that moves, its new level and the energy it measures, or None where it
# only sets the state. Every clock event measured follows a whole clock
# cycle in which nothing else changed.
EVENTS = (
    ("clock", 1, None),
    ("clock", 0, None),
    ("clock", 1, None),
    ("clock", 0, None),
    ("clock", 1, "clock_rise_low"),     # data and Q low
    ("clock", 0, "clock_fall_low"),
    ("data",  1, "data_rise_open"),     # clock low, the master latch follows D
    ("data",  0, "data_fall_open"),
    ("clock", 1, None),
    ("data",  1, "data_rise_shut"),     # clock high, the master latch holds
    ("data",  0, "data_fall_shut"),
    ("clock", 0, None),
    ("data",  1, None),
    ("clock", 1, "output_rise"),
    ("clock", 0, None),
    ("clock", 1, None),
    ("clock", 0, None),
    ("clock", 1, "clock_rise_high"),    # data and Q high
    ("clock", 0, "clock_fall_high"),
    ("data",  0, None),
    ("clock", 1, "output_fall"),
)

# schedule of each window
LEAD_NS    = 0.1      # window start to the start of the input ramp
SETTLE_NS  = 4.0      # input ramp end to the window end, Q settled at the largest load
TAIL_SHARE = 0.1      # end of the window whose mean supply power is the leakage

# Share of VDD within which Q must stand on its expected rail.
RAIL_SHARE = 0.10


# ===========================================================================
#  Schedule
# ===========================================================================

def window_ns(slew_ns):
    return LEAD_NS + slew_ns / SLEW_SHARE + SETTLE_NS


def expected_outputs():
    # Q after each event, D stored at each rising clock
    clock = data = output = 0
    levels = []
    for pin, level, _ in EVENTS:
        if pin == "clock":
            if level == 1 and clock == 0:
                output = data
            clock = level
        else:
            data = level
        levels.append(output)
    return levels


def stimulus(slew_ns, vdd):
    ramp = slew_ns / SLEW_SHARE
    window = window_ns(slew_ns)
    points = {"clock": [(0.0, 0.0)], "data": [(0.0, 0.0)]}
    for number, (pin, level, _) in enumerate(EVENTS):
        start = number * window + LEAD_NS
        points[pin] += [(start, (1 - level) * vdd), (start + ramp, level * vdd)]
    # the transient runs a little past the last window, where it reads Q
    return pwl(points["clock"]), pwl(points["data"]), len(EVENTS) * window + LEAD_NS


# ===========================================================================
#  Deck
# ===========================================================================

def measure_lines(slew_ns, copy):
    window = window_ns(slew_ns)
    lines = []
    for number, (_, _, name) in enumerate(EVENTS):
        if name is None:
            continue
        start, end = number * window, (number + 1) * window
        tag = f"{name}_{copy}"
        lines += [
            f"meas tran charge_{tag} integ i(vpwr{copy}) from={start:.6g}n to={end:.6g}n",
            f"meas tran standing_{tag} avg i(vpwr{copy}) "
            f"from={end - TAIL_SHARE * window:.6g}n to={end:.6g}n",
            f"meas tran output_{tag} find v(q{copy}) at={end:.6g}n",
        ]
    return lines


def deck(kit, cell, pins, temp_c, vdd, section, corner, slew_ns, loads_ff):
    clock, data, stop = stimulus(slew_ns, vdd)
    ramp = slew_ns / SLEW_SHARE
    supplies, instances, measures = [], [], []
    for copy, load in enumerate(loads_ff):
        supplies.append(f"vpwr{copy:<4d} vpwr{copy}  0   {vdd}")
        instances += [instance_line(kit, cell, pins, copy, "clk", "d", f"vpwr{copy}"),
                      f"cload{copy:<3d} q{copy}  0  {load:.6g}f"]
        measures += measure_lines(slew_ns, copy)
    step = min(ramp / 10.0, 0.05)
    return TEMPLATE.read_text().format(
        cell=cell, corner=corner, slew_ns=f"{slew_ns:.6g}", copies=len(loads_ff),
        kit_models=kit.models_lib, section=section, temp_c=temp_c,
        cell_subckt=kit.cell_subckt(cell).strip(), supplies="\n".join(supplies),
        clock_pwl=clock, data_pwl=data, instances="\n".join(instances),
        step_ns=f"{step / 4.0:.6g}", stop_ns=f"{stop:.6g}", max_step_ns=f"{step:.6g}",
        measures="\n".join(measures))


def read(values, slew_ns, loads_ff, vdd):
    # Energy of each measured event and copy in fJ, the supply's over the
    # window less its standing power over the whole window.
    window = window_ns(slew_ns) * 1e-9
    levels = expected_outputs()
    result = []
    for copy in range(len(loads_ff)):
        energies = {}
        for (_, _, name), level in zip(EVENTS, levels):
            if name is None:
                continue
            tag = f"{name}_{copy}"
            output = ngspice.one(values, f"output_{tag}")
            if abs(output - level * vdd) > RAIL_SHARE * vdd:
                raise BenchError(f"copy {copy}: Q is {output:.3g} V after {name}, not "
                                 f"{level * vdd:g} V")
            # A source that delivers current reads negative in ngspice.
            charge = ngspice.one(values, f"charge_{tag}")
            standing = ngspice.one(values, f"standing_{tag}")
            energies[name] = -vdd * (charge - standing * window) * 1e15
        result.append(energies)
    return result


# ===========================================================================
#  Figures
# ===========================================================================

def figures(events, loads_ff, vdd):
    # The events hold name -> fJ by slew and copy. The clock's energy is the
    # mean of its two held states and the data's that of the light copy. The
    # output's is that of its clock rise beyond a held one, less the load's
    # C V² on the rising edge, where the supply charges it.
    clock = {"rise": [], "fall": []}
    data = {"clock_low": {"rise": [], "fall": []}, "clock_high": {"rise": [], "fall": []}}
    output = {"rise": [], "fall": []}
    for rows in events:
        light = rows[0]
        for sense in SENSES:
            clock[sense].append(0.5 * (light[f"clock_{sense}_low"] + light[f"clock_{sense}_high"]))
            data["clock_low"][sense].append(light[f"data_{sense}_open"])
            data["clock_high"][sense].append(light[f"data_{sense}_shut"])
        rises, falls = [], []
        for row, load in zip(rows, loads_ff):
            held = 0.5 * (row["clock_rise_low"] + row["clock_rise_high"])
            rises.append(row["output_rise"] - held - load * vdd * vdd)
            falls.append(row["output_fall"] - held)
        output["rise"].append(rises)
        output["fall"].append(falls)
    return clock, data, output


# ===========================================================================
#  Job and bench
# ===========================================================================

def energy_job(folder, kit, pdk_root, netlists, inputs, cell, pins, temp_c, vdd, section,
               corner, slew_ns, loads_ff):
    kit = Kit(kit, pdk_root, netlists=netlists)
    text = deck(kit, cell, pins, temp_c, vdd, section, corner, slew_ns, loads_ff)
    return read(ngspice.run(text, folder, "internal_power"), slew_ns, loads_ff, vdd)


def measure_energy(stage, arc):
    loads = [stage.part["load_min_ff"] * step for step in LOAD_STEPS]
    jobs = [stage.job(BENCH, f"internal_power/{slew:g}", energy_job,
                      dict(stage.conditions(), slew_ns=slew, loads_ff=loads))
            for slew in SLEWS_NS]
    events = run_jobs(jobs, "cells internal power")
    names = [name for _, _, name in EVENTS if name is not None]
    if any(sorted(row) != sorted(names) for rows in events for row in rows):
        raise CellError("an internal power job returned other events than its deck measures")
    clock, data, output = figures(events, loads, stage.vdd)
    return {
        "energy_slews_ns":  list(SLEWS_NS),
        "energy_loads_ff":  loads,
        "clock_energy_fj":  clock,
        "data_energy_fj":   data,
        "output_energy_fj": output,
        "energy_events_fj": {name: [[row[name] for row in rows] for rows in events]
                             for name in names},
    }


BENCH = bench.register(bench.Bench(
    name="internal_power",
    template=TEMPLATE,
    measures=("rise_power", "fall_power"),
    groups=("internal_power",),
    run=measure_energy,
    sources=tuple(Path(__file__).with_name(name)
                  for name in ("bench.py", "power.py", "pulse_width.py")),
))
