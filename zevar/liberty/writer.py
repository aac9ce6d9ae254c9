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
from zevar.liberty.reader import (CONSTRAINED_VARIABLE, LOAD_VARIABLE, RELATED_VARIABLE,
                                  SLEW_VARIABLE, LibertyError, sigma_group)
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


def decide(tables, verdicts, criterion, points=()):
    # A sigma group is written only where the verdicts hold a passing one for
    # the very values about to be written, at every point the proof judged.
    # A miss is tested first, so that a later change never brings back a
    # group that missed before a new proof has passed it.
    axes = (tables.sigma_slews_ns, tables.sigma_loads_ff)

    def place(verdict):
        return (verdict.slew_ns, verdict.load_ff,
                f"point {verdict.point} (slew {verdict.slew_ns:.4g} ns, "
                f"load {verdict.load_ff:.4g} fF)")

    return {q: group_decision(sigma_group(q), q, verdicts, tables.sigma[q], axes, place,
                              criterion, points)
            for q in QUANTITIES}


def group_decision(group, quantity, verdicts, values, axes, place, criterion, points=()):
    # values is the sigma table in ns on axes; place(verdict) gives the
    # verdict's point on those axes and its name; points are the proof's
    # points, each of which must hold a verdict
    if verdicts is None:
        return Decision(False, f"{group} is left out: no proof is recorded yet")
    mine = [v for v in verdicts.verdicts if v.quantity == quantity]
    if not mine:
        return Decision(False, f"{group} is left out: no proof is recorded yet")
    share_bound, floor_ps = criterion
    written = np.round(values, DIGITS)
    # digest of the entries as the candidate prints them
    digest = sigma_digest(values)
    changed, missed, proved = [], [], []
    for verdict in mine:
        # Judged again against the estimate the verdict used, so that a
        # verdict of another criterion decides nothing.
        passed = verdict.passed and statistics.passes(
            verdict.sigma_pov_ns, verdict.sigma_used_ns, share_bound, floor_ps)
        first, second, where = place(verdict)
        now = interpolate.bilinear(*axes, written, first, second, extrapolate=True)
        error = (f"{verdict.used} error "
                 f"{proof_verdicts.error_text(verdict.used_error_share)}")
        if not passed:
            missed.append(f"{where} with {error} (sigma_POV "
                          f"{verdict.sigma_pov_ns * 1e3:.3f} ps, estimate "
                          f"{verdict.sigma_used_ns * 1e3:.3f} ps)")
        elif abs(now - verdict.sigma_pov_ns) > PROOF_SAME_NS or verdict.sigma_digest != digest:
            changed.append(where)
        else:
            proved.append(f"{where} with {error}")
    if missed:
        return Decision(False, f"{group} is left out: it missed the proof at "
                               f"{'; '.join(missed)}")
    if changed:
        return Decision(False, f"{group} is left out: it changed since its proof at "
                               f"{', '.join(changed)} and is not proved again yet")
    unproved = [name for name in points if not any(v.point == name for v in mine)]
    if unproved:
        return Decision(False, f"{group} is left out: no proof is recorded at point "
                               f"{', '.join(unproved)}")
    return Decision(True, f"{group} passed the proof at {'; '.join(proved)}")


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


# ---------------------------------------------------------------------------
#  Setup and hold
# ---------------------------------------------------------------------------

# D-pin timing groups, each with the record's quantity of a D rise and fall
CONSTRAINT_GROUPS = (
    # timing_type     rise_constraint  fall_constraint
    ("setup_rising",  "setup_rise",    "setup_fall"),
    ("hold_rising",   "hold_rise",     "hold_fall"),
)


def constraint_sigma_groups():
    # name of each constraint sigma group, as the notes and decisions key it
    return [f"{sigma_group(sense + '_constraint')} of {timing_type}"
            for timing_type, _, _ in CONSTRAINT_GROUPS for sense in ("rise", "fall")]


def constraint_template_names(tables):
    related, constrained = tables.constraint_related_ns, tables.constraint_constrained_ns
    fine_related = tables.constraint_sigma_related_ns
    fine_constrained = tables.constraint_sigma_constrained_ns
    return (f"constraint_{related.size}x{constrained.size}",
            f"sigma_constraint_{fine_related.size}x{fine_constrained.size}")


def constraint_templates(text, tables, time):
    # index_1 is the clock's slew and index_2 the data's, as in the kit's own
    # vio_3_3_1 template
    nominal, sigma = constraint_template_names(tables)
    for name, index_1, index_2 in (
            (nominal, tables.constraint_related_ns, tables.constraint_constrained_ns),
            (sigma, tables.constraint_sigma_related_ns, tables.constraint_sigma_constrained_ns)):
        text.open(f'lu_table_template ("{name}")')
        text.attributes([("variable_1", RELATED_VARIABLE), ("variable_2", CONSTRAINED_VARIABLE)])
        text.index(index_1 * time, index_2 * time)
        text.close()


def constraint_groups(text, tables, pins, time, written):
    nominal, sigma = constraint_template_names(tables)
    related, constrained = tables.constraint_related_ns * time, \
        tables.constraint_constrained_ns * time
    fine_related = tables.constraint_sigma_related_ns * time
    fine_constrained = tables.constraint_sigma_constrained_ns * time
    for timing_type, rise, fall in CONSTRAINT_GROUPS:
        text.open("timing ()")
        text.attributes([("related_pin", f'"{pins["clock"]}"'), ("timing_type", timing_type)])
        senses = (("rise", rise), ("fall", fall))
        for sense, quantity in senses:
            text.table(f"{sense}_constraint", nominal, related, constrained,
                       tables.constraints[quantity] * time)
        for sense, quantity in senses:
            group = sigma_group(f"{sense}_constraint")
            if written[f"{group} of {timing_type}"]:
                text.table(group, sigma, fine_related, fine_constrained,
                           tables.constraint_sigma[quantity] * time,
                           extra=[("sigma_type", "early_and_late")])
        text.close()


def decide_constraints(tables, verdicts, criterion, points=()):
    # Constraint sigma goes into the library proper by the rule of a delay's,
    # from the constraint verdicts file.
    if tables.constraints is None:
        return {}
    axes = (tables.constraint_sigma_related_ns, tables.constraint_sigma_constrained_ns)

    def place(verdict):
        return (verdict.related_ns, verdict.constrained_ns,
                f"point {verdict.point} (CLK {verdict.related_ns:.4g} ns, "
                f"D {verdict.constrained_ns:.4g} ns)")

    found = {}
    for timing_type, rise, fall in CONSTRAINT_GROUPS:
        for sense, quantity in (("rise", rise), ("fall", fall)):
            group = f"{sigma_group(sense + '_constraint')} of {timing_type}"
            found[group] = group_decision(group, quantity, verdicts,
                                          tables.constraint_sigma[quantity], axes, place,
                                          criterion, points)
    return found


# ---------------------------------------------------------------------------
#  Leakage, internal power and pulse width
# ---------------------------------------------------------------------------

# Library units of each unit name, per nW and per V.
LEAKAGE_UNITS = {"1uW": 1e-3, "100nW": 1e-2, "10nW": 0.1, "1nW": 1.0, "100pW": 10.0,
                 "10pW": 100.0, "1pW": 1000.0}
VOLTAGE_UNITS = {"1V": 1.0, "1mV": 1000.0}

INPUT_POWER_TEMPLATE  = "energy_3"
OUTPUT_POWER_TEMPLATE = "energy_3x3"


@dataclass(frozen=True)
class Scales:
    time:     float      # library time units per ns
    load:     float      # library capacitance units per fF
    energy:   float      # library energy units per fJ
    leakage:  float      # library leakage power units per nW


def scales(header):
    # Liberty's energy unit is its capacitance unit times its voltage unit squared.
    for name, known in (("leakage_power_unit", LEAKAGE_UNITS), ("voltage_unit", VOLTAGE_UNITS)):
        if header.strings[name] not in known:
            raise LibertyError(f"{name} {header.strings[name]} is not one Zevar writes")
    volts = VOLTAGE_UNITS[header.strings["voltage_unit"]]
    capacitance = header.capacitance_per_pf
    return Scales(header.time_per_ns, capacitance * 1e-3, capacitance * 1e-3 * volts ** 2,
                  LEAKAGE_UNITS[header.strings["leakage_power_unit"]])


def power_notes(tables):
    # groups that the record holds no figures for, named in the file
    missing = [("leakage_power", tables.leakage_states),
               ("min_pulse_width", tables.min_pulse_width_ns),
               ("internal_power", tables.clock_energy_fj)]
    return [f"{group} is left out: the cell record holds no figures for it"
            for group, figures in missing if figures is None]


def vector(text, group, template, index_1, values):
    # a table over one variable
    text.open(f'{group} ("{template}")')
    text.line(f'index_1 ("{", ".join(fixed(v) for v in index_1)}");')
    text.line(f'values ("{", ".join(fixed(v) for v in values)}");')
    text.close()


def pulse_template(tables):
    return f"pulse_{tables.pulse_width_slews_ns.size}"


def power_templates(text, tables, unit):
    if tables.min_pulse_width_ns is not None:
        text.open(f'lu_table_template ("{pulse_template(tables)}")')
        text.line("variable_1 : related_pin_transition;")
        slews = tables.pulse_width_slews_ns * unit.time
        text.line(f'index_1 ("{", ".join(fixed(v) for v in slews)}");')
        text.close()
    if tables.clock_energy_fj is not None:
        slews = tables.energy_slews_ns * unit.time
        loads = tables.energy_loads_ff * unit.load
        text.open(f'power_lut_template ("{INPUT_POWER_TEMPLATE}")')
        text.line("variable_1 : input_transition_time;")
        text.line(f'index_1 ("{", ".join(fixed(v) for v in slews)}");')
        text.close()
        text.open(f'power_lut_template ("{OUTPUT_POWER_TEMPLATE}")')
        text.attributes([("variable_1", "input_transition_time"),
                         ("variable_2", LOAD_VARIABLE)])
        text.index(slews, loads)
        text.close()


def when(pins, state):
    # Liberty condition of a state of clock, data and output levels
    return "&".join(("" if state[role] else "!") + pins[role]
                    for role in ("clock", "data", "output"))


def leakage_groups(text, tables, pins, unit):
    # each state, and their mean as the cell's leakage
    if tables.leakage_states is None:
        return
    powers = [entry["power_nw"] * unit.leakage for entry in tables.leakage_states]
    text.line(f"cell_leakage_power : {fixed(sum(powers) / len(powers))};")
    for entry, power in zip(tables.leakage_states, powers):
        text.open("leakage_power ()")
        text.attributes([("when", f'"{when(pins, entry)}"'), ("value", fixed(power))])
        text.close()


def input_power_groups(text, tables, pins, pin, unit):
    # The clock's energy with Q held, and the data's with the clock low and
    # high, each edge of the pin itself.
    if tables.clock_energy_fj is None:
        return
    slews = tables.energy_slews_ns * unit.time
    if pin == pins["clock"]:
        entries = [(None, tables.clock_energy_fj)]
    else:
        entries = [(f'"!{pins["clock"]}"', tables.data_energy_fj["clock_low"]),
                   (f'"{pins["clock"]}"', tables.data_energy_fj["clock_high"])]
    for condition, energies in entries:
        text.open("internal_power ()")
        if condition:
            text.line(f"when : {condition};")
        for sense in ("rise", "fall"):
            vector(text, f"{sense}_power", INPUT_POWER_TEMPLATE, slews,
                   energies[sense] * unit.energy)
        text.close()


def pulse_width_group(text, tables, pins, unit):
    # rise_constraint holds the high pulse, fall_constraint the low one
    if tables.min_pulse_width_ns is None:
        return
    slews = tables.pulse_width_slews_ns * unit.time
    text.open("timing ()")
    text.attributes([("related_pin", f'"{pins["clock"]}"'), ("timing_type", "min_pulse_width")])
    for group, sense in (("rise_constraint", "high"), ("fall_constraint", "low")):
        vector(text, group, pulse_template(tables), slews,
               tables.min_pulse_width_ns[sense] * unit.time)
    text.close()


def output_power_group(text, tables, pins, unit):
    # Q's energy from the clock beyond the clock's own, on input slew by load
    if tables.output_energy_fj is None:
        return
    if tables.energy_loads_ff[-1] > tables.max_capacitance_ff * (1 + 1e-9):
        raise LibertyError(f"the internal power loads reach {tables.energy_loads_ff[-1]:.4g} "
                           f"fF, past max_capacitance {tables.max_capacitance_ff:.4g} fF")
    slews = tables.energy_slews_ns * unit.time
    loads = tables.energy_loads_ff * unit.load
    text.open("internal_power ()")
    text.line(f'related_pin : "{pins["clock"]}";')
    for sense in ("rise", "fall"):
        text.table(f"{sense}_power", OUTPUT_POWER_TEMPLATE, slews, loads,
                   tables.output_energy_fj[sense] * unit.energy)
    text.close()


# ---------------------------------------------------------------------------
#  Library
# ---------------------------------------------------------------------------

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
    if tables.constraints is not None:
        constraint_templates(text, tables, time)
    unit = scales(header)
    power_templates(text, tables, unit)
    text.line()

    text.open(f'cell ("{cell}")')
    text.line(f"area : {area_um2:.6f};")
    leakage_groups(text, tables, pins, unit)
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
        if not clock and tables.constraints is not None:
            constraint_groups(text, tables, pins, time, written)
        input_power_groups(text, tables, pins, pin, unit)
        if clock:
            pulse_width_group(text, tables, pins, unit)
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
    output_power_group(text, tables, pins, unit)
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
    notes = notes + power_notes(found.tables)
    text = render(cell, corner, found.pins, found.tables, found.header, found.conditions,
                  found.area_um2, inputs, source_digest(), notes, written)
    path = jobs.write_atomic(Path(out_dir) / corner / f"{cell}.lib", text)
    print(f"wrote {path}: {sum(written.values())} of {len(written)} sigma tables", flush=True)
    return path


def write_candidate(config, kit, cells_dir, out_dir, cell, corner):
    # Every sigma group, for the proof to read.
    found = sources(config, kit, cells_dir, cell, corner)
    inputs = data_inputs(config, kit, found.tables, cells_dir, cell, corner)
    groups = [sigma_group(q) for q in QUANTITIES]
    if found.tables.constraints is not None:
        groups += constraint_sigma_groups()
    notes = [f"Candidate for the proof: {group} is written whatever its verdict"
             for group in groups]
    written = {q: True for q in QUANTITIES}
    written.update({group: True for group in groups[len(QUANTITIES):]})
    return _write(out_dir, cell, corner, found, inputs, notes, written)


def write_library(config, kit, cells_dir, out_dir, cell, corner):
    # The library proper, from the same records as the candidate, with only
    # the groups that passed. The proof writes its verdicts into out_dir.
    found = sources(config, kit, cells_dir, cell, corner)
    files = [proof_verdicts.path(out_dir, corner, cell),
             proof_verdicts.constraint_path(out_dir, corner, cell)]
    verdicts, constraint_verdicts = (proof_verdicts.read(path, cell, corner)
                                     if path.is_file() else None for path in files)
    inputs = data_inputs(config, kit, found.tables, cells_dir, cell, corner,
                         [v for v in (verdicts, constraint_verdicts) if v is not None])
    # imported here, because the proof's modules read Liberty through this package
    from zevar.proof import points, setup_hold
    criterion = (config["proof"]["bound_share"], config["proof"]["bound_ps"])
    decisions = decide(found.tables, verdicts, criterion, tuple(points.POINTS))
    decisions.update(decide_constraints(found.tables, constraint_verdicts, criterion,
                                        tuple(setup_hold.POINTS)))
    return _write(out_dir, cell, corner, found, inputs,
                  [decision.note for decision in decisions.values()],
                  {key: decision.write for key, decision in decisions.items()})
