# ----------------------------------------------------------------------------
# spice.py  Deck rendering, ngspice runs, output checks and run cache
# ----------------------------------------------------------------------------

import functools
import hashlib
import os
import re
import shutil
import signal
import subprocess
import threading
import tomllib
from pathlib import Path
from string import Template

import numpy as np

ROOT   = Path(__file__).resolve().parent.parent
DECKS  = ROOT / "decks"
CACHE  = ROOT / "build" / "cache"

# ngspice's BSIM4 loads run on OpenMP threads that spin against each other when
# several runs share the cores, and OMP_NUM_THREADS alone does not stop them.
SPICEINIT = ("set ngbehavior=hsa\nset ng_nomodcheck\nset strict_errorhandling\n"
             "set num_threads=1\n")

# ngspice exits 0 when one analysis of a control loop aborts and the next one
# succeeds, so the log is searched for these and the run fails on any of them.
_ABORTED = re.compile(r"aborted|^\s*error\b|\berror:|timestep too small|"
                      r"iteration limit reached|no convergence|fatal", re.I | re.M)
# .lib with one word opens a section of a library, with two it reads one
_INCLUDE = re.compile(r"^\s*\.(?:include|inc)\s+\"?([^\s\"]+)\"?|"
                      r"^\s*\.lib\s+\"?([^\s\"]+)\"?\s+\w+", re.I | re.M)


class SpiceError(RuntimeError):
    pass


# ---- Configuration -----------------------------------------------------------

_TOML_PLACE = re.compile(r"\s*\(at (?:line (\d+), column (\d+)|end of document)\)\s*$")


def read_text(path, error=None):
    """A file's text; bytes that are not UTF-8 raise error with the line."""
    data = Path(path).read_bytes()
    try:
        return data.decode()
    except UnicodeDecodeError as err:
        line = data[: err.start].count(b"\n") + 1
        raise (error or SpiceError)(f"{path}:{line}: not UTF-8 text ({err.reason})") from None


def read_config(path, error=None):
    """A TOML file of config/; a missing file or one that does not parse
    raises error (SpiceError) with the file, line and reason on one line."""
    path = Path(path)
    error = error or SpiceError
    if not path.is_file():
        raise error(f"configuration {path} does not exist")
    text = read_text(path, error)
    try:
        return tomllib.loads(text)
    except tomllib.TOMLDecodeError as err:
        reason = str(err)
        place = _TOML_PLACE.search(reason)
        if place is None:
            raise error(f"{path}: {reason}") from None
        line, column = place.groups()
        if line is None:
            line, column = text.count("\n") + 1, 1
        raise error(f"{path}:{line}:{column}: {reason[: place.start()]}") from None


# ---- Output folders ----------------------------------------------------------

def make_folder(path):
    """Makes an output folder and its parents; a file or a link to nothing
    where any of them should be stops the step with that path named."""
    path = Path(path)
    for part in (*reversed(path.parents), path):
        if part.is_symlink() and not part.exists():
            raise SpiceError(f"{part} is a link to nothing where the folder {path} should be; "
                             "remove it")
        if part.exists() and not part.is_dir():
            raise SpiceError(f"{part} is a file where the folder {path} should be; remove it")
    path.mkdir(parents=True, exist_ok=True)
    return path


def partial_path(path):
    """A name beside path for its new content, written whole and then renamed
    over it; each process and thread gets its own, because two runs of a step
    may write the same output at once."""
    path = Path(path)
    return path.with_name(f"{path.name}.partial{os.getpid()}.{threading.get_ident()}")


# ---- Decks -----------------------------------------------------------------

def render(name, **values):
    """A deck template of decks/ with its $name placeholders filled."""
    path = DECKS / name
    if not path.is_file():
        raise SpiceError(f"deck template {path} does not exist")
    try:
        return Template(path.read_text()).substitute(values)
    except (KeyError, ValueError) as err:
        raise SpiceError(f"deck template {path}: no value for {err}") from None


@functools.lru_cache(maxsize=1)
def ngspice_version():
    if shutil.which("ngspice") is None:
        raise SpiceError("ngspice is not on PATH")
    out = subprocess.run(["ngspice", "-v"], capture_output=True, text=True, check=False)
    line = next((l for l in out.stdout.splitlines() if "ngspice-" in l), "")
    if not line:
        raise SpiceError("ngspice -v printed no version")
    return line.strip(" *")


def _included(text, base, seen):
    for pair in _INCLUDE.findall(text):
        name = pair[0] or pair[1]
        path = Path(name) if os.path.isabs(name) else base / name
        path = path.resolve()
        if path in seen:
            continue
        if not path.is_file():
            raise SpiceError(f"included file {path} does not exist")
        seen[path] = path.read_bytes()
        _included(seen[path].decode(errors="replace"), path.parent, seen)
    return seen


def digest(deck, folder=None):
    """SHA-256 of a deck, every file it includes, the .spiceinit and ngspice."""
    files = _included(deck, Path(folder or ROOT), {})
    sha = hashlib.sha256()
    for part in (deck.encode(), SPICEINIT.encode(), ngspice_version().encode()):
        sha.update(part)
        sha.update(b"\0")
    for path in sorted(files):
        sha.update(str(path).encode())
        sha.update(hashlib.sha256(files[path]).digest())
    return sha.hexdigest()


# ---- Output files ----------------------------------------------------------

def read_wrdata(path):
    """Columns of a wrdata file written with wr_vecnames and wr_singlescale."""
    path = Path(path)
    if not path.is_file():
        raise SpiceError(f"output file {path} was not written")
    text = path.read_text()
    head, _, body = text.partition("\n")
    names = head.split()
    if not names:
        raise SpiceError(f"output file {path} is empty")
    try:
        data = np.array(body.split(), dtype=float)
    except ValueError:
        data = None
    if data is None or data.size % len(names) or body.count("\n") * len(names) != data.size:
        for number, line in enumerate(body.splitlines(), start=2):
            fields = line.split()
            if len(fields) != len(names):
                raise SpiceError(f"{path}:{number}: {len(fields)} fields, expected {len(names)}")
            try:
                [float(f) for f in fields]
            except ValueError:
                raise SpiceError(f"{path}:{number}: unparsed line {line!r}") from None
        raise SpiceError(f"{path}: the last line is cut short")
    data = data.reshape(-1, len(names))
    if not np.all(np.isfinite(data)):
        raise SpiceError(f"{path}: a value is not finite")
    return names, data


def check_grid(path, data, grid, tolerance=1e-9):
    """Row count and swept values of an output file against the deck's grid."""
    grid = np.asarray(grid, dtype=float)
    if data.shape[0] != grid.shape[0]:
        raise SpiceError(f"{path}: {data.shape[0]} rows, the deck asked for {grid.shape[0]}")
    swept = data[:, : (grid.shape[1] if grid.ndim == 2 else 1)].reshape(grid.shape)
    scale = max(1.0, float(np.max(np.abs(grid))) if grid.size else 1.0)
    if not np.allclose(swept, grid, rtol=0, atol=tolerance * scale):
        row = int(np.flatnonzero(np.any(np.abs(swept - grid).reshape(len(grid), -1)
                                        > tolerance * scale, axis=1))[0])
        raise SpiceError(f"{path}: swept value {swept[row]} at row {row + 1}, "
                         f"the deck asked for {grid[row]}")
    return data


def check_log(path):
    text = Path(path).read_text(errors="replace")
    match = _ABORTED.search(text)
    if match:
        line = text[: match.start()].count("\n") + 1
        raise SpiceError(f"{path}:{line}: ngspice reports {text.splitlines()[line - 1].strip()!r}")


# ---- Runs ------------------------------------------------------------------

# ngspice processes of this Python process, so that an interrupt can end them
# before their run folders are removed.
_RUNNING = set()
_RUNNING_LOCK = threading.Lock()
_STOPPED = threading.Event()


def _end(process):
    # Each run leads a process group of its own, so an ngspice started by a
    # wrapper script ends with the script.
    try:
        os.killpg(process.pid, signal.SIGKILL)
    except ProcessLookupError:
        pass
    process.wait()


def stop_runs():
    """Ends every running ngspice of this process and refuses new runs."""
    _STOPPED.set()
    with _RUNNING_LOCK:
        processes = list(_RUNNING)
    for process in processes:
        _end(process)


def _ngspice(deck_path, folder, log):
    env = dict(os.environ, OMP_NUM_THREADS="1")
    with open(log, "w") as handle:
        with _RUNNING_LOCK:
            if _STOPPED.is_set():
                raise SpiceError(f"{deck_path}: not started, the step was interrupted")
            process = subprocess.Popen(["ngspice", "-b", deck_path.name], cwd=folder, env=env,
                                       stdout=handle, stderr=subprocess.STDOUT,
                                       start_new_session=True)
            _RUNNING.add(process)
        try:
            return process.wait()
        except BaseException:
            _end(process)
            raise
        finally:
            with _RUNNING_LOCK:
                _RUNNING.discard(process)


def run(deck, folder, outputs, title="deck", cache=True):
    """Runs a deck in its own folder and returns {file: (names, data)}.

    outputs maps each wrdata file name to the grid of swept values that its
    deck asked for (an array of rows), or to None for an unswept file whose
    row count is not fixed. A cached run is reused when its digest matches.
    """
    folder = Path(folder)
    key = digest(deck) if cache else None
    if key:
        hit = _cache_read(key, outputs)
        if hit is not None:
            return hit
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    deck_path = folder / f"{title}.sp"
    deck_path.write_text(deck)
    log = folder / f"{title}.log"
    code = _ngspice(deck_path, folder, log)
    if code != 0:
        raise SpiceError(f"{deck_path}: ngspice exited {code}, see {log}")
    check_log(log)
    results = _outputs(folder, outputs)
    if key:
        _cache_write(key, folder, outputs)
    return results


def _outputs(folder, outputs):
    results = {}
    for name, grid in outputs.items():
        names, data = read_wrdata(folder / name)
        if grid is not None:
            check_grid(folder / name, data, grid)
        results[name] = (names, data)
    return results


# ---- Cache -----------------------------------------------------------------

# An entry is a folder of output files and a stamp named digest, written last,
# that holds the deck's digest and the length and SHA-256 of every output. An
# entry whose stamp is missing, names another digest or another payload is
# discarded, so a file cut short at a line boundary is never read as a result.

def _payload(path):
    data = Path(path).read_bytes()
    return len(data), hashlib.sha256(data).hexdigest()


def _stamp(key, folder, names):
    lines = [key]
    for name in sorted(names):
        length, checksum = _payload(folder / name)
        lines.append(f"{name} {length} {checksum}")
    return "\n".join(lines) + "\n"


def _entry_sound(key, entry, outputs):
    stamp = entry / "digest"
    if not stamp.is_file():
        return False
    lines = stamp.read_text(errors="replace").splitlines()
    if not lines or lines[0].strip() != key:
        return False
    listed = {}
    for line in lines[1:]:
        fields = line.split()
        if len(fields) != 3 or not (fields[1].isascii() and fields[1].isdigit()):
            return False
        listed[fields[0]] = (int(fields[1]), fields[2])
    if set(listed) != set(outputs):
        return False
    for name, (length, checksum) in listed.items():
        path = entry / name
        if not path.is_file() or path.stat().st_size != length or _payload(path) != (length, checksum):
            return False
    return True


def remove(path):
    """Removes a folder, a file or a link, whichever stands at path."""
    path = Path(path)
    if path.is_dir() and not path.is_symlink():
        shutil.rmtree(path, ignore_errors=True)
    else:
        path.unlink(missing_ok=True)


def _cache_read(key, outputs):
    entry = CACHE / key[:2] / key
    if not entry.exists() and not entry.is_symlink():
        return None
    if not entry.is_dir() or not _entry_sound(key, entry, outputs):
        remove(entry)
        return None
    try:
        return _outputs(entry, outputs)
    except SpiceError:
        remove(entry)
        return None


def _cache_write(key, folder, outputs):
    entry = CACHE / key[:2] / key
    # Two processes may run the same deck at once, so each writes a folder of
    # its own and the later one leaves the entry it finds in place.
    partial = entry.with_name(f"{key}.{os.getpid()}.{threading.get_ident()}.partial")
    if partial.exists():
        shutil.rmtree(partial)
    partial.mkdir(parents=True)
    for name in outputs:
        shutil.copy2(folder / name, partial / name)
    (partial / "digest").write_text(_stamp(key, partial, outputs))
    try:
        partial.rename(entry)
    except OSError:
        if entry.is_dir() and (entry / "digest").is_file():
            shutil.rmtree(partial)
            return
        remove(entry)
        partial.rename(entry)
