# ---------------------------------------------------------------------------
#  stop_jobs.py            jobs for the stop and resume tests
# ---------------------------------------------------------------------------

import os
import subprocess
import sys
from pathlib import Path

from zevar import jobs


def quick(folder, value):
    return {"value": value, "square": value * value, "b": 1, "a": 2}


def held(folder, value, marks):
    # Holds a child process open while the marks folder holds "hold", as an
    # ngspice run does, and records both process ids.
    marks = Path(marks)
    if (marks / "hold").exists():
        child = subprocess.Popen(["sleep", "60"], preexec_fn=jobs.die_with_parent)
        (marks / f"{value}.pids").write_text(f"{os.getpid()} {child.pid}\n")
        child.wait()
    return {"value": value, "square": value * value}


def batch(marks):
    return ([jobs.Job("stop", f"quick{v}", quick, {"value": v}) for v in range(4)]
            + [jobs.Job("stop", f"held{v}", held, {"value": v, "marks": str(marks)})
               for v in range(4)])


if __name__ == "__main__":
    jobs.run_jobs(batch(sys.argv[1]), "stop test")
