# ---------------------------------------------------------------------------
#  kit.py                  paths and netlists of the sky130A kit
# ---------------------------------------------------------------------------

import hashlib
import os
import re
from dataclasses import dataclass
from pathlib import Path


class KitError(RuntimeError):
    pass


KNOWN_KITS = ("sky130A",)

# Instance names of the kit devices inside their subcircuits.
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
        # Pattern of the extracted cell netlists, e.g. "netlists/{cell}.spice";
        # without one the kit's plain netlist serves.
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

    # shipped Liberty of a corner, read for its header only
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


def section_text(models_lib, section):
    # Body of one .lib section of the kit's combined model library.
    text = Path(models_lib).read_text()
    match = re.search(rf"^\.lib\s+{re.escape(section)}\s*$(.*?)^\.endl\s+{re.escape(section)}\s*$",
                      text, re.M | re.S | re.I)
    if not match:
        raise KitError(f"section {section} is not in {models_lib}")
    return match.group(1)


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
    lines = [line for line in subckt.splitlines() if line.strip()]
    if not lines or not lines[0].lower().startswith(".subckt"):
        raise KitError(f"netlist of {cell} has no .subckt line")
    if not lines[-1].lower().startswith(".ends"):
        raise KitError(f"netlist of {cell} has no .ends line")
    result = []
    for line in lines[1:-1]:
        fields = line.split()
        # Parasitic capacitors of an extracted netlist are simulated, not stepped.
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
    sha = hashlib.sha256()
    for path in sorted(str(p) for p in paths):
        sha.update(Path(path).name.encode())
        sha.update(Path(path).read_bytes())
    return sha.hexdigest()
