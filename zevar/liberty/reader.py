# ---------------------------------------------------------------------------
#  reader.py               Liberty text into groups and tables
# ---------------------------------------------------------------------------

import math
import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from zevar import interpolate

SLEW_VARIABLE        = "input_net_transition"
LOAD_VARIABLE        = "total_output_net_capacitance"
RELATED_VARIABLE     = "related_pin_transition"
CONSTRAINED_VARIABLE = "constrained_pin_transition"

TIME_UNITS        = {"1ns": 1.0, "100ps": 10.0, "10ps": 100.0, "1ps": 1000.0}
CAPACITANCE_UNITS = {"pf": 1.0, "ff": 1000.0}

TOKEN = re.compile(r'(?P<space>\s+|\\\s*\n)|(?P<comment>/\*.*?\*/)|(?P<string>"[^"\n]*")'
                   r'|(?P<mark>[(){}:;,])|(?P<word>[^\s(){}:;,"\\/]+)', re.S)


class LibertyError(RuntimeError):
    pass


def sigma_group(group):
    # LVF names the sigma of a table after the table itself
    return f"ocv_sigma_{group}"


# ===========================================================================
#  Groups
# ===========================================================================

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
            if name in group.attributes:
                raise LibertyError(f"Liberty text: group {group.kind} sets {name} twice")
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


# ===========================================================================
#  Tables
# ===========================================================================

@dataclass(frozen=True)
class Table:
    variable_1: str
    variable_2: str
    index_1: np.ndarray
    index_2: np.ndarray
    values: np.ndarray

    def at(self, slew, load):
        # slew and load in the library's units
        return self.value_at({SLEW_VARIABLE: slew, LOAD_VARIABLE: load}, "slew and load")

    def at_constraint(self, related, constrained):
        # the clock's and the data's slew in the library's units
        return self.value_at({RELATED_VARIABLE: related, CONSTRAINED_VARIABLE: constrained},
                             "constraint")

    def value_at(self, pair, kind):
        # bilinear in the index values, whichever index holds each variable
        if {self.variable_1, self.variable_2} != set(pair):
            raise LibertyError(f"table over {self.variable_1} and {self.variable_2} "
                               f"is not a {kind} table")
        try:
            return interpolate.bilinear(self.index_1, self.index_2, self.values,
                                        pair[self.variable_1], pair[self.variable_2],
                                        extrapolate=True)
        except interpolate.InterpolationError as error:
            raise LibertyError(f"table over {self.variable_1} and {self.variable_2}: "
                               f"{error}") from error

    def axes(self, first, second):
        # index values of two variables, whichever index holds each
        if {self.variable_1, self.variable_2} != {first, second}:
            raise LibertyError(f"a table over {self.variable_1} and {self.variable_2} has "
                               f"no grid of {first} and {second}")
        if self.variable_1 == first:
            return self.index_1, self.index_2
        return self.index_2, self.index_1

    def slews_and_loads(self):
        return self.axes(SLEW_VARIABLE, LOAD_VARIABLE)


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

    def has_table(self, cell, pin, related_pin, group, timing_type=None):
        return bool(self._timing(cell, pin, related_pin, timing_type).children(group))

    def table(self, cell, pin, related_pin, group, timing_type=None):
        timing = self._timing(cell, pin, related_pin, timing_type)
        found = timing.child(group)
        where = f"{group} of {cell} {pin} from {related_pin}"
        if timing_type:
            where += f" ({timing_type})"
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

    def grid_ns_ff(self, cell, pin, related_pin, group):
        # slew (ns) and load (fF) index values of a table
        slews, loads = self.table(cell, pin, related_pin, group).slews_and_loads()
        return slews / self.time_per_ns, loads * 1e3 / self.capacitance_per_pf

    def lookup_ns(self, cell, pin, related_pin, group, slew_ns, load_ff):
        table = self.table(cell, pin, related_pin, group)
        value = table.at(slew_ns * self.time_per_ns, load_ff * 1e-3 * self.capacitance_per_pf)
        return value / self.time_per_ns

    def timing_types(self, cell, pin, related_pin):
        # timing_type of every timing group of a pin from the related pin
        pin_group = self.root.child("cell", cell).child("pin", pin)
        return [g.attributes.get("timing_type") for g in pin_group.children("timing")
                if g.attributes.get("related_pin") == related_pin]

    def constraint_grid_ns(self, cell, pin, related_pin, timing_type, group):
        # the clock's and the data's slew index values of a constraint table, in ns
        table = self.table(cell, pin, related_pin, group, timing_type)
        related, constrained = table.axes(RELATED_VARIABLE, CONSTRAINED_VARIABLE)
        return related / self.time_per_ns, constrained / self.time_per_ns

    def constraint_ns(self, cell, pin, related_pin, timing_type, group, related_ns,
                      constrained_ns):
        table = self.table(cell, pin, related_pin, group, timing_type)
        value = table.at_constraint(related_ns * self.time_per_ns,
                                    constrained_ns * self.time_per_ns)
        return value / self.time_per_ns

    def pulse_width_table(self, cell, pin, sense):
        # The high pulse is the rise_constraint of the min_pulse_width group
        # and the low pulse its fall_constraint, each over the pin's slew.
        group = {"high": "rise_constraint", "low": "fall_constraint"}.get(sense)
        if group is None:
            raise LibertyError(f"no clock pulse is {sense}")
        found = self._timing(cell, pin, pin, "min_pulse_width").child(group)
        where = f"{group} of the min_pulse_width of {cell} {pin}"
        if len(found.args) != 1:
            raise LibertyError(f"{where} names no template")
        templates = self.root.children("lu_table_template", found.args[0])
        if len(templates) != 1 or \
                templates[0].attributes.get("variable_1") != RELATED_VARIABLE or \
                "variable_2" in templates[0].attributes:
            raise LibertyError(f"{where} uses template {found.args[0]}, which is not one "
                               f"table over {RELATED_VARIABLE}")
        entries = found.complex.get("index_1") or templates[0].complex.get("index_1")
        rows = found.complex.get("values")
        if not entries or len(entries) != 1 or len(entries[0]) != 1:
            raise LibertyError(f"{where} has no single index_1")
        if not rows or len(rows) != 1 or len(rows[0]) != 1:
            raise LibertyError(f"{where} has no single row of values")
        index = np.array(_numbers(entries[0][0], f"{where} index_1"))
        values = np.array(_numbers(rows[0][0], f"{where} values"))
        if values.size != index.size or np.any(np.diff(index) <= 0):
            raise LibertyError(f"{where} values do not fit its rising index of {index.size}")
        return index / self.time_per_ns, values / self.time_per_ns

    def pulse_width_ns(self, cell, pin, sense, slew_ns):
        # linear between the index values and beyond the ends, as OpenSTA
        # reads a table over one variable
        slews, widths = self.pulse_width_table(cell, pin, sense)
        try:
            return interpolate.linear(slews, widths, slew_ns)
        except interpolate.InterpolationError as error:
            raise LibertyError(f"min_pulse_width of {cell} {pin}: {error}") from error

    def _timing(self, cell, pin, related_pin, timing_type=None):
        # One timing group from the related pin, or with a timing_type the
        # one group of that type, so that setup and hold of a pin stay apart.
        pin_group = self.root.child("cell", cell).child("pin", pin)
        found = [g for g in pin_group.children("timing")
                 if g.attributes.get("related_pin") == related_pin
                 and (timing_type is None or g.attributes.get("timing_type") == timing_type)]
        if len(found) != 1:
            kind = f" of type {timing_type}" if timing_type else ""
            raise LibertyError(f"{cell} pin {pin} has {len(found)} timing groups{kind} from "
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
