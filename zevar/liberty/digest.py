# ---------------------------------------------------------------------------
#  digest.py               data and source digests of a written Liberty
# ---------------------------------------------------------------------------

import hashlib
import json
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from zevar import config as configuration
from zevar.kit import Kit
from zevar.liberty.reader import LibertyError
from zevar.liberty.text import fixed

SOURCE_ROOT     = Path(__file__).resolve().parents[2]
SOURCE_PATTERNS = ("zevar/**/*.py", "spice/*.sp", "config/library.toml")

# Kinds of data input, as the record lines name them.
KINDS = ("model", "config", "netlist", "kit", "proof")

RECORD_LINE = re.compile(rf"^/\*\s{{3}}({'|'.join(KINDS)})\s+([0-9a-f]{{64}})\s+(.+?)\s*\*/$")
DATA_LINE   = re.compile(r"^/\* data digest\s+([0-9a-f]{64})\s*\*/$")
SOURCE_LINE = re.compile(r"^/\* source digest\s+([0-9a-f]{64})\s*\*/$")


@dataclass(frozen=True)
class Input:
    kind: str      # one of KINDS
    name: str
    digest: str


@dataclass(frozen=True)
class DigestStatus:
    matches: bool          # the data digest equals the files on disk now
    changed: tuple         # inputs whose digest differs, or that are missing
    source_matches: bool   # the source tree is the one the file was built from

    @property
    def stale(self):
        return not self.source_matches


def sha256(data):
    return hashlib.sha256(data).hexdigest()


def sigma_digest(values):
    # Digest of a sigma table's entries as the writer prints them.
    text = ",".join(fixed(v) for v in np.ravel(np.asarray(values, dtype=float)))
    return sha256(text.encode())


# ===========================================================================
#  Data inputs
# ===========================================================================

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


def data_inputs(config, kit, models_dir, cell, corner, verdicts=None):
    # verdicts is the proof's verdicts file as read, for the library proper
    inputs = []
    for device in sorted({t.device for t in kit.transistors(cell)}):
        path = Path(models_dir) / f"{device}.toml"
        if not path.is_file():
            raise LibertyError(f"device model {path} is missing")
        inputs.append(Input("model", path.name, sha256(path.read_bytes())))
    inputs.append(Input("config", f"cell {cell} at {corner}",
                        sha256(config_part(config, cell, corner))))
    if kit.netlists is not None:
        path = kit.netlist_path(cell)
        inputs.append(Input("netlist", Path(path).as_posix(), sha256(path.read_bytes())))
    for path in _kit_files(config, kit):
        name = f"{kit.name}:{Path(path).relative_to(kit.root)}"
        inputs.append(Input("kit", name, sha256(Path(path).read_bytes())))
    if verdicts is not None:
        inputs.append(Input("proof", verdicts.path.name, verdicts.digest))
    return inputs


def data_digest(inputs):
    text = "".join(f"{i.kind} {i.name} {i.digest}\n" for i in inputs)
    return sha256(text.encode())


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
    return sha256(text.encode())


# ===========================================================================
#  Record of a written file
# ===========================================================================

def read_record(path):
    path = Path(path)
    if not path.is_file():
        raise LibertyError(f"Liberty {path} is missing")
    head = []
    for line in path.read_text().splitlines():
        if line.startswith("library"):
            break
        head.append(line.strip())
    inputs = []
    for line in head:
        match = RECORD_LINE.match(line)
        if match:
            inputs.append(Input(match.group(1), match.group(3), match.group(2)))
        elif line.startswith("/*   "):
            raise LibertyError(f"{path}: cannot read the record line '{line}'")
    data = [m.group(1) for m in map(DATA_LINE.match, head) if m]
    source = [m.group(1) for m in map(SOURCE_LINE.match, head) if m]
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
            now = _current_digest(item, config, models_dir, kit, Path(path).parent)
        except (OSError, KeyError, ValueError, LibertyError, configuration.ConfigError,
                RuntimeError) as error:
            changed.append(f"{item.kind} {item.name} ({error})")
            continue
        if now != item.digest:
            changed.append(f"{item.kind} {item.name}")
    return DigestStatus(matches=not changed, changed=tuple(changed),
                        source_matches=source_digest() == source)


def _file_digest(path):
    if not path.is_file():
        raise LibertyError(f"{path} is missing")
    return sha256(path.read_bytes())


def _current_digest(item, config, models_dir, kit, folder):
    if item.kind == "model":
        return _file_digest(Path(models_dir) / item.name)
    if item.kind == "config":
        match = re.fullmatch(r"cell (\S+) at (\S+)", item.name)
        if not match:
            raise LibertyError(f"cannot read the configuration record '{item.name}'")
        return sha256(config_part(config, match.group(1), match.group(2)))
    if item.kind == "netlist":
        return _file_digest(Path(item.name))
    if item.kind == "proof":
        # the verdicts file stands beside the Liberty
        return _file_digest(folder / item.name)
    kit_name, relative = item.name.split(":", 1)
    if kit is None or kit.name != kit_name:
        kit = Kit(kit_name)
    return _file_digest(kit.root / relative)
