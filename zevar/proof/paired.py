# ---------------------------------------------------------------------------
#  paired.py               linear prediction on each copy's kit draws
# ---------------------------------------------------------------------------

import math
from dataclasses import dataclass

import numpy as np

from zevar import interpolate, statistics
from zevar.cells import record as cell_record
from zevar.kit import cards
from zevar.kit.handles import DRAW_HANDLE, handle_by_name
from zevar.proof import ProofError

# This module shares no code with the propagation of the cell stage, so
# that a fault there moves sigma_POV and nothing that judges it.


@dataclass(frozen=True)
class Term:
    pair:       str          # transistor and parameter, as the cell record names it
    transistor: str
    target:     str          # kit parameter drawn, None where the kit draws none
    sigma_fit:  float        # fitted device sigma of the pair
    sigma_kit:  float        # kit sigma at the read-back size, 0 without a draw
    index:      int          # row of the pair in the cell record


@dataclass(frozen=True)
class Model:
    # the kept pairs of one arc and their sensitivity tables
    cell:          str
    pairs:         list
    sensitivities: dict          # quantity -> [pair][index 1][index 2] in ns
    axis_1:        np.ndarray    # input slew, or the clock's slew of a constraint
    axis_2:        np.ndarray    # output load, or the data's slew
    screening:     dict


@dataclass(frozen=True)
class Prediction:
    predicted:          np.ndarray   # t_nom + sum of s dp, one value a copy, in ns
    sigma_fit_ns:       float
    sigma_lin_draws_ns: float
    sigma_lin_kit_ns:   float
    rho_squared:        float
    paired_ns:          float


# ===========================================================================
#  Terms
# ===========================================================================

def pair_name(transistor, target):
    # the cell record's name of the pair that stands for a kit draw
    return f"{transistor} {handle_by_name(DRAW_HANDLE[target]).parameter}"


def kit_draw(kit, section, device, handle):
    found = [draw for draw in cards.device_text(kit, section, device).draws()
             if draw.handle == handle]
    if len(found) > 1:
        raise ProofError(f"{device} draws {', '.join(d.target for d in found)}, which all "
                         f"stand for the one handle {handle}")
    return found[0] if found else None


def delay_model(record):
    try:
        record.require("pairs", "sensitivities", "screening", "slews_ns", "loads_ff")
    except cell_record.RecordError as error:
        raise ProofError(f"the paired prediction needs more of the cell record: "
                         f"{error}") from error
    return Model(record.cell, record.pairs, record.sensitivities, record.slews_ns,
                 record.loads_ff, record.screening)


def constraint_model(record):
    try:
        record.require("constraint_pairs", "constraint_sensitivities", "constraint_screening",
                       "constraint_sensitivity_related_ns",
                       "constraint_sensitivity_constrained_ns")
    except cell_record.RecordError as error:
        raise ProofError(f"the paired prediction of a constraint needs more of the cell "
                         f"record: {error}") from error
    return Model(record.cell, record.constraint_pairs, record.constraint_sensitivities,
                 record.constraint_sensitivity_related_ns,
                 record.constraint_sensitivity_constrained_ns,
                 record.constraint_screening)


def terms(kit, section, model, simulated):
    # One term a kept pair. Every kit draw read back must stand for a kept
    # pair or for one that the screening dropped, whose share it bounds.
    found = []
    for index, pair in enumerate(model.pairs):
        draw = kit_draw(kit, section, pair.device, pair.handle)
        if draw is None:
            found.append(Term(pair.name, pair.transistor, None, pair.sigma, 0.0, index))
            continue
        if pair.transistor not in simulated.draws or \
                draw.target not in simulated.draws[pair.transistor]:
            raise ProofError(f"the Monte Carlo read back no {draw.target} of "
                             f"{pair.transistor}, which pair {pair.name} stands for")
        w_um, l_um = simulated.geometry[pair.transistor]
        sigma = cards.device_text(kit, section, pair.device).sigma(draw, w_um, l_um)
        found.append(Term(pair.name, pair.transistor, draw.target, pair.sigma, sigma, index))
    kept = {term.pair for term in found}
    try:
        screened = {str(entry["name"]) for entry in model.screening["pairs"]}
    except (KeyError, TypeError) as error:
        raise ProofError(f"the screening of {model.cell} lists no pairs ({error})") from error
    for transistor, targets in simulated.draws.items():
        for target in targets:
            name = pair_name(transistor, target)
            if name not in kept and name not in screened:
                raise ProofError(f"no pair of the cell record stands for the kit's {target} "
                                 f"draw of {transistor}, kept or screened")
    return found


def screened_share(model, quantity):
    # share of variance the screening dropped, at its worst grid corner
    try:
        share = float(model.screening["dropped_share"][quantity])
    except (KeyError, TypeError, ValueError) as error:
        raise ProofError(f"the screening of {model.cell} gives no dropped share of "
                         f"{quantity} ({error})") from error
    if not 0.0 <= share <= 1.0:
        raise ProofError(f"the screening of {model.cell} drops a share of {share} of "
                         f"{quantity}")
    return share


# ===========================================================================
#  Prediction
# ===========================================================================

def sensitivities_at(model, quantity, at):
    # each kept pair's sensitivity at the point, bilinear on the simulated grid
    tables = model.sensitivities[quantity]
    return np.array([interpolate.bilinear(model.axis_1, model.axis_2, table, *at)
                     for table in tables])


def predict(nominal_ns, sensitivities, found, simulated):
    # t_nom + sum over pairs of (dt/dp) dp, with dp each copy's draw less the
    # value that the nominal deck reads back
    count = len(next(iter(simulated.samples.values())))
    predicted = np.full(count, float(nominal_ns))
    for term in found:
        if term.target is None:
            continue
        values = simulated.draws[term.transistor][term.target]
        if values.size != count:
            raise ProofError(f"{term.pair} has {values.size} draws for {count} copies")
        delta = values - simulated.nominal_draws[term.transistor][term.target]
        predicted += sensitivities[term.index] * delta
    return predicted


def root_sum_square(values):
    return math.sqrt(float(np.sum(np.square(values))))


def prediction(quantity, name, at, model, found, simulated):
    # at holds the point's two index values, name its name
    sensitivities = sensitivities_at(model, quantity, at)
    predicted = predict(simulated.nominal[quantity], sensitivities, found, simulated)
    samples = np.asarray(simulated.samples[quantity], dtype=float)
    sigma_mc = statistics.sample_sigma(samples)
    sigma_draws = statistics.sample_sigma(predicted)
    if not sigma_draws > 0:
        raise ProofError(f"the linear prediction of {quantity} at point {name} does not "
                         f"move over the copies")
    centred = (samples - samples.mean(), predicted - predicted.mean())
    rho = float(np.sum(centred[0] * centred[1])
                / math.sqrt(float(np.sum(centred[0] ** 2) * np.sum(centred[1] ** 2))))
    sigma_kit = root_sum_square([sensitivities[t.index] * t.sigma_kit for t in found])
    return Prediction(
        predicted          = predicted,
        sigma_fit_ns       = root_sum_square([sensitivities[t.index] * t.sigma_fit
                                              for t in found]),
        sigma_lin_draws_ns = sigma_draws,
        sigma_lin_kit_ns   = sigma_kit,
        rho_squared        = rho * rho,
        paired_ns          = sigma_mc * sigma_kit / sigma_draws,
    )


def read_record(cells_dir, corner, cell):
    try:
        return cell_record.read(cells_dir, corner, cell)
    except cell_record.RecordError as error:
        raise ProofError(f"the paired prediction needs the cell record: {error}") from error
