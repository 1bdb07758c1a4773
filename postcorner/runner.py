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
    host, _, pid = name.rpartition("-")
    return (host, int(pid)) if host and pid.isdigit() else None


class _Claims:
    """Lock on build/runs/.claims, held while a step removes dead folders
    and makes its own, so that no step sees another's folder before its
    owner holds the lock in it."""

    def __init__(self, runs):
        self.path = Path(runs) / ".claims"

    def __enter__(self):
        self.handle = open(self.path, "a")
        fcntl.flock(self.handle, fcntl.LOCK_EX)
        return self

    def __exit__(self, *exc):
        self.handle.close()


def _sweep(runs):
    removed = []
    for folder in sorted(runs.iterdir()):
        owner = _owner(folder.name)
        if owner is None or owner[0] != HOST or folder.is_symlink() or not folder.is_dir():
            continue
        # under the claims lock a folder without its lock file is no folder
        # being made, so its run ended before it held the lock
        try:
            handle = open(folder / OWNER, "r+")
        except FileNotFoundError:
            handle = None
        except OSError:
            continue
        try:
            if handle is not None:
                fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
        except BlockingIOError:
            handle.close()
            continue
        shutil.rmtree(folder, ignore_errors=True)
        removed.append(folder)
        if handle is not None:
            handle.close()
    return removed


def remove_dead(runs=None):
    """Removes the run folders of this host whose owner no longer holds the
    lock on its file in them, and returns their paths.

    A folder of another host, or one whose lock is held, is kept, because
    neither a PID nor its absence tells whether a run on another host or in
    another PID namespace still lives. A folder of the earlier form PID is
    kept for the same reason, and a note names them.
    """
    runs = Path(runs or RUNS)
    if not runs.is_dir():
        return []
    with _Claims(runs):
        removed = _sweep(runs)
    _name_earlier(runs)
    return removed


def _name_earlier(runs):
    earlier = sorted(folder.name for folder in runs.iterdir()
                     if folder.name.isdigit() and folder.is_dir())
    if earlier:
        print(f"note: {runs} holds run folders of the earlier form PID ({', '.join(earlier)}), "
              "which no step removes; remove them when no run of an earlier version is going",
              file=sys.stderr)


def claim(runs=None):
    """A new run folder build/runs/HOST-PID and the open file whose lock its
    owner holds for as long as it runs."""
    runs = Path(runs or RUNS)
    runs.mkdir(parents=True, exist_ok=True)
    folder = runs / f"{HOST}-{os.getpid()}"
    with _Claims(runs):
        _sweep(runs)
        try:
            folder.mkdir()
        except FileExistsError:
            raise RunnerError(f"run folder {folder} belongs to a run that still holds "
                              "its lock") from None
        handle = open(folder / OWNER, "w")
        fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
    _name_earlier(runs)
    return folder, handle


def kept_failures(step):
    """Names of the failures of a step kept in build/failed/STEP now."""
    folder = failed_folder(step)
    return {entry.name for entry in folder.iterdir()} if folder.is_dir() else set()


def keep_named(error, root, step, earlier):
    """Moves the folders under root that an error's message names to
    build/failed/STEP/HOST-PID, and rewrites the message to point there.

    The step's earlier failures (the names in earlier, kept before this run
    began) go, but not one that another run of the step has kept meanwhile,
    since signoff starts runs of one step at once. A folder that cannot be
    kept leaves the message as it was, with the reason added.
    """
    if not error.args or not isinstance(error.args[0], str):
        return None
    text = error.args[0]
    named = set()
    for found in re.findall(re.escape(str(root)) + r"/[^\s:'\"]+", text):
        path = Path(found)
        folder = path if path.is_dir() else path.parent
        if folder != root and folder.is_dir() and folder.is_relative_to(root):
            named.add(folder.relative_to(root))
    if not named:
        return None
    step_folder = failed_folder(step)
    target = step_folder / root.name
    try:
        for name in earlier - {root.name}:
            spice.remove(step_folder / name)
        shutil.rmtree(target, ignore_errors=True)
        for relative in sorted(named, key=lambda part: len(part.parts)):
            source = root / relative
            if source.is_dir():
                (target / relative).parent.mkdir(parents=True, exist_ok=True)
                shutil.move(str(source), str(target / relative))
    except OSError as reason:
        error.args = (f"{text} (its run folder could not be kept in {step_folder}: {reason})",
                      *error.args[1:])
        return None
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
        self.earlier = kept_failures(name)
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
        the folders that its message names move to build/failed/STEP/HOST-PID,
        because the next step would remove them with the rest.
        """
        if failed is not None and not isinstance(failed, Exception):
            spice.stop_runs()
        self.executor.shutdown(wait=True, cancel_futures=failed is not None)
        try:
            if isinstance(failed, Exception):
                keep_named(failed, self.root, self.name, self.earlier)
            shutil.rmtree(self.root, ignore_errors=True)
        finally:
            self.owner.close()

    def __enter__(self):
        return self

    def __exit__(self, kind, error, trace):
        self.close(error)
