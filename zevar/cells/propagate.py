# ---------------------------------------------------------------------------
#  propagate.py            variance of an arc from pair sensitivities
# ---------------------------------------------------------------------------

import hashlib
from pathlib import Path

import numpy as np

from zevar import interpolate
from zevar.cells import record
from zevar.devices import models as device_models

GENERATOR = "zevar propagate (zevar.cells.propagate)"


class PropagationError(RuntimeError):
    pass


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

def _pair_parameters(pairs, models_dir):
    cache, parameters = {}, []
    for pair in pairs:
        if pair.device not in cache:
            cache[pair.device] = device_models.load(Path(models_dir) / f"{pair.device}.toml")
        parameter = cache[pair.device].parameter(pair.parameter)
        if parameter.handle != pair.handle:
            raise PropagationError(f"{pair.device} steps {pair.parameter} with handle "
                                   f"{parameter.handle}, the cell stage with {pair.handle}")
        parameters.append(parameter)
    return parameters


def pair_sigmas(pairs, models_dir):
    parameters = _pair_parameters(pairs, models_dir)
    return [p.sigma(pair.w_um, pair.l_um) for p, pair in zip(parameters, pairs)]


def undrawn(pairs, models_dir, drawn):
    # A pair stands for a kit draw when its handle, or one merged into it,
    # is a handle the kit's Monte Carlo draws for that device.
    result = []
    for parameter, pair in zip(_pair_parameters(pairs, models_dir), pairs):
        if pair.device not in drawn:
            raise PropagationError(f"no list of kit draws for {pair.device}")
        result.append(not ({parameter.handle, *parameter.merged} & set(drawn[pair.device])))
    return result


def propagation_inputs(cells_dir, models_dir, cell, corner, pairs):
    # the cell record and the device models whose sigma the tables carry
    source = record.path(record.CellRecord, cells_dir, corner, cell)
    models = {}
    for device in sorted({pair.device for pair in pairs}):
        path = Path(models_dir) / f"{device}.toml"
        models[path.name] = hashlib.sha256(path.read_bytes()).hexdigest()
    return {"cells":  {source.name: hashlib.sha256(source.read_bytes()).hexdigest()},
            "models": models}


def constraint_fields(cell_record, models_dir, drawn):
    # Setup and hold sigma on the refined sensitivity grid, by the same
    # propagation from ds/dp of the constraint's own kept pairs.
    if cell_record.constraint_sensitivities is None:
        return {}
    cell_record.require("constraint_sensitivity_related_ns",
                        "constraint_sensitivity_constrained_ns", "constraint_pairs")
    related, constrained = (cell_record.constraint_sensitivity_related_ns,
                            cell_record.constraint_sensitivity_constrained_ns)
    pairs = cell_record.constraint_pairs
    sigmas = pair_sigmas(pairs, models_dir)
    fine = {quantity: refined_sensitivities(related, constrained, table)
            for quantity, table in cell_record.constraint_sensitivities.items()}
    without = undrawn(pairs, models_dir, drawn)
    return {
        "constraint_related_ns":     interpolate.refine(related),
        "constraint_constrained_ns": interpolate.refine(constrained),
        "constraint_sigma":          {quantity: np.sqrt(arc_variance(table, sigmas))
                                      for quantity, table in fine.items()},
        "constraint_pairs":          [pair.name for pair in pairs],
        "constraint_sigma_by_pair":  sigmas,
        "constraint_undrawn_pairs":  [pair.name for pair, flag in zip(pairs, without) if flag],
        "constraint_undrawn_share":  {quantity: greatest_share(table, sigmas, without)
                                      for quantity, table in fine.items()},
    }


def build(cells_dir, models_dir, cell, corner, drawn):
    cell_record = record.read(cells_dir, corner, cell)
    cell_record.require("slews_ns", "loads_ff", "pairs", "sensitivities")
    slews, loads = cell_record.slews_ns, cell_record.loads_ff
    pairs, quantities = cell_record.pairs, list(cell_record.sensitivities)
    sigmas = pair_sigmas(pairs, models_dir)
    fine = {quantity: refined_sensitivities(slews, loads, cell_record.sensitivities[quantity])
            for quantity in quantities}
    without = undrawn(pairs, models_dir, drawn)
    sigma_record = record.SigmaRecord(
        generator=GENERATOR,
        cell=cell,
        corner=corner,
        slews_ns=interpolate.refine(slews),
        loads_ff=interpolate.refine(loads),
        sigma={quantity: np.sqrt(arc_variance(fine[quantity], sigmas))
               for quantity in quantities},
        pairs=[pair.name for pair in pairs],
        sigma_by_pair=sigmas,
        undrawn_pairs=[pair.name for pair, flag in zip(pairs, without) if flag],
        undrawn_share={quantity: greatest_share(fine[quantity], sigmas, without)
                       for quantity in quantities},
        inputs=propagation_inputs(cells_dir, models_dir, cell, corner,
                                  pairs + list(cell_record.constraint_pairs or [])),
        **constraint_fields(cell_record, models_dir, drawn),
    )
    target = record.write(sigma_record, cells_dir)
    print(f"wrote {target}: {len(pairs)} pairs on a {sigma_record.slews_ns.size}x"
          f"{sigma_record.loads_ff.size} grid", flush=True)
    shares = ", ".join(f"{quantity} {share:.2%}"
                       for quantity, share in sigma_record.undrawn_share.items())
    print(f"share of variance with no kit draw behind it, greatest over the grid: {shares}",
          flush=True)
    if sigma_record.constraint_sigma is not None:
        print(f"constraint sigma: {len(sigma_record.constraint_pairs)} pairs on a "
              f"{sigma_record.constraint_related_ns.size}x"
              f"{sigma_record.constraint_constrained_ns.size} grid", flush=True)
    return sigma_record
