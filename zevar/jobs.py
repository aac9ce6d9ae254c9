# ---------------------------------------------------------------------------
#  jobs.py                 process pool with results kept by key
# ---------------------------------------------------------------------------

import ctypes
import functools
import hashlib
import json
import os
import signal
import time
import uuid
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

BUILD = Path(os.environ.get("ZEVAR_BUILD", "build"))

PR_SET_PDEATHSIG = 1


class JobError(RuntimeError):
    pass


class Stopped(RuntimeError):
    pass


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
                           "code": code_digest(self.function.__code__.co_filename),
                           "arguments": self.arguments},
                          sort_keys=True, default=str)
        return hashlib.sha256(text.encode()).hexdigest()[:24]

    def cache_path(self):
        return BUILD / "cache" / self.stage / f"{self.key()}.json"


@functools.lru_cache(maxsize=None)
def code_digest(source):
    # The job's own module, the runner and the kit reader, so that a kept
    # result is not reused after the code that made it has changed.
    package = Path(__file__).resolve().parent
    files = [Path(source).resolve(), package / "ngspice.py",
             package / "jobs.py", *sorted((package / "kit").glob("*.py"))]
    digest = hashlib.sha256()
    for path in files:
        digest.update(path.name.encode())
        digest.update(path.read_bytes())
    return digest.hexdigest()


def seed_of(*names):
    # Seeds follow from the job's names, never from time or order.
    text = "/".join(str(n) for n in names)
    return int(hashlib.sha256(text.encode()).hexdigest()[:7], 16) + 1


def workers():
    value = os.environ.get("ZEVAR_WORKERS")
    if value is None:
        return len(os.sched_getaffinity(0))
    try:
        count = int(value)
    except ValueError:
        raise JobError(f"ZEVAR_WORKERS is {value!r}, not a whole number") from None
    if count < 1:
        raise JobError(f"ZEVAR_WORKERS is {count}, at least 1 is needed")
    return count


# ===========================================================================
#  Files
# ===========================================================================

def serialise(value):
    return json.dumps(value, sort_keys=True)


def write_atomic(path, text):
    # A unique part file renamed into place, so that a stopped run or a
    # second run on the same tree never leaves half a file under the name.
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    part = path.with_name(f".{path.name}.{os.getpid()}.{uuid.uuid4().hex}.part")
    try:
        part.write_text(text)
        part.replace(path)
    finally:
        part.unlink(missing_ok=True)
    return path


# ===========================================================================
#  Children
# ===========================================================================

def die_with_parent():
    # Linux delivers SIGTERM to this process when its parent dies, so that a
    # killed run leaves no worker or ngspice behind.
    try:
        libc = ctypes.CDLL(None, use_errno=True)
        libc.prctl(PR_SET_PDEATHSIG, signal.SIGTERM)
    except (OSError, AttributeError):
        pass


def _worker_start():
    # A worker inherits the parent's handlers at fork; it must die on SIGTERM
    # and leave SIGINT to the parent, which stops the pool.
    die_with_parent()
    signal.signal(signal.SIGTERM, signal.SIG_DFL)
    signal.signal(signal.SIGINT, signal.SIG_IGN)


def _worker_folder():
    folder = BUILD / "run" / f"worker-{os.getpid()}"
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def _execute(job):
    # Fresh and cached results take the same serialisation.
    text = serialise(job.function(_worker_folder(), **job.arguments))
    write_atomic(job.cache_path(), text)
    return text


def _raise_stop(number, frame):
    raise Stopped(f"stopped by signal {signal.Signals(number).name}")


def _end_workers(pool):
    processes = list((getattr(pool, "_processes", None) or {}).values())
    for process in processes:
        if process.is_alive():
            process.terminate()
    pool.shutdown(wait=False, cancel_futures=True)
    for process in processes:
        process.join(timeout=10)


# ===========================================================================
#  Running
# ===========================================================================

def run_jobs(jobs, label, limit=None):
    # Finished jobs are read back; the rest run on the pool. limit stops the
    # stage after that many new jobs, which is how resume is tested.
    start = time.time()
    results = [None] * len(jobs)
    pending = []
    for index, job in enumerate(jobs):
        path = job.cache_path()
        if path.is_file():
            try:
                results[index] = json.loads(path.read_text())
                continue
            except json.JSONDecodeError:
                print(f"kept result {path} of {job.name} cannot be read; it runs again",
                      flush=True)
        pending.append(index)
    if limit is not None:
        pending = pending[:limit]
    count = workers()
    if pending:
        if count == 1:
            for index in pending:
                results[index] = json.loads(_execute(jobs[index]))
        else:
            previous = signal.signal(signal.SIGTERM, _raise_stop)
            pool = ProcessPoolExecutor(max_workers=count, initializer=_worker_start)
            try:
                futures = {index: pool.submit(_execute, jobs[index]) for index in pending}
                for index, future in futures.items():
                    results[index] = json.loads(future.result())
            except BaseException:
                _end_workers(pool)
                raise
            finally:
                signal.signal(signal.SIGTERM, previous)
            pool.shutdown(wait=True)
    simulations = sum(jobs[i].simulations for i in pending)
    print(f"stage {label:<28s} jobs {len(jobs):5d}  run {len(pending):5d}  "
          f"simulations {simulations:7d}  time {time.time() - start:8.1f} s", flush=True)
    return results
