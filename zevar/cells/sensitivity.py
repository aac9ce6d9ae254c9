# ---------------------------------------------------------------------------
#  sensitivity.py          pair steps, central differences and screening
# ---------------------------------------------------------------------------

import math
from pathlib import Path

from zevar.cells.bench import CellError
from zevar.cells.grid import check_windows
from zevar.cells.record import Pair
from zevar.devices import models as device_models
from zevar.kit.cards import device_text
from zevar.kit.handles import INSTANCE_HANDLES, alter_line, device_path, value_vector


# ===========================================================================
#  Pairs
# ===========================================================================

def cell_pairs(kit, cell, models_dir, section):
    models, pairs = {}, []
    for transistor in kit.transistors(cell):
        if transistor.device not in models:
            models[transistor.device] = device_models.load(
                Path(models_dir) / f"{transistor.device}.toml")
        for parameter in models[transistor.device].parameters:
            base = None
            if parameter.handle not in INSTANCE_HANDLES:
                base = device_text(kit, section, transistor.device).card_value(
                    parameter.handle, transistor.w_um, transistor.l_um)
            pairs.append(Pair(transistor.name, transistor.device, parameter.name,
                              parameter.handle, parameter.unit,
                              parameter.sigma(transistor.w_um, transistor.l_um),
                              transistor.w_um, transistor.l_um, base))
    if not pairs:
        raise CellError(f"{cell} has no transistor and parameter pair")
    return pairs


def instance_path(copy, pair):
    return device_path(f"xdut{copy}.{pair.transistor.lower()}", pair.device)


# ===========================================================================
#  Steps
# ===========================================================================

def nominal_lines(pairs, copy):
    # These run before the first transient, so that their vectors live in
    # the const plot and outlast every later transient.
    lines = []
    for index, pair in enumerate(pairs):
        if pair.handle in INSTANCE_HANDLES:
            lines.append(f"let nominal_{index} = "
                         f"{value_vector(instance_path(copy, pair), pair.handle)}")
        else:
            lines.append(f"let nominal_{index} = {pair.base!r}")
    return lines


def set_lines(pair, copy, vector):
    return [alter_line(instance_path(copy, pair), pair.handle, vector)]


def step_lines(pair, index, copy, sign):
    operator = "+" if sign > 0 else "-"
    return ([f"let step_value = nominal_{index} {operator} {pair.sigma!r}"]
            + set_lines(pair, copy, "step_value"))


def restore_lines(pair, index, copy):
    return set_lines(pair, copy, f"nominal_{index}")


def read_batches(rows, pairs, points, timing, part, null_step_ps):
    # Each point holds its nominal, a plus and a minus step of every pair,
    # and the null step that follows the last restore.
    per_point = 2 * len(pairs) + 2
    if len(rows) != per_point * len(points):
        raise CellError(f"the gridded deck gave {len(rows)} transients, "
                        f"expected {per_point * len(points)}")
    result = []
    for number, point in enumerate(points):
        block = [row[0] for row in rows[number * per_point:(number + 1) * per_point]]
        nominal, null = block[0], block[-1]
        what = f"slew {timing.slew_ns:.4g} ns, load {point['load_ff']:.4g} fF"
        check_windows(timing, point["centers"], block, part, what)
        moved = max(abs(null[quantity] - nominal[quantity]) for quantity in nominal) * 1e3
        if moved > null_step_ps:
            raise CellError(f"{what}: the null step moved a quantity by {moved:.4f} ps, "
                            f"more than {null_step_ps} ps, so a restore did not hold")
        result.append({"load_ff": point["load_ff"],
                       "nominal": nominal,
                       "plus":    block[1:-1:2],
                       "minus":   block[2:-1:2],
                       "null_ps": moved})
    return result


# ===========================================================================
#  Central differences
# ===========================================================================

def central_terms(result, quantities):
    # quantity -> per pair (t(+sigma) - t(-sigma)) / 2 in ns
    return {quantity: [(plus[quantity] - minus[quantity]) / 2.0
                       for plus, minus in zip(result["plus"], result["minus"])]
            for quantity in quantities}


def central_sensitivities(result, pairs, quantities):
    # quantity -> per pair dt/dp in ns per unit of the parameter
    return {quantity: [half / pair.sigma for half, pair in zip(halves, pairs)]
            for quantity, halves in central_terms(result, quantities).items()}


# ===========================================================================
#  Screening
# ===========================================================================

def screen(terms, share):
    # terms holds quantity -> [corner][pair] variance
    kept = set()
    for quantity, corners in terms.items():
        for number, row in enumerate(corners):
            total = sum(row)
            if not total > 0:
                raise CellError(f"{quantity} has no variance at screening corner {number}")
            # largest terms first
            carried = 0.0
            for index in sorted(range(len(row)), key=lambda index: -row[index]):
                if carried >= share * total:
                    break
                kept.add(index)
                carried += row[index]
    # share left out at the worst corner
    dropped = {quantity: max(sum(term for index, term in enumerate(row) if index not in kept)
                             / sum(row) for row in corners)
               for quantity, corners in terms.items()}
    return sorted(kept), dropped


def chunks(items, most):
    count = math.ceil(len(items) / most) if items else 0
    return [items[number * len(items) // count:(number + 1) * len(items) // count]
            for number in range(count)]
