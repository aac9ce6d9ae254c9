# ---------------------------------------------------------------------------
#  decks.py                device decks, their jobs and readers
# ---------------------------------------------------------------------------

from pathlib import Path

import numpy as np

from zevar import jobs, ngspice
from zevar.devices import RESPONSES, ROOT, STAGE, DeviceError, bpv
from zevar.devices.design import gate_levels, stage_settings
from zevar.kit import POLARITY, kit_digest, kit_models
from zevar.kit.cards import device_text
from zevar.kit.handles import HANDLES, MODEL_HANDLES, alter_line, device_path, value_vector

SPICE = ROOT / "spice"


# ===========================================================================
#  Deck text
# ===========================================================================

def render(template, **values):
    path = SPICE / template
    if not path.is_file():
        raise DeviceError(f"deck template {path.name} is missing")
    return path.read_text().format(**values)


def instance_line(name, drain, device, w_um, l_um):
    return f"{name:<9s} {drain:<4s} g    0    b    {device:<33s} w={w_um:<8g} l={l_um:g}"


def instance_names(instances):
    return [f"x{number}" for number in range(1, instances + 1)]


def probe(name, device, quantity):
    # e.g. @m.x1.msky130_fd_pr__nfet_01v8[id]
    return value_vector(device_path(name, device), quantity)


def parameter_vector(name, device, parameter, model_bin=None):
    # instance or model-copy vector
    model = None if model_bin is None else f"{name}:{model_bin}"
    return value_vector(device_path(name, device), parameter, model)


def handle_vector(name, device, handle, model_bin):
    return parameter_vector(name, device, handle, model_bin if handle in MODEL_HANDLES else None)


def set_handle(name, device, handle, model_bin, expression):
    return alter_line(device_path(name, device), handle, expression, f"{name}:{model_bin}")


def bias_lines(point):
    drain, gate, body = point
    return [f"alter vdrain dc = {drain!r}",
            f"alter vgate  dc = {gate!r}",
            f"alter vbody  dc = {body!r}",
            "op"]


def bias_sweep(device, points):
    # every bias, responses printed
    probes = f"print {probe('xdut', device, 'id')} {probe('xdut', device, 'gm')} v(d) v(g) v(b)"
    lines = []
    for point in points:
        lines.extend(bias_lines(point))
        lines.append(probes)
    return lines


# ===========================================================================
#  Readers
# ===========================================================================

def read_values(folder, name):
    return ngspice.parse_values((Path(folder) / f"{name}.log").read_text())


def series(values, name, count):
    found = values.get(name.lower(), [])
    if len(found) != count:
        raise DeviceError(f"ngspice printed {len(found)} values of {name}, expected {count}")
    return found


def responses(current, transconductance):
    # ln(ID) and gm/ID
    current = np.abs(np.asarray(current, float))
    if np.any(current <= 0):
        raise DeviceError("a drain current is zero")
    return np.log(current), np.abs(np.asarray(transconductance, float)) / current


def check_biases(values, points, nodes=("d", "g", "b")):
    for position, node in enumerate(nodes):
        found = series(values, node, len(points))
        for point, value in zip(points, found):
            if abs(value - point[position]) > 1e-9:
                raise DeviceError(f"node {node} sat at {value} V instead of {point[position]} V")


def stepped_responses(values, device, points, passes, what):
    # responses as [pass][bias]
    count = len(points)
    current = np.array(series(values, probe("xdut", device, "id"), passes * count))
    gain = np.array(series(values, probe("xdut", device, "gm"), passes * count))
    for position, node in enumerate(("v(d)", "v(g)", "v(b)")):
        found = np.array(series(values, node, passes * count)).reshape(passes, count)
        if np.any(np.abs(found - np.array(points)[:, position][None, :]) > 1e-9):
            raise DeviceError(f"node {node} of the {what} deck left its bias")
    lnid, gmid = responses(current, gain)
    return lnid.reshape(passes, count), gmid.reshape(passes, count)


def instance_responses(values, device, names, count):
    # ln(ID) and gm/ID as [bias][instance]
    currents = np.array([series(values, probe(name, device, "id"), count) for name in names])
    gains = np.array([series(values, probe(name, device, "gm"), count) for name in names])
    lnid, gmid = [], []
    for index in range(count):
        logarithm, efficiency = responses(currents[:, index], gains[:, index])
        lnid.append(logarithm.tolist())
        gmid.append(efficiency.tolist())
    return lnid, gmid


# ===========================================================================
#  Job functions
# ===========================================================================

def sweep_job(folder, device, w_um, l_um, kit_text, kit_digest, temp_c, drain_v, bodies,
              vdd, step_v, near_threshold):
    # The sweep runs at the linear-region drain (drain_v, 0.1 V), where gm
    # has a clear peak (Drennan §5.3.1).
    sign = 1.0 if POLARITY[device] == "n" else -1.0
    current, gain = probe("xdut", device, "id"), probe("xdut", device, "gm")
    control = []
    files = []
    for index, body in enumerate(bodies):
        data = f"sweep_{index}.txt"
        files.append(Path(folder) / data)
        control += [f"alter vbody dc = {sign * body!r}",
                    f"dc vgate 0 {sign * vdd!r} {sign * step_v!r}",
                    f"wrdata {data} {current} {gain}"]
    for stale in files:
        stale.unlink(missing_ok=True)
    deck = render("device_sweep.sp", device=device, w_um=w_um, l_um=l_um, drain_v=sign * drain_v,
                  temp_c=temp_c, kit_models=kit_text,
                  instance=instance_line("xdut", "d", device, w_um, l_um),
                  saves=f"{current} {gain}", control="\n".join(control))
    ngspice.run(deck, folder, "sweep")
    levels, peaks = [], []
    for data in files:
        if not data.is_file():
            raise DeviceError(f"ngspice wrote no sweep data {data.name}")
        table = np.loadtxt(data, ndmin=2)
        if table.shape[1] != 4 or table.shape[0] < 5:
            raise DeviceError(f"sweep data {data.name} has shape {table.shape}")
        gate = np.abs(table[:, 0])
        levels.append(gate_levels(gate, table[:, 1], table[:, 3], vdd, near_threshold))
        peaks.append(float(np.max(np.abs(table[:, 3]) / np.abs(table[:, 1]))))
    return {"levels": levels, "peak_gmid": peaks}


def instances_deck(folder, template, run, device, w_um, l_um, points, instances, seed,
                   kit_text, temp_c, readback, setup=()):
    # readback at the first bias
    names = instance_names(instances)
    lines = [instance_line(name, "d", device, w_um, l_um) for name in names]
    saves = [f".save     {probe(name, device, 'id')} {probe(name, device, 'gm')}" for name in names]
    saves.append(".save     v(d) v(g) v(b)")
    printed = [vector for _, vectors in readback for vector in vectors]
    control = list(setup)
    for index, point in enumerate(points):
        control += bias_lines(point)
        if index == 0 and printed:
            control.append("print " + " ".join(printed))
        control += ["print all", "destroy all"]
    deck = render(template, device=device, w_um=w_um, l_um=l_um, instances=instances, seed=seed,
                  temp_c=temp_c, kit_models=kit_text, lines="\n".join(lines),
                  saves="\n".join(saves), control="\n".join(control))
    ngspice.run(deck, folder, run)
    values = read_values(folder, run)
    check_biases(values, points)
    lnid, gmid = instance_responses(values, device, names, len(points))
    drawn = {key: [series(values, vector, 1)[0] for vector in vectors]
             for key, vectors in readback}
    return {"lnid": lnid, "gmid": gmid, "draws": drawn}


def montecarlo_job(folder, device, w_um, l_um, points, instances, seed, kit_text, kit_digest,
                   temp_c, draws):
    # kit draws read back
    readback = [(draw["target"], [parameter_vector(name, device, draw["target"], draw["model"])
                                  for name in instance_names(instances)])
                for draw in draws]
    return instances_deck(folder, "device_montecarlo.sp", "montecarlo", device, w_um, l_um,
                          points, instances, seed, kit_text, temp_c, readback)


def step_deck(folder, run, device, w_um, l_um, points, kit_text, temp_c, model_bin, steps, label):
    # up, down, back; two swept
    control = bias_sweep(device, points)
    for handle, settings in steps:
        control.append(f"* {label} {handle}")
        for expression, swept in zip(settings, (True, True, False)):
            control.append(set_handle("xdut", device, handle, model_bin, expression))
            control.append(f"print {handle_vector('xdut', device, handle, model_bin)}")
            if swept:
                control += bias_sweep(device, points)
    deck = render("device_sensitivity.sp", device=device, w_um=w_um, l_um=l_um, temp_c=temp_c,
                  kit_models=kit_text, instance=instance_line("xdut", "d", device, w_um, l_um),
                  control="\n".join(control))
    values = ngspice.run(deck, folder, run)
    lnid, gmid = stepped_responses(values, device, points, 1 + 2 * len(steps), run)
    applied = {handle: series(values, handle_vector("xdut", device, handle, model_bin), 3)
               for handle, _ in steps}
    return lnid, gmid, applied


def sensitivity_job(folder, device, w_um, l_um, points, kit_text, kit_digest, temp_c, handles,
                    model_bin):
    # central differences, nominal instance
    steps = []
    for handle in handles:
        vector = handle_vector("xdut", device, handle["handle"], model_bin)
        step = handle["step"]
        if handle["relative"]:
            # relative: up, down, back
            settings = (f"{vector} * {1 + step!r}", f"{vector} * {(1 - step) / (1 + step)!r}",
                        f"{vector} / {1 - step!r}")
        else:
            settings = (f"{vector} + {step!r}", f"{vector} - {2 * step!r}", f"{vector} + {step!r}")
        steps.append((handle["handle"], settings))
    lnid, gmid, applied = step_deck(folder, "sensitivity", device, w_um, l_um, points, kit_text,
                                    temp_c, model_bin, steps, "step")
    result = {"nominal": {"lnid": lnid[0].tolist(), "gmid": gmid[0].tolist()}, "handles": {}}
    for index, (name, _) in enumerate(steps):
        up, down = 1 + 2 * index, 2 + 2 * index
        span = applied[name][0] - applied[name][1]
        if span == 0:
            raise DeviceError(f"the step of {name} on {device} is zero")
        change = max(float(np.max(np.abs(lnid[up] - lnid[0]))),
                     float(np.max(np.abs(lnid[down] - lnid[0]))),
                     float(np.max(np.abs(gmid[up] - gmid[0]) / gmid[0])),
                     float(np.max(np.abs(gmid[down] - gmid[0]) / gmid[0])))
        result["handles"][name] = {
            "lnid": ((lnid[up] - lnid[down]) / span).tolist(),
            "gmid": ((gmid[up] - gmid[down]) / span).tolist(),
            "step": span / 2,
            "restored": applied[name][2],
            "change": change,
        }
    return result


def linearity_job(folder, device, w_um, l_um, points, kit_text, kit_digest, temp_c, steps,
                  model_bin):
    # absolute steps up and down
    settings = []
    for entry in steps:
        vector = handle_vector("xdut", device, entry["handle"], model_bin)
        step = float(entry["step"])
        if not step > 0:
            raise DeviceError(f"the linearity step of {entry['handle']} on {device} is not "
                              "positive")
        settings.append((entry["handle"], (f"{vector} + {step!r}", f"{vector} - {2 * step!r}",
                                           f"{vector} + {step!r}")))
    lnid, gmid, applied = step_deck(folder, "linearity", device, w_um, l_um, points, kit_text,
                                    temp_c, model_bin, settings, "linearity step")
    result = {"nominal": {"lnid": lnid[0].tolist(), "gmid": gmid[0].tolist()}, "handles": {}}
    for index, entry in enumerate(steps):
        name, asked = entry["handle"], 2 * float(entry["step"])
        # span asked for
        span = applied[name][0] - applied[name][1]
        if abs(span - asked) > 1e-6 * asked:
            raise DeviceError(f"{name} on {device} moved by {span} instead of {asked}")
        up, down = 1 + 2 * index, 2 + 2 * index
        result["handles"][name] = {
            "up":   {"lnid": lnid[up].tolist(),   "gmid": gmid[up].tolist()},
            "down": {"lnid": lnid[down].tolist(), "gmid": gmid[down].tolist()},
            "step": span / 2,
        }
    return result


def handle_check_job(folder, device, w_um, l_um, points, kit_text, kit_digest, temp_c, checks,
                     model_bin):
    # fixed draws against stepped handles
    lines = [instance_line("xnom", "d", device, w_um, l_um)]
    copies = []
    control = []
    for index, check in enumerate(checks):
        copies.append(check["copy_text"])
        lines.append(instance_line(f"xkit{index}", "d", check["copy_name"], w_um, l_um))
        lines.append(instance_line(f"xhand{index}", "d", device, w_um, l_um))
        vector = handle_vector(f"xhand{index}", device, check["handle"], model_bin)
        control.append(set_handle(f"xhand{index}", device, check["handle"], model_bin,
                                  f"{vector} + {check['sigma']!r}"))
    names = ["xnom"] + [f"{kind}{index}" for index in range(len(checks))
                        for kind in ("xkit", "xhand")]
    probes = [probe(name, device, quantity) for name in names for quantity in ("id", "gm")]
    for point in points:
        control.extend(bias_lines(point))
        control.append("print " + " ".join(probes))
    deck = render("device_handles.sp", device=device, w_um=w_um, l_um=l_um, temp_c=temp_c,
                  kit_models=kit_text, copies="\n".join(copies), lines="\n".join(lines),
                  control="\n".join(control))
    ngspice.run(deck, folder, "handles")
    values = read_values(folder, "handles")
    count = len(points)

    def response(name):
        return responses(series(values, probe(name, device, "id"), count),
                         series(values, probe(name, device, "gm"), count))

    nominal = response("xnom")
    result = {}
    for index, check in enumerate(checks):
        kit_side = response(f"xkit{index}")
        handle_side = response(f"xhand{index}")
        result[check["target"]] = {
            name: handle_error(kit_side[position] - nominal[position],
                               handle_side[position] - nominal[position])
            for position, name in enumerate(RESPONSES)}
    return result


def handle_error(kit_change, handle_change):
    # relative distance of the changes
    kit_change = np.asarray(kit_change, float)
    handle_change = np.asarray(handle_change, float)
    norm = float(np.sqrt((kit_change ** 2).sum()))
    if norm == 0:
        raise DeviceError("the kit's draw moved no response, so its handle cannot be checked")
    return float(np.sqrt(((handle_change - kit_change) ** 2).sum())) / norm


# ===========================================================================
#  Job lists
# ===========================================================================

def kit_arguments(kit, section, device):
    return dict(kit_text=kit_models(kit, section, device),
                kit_digest=kit_digest(kit, section, device))


def handle_steps():
    return [{"handle": handle.handle, "step": handle.step, "relative": handle.relative}
            for handle in HANDLES]


def sweep_jobs(config, kit, device, geometries):
    settings = config["devices"]
    common = kit_arguments(kit, config["section_nominal"], device)
    return [jobs.Job(STAGE, f"sweep/{device}/{geometry.name}", sweep_job,
                     dict(common, device=device, w_um=geometry.w_um, l_um=geometry.l_um,
                          temp_c=settings["temp_c"], drain_v=settings["sweep_drain_v"],
                          bodies=settings["body_v"], vdd=config["vdd"],
                          step_v=settings["sweep_step_v"],
                          near_threshold=settings["near_threshold"]),
                     simulations=len(settings["body_v"]))
            for geometry in geometries]


def montecarlo_jobs(config, kit, device, geometries, points):
    settings, decks, per_deck = stage_settings(config)
    common = kit_arguments(kit, config["section_mismatch"], device)
    text = device_text(kit, config["section_nominal"], device)
    result = []
    for geometry in geometries:
        model_bin = text.model_bin(geometry.w_um, geometry.l_um)
        draws = [{"target": draw.target, "model": model_bin if draw.where == "model" else None}
                 for draw in text.draws()]
        for deck in range(decks):
            seed = jobs.seed_of(device, geometry.name, deck)
            result.append(jobs.Job(STAGE, f"montecarlo/{device}/{geometry.name}/{deck}",
                                   montecarlo_job,
                                   dict(common, device=device, w_um=geometry.w_um,
                                        l_um=geometry.l_um, points=points[geometry.name],
                                        instances=per_deck, seed=seed,
                                        temp_c=settings["temp_c"], draws=draws),
                                   simulations=len(points[geometry.name])))
    return result


def nominal_job(kind, function, config, kit, device, geometry, points, simulations,
                **arguments):
    # one geometry, nominal section
    section = config["section_nominal"]
    text = device_text(kit, section, device)
    return jobs.Job(STAGE, f"{kind}/{device}/{geometry.name}", function,
                    dict(kit_arguments(kit, section, device), device=device, w_um=geometry.w_um,
                         l_um=geometry.l_um, points=points[geometry.name],
                         temp_c=config["devices"]["temp_c"],
                         model_bin=text.model_bin(geometry.w_um, geometry.l_um), **arguments),
                    simulations=simulations)


def sensitivity_jobs(config, kit, device, geometries, points):
    handles = handle_steps()
    return [nominal_job("sensitivity", sensitivity_job, config, kit, device, geometry, points,
                        len(points[geometry.name]) * (1 + 2 * len(handles)), handles=handles)
            for geometry in geometries]


def handle_check_jobs(config, kit, device, geometries, points):
    # each draw against its handle
    text = device_text(kit, config["section_nominal"], device)
    result = []
    for geometry in geometries:
        checks = []
        for index, draw in enumerate(text.draws()):
            copy_name = f"zevar_fixed_{index}_{device}"
            checks.append({"target": draw.target, "handle": draw.handle,
                           "sigma": text.sigma(draw, geometry.w_um, geometry.l_um),
                           "copy_name": copy_name,
                           "copy_text": text.fixed_copy(draw, copy_name, 1.0)})
        result.append(nominal_job("handles", handle_check_job, config, kit, device, geometry,
                                  points, len(points[geometry.name]), checks=checks))
    return result


def linearity_jobs(config, kit, device, geometries, points, sigmas):
    # handles stepped by sqrt(3) sigma
    result = []
    for geometry in geometries:
        steps = [{"handle": name, "step": bpv.SPREAD * sigma}
                 for name, sigma in sigmas[geometry.name].items()]
        result.append(nominal_job("linearity", linearity_job, config, kit, device, geometry,
                                  points, len(points[geometry.name]) * (1 + 2 * len(steps)),
                                  steps=steps))
    return result
