# ---------------------------------------------------------------------------
#  design.py               factorial design, geometries, biases, gate levels
# ---------------------------------------------------------------------------

from dataclasses import dataclass

import numpy as np

from zevar.devices import DeviceError


@dataclass(frozen=True)
class Geometry:
    w_um: float
    l_um: float

    @property
    def name(self):
        return f"W{self.w_um:g}_L{self.l_um:g}"


# ===========================================================================
#  Settings
# ===========================================================================

def stage_settings(config):
    # settings, decks, instances a deck
    settings = config["devices"]
    instances = int(settings["instances"])
    per_deck = int(settings["deck_instances"])
    if instances % per_deck:
        raise DeviceError(f"{instances} instances do not fill decks of {per_deck}")
    return settings, instances // per_deck, per_deck


def device_entries(config, full):
    return [entry for entry in config["device"] if full or not entry.get("full_build_only", False)]


# ===========================================================================
#  Geometries
# ===========================================================================

def geometry_pairs(entries, what):
    try:
        return [Geometry(w_um=float(w), l_um=float(l)) for l, w in entries]
    except (TypeError, ValueError) as error:
        raise DeviceError(f"{what} must list [L, W] pairs in um") from error


def design(entry):
    # incomplete 3x3 factorial (Drennan §3.7.2)
    l_levels, w_levels = entry["l_levels"], entry["w_levels"]
    if len(l_levels) != 3 or len(w_levels) != 3:
        raise DeviceError(f"{entry['name']} needs three levels of L and of W")

    # full grid, small box
    if entry.get("full_grid", False):
        return [Geometry(w, l) for l in l_levels for w in w_levels]

    # harmonic centre levels
    for levels, what in ((l_levels, "L"), (w_levels, "W")):
        small, centre, large = levels
        expected = 2 * large * small / (large + small)
        if abs(centre - expected) > 0.01 * expected:
            raise DeviceError(f"{entry['name']} centre {what} {centre} is not "
                              f"2 G_large G_min / (G_large + G_min) = {expected:.4f}")
    (l_small, l_centre, l_large), (w_small, w_centre, w_large) = l_levels, w_levels
    order = [(l_small, w_small), (l_large, w_large), (l_centre, w_centre), (l_centre, w_small),
             (l_small, w_centre), (l_large, w_small), (l_small, w_large)]
    return [Geometry(w, l) for l, w in order]


def held_out(entry, full):
    key = "held_out" if full else "ci_playback"
    geometries = geometry_pairs(entry.get(key, []), f"{entry['name']} {key}")
    fitted = set(design(entry))
    for geometry in geometries:
        if geometry in fitted:
            raise DeviceError(f"{entry['name']} {geometry.name} is both fitted and held out")
    return geometries


def cell_geometries(entry):
    geometries = geometry_pairs(entry.get("cell_geometries", []),
                                f"{entry['name']} cell_geometries")
    fitted = set(design(entry))
    inside = [geometry for geometry in geometries if geometry in fitted]
    if not inside:
        raise DeviceError(f"{entry['name']} has no fitted cell geometry for the carry rule")
    return inside


# ===========================================================================
#  Biases
# ===========================================================================

def gate_levels(gate_v, current, transconductance, vdd, near_threshold):
    # four levels from one sweep
    gate_v = np.asarray(gate_v, float)
    current = np.abs(np.asarray(current, float))
    transconductance = np.abs(np.asarray(transconductance, float))
    if len(gate_v) < 5 or np.any(np.diff(gate_v) <= 0):
        raise DeviceError("a gate sweep needs rising gate voltages")
    if np.any(current <= 0):
        raise DeviceError("a gate sweep holds a zero drain current")

    # near-threshold gm/ID share
    efficiency = transconductance / current
    peak = int(np.argmax(efficiency))
    limit = near_threshold * efficiency[peak]
    above = [index for index in range(peak + 1, len(gate_v)) if efficiency[index] <= limit]
    if not above:
        raise DeviceError("gm/ID never falls to the near-threshold share in the sweep")
    index = above[0]
    fraction = (efficiency[index - 1] - limit) / (efficiency[index - 1] - efficiency[index])
    near = gate_v[index - 1] + fraction * (gate_v[index] - gate_v[index - 1])

    # peak gm, parabola vertex
    top = int(np.argmax(transconductance))
    peak_gm = gate_v[top]
    if 0 < top < len(gate_v) - 1:
        before, at, after = transconductance[top - 1:top + 2]
        denominator = before - 2 * at + after
        if denominator < 0:
            peak_gm = (gate_v[top] + 0.5 * (before - after) / denominator
                       * (gate_v[top + 1] - gate_v[top]))
    levels = [round(float(value), 4) for value in (near, peak_gm, (peak_gm + vdd) / 2, vdd)]
    if not all(low < high for low, high in zip(levels, levels[1:])):
        raise DeviceError(f"gate levels {levels} do not rise; peak gm lies at the sweep end")
    return levels


def bias_points(polarity, drains, bodies, levels_by_body):
    # common source, pFET signs reversed
    sign = 1.0 if polarity == "n" else -1.0
    if len(levels_by_body) != len(bodies):
        raise DeviceError("one set of gate levels per body bias is needed")
    points = []
    for drain in drains:
        for body, levels in zip(bodies, levels_by_body):
            for gate in levels:
                points.append([round(sign * drain, 6), round(sign * gate, 6),
                               round(sign * body, 6)])
    return points
