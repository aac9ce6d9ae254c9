# ---------------------------------------------------------------------------
#  bench.py                bench registry and the stimulus benches share
# ---------------------------------------------------------------------------

from dataclasses import dataclass
from pathlib import Path

SPICE = Path(__file__).resolve().parents[2] / "spice"

# Share of the swing between the slew thresholds (20 % to 80 %).
SLEW_SHARE = 0.6

SUPPLY_PINS = {"VGND": "vgnd", "VNB": "vgnd", "VPB": "vpwr", "VPWR": "vpwr"}


class CellError(RuntimeError):
    pass


class BenchError(CellError):
    pass


# ===========================================================================
#  Registry
# ===========================================================================

@dataclass(frozen=True)
class Bench:
    name:     str
    template: Path          # deck template with named placeholders
    measures: tuple         # quantities its decks measure
    groups:   tuple         # Liberty groups and attributes it serves
    run:      object        # callable(stage, arc) -> record fields
    arc:      str = None    # arc name over the cell's pins, None for every cell
    sources:  tuple = ()    # code that writes and reads its decks

    def arc_of(self, entry):
        # arc of the cell, None where a pin is missing
        if self.arc is None:
            return None
        try:
            return self.arc.format(**entry)
        except (KeyError, IndexError):
            return None


REGISTRY = {}


def register(bench):
    if bench.name in REGISTRY:
        raise BenchError(f"a bench named {bench.name} is registered already")
    REGISTRY[bench.name] = bench
    return bench


def unregister(name):
    if name not in REGISTRY:
        raise BenchError(f"no bench named {name} is registered")
    del REGISTRY[name]


def lookup(name):
    if name not in REGISTRY:
        raise BenchError(f"no bench named {name} is registered")
    return REGISTRY[name]


def for_cell(entry):
    # arc benches, then cell benches
    chosen = []
    for arc in entry["arcs"]:
        serving = [bench for bench in REGISTRY.values() if bench.arc_of(entry) == arc]
        if not serving:
            raise BenchError(f"no bench serves arc {arc} of {entry['name']}")
        if len(serving) > 1:
            raise BenchError(f"arc {arc} of {entry['name']} is served by "
                             f"{' and '.join(bench.name for bench in serving)}")
        chosen.append((serving[0], arc))
    chosen += [(bench, None) for bench in REGISTRY.values() if bench.arc is None]
    return chosen


# ===========================================================================
#  Stimulus
# ===========================================================================

def pwl(points):
    return " ".join(f"{t:.6g}n {v:.6g}" for t, v in points)


def instance_line(kit, cell, pins, copy):
    nodes = []
    for port in kit.cell_ports(cell):
        if port == pins["clock"]:
            nodes.append("clk")
        elif port == pins["data"]:
            nodes.append("d")
        elif port == pins["output"]:
            nodes.append(f"q{copy}")
        elif port in SUPPLY_PINS:
            nodes.append(SUPPLY_PINS[port])
        else:
            raise BenchError(f"{cell} port {port} has no connection in the bench")
    return f"xdut{copy:<4d} {' '.join(nodes)}  {cell}"
