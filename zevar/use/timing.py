# ---------------------------------------------------------------------------
#  timing.py               OpenSTA use flow and its check of one arc
# ---------------------------------------------------------------------------

import re
from dataclasses import dataclass
from pathlib import Path

from zevar import liberty
from zevar import pending as pending_list
from zevar.use import UseError, need_file, run_tool

FLOW = Path("sta/use.tcl")

# Settings the flow is run with. The hand values are taken at these, and
# the slew and load that OpenSTA prints on the path must equal them.
CLOCK_PORT   = "clk"
CLOCK_PERIOD = 5.0       # ns
INPUT_SLEW   = 0.07      # ns, the clock's too
OUTPUT_LOAD  = 0.03      # pF
DIGITS       = 6
QUANTILE     = 3.0

# OpenSTA keeps delays in single precision, so one float epsilon of the
# value is allowed beside the half unit of the last printed digit.
FLOAT_EPSILON = 2.0 ** -23

EDGES = ("rise", "fall")

# OpenSTA warns for each group of the kit's cell that Zevar's cell of the
# same name lacks. Such a warning passes only while the pending list holds
# the group, and the kit's group then serves.
PENDING_GROUP = {"setup": "setup_rising", "hold": "hold_rising", "width": "min_pulse_width"}
MISSING_GROUP = re.compile(r"^Warning \d+: cell (?P<kit>\S+)/(?P<cell>\S+) (?P<start>\S+) -> "
                           r"(?P<end>\S+) timing group (?P<role>\S+) not found in cell "
                           r"(?P<zevar>\S+)/(?P=cell)\.$")

SECTION    = re.compile(r"^== (?P<name>\S+)(?: (?P<pin>\S+))?$")
STARTPOINT = re.compile(r"^Startpoint: (?P<instance>\S+) \(rising edge-triggered flip-flop "
                        r"clocked by (?P<clock>\S+)\)$")
COLUMNS    = re.compile(r"^\s*Cap\s+Slew\s+Delay\s+Time\s+Description$")
PIN_LINE   = re.compile(r"^(?P<numbers>[\s\d.+-]*?)\s(?P<edge>[\^v]) (?P<instance>[^\s/]+)/"
                        r"(?P<pin>\S+) \((?P<cell>\S+)\)$")
NUMBER     = r"(-?\d+\.\d+)"
ARRIVAL    = re.compile(rf"^\((?P<clock>\S+) (?P<clock_edge>[\^v])\) "
                        rf"r {NUMBER}\[{NUMBER}\]:{NUMBER}\[{NUMBER}\] "
                        rf"f {NUMBER}\[{NUMBER}\]:{NUMBER}\[{NUMBER}\]$")


@dataclass(frozen=True)
class Timing:
    instance: str
    cell: str
    clock: str
    clock_pin: str
    output_pin: str
    clock_slew: float        # ns at the clock pin
    clock_time: float        # ns, arrival of the clock edge at the pin
    load: float              # pF at the output pin
    path_edge: str           # output edge of the reported path
    path_time: float         # ns, path arrival at the output pin
    arrival: dict            # edge -> (mean min, sigma min, mean max, sigma max)
    notes: tuple = ()        # warnings let pass by the pending list


@dataclass(frozen=True)
class Row:
    quantity: str
    sta: float
    hand: float

    @property
    def tolerance(self):
        return 0.5 * 10.0 ** -DIGITS + FLOAT_EPSILON * abs(self.hand)

    @property
    def agrees(self):
        return abs(self.sta - self.hand) <= self.tolerance


# ===========================================================================
#  Run
# ===========================================================================

def _tcl_list(paths):
    return " ".join("{" + str(p) + "}" for p in paths)


def driver_text(netlist, top, libraries):
    settings = [
        ("libraries",    f"[list {_tcl_list(libraries)}]"),
        ("kit_liberty",  "{" + str(libraries[0]) + "}"),
        ("netlist",      "{" + str(netlist) + "}"),
        ("top",          top),
        ("clock_port",   CLOCK_PORT),
        ("clock_period", CLOCK_PERIOD),
        ("input_slew",   INPUT_SLEW),
        ("output_load",  OUTPUT_LOAD),
        ("digits",       DIGITS),
    ]
    width = max(len(name) for name, _ in settings)
    lines = [
        "# " + "-" * 75,
        "#  timing.tcl              settings of the use flow, then the flow",
        "# " + "-" * 75,
        "# Written by zevar.use.timing. Rerun it from the project root with",
        "# sta -no_init -no_splash -exit.",
        "",
    ]
    lines += [f"set {name.ljust(width)} {value}" for name, value in settings]
    lines += ["", f"source {{{need_file(FLOW, 'OpenSTA flow')}}}", ""]
    return "\n".join(lines)


def time_design(netlist, top, libraries, folder, zevar_paths, pending=None):
    # libraries in the order OpenSTA reads them
    need_file(netlist, "mapped netlist")
    for path in libraries:
        need_file(path, "Liberty")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "sta.log").unlink(missing_ok=True)
    driver = folder / "timing.tcl"
    driver.write_text(driver_text(netlist, top, libraries))
    text = run_tool("sta", ["-no_init", "-no_splash", "-exit", str(driver)], folder / "sta.log")
    rows = pending_list.read(pending) if pending else []
    notes = screen(text, library_corners(zevar_paths), rows)
    return parse(text, notes)


def library_corners(zevar_paths):
    corners = {}
    for path in zevar_paths:
        try:
            corners[liberty.read(path).name] = Path(path).parent.name
        except liberty.LibertyError as error:
            raise UseError(f"Zevar Liberty {path} cannot be read: {error}") from error
    return corners


# ===========================================================================
#  Output of OpenSTA
# ===========================================================================

def screen(text, corners, rows):
    # Only a missing group that stands pending may warn, and nothing may err.
    notes = []
    for line in text.splitlines():
        if line.startswith("Error"):
            raise UseError(f"OpenSTA printed an error: {line}")
        if not line.startswith("Warning"):
            continue
        match = MISSING_GROUP.match(line)
        if not match or match["zevar"] not in corners or match["role"] not in PENDING_GROUP:
            raise UseError(f"OpenSTA printed a warning: {line}")
        key = (f"plan:arc:{match['cell']}/{corners[match['zevar']]}/"
               f"{PENDING_GROUP[match['role']]}")
        if not pending_list.lists(rows, key):
            raise UseError(f"OpenSTA warns that Zevar's {match['cell']} lacks its "
                           f"{match['role']} group, and {key} is not pending: {line}")
        note = (f"{match['role']} {match['start']} to {match['end']} of {match['cell']}: "
                f"the kit's group serves while {key} stands pending")
        if note not in notes:
            notes.append(note)
    return tuple(notes)


def sections(text):
    found, name = {}, None
    for line in text.splitlines():
        match = SECTION.match(line)
        if match:
            name = match["name"] if not match["pin"] else f"{match['name']} {match['pin']}"
            if name in found:
                raise UseError(f"OpenSTA output holds section '{name}' twice")
            found[name] = []
        elif name is None:
            if line.strip() and not line.startswith("Warning"):
                raise UseError(f"OpenSTA printed an unexpected line: {line}")
        else:
            found[name].append(line)
    for name in ("units", "pocv", "path", "end"):
        if name not in found:
            raise UseError(f"OpenSTA output has no '{name}' section")
    return found


def _one(lines, pattern, what):
    matches = [m for m in map(pattern.match, lines) if m]
    if len(matches) != 1:
        raise UseError(f"OpenSTA output holds {len(matches)} {what} lines, expected one")
    return matches[0]


def _numbers(text, count, what):
    values = text.split()
    if len(values) != count:
        raise UseError(f"OpenSTA {what} line holds {len(values)} numbers, expected {count}")
    return [float(v) for v in values]


def parse(text, notes=()):
    found = sections(text)

    # units and statistical mode
    units = {line.split()[0]: line.split()[1] for line in found["units"] if len(line.split()) == 2}
    if units.get("time") != "1ns" or units.get("capacitance") != "1pF":
        raise UseError(f"OpenSTA reports in {units.get('time')} and {units.get('capacitance')}, "
                       f"expected 1ns and 1pF")
    pocv = dict(line.split() for line in found["pocv"] if len(line.split()) == 2)
    if pocv.get("mode") != "normal" or float(pocv.get("quantile", "nan")) != QUANTILE:
        raise UseError(f"OpenSTA POCV mode {pocv.get('mode')} with quantile "
                       f"{pocv.get('quantile')}, expected normal with {QUANTILE:g}")

    # path from the flip-flop to the output
    lines = found["path"]
    start = _one(lines, STARTPOINT, "startpoint")
    _one(lines, COLUMNS, "column header")
    pins = [m for m in map(PIN_LINE.match, lines) if m and m["instance"] == start["instance"]]
    if len(pins) != 2:
        raise UseError(f"path report holds {len(pins)} pin lines of {start['instance']}, "
                       f"expected its clock pin and its output")
    clock_pin, output_pin = pins
    if clock_pin["edge"] != "^" or clock_pin["cell"] != output_pin["cell"]:
        raise UseError(f"path report does not start with a rising clock at {start['instance']}")
    clock_slew, _, clock_time = _numbers(clock_pin["numbers"], 3, "clock pin")
    load, _, _, path_time = _numbers(output_pin["numbers"], 4, "output pin")

    # mean and sigma at the output pin
    name = f"arrival {start['instance']}/{output_pin['pin']}"
    if name not in found:
        raise UseError(f"OpenSTA output has no '{name}' section")
    arrivals = [m for m in map(ARRIVAL.match, found[name]) if m]
    if len(arrivals) + sum(1 for line in found[name] if not line.strip()) != len(found[name]):
        raise UseError(f"section '{name}' holds a line that is not an arrival")
    rising = [m for m in arrivals if (m["clock"], m["clock_edge"]) == (start["clock"], "^")]
    if len(rising) != 1:
        raise UseError(f"section '{name}' holds {len(rising)} arrivals from {start['clock']} "
                       f"rising, expected one")
    values = [float(v) for v in rising[0].groups()[2:]]
    arrival = {"rise": tuple(values[0:4]), "fall": tuple(values[4:8])}

    return Timing(
        instance=start["instance"],
        cell=output_pin["cell"],
        clock=start["clock"],
        clock_pin=clock_pin["pin"],
        output_pin=output_pin["pin"],
        clock_slew=clock_slew,
        clock_time=clock_time,
        load=load,
        path_edge="rise" if output_pin["edge"] == "^" else "fall",
        path_time=path_time,
        arrival=arrival,
        notes=tuple(notes),
    )


# ===========================================================================
#  Check against the tables
# ===========================================================================

def _library_of(cell, zevar_paths):
    # OpenSTA takes the last library read that holds the cell, and so does this.
    holding = []
    for path in zevar_paths:
        library = liberty.read(path)
        if library.root.children("cell", cell):
            holding.append(library)
    if not holding:
        raise UseError(f"the path starts at {cell}, which no Zevar Liberty holds")
    return holding[-1]


def _lookup(library, result, group):
    if not library.has_table(result.cell, result.output_pin, result.clock_pin, group):
        return None
    return library.lookup_ns(result.cell, result.output_pin, result.clock_pin, group,
                             INPUT_SLEW, OUTPUT_LOAD * 1e3)


def listed_sigma(rows, cell, edge):
    # A sigma group may be missing only where its proof miss stands pending.
    return any(row.key.startswith("plan:proof:") and f"/{cell}/" in row.key
               and f"/cell_{edge}/" in row.key for row in rows)


def hand_values(library, result, sigma_required=True, pending_rows=()):
    # The clock reaches the pin straight from its port, so its arrival
    # carries no sigma.
    values = {}
    for edge in EDGES:
        delay = _lookup(library, result, f"cell_{edge}")
        if delay is None:
            raise UseError(f"{result.cell} has no cell_{edge} table")
        sigma = _lookup(library, result, f"ocv_sigma_cell_{edge}")
        if sigma_required and not listed_sigma(pending_rows, result.cell, edge):
            if sigma is None or not sigma > 0:
                raise UseError(f"Zevar's {result.cell} gives no positive "
                               f"ocv_sigma_cell_{edge} at the checked path, and no proof "
                               f"miss of it stands pending")
        values[edge] = (result.clock_time + delay, sigma or 0.0)
    return values


def rows_of(result, values):
    rows = []
    for edge, (mean, sigma) in values.items():
        mean_min, sigma_min, mean_max, sigma_max = result.arrival[edge]
        rows += [
            Row(f"{edge} arrival, min", mean_min,  mean),
            Row(f"{edge} arrival, max", mean_max,  mean),
            Row(f"{edge} sigma, min",   sigma_min, sigma),
            Row(f"{edge} sigma, max",   sigma_max, sigma),
        ]
    mean, sigma = values[result.path_edge]
    rows.append(Row(f"{result.path_edge} path, mean + {QUANTILE:g} sigma", result.path_time,
                    mean + QUANTILE * sigma))
    return rows


def check(result, zevar_paths, kit_liberty=None, pending_rows=()):
    for what, printed, wanted in (("clock slew", result.clock_slew, INPUT_SLEW),
                                  ("output load", result.load, OUTPUT_LOAD)):
        if not Row(what, printed, wanted).agrees:
            raise UseError(f"{what} at {result.instance} is {printed:g}, the flow sets {wanted:g}")
    rows = rows_of(result, hand_values(_library_of(result.cell, zevar_paths), result,
                                       pending_rows=pending_rows))
    misses = [row for row in rows if not row.agrees]
    if misses:
        lines = [f"{r.quantity}: OpenSTA {r.sta:.6f} ns, Zevar's table {r.hand:.7f} ns"
                 for r in misses]
        if kit_liberty and _kit_tables(result, kit_liberty):
            lines.append("OpenSTA's arrivals equal the kit's table values with no sigma, "
                         "so the kit's Liberty was read after Zevar's")
        raise UseError(f"{result.cell} {result.clock_pin} to {result.output_pin} at "
                       f"{result.instance} differs from Zevar's table:\n" + "\n".join(lines))
    return rows


def _kit_tables(result, kit_liberty):
    kit = hand_values(liberty.read(kit_liberty), result, sigma_required=False)
    return all(r.agrees for r in rows_of(result, kit))


def table(result, rows):
    lines = [
        f"{result.instance} ({result.cell}) {result.clock_pin} to {result.output_pin}, "
        f"clock slew {result.clock_slew:g} ns, load {result.load:g} pF",
        f"  {'quantity':<28s} {'OpenSTA (ns)':>13s} {'by hand (ns)':>13s} {'tolerance':>10s}",
    ]
    for row in rows:
        lines.append(f"  {row.quantity:<28s} {row.sta:13.6f} {row.hand:13.7f} "
                     f"{row.tolerance:10.1e}")
    for note in result.notes:
        lines.append(f"  {note}")
    return "\n".join(lines) + "\n"
