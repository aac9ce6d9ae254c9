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
from zevar.kit import Kit, section_digest
from zevar.liberty.reader import LibertyError
from zevar.liberty.text import fixed

SOURCE_ROOT     = Path(__file__).resolve().parents[2]
SOURCE_PATTERNS = ("zevar/**/*.py", "spice/*.sp", "config/library.toml")

# Kinds of data input, as the record lines name them. The models, netlist
# and kit section are those the cell stage's records say they were built
# from, not the files on disk when the Liberty is written.
KINDS = ("model", "config", "netlist", "kit", "cells", "sigma", "proof")

RECORD_LINE = re.compile(rf"^/\*\s{{3}}({'|'.join(KINDS)})\s+([0-9a-f]{{64}})\s+(.+?)\s*\*/$")
DATA_LINE   = re.compile(r"^/\* data digest\s+([0-9a-f]{64})\s*\*/$")
BODY_LINE   = re.compile(r"^/\* body digest\s+([0-9a-f]{64})\s*\*/$")
SOURCE_LINE = re.compile(r"^/\* source digest\s+([0-9a-f]{64})\s*\*/$")


@dataclass(frozen=True)
class Input:
    kind: str      # one of KINDS
    name: str
    digest: str


@dataclass(frozen=True)
class Record:
    data: str              # data digest
    body: str              # digest of the text from the library group on
    source: str            # source digest
    inputs: list           # Input of every record line


@dataclass(frozen=True)
class DigestStatus:
    matches: bool          # the data digest and the body equal what is on disk now
    changed: tuple         # inputs whose digest differs, or that are missing
    source_matches: bool   # the source tree is the one the file was built from
    unchecked: tuple = ()  # stage records that this tree has not built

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
        # the points of the direct runs change no table
        "proof":            {key: value for key, value in config["proof"].items()
                             if key != "between"},
        "section_mismatch": config["section_mismatch"],
        "section_nominal":  config["section_nominal"],
        "vdd":              config["vdd"],
    }
    return json.dumps(part, sort_keys=True, separators=(",", ":")).encode()


def _kit_files(config, kit):
    return (kit.liberty(config["header_corner"]), kit.lef)


def _recorded(entries, kind, what):
    # one kind of a stage record's inputs, as Input lines
    if kind not in entries or not entries[kind]:
        raise LibertyError(f"the {what} names no {kind} input; rebuild it")
    return [Input({"models": "model"}.get(kind, kind), name, digest)
            for name, digest in sorted(entries[kind].items())]


def data_inputs(config, kit, tables, cells_dir, cell, corner, verdicts=()):
    # tables is the cell record with its sigma record; verdicts are the
    # proof's verdicts files as read, for the library proper
    sigma = tables.propagation
    cells_path = Path(cells_dir) / corner / f"{cell}.json"
    sigma_path = Path(cells_dir) / corner / f"{cell}.sigma.json"
    cells_now = sha256(cells_path.read_bytes())
    if sigma.inputs.get("cells", {}).get(cells_path.name) != cells_now:
        raise LibertyError(f"{sigma_path} was propagated from another {cells_path.name}; "
                           "run the propagation again")
    inputs = _recorded(sigma.inputs, "models", "sigma record")
    inputs.append(Input("config", f"cell {cell} at {corner}",
                        sha256(config_part(config, cell, corner))))
    inputs += _recorded(tables.inputs, "netlist", "cell record")
    inputs += _recorded(tables.inputs, "kit", "cell record")
    for path in _kit_files(config, kit):
        name = f"{kit.name}:{Path(path).relative_to(kit.root)}"
        inputs.append(Input("kit", name, sha256(Path(path).read_bytes())))
    inputs.append(Input("cells", cells_path.name, cells_now))
    inputs.append(Input("sigma", sigma_path.name, sha256(sigma_path.read_bytes())))
    for found in verdicts:
        inputs.append(Input("proof", found.path.name, found.digest))
    return inputs


def body_digest(body):
    return sha256(body.encode())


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
    text = path.read_text()
    start = re.search(r"^library\b", text, re.M)
    if not start:
        raise LibertyError(f"{path} holds no library group")
    head = [line.strip() for line in text[:start.start()].splitlines()]
    inputs = []
    for line in head:
        match = RECORD_LINE.match(line)
        if match:
            inputs.append(Input(match.group(1), match.group(3), match.group(2)))
        elif line.startswith("/*   "):
            raise LibertyError(f"{path}: cannot read the record line '{line}'")
    data = [m.group(1) for m in map(DATA_LINE.match, head) if m]
    body = [m.group(1) for m in map(BODY_LINE.match, head) if m]
    source = [m.group(1) for m in map(SOURCE_LINE.match, head) if m]
    if len(data) != 1 or len(body) != 1 or len(source) != 1 or not inputs:
        raise LibertyError(f"{path} carries no complete digest record")
    if data_digest(inputs) != data[0]:
        raise LibertyError(f"{path}: the data digest does not match the inputs it lists")
    return Record(data[0], body[0], source[0], inputs)


def read_body(path):
    text = Path(path).read_text()
    start = re.search(r"^library\b", text, re.M)
    if not start:
        raise LibertyError(f"{path} holds no library group")
    return text[start.start():]


def digest_status(path, config_path="config/library.toml", models_dir="models", kit=None,
                  cells_dir="build/cells"):
    record = read_record(path)
    config = configuration.load(config_path)
    corner = Path(path).parent.name
    changed, unchecked = [], []
    if body_digest(read_body(path)) != record.body:
        changed.append("body of the file, edited since it was written")
    for item in record.inputs:
        if item.kind in ("cells", "sigma"):
            built = Path(cells_dir) / corner / item.name
            if not built.is_file():
                unchecked.append(f"{item.kind} {item.name}")
                continue
        try:
            now = _current_digest(item, config, models_dir, kit, Path(path).parent,
                                  Path(cells_dir) / corner)
        except (OSError, KeyError, ValueError, LibertyError, configuration.ConfigError,
                RuntimeError) as error:
            changed.append(f"{item.kind} {item.name} ({error})")
            continue
        if now != item.digest:
            changed.append(f"{item.kind} {item.name}")
    return DigestStatus(matches=not changed, changed=tuple(changed),
                        source_matches=source_digest() == record.source,
                        unchecked=tuple(unchecked))


def _file_digest(path):
    if not path.is_file():
        raise LibertyError(f"{path} is missing")
    return sha256(path.read_bytes())


def _current_digest(item, config, models_dir, kit, folder, cells_folder):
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
    if item.kind in ("cells", "sigma"):
        return _file_digest(cells_folder / item.name)
    kit_name, relative = item.name.split(":", 1)
    if kit is None or kit.name != kit_name:
        kit = Kit(kit_name)
    if relative.startswith("section "):
        return section_digest(kit, relative.split(" ", 1)[1])
    return _file_digest(kit.root / relative)
