# ---------------------------------------------------------------------------
#  check.py                recovery and playback of the device models
# ---------------------------------------------------------------------------

import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from zevar import jobs
from zevar.devices import ROOT, RESPONSES, STAGE, bpv, decks, fit, models, report, short_name
from zevar.devices.design import (Geometry, design, device_entries, geometry_pairs, held_out,
                                  stage_settings)
from zevar.kit.cards import device_text

COMMAND      = "zevar devices-check"
FULL_COMMAND = "zevar devices-check --full"
REPORT       = "device_checks.md"
FULL_REPORT  = "device_checks_full.md"
SOURCE_PATHS = ("zevar", "spice", "config", "Makefile")


class CheckError(RuntimeError):
    pass


@dataclass
class Row:
    check: str          # "recovery" or "playback"
    device: str
    geometry: str
    item: str           # parameter or response
    reference: float    # kit sigma
    value: float        # model sigma (recovery) or worst error (playback)
    error: float        # signed relative error, the worst for playback
    where: str          # bias of the worst error, or blank
    passed: bool


def within(error, bound):
    return abs(error) <= bound


# ===========================================================================
#  Recovery
# ===========================================================================

def kit_equivalent_variance(kit_sigmas, draw_handles, parameter, squared, weights):
    # The kit's variance that a fitted parameter stands for: draws on its own
    # handle count whole, draws on a merged handle through the ratio of their
    # squared sensitivity columns, as the fit projects them.
    total = 0.0
    names = [parameter.handle, *parameter.merged]
    for target, sigma in kit_sigmas.items():
        handle = draw_handles[target]
        if handle == parameter.handle:
            total += sigma ** 2
        elif handle in parameter.merged:
            ratio = bpv.equivalent_ratio(squared[:, 0], squared[:, names.index(handle)], weights)
            total += ratio * sigma ** 2
    return total


def predicted_weights(sensitivity, model, w_um, l_um):
    # 1/E from the model
    handles = [parameter.handle for parameter in model.parameters]
    squared = fit.squared_columns(sensitivity, handles)
    variances = np.array([2 * parameter.variance(w_um, l_um) for parameter in model.parameters])
    predicted = squared @ variances
    if np.any(predicted <= 0):
        raise CheckError(f"{model.device} predicts no variance at some bias")
    return 1.0 / predicted


def recovery_rows(config, kit, model, entry):
    bound = config["devices"]["check_bound"]
    name = entry["name"]
    geometries = design(entry)
    text = device_text(kit, config["section_nominal"], name)
    draws = text.draws()
    draw_handles = {draw.target: draw.handle for draw in draws}
    points, _ = fit.bias_sets(config, kit, name, geometries)
    sensitivities = jobs.run_jobs(decks.sensitivity_jobs(config, kit, name, geometries, points),
                                  f"{short_name(name)} sensitivity")
    rows = []
    covered = set()
    for geometry, sensitivity in zip(geometries, sensitivities):
        kit_sigmas = {draw.target: text.sigma(draw, geometry.w_um, geometry.l_um)
                      for draw in draws}
        weights = predicted_weights(sensitivity, model, geometry.w_um, geometry.l_um)
        for parameter in model.parameters:
            names = [parameter.handle, *parameter.merged]
            reached = [target for target, handle in draw_handles.items() if handle in names]
            if not reached:
                continue
            covered.update(reached)
            squared = fit.squared_columns(sensitivity, names)
            variance = kit_equivalent_variance(kit_sigmas, draw_handles, parameter, squared,
                                               weights)
            reference = float(np.sqrt(variance))
            value = parameter.sigma(geometry.w_um, geometry.l_um)
            error = value / reference - 1
            rows.append(Row("recovery", name, geometry.name, recovery_label(parameter, reached),
                            reference, value, error, "", within(error, bound)))

    # draws not carried are misses
    for target in draw_handles:
        if target not in covered:
            draw = next(draw for draw in draws if draw.target == target)
            for geometry in geometries:
                reference = text.sigma(draw, geometry.w_um, geometry.l_um)
                rows.append(Row("recovery", name, geometry.name, f"{target} (not carried)",
                                reference, 0.0, -1.0, "", False))
    return rows


def recovery_label(parameter, reached):
    return f"{parameter.name} ({' + '.join(reached)})"


# ===========================================================================
#  Playback
# ===========================================================================

def playback_job(folder, device, w_um, l_um, points, instances, seed, kit_text, kit_digest,
                 temp_c, parameters, model_bin):
    # fitted sigma drawn per instance
    names = decks.instance_names(instances)
    draws = []
    for name in names:
        for parameter in parameters:
            vector = decks.handle_vector(name, device, parameter["handle"], model_bin)
            draws.append(decks.set_handle(name, device, parameter["handle"], model_bin,
                                          f"{vector} + {parameter['sigma']!r} * sgauss(0)"))
    readback = [(parameter["handle"], [decks.handle_vector(name, device, parameter["handle"],
                                                           model_bin) for name in names])
                for parameter in parameters]
    return decks.instances_deck(folder, "device_playback.sp", "playback", device, w_um, l_um,
                                points, instances, seed, kit_text, temp_c, readback,
                                setup=[f"setseed {seed}", *draws])


def playback_jobs(config, kit, model, geometries, points):
    settings, deck_count, per_deck = stage_settings(config)
    name = model.device
    section = config["section_nominal"]
    common = decks.kit_arguments(kit, section, name)
    text = device_text(kit, section, name)
    result = []
    for geometry in geometries:
        parameters = [{"handle": parameter.handle,
                       "sigma": parameter.sigma(geometry.w_um, geometry.l_um)}
                      for parameter in model.parameters]
        for deck in range(deck_count):
            seed = jobs.seed_of(name, geometry.name, "model", deck)
            result.append(jobs.Job(STAGE, f"playback/{name}/{geometry.name}/{deck}", playback_job,
                                   dict(common, device=name, w_um=geometry.w_um,
                                        l_um=geometry.l_um, points=points[geometry.name],
                                        instances=per_deck, seed=seed,
                                        temp_c=settings["temp_c"], parameters=parameters,
                                        model_bin=text.model_bin(geometry.w_um, geometry.l_um)),
                                   simulations=len(points[geometry.name])))
    return result


def sigma_by_bias(deck_results):
    # each response over all instances
    result = {}
    for response in RESPONSES:
        stacked = np.concatenate([np.asarray(deck[response], float) for deck in deck_results],
                                 axis=1)
        result[response] = np.std(stacked, axis=1, ddof=1)
    return result


def playback_rows(config, kit, model, entry, geometries):
    bound = config["devices"]["check_bound"]
    name = entry["name"]
    points, _ = fit.bias_sets(config, kit, name, geometries)
    label = short_name(name)
    kit_results = jobs.run_jobs(decks.montecarlo_jobs(config, kit, name, geometries, points),
                                f"{label} playback kit")
    model_results = jobs.run_jobs(playback_jobs(config, kit, model, geometries, points),
                                  f"{label} playback model")
    per_geometry = len(kit_results) // len(geometries)
    rows = []
    for index, geometry in enumerate(geometries):
        span = slice(index * per_geometry, (index + 1) * per_geometry)
        kit_sigma = sigma_by_bias(kit_results[span])
        model_sigma = sigma_by_bias(model_results[span])
        for response in RESPONSES:
            errors = model_sigma[response] / kit_sigma[response] - 1
            worst = bpv.worst_index(errors)
            rows.append(Row("playback", name, geometry.name, response,
                            float(kit_sigma[response][worst]), float(model_sigma[response][worst]),
                            float(errors[worst]), report.bias_text(points[geometry.name][worst]),
                            within(errors[worst], bound)))
    return rows


# ===========================================================================
#  Playback plan
# ===========================================================================

def omitted_corners(entry):
    # full 3x3 factorial less the fitted design
    fitted = set(design(entry))
    return [Geometry(w, l) for l in entry["l_levels"] for w in entry["w_levels"]
            if Geometry(w, l) not in fitted]


def playback_plan(config, full):
    # CI plays back its own short list. The full run plays back every
    # held-out geometry, and a design corner or cell geometry that is neither
    # fitted nor held out stops it, so that no unseen point goes unchecked.
    plan = []
    for entry in device_entries(config, full):
        geometries = held_out(entry, full)
        if full:
            fitted = set(design(entry))
            cells = geometry_pairs(entry.get("cell_geometries", []),
                                   f"{entry['name']} cell_geometries")
            for geometry in omitted_corners(entry) + cells:
                if geometry not in fitted and geometry not in geometries:
                    raise CheckError(f"{entry['name']} {geometry.name} is neither fitted nor "
                                     "held out")
        plan.append((entry, geometries))
    return plan


# ===========================================================================
#  Entry point
# ===========================================================================

def run(config, kit, models_dir, report_dir, full=False):
    rows = []
    extra = []
    for entry, geometries in playback_plan(config, full):
        path = fit.model_path(models_dir, entry["name"])
        model = models.load(path)
        if model.device != entry["name"]:
            raise CheckError(f"{path} holds the model of {model.device}")

        # parameters without a draw
        drawn = {draw.handle for draw in device_text(kit, config["section_nominal"],
                                                     entry["name"]).draws()}
        for parameter in model.parameters:
            if not ({parameter.handle, *parameter.merged} & drawn):
                extra.append(f"{entry['name']} {parameter.name}")

        # recovery and playback
        rows += recovery_rows(config, kit, model, entry)
        if geometries:
            rows += playback_rows(config, kit, model, entry, geometries)
    if not rows:
        raise CheckError("no device check ran")
    if report_dir is not None:
        name = FULL_REPORT if full else REPORT
        write_report(Path(report_dir) / name, config, rows, extra, source_commit(), full)
    return rows


def source_commit(root=ROOT):
    # HEAD, marked when the code or settings differ from it
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root,
                              capture_output=True, text=True, check=True).stdout.strip()
        changes = subprocess.run(["git", "status", "--porcelain", "--", *SOURCE_PATHS],
                                 cwd=root, capture_output=True, text=True,
                                 check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError) as error:
        raise CheckError(f"cannot read the commit of {root}: {error}") from error
    return f"{head} with uncommitted changes" if changes else head


def miss_key(row):
    # key per device, check, item
    item = row.item.split(" (")[0]
    return f"plan:device_check:{short_name(row.device)}/{row.check}/{item}"


def unlisted_misses(rows, listed):
    # Misses grouped by key with their worst error; a group stands only when
    # a pending row of that key quotes the worst error as printed here.
    worst_error = {}
    for row in rows:
        if row.passed:
            continue
        key = miss_key(row)
        if key not in worst_error or abs(row.error) > abs(worst_error[key]):
            worst_error[key] = row.error
    result = []
    for key, error in sorted(worst_error.items()):
        figure = f"{error:+.1%}"
        if not any(pending.key == key and figure in pending.reason for pending in listed):
            result.append(f"{key} {figure}")
    return result


# ===========================================================================
#  Report
# ===========================================================================

def result_text(row):
    return "pass" if row.passed else "miss"


def run_text(commit, bound, full):
    # opening paragraph, CI or full build
    if not full:
        return (f"This report was made by `{COMMAND}` at commit {commit}. It holds the device "
                "models to the kit twice, by recovery against the kit's own mismatch formula at "
                "every fitted geometry and by playback against the kit's Monte Carlo at held-out "
                f"geometries that the fit never saw. A row passes when its sigma lies within "
                f"{bound:.0%} of the kit's, and a row that misses stays listed.")
    return (f"This report was made by `make devices-check` at commit {commit}. The target fits "
            "every device of the full build with `zevar devices --full` into build/full and then "
            f"runs `{FULL_COMMAND}` on those models. Recovery compares each model with the kit's "
            "own mismatch formula at every fitted geometry. Playback compares it with the kit's "
            "Monte Carlo at every held-out geometry that config/library.toml lists. These are the "
            "two corners that each incomplete 3x3 design omits, the cell geometries kept out of "
            "the fit, and any point held out inside a full 3x3 grid. "
            f"A row passes when its sigma lies within {bound:.0%} of the kit's, and a row that "
            "misses stays listed. CI checks three of these geometries in reports/device_checks.md.")


def write_report(path, config, rows, extra, commit, full=False):
    bound = config["devices"]["check_bound"]
    recovery = [row for row in rows if row.check == "recovery"]
    playback = [row for row in rows if row.check == "playback"]
    misses = [row for row in rows if not row.passed]
    lines = [
        f"<!-- Generated by `{FULL_COMMAND if full else COMMAND}`; do not edit. -->",
        "",
        "# Device checks of the full build" if full else "# Device checks",
        "",
        "## 1. Run",
        "",
        run_text(commit, bound, full),
        "",
        "## 2. Recovery",
        "",
        "Recovery compares the model's standard deviation at every fitted geometry with the kit's "
        "own mismatch formula evaluated outside ngspice. A merged parameter is compared with the "
        "same threshold-equivalent sum, each merged draw counted through the ratio of its squared "
        "sensitivity column to the leading one.",
        "",
    ]
    lines += report.table(
        "Table 1 lists the recovery rows.",
        ["Device", "Geometry", "Parameter (kit draws)", "Kit sigma", "Model sigma", "Error",
         "Result"],
        [[short_name(row.device), row.geometry, row.item, f"{row.reference:.4g}",
          f"{row.value:.4g}", f"{row.error:+.1%}", result_text(row)] for row in recovery])
    lines += [
        "## 3. Playback",
        "",
        "Playback runs the kit's Monte Carlo and the fitted model, drawn per instance in ngspice "
        "with its own seed, at held-out geometries over every bias, "
        f"{config['devices']['instances']} instances each. Each row gives the bias with the "
        "greatest error of the response's standard deviation.",
        "",
    ]
    lines += report.table(
        "Table 2 lists the playback rows.",
        ["Device", "Geometry", "Response", "Kit sigma", "Model sigma", "Worst error",
         "At bias (V)", "Result"],
        [[short_name(row.device), row.geometry, row.item, f"{row.reference:.4g}",
          f"{row.value:.4g}", f"{row.error:+.1%}", row.where, result_text(row)]
         for row in playback])

    # listed misses
    lines += ["## 4. Misses", ""]
    if misses:
        lines.append(f"The following {len(misses)} rows miss their bound and stay listed.")
        lines.append("")
        for row in misses:
            lines.append(f"- {row.check} {short_name(row.device)} {row.geometry} {row.item}: "
                         f"{row.error:+.1%}, pending key {miss_key(row)}")
    else:
        lines.append("No row misses its bound.")

    # parameters without a draw
    lines += ["", "## 5. Parameters the kit does not draw", ""]
    if extra:
        lines.append("The models carry the following parameters that no kit draw stands behind. "
                     "Recovery has no reference for them, and playback judges their effect.")
        lines.append("")
        lines += [f"- {item}" for item in extra]
    else:
        lines.append("Every carried parameter stands for a kit draw.")
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    jobs.write_atomic(path, "\n".join(lines) + "\n")
