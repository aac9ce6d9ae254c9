# ---------------------------------------------------------------------------
#  proof_pairs.py          kept pairs and sensitivities for the proof tests
# ---------------------------------------------------------------------------

import json
from pathlib import Path

from zevar.kit import Kit, cards
from zevar.kit.handles import DRAW_HANDLE, INSTANCE_HANDLES, handle_by_name

ROOT = Path(__file__).resolve().parents[2]
CELL, CORNER = "sky130_fd_sc_hd__dfxtp_1", "tt_025C_1v80"
SECTION = "tt_mm"

# Transistors of the extracted netlist, so that the ngspice test reads back
# the same names. X12 Nsub stands for no kit draw.
PAIRS = (
    # transistor  device                             parameter  handle    unit      sigma
    ("X18",       "sky130_fd_pr__special_nfet_01v8", "Vfb",     "delvto", "V",      0.0150),
    ("X18",       "sky130_fd_pr__special_nfet_01v8", "tox",     "toxe",   "m",      5.95e-11),
    ("X23",       "sky130_fd_pr__nfet_01v8",         "Vfb",     "delvto", "V",      0.0532),
    ("X4",        "sky130_fd_pr__pfet_01v8_hvt",     "Vfb",     "delvto", "V",      0.0141),
    ("X12",       "sky130_fd_pr__pfet_01v8_hvt",     "Nsub",    "k1",     "V^0.5",  0.0125),
)

# Sensitivity at the smallest slew and load, in ns per unit, by quantity:
# cell_rise, cell_fall, rise_transition, fall_transition. Each table grows
# linearly with slew and load, so that bilinear lookup is exact on it.
BASE = {
    "X18 Vfb":  (0.12,  0.05,  0.01,  -0.02),
    "X18 tox":  (2.0e7, 1.5e7, 1.0e6, 4.0e6),
    "X23 Vfb":  (0.09,  -0.11, 0.03,  0.06),
    "X4 Vfb":   (-0.05, 0.02,  0.15,  0.01),
    "X12 Nsub": (0.04,  0.03,  0.02,  0.10),
}
SLEW_GROWTH = 0.3      # per ns
LOAD_GROWTH = 0.004    # per fF

DROPPED_SHARE = {"cell_rise": 0.0009, "cell_fall": 0.0011,
                 "rise_transition": 0.0023, "fall_transition": 0.0028}


def sensitivity(name, number, slew_ns, load_ff):
    return BASE[name][number] * (1.0 + SLEW_GROWTH * slew_ns + LOAD_GROWTH * load_ff)


def add_pairs(cells, quantities):
    # pairs, sensitivities and screening written into a copied case record
    path = Path(cells) / CORNER / f"{CELL}.json"
    record = json.loads(path.read_text())
    kit = Kit("sky130A", netlists=str(ROOT / "netlists" / "{cell}.spice"))
    sizes = {t.name: (t.w_um, t.l_um) for t in kit.transistors(CELL)}
    pairs = []
    for transistor, device, parameter, handle, unit, sigma in PAIRS:
        w_um, l_um = sizes[transistor]
        # kit value of a model-copy handle, which the proof does not read
        base = None if handle in INSTANCE_HANDLES else 1.0
        pairs.append({"transistor": transistor, "device": device, "parameter": parameter,
                      "handle": handle, "unit": unit, "sigma": sigma, "w_um": w_um,
                      "l_um": l_um, "base": base})
    names = [f"{p['transistor']} {p['parameter']}" for p in pairs]
    record["pairs"] = pairs
    record["sensitivities"] = {
        quantity: [[[sensitivity(name, number, slew, load) for load in record["loads_ff"]]
                    for slew in record["slews_ns"]] for name in names]
        for number, quantity in enumerate(quantities)}
    # every kit draw of the netlist, kept or dropped
    screened = []
    for transistor in kit.transistors(CELL):
        text = cards.device_text(kit, SECTION, transistor.device)
        for draw in text.draws():
            parameter = handle_by_name(DRAW_HANDLE[draw.target]).parameter
            screened.append({"name": f"{transistor.name} {parameter}", "sigma": 0.01,
                             "terms_ns2": {q: [0.0] * 4 for q in quantities}})
    screened += [{"name": name, "sigma": 0.01, "terms_ns2": {q: [0.0] * 4 for q in quantities}}
                 for name in names if name not in {entry["name"] for entry in screened}]
    record["screening"] = {"corners": [], "share": 0.995, "pairs": screened, "kept": names,
                           "dropped_share": dict(DROPPED_SHARE)}
    path.write_text(json.dumps(record, indent=1) + "\n")
    return path
