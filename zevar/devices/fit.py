# ---------------------------------------------------------------------------
#  fit.py                  stage inputs, BPV fit per device, build
# ---------------------------------------------------------------------------

import hashlib
import json
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from zevar import jobs
from zevar.devices import GENERATOR, RESPONSES, DeviceError, bpv, decks, models, report, short_name
from zevar.devices.design import bias_points, cell_geometries, design, device_entries
from zevar.kit import POLARITY, kit_digest
from zevar.kit.cards import device_text
from zevar.kit.handles import HANDLES, handle_by_name

# round-off floor of a change
ZERO_CHANGE = 1e-9


# ===========================================================================
#  Stage inputs
# ===========================================================================

@dataclass
class DeviceInputs:
    device: str
    geometries: list        # Geometry, in design order
    points: dict            # geometry name -> bias points
    sweeps: dict            # geometry name -> sweep result
    montecarlo: dict        # geometry name -> list of deck results
    sensitivities: dict     # geometry name -> sensitivity result
    handle_checks: dict     # geometry name -> handle check result
    seeds: dict             # geometry name -> list of seeds
    draws: list             # KitDraw of the kit
    kit_sigma: dict         # geometry name -> draw target -> kit standard deviation


def bias_sets(config, kit, device, geometries):
    settings = config["devices"]
    sweeps = jobs.run_jobs(decks.sweep_jobs(config, kit, device, geometries),
                           f"{short_name(device)} sweep")
    points = {}
    for geometry, sweep in zip(geometries, sweeps):
        points[geometry.name] = bias_points(POLARITY[device], settings["drain_v"],
                                            settings["body_v"], sweep["levels"])
    return points, {geometry.name: sweep for geometry, sweep in zip(geometries, sweeps)}


def gather(config, kit, device, geometries, montecarlo=True, checks=True):
    # sweeps first, for the biases
    points, sweeps = bias_sets(config, kit, device, geometries)
    label = short_name(device)
    sensitivities = jobs.run_jobs(decks.sensitivity_jobs(config, kit, device, geometries, points),
                                  f"{label} sensitivity")

    # handle checks
    checked = {}
    if checks:
        results = jobs.run_jobs(decks.handle_check_jobs(config, kit, device, geometries, points),
                                f"{label} handle check")
        checked = {geometry.name: result for geometry, result in zip(geometries, results)}

    # kit Monte Carlo
    deck_results = {}
    seeds = {}
    if montecarlo:
        montecarlo_jobs = decks.montecarlo_jobs(config, kit, device, geometries, points)
        results = jobs.run_jobs(montecarlo_jobs, f"{label} monte carlo")
        per_geometry = len(results) // len(geometries)
        for index, geometry in enumerate(geometries):
            span = slice(index * per_geometry, (index + 1) * per_geometry)
            deck_results[geometry.name] = results[span]
            seeds[geometry.name] = [job.arguments["seed"] for job in montecarlo_jobs[span]]

    # kit sigma of every draw
    text = device_text(kit, config["section_nominal"], device)
    sigma = {geometry.name: {draw.target: text.sigma(draw, geometry.w_um, geometry.l_um)
                             for draw in text.draws()}
             for geometry in geometries}
    return DeviceInputs(device=device, geometries=list(geometries), points=points, sweeps=sweeps,
                        montecarlo=deck_results,
                        sensitivities={geometry.name: result for geometry, result
                                       in zip(geometries, sensitivities)},
                        handle_checks=checked, seeds=seeds, draws=text.draws(), kit_sigma=sigma)


def handle_check_misses(inputs, bound):
    misses = []
    for name, result in inputs.handle_checks.items():
        for target, errors in result.items():
            for response, error in errors.items():
                if error > bound:
                    misses.append(f"{inputs.device} {name} {target} {response} {error:.4f}")
    return misses


# ===========================================================================
#  Assembly
# ===========================================================================

def response_samples(deck_results):
    # ln(ID) rows, then gm/ID
    rows = [np.concatenate([np.asarray(deck[response], float) for deck in deck_results], axis=1)
            for response in RESPONSES]
    return np.concatenate(rows)


def squared_columns(sensitivity, names):
    columns = []
    for name in names:
        handle = sensitivity["handles"][name]
        columns.append(np.concatenate([np.asarray(handle[response], float)
                                       for response in RESPONSES]) ** 2)
    return np.array(columns).T


# ===========================================================================
#  Linearity screen
# ===========================================================================

@dataclass
class LinearityScreen:
    sigmas: dict            # stepped handle -> single-device sigma of the first fit
    errors: list            # linearity error per point, ln(ID) rows then gm/ID rows
    kept: list              # True where the point stays in the fit


def screen_sigmas(fit, sensitivity, share_needed):
    # handles with a real share
    squared = squared_columns(sensitivity, fit.names)
    part = bpv.shares(squared, fit.variances)
    return {name: math.sqrt(fit.variances[index] / 2) for index, name in enumerate(fit.names)
            if fit.variances[index] > 0 and float(part[:, index].max()) >= share_needed}


def screen_errors(fit, sensitivity, stepped, sigmas):
    # linear against three-point variances
    squared = squared_columns(sensitivity, fit.names)
    linear = squared * (np.asarray(fit.variances, float) / 2)[None, :]
    nonlinear = linear.copy()
    for name in sigmas:
        if name not in stepped["handles"]:
            raise DeviceError(f"the linearity deck did not step {name}")
        moved = stepped["handles"][name]
        expected = bpv.SPREAD * sigmas[name]
        if abs(moved["step"] - expected) > 1e-6 * expected:
            raise DeviceError(f"{name} was stepped by {moved['step']} instead of {expected}")
        columns = [bpv.three_point_variance(moved["down"][response], stepped["nominal"][response],
                                            moved["up"][response]) for response in RESPONSES]
        nonlinear[:, fit.names.index(name)] = np.concatenate(columns)
    return bpv.linearity_errors(linear, nonlinear)


def linearity_screens(config, kit, inputs, first):
    # Each handle is stepped by sqrt(3) times its own fitted sigma rather than
    # judged by forward against backward differences, because the
    # near-threshold gate level sits at the inflection of gm/ID, where those
    # agree within 5 % while its variance is 20 to 29 % under the linear one.
    settings = config["devices"]
    sigmas = {geometry.name: screen_sigmas(first[geometry.name],
                                           inputs.sensitivities[geometry.name],
                                           settings["carry_share"])
              for geometry in inputs.geometries}
    results = jobs.run_jobs(decks.linearity_jobs(config, kit, inputs.device, inputs.geometries,
                                                 inputs.points, sigmas),
                            f"{short_name(inputs.device)} linearity")
    screens = {}
    for geometry, stepped in zip(inputs.geometries, results):
        errors = screen_errors(first[geometry.name], inputs.sensitivities[geometry.name], stepped,
                               sigmas[geometry.name])
        kept = bpv.linearity_keep(errors, settings["linearity_bound"])
        screens[geometry.name] = LinearityScreen(sigmas=sigmas[geometry.name],
                                                 errors=errors.tolist(), kept=kept.tolist())
    return screens


# ===========================================================================
#  Fit of one device
# ===========================================================================

@dataclass
class DeviceFit:
    device: str
    entry: dict
    inputs: DeviceInputs
    zero: list              # handles dropped for a zero column at every geometry
    zero_at: dict           # handle -> zero flag per geometry
    correlation: np.ndarray # greatest correlation over geometries, kept handles
    correlation_names: list
    groups: list            # merged groups, leader first
    fits: dict              # geometry name -> bpv.GeometryFit
    laws: dict              # leader handle -> bpv.Law (single-device variances)
    carried: list           # leader handles carried
    shares: dict            # leader handle -> greatest share at the cell geometries
    left_out: float         # greatest share left out at the cell geometries
    cell_geometries: list
    measured: dict          # geometry name -> (pair variances, instances, samples)
    model: models.DeviceModel
    screens: dict           # geometry name -> LinearityScreen
    separations: dict       # correlated member -> Separation

    @property
    def leaders(self):
        return [group[0] for group in self.groups]


def zero_flags(inputs):
    # zero flags per geometry
    return {handle.handle: [bpv.zero_columns(
                [inputs.sensitivities[geometry.name]["handles"][handle.handle]["change"]],
                ZERO_CHANGE)[0] for geometry in inputs.geometries]
            for handle in HANDLES}


def measure(inputs, kept):
    # pair variances, greatest correlation
    measured = {}
    correlation = None
    for geometry in inputs.geometries:
        samples = response_samples(inputs.montecarlo[geometry.name])
        variances, instances = bpv.pair_variance(samples), samples.shape[1]
        measured[geometry.name] = (variances, instances, samples)
        weights = 1.0 / bpv.sampling_deviation(variances, instances)
        matrix = bpv.column_correlation(squared_columns(inputs.sensitivities[geometry.name], kept)
                                        * weights[:, None])
        correlation = matrix if correlation is None else np.maximum(correlation, matrix)
    return measured, correlation


def geometry_laws(entry, settings, geometries, fits, leaders):
    # laws on single-device variances
    laws = {}
    terms = list(entry.get("law_terms", bpv.LAW_TERMS))
    for leader in leaders:
        handle = handle_by_name(leader)
        points = [geometry for geometry in geometries if leader in fits[geometry.name].names]
        law_terms = terms if len(points) > len(terms) + 1 else []
        values = [fits[geometry.name].value(leader) for geometry in points]
        laws[leader] = bpv.fit_law(handle.base, [geometry.w_um for geometry in points],
                                   [geometry.l_um for geometry in points],
                                   [variance / 2 for variance, _ in values],
                                   [error / 2 for _, error in values],
                                   law_terms, settings["f_test_alpha"])
    return laws


def carry_rule(settings, inputs, fits, leaders, cells):
    # carried, shares, share left out
    share_rows = []
    for geometry in cells:
        fit = fits[geometry.name]
        squared = squared_columns(inputs.sensitivities[geometry.name], fit.names)
        part = bpv.shares(squared, fit.variances)
        full_rows = np.zeros((part.shape[0], len(leaders)))
        for index, name in enumerate(fit.names):
            full_rows[:, leaders.index(name)] = part[:, index]
        share_rows.append(full_rows)
    share_matrix = np.vstack(share_rows)
    carried = []
    greatest = {}
    for index, leader in enumerate(leaders):
        greatest[leader] = float(share_matrix[:, index].max())
        at_cells = [fits[geometry.name].value(leader) for geometry in cells
                    if leader in fits[geometry.name].names]
        if bpv.carried([variance for variance, _ in at_cells], [error for _, error in at_cells],
                       share_matrix[:, index], settings["carry_errors"],
                       settings["carry_share"]):
            carried.append(leader)
    left_out = bpv.share_left_out(share_matrix, [leader in carried for leader in leaders])
    return carried, greatest, left_out


def model_inputs(config, kit, entry):
    # digests of the kit files of both sections and of the device's settings
    device = entry["name"]
    sections = (config["section_nominal"], config["section_mismatch"])
    kit_text = " ".join(kit_digest(kit, section, device) for section in sections)
    settings = {"devices": config["devices"], "device": entry, "kit": config["kit"],
                "sections": sections, "vdd": config["vdd"]}
    settings_text = json.dumps(settings, sort_keys=True, separators=(",", ":"))
    return (("config", hashlib.sha256(settings_text.encode()).hexdigest()),
            ("kit",    hashlib.sha256(kit_text.encode()).hexdigest()))


def device_model(device, settings, groups, laws, carried, inputs=()):
    parameters = []
    for leader in carried:
        handle = handle_by_name(leader)
        law = laws[leader]
        members = next(group for group in groups if group[0] == leader)[1:]
        parameters.append(models.Parameter(
            name=handle.parameter, handle=handle.handle, unit=handle.unit, base=handle.base,
            coefficient=law.coefficient, a_um=law.a_um, b_um=law.b_um, c_um2=law.c_um2,
            merged=tuple(members)))
    return models.DeviceModel(device=device, temp_c=float(settings["temp_c"]),
                              parameters=tuple(parameters), inputs=tuple(inputs))


def fit_device(config, kit, entry, inputs):
    settings = config["devices"]
    device = entry["name"]

    # zero columns
    zero_at = zero_flags(inputs)
    zero = [handle.handle for handle in HANDLES if all(zero_at[handle.handle])]
    kept = [handle.handle for handle in HANDLES if handle.handle not in zero]

    # correlation and merging
    measured, correlation = measure(inputs, kept)
    groups = bpv.merge_groups(kept, correlation, settings["merge_above"])
    groups, separations = separate_members(inputs, measured, groups, zero_at,
                                           settings["f_test_alpha"], correlation, kept,
                                           settings["merge_above"])
    leaders = [group[0] for group in groups]

    # first fits, screen, kept fits
    first = fit_geometries(inputs, measured, leaders, zero_at, None)
    screens = linearity_screens(config, kit, inputs, first)
    fits = fit_geometries(inputs, measured, leaders, zero_at, screens,
                          settings["resampled_fits"])

    # laws and carry rule
    laws = geometry_laws(entry, settings, inputs.geometries, fits, leaders)
    cells = cell_geometries(entry)
    carried, greatest, left_out = carry_rule(settings, inputs, fits, leaders, cells)
    if not carried:
        raise DeviceError(f"{device}: no parameter passes the carry rule")

    return DeviceFit(device=device, entry=entry, inputs=inputs, zero=zero, zero_at=zero_at,
                     correlation=correlation, correlation_names=kept, groups=groups, fits=fits,
                     laws=laws, carried=carried, shares=greatest, left_out=left_out,
                     cell_geometries=cells, measured=measured,
                     model=device_model(device, settings, groups, laws, carried,
                                        model_inputs(config, kit, entry)),
                     screens=screens, separations=separations)


def fit_geometries(inputs, measured, leaders, zero_at, screens, replicates=None):
    # The first fit, on every point, only sets the screen's steps, so it is
    # not resampled.
    fits = {}
    for index, geometry in enumerate(inputs.geometries):
        variances, instances, samples = measured[geometry.name]
        present = [name for name in leaders if not zero_at[name][index]]
        squared = squared_columns(inputs.sensitivities[geometry.name], present)
        if screens is not None:
            kept = np.asarray(screens[geometry.name].kept, bool)
            variances, squared, samples = variances[kept], squared[kept], samples[kept]
        resampled = None
        if replicates:
            resampled = bpv.resampled_errors(samples, squared, present, replicates,
                                             jobs.seed_of(inputs.device, geometry.name,
                                                          "resampled"))
        fits[geometry.name] = bpv.fit_geometry(variances, squared, instances, present, resampled)
    return fits


# ===========================================================================
#  Merge test
# ===========================================================================

@dataclass
class Separation:
    leader: str             # handle the correlation merged it into
    tests: list             # (geometry name, F, p) where its column is not zero
    apart: bool             # fitted as a parameter of its own


def separate_members(inputs, measured, groups, zero_at, alpha, correlation=None, names=(),
                     threshold=None):
    # A merge plays the member back through its leader's column, which is
    # right only while the two columns stay in proportion at every bias.
    # Each member is therefore fitted apart on every point as well, and kept
    # apart where the F-test at alpha supports it at every geometry.
    leaders = [group[0] for group in groups]
    merged = fit_geometries(inputs, measured, leaders, zero_at, None)
    separations = {}
    for group in groups:
        for member in group[1:]:
            apart = fit_geometries(inputs, measured, leaders + [member], zero_at, None)
            tests = []
            for index, geometry in enumerate(inputs.geometries):
                if zero_at[member][index]:
                    continue
                reduced = merged[geometry.name].anova["residual"]["sum_of_squares"]
                full = apart[geometry.name].anova["residual"]["sum_of_squares"]
                points = apart[geometry.name].anova["uncorrected_total"]["degrees_of_freedom"]
                statistic, probability = bpv.f_test(reduced, full, points,
                                                    len(apart[geometry.name].names))
                # No gain counts as no support, because f_test reads two
                # zero residuals of exact data as an infinite F.
                if not full < reduced:
                    statistic, probability = 0.0, 1.0
                tests.append((geometry.name, statistic, probability))
            held = bool(tests) and all(probability < alpha for _, _, probability in tests)
            separations[member] = Separation(leader=group[0], tests=tests, apart=held)

    # Each member is tested alone against the merged fit, so two members
    # that follow each other can both pass. Such members form one group, led
    # by the first, because fitting both would leave neither significant.
    regrouped, apart_groups = [], []
    for group in groups:
        regrouped.append([group[0]] + [member for member in group[1:]
                                       if not separations[member].apart])
        for member in (member for member in group[1:] if separations[member].apart):
            joined = next((other for other in apart_groups if correlation is not None
                           and correlation[names.index(other[0])][names.index(member)]
                           > threshold),
                          None)
            if joined is None:
                apart_groups.append([member])
                regrouped.append(apart_groups[-1])
            else:
                joined.append(member)
    return regrouped, separations


# ===========================================================================
#  Build
# ===========================================================================

def model_path(out_dir, device):
    return Path(out_dir) / f"{device}.toml"


def build(config, kit, out_dir, report_dir, full=False):
    settings = config["devices"]
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    fitted = []
    for entry in device_entries(config, full):
        inputs = gather(config, kit, entry["name"], design(entry))
        misses = handle_check_misses(inputs, settings["handle_bound"])
        if misses:
            raise DeviceError("handle check over its bound: " + "; ".join(misses))
        fitted.append(fit_device(config, kit, entry, inputs))
    paths = []
    for fit in fitted:
        path = model_path(out_dir, fit.device)
        jobs.write_atomic(path, models.dumps(fit.model, GENERATOR))
        paths.append(path)
    if report_dir is not None:
        report.write_fit_report(Path(report_dir) / "device_fit.md", config, fitted,
                                report.commit(), report.machine())
    return paths
