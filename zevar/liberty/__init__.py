# ---------------------------------------------------------------------------
#  liberty.py              Liberty writer and reader with LVF sigma
# ---------------------------------------------------------------------------

import hashlib
import json
import math
import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from zevar import statistics
from zevar.cells import bench
from zevar import config as configuration
from zevar.jobs import BUILD
from zevar.kit import Kit

GENERATOR = "zevar liberty (zevar.liberty)"

QUANTITIES = bench.QUANTITIES

SIGMA_GROUP = {quantity: f"ocv_sigma_{quantity}" for quantity in QUANTITIES}

# Decimals of every table value and index, in the library's units.
DIGITS = 7

SOURCE_ROOT = Path(__file__).resolve().parents[2]
SOURCE_PATTERNS = ("zevar/**/*.py", "spice/*.sp", "config/library.toml")

# Keys of the cell stage's files. A rename there is a change here only.
CELL_KEYS = {
    "cell":            "cell",
    "corner":          "corner",
    "slews":           "slews_ns",
    "loads":           "loads_ff",
    "max_capacitance": "max_capacitance_ff",
    "pin_capacitance": "pin_capacitance",
    "rise":            "rise",
    "fall":            "fall",
    "nominal":         "nominal",
}
SIGMA_KEYS = {
    "slews": "slews_ns",
    "loads": "loads_ff",
    "sigma": "sigma",
}

# Header attributes taken from the shipped Liberty of the header corner.
HEADER_STRINGS = (
    "delay_model",
    "time_unit",
    "voltage_unit",
    "current_unit",
    "leakage_power_unit",
    "pulling_resistance_unit",
)
HEADER_NUMBERS = (
    "input_threshold_pct_rise",
    "input_threshold_pct_fall",
    "output_threshold_pct_rise",
    "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise",
    "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise",
    "slew_upper_threshold_pct_fall",
    "slew_derate_from_library",
)

TIME_UNITS = {"1ns": 1.0, "100ps": 10.0, "10ps": 100.0, "1ps": 1000.0}
CAPACITANCE_UNITS = {"pf": 1.0, "ff": 1000.0}

# Liberty's process factor of each process of a corner name.
PROCESS_FACTOR = {"tt": 1.0}

CORNER_NAME = re.compile(r"^(?P<process>[a-z]{2})_(?P<sign>n?)(?P<temp>\d{2,3})C_"
                         r"(?P<volts>\d)v(?P<hundredths>\d{2})$")

SUPPLIES = (
    # pin    type              voltage  bias pin
    ("VGND", "primary_ground", "ground", "VNB"),
    ("VNB",  "pwell",          "ground", None),
    ("VPB",  "nwell",          "power",  None),
    ("VPWR", "primary_power",  "power",  "VPB"),
)

SLEW_VARIABLE = "input_net_transition"
LOAD_VARIABLE = "total_output_net_capacitance"

# Largest change of sigma at a proof point, in ns, that still counts as the
# sigma the proof judged. Rounding to DIGITS decimals moves it far less.
PROOF_SAME_NS = 1e-6


class LibertyError(RuntimeError):
    pass


# ===========================================================================
#  Cell stage tables
# ===========================================================================

@dataclass(frozen=True)
class CellTables:
    cell: str
    corner: str
    slews_ns: np.ndarray
    loads_ff: np.ndarray
    max_capacitance_ff: float
    capacitance_pf: dict       # pin -> (rise, fall)
    nominal: dict              # quantity -> [slew][load] in ns
    sigma_slews_ns: np.ndarray
    sigma_loads_ff: np.ndarray
    sigma: dict                # quantity -> [slew][load] in ns


def cell_paths(cells_dir, corner, cell):
    folder = Path(cells_dir) / corner
    return folder / f"{cell}.json", folder / f"{cell}.sigma.json"


def _load_json(path, what):
    if not path.is_file():
        raise LibertyError(f"{what} {path} is missing")
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise LibertyError(f"{what} {path} cannot be read: {error}") from error


def _axis(values, name, path):
    axis = np.asarray(values, dtype=float)
    if axis.ndim != 1 or axis.size < 2:
        raise LibertyError(f"{path}: {name} must be a list of at least two values")
    if not np.all(np.isfinite(axis)) or np.any(axis <= 0):
        raise LibertyError(f"{path}: {name} holds a value that is not positive and finite")
    if np.any(np.diff(axis) <= 0):
        raise LibertyError(f"{path}: {name} does not increase")
    return axis


def _grid(values, rows, columns, name, path):
    try:
        table = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise LibertyError(f"{path}: {name} is not a table of numbers") from error
    if table.shape != (rows, columns):
        raise LibertyError(f"{path}: {name} has shape {table.shape}, expected ({rows}, {columns})")
    if not np.all(np.isfinite(table)) or np.any(table <= 0):
        raise LibertyError(f"{path}: {name} holds a value that is not positive and finite")
    return table


def read_cell_tables(cells_dir, corner, cell):
    nominal_path, sigma_path = cell_paths(cells_dir, corner, cell)
    data = _load_json(nominal_path, "cell table")
    refined = _load_json(sigma_path, "sigma table")
    keys, skeys = CELL_KEYS, SIGMA_KEYS
    try:
        if data[keys["cell"]] != cell or data[keys["corner"]] != corner:
            raise LibertyError(f"{nominal_path} holds {data[keys['cell']]} at "
                               f"{data[keys['corner']]}, not {cell} at {corner}")
        slews = _axis(data[keys["slews"]], keys["slews"], nominal_path)
        loads = _axis(data[keys["loads"]], keys["loads"], nominal_path)
        nominal = {q: _grid(data[keys["nominal"]][q], slews.size, loads.size,
                            f"{keys['nominal']} {q}", nominal_path) for q in QUANTITIES}
        max_capacitance = float(data[keys["max_capacitance"]])
        capacitance = {}
        for pin, entry in sorted(data[keys["pin_capacitance"]].items()):
            capacitance[pin] = (float(entry[keys["rise"]]), float(entry[keys["fall"]]))
        fine_slews = _axis(refined[skeys["slews"]], skeys["slews"], sigma_path)
        fine_loads = _axis(refined[skeys["loads"]], skeys["loads"], sigma_path)
        sigma = {q: _grid(refined[skeys["sigma"]][q], fine_slews.size, fine_loads.size,
                          f"{skeys['sigma']} {q}", sigma_path) for q in QUANTITIES}
    except KeyError as error:
        raise LibertyError(f"cell tables of {cell} at {corner} lack the key {error}") from error
    except (TypeError, ValueError) as error:
        raise LibertyError(f"cell tables of {cell} at {corner} hold a garbled value: "
                           f"{error}") from error
    if not (math.isfinite(max_capacitance) and max_capacitance >= loads[-1] * (1 - 1e-9)):
        raise LibertyError(f"{nominal_path}: max_capacitance {max_capacitance} fF lies below "
                           f"the largest load of the tables")
    for pin, pair in capacitance.items():
        if not all(math.isfinite(c) and c > 0 for c in pair):
            raise LibertyError(f"{nominal_path}: capacitance of {pin} is not positive")
    # refined grid holds the simulated one
    for fine, coarse, name in ((fine_slews, slews, "slews"), (fine_loads, loads, "loads")):
        if fine.size != 2 * coarse.size - 1 or not np.allclose(fine[::2], coarse, rtol=1e-6,
                                                                  atol=0.0):
            raise LibertyError(f"{sigma_path}: the refined {name} do not hold the simulated "
                               f"{name} of {nominal_path}")
    return CellTables(cell, corner, slews, loads, max_capacitance, capacitance, nominal,
                      fine_slews, fine_loads, sigma)


# ===========================================================================
#  Shipped header
# ===========================================================================

@dataclass(frozen=True)
class Header:
    strings: dict
    numbers: dict
    capacitance_value: float
    capacitance_unit: str
    technology: str

    @property
    def time_per_ns(self):
        return TIME_UNITS[self.strings["time_unit"]]

    @property
    def capacitance_per_pf(self):
        return CAPACITANCE_UNITS[self.capacitance_unit] / self.capacitance_value


def header_text(path):
    # header only, so that no table of the kit is ever read
    lines = []
    with open(path) as handle:
        for line in handle:
            if re.match(r"\s*cell\s*\(", line):
                break
            lines.append(line)
    return "".join(lines)


def parse_header(text, where="header"):
    strings, numbers = {}, {}
    for name in HEADER_STRINGS + HEADER_NUMBERS:
        found = re.findall(rf"^\s*{name}\s*:\s*(.*?)\s*;", text, re.M)
        if len(found) != 1:
            raise LibertyError(f"{where} has {len(found)} {name} attributes, expected one")
        value = found[0].strip('"')
        if name in HEADER_STRINGS:
            strings[name] = value
        else:
            try:
                numbers[name] = float(value)
            except ValueError as error:
                raise LibertyError(f"{where}: {name} '{value}' is not a number") from error
    load = re.findall(r"^\s*capacitive_load_unit\s*\(\s*([0-9.eE+-]+)\s*,\s*\"?(\w+)\"?\s*\)",
                      text, re.M)
    if len(load) != 1:
        raise LibertyError(f"{where} has {len(load)} capacitive_load_unit attributes, expected one")
    technology = re.findall(r"^\s*technology\s*\(\s*\"?(\w+)\"?\s*\)", text, re.M)
    if len(technology) != 1:
        raise LibertyError(f"{where} has {len(technology)} technology attributes, expected one")
    header = Header(strings, numbers, float(load[0][0]), load[0][1].lower(), technology[0])
    if header.strings["time_unit"] not in TIME_UNITS:
        raise LibertyError(f"{where}: time unit {header.strings['time_unit']} is not one "
                           f"Zevar writes")
    if header.capacitance_unit not in CAPACITANCE_UNITS or header.capacitance_value <= 0:
        raise LibertyError(f"{where}: capacitance unit {load[0]} is not one Zevar writes")
    _check_thresholds(header, where)
    return header


def _check_thresholds(header, where):
    # The tables hold what the bench measured, so the header must say the same.
    lower = 50.0 * (1.0 - bench.SLEW_SHARE)
    expected = {
        "input_threshold_pct_rise": 50.0, "input_threshold_pct_fall": 50.0,
        "output_threshold_pct_rise": 50.0, "output_threshold_pct_fall": 50.0,
        "slew_lower_threshold_pct_rise": lower, "slew_lower_threshold_pct_fall": lower,
        "slew_upper_threshold_pct_rise": 100.0 - lower,
        "slew_upper_threshold_pct_fall": 100.0 - lower,
        "slew_derate_from_library": 1.0,
    }
    for name, value in expected.items():
        if abs(header.numbers[name] - value) > 1e-9:
            raise LibertyError(f"{where}: {name} is {header.numbers[name]:g}, but the bench "
                               f"measures at {value:g}")


# ===========================================================================
#  Digests
# ===========================================================================

@dataclass(frozen=True)
class Input:
    kind: str      # model, config or kit
    name: str
    digest: str


def _sha256(data):
    return hashlib.sha256(data).hexdigest()


def config_part(config, cell, corner):
    part = {
        "cell":             configuration.cell(config, cell),
        "cells":            config["cells"],
        "corner":           configuration.corner(config, corner),
        "header_corner":    config["header_corner"],
        "kit":              config["kit"],
        "library":          config["library"],
        "proof":            config["proof"],
        "section_mismatch": config["section_mismatch"],
        "section_nominal":  config["section_nominal"],
        "vdd":              config["vdd"],
    }
    return json.dumps(part, sort_keys=True, separators=(",", ":")).encode()


def _kit_files(config, kit):
    netlist = (kit.cell_netlist,) if kit.netlists is None else ()
    return (kit.models_lib, *netlist, kit.liberty(config["header_corner"]), kit.lef)


def data_inputs(config, kit, models_dir, cell, corner):
    inputs = []
    for device in sorted({t.device for t in kit.transistors(cell)}):
        path = Path(models_dir) / f"{device}.toml"
        if not path.is_file():
            raise LibertyError(f"device model {path} is missing")
        inputs.append(Input("model", path.name, _sha256(path.read_bytes())))
    inputs.append(Input("config", f"cell {cell} at {corner}",
                        _sha256(config_part(config, cell, corner))))
    if kit.netlists is not None:
        path = kit.netlist_path(cell)
        inputs.append(Input("netlist", Path(path).as_posix(), _sha256(path.read_bytes())))
    for path in _kit_files(config, kit):
        name = f"{kit.name}:{Path(path).relative_to(kit.root)}"
        inputs.append(Input("kit", name, _sha256(Path(path).read_bytes())))
    return inputs


def data_digest(inputs):
    text = "".join(f"{i.kind} {i.name} {i.digest}\n" for i in inputs)
    return _sha256(text.encode())


def git_blob(data):
    return hashlib.sha1(b"blob %d\0" % len(data) + data).hexdigest()


def source_digest(root=SOURCE_ROOT):
    # git blob hashes of the working files, so that a clean tree gives the
    # digest of its commit whatever the file times or the clone.
    root = Path(root)
    files = sorted({p for pattern in SOURCE_PATTERNS for p in root.glob(pattern) if p.is_file()})
    if not files:
        raise LibertyError(f"no source files under {root}")
    text = "".join(f"{git_blob(p.read_bytes())} {p.relative_to(root).as_posix()}\n"
                   for p in files)
    return _sha256(text.encode())


RECORD_LINE = re.compile(r"^/\*\s{3}(model|config|kit)\s+([0-9a-f]{64})\s+(.+?)\s*\*/$")
DATA_LINE = re.compile(r"^/\* data digest\s+([0-9a-f]{64})\s*\*/$")
SOURCE_LINE = re.compile(r"^/\* source digest\s+([0-9a-f]{64})\s*\*/$")


@dataclass(frozen=True)
class DigestStatus:
    matches: bool          # the data digest equals the files on disk now
    changed: tuple         # inputs whose digest differs, or that are missing
    source_matches: bool   # the source tree is the one the file was built from

    @property
    def stale(self):
        return not self.source_matches


def read_record(path):
    path = Path(path)
    if not path.is_file():
        raise LibertyError(f"Liberty {path} is missing")
    head = []
    for line in path.read_text().splitlines():
        if line.startswith("library"):
            break
        head.append(line.strip())
    data = [m.group(1) for m in map(DATA_LINE.match, head) if m]
    source = [m.group(1) for m in map(SOURCE_LINE.match, head) if m]
    inputs = [Input(m.group(1), m.group(3), m.group(2)) for m in map(RECORD_LINE.match, head) if m]
    if len(data) != 1 or len(source) != 1 or not inputs:
        raise LibertyError(f"{path} carries no complete digest record")
    if data_digest(inputs) != data[0]:
        raise LibertyError(f"{path}: the data digest does not match the inputs it lists")
    return data[0], source[0], inputs


def digest_status(path, config_path="config/library.toml", models_dir="models", kit=None):
    recorded, source, inputs = read_record(path)
    config = configuration.load(config_path)
    changed = []
    for item in inputs:
        try:
            now = _current_digest(item, config, models_dir, kit)
        except (OSError, KeyError, ValueError, LibertyError, configuration.ConfigError,
                RuntimeError) as error:
            changed.append(f"{item.kind} {item.name} ({error})")
            continue
        if now != item.digest:
            changed.append(f"{item.kind} {item.name}")
    return DigestStatus(matches=not changed, changed=tuple(changed),
                        source_matches=source_digest() == source)


def _current_digest(item, config, models_dir, kit):
    if item.kind == "model":
        path = Path(models_dir) / item.name
        if not path.is_file():
            raise LibertyError(f"{path} is missing")
        return _sha256(path.read_bytes())
    if item.kind == "config":
        match = re.fullmatch(r"cell (\S+) at (\S+)", item.name)
        if not match:
            raise LibertyError(f"cannot read the configuration record '{item.name}'")
        return _sha256(config_part(config, match.group(1), match.group(2)))
    if item.kind == "netlist":
        path = Path(item.name)
        if not path.is_file():
            raise LibertyError(f"{path} is missing")
        return _sha256(path.read_bytes())
    kit_name, relative = item.name.split(":", 1)
    if kit is None or kit.name != kit_name:
        kit = Kit(kit_name)
    path = kit.root / relative
    if not path.is_file():
        raise LibertyError(f"{path} is missing")
    return _sha256(path.read_bytes())


# ===========================================================================
#  Interpolation
# ===========================================================================

def _axis_index(axis, value):
    # Lower index of the interval used, as OpenSTA picks it: the first or
    # last interval outside the axis, so that values beyond extrapolate.
    size = len(axis)
    if size <= 1 or value <= axis[0]:
        return 0
    if value >= axis[-1]:
        return size - 2
    return int(np.searchsorted(axis, value, side="right")) - 1


def interpolate(index_1, index_2, values, x1, x2):
    index_1, index_2 = np.asarray(index_1, float), np.asarray(index_2, float)
    values = np.asarray(values, float)
    if values.shape != (index_1.size, index_2.size):
        raise LibertyError(f"table of shape {values.shape} does not fit its index "
                           f"({index_1.size}, {index_2.size})")
    i, j = _axis_index(index_1, x1), _axis_index(index_2, x2)
    if index_1.size == 1 and index_2.size == 1:
        return float(values[0, 0])
    if index_1.size == 1:
        t = (x2 - index_2[j]) / (index_2[j + 1] - index_2[j])
        return float((1 - t) * values[0, j] + t * values[0, j + 1])
    if index_2.size == 1:
        s = (x1 - index_1[i]) / (index_1[i + 1] - index_1[i])
        return float((1 - s) * values[i, 0] + s * values[i + 1, 0])
    s = (x1 - index_1[i]) / (index_1[i + 1] - index_1[i])
    t = (x2 - index_2[j]) / (index_2[j + 1] - index_2[j])
    return float((1 - s) * (1 - t) * values[i, j] + s * (1 - t) * values[i + 1, j]
                 + s * t * values[i + 1, j + 1] + (1 - s) * t * values[i, j + 1])


# ===========================================================================
#  Proof records
# ===========================================================================

def proof_path(corner, cell, build=None):
    return Path(build or BUILD) / "proof" / corner / f"{cell}.json"


@dataclass(frozen=True)
class Verdict:
    write: bool        # the sigma group goes into the Liberty
    note: str          # comment line for the file


def sigma_digest(values):
    # Digest of a sigma table's entries as the writer prints them.
    text = ",".join(_fixed(v) for v in np.ravel(np.asarray(values, dtype=float)))
    return _sha256(text.encode())


def verdicts(tables, path, criterion):
    # A sigma group is written only where the proof record holds a passing
    # row for the very values about to be written, at every point it judged.
    # A miss is tested first, so that a later change never brings back a
    # group that missed before a new proof has passed it.
    path = Path(path)
    if not path.is_file():
        return {q: Verdict(False, f"{SIGMA_GROUP[q]} is left out: no proof is recorded yet")
                for q in QUANTITIES}
    record = _load_json(path, "proof record")
    try:
        if record["cell"] != tables.cell or record["corner"] != tables.corner:
            raise LibertyError(f"{path} is the proof of {record['cell']} at {record['corner']}")
        rows = [(r["quantity"], r["point"], float(r["slew_ns"]), float(r["load_ff"]),
                 float(r["sigma_pov_ns"]), float(r["sigma_mc_ns"]), float(r["error_share"]),
                 bool(r["passed"]), str(r["sigma_digest"])) for r in record["rows"]]
    except (KeyError, TypeError, ValueError) as error:
        raise LibertyError(f"proof record {path} lacks or garbles {error}") from error
    share_bound, floor_ps = criterion
    result = {}
    for q in QUANTITIES:
        group = SIGMA_GROUP[q]
        mine = [row for row in rows if row[0] == q]
        if not mine:
            result[q] = Verdict(False, f"{group} is left out: no proof is recorded yet")
            continue
        written = np.round(tables.sigma[q], DIGITS)
        digest = sigma_digest(written)
        changed, missed, proved = [], [], []
        for _, point, slew, load, pov, mc, share, recorded, table_digest in mine:
            # judged again, so that a record of another criterion decides nothing
            passed = recorded and statistics.passes(pov, mc, share_bound, floor_ps)
            now = interpolate(tables.sigma_slews_ns, tables.sigma_loads_ff, written, slew, load)
            where = f"point {point} (slew {slew:.4g} ns, load {load:.4g} fF)"
            error = f"error {round(share * 100, 1) + 0.0:+.1f} %"
            if not passed:
                missed.append(f"{where} with {error} (sigma_POV {pov * 1e3:.3f} ps, "
                              f"sigma_MC {mc * 1e3:.3f} ps)")
            elif abs(now - pov) > PROOF_SAME_NS or table_digest != digest:
                changed.append(where)
            else:
                proved.append(f"{where} with {error}")
        if missed:
            result[q] = Verdict(False, f"{group} is left out: it missed the proof at "
                                       f"{'; '.join(missed)}")
        elif changed:
            result[q] = Verdict(False, f"{group} is left out: it changed since its proof at "
                                       f"{', '.join(changed)} and is not proved again yet")
        else:
            result[q] = Verdict(True, f"{group} passed the proof at {'; '.join(proved)}")
    return result


# ===========================================================================
#  Writing
# ===========================================================================

def _fixed(value):
    text = f"{float(value):.{DIGITS}f}"
    return "0." + "0" * DIGITS if text == "-0." + "0" * DIGITS else text


def _short(value):
    return f"{float(value):g}"


def _row(values, width):
    return ", ".join(_fixed(v).rjust(width) for v in values)


class Text:
    def __init__(self):
        self.lines = []
        self.depth = 0

    def line(self, text=""):
        self.lines.append(("  " * self.depth + text) if text else "")

    def open(self, text):
        self.line(text + " {")
        self.depth += 1

    def close(self):
        self.depth -= 1
        self.line("}")

    def attributes(self, pairs):
        width = max(len(name) for name, _ in pairs)
        for name, value in pairs:
            self.line(f"{name.ljust(width)} : {value};")

    def table(self, group, template, index_1, index_2, values, extra=()):
        self.open(f'{group} ("{template}")')
        for name, value in extra:
            self.line(f"{name} : {value};")
        self.index(index_1, index_2)
        width = max(len(_fixed(v)) for v in np.ravel(values))
        rows = [f'"{_row(row, width)}"' for row in values]
        lead = "values ("
        for number, row in enumerate(rows):
            start = lead if number == 0 else " " * len(lead)
            end = ");" if number == len(rows) - 1 else ", \\"
            self.line(start + row + end)
        self.close()

    def index(self, index_1, index_2):
        self.line(f'index_1 ("{", ".join(_fixed(v) for v in index_1)}");')
        self.line(f'index_2 ("{", ".join(_fixed(v) for v in index_2)}");')

    def text(self):
        return "\n".join(self.lines) + "\n"


def library_name(cell, corner):
    return f"zevar_{cell}__{corner}"


def operating_point(config, corner):
    entry = configuration.corner(config, corner)
    match = CORNER_NAME.match(corner)
    if not match:
        raise LibertyError(f"corner name {corner} is not of the form tt_025C_1v80")
    temp = (-1 if match.group("sign") else 1) * int(match.group("temp"))
    volts = int(match.group("volts")) + int(match.group("hundredths")) / 100.0
    if temp != entry["temp_c"]:
        raise LibertyError(f"corner {corner} names {temp} C, the configuration {entry['temp_c']} C")
    if abs(volts - config["vdd"]) > 1e-9:
        raise LibertyError(f"corner {corner} names {volts} V, the configuration {config['vdd']} V")
    process = match.group("process")
    if process not in PROCESS_FACTOR:
        raise LibertyError(f"corner {corner}: process {process} has no Liberty process factor")
    return PROCESS_FACTOR[process], float(entry["temp_c"]), float(config["vdd"])


def render(cell, corner, pins, tables, header, conditions, area_um2, inputs, source,
           notes, written):
    process, temperature, voltage = conditions
    time = header.time_per_ns
    capacitance = header.capacitance_per_pf
    slews = tables.slews_ns * time
    loads = tables.loads_ff * 1e-3 * capacitance
    fine_slews = tables.sigma_slews_ns * time
    fine_loads = tables.sigma_loads_ff * 1e-3 * capacitance
    delay_template = f"delay_{slews.size}x{loads.size}"
    sigma_template = f"sigma_{fine_slews.size}x{fine_loads.size}"
    text = Text()

    # provenance
    kind_width = max(len(i.kind) for i in inputs)
    text.line(f"/* Generated by {GENERATOR}; rebuild it, do not edit it. */")
    text.line(f"/* {cell} at {corner}, nominal tables and LVF sigma from Zevar's own "
              f"ngspice runs. */")
    text.line(f"/* data digest   {data_digest(inputs)} */")
    for item in inputs:
        text.line(f"/*   {item.kind.ljust(kind_width)}  {item.digest}  {item.name} */")
    text.line(f"/* source digest {source} */")
    text.line("/* The source digest covers the Python files of zevar, spice *.sp and config/library.toml. */")
    for note in notes:
        text.line(f"/* {note}. */")
    text.line()

    text.open(f'library ("{library_name(cell, corner)}")')

    # units and thresholds of the shipped header
    text.line(f'technology ("{header.technology}");')
    text.attributes([(name, f'"{header.strings[name]}"') for name in HEADER_STRINGS])
    text.line(f'capacitive_load_unit ({_short(header.capacitance_value)}, '
              f'"{header.capacitance_unit}");')
    text.attributes([(name, _short(header.numbers[name])) for name in HEADER_NUMBERS])
    text.line()

    # operating conditions of the corner
    text.attributes([
        ("nom_process", _short(process)),
        ("nom_temperature", _short(temperature)),
        ("nom_voltage", _short(voltage)),
        ("default_operating_conditions", f'"{corner}"'),
    ])
    text.open(f'operating_conditions ("{corner}")')
    text.attributes([
        ("process", _short(process)),
        ("temperature", _short(temperature)),
        ("voltage", _short(voltage)),
    ])
    text.close()
    for pin, _, level, _ in SUPPLIES:
        text.line(f'voltage_map ("{pin}", {_short(voltage if level == "power" else 0.0)});')
    text.line()

    # table templates
    for name, index_1, index_2 in ((delay_template, slews, loads),
                                   (sigma_template, fine_slews, fine_loads)):
        text.open(f'lu_table_template ("{name}")')
        text.attributes([("variable_1", SLEW_VARIABLE), ("variable_2", LOAD_VARIABLE)])
        text.index(index_1, index_2)
        text.close()
    text.line()

    text.open(f'cell ("{cell}")')
    text.line(f"area : {area_um2:.6f};")
    text.open('ff ("IQ", "IQ_N")')
    text.attributes([("clocked_on", f'"{pins["clock"]}"'), ("next_state", f'"{pins["data"]}"')])
    text.close()

    # supply pins
    for pin, kind, _, bias in SUPPLIES:
        text.open(f'pg_pin ("{pin}")')
        pairs = [("pg_type", kind), ("voltage_name", f'"{pin}"')]
        if bias:
            pairs.append(("related_bias_pin", f'"{bias}"'))
        text.attributes(pairs)
        text.close()

    # inputs
    for pin, clock in ((pins["clock"], True), (pins["data"], False)):
        if pin not in tables.capacitance_pf:
            raise LibertyError(f"cell tables of {cell} give no capacitance for pin {pin}")
        rise, fall = (c * capacitance for c in tables.capacitance_pf[pin])
        text.open(f'pin ("{pin}")')
        pairs = [("direction", "input")]
        if clock:
            pairs.append(("clock", "true"))
        pairs += [
            ("capacitance", _fixed((rise + fall) / 2.0)),
            ("rise_capacitance", _fixed(rise)),
            ("fall_capacitance", _fixed(fall)),
            ("max_transition", _fixed(slews[-1])),
            ("related_power_pin", '"VPWR"'),
            ("related_ground_pin", '"VGND"'),
        ]
        text.attributes(pairs)
        text.close()

    # output and its clock arc
    text.open(f'pin ("{pins["output"]}")')
    text.attributes([
        ("direction", "output"),
        ("function", '"IQ"'),
        ("max_capacitance", _fixed(tables.max_capacitance_ff * 1e-3 * capacitance)),
        ("related_power_pin", '"VPWR"'),
        ("related_ground_pin", '"VGND"'),
    ])
    text.open("timing ()")
    text.attributes([
        ("related_pin", f'"{pins["clock"]}"'),
        ("timing_type", "rising_edge"),
        ("timing_sense", "non_unate"),
    ])
    for quantity in QUANTITIES:
        text.table(quantity, delay_template, slews, loads, tables.nominal[quantity] * time)
    for quantity in QUANTITIES:
        if written[quantity]:
            text.table(SIGMA_GROUP[quantity], sigma_template, fine_slews, fine_loads,
                       tables.sigma[quantity] * time, extra=[("sigma_type", "early_and_late")])
    text.close()
    text.close()

    text.close()
    text.close()
    return text.text()


def build(config, kit, cells_dir, models_dir, out_dir, cell, corner, candidate=False):
    # The candidate holds every sigma group for the proof to read. The
    # library proper is written from the same records with only the groups
    # that passed, so the two agree wherever both hold a group.
    entry = configuration.cell(config, cell)
    pins = {"clock": entry["clock"], "data": entry["data"], "output": entry["output"]}
    tables = read_cell_tables(cells_dir, corner, cell)
    header_path = kit.liberty(config["header_corner"])
    header = parse_header(header_text(header_path), f"kit Liberty {header_path.name}")
    conditions = operating_point(config, corner)
    width, height = kit.cell_size_um(cell)
    inputs = data_inputs(config, kit, models_dir, cell, corner)
    if candidate:
        notes = [f"Candidate for the proof: {SIGMA_GROUP[q]} is written whatever its verdict"
                 for q in QUANTITIES]
        written = {q: True for q in QUANTITIES}
    else:
        criterion = (config["proof"]["bound_share"], config["proof"]["bound_ps"])
        judged = verdicts(tables, proof_path(corner, cell), criterion)
        notes = [judged[q].note for q in QUANTITIES]
        written = {q: judged[q].write for q in QUANTITIES}
    text = render(cell, corner, pins, tables, header, conditions, width * height, inputs,
                  source_digest(), notes, written)
    path = Path(out_dir) / corner / f"{cell}.lib"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    print(f"wrote {path}: {sum(written.values())} of {len(QUANTITIES)} sigma tables", flush=True)
    return path


# ===========================================================================
#  Reading
# ===========================================================================

TOKEN = re.compile(r'(?P<space>\s+|\\\s*\n)|(?P<comment>/\*.*?\*/)|(?P<string>"[^"\n]*")'
                   r'|(?P<mark>[(){}:;,])|(?P<word>[^\s(){}:;,"\\/]+)', re.S)


@dataclass
class Group:
    kind: str
    args: list
    attributes: dict = field(default_factory=dict)
    complex: dict = field(default_factory=dict)    # name -> list of argument lists
    groups: list = field(default_factory=list)

    def children(self, kind, *args):
        return [g for g in self.groups if g.kind == kind and (not args or g.args == list(args))]

    def child(self, kind, *args):
        found = self.children(kind, *args)
        if len(found) != 1:
            what = f'{kind} ("{", ".join(args)}")' if args else kind
            raise LibertyError(f"{self.kind} {self.args} holds {len(found)} {what} groups, "
                               f"expected one")
        return found[0]


def tokens(text):
    found, position = [], 0
    for match in TOKEN.finditer(text):
        if match.start() != position:
            break
        position = match.end()
        if match.lastgroup in ("space", "comment"):
            continue
        value = match.group()
        found.append((match.lastgroup, value[1:-1] if match.lastgroup == "string" else value))
    if position != len(text):
        line = text.count("\n", 0, position) + 1
        raise LibertyError(f"Liberty text cannot be read at line {line}: "
                           f"{text[position:position + 30]!r}")
    return found


def parse(text):
    items = tokens(text)
    groups, position = _statements(items, 0, Group("", []), top=True)
    if len(groups.groups) != 1 or groups.attributes or groups.complex:
        raise LibertyError("Liberty text must hold exactly one library group")
    return groups.groups[0]


def _expect(items, position, mark):
    if position >= len(items) or items[position] != ("mark", mark):
        seen = items[position][1] if position < len(items) else "the end"
        raise LibertyError(f"Liberty text: expected '{mark}', found '{seen}'")
    return position + 1


def _statements(items, position, group, top=False):
    while True:
        if position >= len(items):
            if top:
                return group, position
            raise LibertyError(f"Liberty text ends inside group {group.kind}")
        kind, value = items[position]
        if (kind, value) == ("mark", "}"):
            if top:
                raise LibertyError("Liberty text closes a group that was never opened")
            return group, position + 1
        if kind != "word":
            raise LibertyError(f"Liberty text: expected a name, found '{value}'")
        name = value
        position += 1
        if position < len(items) and items[position] == ("mark", ":"):
            position += 1
            if position >= len(items) or items[position][0] not in ("word", "string"):
                raise LibertyError(f"Liberty text: attribute {name} has no value")
            group.attributes[name] = items[position][1]
            position = _expect(items, position + 1, ";")
            continue
        position = _expect(items, position, "(")
        args = []
        while position < len(items) and items[position] != ("mark", ")"):
            kind, value = items[position]
            if kind in ("word", "string"):
                args.append(value)
            elif (kind, value) != ("mark", ","):
                raise LibertyError(f"Liberty text: '{value}' inside the arguments of {name}")
            position += 1
        position = _expect(items, position, ")")
        if position < len(items) and items[position] == ("mark", "{"):
            child = Group(name, args)
            child, position = _statements(items, position + 1, child)
            group.groups.append(child)
        else:
            position = _expect(items, position, ";")
            group.complex.setdefault(name, []).append(args)


def _numbers(text, what):
    try:
        values = [float(v) for v in re.split(r"[,\s]+", text.strip()) if v]
    except ValueError as error:
        raise LibertyError(f"{what} holds a value that is not a number: {error}") from error
    if not values or not all(math.isfinite(v) for v in values):
        raise LibertyError(f"{what} is empty or not finite")
    return values


@dataclass(frozen=True)
class Table:
    variable_1: str
    variable_2: str
    index_1: np.ndarray
    index_2: np.ndarray
    values: np.ndarray

    def at(self, slew, load):
        # slew and load in the library's units
        pair = {SLEW_VARIABLE: slew, LOAD_VARIABLE: load}
        if {self.variable_1, self.variable_2} != set(pair):
            raise LibertyError(f"table over {self.variable_1} and {self.variable_2} "
                               f"is not a slew and load table")
        return interpolate(self.index_1, self.index_2, self.values,
                           pair[self.variable_1], pair[self.variable_2])


@dataclass(frozen=True)
class Library:
    root: Group

    @property
    def name(self):
        return self.root.args[0] if self.root.args else ""

    @property
    def time_per_ns(self):
        unit = self.root.attributes.get("time_unit")
        if unit not in TIME_UNITS:
            raise LibertyError(f"library {self.name} has time unit {unit!r}")
        return TIME_UNITS[unit]

    @property
    def capacitance_per_pf(self):
        entries = self.root.complex.get("capacitive_load_unit", [])
        if len(entries) != 1 or len(entries[0]) != 2:
            raise LibertyError(f"library {self.name} has no single capacitive_load_unit")
        value, unit = entries[0]
        if unit.lower() not in CAPACITANCE_UNITS:
            raise LibertyError(f"library {self.name} has capacitance unit {unit!r}")
        return CAPACITANCE_UNITS[unit.lower()] / float(value)

    def has_table(self, cell, pin, related_pin, group):
        return bool(self._timing(cell, pin, related_pin).children(group))

    def table(self, cell, pin, related_pin, group):
        timing = self._timing(cell, pin, related_pin)
        found = timing.child(group)
        where = f"{group} of {cell} {pin} from {related_pin}"
        if len(found.args) != 1:
            raise LibertyError(f"{where} names no template")
        templates = self.root.children("lu_table_template", found.args[0])
        if len(templates) != 1:
            raise LibertyError(f"{where} uses template {found.args[0]}, which the library "
                               f"defines {len(templates)} times")
        template = templates[0]
        variables = [template.attributes.get(f"variable_{n}") for n in (1, 2)]
        if None in variables:
            raise LibertyError(f"template {found.args[0]} lacks a variable")
        indices = []
        for name in ("index_1", "index_2"):
            entries = found.complex.get(name) or template.complex.get(name)
            if not entries or len(entries) != 1 or len(entries[0]) != 1:
                raise LibertyError(f"{where} has no single {name}")
            indices.append(np.array(_numbers(entries[0][0], f"{where} {name}")))
        rows = found.complex.get("values")
        if not rows or len(rows) != 1:
            raise LibertyError(f"{where} has no single values attribute")
        values = [_numbers(row, f"{where} values") for row in rows[0]]
        if len(values) != indices[0].size or any(len(r) != indices[1].size for r in values):
            raise LibertyError(f"{where} values do not fit its index "
                               f"({indices[0].size} by {indices[1].size})")
        for index, name in zip(indices, ("index_1", "index_2")):
            if np.any(np.diff(index) <= 0):
                raise LibertyError(f"{where} {name} does not increase")
        return Table(variables[0], variables[1], indices[0], indices[1], np.array(values))

    def lookup_ns(self, cell, pin, related_pin, group, slew_ns, load_ff):
        table = self.table(cell, pin, related_pin, group)
        value = table.at(slew_ns * self.time_per_ns, load_ff * 1e-3 * self.capacitance_per_pf)
        return value / self.time_per_ns

    def _timing(self, cell, pin, related_pin):
        pin_group = self.root.child("cell", cell).child("pin", pin)
        found = [g for g in pin_group.children("timing")
                 if g.attributes.get("related_pin") == related_pin]
        if len(found) != 1:
            raise LibertyError(f"{cell} pin {pin} has {len(found)} timing groups from "
                               f"{related_pin}, expected one")
        return found[0]


def read(path):
    path = Path(path)
    if not path.is_file():
        raise LibertyError(f"Liberty {path} is missing")
    root = parse(path.read_text())
    if root.kind != "library":
        raise LibertyError(f"{path} holds a {root.kind} group, not a library")
    return Library(root)
