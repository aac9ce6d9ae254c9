# ---------------------------------------------------------------------------
#  use/__init__.py         Zevar's Liberty in Yosys and OpenSTA
# ---------------------------------------------------------------------------

import shutil
import subprocess
from pathlib import Path

BUILD    = Path("build/use")
LIBERTY  = Path("liberty")
DESIGN   = Path("tests/cases/registers.v")
TOP      = "registers"
PENDING  = Path("signoff/pending")

# The kit ships a typical Liberty at 25 C alone, so the logic cells of every
# corner are mapped and timed with it.
KIT_CORNER = "tt_025C_1v80"

# Seconds a tool may run on the small design before the step fails.
TOOL_SECONDS = 120


class UseError(RuntimeError):
    pass


# ===========================================================================
#  Files and tools
# ===========================================================================

def zevar_libraries(liberty_dir=LIBERTY):
    # Zevar's written Liberty files by corner, each corner's in name order.
    liberty_dir = Path(liberty_dir)
    found = {}
    for path in sorted(liberty_dir.glob("*/*.lib")):
        found.setdefault(path.parent.name, []).append(path)
    if not found:
        raise UseError(f"no Zevar Liberty in {liberty_dir}/*/*.lib")
    return found


def need_file(path, what):
    path = Path(path)
    if not path.is_file():
        raise UseError(f"{what} {path} is missing")
    return path


def run_tool(tool, arguments, log_path):
    # Output and errors share one stream, so warnings keep their place.
    if shutil.which(tool) is None:
        raise UseError(f"{tool} is not on PATH")
    try:
        done = subprocess.run([tool, *arguments], stdout=subprocess.PIPE,
                              stderr=subprocess.STDOUT, text=True, timeout=TOOL_SECONDS)
    except subprocess.TimeoutExpired as error:
        raise UseError(f"{tool} ran past {TOOL_SECONDS} s") from error
    Path(log_path).write_text(done.stdout)
    if done.returncode != 0:
        errors = [line for line in done.stdout.splitlines() if "error" in line.lower()]
        shown = "\n".join(errors or done.stdout.splitlines()[-5:])
        raise UseError(f"{tool} failed with code {done.returncode} (log {log_path}):\n{shown}")
    return done.stdout


def pending_rows(path):
    from zevar import pending as pending_list
    try:
        return pending_list.read(path)
    except pending_list.PendingError as error:
        raise UseError(str(error)) from error


# ===========================================================================
#  Entry
# ===========================================================================

def run(liberty_dir=LIBERTY, design=DESIGN, top=TOP, out_dir=BUILD, kit=None,
        pending=PENDING):
    from zevar.kit import Kit
    from zevar.use import mapping, timing

    kit = kit or Kit()
    kit_liberty = kit.liberty(KIT_CORNER)
    libraries = zevar_libraries(liberty_dir)
    for corner, paths in libraries.items():
        folder = Path(out_dir) / corner
        mapped = mapping.map_design(design, top, paths, kit_liberty, folder)
        print(f"mapped {design} at {corner}: {mapped.registers} registers onto "
              f"{', '.join(sorted(set(mapped.register_cells)))}", flush=True)
        result = timing.time_design(mapped.netlist, top, [kit_liberty, *paths], folder,
                                    paths, pending)
        rows = timing.check(result, paths, kit_liberty, pending_rows(pending))
        report = timing.table(result, rows)
        (folder / "timing.txt").write_text(report)
        print(report, end="", flush=True)
    print(f"use flow passed at {len(libraries)} corner(s)", flush=True)
    return 0
