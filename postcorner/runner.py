# ----------------------------------------------------------------------------
# runner.py  Worker pool with one run folder a worker
# ----------------------------------------------------------------------------

import os
import queue
import shutil
import sys
import time
from concurrent.futures import ThreadPoolExecutor

from . import spice
from .spice import ROOT

RUNS = ROOT / "build" / "runs"


def workers(requested=None):
    if requested:
        return max(1, int(requested))
    return max(1, len(os.sched_getaffinity(0)))


class Pool:
    """Threads that each own build/runs/wN and run one ngspice at a time.

    The work is ngspice processes, so threads suffice and one BLAS thread is
    kept for the Python side.
    """

    def __init__(self, jobs=None, name="pool"):
        os.environ.setdefault("OMP_NUM_THREADS", "1")
        os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
        self.size = workers(jobs)
        self.name = name
        # each process gets folders of its own, since two steps may run at once
        self.root = RUNS / str(os.getpid())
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
        """Waits for the workers and removes the run folders.

        After an interrupt the running ngspice processes are ended first and
        queued jobs are dropped. After an error the queued jobs are dropped and
        only the folders that hold a file are kept, because the error names a
        deck or log in them.
        """
        if failed is not None and not isinstance(failed, Exception):
            spice.stop_runs()
        self.executor.shutdown(wait=True, cancel_futures=failed is not None)
        if failed is None or not isinstance(failed, Exception):
            shutil.rmtree(self.root, ignore_errors=True)
            return
        for folder in sorted(self.root.rglob("*"), reverse=True) + [self.root]:
            if folder.is_dir() and not any(folder.iterdir()):
                folder.rmdir()

    def __enter__(self):
        return self

    def __exit__(self, kind, error, trace):
        self.close(error)
