# ---------------------------------------------------------------------------
#  points.py               unseen points of the proof and their grids
# ---------------------------------------------------------------------------

from dataclasses import dataclass

import numpy as np

from zevar import config as configuration
from zevar import interpolate, liberty
from zevar.cells import clock_to_q
from zevar.proof import ProofError

QUANTITIES = clock_to_q.QUANTITIES

# Points that the proof knows, and their part of [proof].
POINTS = {"A": "delay_a", "B": "delay_b"}

# Points that `zevar proof` simulates unless asked for all of them. The
# others cost too much for every CI run, so their committed verdicts stand
# while their keys match.
QUICK = ("A",)


@dataclass(frozen=True)
class Point:
    name: str
    slew_ns: float
    load_ff: float


@dataclass(frozen=True)
class Grids:
    slews_ns: np.ndarray       # simulated grid of the nominal tables
    loads_ff: np.ndarray
    fine_slews_ns: np.ndarray  # refined grid of the sigma tables
    fine_loads_ff: np.ndarray


def arc_of(config, cell):
    entry = configuration.cell(config, cell)
    pins = {"clock": entry["clock"], "data": entry["data"], "output": entry["output"]}
    arc = f"{pins['clock']}_rise_{pins['output']}"
    if arc not in entry["arcs"]:
        raise ProofError(f"{cell} has no arc {arc} in the configuration")
    return pins, arc


# ===========================================================================
#  Points
# ===========================================================================

def off_grid(value, axis, what, share):
    axis = np.asarray(axis, dtype=float)
    if not axis[0] < value < axis[-1]:
        raise ProofError(f"{what} {value:.6g} lies outside its grid "
                         f"({axis[0]:.6g} to {axis[-1]:.6g})")
    upper = int(np.searchsorted(axis, value, side="right"))
    low, high = axis[upper - 1], axis[upper]
    fraction = (value - low) / (high - low)
    if min(fraction, 1.0 - fraction) < share:
        raise ProofError(f"{what} {value:.6g} lies {fraction:.3f} of the way from "
                         f"{low:.6g} to {high:.6g}, nearer a grid point than "
                         f"{share:.2f} of the interval")
    return fraction


def delay_point(config, name, grids):
    if name not in POINTS:
        raise ProofError(f"point {name} is not a point of the proof")
    part = config["proof"][POINTS[name]]
    share = config["proof"]["grid_margin"]
    interval = int(part["load_interval"])
    fraction = float(part["load_fraction"])
    loads = grids.loads_ff
    if not 0 <= interval < loads.size - 1:
        raise ProofError(f"point {name}: load interval {interval} is not inside the "
                         f"{loads.size}-load grid")
    point = Point(name, float(part["slew_ns"]),
                  float(loads[interval] + fraction * (loads[interval + 1] - loads[interval])))
    off_grid(point.slew_ns, grids.slews_ns, f"point {name} slew (ns)", share)
    off_grid(point.slew_ns, grids.fine_slews_ns, f"point {name} slew (ns), refined grid", share)
    off_grid(point.load_ff, grids.loads_ff, f"point {name} load (fF)", share)
    off_grid(point.load_ff, grids.fine_loads_ff, f"point {name} load (fF), refined grid", share)
    return point


# ===========================================================================
#  Grids
# ===========================================================================

def grids_of(library, cell, pins):
    # The simulated grid from the nominal tables, the refined one from the
    # sigma tables of the candidate Liberty.
    where = (cell, pins["output"], pins["clock"])
    slews, loads = library.grid_ns_ff(*where, "cell_rise")
    fine = []
    for quantity in QUANTITIES:
        group = liberty.sigma_group(quantity)
        if not library.has_table(*where, group):
            raise ProofError(f"the candidate Liberty of {cell} has no {group}")
        fine.append(library.grid_ns_ff(*where, group))
    for other in fine[1:]:
        if not (np.allclose(other[0], fine[0][0]) and np.allclose(other[1], fine[0][1])):
            raise ProofError(f"the sigma tables of {cell} do not share one grid")
    return Grids(slews, loads, *fine[0])


def nominal_grids(library, cell, pins):
    # For a Liberty that may lack its sigma tables: the refined grid halves
    # each interval of the simulated one, as the propagation makes it.
    slews, loads = library.grid_ns_ff(cell, pins["output"], pins["clock"], "cell_rise")
    return Grids(slews, loads, interpolate.refine(slews), interpolate.refine(loads))
