# ---------------------------------------------------------------------------
#  __init__.py             kit paths, model sections, netlists, digests
# ---------------------------------------------------------------------------

import functools
import hashlib
import os
import re
from dataclasses import dataclass
from pathlib import Path

from zevar.kit.text import INCLUDE, KitError, statements

KNOWN_KITS = ("sky130A",)

# device instance inside each subcircuit
DEVICE_INSTANCE = {
    "sky130_fd_pr__nfet_01v8":         "msky130_fd_pr__nfet_01v8",
    "sky130_fd_pr__pfet_01v8":         "msky130_fd_pr__pfet_01v8",
    "sky130_fd_pr__pfet_01v8_hvt":     "msky130_fd_pr__pfet_01v8_hvt",
    "sky130_fd_pr__special_nfet_01v8": "msky130_fd_pr__special_nfet_01v8",
}

POLARITY = {
    "sky130_fd_pr__nfet_01v8":         "n",
    "sky130_fd_pr__pfet_01v8":         "p",
    "sky130_fd_pr__pfet_01v8_hvt":     "p",
    "sky130_fd_pr__special_nfet_01v8": "n",
}


@dataclass(frozen=True)
class Transistor:
    name: str
    device: str
    drain: str
    gate: str
    source: str
    body: str
    w_um: float
    l_um: float


# ===========================================================================
#  Kit
# ===========================================================================

class Kit:
    def __init__(self, name="sky130A", pdk_root=None, netlists=None):
        if name not in KNOWN_KITS:
            raise KitError(f"unknown kit '{name}': Zevar knows {', '.join(KNOWN_KITS)}")
        root = Path(pdk_root or os.environ.get("PDK_ROOT", "/opt/pdk")) / name
        if not root.is_dir():
            raise KitError(f"kit folder {root} is missing")
        self.name = name
        self.root = root
        # extracted netlist pattern, or None
        self.netlists = netlists
        self.models_lib = root / "libs.tech/combined/sky130.lib.spice"
        self.cell_netlist = root / "libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
        self.lef = root / "libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef"
        self.liberty_dir = root / "libs.ref/sky130_fd_sc_hd/lib"
        self.device_models_dir = root / "libs.tech/combined/continuous"
        self.special_dir = root / "libs.ref/sky130_fd_pr/spice"
        for path in (self.models_lib, self.cell_netlist, self.lef):
            if not path.is_file():
                raise KitError(f"kit file {path} is missing")

    # shipped Liberty, header only
    def liberty(self, corner):
        path = self.liberty_dir / f"sky130_fd_sc_hd__{corner}.lib"
        if not path.is_file():
            raise KitError(f"kit Liberty {path} is missing")
        return path

    def netlist_path(self, cell):
        if self.netlists is None:
            return self.cell_netlist
        path = Path(self.netlists.format(cell=cell))
        if not path.is_file():
            raise KitError(f"extracted netlist {path} of {cell} is missing (make netlists)")
        return path

    def cell_subckt(self, cell):
        path = self.netlist_path(cell)
        text = path.read_text()
        match = re.search(rf"^\.subckt {re.escape(cell)} (.*?)^\.ends", text, re.M | re.S | re.I)
        if not match:
            raise KitError(f"cell {cell} is not in {path}")
        return ".subckt " + cell + " " + match.group(1) + ".ends\n"

    def cell_ports(self, cell):
        first = self.cell_subckt(cell).splitlines()[0].split()
        return first[2:]

    def transistors(self, cell):
        return parse_transistors(self.cell_subckt(cell), cell)

    def cell_size_um(self, cell):
        text = self.lef.read_text()
        match = re.search(rf"^MACRO {re.escape(cell)}\s*$(.*?)^END {re.escape(cell)}",
                          text, re.M | re.S)
        if not match:
            raise KitError(f"cell {cell} is not in {self.lef}")
        size = re.search(r"SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", match.group(1))
        if not size:
            raise KitError(f"cell {cell} has no SIZE in {self.lef}")
        return float(size.group(1)), float(size.group(2))


# ===========================================================================
#  Model sections
# ===========================================================================

def section_text(models_lib, section):
    # body of one .lib section
    text = Path(models_lib).read_text()
    match = re.search(rf"^\.lib\s+{re.escape(section)}\s*$(.*?)^\.endl\s+{re.escape(section)}\s*$",
                      text, re.M | re.S | re.I)
    if not match:
        raise KitError(f"section {section} is not in {models_lib}")
    return match.group(1)


def _file_kind(text, device):
    # one of five file kinds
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


def _walk_includes(path, device, found, depth=0):
    if depth > 6:
        raise KitError(f"includes nest too deep at {path}")
    if not path.is_file():
        raise KitError(f"kit file {path} is missing")
    text = path.read_text(errors="replace")
    kind = _file_kind(text, device)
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
                _walk_includes((path.parent / match.group(1)).resolve(), device, found, depth + 1)


@functools.lru_cache(maxsize=None)
def _section_files(models_lib, section, device):
    # parameter lines and device files
    models_lib = Path(models_lib)
    body = section_text(models_lib, section)
    parameters = [line.strip() for line in body.splitlines()
                  if line.strip().lower().startswith(".param")]

    # included files in section order
    found = []
    for line in body.splitlines():
        match = INCLUDE.match(line)
        if match:
            _walk_includes((models_lib.parent / match.group(1)).resolve(), device, found)
    devices = [path for kind, path in found if kind == "device"]
    if len(devices) != 1:
        raise KitError(f"section {section} defines {device} in {len(devices)} files")
    return tuple(parameters), tuple(str(path) for kind, path in found)


def kit_models(kit, section, device):
    # The other device kinds are left out: they cost 6 to 8 s of loading a
    # deck and change no value here.
    parameters, files = _section_files(str(kit.models_lib), section, device)
    lines = [f"* kit {kit.name}, section {section}, files that hold {device}"]
    lines += list(parameters)
    lines += [f'.include "{path}"' for path in files]
    return "\n".join(lines)


def kit_files(kit, section, device):
    return [Path(path) for path in _section_files(str(kit.models_lib), section, device)[1]]


def kit_digest(kit, section, device):
    return digest_files(kit_files(kit, section, device) + [kit.models_lib])


# Another file's section, named inside an included file.
LIB_REFERENCE = re.compile(r"^\s*\.lib\s+\"?([^\"\s]+)\"?\s+\S+\s*$", re.I)


@functools.lru_cache(maxsize=None)
def _every_file(models_lib, section):
    # Paths are normalised, not resolved, so that they stay inside the kit
    # even where a folder of it is a link.
    models_lib = Path(os.path.normpath(Path(models_lib).absolute()))
    found = [models_lib]

    def walk(path, text, depth):
        if depth > 8:
            raise KitError(f"includes nest too deep at {path}")
        for line in text.splitlines():
            match = INCLUDE.match(line) or LIB_REFERENCE.match(line)
            if not match:
                continue
            child = Path(os.path.normpath(path.parent / match.group(1)))
            if child in found:
                continue
            if not child.is_file():
                raise KitError(f"kit file {child}, included by {path}, is missing")
            found.append(child)
            walk(child, child.read_text(errors="replace"), depth + 1)

    walk(models_lib, section_text(models_lib, section), 0)
    return tuple(found)


def section_files(kit, section):
    # every file that a deck loading the whole section reads, at any depth
    return [Path(path) for path in _every_file(str(kit.models_lib), section)]


def section_digest(kit, section):
    # file names relative to the kit, so that the digest holds on any machine
    root = Path(os.path.normpath(Path(kit.root).absolute()))
    digest = hashlib.sha256()
    for path in sorted(section_files(kit, section)):
        digest.update(f"{path.relative_to(root).as_posix()}\n".encode())
        digest.update(path.read_bytes())
    return digest.hexdigest()


# ===========================================================================
#  Netlist parsing
# ===========================================================================

def _length_um(text, what):
    # Under .option scale=1e-6 the kit writes 420000u and Magic writes 0.42,
    # both meaning 0.42 um.
    match = re.fullmatch(r"([0-9.eE+-]+)(u?)", text)
    if not match:
        raise KitError(f"cannot read {what} '{text}'")
    try:
        value = float(match.group(1))
    except ValueError as error:
        raise KitError(f"cannot read {what} '{text}'") from error
    return value * 1e-6 if match.group(2) else value


def parse_transistors(subckt, cell=""):
    # subcircuit lines
    lines = [line for line in subckt.splitlines() if line.strip()]
    if not lines or not lines[0].lower().startswith(".subckt"):
        raise KitError(f"netlist of {cell} has no .subckt line")
    if not lines[-1].lower().startswith(".ends"):
        raise KitError(f"netlist of {cell} has no .ends line")
    # transistor lines
    result = []
    for line in lines[1:-1]:
        fields = line.split()
        # parasitic capacitors, simulated only
        if fields[0].upper().startswith("C") and len(fields) == 4:
            continue
        if fields[0].startswith("*"):
            continue
        if not fields[0].upper().startswith("X") or len(fields) < 8:
            raise KitError(f"cannot read line of {cell}: {line}")
        name, drain, gate, source, body, device = fields[:6]
        settings = dict(field.split("=", 1) for field in fields[6:] if "=" in field)
        if len(settings) != len(fields) - 6 or "w" not in settings or "l" not in settings:
            raise KitError(f"cannot read line of {cell}: {line}")
        if device not in DEVICE_INSTANCE:
            raise KitError(f"{cell} {name} uses device {device}, which Zevar does not model")
        w_um = _length_um(settings["w"], f"{cell} {name} w")
        l_um = _length_um(settings["l"], f"{cell} {name} l")
        result.append(Transistor(name, device, drain, gate, source, body,
                                 round(w_um, 6), round(l_um, 6)))
    if not result:
        raise KitError(f"netlist of {cell} has no transistor")
    return result


# ===========================================================================
#  Digests
# ===========================================================================

def digest_files(paths):
    digest = hashlib.sha256()
    for path in sorted(str(path) for path in paths):
        digest.update(Path(path).name.encode())
        digest.update(Path(path).read_bytes())
    return digest.hexdigest()
