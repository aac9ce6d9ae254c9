# ---------------------------------------------------------------------------
#  mapping.py              Yosys mapping of the register design
# ---------------------------------------------------------------------------

import json
import re
from dataclasses import dataclass
from pathlib import Path

from zevar import liberty
from zevar.use import UseError, need_file, run_tool

SCRIPT     = Path("synth/map.ys")
ABC_SCRIPT = Path("synth/abc.script")

# Yosys's own warnings, ABC's warnings passed through, and the closing count.
WARNING = re.compile(r"^(ABC: )?warning\b|^warnings: \d+ unique", re.I)
END     = re.compile(r"^End of script\.")

# Register cells of Yosys's generic library, fine and coarse.
FINE_REGISTER   = re.compile(r"^\$_(ALDFFE?|DFFSRE?|DFFE?|SDFFC?E?|DLATCH|DLATCHSR|SR|FF)_")
COARSE_REGISTER = {"$dff", "$dffe", "$adff", "$adffe", "$sdff", "$sdffe", "$sdffce",
                   "$dffsr", "$dffsre", "$aldff", "$aldffe", "$dlatch", "$adlatch",
                   "$dlatchsr", "$sr", "$ff"}


@dataclass(frozen=True)
class Mapping:
    netlist: Path
    registers: int                 # registers of the generic netlist
    register_cells: list           # Zevar cell of each register after mapping
    cells: dict                    # cell type -> count in the mapped netlist


# ===========================================================================
#  Zevar cells
# ===========================================================================

def zevar_cells(paths):
    # Names of the cells that Zevar's Liberty files hold, read by Zevar's reader.
    names = set()
    for path in paths:
        try:
            root = liberty.read(path).root
        except liberty.LibertyError as error:
            raise UseError(f"Zevar Liberty {path} cannot be read: {error}") from error
        names.update(group.args[0] for group in root.children("cell") if group.args)
    if not names:
        raise UseError(f"Zevar Liberty {', '.join(map(str, paths))} holds no cell")
    return names


# ===========================================================================
#  Yosys
# ===========================================================================

def script_text(design, top, zevar_paths, kit_liberty, folder):
    template = need_file(SCRIPT, "Yosys script").read_text()
    options = " ".join(f"-liberty {path}" for path in zevar_paths)
    return template.format(
        kit_liberty=kit_liberty,
        design=design,
        top=top,
        generic_json=folder / "generic.json",
        zevar_liberty_options=options,
        abc_script=need_file(ABC_SCRIPT, "ABC script"),
        mapped_json=folder / "mapped.json",
        netlist=folder / "registers.v",
    )


def check_log(text):
    warnings = [line for line in text.splitlines() if WARNING.search(line)]
    if warnings:
        raise UseError("Yosys printed warnings:\n" + "\n".join(warnings))
    if not any(END.match(line) for line in text.splitlines()):
        raise UseError("Yosys log has no 'End of script.' line")


def _module(path, top):
    data = json.loads(need_file(path, "Yosys netlist").read_text())
    modules = data.get("modules", {})
    if top not in modules:
        raise UseError(f"Yosys netlist {path} has no module {top}")
    return [cell["type"] for cell in modules[top].get("cells", {}).values()]


def is_register(cell_type):
    return bool(FINE_REGISTER.match(cell_type)) or cell_type in COARSE_REGISTER


def check_cells(generic_types, mapped_types, names):
    registers = sum(1 for t in generic_types if is_register(t))
    if registers == 0:
        raise UseError("the design holds no register")
    unmapped = sorted({t for t in mapped_types if t.startswith("$")})
    if unmapped:
        raise UseError(f"cells left unmapped: {', '.join(unmapped)}")
    mapped = [t for t in mapped_types if t in names]
    if len(mapped) != registers:
        raise UseError(f"{registers} registers in the design but {len(mapped)} Zevar "
                       f"cells in the mapped netlist")
    counts = {}
    for cell_type in mapped_types:
        counts[cell_type] = counts.get(cell_type, 0) + 1
    return registers, mapped, counts


def map_design(design, top, zevar_paths, kit_liberty, folder):
    need_file(design, "register design")
    need_file(kit_liberty, "kit Liberty")
    names = zevar_cells(zevar_paths)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)

    # Outputs of an earlier run go first, so none can pass for this one's.
    for name in ("generic.json", "mapped.json", "registers.v", "yosys.log"):
        (folder / name).unlink(missing_ok=True)

    script = folder / "map.ys"
    script.write_text(script_text(design, top, zevar_paths, kit_liberty, folder))
    log = run_tool("yosys", ["-s", str(script)], folder / "yosys.log")
    check_log(log)
    registers, mapped, counts = check_cells(_module(folder / "generic.json", top),
                                            _module(folder / "mapped.json", top), names)
    netlist = need_file(folder / "registers.v", "mapped netlist")
    return Mapping(netlist, registers, mapped, counts)
