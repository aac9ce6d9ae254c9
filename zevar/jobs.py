# ---------------------------------------------------------------------------
#  jobs.py                 process pool with results kept by key
# ---------------------------------------------------------------------------

import hashlib
import json
import os
import time
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

BUILD = Path(os.environ.get("ZEVAR_BUILD", "build"))


@dataclass
class Job:
    stage: str                     # folder of the cache, e.g. "devices"
    name: str                      # readable name, also the seed source
    function: object               # module-level callable(folder, **arguments)
    arguments: dict = field(default_factory=dict)
    simulations: int = 1           # ngspice transients or operating points it runs

    def key(self):
        text = json.dumps({"stage": self.stage, "name": self.name,
                           "function": f"{self.function.__module__}.{self.function.__name__}",
                           "arguments": self.arguments},
                          sort_keys=True, default=str)
        return hashlib.sha256(text.encode()).hexdigest()[:24]

    def cache_path(self):
        return BUILD / "cache" / self.stage / f"{self.key()}.json"


def seed_of(*names):
    # Seeds follow from the job's names, never from time or order.
    text = "/".join(str(n) for n in names)
    return int(hashlib.sha256(text.encode()).hexdigest()[:7], 16) + 1


def workers():
    return int(os.environ.get("ZEVAR_WORKERS", os.cpu_count() or 1))


# ===========================================================================
#  Running
# ===========================================================================

def _worker_folder():
    folder = BUILD / "run" / f"worker-{os.getpid()}"
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def _execute(job):
    result = job.function(_worker_folder(), **job.arguments)
    path = job.cache_path()
    path.parent.mkdir(parents=True, exist_ok=True)
    temporary = path.with_suffix(".part")
    temporary.write_text(json.dumps(result, sort_keys=True))
    temporary.replace(path)
    return result


def run_jobs(jobs, label, limit=None):
    # Finished jobs are read back; the rest run on the pool. limit stops the
    # stage after that many new jobs, which is how resume is tested.
    start = time.time()
    results = [None] * len(jobs)
    pending = []
    for index, job in enumerate(jobs):
        path = job.cache_path()
        if path.is_file():
            results[index] = json.loads(path.read_text())
        else:
            pending.append(index)
    if limit is not None:
        pending = pending[:limit]
    count = workers()
    if pending:
        if count == 1:
            for index in pending:
                results[index] = _execute(jobs[index])
        else:
            with ProcessPoolExecutor(max_workers=count) as pool:
                futures = {index: pool.submit(_execute, jobs[index]) for index in pending}
                for index, future in futures.items():
                    results[index] = future.result()
    simulations = sum(jobs[i].simulations for i in pending)
    print(f"stage {label:<28s} jobs {len(jobs):5d}  run {len(pending):5d}  "
          f"simulations {simulations:7d}  time {time.time() - start:8.1f} s", flush=True)
    return results
