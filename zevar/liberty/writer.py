# ---------------------------------------------------------------------------
#  writer.py               Liberty of one cell and corner with LVF sigma
# ---------------------------------------------------------------------------

import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from zevar import config as configuration
from zevar import interpolate, jobs, statistics
from zevar.cells import record as cell_record
from zevar.cells import stage as cell_stage
from zevar.cells.clock_to_q import QUANTITIES
from zevar.liberty.digest import (body_digest, data_digest, data_inputs, sigma_digest,
                                  source_digest)
from zevar.liberty.header import HEADER_NUMBERS, HEADER_STRINGS, Header, header_text, parse_header
from zevar.liberty.reader import LOAD_VARIABLE, SLEW_VARIABLE, LibertyError, sigma_group
from zevar.liberty.text import DIGITS, Text, fixed, short
from zevar.proof import verdicts as proof_verdicts

GENERATOR = "zevar liberty (zevar.liberty)"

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

# Largest change of sigma at a proof point, in ns, that still counts as the
# sigma the proof judged. Rounding to DIGITS decimals moves it far less.
PROOF_SAME_NS = 1e-6


# ===========================================================================
#  Verdicts
# ===========================================================================

@dataclass(frozen=True)
class Decision:
    write: bool        # the sigma group goes into the Liberty
    note: str          # comment line for the file


def decide(tables, verdicts, criterion):
    # A sigma group is written only where the verdicts hold a passing one for
    # the very values about to be written, at every point the proof judged.
    # A miss is tested first, so that a later change never brings back a
    # group that missed before a new proof has passed it.
    if verdicts is None:
        return {q: Decision(False, f"{sigma_group(q)} is left out: no proof is recorded yet")
                for q in QUANTITIES}
    share_bound, floor_ps = criterion
    result = {}
    for q in QUANTITIES:
        group = sigma_group(q)
        mine = [v for v in verdicts.verdicts if v.quantity == q]
        if not mine:
            result[q] = Decision(False, f"{group} is left out: no proof is recorded yet")
            continue
        written = np.round(tables.sigma[q], DIGITS)
        # digest of the entries as the candidate prints them
        digest = sigma_digest(tables.sigma[q])
        changed, missed, proved = [], [], []
        for verdict in mine:
            # Judged again against the estimate the verdict used, so that a
            # verdict of another criterion decides nothing.
            passed = verdict.passed and statistics.passes(
                verdict.sigma_pov_ns, verdict.sigma_used_ns, share_bound, floor_ps)
            now = interpolate.bilinear(tables.sigma_slews_ns, tables.sigma_loads_ff, written,
                                       verdict.slew_ns, verdict.load_ff, extrapolate=True)
            where = (f"point {verdict.point} (slew {verdict.slew_ns:.4g} ns, "
                     f"load {verdict.load_ff:.4g} fF)")
            error = (f"{verdict.used} error "
                     f"{proof_verdicts.error_text(verdict.used_error_share)}")
            if not passed:
                missed.append(f"{where} with {error} (sigma_POV "
                              f"{verdict.sigma_pov_ns * 1e3:.3f} ps, estimate "
                              f"{verdict.sigma_used_ns * 1e3:.3f} ps)")
            elif abs(now - verdict.sigma_pov_ns) > PROOF_SAME_NS or \
                    verdict.sigma_digest != digest:
                changed.append(where)
            else:
                proved.append(f"{where} with {error}")
        if missed:
            result[q] = Decision(False, f"{group} is left out: it missed the proof at "
                                        f"{'; '.join(missed)}")
        elif changed:
            result[q] = Decision(False, f"{group} is left out: it changed since its proof at "
                                        f"{', '.join(changed)} and is not proved again yet")
        else:
            result[q] = Decision(True, f"{group} passed the proof at {'; '.join(proved)}")
    return result


# ===========================================================================
#  Text
# ===========================================================================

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
    text.open(f'library ("{library_name(cell, corner)}")')

    # units and thresholds of the shipped header
    text.line(f'technology ("{header.technology}");')
    text.attributes([(name, f'"{header.strings[name]}"') for name in HEADER_STRINGS])
    text.line(f'capacitive_load_unit ({short(header.capacitance_value)}, '
              f'"{header.capacitance_unit}");')
    text.attributes([(name, short(header.numbers[name])) for name in HEADER_NUMBERS])
    text.line()

    # operating conditions of the corner
    text.attributes([
        ("nom_process", short(process)),
        ("nom_temperature", short(temperature)),
        ("nom_voltage", short(voltage)),
        ("default_operating_conditions", f'"{corner}"'),
    ])
    text.open(f'operating_conditions ("{corner}")')
    text.attributes([
        ("process", short(process)),
        ("temperature", short(temperature)),
        ("voltage", short(voltage)),
    ])
    text.close()
    for pin, _, level, _ in SUPPLIES:
        text.line(f'voltage_map ("{pin}", {short(voltage if level == "power" else 0.0)});')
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
            ("capacitance", fixed((rise + fall) / 2.0)),
            ("rise_capacitance", fixed(rise)),
            ("fall_capacitance", fixed(fall)),
            ("max_transition", fixed(slews[-1])),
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
        ("max_capacitance", fixed(tables.max_capacitance_ff * 1e-3 * capacitance)),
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
            text.table(sigma_group(quantity), sigma_template, fine_slews, fine_loads,
                       tables.sigma[quantity] * time, extra=[("sigma_type", "early_and_late")])
    text.close()
    text.close()

    text.close()
    text.close()
    body = text.text()

    # provenance, with a digest of the body below it
    head = Text()
    kind_width = max(len(i.kind) for i in inputs)
    head.line(f"/* Generated by {GENERATOR}; rebuild it, do not edit it. */")
    head.line(f"/* {cell} at {corner}, nominal tables and LVF sigma from Zevar's own "
              f"ngspice runs. */")
    head.line(f"/* data digest   {data_digest(inputs)} */")
    for item in inputs:
        head.line(f"/*   {item.kind.ljust(kind_width)}  {item.digest}  {item.name} */")
    head.line(f"/* body digest   {body_digest(body)} */")
    head.line(f"/* source digest {source} */")
    head.line("/* The source digest covers the Python files of zevar, spice *.sp and "
              "config/library.toml. */")
    for note in notes:
        head.line(f"/* {note}. */")
    head.line()
    return head.text() + body


# ===========================================================================
#  Files
# ===========================================================================

@dataclass(frozen=True)
class Sources:
    pins:       dict
    tables:     cell_record.CellRecord
    header:     Header
    conditions: tuple       # process factor, temperature and voltage
    area_um2:   float


def sources(config, kit, cells_dir, cell, corner):
    entry = configuration.cell(config, cell)
    pins = {"clock": entry["clock"], "data": entry["data"], "output": entry["output"]}
    header_path = kit.liberty(config["header_corner"])
    header = parse_header(header_text(header_path), f"kit Liberty {header_path.name}")
    width, height = kit.cell_size_um(cell)
    tables = cell_record.read(cells_dir, corner, cell, propagated=True).require(
        "max_capacitance_ff", "pin_capacitance", "nominal")
    # The records, not the files on disk, say what the tables were built
    # from, so they must agree with each other and with the configuration.
    if tables.inputs.get("config", {}).get("cells") != cell_stage.config_digest(
            config, cell, corner):
        raise LibertyError(f"the cell record of {cell} at {corner} was built under another "
                           "configuration; run the cell stage again")
    if tables.inputs.get("models") != tables.propagation.inputs.get("models"):
        raise LibertyError(f"the cell and sigma records of {cell} at {corner} name other "
                           "device models; run the cell stage and the propagation again")
    return Sources(pins, tables, header, operating_point(config, corner), width * height)


def _write(out_dir, cell, corner, found, inputs, notes, written):
    text = render(cell, corner, found.pins, found.tables, found.header, found.conditions,
                  found.area_um2, inputs, source_digest(), notes, written)
    path = jobs.write_atomic(Path(out_dir) / corner / f"{cell}.lib", text)
    print(f"wrote {path}: {sum(written.values())} of {len(QUANTITIES)} sigma tables", flush=True)
    return path


def write_candidate(config, kit, cells_dir, out_dir, cell, corner):
    # Every sigma group, for the proof to read.
    found = sources(config, kit, cells_dir, cell, corner)
    inputs = data_inputs(config, kit, found.tables, cells_dir, cell, corner)
    notes = [f"Candidate for the proof: {sigma_group(q)} is written whatever its verdict"
             for q in QUANTITIES]
    return _write(out_dir, cell, corner, found, inputs, notes, {q: True for q in QUANTITIES})


def write_library(config, kit, cells_dir, out_dir, cell, corner):
    # The library proper, from the same records as the candidate, with only
    # the groups that passed. The proof writes its verdicts into out_dir.
    found = sources(config, kit, cells_dir, cell, corner)
    path = proof_verdicts.path(out_dir, corner, cell)
    verdicts = proof_verdicts.read(path, cell, corner) if path.is_file() else None
    inputs = data_inputs(config, kit, found.tables, cells_dir, cell, corner, verdicts)
    criterion = (config["proof"]["bound_share"], config["proof"]["bound_ps"])
    decisions = decide(found.tables, verdicts, criterion)
    return _write(out_dir, cell, corner, found, inputs, [decisions[q].note for q in QUANTITIES],
                  {q: decisions[q].write for q in QUANTITIES})
