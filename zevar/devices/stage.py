# ---------------------------------------------------------------------------
#  device.py               device stage: design, decks, sensitivities, fit
# ---------------------------------------------------------------------------

import ast
import functools
import math
import os
import platform
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from zevar import jobs, ngspice
from zevar.devices import bpv, models
from zevar.kit import DEVICE_INSTANCE, POLARITY, KitError, digest_files, section_text

ROOT = Path(__file__).resolve().parents[2]
SPICE = ROOT / "spice"
GENERATOR = "zevar devices"
STAGE = "devices"
RESPONSES = ("lnid", "gmid")

# A handle whose largest relative response change over all biases stays
# below this moved nothing beyond round-off.
ZERO_CHANGE = 1e-9


class DeviceError(RuntimeError):
    pass


# ===========================================================================
#  Handles
# ===========================================================================

@dataclass(frozen=True)
class Handle:
    parameter: str     # process parameter of Drennan §5.2
    handle: str        # ngspice name of the instance or model parameter
    where: str         # "instance" (alter) or "model" (altermod of its copy)
    unit: str          # unit of the parameter and of its standard deviation
    base: str          # base geometry scaling of its variance
    step: float        # one standard step
    relative: bool     # step is a share of the nominal value


HANDLES = (
    Handle("Vfb",  "delvto", "instance", "V",      "1/(WL)", 0.005, False),
    Handle("tox",  "toxe",   "model",    "m",      "1/(WL)", 0.01,  True),
    Handle("Nsub", "k1",     "model",    "V^0.5",  "1/(WL)", 0.01,  True),
    Handle("mu0",  "mulu0",  "instance", "1",      "1/(WL)", 0.01,  False),
    Handle("dL",   "lint",   "model",    "m",      "1/W",    1e-9,  False),
    Handle("dW",   "wint",   "model",    "m",      "1/L",    1e-9,  False),
    Handle("Vtl",  "dvt1",   "model",    "1",      "1/(WL)", 0.01,  True),
    Handle("rsh",  "rdsw",   "model",    "ohm um", "1/W",    0.01,  True),
    Handle("voff", "voff",   "model",    "V",      "1/(WL)", 0.005, False),
)

# Kit parameters that the kit's Monte Carlo draws, and the handle standing for each.
DRAW_HANDLE = {
    "delvto": "delvto",
    "vth0":   "delvto",
    "toxe":   "toxe",
    "voff":   "voff",
}


def handle_by_name(name):
    for handle in HANDLES:
        if handle.handle == name or handle.parameter == name:
            return handle
    raise DeviceError(f"no handle {name}")


# ===========================================================================
#  Kit text
# ===========================================================================

INCLUDE = re.compile(r'^\s*\.include\s+"?([^"\s]+)"?', re.I)
ASSIGNMENT = re.compile(r"([A-Za-z_]\w*)\s*=\s*(\{[^{}]*\}|'[^']*'|[^\s{}=']+)")
UNIT_DRAW = re.compile(r"agauss\(\s*0\s*,\s*1(?:\.0*)?\s*,\s*1\s*\)", re.I)
SWITCHED_DRAW = re.compile(r"mc_mm_switch\s*\*\s*agauss\(\s*0\s*,\s*1(?:\.0*)?\s*,\s*1\s*\)", re.I)


def statements(text):
    # Continuation lines joined, comment lines and inline comments dropped.
    result = []
    for raw in text.splitlines():
        line = raw.split(";", 1)[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if result:
                result[-1] += " " + stripped[1:]
            continue
        result.append(stripped)
    return result


def assignments(statement):
    return {name.lower(): value for name, value in ASSIGNMENT.findall(statement)}


def _kind(text, device):
    # "device" defines the device, "parameters" holds only .param and
    # .option statements, "includes" only includes others, "mixed" holds
    # both, else "other".
    if re.search(rf"^\s*\.subckt\s+{re.escape(device)}\s", text, re.M | re.I):
        return "device"
    kinds = set()
    for statement in statements(text):
        word = statement.split()[0].lower()
        if word == ".param":
            kinds.add("parameters")
        elif word == ".include":
            kinds.add("includes")
        elif word not in (".option", ".options"):
            return "other"
    if kinds == {"parameters", "includes"}:
        return "mixed"
    return kinds.pop() if kinds else "other"


def _walk(path, device, found, depth=0):
    if depth > 6:
        raise KitError(f"includes nest too deep at {path}")
    if not path.is_file():
        raise KitError(f"kit file {path} is missing")
    text = path.read_text(errors="replace")
    kind = _kind(text, device)
    if kind in ("device", "parameters"):
        found.append((kind, path))
    elif kind in ("includes", "mixed"):
        # The parameters of a mixed file belong to other device kinds and
        # are left out with it. A parameter that the device still needed
        # would stop ngspice as undefined, and a test holds the trimmed
        # text to the whole section value for value.
        for line in text.splitlines():
            match = INCLUDE.match(line)
            if match:
                _walk((path.parent / match.group(1)).resolve(), device, found, depth + 1)


@functools.lru_cache(maxsize=None)
def _section_files(models_lib, section, device):
    models_lib = Path(models_lib)
    body = section_text(models_lib, section)
    parameters = [line.strip() for line in body.splitlines()
                  if line.strip().lower().startswith(".param")]
    found = []
    for line in body.splitlines():
        match = INCLUDE.match(line)
        if match:
            _walk((models_lib.parent / match.group(1)).resolve(), device, found)
    devices = [path for kind, path in found if kind == "device"]
    if len(devices) != 1:
        raise KitError(f"section {section} defines {device} in {len(devices)} files")
    return tuple(parameters), tuple(str(path) for kind, path in found)


def kit_models(kit, section, device):
    # The section's own .param lines and, in the section's order, the files
    # it includes that hold only parameters or define the device. The other
    # device kinds cost 6 to 8 s of loading a deck and change no value here.
    parameters, files = _section_files(str(kit.models_lib), section, device)
    lines = [f"* kit {kit.name}, section {section}, files that hold {device}"]
    lines += list(parameters)
    lines += [f'.include "{path}"' for path in files]
    return "\n".join(lines)


def kit_files(kit, section, device):
    return [Path(p) for p in _section_files(str(kit.models_lib), section, device)[1]]


def kit_digest(kit, section, device):
    return digest_files(kit_files(kit, section, device) + [kit.models_lib])


# ===========================================================================
#  Kit expressions, evaluated outside ngspice
# ===========================================================================

_FUNCTIONS = {"sqrt": math.sqrt, "abs": abs, "exp": math.exp, "log": math.log,
              "min": min, "max": max, "pow": pow}
_SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
           "n": 1e-9, "p": 1e-12, "f": 1e-15, "mil": 25.4e-6}


class Scope:
    def __init__(self, raw, parent=None, fixed=None):
        self.raw = raw                  # name -> expression text
        self.parent = parent
        self.fixed = fixed or {}        # name -> value that overrides the text

    def lookup(self, name, draw, trail):
        if name in self.fixed:
            return self.fixed[name]
        if name in self.raw:
            if name in trail["stack"]:
                raise KitError(f"parameter {name} refers to itself")
            trail["stack"].append(name)
            value = evaluate(self.raw[name], self, draw, trail)
            trail["stack"].pop()
            return value
        if self.parent is not None:
            return self.parent.lookup(name, draw, trail)
        raise KitError(f"kit parameter {name} is not defined")


def evaluate(text, scope, draw, trail=None):
    # The unit draw AGAUSS(0,1.0,1) takes the value draw; any other random
    # function is refused, because its meaning would be guessed.
    trail = trail if trail is not None else {"stack": [], "draws": 0}
    expression = text.strip()
    if expression.startswith("{") and expression.endswith("}"):
        expression = expression[1:-1]
    expression = expression.strip("'").lower()
    trail["draws"] += len(UNIT_DRAW.findall(expression))
    expression = UNIT_DRAW.sub(" zevar_draw ", expression)
    if re.search(r"\b(agauss|gauss|aunif|unif|limit)\s*\(", expression):
        raise KitError(f"kit expression with an unknown random function: {text}")
    expression = re.sub(r"(?<![\w.])(\d+\.?\d*(?:e[+-]?\d+)?)(meg|mil|[tgkmunpf])[a-z]*\b",
                        lambda m: repr(float(m.group(1)) * _SUFFIX[m.group(2)]), expression)
    expression = re.sub(r"(?<![\w.])([a-z_]\w*)\b(?!\s*\()", r"v_\1", expression)
    try:
        tree = ast.parse(expression, mode="eval")
    except SyntaxError as error:
        raise KitError(f"cannot read kit expression {text}") from error
    return _node(tree.body, scope, draw, trail)


def _node(node, scope, draw, trail):
    if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
        return float(node.value)
    if isinstance(node, ast.Name):
        name = node.id[2:]
        if name == "zevar_draw":
            return draw
        return scope.lookup(name, draw, trail)
    if isinstance(node, ast.UnaryOp) and isinstance(node.op, (ast.USub, ast.UAdd)):
        value = _node(node.operand, scope, draw, trail)
        return -value if isinstance(node.op, ast.USub) else value
    if isinstance(node, ast.BinOp):
        left = _node(node.left, scope, draw, trail)
        right = _node(node.right, scope, draw, trail)
        operations = {ast.Add: lambda: left + right, ast.Sub: lambda: left - right,
                      ast.Mult: lambda: left * right, ast.Div: lambda: left / right,
                      ast.Pow: lambda: left ** right}
        for kind, operation in operations.items():
            if isinstance(node.op, kind):
                return operation()
    if isinstance(node, ast.Call) and isinstance(node.func, ast.Name) and node.func.id in _FUNCTIONS:
        arguments = [_node(a, scope, draw, trail) for a in node.args]
        return float(_FUNCTIONS[node.func.id](*arguments))
    raise KitError(f"kit expression holds an element Zevar does not evaluate: {ast.dump(node)}")


# ===========================================================================
#  Kit device text: bins, draws, fixed copies
# ===========================================================================

@dataclass(frozen=True)
class KitDraw:
    target: str        # kit parameter the draw moves (delvto, vth0, toxe, voff)
    where: str         # "instance" or "model"
    source: str        # assignment that holds the AGAUSS term
    handle: str        # Zevar handle that stands for it


class DeviceText:
    def __init__(self, kit, section, device):
        self.device = device
        self.section = section
        files = kit_files(kit, section, device)
        global_raw = {}
        for line in section_text(kit.models_lib, section).splitlines():
            if line.strip().lower().startswith(".param"):
                global_raw.update(assignments(line.strip()[6:]))
        subckt = None
        for path in files:
            text = path.read_text(errors="replace")
            match = re.search(rf"^\s*\.subckt\s+{re.escape(device)}\s.*?^\s*\.ends\b[^\n]*",
                              text, re.M | re.S | re.I)
            if match:
                subckt = match.group(0)
            else:
                for statement in statements(text):
                    if statement.lower().startswith(".param"):
                        global_raw.update(assignments(statement[6:]))
        if subckt is None:
            raise KitError(f"no .subckt {device} in the files of section {section}")
        self.global_raw = global_raw
        self.subckt = subckt
        self.local_raw = {}
        self.instance_raw = {}
        self.model_reference = None
        self.cards = []               # (name, assignments) in order of definition
        body = statements(subckt)
        header = assignments(" ".join(body[0].split()[2:]))
        self.local_raw.update(header)
        for statement in body[1:]:
            word = statement.split()[0].lower()
            if word == ".param":
                self.local_raw.update(assignments(statement[6:]))
            elif word == ".model":
                fields = statement.split()
                self.cards.append((fields[1].lower(), assignments(" ".join(fields[3:]))))
            elif word.startswith("m") and self.model_reference is None:
                fields = statement.split()
                self.model_reference = fields[5].lower()
                self.instance_raw = assignments(" ".join(fields[6:]))
        if self.model_reference is None:
            raise KitError(f"{device} subcircuit has no transistor line")

    # per-instance model bins
    def bins(self):
        result = []
        for name, values in self.cards:
            if name == self.model_reference or name.startswith(self.model_reference + "."):
                try:
                    bounds = [float(values[k]) for k in ("lmin", "lmax", "wmin", "wmax")]
                except (KeyError, ValueError) as error:
                    raise KitError(f"model card {name} of {self.device} has no plain bin "
                                   "bounds") from error
                result.append((name, *bounds))
        if not result:
            raise KitError(f"no model card {self.model_reference} in {self.device}")
        return result

    def model_bin(self, w_um, l_um):
        # ngspice takes the last defined card whose closed box holds the size;
        # the name is checked by every deck that alters it, because a wrong
        # name stops ngspice with "no such device or model name".
        l_m, w_m = l_um * 1e-6, w_um * 1e-6
        inside = [name for name, lmin, lmax, wmin, wmax in self.bins()
                  if lmin * (1 - 1e-9) <= l_m <= lmax * (1 + 1e-9)
                  and wmin * (1 - 1e-9) <= w_m <= wmax * (1 + 1e-9)]
        if not inside:
            raise KitError(f"no model bin of {self.device} holds W {w_um} um L {l_um} um")
        return inside[-1]

    def card(self, name):
        for card_name, values in self.cards:
            if card_name == name:
                return values
        raise KitError(f"no model card {name} in {self.device}")

    # draws of the kit's mismatch Monte Carlo
    def draws(self):
        found = []
        local_draws = [name for name, text in self.local_raw.items() if UNIT_DRAW.search(text)]
        for target, text in self.instance_raw.items():
            if UNIT_DRAW.search(text):
                found.append(KitDraw(target, "instance", target, self._handle(target)))
            for name in local_draws:
                if re.search(rf"\b{name}\b", text, re.I):
                    found.append(KitDraw(target, "instance", name, self._handle(target)))
        seen = {d.target for d in found}
        for card_name, values in self.cards:
            reference = self.model_reference
            if not (card_name == reference or card_name.startswith(reference + ".")):
                continue
            for target, text in values.items():
                if UNIT_DRAW.search(text) and target not in seen:
                    found.append(KitDraw(target, "model", target, self._handle(target)))
                    seen.add(target)
        if not found:
            raise KitError(f"{self.device} has no mismatch draw in section {self.section}")
        return found

    def _handle(self, target):
        if target not in DRAW_HANDLE:
            raise KitError(f"{self.device} draws {target}, which no Zevar handle stands for")
        return DRAW_HANDLE[target]

    def scope(self, w_um, l_um):
        globals_ = Scope(self.global_raw, fixed={"mc_mm_switch": 1.0})
        return Scope(self.local_raw, globals_,
                     fixed={"l": l_um, "w": w_um, "mult": 1.0, "nf": 1.0})

    def sigma(self, draw, w_um, l_um):
        # Kit's standard deviation of the drawn parameter: its value with the
        # unit draw at 1 less its value at 0 (the expressions are linear in it).
        scope = self.scope(w_um, l_um)
        if draw.where == "instance":
            text = self.instance_raw[draw.target]
        else:
            text = self.card(self.model_bin(w_um, l_um))[draw.target]
        trail = {"stack": [], "draws": 0}
        high = evaluate(text, scope, 1.0, trail)
        if trail["draws"] != 1:
            raise KitError(f"{self.device} {draw.target} holds {trail['draws']} unit draws, "
                           "expected one")
        low = evaluate(text, scope, 0.0)
        return abs(high - low)

    def fixed_copy(self, draw, name, value):
        # The kit's subcircuit renamed, with this draw's AGAUSS term set to a
        # fixed number; the other draws keep MC_MM_SWITCH, which is 0 in tt.
        lines = self.subckt.splitlines()
        changed = 0
        pattern = re.compile(rf"(\b{re.escape(draw.source)}\s*=\s*\{{)([^{{}}]*)(\}})", re.I)
        for index, line in enumerate(lines):
            def fix(match):
                nonlocal changed
                inner, count = SWITCHED_DRAW.subn(f"({value!r})", match.group(2))
                changed += count
                return match.group(1) + inner + match.group(3)
            lines[index] = pattern.sub(fix, line)
        if changed == 0:
            raise KitError(f"no MC_MM_SWITCH*AGAUSS term found for {draw.source} of {self.device}")
        text = "\n".join(lines)
        text = re.sub(rf"^(\s*\.subckt\s+){re.escape(self.device)}\b", rf"\g<1>{name}", text,
                      count=1, flags=re.M | re.I)
        text = re.sub(rf"^(\s*\.ends\s+){re.escape(self.device)}\b", rf"\g<1>{name}", text,
                      count=1, flags=re.M | re.I)
        return text + "\n"


@functools.lru_cache(maxsize=None)
def _device_text(root, name, section, device):
    from zevar.kit import Kit
    return DeviceText(Kit(name, pdk_root=str(Path(root).parent)), section, device)


def device_text(kit, section, device):
    return _device_text(str(kit.root), kit.name, section, device)


# ===========================================================================
#  Design and biases
# ===========================================================================

@dataclass(frozen=True)
class Geometry:
    w_um: float
    l_um: float

    @property
    def name(self):
        return f"W{self.w_um:g}_L{self.l_um:g}"


def _pairs(entries, what):
    try:
        return [Geometry(w_um=float(w), l_um=float(l)) for l, w in entries]
    except (TypeError, ValueError) as error:
        raise DeviceError(f"{what} must list [L, W] pairs in um") from error


def design(entry):
    # Incomplete 3x3 factorial design of Drennan §3.7.2, or the full grid
    # where the model's box is too small for one.
    l_levels, w_levels = entry["l_levels"], entry["w_levels"]
    if len(l_levels) != 3 or len(w_levels) != 3:
        raise DeviceError(f"{entry['name']} needs three levels of L and of W")
    if entry.get("full_grid", False):
        return [Geometry(w, l) for l in l_levels for w in w_levels]
    for levels, what in ((l_levels, "L"), (w_levels, "W")):
        small, centre, large = levels
        expected = 2 * large * small / (large + small)
        if abs(centre - expected) > 0.01 * expected:
            raise DeviceError(f"{entry['name']} centre {what} {centre} is not "
                              f"2 G_large G_min / (G_large + G_min) = {expected:.4f}")
    (l0, lc, l1), (w0, wc, w1) = l_levels, w_levels
    order = [(l0, w0), (l1, w1), (lc, wc), (lc, w0), (l0, wc), (l1, w0), (l0, w1)]
    return [Geometry(w, l) for l, w in order]


def held_out(entry, full):
    key = "held_out" if full else "ci_playback"
    geometries = _pairs(entry.get(key, []), f"{entry['name']} {key}")
    fitted = set(design(entry))
    for geometry in geometries:
        if geometry in fitted:
            raise DeviceError(f"{entry['name']} {geometry.name} is both fitted and held out")
    return geometries


def cell_geometries(entry):
    geometries = _pairs(entry.get("cell_geometries", []), f"{entry['name']} cell_geometries")
    fitted = set(design(entry))
    inside = [g for g in geometries if g in fitted]
    if not inside:
        raise DeviceError(f"{entry['name']} has no fitted cell geometry for the carry rule")
    return inside


def gate_levels(gate_v, current, transconductance, vdd, near_threshold):
    # Magnitudes from one nominal sweep: Vg where gm/ID has fallen to
    # near_threshold of its peak on the strong-inversion side, Vg at peak gm,
    # midway from there to vdd, and vdd.
    gate_v = np.asarray(gate_v, float)
    current = np.abs(np.asarray(current, float))
    transconductance = np.abs(np.asarray(transconductance, float))
    if len(gate_v) < 5 or np.any(np.diff(gate_v) <= 0):
        raise DeviceError("a gate sweep needs rising gate voltages")
    if np.any(current <= 0):
        raise DeviceError("a gate sweep holds a zero drain current")
    efficiency = transconductance / current
    peak = int(np.argmax(efficiency))
    limit = near_threshold * efficiency[peak]
    above = [i for i in range(peak + 1, len(gate_v)) if efficiency[i] <= limit]
    if not above:
        raise DeviceError("gm/ID never falls to the near-threshold share in the sweep")
    i = above[0]
    fraction = (efficiency[i - 1] - limit) / (efficiency[i - 1] - efficiency[i])
    near = gate_v[i - 1] + fraction * (gate_v[i] - gate_v[i - 1])
    top = int(np.argmax(transconductance))
    peak_gm = gate_v[top]
    if 0 < top < len(gate_v) - 1:
        # vertex of the parabola through the three points around the peak
        y0, y1, y2 = transconductance[top - 1:top + 2]
        denominator = y0 - 2 * y1 + y2
        if denominator < 0:
            peak_gm = gate_v[top] + 0.5 * (y0 - y2) / denominator * (gate_v[top + 1] - gate_v[top])
    levels = [round(float(v), 4) for v in (near, peak_gm, (peak_gm + vdd) / 2, vdd)]
    if not all(a < b for a, b in zip(levels, levels[1:])):
        raise DeviceError(f"gate levels {levels} do not rise; peak gm lies at the sweep end")
    return levels


def bias_points(polarity, drains, bodies, levels_by_body):
    # Common source; the signs are reversed for pFETs.
    sign = 1.0 if polarity == "n" else -1.0
    if len(levels_by_body) != len(bodies):
        raise DeviceError("one set of gate levels per body bias is needed")
    points = []
    for drain in drains:
        for body, levels in zip(bodies, levels_by_body):
            for gate in levels:
                points.append([round(sign * drain, 6), round(sign * gate, 6), round(sign * body, 6)])
    return points


# ===========================================================================
#  Decks
# ===========================================================================

def render(template, **values):
    path = SPICE / template
    if not path.is_file():
        raise DeviceError(f"deck template {path.name} is missing")
    return path.read_text().format(**values)


def instance_line(name, drain, device, w_um, l_um):
    return f"{name:<9s} {drain:<4s} g    0    b    {device:<33s} w={w_um:<8g} l={l_um:g}"


def instance_path(name, device):
    return f"@m.{name}.{DEVICE_INSTANCE[device]}"


def parameter_ref(name, device, where, parameter, model_bin):
    if where == "instance":
        return f"{instance_path(name, device)}[{parameter}]"
    return f"@{name}:{model_bin}[{parameter}]"


def set_parameter(name, device, where, parameter, model_bin, expression):
    # One altermod line per parameter: ngspice 45 sets only the first of two.
    if where == "instance":
        return f"alter {instance_path(name, device)}[{parameter}] = {expression}"
    return f"altermod {name}:{model_bin} {parameter} = {expression}"


def bias_lines(point):
    drain, gate, body = point
    return [f"alter vdrain dc = {drain!r}",
            f"alter vgate  dc = {gate!r}",
            f"alter vbody  dc = {body!r}",
            "op"]


def read_values(folder, name):
    return ngspice.parse_values((Path(folder) / f"{name}.log").read_text())


def stepped_responses(values, path, points, passes, what):
    # ln(ID) and gm/ID as [pass][bias], each pass a sweep over every bias.
    count = len(points)
    current = np.array(series(values, f"{path}[id]", passes * count)).reshape(passes, count)
    gain = np.array(series(values, f"{path}[gm]", passes * count)).reshape(passes, count)
    for position, node in enumerate(("v(d)", "v(g)", "v(b)")):
        found = np.array(series(values, node, passes * count)).reshape(passes, count)
        if np.any(np.abs(found - np.array(points)[:, position][None, :]) > 1e-9):
            raise DeviceError(f"node {node} of the {what} deck left its bias")
    lnid, gmid = _responses(current.ravel(), gain.ravel())
    return lnid.reshape(passes, count), gmid.reshape(passes, count)


def series(values, name, count):
    found = values.get(name.lower(), [])
    if len(found) != count:
        raise DeviceError(f"ngspice printed {len(found)} values of {name}, expected {count}")
    return found


def _responses(current, transconductance):
    current = np.abs(np.asarray(current, float))
    if np.any(current <= 0):
        raise DeviceError("a drain current is zero")
    return np.log(current), np.abs(np.asarray(transconductance, float)) / current


# ===========================================================================
#  Jobs
# ===========================================================================

def sweep_job(folder, device, w_um, l_um, kit_text, kit_digest, temp_c, drain_v, bodies,
              vdd, step_v, near_threshold):
    # The sweep runs at the linear-region drain (drain_v, 0.1 V), where gm
    # has a clear peak (Drennan §5.3.1).
    sign = 1.0 if POLARITY[device] == "n" else -1.0
    path = instance_path("xdut", device)
    control = []
    files = []
    for index, body in enumerate(bodies):
        data = f"sweep_{index}.txt"
        files.append(Path(folder) / data)
        control += [f"alter vbody dc = {sign * body!r}",
                    f"dc vgate 0 {sign * vdd!r} {sign * step_v!r}",
                    f"wrdata {data} {path}[id] {path}[gm]"]
    for stale in files:
        stale.unlink(missing_ok=True)
    deck = render("device_sweep.sp", device=device, w_um=w_um, l_um=l_um, drain_v=sign * drain_v,
                  temp_c=temp_c, kit_models=kit_text,
                  instance=instance_line("xdut", "d", device, w_um, l_um),
                  saves=f"{path}[id] {path}[gm]", control="\n".join(control))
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


def montecarlo_job(folder, device, w_um, l_um, points, instances, seed, kit_text, kit_digest,
                   temp_c, draws):
    names = [f"x{k}" for k in range(1, instances + 1)]
    lines = [instance_line(n, "d", device, w_um, l_um) for n in names]
    saves = []
    for n in names:
        saves.append(f".save     {instance_path(n, device)}[id] {instance_path(n, device)}[gm]")
    saves.append(".save     v(d) v(g) v(b)")
    readback = [parameter_ref(n, device, d["where"], d["target"], d["model"])
                for d in draws for n in names]
    control = []
    for index, point in enumerate(points):
        control += bias_lines(point)
        if index == 0 and readback:
            control.append("print " + " ".join(readback))
        control += ["print all", "destroy all"]
    deck = render("device_montecarlo.sp", device=device, w_um=w_um, l_um=l_um,
                  instances=instances, seed=seed, temp_c=temp_c, kit_models=kit_text,
                  lines="\n".join(lines), saves="\n".join(saves), control="\n".join(control))
    ngspice.run(deck, folder, "montecarlo")
    values = read_values(folder, "montecarlo")
    _check_biases(values, points)
    lnid, gmid = [], []
    count = len(points)
    currents = np.array([series(values, f"{instance_path(n, device)}[id]", count) for n in names])
    gains = np.array([series(values, f"{instance_path(n, device)}[gm]", count) for n in names])
    for index in range(len(points)):
        a, b = _responses(currents[:, index], gains[:, index])
        lnid.append(a.tolist())
        gmid.append(b.tolist())
    drawn = {}
    for d in draws:
        drawn[d["target"]] = [
            series(values, parameter_ref(n, device, d["where"], d["target"], d["model"]), 1)[0]
            for n in names]
    return {"lnid": lnid, "gmid": gmid, "draws": drawn}


def _check_biases(values, points, nodes=("d", "g", "b")):
    for position, node in enumerate(nodes):
        found = series(values, node, len(points))
        for point, value in zip(points, found):
            if abs(value - point[position]) > 1e-9:
                raise DeviceError(f"node {node} sat at {value} V instead of {point[position]} V")


def bias_sweep(path, points):
    # Control lines that set every bias and print the responses there.
    probes = f"print {path}[id] {path}[gm] v(d) v(g) v(b)"
    lines = []
    for point in points:
        lines.extend(bias_lines(point))
        lines.append(probes)
    return lines


def sensitivity_job(folder, device, w_um, l_um, points, kit_text, kit_digest, temp_c, handles,
                    model_bin):
    # Central differences on one nominal instance; each step is applied,
    # read back, swept over all biases and undone.
    path = instance_path("xdut", device)
    control = bias_sweep(path, points)
    for h in handles:
        ref = parameter_ref("xdut", device, h["where"], h["handle"], model_bin)
        s = h["step"]
        if h["relative"]:
            # nominal (1 + s), then nominal (1 - s), then nominal again
            up = f"{ref} * {1 + s!r}"
            down = f"{ref} * {(1 - s) / (1 + s)!r}"
            back = f"{ref} / {1 - s!r}"
        else:
            up, down, back = f"{ref} + {s!r}", f"{ref} - {2 * s!r}", f"{ref} + {s!r}"
        control.append(f"* step {h['handle']}")
        for expression, swept in ((up, True), (down, True), (back, False)):
            control.append(set_parameter("xdut", device, h["where"], h["handle"], model_bin,
                                         expression))
            control.append(f"print {ref}")
            if swept:
                control += bias_sweep(path, points)
    deck = render("device_sensitivity.sp", device=device, w_um=w_um, l_um=l_um, temp_c=temp_c,
                  kit_models=kit_text, instance=instance_line("xdut", "d", device, w_um, l_um),
                  control="\n".join(control))
    values = ngspice.run(deck, folder, "sensitivity")
    lnid, gmid = stepped_responses(values, path, points, 1 + 2 * len(handles), "sensitivity")
    result = {"nominal": {"lnid": lnid[0].tolist(), "gmid": gmid[0].tolist()}, "handles": {}}
    for k, h in enumerate(handles):
        ref = parameter_ref("xdut", device, h["where"], h["handle"], model_bin)
        applied = series(values, ref, 3)
        up, down = 1 + 2 * k, 2 + 2 * k
        span = applied[0] - applied[1]
        if span == 0:
            raise DeviceError(f"the step of {h['handle']} on {device} is zero")
        change = max(float(np.max(np.abs(lnid[up] - lnid[0]))),
                     float(np.max(np.abs(lnid[down] - lnid[0]))),
                     float(np.max(np.abs(gmid[up] - gmid[0]) / gmid[0])),
                     float(np.max(np.abs(gmid[down] - gmid[0]) / gmid[0])))
        result["handles"][h["handle"]] = {
            "lnid": ((lnid[up] - lnid[down]) / span).tolist(),
            "gmid": ((gmid[up] - gmid[down]) / span).tolist(),
            "step": span / 2,
            "restored": applied[2],
            "change": change,
        }
    return result


def linearity_job(folder, device, w_um, l_um, points, kit_text, kit_digest, temp_c, steps,
                  model_bin):
    # Each handle moved up and down by its absolute step on one nominal
    # instance, swept over all biases and restored.
    path = instance_path("xdut", device)
    control = bias_sweep(path, points)
    for s in steps:
        ref = parameter_ref("xdut", device, s["where"], s["handle"], model_bin)
        step = float(s["step"])
        if not step > 0:
            raise DeviceError(f"the linearity step of {s['handle']} on {device} is not positive")
        control.append(f"* linearity step {s['handle']}")
        for expression, swept in ((f"{ref} + {step!r}", True), (f"{ref} - {2 * step!r}", True),
                                  (f"{ref} + {step!r}", False)):
            control.append(set_parameter("xdut", device, s["where"], s["handle"], model_bin,
                                         expression))
            control.append(f"print {ref}")
            if swept:
                control += bias_sweep(path, points)
    deck = render("device_sensitivity.sp", device=device, w_um=w_um, l_um=l_um, temp_c=temp_c,
                  kit_models=kit_text, instance=instance_line("xdut", "d", device, w_um, l_um),
                  control="\n".join(control))
    values = ngspice.run(deck, folder, "linearity")
    lnid, gmid = stepped_responses(values, path, points, 1 + 2 * len(steps), "linearity")
    result = {"nominal": {"lnid": lnid[0].tolist(), "gmid": gmid[0].tolist()}, "handles": {}}
    for k, s in enumerate(steps):
        applied = series(values, parameter_ref("xdut", device, s["where"], s["handle"], model_bin),
                         3)
        # a span other than the one asked for means a unit went astray
        span = applied[0] - applied[1]
        if abs(span - 2 * float(s["step"])) > 1e-6 * 2 * float(s["step"]):
            raise DeviceError(f"{s['handle']} on {device} moved by {span} instead of "
                              f"{2 * float(s['step'])}")
        up, down = 1 + 2 * k, 2 + 2 * k
        result["handles"][s["handle"]] = {
            "up":   {"lnid": lnid[up].tolist(),   "gmid": gmid[up].tolist()},
            "down": {"lnid": lnid[down].tolist(), "gmid": gmid[down].tolist()},
            "step": span / 2,
        }
    return result


def handle_check_job(folder, device, w_um, l_um, points, kit_text, kit_digest, temp_c, checks,
                     model_bin):
    # Each kit draw fixed at one standard deviation in a renamed copy of the
    # kit's subcircuit, against the nominal device with the handle stepped
    # by the standard deviation evaluated from the kit's formula.
    lines = [instance_line("xnom", "d", device, w_um, l_um)]
    copies = []
    control = []
    for index, check in enumerate(checks):
        copies.append(check["copy_text"])
        lines.append(instance_line(f"xkit{index}", "d", check["copy_name"], w_um, l_um))
        lines.append(instance_line(f"xhand{index}", "d", device, w_um, l_um))
        ref = parameter_ref(f"xhand{index}", device, check["where"], check["handle"], model_bin)
        control.append(set_parameter(f"xhand{index}", device, check["where"], check["handle"],
                                     model_bin, f"{ref} + {check['sigma']!r}"))
    for point in points:
        control.extend(bias_lines(point))
        probes = [f"{instance_path('xnom', device)}[id]", f"{instance_path('xnom', device)}[gm]"]
        for index in range(len(checks)):
            for name in (f"xkit{index}", f"xhand{index}"):
                probes += [f"{instance_path(name, device)}[id]", f"{instance_path(name, device)}[gm]"]
        control.append("print " + " ".join(probes))
    deck = render("device_handles.sp", device=device, w_um=w_um, l_um=l_um, temp_c=temp_c,
                  kit_models=kit_text, copies="\n".join(copies), lines="\n".join(lines),
                  control="\n".join(control))
    ngspice.run(deck, folder, "handles")
    values = read_values(folder, "handles")
    count = len(points)

    def response(name):
        return _responses(series(values, f"{instance_path(name, device)}[id]", count),
                          series(values, f"{instance_path(name, device)}[gm]", count))

    nominal = response("xnom")
    result = {}
    for index, check in enumerate(checks):
        kit_side = response(f"xkit{index}")
        handle_side = response(f"xhand{index}")
        errors = {}
        for r, name in enumerate(RESPONSES):
            kit_change = kit_side[r] - nominal[r]
            handle_change = handle_side[r] - nominal[r]
            errors[name] = handle_error(kit_change, handle_change)
        result[check["target"]] = errors
    return result


def handle_error(kit_change, handle_change):
    # Relative distance of the handle's response change from the kit's.
    kit_change = np.asarray(kit_change, float)
    handle_change = np.asarray(handle_change, float)
    norm = float(np.sqrt((kit_change ** 2).sum()))
    if norm == 0:
        raise DeviceError("the kit's draw moved no response, so its handle cannot be checked")
    return float(np.sqrt(((handle_change - kit_change) ** 2).sum())) / norm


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


def stage_settings(config):
    settings = config["devices"]
    instances = int(settings["instances"])
    per_deck = int(settings["deck_instances"])
    if instances % per_deck:
        raise DeviceError(f"{instances} instances do not fill decks of {per_deck}")
    return settings, instances // per_deck, per_deck


def device_entries(config, full):
    return [entry for entry in config["device"] if full or not entry.get("full_build_only", False)]


def _sweep_jobs(config, kit, device, geometries):
    settings = config["devices"]
    text = kit_models(kit, config["section_nominal"], device)
    digest = kit_digest(kit, config["section_nominal"], device)
    return [jobs.Job(STAGE, f"sweep/{device}/{g.name}", sweep_job,
                     dict(device=device, w_um=g.w_um, l_um=g.l_um, kit_text=text, kit_digest=digest,
                          temp_c=settings["temp_c"], drain_v=settings["sweep_drain_v"],
                          bodies=settings["body_v"], vdd=config["vdd"],
                          step_v=settings["sweep_step_v"],
                          near_threshold=settings["near_threshold"]),
                     simulations=len(settings["body_v"]))
            for g in geometries]


def montecarlo_jobs(config, kit, device, geometries, points):
    settings, decks, per_deck = stage_settings(config)
    text = kit_models(kit, config["section_mismatch"], device)
    digest = kit_digest(kit, config["section_mismatch"], device)
    dtext = device_text(kit, config["section_nominal"], device)
    result = []
    for g in geometries:
        model_bin = dtext.model_bin(g.w_um, g.l_um)
        draws = [{"target": d.target, "where": d.where,
                  "model": model_bin if d.where == "model" else None} for d in dtext.draws()]
        for deck in range(decks):
            seed = jobs.seed_of(device, g.name, deck)
            result.append(jobs.Job(STAGE, f"montecarlo/{device}/{g.name}/{deck}", montecarlo_job,
                                   dict(device=device, w_um=g.w_um, l_um=g.l_um,
                                        points=points[g.name], instances=per_deck, seed=seed,
                                        kit_text=text, kit_digest=digest,
                                        temp_c=settings["temp_c"], draws=draws),
                                   simulations=len(points[g.name])))
    return result


def _handle_arguments():
    return [{"handle": h.handle, "where": h.where, "step": h.step, "relative": h.relative}
            for h in HANDLES]


def _sensitivity_jobs(config, kit, device, geometries, points):
    settings = config["devices"]
    section = config["section_nominal"]
    text = kit_models(kit, section, device)
    digest = kit_digest(kit, section, device)
    dtext = device_text(kit, section, device)
    handles = _handle_arguments()
    return [jobs.Job(STAGE, f"sensitivity/{device}/{g.name}", sensitivity_job,
                     dict(device=device, w_um=g.w_um, l_um=g.l_um, points=points[g.name],
                          kit_text=text, kit_digest=digest, temp_c=settings["temp_c"],
                          handles=handles, model_bin=dtext.model_bin(g.w_um, g.l_um)),
                     simulations=len(points[g.name]) * (1 + 2 * len(handles)))
            for g in geometries]


def _handle_check_jobs(config, kit, device, geometries, points):
    settings = config["devices"]
    section = config["section_nominal"]
    text = kit_models(kit, section, device)
    digest = kit_digest(kit, section, device)
    dtext = device_text(kit, section, device)
    result = []
    for g in geometries:
        checks = []
        for index, draw in enumerate(dtext.draws()):
            copy_name = f"zevar_fixed_{index}_{device}"
            checks.append({"target": draw.target, "handle": draw.handle,
                           "where": handle_by_name(draw.handle).where,
                           "sigma": dtext.sigma(draw, g.w_um, g.l_um),
                           "copy_name": copy_name,
                           "copy_text": dtext.fixed_copy(draw, copy_name, 1.0)})
        result.append(jobs.Job(STAGE, f"handles/{device}/{g.name}", handle_check_job,
                               dict(device=device, w_um=g.w_um, l_um=g.l_um, points=points[g.name],
                                    kit_text=text, kit_digest=digest, temp_c=settings["temp_c"],
                                    checks=checks, model_bin=dtext.model_bin(g.w_um, g.l_um)),
                               simulations=len(points[g.name])))
    return result


def bias_sets(config, kit, device, geometries):
    settings = config["devices"]
    sweeps = jobs.run_jobs(_sweep_jobs(config, kit, device, geometries), f"{_short(device)} sweep")
    points = {}
    for g, sweep in zip(geometries, sweeps):
        points[g.name] = bias_points(POLARITY[device], settings["drain_v"], settings["body_v"],
                                     sweep["levels"])
    return points, {g.name: s for g, s in zip(geometries, sweeps)}


def gather(config, kit, device, geometries, montecarlo=True, checks=True):
    # Sweeps first, because the biases of every later deck follow from them.
    points, sweeps = bias_sets(config, kit, device, geometries)
    short = _short(device)
    sens = jobs.run_jobs(_sensitivity_jobs(config, kit, device, geometries, points),
                         f"{short} sensitivity")
    checked = {}
    if checks:
        results = jobs.run_jobs(_handle_check_jobs(config, kit, device, geometries, points),
                                f"{short} handle check")
        checked = {g.name: r for g, r in zip(geometries, results)}
    decks = {}
    seeds = {}
    if montecarlo:
        mc_jobs = montecarlo_jobs(config, kit, device, geometries, points)
        results = jobs.run_jobs(mc_jobs, f"{short} monte carlo")
        per = len(results) // len(geometries)
        for index, g in enumerate(geometries):
            decks[g.name] = results[index * per:(index + 1) * per]
            seeds[g.name] = [job.arguments["seed"] for job in mc_jobs[index * per:(index + 1) * per]]
    dtext = device_text(kit, config["section_nominal"], device)
    sigma = {g.name: {d.target: dtext.sigma(d, g.w_um, g.l_um) for d in dtext.draws()}
             for g in geometries}
    return DeviceInputs(device=device, geometries=list(geometries), points=points, sweeps=sweeps,
                        montecarlo=decks, sensitivities={g.name: s for g, s in zip(geometries, sens)},
                        handle_checks=checked, seeds=seeds, draws=dtext.draws(), kit_sigma=sigma)


def _short(device):
    return device.replace("sky130_fd_pr__", "")


# ===========================================================================
#  Assembly
# ===========================================================================

def response_samples(decks):
    # Stack the decks per bias; rows are ln(ID) over the biases, then gm/ID.
    rows = [np.concatenate([np.asarray(d[response], float) for d in decks], axis=1)
            for response in RESPONSES]
    return np.concatenate(rows)


def measured_pair_variances(decks):
    samples = response_samples(decks)
    return bpv.pair_variance(samples), samples.shape[1]


def squared_columns(sensitivity, names):
    columns = []
    for name in names:
        h = sensitivity["handles"][name]
        columns.append(np.concatenate([np.asarray(h[r], float) for r in RESPONSES]) ** 2)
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
    # Handles with a real effect: a fitted variance whose share of the
    # predicted electrical variance reaches share_needed at some bias.
    squared = squared_columns(sensitivity, fit.names)
    part = bpv.shares(squared, fit.variances)
    return {name: math.sqrt(fit.variances[k] / 2) for k, name in enumerate(fit.names)
            if fit.variances[k] > 0 and float(part[:, k].max()) >= share_needed}


def screen_errors(fit, sensitivity, stepped, sigmas):
    # Linear single-device variance of every fitted handle, against the
    # three-point variance of the stepped ones.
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
        columns = [bpv.three_point_variance(moved["down"][r], stepped["nominal"][r],
                                            moved["up"][r]) for r in RESPONSES]
        nonlinear[:, fit.names.index(name)] = np.concatenate(columns)
    return bpv.linearity_errors(linear, nonlinear)


def _linearity_jobs(config, kit, inputs, sigmas):
    settings = config["devices"]
    section = config["section_nominal"]
    device = inputs.device
    text = kit_models(kit, section, device)
    digest = kit_digest(kit, section, device)
    dtext = device_text(kit, section, device)
    result = []
    for g in inputs.geometries:
        steps = [{"handle": name, "where": handle_by_name(name).where,
                  "step": bpv.SPREAD * sigma} for name, sigma in sigmas[g.name].items()]
        result.append(jobs.Job(STAGE, f"linearity/{device}/{g.name}", linearity_job,
                               dict(device=device, w_um=g.w_um, l_um=g.l_um,
                                    points=inputs.points[g.name], kit_text=text,
                                    kit_digest=digest, temp_c=settings["temp_c"], steps=steps,
                                    model_bin=dtext.model_bin(g.w_um, g.l_um)),
                               simulations=len(inputs.points[g.name]) * (1 + 2 * len(steps))))
    return result


def linearity_screens(config, kit, inputs, first):
    # Each handle is stepped by sqrt(3) times its own fitted sigma rather than
    # judged by forward against backward differences, because the
    # near-threshold gate level sits at the inflection of gm/ID, where those
    # agree within 5 % while its variance is 20 to 29 % under the linear one.
    settings = config["devices"]
    sigmas = {g.name: screen_sigmas(first[g.name], inputs.sensitivities[g.name],
                                    settings["carry_share"]) for g in inputs.geometries}
    results = jobs.run_jobs(_linearity_jobs(config, kit, inputs, sigmas),
                            f"{_short(inputs.device)} linearity")
    screens = {}
    for g, stepped in zip(inputs.geometries, results):
        errors = screen_errors(first[g.name], inputs.sensitivities[g.name], stepped,
                               sigmas[g.name])
        kept = bpv.linearity_keep(errors, settings["linearity_bound"])
        screens[g.name] = LinearityScreen(sigmas=sigmas[g.name], errors=errors.tolist(),
                                          kept=kept.tolist())
    return screens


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
    measured: dict          # geometry name -> (E, instances, samples)
    model: models.DeviceModel
    screens: dict           # geometry name -> LinearityScreen
    separations: dict       # correlated member -> Separation


def fit_device(config, kit, entry, inputs):
    settings = config["devices"]
    device = entry["name"]
    geometries = inputs.geometries
    names = [h.handle for h in HANDLES]

    # zero columns; a handle zero at some geometries leaves only their fits
    zero_at = {n: [bpv.zero_columns([inputs.sensitivities[g.name]["handles"][n]["change"]],
                                    ZERO_CHANGE)[0] for g in geometries] for n in names}
    zero = [n for n in names if all(zero_at[n])]
    kept = [n for n in names if n not in zero]

    # correlation of the weighted squared columns, greatest over geometries
    measured = {}
    correlation = None
    for g in geometries:
        samples = response_samples(inputs.montecarlo[g.name])
        E, instances = bpv.pair_variance(samples), samples.shape[1]
        measured[g.name] = (E, instances, samples)
        weights = 1.0 / bpv.sampling_sd(E, instances)
        matrix = bpv.column_correlation(squared_columns(inputs.sensitivities[g.name], kept)
                                        * weights[:, None])
        correlation = matrix if correlation is None else np.maximum(correlation, matrix)
    groups = bpv.merge_groups(kept, correlation, settings["merge_above"])
    groups, separations = separate_members(inputs, measured, groups, zero_at,
                                           settings["f_test_alpha"], correlation, kept,
                                           settings["merge_above"])
    leaders = [group[0] for group in groups]

    # first fits on every point, then the screen, then the fits it keeps
    first = _fit_geometries(inputs, measured, leaders, zero_at, None)
    screens = linearity_screens(config, kit, inputs, first)
    fits = _fit_geometries(inputs, measured, leaders, zero_at, screens,
                           settings["resampled_fits"])

    # geometry laws on single-device variances
    laws = {}
    terms = list(entry.get("law_terms", bpv.LAW_TERMS))
    for leader in leaders:
        handle = handle_by_name(leader)
        points = [g for g in geometries if leader in fits[g.name].names]
        law_terms = terms if len(points) > len(terms) + 1 else []
        laws[leader] = bpv.fit_law(handle.base, [g.w_um for g in points], [g.l_um for g in points],
                                   [fit_value(fits[g.name], leader)[0] / 2 for g in points],
                                   [fit_value(fits[g.name], leader)[1] / 2 for g in points],
                                   law_terms, settings["f_test_alpha"])

    # carry rule at the fitted cell geometries
    cells = cell_geometries(entry)
    share_rows = []
    for g in cells:
        fit = fits[g.name]
        squared = squared_columns(inputs.sensitivities[g.name], fit.names)
        part = bpv.shares(squared, fit.variances)
        full_rows = np.zeros((part.shape[0], len(leaders)))
        for k, name in enumerate(fit.names):
            full_rows[:, leaders.index(name)] = part[:, k]
        share_rows.append(full_rows)
    share_matrix = np.vstack(share_rows)
    carried = []
    greatest = {}
    for k, leader in enumerate(leaders):
        greatest[leader] = float(share_matrix[:, k].max())
        at_cells = [fit_value(fits[g.name], leader) for g in cells if leader in fits[g.name].names]
        if bpv.carried([v for v, e in at_cells], [e for v, e in at_cells], share_matrix[:, k],
                       settings["carry_errors"], settings["carry_share"]):
            carried.append(leader)
    left_out = bpv.share_left_out(share_matrix, [leader in carried for leader in leaders])
    if not carried:
        raise DeviceError(f"{device}: no parameter passes the carry rule")

    parameters = []
    for leader in carried:
        handle = handle_by_name(leader)
        law = laws[leader]
        members = next(group for group in groups if group[0] == leader)[1:]
        parameters.append(models.Parameter(
            name=handle.parameter, handle=handle.handle, unit=handle.unit, base=handle.base,
            coefficient=law.coefficient, a_um=law.a_um, b_um=law.b_um, c_um2=law.c_um2,
            merged=tuple(members)))
    model = models.DeviceModel(device=device, temp_c=float(settings["temp_c"]),
                               parameters=tuple(parameters))
    return DeviceFit(device=device, entry=entry, inputs=inputs, zero=zero, zero_at=zero_at,
                     correlation=correlation, correlation_names=kept, groups=groups, fits=fits,
                     laws=laws, carried=carried, shares=greatest, left_out=left_out,
                     cell_geometries=cells, measured=measured, model=model, screens=screens,
                     separations=separations)


def _fit_geometries(inputs, measured, leaders, zero_at, screens, replicates=None):
    # One fit a geometry, on the points its screen keeps or on all of them.
    # The first fit only sets the screen's steps, so it is not resampled.
    fits = {}
    for index, g in enumerate(inputs.geometries):
        E, instances, samples = measured[g.name]
        present = [n for n in leaders if not zero_at[n][index]]
        squared = squared_columns(inputs.sensitivities[g.name], present)
        if screens is not None:
            kept = np.asarray(screens[g.name].kept, bool)
            E, squared, samples = E[kept], squared[kept], samples[kept]
        resampled = None
        if replicates:
            resampled = bpv.resampled_errors(samples, squared, present, replicates,
                                             jobs.seed_of(inputs.device, g.name, "resampled"))
        fits[g.name] = bpv.fit_geometry(E, squared, instances, present, resampled)
    return fits


def fit_value(fit, name):
    # Pair variance and its standard error of one parameter at one geometry.
    k = fit.names.index(name)
    return fit.variances[k], fit.errors[k]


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
    merged = _fit_geometries(inputs, measured, leaders, zero_at, None)
    separations = {}
    for group in groups:
        for member in group[1:]:
            apart = _fit_geometries(inputs, measured, leaders + [member], zero_at, None)
            tests = []
            for index, g in enumerate(inputs.geometries):
                if zero_at[member][index]:
                    continue
                reduced = merged[g.name].anova["residual"]["ss"]
                full = apart[g.name].anova["residual"]["ss"]
                points = apart[g.name].anova["uncorrected_total"]["dof"]
                statistic, probability = bpv.f_test(reduced, full, points,
                                                    len(apart[g.name].names))
                # No gain counts as no support, because f_test reads two
                # zero residuals of exact data as an infinite F.
                if not full < reduced:
                    statistic, probability = 0.0, 1.0
                tests.append((g.name, statistic, probability))
            held = bool(tests) and all(p < alpha for _, _, p in tests)
            separations[member] = Separation(leader=group[0], tests=tests, apart=held)
    # Each member is tested alone against the merged fit, so two members
    # that follow each other can both pass. Such members form one group, led
    # by the first, because fitting both would leave neither significant.
    regrouped, apart_groups = [], []
    for group in groups:
        regrouped.append([group[0]] + [m for m in group[1:] if not separations[m].apart])
        for member in (m for m in group[1:] if separations[m].apart):
            joined = next((g for g in apart_groups if correlation is not None
                           and correlation[names.index(g[0])][names.index(member)] > threshold),
                          None)
            if joined is None:
                apart_groups.append([member])
                regrouped.append(apart_groups[-1])
            else:
                joined.append(member)
    return regrouped, separations


def handle_check_misses(inputs, bound):
    misses = []
    for name, result in inputs.handle_checks.items():
        for target, errors in result.items():
            for response, error in errors.items():
                if error > bound:
                    misses.append(f"{inputs.device} {name} {target} {response} {error:.4f}")
    return misses


# ===========================================================================
#  Entry point
# ===========================================================================

def commit():
    try:
        done = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT,
                              capture_output=True, text=True, check=True)
    except (OSError, subprocess.CalledProcessError) as error:
        raise DeviceError(f"cannot read the commit: {error}") from error
    return done.stdout.strip()


def model_path(out_dir, device):
    return Path(out_dir) / f"{device}.toml"


def build(config, kit, out_dir, report_dir, full=False):
    settings = config["devices"]
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    fitted = []
    for entry in device_entries(config, full):
        geometries = design(entry)
        inputs = gather(config, kit, entry["name"], geometries)
        misses = handle_check_misses(inputs, settings["handle_bound"])
        if misses:
            raise DeviceError("handle check over its bound: " + "; ".join(misses))
        fitted.append(fit_device(config, kit, entry, inputs))
    paths = []
    for fit in fitted:
        path = model_path(out_dir, fit.device)
        path.write_text(models.dumps(fit.model, GENERATOR))
        paths.append(path)
    if report_dir is not None:
        write_fit_report(Path(report_dir) / "device_fit.md", config, fitted, commit(), _machine())
    return paths


def _machine():
    processor = platform.processor() or platform.machine()
    try:
        for line in Path("/proc/cpuinfo").read_text().splitlines():
            if line.lower().startswith("model name"):
                processor = line.split(":", 1)[1].strip()
                break
    except OSError:
        pass
    try:
        version = subprocess.run(["ngspice", "-v"], capture_output=True, text=True).stdout
        version = next((re.search(r"ngspice-\S+", line).group(0) for line in version.splitlines()
                        if re.search(r"ngspice-\S+", line)), "ngspice")
    except OSError:
        version = "ngspice not found"
    return {"processor": processor, "cores": os.cpu_count(), "workers": jobs.workers(),
            "ngspice": version}


# ===========================================================================
#  Fit report
# ===========================================================================

def _table(caption, header, rows):
    lines = [caption, "", "| " + " | ".join(header) + " |",
             "| " + " | ".join("---" for _ in header) + " |"]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return lines + [""]


class _Counter:
    def __init__(self):
        self.value = 0

    def next(self):
        self.value += 1
        return self.value


def write_fit_report(path, config, fitted, commit_id, machine):
    settings, decks, per_deck = stage_settings(config)
    tables = _Counter()
    lines = [
        f"<!-- Generated by `{GENERATOR}`; do not edit. -->",
        "",
        "# Device mismatch fit",
        "",
        "## 1. Run",
        "",
        f"This report was made by `{GENERATOR}` at commit {commit_id}. The kit is "
        f"{config['kit']} at {settings['temp_c']} °C, with the mismatch Monte Carlo of section "
        f"{config['section_mismatch']} and the sensitivities of section {config['section_nominal']}. "
        f"Every geometry has {settings['instances']} instances in {decks} decks of {per_deck}, each "
        "deck with its own fixed seed. The run used "
        f"{machine['workers']} workers on {machine['cores']} cores of {machine['processor']}, with "
        f"{machine['ngspice']}.",
        "",
        "## 2. Method",
        "",
        "At each geometry the pair variances of ln(ID) and gm/ID over all biases are fitted to "
        "E = S P (Drennan, Integrated Circuit Device Mismatch Modeling and Characterization for "
        "Analog Circuit Design, §3.3 and §5.2) by bounded Levenberg-Marquardt, each point weighted "
        "by its sampling variance 2E²/(n-1). Every bias shares the same instances, so their common "
        "sampling error does not show in the residuals. The stated standard error of a variance is "
        "therefore the larger of two figures. One is asymptotic, from the weights, scaled up by the "
        "residual mean square where that exceeds one and never scaled down. The other is the "
        f"spread of {settings['resampled_fits']} refits on instances drawn again with replacement, "
        "with a fixed seed for each geometry. Handles whose weighted squared sensitivity columns correlate above "
        f"{settings['merge_above']} are merged into the first before the fit, and the merged "
        "variance is a threshold-equivalent variance. Weighted by its own sampling variance every "
        "point carries the same weighted value, so the corrected total of the ANOVA is zero and is "
        "left out. A geometry law then multiplies the base scaling by "
        "(1 + a/L)²(1 + b/W)²(1 + c/(WL))², and each term is kept only where an F-test at "
        f"{settings['f_test_alpha']} supports it. A parameter is carried into the cell stage only "
        f"when its variance at some cell geometry exceeds {settings['carry_errors']:g} standard "
        f"errors and its share of the electrical variance reaches {settings['carry_share']:.0%} "
        "at some bias. Model coefficients are single-device variances, half the pair variances.",
        "",
        "A merge plays each member back through its leader's column, which holds only while "
        "the two columns stay in proportion at every bias. Each correlated member is therefore "
        "also fitted apart on every point, and it stays a parameter of its own where an F-test at "
        f"{settings['f_test_alpha']} of that fit against the merged one supports it at every "
        "geometry where its column is not zero.",
        "",
        "E = S P holds only where each response is linear in the handles over their spread, so "
        "every geometry is fitted twice. The first fit takes every point. Each handle whose share "
        "of the predicted electrical variance reaches "
        f"{settings['carry_share']:.0%} at some bias of the geometry is then stepped up and down "
        "by sqrt(3) times its single-device sigma from the first fit, and the three-point "
        "Gauss-Hermite variance of each response is set against the linear variance S²σ². A "
        "point where the stepped handles together depart from the linear prediction by more than "
        f"{settings['linearity_bound']:.1%} of it is dropped, and the second fit, on the points "
        "kept, gives the variances, the geometry law and the carry rule. The correlation for the "
        "merge and the shares of the carry rule are taken over every bias.",
        "",
    ]
    for number, fit in enumerate(fitted, start=3):
        lines += _device_section(number, fit, config, tables)
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(lines) + "\n")


def _bias_text(point):
    drain, gate, body = point
    return f"Vd {drain + 0.0:g} Vg {gate + 0.0:g} Vb {body + 0.0:g}"


def _screen_tables(fit, settings, tables, parameter_of):
    inputs = fit.inputs
    labels = {"lnid": "ln(ID)", "gmid": "gm/ID"}
    n = tables.next()
    rows = []
    dropped = []
    for g in inputs.geometries:
        screen = fit.screens[g.name]
        points = inputs.points[g.name]
        count = len(points)
        kept = [i for i, k in enumerate(screen.kept) if k]
        stepped = ", ".join(f"{parameter_of[h]} {sigma:.4g}" for h, sigma in screen.sigmas.items())
        worst = kept[bpv.worst_index([screen.errors[i] for i in kept])]
        rows.append([g.name, stepped, len(kept), len(screen.kept) - len(kept),
                     f"{screen.errors[worst]:+.2%}"])
        for i, k in enumerate(screen.kept):
            if not k:
                dropped.append([g.name, labels[RESPONSES[i // count]],
                                _bias_text(points[i % count]), f"{screen.errors[i]:+.1%}"])
    lines = _table(f"Table {n} gives, for each geometry, the handles stepped by the screen with "
                   "their single-device sigma from the fit over all points, the points kept and "
                   "dropped, and the greatest linearity error among the points kept (bound "
                   f"{settings['linearity_bound']:.1%}).",
                   ["Geometry", "Stepped handles and sigma", "Points kept", "Points dropped",
                    "Greatest kept error"], rows)
    if dropped:
        n = tables.next()
        lines += _table(f"Table {n} lists every dropped point with its linearity error.",
                        ["Geometry", "Response", "Bias (V)", "Linearity error"], dropped)
    else:
        lines += ["The screen drops no point.", ""]
    return lines


def _device_section(number, fit, config, tables):
    settings = config["devices"]
    inputs = fit.inputs
    parameter_of = {h.handle: h.parameter for h in HANDLES}
    lines = [f"## {number}. {fit.device}", ""]

    # carried parameters
    n = tables.next()
    cells = ", ".join(f"{g.name}" for g in fit.cell_geometries)
    rows = []
    for p in fit.model.parameters:
        sigmas = ", ".join(f"{p.sigma(g.w_um, g.l_um):.4g}" for g in fit.cell_geometries)
        rows.append([p.name, p.handle, p.unit, p.base, f"{p.coefficient:.6g}", f"{p.a_um:.4g}",
                     f"{p.b_um:.4g}", f"{p.c_um2:.4g}", ", ".join(p.merged) or "none", sigmas])
    lines += [f"### {number}.1 Carried parameters", ""]
    lines += _table(f"Table {n} gives the carried parameters, their geometry law and their "
                    f"single-device sigma at the fitted cell geometries ({cells}).",
                    ["Parameter", "Handle", "Unit", "Base", "Coefficient", "a (µm)", "b (µm)",
                     "c (µm²)", "Merged", "Sigma at cell geometries"], rows)

    # correlation and merging
    n = tables.next()
    names = fit.correlation_names
    rows = [[parameter_of[a]] + [f"{fit.correlation[i][j]:.3f}" if j >= i else ""
                                 for j in range(len(names))] for i, a in enumerate(names)]
    lines += [f"### {number}.2 Correlation and merging", ""]
    lines += _table(f"Table {n} gives the greatest correlation over the fitted geometries of the "
                    "weighted squared sensitivity columns.",
                    ["Parameter"] + [parameter_of[a] for a in names], rows)
    if fit.separations:
        n = tables.next()
        rows = []
        alpha = settings["f_test_alpha"]
        for member, separation in fit.separations.items():
            statistics = [f for _, f, _ in separation.tests]
            probabilities = [p for _, _, p in separation.tests]
            supported = sum(p < alpha for p in probabilities)
            rows.append([parameter_of[member], parameter_of[separation.leader],
                         f"{supported} of {len(separation.tests)}",
                         f"{min(statistics):.4g}" if statistics else "",
                         f"{max(probabilities):.3g}" if probabilities else "",
                         "fitted apart" if separation.apart else "merged"])
        lines += _table(f"Table {n} gives, for each parameter that correlates with an earlier one "
                        f"above {settings['merge_above']}, the F-test at {alpha} of fitting it "
                        "apart against the merged fit on every point. It gives the geometries "
                        "whose test supports fitting it apart, out of those where its column is "
                        "not zero, and the least F and greatest probability over them.",
                        ["Parameter", "Correlates with", "Supported at", "Least F", "Greatest p",
                         "Decision"], rows)
    else:
        lines += [f"No pair correlates above {settings['merge_above']}.", ""]
    merged = [g for g in fit.groups if len(g) > 1]
    if merged:
        text = "; ".join(f"{', '.join(parameter_of[m] for m in g[1:])} into {parameter_of[g[0]]}"
                         for g in merged)
        lines += [f"The fit merges {text}.", ""]
    else:
        lines += ["Nothing is merged.", ""]
    if fit.zero:
        lines += [f"The columns of {', '.join(parameter_of[z] for z in fit.zero)} are zero at "
                  "every bias and geometry, so they are dropped.", ""]
    partly = [h for h, flags in fit.zero_at.items() if any(flags) and not all(flags)]
    for h in partly:
        where = ", ".join(g.name for g, flag in zip(inputs.geometries, fit.zero_at[h]) if flag)
        lines += [f"The column of {parameter_of[h]} is zero at {where}, so those fits leave it "
                  "out.", ""]

    # linearity screen
    lines += [f"### {number}.3 Linearity screen", ""]
    lines += _screen_tables(fit, settings, tables, parameter_of)

    # fits per geometry
    n = tables.next()
    rows = []
    for g in inputs.geometries:
        a = fit.fits[g.name].anova
        rows.append([g.name, a["regression"]["dof"], f"{a['regression']['ss']:.5g}",
                     a["residual"]["dof"], f"{a['residual']['ss']:.5g}",
                     f"{a['residual']['ms']:.4g}", f"{a['uncorrected_total']['ss']:.5g}",
                     f"{a['f_ratio']:.4g}", f"{fit.fits[g.name].condition:.3g}"])
    lines += [f"### {number}.4 Fits per geometry", ""]
    lines += _table(f"Table {n} is the analysis of variance of each fit in the short form of "
                    "Drennan Table 5.4 (regression, residual and uncorrected total, with the F "
                    "ratio of the regression and the condition number of the scaled design).",
                    ["Geometry", "DF regression", "SS regression", "DF residual", "SS residual",
                     "MS residual", "SS uncorrected total", "F", "Condition"], rows)
    n = tables.next()
    leaders = [grp[0] for grp in fit.groups]
    rows = []
    for g in inputs.geometries:
        f = fit.fits[g.name]
        cells_ = []
        for leader in leaders:
            if leader in f.names:
                v, e = fit_value(f, leader)
                cells_.append(f"{v:.3g} ± {e:.2g}")
            else:
                cells_.append("zero")
        rows.append([g.name] + cells_)
    lines += _table(f"Table {n} gives the fitted pair variances with their stated standard "
                    "errors, in the unit² of each parameter.",
                    ["Geometry"] + [parameter_of[h] for h in leaders], rows)

    # geometry law
    n = tables.next()
    rows = []
    for leader in leaders:
        law = fit.laws[leader]
        if not law.decisions:
            rows.append([parameter_of[leader], "none tried", "", "", "base term alone"])
        for d in law.decisions:
            # a term that lowers nothing shows a round-off F just below zero
            rows.append([parameter_of[leader], d.term, f"{max(d.f_value, 0.0):.4g}",
                         f"{d.p_value:.3g}", "kept" if d.kept else "left out"])
    lines += [f"### {number}.5 Geometry law", ""]
    lines += _table(f"Table {n} gives the F-test of each local term in the order of the backward "
                    "elimination, which drops the least supported term while its probability is "
                    "not below the test level; the terms of the last step are kept.",
                    ["Parameter", "Term", "F", "p", "Decision"], rows)

    # carry rule
    n = tables.next()
    rows = []
    for leader in leaders:
        ratios = []
        for g in fit.cell_geometries:
            if leader in fit.fits[g.name].names:
                v, e = fit_value(fit.fits[g.name], leader)
                ratios.append(v / e if e > 0 else float("inf"))
        ratio = f"{max(ratios):.3g}" if ratios else "zero"
        rows.append([parameter_of[leader], ratio, f"{fit.shares[leader]:.2%}",
                     "carried" if leader in fit.carried else "left out"])
    lines += [f"### {number}.6 Carry rule", ""]
    lines += _table(f"Table {n} gives, at the fitted cell geometries, each parameter's greatest "
                    "variance in standard errors and its greatest share of the electrical variance.",
                    ["Parameter", "Variance / standard error", "Share", "Decision"], rows)
    lines += [f"The parameters left out hold at most {fit.left_out:.2%} of the electrical "
              "variance at any bias of the cell geometries.", ""]

    # handle check
    n = tables.next()
    rows = []
    for g in inputs.geometries:
        for target, errors in inputs.handle_checks[g.name].items():
            draw = next(d for d in inputs.draws if d.target == target)
            rows.append([g.name, target, draw.handle, f"{inputs.kit_sigma[g.name][target]:.4g}",
                         f"{errors['lnid']:.2e}", f"{errors['gmid']:.2e}"])
    lines += [f"### {number}.7 Handle check", ""]
    lines += _table(f"Table {n} compares each handle stepped by the kit's sigma with the kit's own "
                    "draw fixed at one sigma, as the relative distance of the response changes "
                    f"over all biases (bound {settings['handle_bound']:.0%}).",
                    ["Geometry", "Kit draw", "Handle", "Kit sigma", "Error ln(ID)", "Error gm/ID"],
                    rows)

    # seeds and draws
    n = tables.next()
    rows = []
    for g in inputs.geometries:
        decks = inputs.montecarlo[g.name]
        drawn = []
        for target in decks[0]["draws"]:
            values = np.concatenate([d["draws"][target] for d in decks])
            drawn.append(f"{target} {np.std(values, ddof=1):.4g} / "
                         f"{inputs.kit_sigma[g.name][target]:.4g}")
        rows.append([g.name, ", ".join(str(s) for s in inputs.seeds[g.name]), "; ".join(drawn)])
    lines += [f"### {number}.8 Seeds and kit draws", ""]
    lines += _table(f"Table {n} gives the seed of every deck and the sample sigma of the kit's draws "
                    "read back from ngspice against the kit's formula.",
                    ["Geometry", "Seeds", "Draw sigma / formula"], rows)
    return lines
