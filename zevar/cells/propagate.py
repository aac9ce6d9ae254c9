# ---------------------------------------------------------------------------
#  propagate.py            variance of an arc from pair sensitivities
# ---------------------------------------------------------------------------

import json
from pathlib import Path

import numpy as np

from zevar import interpolate
from zevar.devices import models as device_models

GENERATOR = "zevar propagate (zevar.cells.propagate)"

QUANTITIES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


class PropagationError(RuntimeError):
    pass


# Keys of CELL.sigma.json, which the Liberty writer and the proof read.
#
#   generator        name of the stage that wrote the file
#   cell, corner     what the tables are for
#   slews_ns         13 refined input slews, the simulated ones at even indices
#   loads_ff         13 refined loads, likewise
#   sigma            quantity -> [slew][load] standard deviation in ns
#   pairs            transistor and parameter of each term, in sensitivity order
#   sigma_by_pair    device sigma of each pair from the device models
#   undrawn_pairs    pairs whose parameter stands for no draw of the kit
#   undrawn_share    quantity -> greatest share of the variance over the
#                    refined grid that those pairs carry


# ===========================================================================
#  Propagation
# ===========================================================================

def arc_variance(sensitivities, sigmas):
    # sigma_t² = Σ_i Σ_k (∂t/∂p_ik)² sigma_k²(W_i, L_i), the propagation of
    # variance of Drennan, Integrated Circuit Device Mismatch Modeling and
    # Characterization for Analog Circuit Design, §3.3, Eq. 3.21, with no
    # correlation between transistors. Standard deviations are never summed.
    terms = np.asarray(sensitivities, dtype=float)
    sigmas = np.asarray(sigmas, dtype=float)
    if terms.shape[0] != sigmas.size:
        raise PropagationError(f"{terms.shape[0]} sensitivities against {sigmas.size} sigmas")
    variance = np.zeros(terms.shape[1:])
    for sensitivity, sigma in zip(terms, sigmas):
        variance += (sensitivity * sigma) ** 2
    return variance


def refined_sigma(slews, loads, sensitivities, sigmas):
    # Sensitivities go onto the refined grid first and the root sum of
    # squares is taken there, because sigma itself is convex between points.
    return np.sqrt(arc_variance(refined_sensitivities(slews, loads, sensitivities), sigmas))


def refined_sensitivities(slews, loads, sensitivities):
    return np.array([interpolate.refine_table(slews, loads, table) for table in sensitivities])


def greatest_share(fine, sigmas, chosen):
    # Greatest share of the variance over the grid held by the chosen pairs.
    fine = np.asarray(fine, dtype=float)
    sigmas = np.asarray(sigmas, dtype=float)
    if not any(chosen):
        return 0.0
    total = arc_variance(fine, sigmas)
    if np.any(total <= 0):
        raise PropagationError("a grid point has no variance")
    mask = np.asarray(chosen, bool)
    part = arc_variance(fine[mask], sigmas[mask])
    return float((part / total).max())


# ===========================================================================
#  Files
# ===========================================================================

def _read_cell(path):
    if not path.is_file():
        raise PropagationError(f"no cell tables at {path}, run the cell stage first")
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise PropagationError(f"{path} cannot be read: {error}") from error


def _pair_parameters(pairs, models_dir):
    cache, parameters = {}, []
    for pair in pairs:
        device = pair["device"]
        if device not in cache:
            cache[device] = device_models.load(Path(models_dir) / f"{device}.toml")
        parameter = cache[device].parameter(pair["parameter"])
        if parameter.handle != pair["handle"]:
            raise PropagationError(f"{device} steps {pair['parameter']} with handle "
                                   f"{parameter.handle}, the cell stage with {pair['handle']}")
        parameters.append(parameter)
    return parameters


def pair_sigmas(pairs, models_dir):
    parameters = _pair_parameters(pairs, models_dir)
    return [p.sigma(pair["w_um"], pair["l_um"]) for p, pair in zip(parameters, pairs)]


def undrawn(pairs, models_dir, drawn):
    # A pair stands for a kit draw when its handle, or one merged into it,
    # is a handle the kit's Monte Carlo draws for that device.
    result = []
    for parameter, pair in zip(_pair_parameters(pairs, models_dir), pairs):
        if pair["device"] not in drawn:
            raise PropagationError(f"no list of kit draws for {pair['device']}")
        result.append(not ({parameter.handle, *parameter.merged} & set(drawn[pair["device"]])))
    return result


def build(cells_dir, models_dir, cell, corner, drawn):
    folder = Path(cells_dir) / corner
    source = folder / f"{cell}.json"
    data = _read_cell(source)
    try:
        if data["cell"] != cell or data["corner"] != corner:
            raise PropagationError(f"{source} holds {data['cell']} at {data['corner']}")
        slews, loads = data["slews_ns"], data["loads_ff"]
        pairs = data["pairs"]
        sensitivities = {quantity: np.asarray(data["sensitivities"][quantity], dtype=float)
                         for quantity in QUANTITIES}
    except KeyError as error:
        raise PropagationError(f"{source} lacks the key {error}") from error
    shape = (len(pairs), len(slews), len(loads))
    for quantity, table in sensitivities.items():
        if table.shape != shape:
            raise PropagationError(f"{source}: {quantity} sensitivities have shape "
                                   f"{table.shape}, expected {shape}")
        if not np.all(np.isfinite(table)):
            raise PropagationError(f"{source}: {quantity} sensitivities are not all finite")
    sigmas = pair_sigmas(pairs, models_dir)
    fine = {quantity: refined_sensitivities(slews, loads, sensitivities[quantity])
            for quantity in QUANTITIES}
    without = undrawn(pairs, models_dir, drawn)
    record = {
        "generator":     GENERATOR,
        "cell":          cell,
        "corner":        corner,
        "slews_ns":      [float(s) for s in interpolate.refine(slews)],
        "loads_ff":      [float(c) for c in interpolate.refine(loads)],
        "sigma":         {quantity: np.sqrt(arc_variance(fine[quantity], sigmas)).tolist()
                          for quantity in QUANTITIES},
        "pairs":         [f"{pair['transistor']} {pair['parameter']}" for pair in pairs],
        "sigma_by_pair": sigmas,
        "undrawn_pairs": [f"{pair['transistor']} {pair['parameter']}"
                          for pair, flag in zip(pairs, without) if flag],
        "undrawn_share": {quantity: greatest_share(fine[quantity], sigmas, without)
                          for quantity in QUANTITIES},
    }
    target = folder / f"{cell}.sigma.json"
    target.write_text(json.dumps(record, indent=1) + "\n")
    print(f"wrote {target}: {len(pairs)} pairs on a {len(record['slews_ns'])}x"
          f"{len(record['loads_ff'])} grid", flush=True)
    shares = ", ".join(f"{q} {record['undrawn_share'][q]:.2%}" for q in QUANTITIES)
    print(f"share of variance with no kit draw behind it, greatest over the grid: {shares}",
          flush=True)
    return record
