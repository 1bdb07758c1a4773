# ----------------------------------------------------------------------------
# runner.py  Worker pool with one run folder a worker
# ----------------------------------------------------------------------------

import fcntl
import os
import queue
import re
import shutil
import socket
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import spice
from .spice import ROOT, SpiceError

RUNS     = ROOT / "build" / "runs"
OWNER    = "owner.lock"           # held by the run that owns the folder
HOST     = socket.gethostname()


class RunnerError(SpiceError):
    pass


# ---- Worker count ----------------------------------------------------------

def cores():
    """Cores that this process may use."""
    return max(1, len(os.sched_getaffinity(0)))


def workers(requested=None):
    """Worker count of -j, the cores by default; a count below one is refused
    and a count above the cores is cut to them."""
    if requested is None:
        return cores()
    if isinstance(requested, bool) or not isinstance(requested, int) or requested < 1:
        raise RunnerError(f"-j {requested}: the worker count must be a whole number of at least 1")
    return min(requested, cores())


# ---- Run folders -----------------------------------------------------------

def failed_folder(step):
    """Where a failed step keeps the run folders that its error names."""
    return RUNS.parent / "failed" / step


def _owner(name):
    """(host, pid) of a run folder's name HOST-PID, or None."""
    host, _, pid = name.removeprefix(".").removesuffix(".new").rpartition("-")
    return (host, int(pid)) if host and pid.isdigit() else None


def remove_dead(runs=None):
    """Removes the run folders of this host whose owner no longer holds the
    lock on its file in them, and returns their paths.

    A folder of another host, or one whose lock is held, is kept, because
    neither a PID nor its absence tells whether a run on another host or in
    another PID namespace still lives.
    """
    runs = Path(runs or RUNS)
    removed = []
    if not runs.is_dir():
        return removed
    for folder in sorted(runs.iterdir()):
        owner = _owner(folder.name)
        if owner is None or owner[0] != HOST or folder.is_symlink() or not folder.is_dir():
            continue
        try:
            handle = open(folder / OWNER, "r+")
        except OSError:
            continue
        with handle:
            try:
                fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
            except BlockingIOError:
                continue
            shutil.rmtree(folder, ignore_errors=True)
            removed.append(folder)
    return removed


def claim(runs=None):
    """A new run folder build/runs/HOST-PID and the open file whose lock its
    owner holds for as long as it runs.

    The folder is made under a hidden name with its lock already held and
    then renamed, so no other step ever sees it unlocked.
    """
    runs = Path(runs or RUNS)
    runs.mkdir(parents=True, exist_ok=True)
    remove_dead(runs)
    name = f"{HOST}-{os.getpid()}"
    folder, making = runs / name, runs / f".{name}.new"
    shutil.rmtree(making, ignore_errors=True)
    making.mkdir()
    handle = open(making / OWNER, "w")
    fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
    try:
        making.rename(folder)
    except OSError:
        handle.close()
        shutil.rmtree(making, ignore_errors=True)
        raise RunnerError(f"run folder {folder} belongs to a run that still holds its lock") from None
    return folder, handle


def keep_named(error, root, step):
    """Moves the folders under root that an error's message names to
    build/failed/STEP, replacing that step's earlier failure, and rewrites the
    message to point there."""
    if not error.args or not isinstance(error.args[0], str):
        return None
    text = error.args[0]
    named = set()
    for found in re.findall(re.escape(str(root)) + r"/[^\s:'\"]+", text):
        path = Path(found)
        folder = path if path.is_dir() else path.parent
        if folder != root and folder.is_dir():
            named.add(folder.relative_to(root))
    if not named:
        return None
    target = failed_folder(step)
    shutil.rmtree(target, ignore_errors=True)
    for relative in sorted(named, key=lambda part: len(part.parts)):
        source = root / relative
        if not source.is_dir():
            continue
        (target / relative).parent.mkdir(parents=True, exist_ok=True)
        shutil.move(str(source), str(target / relative))
    error.args = (text.replace(str(root), str(target)), *error.args[1:])
    return target


# ---- Pool ------------------------------------------------------------------

class Pool:
    """Threads that each own build/runs/HOST-PID/wN and run one ngspice at a
    time.

    The work is ngspice processes, so threads suffice and one BLAS thread is
    kept for the Python side.
    """

    def __init__(self, jobs=None, name="pool"):
        os.environ.setdefault("OMP_NUM_THREADS", "1")
        os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
        self.size = workers(jobs)
        self.name = name
        self.root, self.owner = claim()
        self.folders = queue.Queue()
        for index in range(self.size):
            folder = self.root / f"w{index}"
            folder.mkdir(parents=True, exist_ok=True)
            self.folders.put(folder)
        self.executor = ThreadPoolExecutor(max_workers=self.size)

    def _call(self, function, item):
        folder = self.folders.get()
        try:
            return function(item, folder)
        finally:
            self.folders.put(folder)

    def map(self, function, items, progress=None):
        """function(item, folder) over items, in order; the first error is raised."""
        items = list(items)
        futures = [self.executor.submit(self._call, function, item) for item in items]
        start = time.monotonic()
        results = []
        for count, future in enumerate(futures, start=1):
            results.append(future.result())
            if progress and (count == len(futures) or count % max(1, len(futures) // 10) == 0):
                rate = count / max(time.monotonic() - start, 1e-9)
                print(f"{progress}: {count}/{len(futures)} at {rate:.2f}/s",
                      file=sys.stderr, flush=True)
        return results

    def close(self, failed=None):
        """Waits for the workers and removes the run folder.

        After an interrupt the running ngspice processes are ended first and
        queued jobs are dropped. After an error the queued jobs are dropped and
        the folders that its message names move to build/failed/STEP, because
        the next step would remove them with the rest.
        """
        if failed is not None and not isinstance(failed, Exception):
            spice.stop_runs()
        self.executor.shutdown(wait=True, cancel_futures=failed is not None)
        try:
            if isinstance(failed, Exception):
                keep_named(failed, self.root, self.name)
            shutil.rmtree(self.root, ignore_errors=True)
        finally:
            self.owner.close()

    def __enter__(self):
        return self

    def __exit__(self, kind, error, trace):
        self.close(error)
