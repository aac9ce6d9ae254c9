# ---------------------------------------------------------------------------
#  conftest.py             case records stamped with their input digests
# ---------------------------------------------------------------------------

import hashlib
import json
import shutil
from pathlib import Path

from zevar import config as configuration
from zevar.cells.stage import config_digest
from zevar.kit import Kit, section_digest

ROOT  = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
CELL, CORNER = "sky130_fd_sc_hd__dfxtp_1", "tt_025C_1v80"
NETLIST = "netlists/sky130_fd_sc_hd__dfxtp_1.spice"
CONFIG  = ROOT / "config" / "library.toml"


def _sha256(data):
    return hashlib.sha256(data).hexdigest()


def copy_case_records(cells, models=CASES / "liberty_models"):
    # The hand-made cell and sigma records of the Liberty and proof tests
    # carry placeholder digests. A copy names the real netlist, kit section
    # and models, as the cell stage and the propagation would.
    shutil.copytree(CASES / "liberty_cells", cells)
    folder = Path(cells) / CORNER
    model_digests = {path.name: _sha256(path.read_bytes())
                     for path in sorted(Path(models).glob("*.toml"))}
    record_path = folder / f"{CELL}.json"
    record = json.loads(record_path.read_text())
    record["inputs"].update(
        config={"cells": config_digest(configuration.load(CONFIG), CELL, CORNER)},
        kit={"sky130A:section tt": section_digest(Kit("sky130A"), "tt")},
        models=model_digests,
        netlist={NETLIST: _sha256((ROOT / NETLIST).read_bytes())})
    record_path.write_text(json.dumps(record, indent=1) + "\n")
    restamp_sigma(cells, model_digests)
    return Path(cells)


def restamp_sigma(cells, model_digests=None):
    # the sigma record names the cell record as it now stands
    folder = Path(cells) / CORNER
    record_path = folder / f"{CELL}.json"
    sigma_path = folder / f"{CELL}.sigma.json"
    sigma = json.loads(sigma_path.read_text())
    models = model_digests if model_digests is not None else sigma["inputs"]["models"]
    sigma["inputs"] = {"cells": {record_path.name: _sha256(record_path.read_bytes())},
                       "models": models}
    sigma_path.write_text(json.dumps(sigma, indent=1) + "\n")
