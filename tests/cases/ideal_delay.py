# ---------------------------------------------------------------------------
#  ideal_delay.py          delay bench of a cell of ideal parts
# ---------------------------------------------------------------------------

from pathlib import Path

from zevar import ngspice
from zevar.cells import bench
from zevar.jobs import run_jobs

TEMPLATE = Path(__file__).with_name("ideal_delay.sp")

QUANTITIES = ("cell_rise", "cell_fall")

# time for the output to settle after each input edge
SETTLE_NS = 3.0


def deck(cell, subckt, instance, vdd, slew_ns, load_ff):
    ramp = slew_ns / bench.SLEW_SHARE
    fall = 0.1 + ramp + SETTLE_NS
    clock = [(0.0, 0.0), (0.1, 0.0), (0.1 + ramp, vdd), (fall, vdd), (fall + ramp, 0.0)]
    return TEMPLATE.read_text().format(
        cell=cell, slew_ns=f"{slew_ns:.6g}", load_ff=f"{load_ff:.6g}",
        cell_subckt=subckt.strip(), vdd=vdd, clock_pwl=bench.pwl(clock), instance=instance,
        step_ns=f"{ramp / 200:.6g}", stop_ns=f"{fall + ramp + SETTLE_NS:.6g}", half=vdd / 2)


def delay_job(folder, inputs, cell, subckt, instance, vdd, slew_ns, load_ff):
    values = ngspice.run(deck(cell, subckt, instance, vdd, slew_ns, load_ff), folder, "ideal")
    return {quantity: ngspice.one(values, quantity) * 1e9 for quantity in QUANTITIES}


def measure_arc(stage, arc):
    # one grid point, the least slew and load of the grid
    slew, load = stage.part["slew_min_ns"], stage.part["load_min_ff"]
    job = stage.job(BENCH, f"ideal/{slew:.6g}/{load:.6g}", delay_job,
                    dict(cell=stage.cell, subckt=stage.kit.cell_subckt(stage.cell),
                         instance=bench.instance_line(stage.kit, stage.cell, stage.pins, 0),
                         vdd=stage.vdd, slew_ns=slew, load_ff=load))
    found = run_jobs([job], "cells ideal delay")[0]
    return {"arc":      arc,
            "slews_ns": [slew],
            "loads_ff": [load],
            "nominal":  {quantity: [[found[quantity]]] for quantity in QUANTITIES}}


BENCH = bench.Bench(
    name="ideal_delay",
    template=TEMPLATE,
    measures=QUANTITIES,
    groups=QUANTITIES,
    run=measure_arc,
    arc="{clock}_to_{output}",
    sources=(Path(__file__),),
)
