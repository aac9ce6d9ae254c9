# ---------------------------------------------------------------------------
#  devicecheck.py          recovery and playback of the device models
# ---------------------------------------------------------------------------

from dataclasses import dataclass
from pathlib import Path

import numpy as np

from zevar import jobs, ngspice
from zevar.devices import bpv, stage as device, models

COMMAND = "zevar devices-check"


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


def worst(errors):
    # Index of the error of greatest magnitude; the first wins a tie.
    errors = [float(e) for e in errors]
    if not errors:
        raise CheckError("no error to judge")
    if not all(np.isfinite(errors)):
        raise CheckError("an error is not a number")
    return max(range(len(errors)), key=lambda i: (abs(errors[i]), -i))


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
    # Relative weights 1/E from the model's own prediction of every point.
    handles = [p.handle for p in model.parameters]
    squared = device.squared_columns(sensitivity, handles)
    variances = np.array([2 * p.variance(w_um, l_um) for p in model.parameters])
    predicted = squared @ variances
    if np.any(predicted <= 0):
        raise CheckError(f"{model.device} predicts no variance at some bias")
    return 1.0 / predicted


def recovery_rows(config, kit, model, entry):
    bound = config["devices"]["check_bound"]
    name = entry["name"]
    geometries = device.design(entry)
    section = config["section_nominal"]
    text = device.device_text(kit, section, name)
    draws = text.draws()
    draw_handles = {d.target: d.handle for d in draws}
    points, _ = device.bias_sets(config, kit, name, geometries)
    sens = jobs.run_jobs(device._sensitivity_jobs(config, kit, name, geometries, points),
                         f"{device._short(name)} sensitivity")
    rows = []
    covered = set()
    for g, sensitivity in zip(geometries, sens):
        kit_sigmas = {d.target: text.sigma(d, g.w_um, g.l_um) for d in draws}
        weights = predicted_weights(sensitivity, model, g.w_um, g.l_um)
        for parameter in model.parameters:
            names = [parameter.handle, *parameter.merged]
            reached = [t for t, h in draw_handles.items() if h in names]
            if not reached:
                continue
            covered.update(reached)
            squared = device.squared_columns(sensitivity, names)
            variance = kit_equivalent_variance(kit_sigmas, draw_handles, parameter, squared, weights)
            reference = float(np.sqrt(variance))
            value = parameter.sigma(g.w_um, g.l_um)
            error = value / reference - 1
            rows.append(Row("recovery", name, g.name, _label(parameter, reached), reference, value,
                            error, "", within(error, bound)))
    for target in draw_handles:
        if target not in covered:
            # a kit draw that no carried parameter stands for is a miss
            for g in geometries:
                reference = text.sigma(next(d for d in draws if d.target == target), g.w_um, g.l_um)
                rows.append(Row("recovery", name, g.name, f"{target} (not carried)", reference, 0.0,
                                -1.0, "", False))
    return rows


def _label(parameter, reached):
    return f"{parameter.name} ({' + '.join(reached)})"


# ===========================================================================
#  Playback
# ===========================================================================

def playback_job(folder, device_name, w_um, l_um, points, instances, seed, kit_text, kit_digest,
                 temp_c, parameters, model_bin):
    # Nominal instances, each handle moved by its own ngspice draw of the
    # fitted model's standard deviation; the rest as the kit Monte Carlo.
    names = [f"x{k}" for k in range(1, instances + 1)]
    lines = [device.instance_line(n, "d", device_name, w_um, l_um) for n in names]
    saves = [f".save     {device.instance_path(n, device_name)}[id] "
             f"{device.instance_path(n, device_name)}[gm]" for n in names]
    saves.append(".save     v(d) v(g) v(b)")
    draws = []
    for n in names:
        for p in parameters:
            ref = device.parameter_ref(n, device_name, p["where"], p["handle"], model_bin)
            draws.append(device.set_parameter(n, device_name, p["where"], p["handle"], model_bin,
                                              f"{ref} + {p['sigma']!r} * sgauss(0)"))
    control = [f"setseed {seed}", *draws]
    readback = [device.parameter_ref(n, device_name, p["where"], p["handle"], model_bin)
                for p in parameters for n in names]
    for index, point in enumerate(points):
        control += device.bias_lines(point)
        if index == 0:
            control.append("print " + " ".join(readback))
        control += ["print all", "destroy all"]
    deck = device.render("device_playback.sp", device=device_name, w_um=w_um, l_um=l_um,
                         instances=instances, seed=seed, temp_c=temp_c, kit_models=kit_text,
                         lines="\n".join(lines), saves="\n".join(saves),
                         control="\n".join(control))
    ngspice.run(deck, folder, "playback")
    values = device.read_values(folder, "playback")
    device._check_biases(values, points)
    currents = np.array([device.series(values, f"{device.instance_path(n, device_name)}[id]",
                                       len(points)) for n in names])
    gains = np.array([device.series(values, f"{device.instance_path(n, device_name)}[gm]",
                                    len(points)) for n in names])
    lnid, gmid = [], []
    for index in range(len(points)):
        a, b = device._responses(currents[:, index], gains[:, index])
        lnid.append(a.tolist())
        gmid.append(b.tolist())
    drawn = {}
    for p in parameters:
        drawn[p["handle"]] = [device.series(values, device.parameter_ref(
            n, device_name, p["where"], p["handle"], model_bin), 1)[0] for n in names]
    return {"lnid": lnid, "gmid": gmid, "draws": drawn}


def playback_jobs(config, kit, model, geometries, points):
    settings, decks, per_deck = device.stage_settings(config)
    name = model.device
    section = config["section_nominal"]
    text = device.kit_models(kit, section, name)
    digest = device.kit_digest(kit, section, name)
    dtext = device.device_text(kit, section, name)
    result = []
    for g in geometries:
        model_bin = dtext.model_bin(g.w_um, g.l_um)
        parameters = [{"handle": p.handle, "where": device.handle_by_name(p.handle).where,
                       "sigma": p.sigma(g.w_um, g.l_um)} for p in model.parameters]
        for deck in range(decks):
            seed = jobs.seed_of(name, g.name, "model", deck)
            result.append(jobs.Job(device.STAGE, f"playback/{name}/{g.name}/{deck}", playback_job,
                                   dict(device_name=name, w_um=g.w_um, l_um=g.l_um,
                                        points=points[g.name], instances=per_deck, seed=seed,
                                        kit_text=text, kit_digest=digest,
                                        temp_c=settings["temp_c"], parameters=parameters,
                                        model_bin=model_bin),
                                   simulations=len(points[g.name])))
    return result


def sigma_by_bias(decks):
    # Standard deviation of each response over all instances, per bias.
    result = {}
    for response in device.RESPONSES:
        stacked = np.concatenate([np.asarray(d[response], float) for d in decks], axis=1)
        result[response] = np.std(stacked, axis=1, ddof=1)
    return result


def playback_rows(config, kit, model, entry, geometries):
    bound = config["devices"]["check_bound"]
    name = entry["name"]
    points, _ = device.bias_sets(config, kit, name, geometries)
    short = device._short(name)
    kit_results = jobs.run_jobs(device.montecarlo_jobs(config, kit, name, geometries, points),
                                f"{short} playback kit")
    model_results = jobs.run_jobs(playback_jobs(config, kit, model, geometries, points),
                                  f"{short} playback model")
    per = len(kit_results) // len(geometries)
    rows = []
    for index, g in enumerate(geometries):
        kit_sigma = sigma_by_bias(kit_results[index * per:(index + 1) * per])
        model_sigma = sigma_by_bias(model_results[index * per:(index + 1) * per])
        for response in device.RESPONSES:
            errors = model_sigma[response] / kit_sigma[response] - 1
            i = worst(errors)
            drain, gate, body = points[g.name][i]
            bias = f"Vd {drain + 0.0:g} Vg {gate + 0.0:g} Vb {body + 0.0:g}"
            rows.append(Row("playback", name, g.name, response, float(kit_sigma[response][i]),
                            float(model_sigma[response][i]), float(errors[i]), bias,
                            within(errors[i], bound)))
    return rows


# ===========================================================================
#  Entry point
# ===========================================================================

def check(config, kit, models_dir, report_dir, full=False):
    rows = []
    extra = []
    for entry in device.device_entries(config, full):
        path = device.model_path(models_dir, entry["name"])
        model = models.load(path)
        if model.device != entry["name"]:
            raise CheckError(f"{path} holds the model of {model.device}")
        drawn = {d.handle for d in device.device_text(kit, config["section_nominal"],
                                                      entry["name"]).draws()}
        for parameter in model.parameters:
            if not ({parameter.handle, *parameter.merged} & drawn):
                extra.append(f"{entry['name']} {parameter.name}")
        rows += recovery_rows(config, kit, model, entry)
        geometries = device.held_out(entry, full)
        if geometries:
            rows += playback_rows(config, kit, model, entry, geometries)
    if not rows:
        raise CheckError("no device check ran")
    if report_dir is not None:
        write_report(Path(report_dir) / "device_checks.md", config, rows, extra, device.commit())
    return rows


def miss_key(row):
    # One pending key a device, check and item, whatever the geometry.
    item = row.item.split(" (")[0]
    return f"plan:device_check:{device._short(row.device)}/{row.check}/{item}"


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
        if not any(r.key == key and figure in r.reason for r in listed):
            result.append(f"{key} {figure}")
    return result


# ===========================================================================
#  Report
# ===========================================================================

def write_report(path, config, rows, extra, commit):
    bound = config["devices"]["check_bound"]
    recovery = [r for r in rows if r.check == "recovery"]
    playback = [r for r in rows if r.check == "playback"]
    misses = [r for r in rows if not r.passed]
    lines = [
        f"<!-- Generated by `{COMMAND}`; do not edit. -->",
        "",
        "# Device checks",
        "",
        "## 1. Run",
        "",
        f"This report was made by `{COMMAND}` at commit {commit}. It holds the device models to "
        "the kit twice, by recovery against the kit's own mismatch formula at every fitted "
        "geometry and by playback against the kit's Monte Carlo at held-out geometries that the "
        f"fit never saw. A row passes when its sigma lies within {bound:.0%} of the kit's, and a "
        "row that misses stays listed.",
        "",
        "## 2. Recovery",
        "",
        "Recovery compares the model's standard deviation at every fitted geometry with the kit's "
        "own mismatch formula evaluated outside ngspice. A merged parameter is compared with the "
        "same threshold-equivalent sum, each merged draw counted through the ratio of its squared "
        "sensitivity column to the leading one.",
        "",
        "Table 1 lists the recovery rows.",
        "",
        "| Device | Geometry | Parameter (kit draws) | Kit sigma | Model sigma | Error | Result |",
        "| --- | --- | --- | --- | --- | --- | --- |",
    ]
    for r in recovery:
        lines.append(f"| {device._short(r.device)} | {r.geometry} | {r.item} | {r.reference:.4g} | "
                     f"{r.value:.4g} | {r.error:+.1%} | {'pass' if r.passed else 'miss'} |")
    lines += [
        "",
        "## 3. Playback",
        "",
        "Playback runs the kit's Monte Carlo and the fitted model, drawn per instance in ngspice "
        "with its own seed, at held-out geometries over every bias, "
        f"{config['devices']['instances']} instances each. Each row gives the bias with the "
        "greatest error of the response's standard deviation.",
        "",
        "Table 2 lists the playback rows.",
        "",
        "| Device | Geometry | Response | Kit sigma | Model sigma | Worst error | At bias (V) | Result |",
        "| --- | --- | --- | --- | --- | --- | --- | --- |",
    ]
    for r in playback:
        lines.append(f"| {device._short(r.device)} | {r.geometry} | {r.item} | {r.reference:.4g} | "
                     f"{r.value:.4g} | {r.error:+.1%} | {r.where} | "
                     f"{'pass' if r.passed else 'miss'} |")
    lines += ["", "## 4. Misses", ""]
    if misses:
        lines.append(f"The following {len(misses)} rows miss their bound and stay listed.")
        lines.append("")
        for r in misses:
            lines.append(f"- {r.check} {device._short(r.device)} {r.geometry} {r.item}: "
                         f"{r.error:+.1%}")
    else:
        lines.append("No row misses its bound.")
    lines += ["", "## 5. Parameters the kit does not draw", ""]
    if extra:
        lines.append("The models carry the following parameters that no kit draw stands behind. "
                     "Recovery has no reference for them, and playback judges their effect.")
        lines.append("")
        lines += [f"- {item}" for item in extra]
    else:
        lines.append("Every carried parameter stands for a kit draw.")
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(lines) + "\n")
