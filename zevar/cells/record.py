# ---------------------------------------------------------------------------
#  record.py               cell and sigma records, read and written
# ---------------------------------------------------------------------------

import json
import math
from dataclasses import MISSING, asdict, dataclass, field, fields, replace
from pathlib import Path

import numpy as np

from zevar import jobs


class RecordError(RuntimeError):
    pass


# A record is read back with every table as a float array and written with
# the same values as plain lists, so that a rewritten file is the same file.

@dataclass(frozen=True)
class Pair:
    transistor: str
    device:     str
    parameter:  str
    handle:     str
    unit:       str
    sigma:      float
    w_um:       float
    l_um:       float
    base:       float = None     # kit value of a model-copy handle

    @property
    def name(self):
        return f"{self.transistor} {self.parameter}"


# ===========================================================================
#  Checks
# ===========================================================================

def _number(value, name, least=None):
    if isinstance(value, bool) or not isinstance(value, (int, float)) \
            or not math.isfinite(value):
        raise RecordError(f"{name} is not a finite number: {value!r}")
    if least is not None and not value > least:
        raise RecordError(f"{name} is {value}, not above {least}")
    return value


def _text(value, name):
    if not isinstance(value, str) or not value:
        raise RecordError(f"{name} is not a name: {value!r}")
    return value


def _inputs(value):
    # kind -> name -> sha256 of one input file or part
    _mapping(value, "inputs")
    for kind, entries in value.items():
        _mapping(entries, f"inputs {kind}")
        for name, digest in entries.items():
            if not (isinstance(digest, str) and len(digest) == 64
                    and all(c in "0123456789abcdef" for c in digest)):
                raise RecordError(f"inputs {kind} {name} is not a sha256 digest: {digest!r}")


def _mapping(value, name):
    if not isinstance(value, dict) or not value:
        raise RecordError(f"{name} is not a table of named entries")
    return value


def _array(value, shape, name, positive):
    try:
        array = np.asarray(value, dtype=float)
    except (TypeError, ValueError) as error:
        raise RecordError(f"{name} is not a table of numbers") from error
    if array.size == 0 and 0 in shape:
        array = array.reshape(shape)
    if array.shape != shape:
        raise RecordError(f"{name} has shape {array.shape}, expected {shape}")
    if not np.all(np.isfinite(array)):
        raise RecordError(f"{name} holds a value that is not finite")
    if positive and np.any(array <= 0):
        raise RecordError(f"{name} holds a value that is not positive")
    return array


def _axis(value, name):
    try:
        size = len(value)
    except TypeError as error:
        raise RecordError(f"{name} is not a list of values") from error
    if not size:
        raise RecordError(f"{name} holds no value")
    axis = _array(value, (size,), name, positive=True)
    if np.any(np.diff(axis) <= 0):
        raise RecordError(f"{name} does not rise")
    return axis


def _pairs(value, name):
    if not isinstance(value, list):
        raise RecordError(f"{name} is not a list")
    try:
        pairs = [entry if isinstance(entry, Pair) else Pair(**entry) for entry in value]
    except TypeError as error:
        raise RecordError(f"{name} hold a garbled entry: {error}") from error
    for pair in pairs:
        _number(pair.sigma, f"sigma of {pair.name}", least=0)
    return pairs


def _tables(value, shape, name, positive):
    # quantity -> table of one shape
    return {quantity: _array(table, shape, f"{name} {quantity}", positive)
            for quantity, table in _mapping(value, name).items()}


def _senses(value, senses, shape, name, positive):
    # one table of a shape for each sense, and no other key
    entries = _mapping(value, name)
    if sorted(entries) != sorted(senses):
        raise RecordError(f"{name} holds {', '.join(entries)}, not {' and '.join(senses)}")
    return {sense: _array(entries[sense], shape, f"{name} {sense}", positive)
            for sense in senses}


def _same_quantities(first, second, names):
    if list(first) != list(second):
        raise RecordError(f"{names[0]} holds {', '.join(first)} but {names[1]} holds "
                          f"{', '.join(second)}")


def _plain(value):
    # arrays and pairs as the lists and objects of the file
    if isinstance(value, np.ndarray):
        return value.tolist()
    if isinstance(value, Pair):
        return asdict(value)
    if isinstance(value, dict):
        return {key: _plain(entry) for key, entry in value.items()}
    if isinstance(value, list):
        return [_plain(entry) for entry in value]
    return value


class _Record:
    # Fields left None were filled by no bench and stay out of the file.
    def require(self, *names):
        for name in names:
            if getattr(self, name) is None:
                raise RecordError(f"the record of {self.cell} at {self.corner} lacks the key "
                                  f"'{name}'")
        return self

    def plain(self):
        return {name: _plain(getattr(self, name)) for name in keys(type(self))
                if getattr(self, name) is not None}

    def _set(self, name, value):
        object.__setattr__(self, name, value)


# ===========================================================================
#  Cell record
# ===========================================================================

@dataclass(frozen=True, kw_only=True)
class CellRecord(_Record):
    # stage and conditions
    generator:               str
    cell:                    str
    corner:                  str
    arc:                     str = None
    kit:                     str
    section:                 str
    temp_c:                  float
    vdd:                     float
    # what the record was built from: name -> sha256, by kind
    inputs:                  dict
    # grid of the delay tables
    slews_ns:                np.ndarray = None
    loads_ff:                np.ndarray = None
    max_capacitance_ff:      float = None
    # search with every load tried
    max_capacitance_search:  dict = None
    # pin -> rise and fall in pF
    pin_capacitance:         dict = None
    pin_capacitance_slew_ns: float = None
    # quantity -> [slew][load] in ns
    nominal:                 dict = None
    # quantity -> change from the coarse pass in ps
    nominal_coarse_ps:       dict = None
    # kept pairs, quantity -> [pair][slew][load] in ns per unit
    pairs:                   list = None
    sensitivities:           dict = None
    # corner terms in ns² and dropped share
    screening:               dict = None
    # worst null step of any batch
    null_step_ps:            float = None
    # setup and hold grid: related (CLK) by constrained (D) slews, and Q load
    constraint_related_ns:      np.ndarray = None
    constraint_constrained_ns:  np.ndarray = None
    # slews of that grid at which the sensitivities are simulated
    constraint_sensitivity_related_ns:     np.ndarray = None
    constraint_sensitivity_constrained_ns: np.ndarray = None
    constraint_load_ff:         float = None
    # criterion of each kind, setup and hold
    constraint_modes:           dict = None
    # quantity -> [related][constrained] in ns, D edge in the name
    constraints:                dict = None
    # relaxed clock-to-Q of each Q edge, [related][constrained] in ns
    constraint_relaxed:         dict = None
    # transients of the searches and their brackets
    constraint_search:          dict = None
    # kept pairs, quantity -> [pair][related][constrained] in ns per unit on
    # the sensitivity grid
    constraint_pairs:           list = None
    constraint_sensitivities:   dict = None
    # dg/ds and the settled steps of the implicit differentiation
    constraint_differentiation: dict = None
    # corner terms in ns² and dropped share
    constraint_screening:       dict = None
    # clock, data and output levels of each stable state with its leakage in nW
    leakage_states:          list = None
    # clock slews, and sense (high, low) -> least pulse width per slew in ns
    pulse_width_slews_ns:    np.ndarray = None
    min_pulse_width_ns:      dict = None
    # bracket and relaxed delays of each search
    pulse_width_search:      dict = None
    # grid of the internal energies, input slews and output loads
    energy_slews_ns:         np.ndarray = None
    energy_loads_ff:         np.ndarray = None
    # clock and data, sense -> [slew] in fJ; data by clock level
    clock_energy_fj:         dict = None
    data_energy_fj:          dict = None
    # output from the clock, sense -> [slew][load] in fJ
    output_energy_fj:        dict = None
    # supply energy of each event, name -> [slew][load] in fJ
    energy_events_fj:        dict = None
    # sigma record, attached by read
    propagation:             "SigmaRecord" = field(default=None, metadata={"written": False})

    def __post_init__(self):
        for name in ("generator", "cell", "corner", "kit", "section"):
            _text(getattr(self, name), name)
        _inputs(self.inputs)
        if self.arc is not None:
            _text(self.arc, "arc")
        _number(self.temp_c, "temp_c")
        _number(self.vdd, "vdd", least=0)
        for name in ("slews_ns", "loads_ff"):
            if getattr(self, name) is not None:
                self._set(name, _axis(getattr(self, name), name))
        self._check_tables()
        self._check_capacitance()
        self._check_constraints()
        self._check_power()
        for name in ("max_capacitance_search", "nominal_coarse_ps", "screening"):
            if getattr(self, name) is not None:
                _mapping(getattr(self, name), name)
        if self.null_step_ps is not None:
            _number(self.null_step_ps, "null_step_ps")

    def _grid(self, name):
        if self.slews_ns is None or self.loads_ff is None:
            raise RecordError(f"{name} has no grid of slews_ns and loads_ff beside it")
        return self.slews_ns.size, self.loads_ff.size

    def _check_tables(self):
        if self.nominal is not None:
            self._set("nominal", _tables(self.nominal, self._grid("nominal"), "nominal",
                                         positive=True))
        if self.pairs is not None:
            if not isinstance(self.pairs, list):
                raise RecordError("pairs is not a list")
            try:
                pairs = [entry if isinstance(entry, Pair) else Pair(**entry)
                         for entry in self.pairs]
            except TypeError as error:
                raise RecordError(f"pairs hold a garbled entry: {error}") from error
            for pair in pairs:
                _number(pair.sigma, f"sigma of {pair.name}", least=0)
            self._set("pairs", pairs)
        if self.sensitivities is not None:
            if self.pairs is None:
                raise RecordError("sensitivities have no pairs beside them")
            shape = (len(self.pairs), *self._grid("sensitivities"))
            self._set("sensitivities", _tables(self.sensitivities, shape, "sensitivities",
                                               positive=False))
            if self.nominal is not None:
                _same_quantities(self.nominal, self.sensitivities, ("nominal", "sensitivities"))

    def _constraint_grid(self, name):
        if self.constraint_related_ns is None or self.constraint_constrained_ns is None:
            raise RecordError(f"{name} has no grid of constraint_related_ns and "
                              f"constraint_constrained_ns beside it")
        return self.constraint_related_ns.size, self.constraint_constrained_ns.size

    def _sensitivity_grid(self, name):
        axes = (self.constraint_sensitivity_related_ns,
                self.constraint_sensitivity_constrained_ns)
        if any(axis is None for axis in axes):
            raise RecordError(f"{name} has no grid of constraint_sensitivity_related_ns and "
                              f"constraint_sensitivity_constrained_ns beside it")
        return tuple(axis.size for axis in axes)

    def _check_constraints(self):
        for name in ("constraint_related_ns", "constraint_constrained_ns",
                     "constraint_sensitivity_related_ns",
                     "constraint_sensitivity_constrained_ns"):
            if getattr(self, name) is not None:
                self._set(name, _axis(getattr(self, name), name))
        # the sensitivity grid is a part of the table's grid
        for kind in ("related", "constrained"):
            table = getattr(self, f"constraint_{kind}_ns")
            chosen = getattr(self, f"constraint_sensitivity_{kind}_ns")
            if chosen is not None and (table is None or not np.isin(chosen, table).all()):
                raise RecordError(f"constraint_sensitivity_{kind}_ns holds slews that "
                                  f"constraint_{kind}_ns does not")
        if self.constraint_load_ff is not None:
            _number(self.constraint_load_ff, "constraint_load_ff", least=0)
        if self.constraint_modes is not None:
            for kind, mode in _mapping(self.constraint_modes, "constraint_modes").items():
                _text(mode, f"constraint mode of {kind}")
        # hold and setup may be negative, relaxed delays may not
        if self.constraints is not None:
            self._set("constraints", _tables(self.constraints,
                                             self._constraint_grid("constraints"),
                                             "constraints", positive=False))
        if self.constraint_relaxed is not None:
            self._set("constraint_relaxed", _tables(self.constraint_relaxed,
                                                    self._constraint_grid("constraint_relaxed"),
                                                    "constraint_relaxed", positive=True))
        if self.constraint_pairs is not None:
            self._set("constraint_pairs", _pairs(self.constraint_pairs, "constraint_pairs"))
        if self.constraint_sensitivities is not None:
            if self.constraint_pairs is None:
                raise RecordError("constraint_sensitivities have no constraint_pairs beside them")
            shape = (len(self.constraint_pairs),
                     *self._sensitivity_grid("constraint_sensitivities"))
            self._set("constraint_sensitivities",
                      _tables(self.constraint_sensitivities, shape, "constraint_sensitivities",
                              positive=False))
            if self.constraints is not None:
                _same_quantities(self.constraints, self.constraint_sensitivities,
                                 ("constraints", "constraint_sensitivities"))
        for name in ("constraint_search", "constraint_differentiation", "constraint_screening"):
            if getattr(self, name) is not None:
                _mapping(getattr(self, name), name)

    def _check_capacitance(self):
        if self.max_capacitance_ff is not None:
            _number(self.max_capacitance_ff, "max_capacitance_ff", least=0)
            # the largest load of the tables is max_capacitance itself
            if self.loads_ff is not None \
                    and self.max_capacitance_ff < self.loads_ff[-1] * (1 - 1e-9):
                raise RecordError(f"max_capacitance {self.max_capacitance_ff} fF lies below "
                                  f"the largest load of the tables")
        if self.pin_capacitance is not None:
            for pin, entry in _mapping(self.pin_capacitance, "pin_capacitance").items():
                if not isinstance(entry, dict) or sorted(entry) != ["fall", "rise"]:
                    raise RecordError(f"pin_capacitance of {pin} is not a rise and a fall")
                for sense, value in entry.items():
                    _number(value, f"pin_capacitance of {pin} {sense}", least=0)
        if self.pin_capacitance_slew_ns is not None:
            _number(self.pin_capacitance_slew_ns, "pin_capacitance_slew_ns", least=0)

    def _check_power(self):
        if self.leakage_states is not None:
            self._check_leakage()
        for name in ("pulse_width_slews_ns", "energy_slews_ns", "energy_loads_ff"):
            if getattr(self, name) is not None:
                self._set(name, _axis(getattr(self, name), name))
        if self.min_pulse_width_ns is not None:
            shape = (self._axis_size("pulse_width_slews_ns", "min_pulse_width_ns"),)
            self._set("min_pulse_width_ns", _senses(self.min_pulse_width_ns, ("high", "low"),
                                                    shape, "min_pulse_width_ns", True))
        slews = loads = None
        for name in ("clock_energy_fj", "data_energy_fj", "output_energy_fj",
                     "energy_events_fj"):
            if getattr(self, name) is not None:
                slews = self._axis_size("energy_slews_ns", name)
        for name in ("output_energy_fj", "energy_events_fj"):
            if getattr(self, name) is not None:
                loads = self._axis_size("energy_loads_ff", name)
        # Energies may be negative: an input edge that couples into the
        # supply gives charge back to it.
        if self.clock_energy_fj is not None:
            self._set("clock_energy_fj", _senses(self.clock_energy_fj, ("rise", "fall"),
                                                 (slews,), "clock_energy_fj", False))
        if self.data_energy_fj is not None:
            levels = _mapping(self.data_energy_fj, "data_energy_fj")
            if sorted(levels) != ["clock_high", "clock_low"]:
                raise RecordError("data_energy_fj is not a clock_low and a clock_high entry")
            self._set("data_energy_fj", {
                level: _senses(entry, ("rise", "fall"), (slews,), f"data_energy_fj {level}",
                               False) for level, entry in levels.items()})
        if self.output_energy_fj is not None:
            self._set("output_energy_fj", _senses(self.output_energy_fj, ("rise", "fall"),
                                                  (slews, loads), "output_energy_fj", False))
        if self.energy_events_fj is not None:
            self._set("energy_events_fj", _tables(self.energy_events_fj, (slews, loads),
                                                  "energy_events_fj", positive=False))
        if self.pulse_width_search is not None:
            _mapping(self.pulse_width_search, "pulse_width_search")

    def _axis_size(self, axis, name):
        if getattr(self, axis) is None:
            raise RecordError(f"{name} has no {axis} beside it")
        return getattr(self, axis).size

    def _check_leakage(self):
        if not isinstance(self.leakage_states, list) or not self.leakage_states:
            raise RecordError("leakage_states is not a list of states")
        seen = set()
        for entry in self.leakage_states:
            if not isinstance(entry, dict) or sorted(entry) != ["clock", "data", "output",
                                                                "power_nw"]:
                raise RecordError(f"leakage state {entry!r} is not a clock, data and output "
                                  f"level with its power_nw")
            state = tuple(entry[role] for role in ("clock", "data", "output"))
            if any(level not in (0, 1) or isinstance(level, bool) for level in state):
                raise RecordError(f"leakage state {entry!r} holds a level other than 0 or 1")
            if state in seen:
                raise RecordError(f"leakage state {state} is listed twice")
            seen.add(state)
            _number(entry["power_nw"], f"leakage of state {state}", least=0)

    # ---------------------------------------------------------------------
    #  Views for the Liberty and the proof
    # ---------------------------------------------------------------------

    @property
    def capacitance_pf(self):
        # pin -> (rise, fall), pins in order
        self.require("pin_capacitance")
        return {pin: (float(entry["rise"]), float(entry["fall"]))
                for pin, entry in sorted(self.pin_capacitance.items())}

    def _propagated(self):
        if self.propagation is None:
            raise RecordError(f"the record of {self.cell} at {self.corner} was read without "
                              f"its sigma tables")
        return self.propagation

    @property
    def sigma_slews_ns(self):
        return self._propagated().slews_ns

    @property
    def sigma_loads_ff(self):
        return self._propagated().loads_ff

    @property
    def sigma(self):
        return self._propagated().sigma

    @property
    def undrawn_share(self):
        return self._propagated().undrawn_share

    @property
    def undrawn_pairs(self):
        return self._propagated().undrawn_pairs

    @property
    def constraint_sigma(self):
        # quantity -> [related][constrained] on the refined constraint grid
        return self._propagated().constraint_sigma

    @property
    def constraint_sigma_related_ns(self):
        return self._propagated().constraint_related_ns

    @property
    def constraint_sigma_constrained_ns(self):
        return self._propagated().constraint_constrained_ns


# ===========================================================================
#  Sigma record
# ===========================================================================

@dataclass(frozen=True, kw_only=True)
class SigmaRecord(_Record):
    generator:     str
    cell:          str
    corner:        str
    # refined grid
    slews_ns:      np.ndarray
    loads_ff:      np.ndarray
    # quantity -> [slew][load] in ns
    sigma:         dict
    # pair names and device sigmas
    pairs:         list
    sigma_by_pair: list
    # pairs with no kit draw and their greatest share
    undrawn_pairs: list
    undrawn_share: dict
    # the cell record and device models it was built from
    inputs:        dict
    # constraint sigma on its refined grid, related by constrained slews
    constraint_related_ns:     np.ndarray = None
    constraint_constrained_ns: np.ndarray = None
    # quantity -> [related][constrained] in ns
    constraint_sigma:          dict = None
    constraint_pairs:          list = None
    constraint_sigma_by_pair:  list = None
    constraint_undrawn_pairs:  list = None
    constraint_undrawn_share:  dict = None

    def __post_init__(self):
        for name in ("generator", "cell", "corner"):
            _text(getattr(self, name), name)
        _inputs(self.inputs)
        self._check_constraints()
        self._set("slews_ns", _axis(self.slews_ns, "slews_ns"))
        self._set("loads_ff", _axis(self.loads_ff, "loads_ff"))
        shape = (self.slews_ns.size, self.loads_ff.size)
        self._set("sigma", _tables(self.sigma, shape, "sigma", positive=True))
        for name in ("pairs", "sigma_by_pair", "undrawn_pairs"):
            if not isinstance(getattr(self, name), list):
                raise RecordError(f"{name} is not a list")
        for name in self.pairs:
            _text(name, "a pair")
        if len(self.sigma_by_pair) != len(self.pairs):
            raise RecordError(f"{len(self.sigma_by_pair)} sigmas for {len(self.pairs)} pairs")
        for name, value in zip(self.pairs, self.sigma_by_pair):
            _number(value, f"sigma of {name}", least=0)
        stray = [name for name in self.undrawn_pairs if name not in self.pairs]
        if stray:
            raise RecordError(f"undrawn pairs {', '.join(map(str, stray))} are not pairs")
        _same_quantities(self.sigma, _mapping(self.undrawn_share, "undrawn_share"),
                         ("sigma", "undrawn_share"))
        for quantity, share in self.undrawn_share.items():
            _number(share, f"undrawn_share {quantity}")
            if not 0.0 <= share <= 1.0:
                raise RecordError(f"undrawn_share {quantity} is {share}, not a share")

    def _check_constraints(self):
        names = ("constraint_related_ns", "constraint_constrained_ns", "constraint_sigma",
                 "constraint_pairs", "constraint_sigma_by_pair", "constraint_undrawn_pairs",
                 "constraint_undrawn_share")
        present = [name for name in names if getattr(self, name) is not None]
        if not present:
            return
        if len(present) != len(names):
            raise RecordError(f"the constraint sigma lacks "
                              f"{', '.join(name for name in names if name not in present)}")
        related = _axis(self.constraint_related_ns, "constraint_related_ns")
        constrained = _axis(self.constraint_constrained_ns, "constraint_constrained_ns")
        self._set("constraint_related_ns", related)
        self._set("constraint_constrained_ns", constrained)
        self._set("constraint_sigma", _tables(self.constraint_sigma,
                                              (related.size, constrained.size),
                                              "constraint_sigma", positive=True))
        for name in ("constraint_pairs", "constraint_sigma_by_pair", "constraint_undrawn_pairs"):
            if not isinstance(getattr(self, name), list):
                raise RecordError(f"{name} is not a list")
        if len(self.constraint_sigma_by_pair) != len(self.constraint_pairs):
            raise RecordError(f"{len(self.constraint_sigma_by_pair)} sigmas for "
                              f"{len(self.constraint_pairs)} constraint pairs")
        for name, value in zip(self.constraint_pairs, self.constraint_sigma_by_pair):
            _number(value, f"sigma of {_text(name, 'a constraint pair')}", least=0)
        stray = [name for name in self.constraint_undrawn_pairs
                 if name not in self.constraint_pairs]
        if stray:
            raise RecordError(f"undrawn constraint pairs {', '.join(map(str, stray))} are not "
                              f"constraint pairs")
        _same_quantities(self.constraint_sigma,
                         _mapping(self.constraint_undrawn_share, "constraint_undrawn_share"),
                         ("constraint_sigma", "constraint_undrawn_share"))
        for quantity, share in self.constraint_undrawn_share.items():
            _number(share, f"constraint_undrawn_share {quantity}")
            if not 0.0 <= share <= 1.0:
                raise RecordError(f"constraint_undrawn_share {quantity} is {share}, not a share")


# ===========================================================================
#  Files
# ===========================================================================

# file name, what it holds, stage that writes it
KINDS = {
    CellRecord:  ("{cell}.json",       "cell record",  "run the cell stage first"),
    SigmaRecord: ("{cell}.sigma.json", "sigma record", "run the propagation first"),
}


def keys(kind):
    # fields of the file, in order
    return [item.name for item in fields(kind) if item.metadata.get("written", True)]


def path(kind, cells_dir, corner, cell):
    return Path(cells_dir) / corner / KINDS[kind][0].format(cell=cell)


def _read(kind, cells_dir, corner, cell):
    source = path(kind, cells_dir, corner, cell)
    _, what, hint = KINDS[kind]
    if not source.is_file():
        raise RecordError(f"no {what} at {source}, {hint}")
    try:
        data = json.loads(source.read_text())
    except json.JSONDecodeError as error:
        raise RecordError(f"{what} {source} cannot be read: {error}") from error
    if not isinstance(data, dict):
        raise RecordError(f"{what} {source} is not a record")
    unknown = sorted(set(data) - set(keys(kind)))
    if unknown:
        raise RecordError(f"{source} holds the unknown key '{unknown[0]}'")
    missing = [item.name for item in fields(kind)
               if item.default is MISSING and item.name not in data]
    if missing:
        raise RecordError(f"{source} lacks the key '{missing[0]}'")
    try:
        record = kind(**data)
    except RecordError as error:
        raise RecordError(f"{source}: {error}") from error
    if (record.cell, record.corner) != (cell, corner):
        raise RecordError(f"{source} holds {record.cell} at {record.corner}, not {cell} "
                          f"at {corner}")
    return record


def _check_refined(record, sigma, source):
    # refined grid against the simulated one
    for name in ("slews_ns", "loads_ff"):
        fine, coarse = getattr(sigma, name), getattr(record.require(name), name)
        if fine.size != 2 * coarse.size - 1 or not np.allclose(fine[::2], coarse, rtol=1e-6,
                                                                  atol=0.0):
            raise RecordError(f"{source}: the refined {name} do not hold the simulated "
                              f"{name} of the cell record")
    if record.nominal is not None:
        _same_quantities(record.nominal, sigma.sigma, ("nominal", "sigma"))
    # constraint sigma against the constraint grid, both present or neither
    if (record.constraints is None) != (sigma.constraint_sigma is None):
        raise RecordError(f"{source}: the cell record and the sigma record do not both hold "
                          f"constraints")
    if record.constraints is not None:
        # the sigma grid refines the sensitivity grid
        for kind in ("related", "constrained"):
            name = f"constraint_{kind}_ns"
            simulated = f"constraint_sensitivity_{kind}_ns"
            fine, coarse = getattr(sigma, name), getattr(record.require(simulated), simulated)
            if fine.size != 2 * coarse.size - 1 or not np.allclose(fine[::2], coarse,
                                                                      rtol=1e-6, atol=0.0):
                raise RecordError(f"{source}: the refined {name} do not hold the "
                                  f"{simulated} of the cell record")
        _same_quantities(record.constraints, sigma.constraint_sigma,
                         ("constraints", "constraint_sigma"))


def read(cells_dir, corner, cell, propagated=False):
    # cell record, with its sigma record when propagated
    record = _read(CellRecord, cells_dir, corner, cell)
    if not propagated:
        return record
    sigma = _read(SigmaRecord, cells_dir, corner, cell)
    _check_refined(record, sigma, path(SigmaRecord, cells_dir, corner, cell))
    return replace(record, propagation=sigma)


def write(record, cells_dir):
    if type(record) not in KINDS:
        raise RecordError(f"no file holds a {type(record).__name__}")
    target = path(type(record), cells_dir, record.corner, record.cell)
    target.parent.mkdir(parents=True, exist_ok=True)
    jobs.write_atomic(target, json.dumps(record.plain(), indent=1) + "\n")
    return target
