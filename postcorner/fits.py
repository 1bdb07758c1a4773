# ----------------------------------------------------------------------------
# fits.py  Fit files, their locks and bin claims
# ----------------------------------------------------------------------------

import datetime
import fcntl
import json
import os
import subprocess

from . import spice
from .spice import ROOT, SpiceError

FITS        = ROOT / "fits"
ORDER       = ("1", "1b", "2", "3", "3b", "3c", "4")      # stages of a bin, in the order they run


# ---- Fit files ---------------------------------------------------------------

def fit_path(corner, flavour):
    return FITS / corner / f"{flavour}.json"


def read_fit(corner, flavour):
    """A fit file, or an empty fit where there is none; a file that does not
    parse is named with its line."""
    path = fit_path(corner, flavour)
    if not path.is_file():
        return {"flavour": flavour, "corner": corner, "bins": {}}
    try:
        fit = json.loads(spice.read_text(path))
    except json.JSONDecodeError as err:
        raise SpiceError(f"{path}:{err.lineno}:{err.colno}: {err.msg}") from None
    except RecursionError:
        raise SpiceError(f"{path}: nested too deeply to read") from None
    if not isinstance(fit, dict) or not isinstance(fit.get("bins"), dict):
        raise SpiceError(f"{path}: no table of bins")
    for key, bin_fit in fit["bins"].items():
        if not isinstance(bin_fit, dict) or not isinstance(bin_fit.get("stages"), dict):
            raise SpiceError(f"{path}: bin {key} has no table of stages")
        for stage, record in bin_fit["stages"].items():
            if not isinstance(record, dict) or not isinstance(record.get("values"), dict):
                raise SpiceError(f"{path}: stage {stage} of bin {key} has no table of values")
    return fit


def write_fit(fit, corner, flavour):
    path = fit_path(corner, flavour)
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_suffix(f".partial{os.getpid()}")
    partial.write_text(json.dumps(fit, indent=1, sort_keys=True) + "\n")
    partial.replace(path)


class FitLock:
    """Holds a flavour's fit file against other threads and other processes,
    because bins of one flavour may be extracted by two runs at once."""

    def __init__(self, corner, flavour, threads):
        self.path = fit_path(corner, flavour).with_suffix(".lock")
        self.threads = threads

    def __enter__(self):
        self.threads.acquire()
        self.path.parent.mkdir(parents=True, exist_ok=True)
        self.handle = open(self.path, "w")
        fcntl.flock(self.handle, fcntl.LOCK_EX)
        return self

    def __exit__(self, *exc):
        fcntl.flock(self.handle, fcntl.LOCK_UN)
        self.handle.close()
        self.threads.release()


def run_name(corner, step="extract"):
    stamp = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%dT%H:%MZ")
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT,
                              capture_output=True, text=True, check=True).stdout.strip()
        changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no",
                                  "--", "postcorner", "config", "decks"], cwd=ROOT,
                                 capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        head, changed = "unknown", ""
    state = " with uncommitted changes" if changed else ""
    return f"postcorner {step} {corner} {stamp} at commit {head}{state}"


def fitted_values(bin_fit):
    values = {}
    for stage in ORDER:
        if stage in bin_fit.get("stages", {}):
            values.update(bin_fit["stages"][stage]["values"])
    return values


# ---- Claims ------------------------------------------------------------------

class Claim:
    """A bin held by one run for as long as it extracts it, so that no two runs
    extract one bin and a waiting bin can tell whether its neighbour will come.
    The lock is released by the system when its process ends."""

    def __init__(self, corner, flavour, key):
        self.path = fit_path(corner, flavour).with_name(f"{flavour}_{key}.claim")
        self.handle = None

    def take(self):
        self.path.parent.mkdir(parents=True, exist_ok=True)
        handle = open(self.path, "w")
        try:
            fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
        except BlockingIOError:
            handle.close()
            return False
        self.handle = handle
        return True

    def release(self):
        if self.handle is not None:
            fcntl.flock(self.handle, fcntl.LOCK_UN)
            self.handle.close()
            self.handle = None

    def held_elsewhere(self):
        """True while some run, this one included, holds the claim."""
        if self.take():
            self.release()
            return False
        return True


def wait_for_stage(corner, flavour, key, stage, lock, stop, log, pause=20.0):
    """The fitted values of a stage of another bin, once some run has recorded it.

    stop is an event that another bin of the flavour in this run sets when it
    fails. The wait also ends with an error when the stage is not recorded and
    no run holds the bin's claim, because then no run will record it.
    """
    said = False
    while True:
        with lock:
            found = read_fit(corner, flavour)["bins"].get(key, {}).get("stages", {}).get(stage)
        if found is not None:
            return found["values"]
        if stop.is_set():
            raise SpiceError(f"{flavour} {corner}: another bin failed while this one waited "
                             f"for stage {stage} of the {key} um bin")
        if not Claim(corner, flavour, key).held_elsewhere():
            with lock:
                found = read_fit(corner, flavour)["bins"].get(key, {}).get("stages", {}).get(stage)
            if found is not None:
                return found["values"]
            raise SpiceError(f"{flavour} {corner}: stage {stage} of the {key} um bin is not "
                             "recorded and no run is extracting that bin")
        if not said:
            log(f"waiting for stage {stage} of the {key} um bin")
            said = True
        stop.wait(pause)
