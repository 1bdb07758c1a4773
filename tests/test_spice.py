# ----------------------------------------------------------------------------
# test_spice.py  Deck rendering, ngspice runs, output checks and run cache
# ----------------------------------------------------------------------------

import hashlib
import re
import shutil
from pathlib import Path

import numpy as np
import pytest

from postcorner import spice
from postcorner.spice import SpiceError

CASES       = Path(__file__).parent / "cases"
SWEEP_FILE  = CASES / "dc_sweep.dat"        # ngspice 45 wrdata of DIVIDER with v(a) v(b)
SWEEP_GRID  = np.array([[0.0], [0.25], [0.5], [0.75], [1.0]])
TOLERANCE   = 1e-9                          # check_grid default, times max(1, |grid|)

DIVIDER = """* postcorner test divider
v1 a 0 0
r1 a b 1k
r2 b 0 1k
.control
set wr_singlescale
set wr_vecnames
dc v1 0 1 0.25
wrdata sweep.dat v(b)
$tail
.endc
.end
"""

# The first sweep converges. In the second the B-source asks for v(b)^2 + v(b) = -va,
# which has no real root past va = 0.25, so the sweep stops after three points.
ABORTING = """* postcorner test of an analysis aborting partway
va a 0 0
r1 b 0 1
b1 b 0 i=v(b)*v(b)+v(a)
.control
set wr_singlescale
set wr_vecnames
dc va 0 0.2 0.1
wrdata one.dat v(b)
dc va 0 1 0.1
wrdata two.dat v(b)
.endc
.end
"""


def divider(tail=""):
    return DIVIDER.replace("$tail", tail)


@pytest.fixture
def cache(tmp_path, monkeypatch):
    folder = tmp_path / "cache"
    monkeypatch.setattr(spice, "CACHE", folder)
    return folder


def entries(folder):
    return sorted(p for p in folder.glob("*/*") if p.is_dir()) if folder.exists() else []


def rewritten(tmp_path, name, edit):
    path = tmp_path / name
    path.write_text(edit(SWEEP_FILE.read_text()))
    return path


# ---- Decks -----------------------------------------------------------------

def test_render_fills_every_placeholder():
    deck = spice.render("iv.sp", options="* options", models="* models",
                        circuit="* circuit", control="* control")
    assert "$" not in deck
    assert deck.splitlines()[0] == "* postcorner I-V sweep"
    assert "* models" in deck and "* control" in deck


def test_render_without_a_value_fails():
    with pytest.raises(SpiceError, match="control"):
        spice.render("iv.sp", options="", models="", circuit="")


def test_render_of_an_unknown_template_fails():
    with pytest.raises(SpiceError, match="does not exist"):
        spice.render("nodeck.sp")


# ---- Tool ------------------------------------------------------------------

def test_ngspice_version_is_read():
    assert "ngspice-45" in spice.ngspice_version()


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    spice.ngspice_version.cache_clear()
    try:
        with pytest.raises(SpiceError, match="not on PATH"):
            spice.ngspice_version()
        with pytest.raises(SpiceError, match="not on PATH"):
            spice.run(divider(), tmp_path / "run", {"sweep.dat": SWEEP_GRID})
    finally:
        spice.ngspice_version.cache_clear()


# ---- Output files ----------------------------------------------------------

def test_read_wrdata_of_an_ngspice_file():
    names, data = spice.read_wrdata(SWEEP_FILE)
    assert names == ["v-sweep", "v(a)", "v(b)"]
    assert data.shape == (5, 3)
    assert np.array_equal(data[:, 2], data[:, 0] / 2)


def test_last_line_missing_a_field_fails(tmp_path):
    path = rewritten(tmp_path, "cut.dat", lambda t: t.rstrip().rsplit(" ", 1)[0] + "\n")
    with pytest.raises(SpiceError, match=re.escape(f"{path}:6: 2 fields, expected 3")):
        spice.read_wrdata(path)


def test_last_line_cut_inside_a_number_fails(tmp_path):
    # The cut leaves 5.00000000, which still parses, so only the missing newline shows it
    path = rewritten(tmp_path, "cut.dat", lambda t: t.rstrip()[:-4])
    with pytest.raises(SpiceError, match="last line is cut short"):
        spice.read_wrdata(path)


def test_garbled_field_names_file_and_line(tmp_path):
    path = rewritten(tmp_path, "garbled.dat", lambda t: t.replace("2.50000000e-01 ", "2.5O000000e-01 ", 1))
    with pytest.raises(SpiceError, match=re.escape(f"{path}:3: unparsed line")):
        spice.read_wrdata(path)


def test_value_that_is_not_finite_fails(tmp_path):
    path = rewritten(tmp_path, "nan.dat", lambda t: t.replace("3.75000000e-01", "nan"))
    with pytest.raises(SpiceError, match="not finite"):
        spice.read_wrdata(path)


def test_empty_or_missing_output_fails(tmp_path):
    empty = tmp_path / "empty.dat"
    empty.write_text("")
    with pytest.raises(SpiceError, match="empty"):
        spice.read_wrdata(empty)
    with pytest.raises(SpiceError, match="was not written"):
        spice.read_wrdata(tmp_path / "absent.dat")


def test_grid_of_matching_rows_passes():
    names, data = spice.read_wrdata(SWEEP_FILE)
    assert spice.check_grid(SWEEP_FILE, data, SWEEP_GRID) is data


def test_fewer_rows_than_the_grid_fails(tmp_path):
    path = rewritten(tmp_path, "short.dat", lambda t: "".join(t.splitlines(True)[:-1]))
    names, data = spice.read_wrdata(path)
    with pytest.raises(SpiceError, match="4 rows, the deck asked for 5"):
        spice.check_grid(path, data, SWEEP_GRID)


def test_wrong_swept_value_names_its_row(tmp_path):
    path = rewritten(tmp_path, "moved.dat", lambda t: t.replace(" 5.00000000e-01  5", " 6.00000000e-01  5"))
    names, data = spice.read_wrdata(path)
    with pytest.raises(SpiceError, match="at row 3"):
        spice.check_grid(path, data, SWEEP_GRID)


def test_swept_value_just_past_the_tolerance_fails():
    names, data = spice.read_wrdata(SWEEP_FILE)
    inside, outside = data.copy(), data.copy()
    inside[2, 0] += 0.5 * TOLERANCE
    outside[2, 0] += 2.0 * TOLERANCE
    spice.check_grid(SWEEP_FILE, inside, SWEEP_GRID)
    with pytest.raises(SpiceError, match="at row 3"):
        spice.check_grid(SWEEP_FILE, outside, SWEEP_GRID)


# ---- Logs ------------------------------------------------------------------

# Lines as ngspice 45 prints them when an analysis fails
ABORT_LINES = [
    'doAnalyses: DC:  Timestep too small;  va = 0.3: trouble with node "b"',
    "dc simulation(s) aborted",
    "Error: Transient op failed, timestep too small",
    "ERROR: fatal error in ngspice, exit(1)",
]


@pytest.mark.parametrize("line", ABORT_LINES)
def test_log_with_an_abort_message_fails(tmp_path, line):
    log = tmp_path / "deck.log"
    log.write_text(f"\nCircuit: * deck\n\nNo. of Data Rows : 3\n{line}\n\nNo. of Data Rows : 79\n")
    with pytest.raises(SpiceError, match=re.escape(f"{log}:5: ngspice reports")):
        spice.check_log(log)


def test_missing_log_fails(tmp_path):
    with pytest.raises((SpiceError, OSError)):
        spice.check_log(tmp_path / "absent.log")


# ---- Runs ------------------------------------------------------------------

def test_run_returns_the_divider_values(tmp_path, cache):
    results = spice.run(divider(), tmp_path / "run", {"sweep.dat": SWEEP_GRID}, title="divider")
    names, data = results["sweep.dat"]
    assert names == ["v-sweep", "v(b)"]
    assert np.allclose(data[:, 1], SWEEP_GRID[:, 0] / 2, rtol=0, atol=1e-12)
    spice.check_log(tmp_path / "run" / "divider.log")


def test_analysis_aborting_partway_stops_the_run(tmp_path, cache):
    folder = tmp_path / "run"
    log = folder / "abort.log"
    outputs = {"one.dat": np.array([[0.0], [0.1], [0.2]]),
               "two.dat": np.round(np.arange(11) * 0.1, 9).reshape(-1, 1)}
    with pytest.raises(SpiceError, match=re.escape(str(log))):
        spice.run(ABORTING, folder, outputs, title="abort")

    assert "No. of Data Rows : 3" in log.read_text()
    with pytest.raises(SpiceError, match="timestep too small"):
        spice.check_log(log)
    with pytest.raises(SpiceError):
        names, data = spice.read_wrdata(folder / "two.dat")
        spice.check_grid(folder / "two.dat", data, outputs["two.dat"])
    assert entries(cache) == []


def test_nonzero_exit_fails_with_good_outputs(tmp_path, cache):
    folder = tmp_path / "run"
    with pytest.raises(SpiceError, match=re.escape(f"ngspice exited 3, see {folder / 'quit.log'}")):
        spice.run(divider("quit 3"), folder, {"sweep.dat": SWEEP_GRID}, title="quit")
    spice.check_log(folder / "quit.log")
    spice.check_grid(folder / "sweep.dat", spice.read_wrdata(folder / "sweep.dat")[1], SWEEP_GRID)


def test_output_the_deck_never_wrote_fails(tmp_path, cache):
    with pytest.raises(SpiceError, match="other.dat was not written"):
        spice.run(divider(), tmp_path / "run", {"sweep.dat": SWEEP_GRID, "other.dat": None})


# ---- Cache -----------------------------------------------------------------

def test_cache_lives_in_build():
    assert spice.CACHE == spice.ROOT / "build" / "cache"


def test_second_run_is_served_from_the_cache(tmp_path, cache, monkeypatch):
    folder = tmp_path / "run"
    first = spice.run(divider(), folder, {"sweep.dat": SWEEP_GRID})
    shutil.rmtree(folder)

    def no_ngspice(*args, **kwargs):
        raise AssertionError("ngspice was started for a cached deck")

    monkeypatch.setattr(spice.subprocess, "Popen", no_ngspice)
    second = spice.run(divider(), folder, {"sweep.dat": SWEEP_GRID})
    assert not folder.exists()
    assert np.array_equal(first["sweep.dat"][1], second["sweep.dat"][1])
    assert len(entries(cache)) == 1


def test_entry_with_another_digest_is_discarded_and_rerun(tmp_path, cache):
    folder = tmp_path / "run"
    spice.run(divider(), folder, {"sweep.dat": SWEEP_GRID})
    key = spice.digest(divider())
    stamp = cache / key[:2] / key / "digest"
    stamp.write_text("0" * 64 + "\n")
    shutil.rmtree(folder)

    spice.run(divider(), folder, {"sweep.dat": SWEEP_GRID})
    assert (folder / "deck.log").is_file()
    assert stamp.read_text().splitlines()[0] == key


def test_entry_with_a_cut_output_is_discarded_and_rerun(tmp_path, cache):
    folder = tmp_path / "run"
    spice.run(divider(), folder, {"sweep.dat": SWEEP_GRID})
    key = spice.digest(divider())
    stored = cache / key[:2] / key / "sweep.dat"
    stored.write_text(stored.read_text()[:-20])
    shutil.rmtree(folder)

    results = spice.run(divider(), folder, {"sweep.dat": SWEEP_GRID})
    assert (folder / "deck.log").is_file()
    assert results["sweep.dat"][1].shape == (5, 2)
    spice.read_wrdata(stored)


TRANSIENT = """* postcorner test transient
v1 a 0 pwl(0 0 1n 0 2n 1)
r1 a b 1k
c1 b 0 1p
.control
set wr_singlescale
set wr_vecnames
tran 10p 6n
wrdata tran.dat v(b)
.endc
.end
"""

ENTRY_DECKS = {"sweep": (divider(), "sweep.dat", SWEEP_GRID), "transient": (TRANSIENT, "tran.dat", None)}


def cut(text, at_line_boundary):
    """The first half of a file, ending just after a newline or inside a number."""
    middle = text.index("\n", len(text) // 2) + 1
    return text[:middle] if at_line_boundary else text[:middle + 5]


@pytest.mark.parametrize("at_line_boundary", [True, False], ids=["line_boundary", "mid_line"])
@pytest.mark.parametrize("kind", ["sweep", "transient"])
def test_entry_cut_short_is_discarded_and_rerun(tmp_path, cache, kind, at_line_boundary):
    deck, name, grid = ENTRY_DECKS[kind]
    folder = tmp_path / "run"
    first = spice.run(deck, folder, {name: grid})
    key = spice.digest(deck)
    stored = cache / key[:2] / key / name
    whole = stored.read_text()
    stored.write_text(cut(whole, at_line_boundary))
    shutil.rmtree(folder)

    second = spice.run(deck, folder, {name: grid})
    assert (folder / "deck.log").is_file(), "a cut cache entry was read as a result"
    assert np.array_equal(first[name][1], second[name][1])
    assert stored.read_text() == whole


def test_entry_with_a_changed_value_of_the_same_length_is_discarded_and_rerun(tmp_path, cache):
    deck, name, grid = ENTRY_DECKS["transient"]
    folder = tmp_path / "run"
    first = spice.run(deck, folder, {name: grid})
    key = spice.digest(deck)
    stored = cache / key[:2] / key / name
    whole = stored.read_text()
    last = whole.rstrip().rsplit(None, 1)[1]
    changed = last[:-1] + ("1" if last[-1] != "1" else "2")
    stored.write_text(whole[: whole.rindex(last)] + changed + whole[whole.rindex(last) + len(last):])
    assert stored.stat().st_size == len(whole)
    shutil.rmtree(folder)

    second = spice.run(deck, folder, {name: grid})
    assert (folder / "deck.log").is_file()
    assert np.array_equal(first[name][1], second[name][1])


def test_entry_stamp_lists_the_length_and_checksum_of_each_output(tmp_path, cache):
    spice.run(divider(), tmp_path / "run", {"sweep.dat": SWEEP_GRID})
    key = spice.digest(divider())
    entry = cache / key[:2] / key
    data = (entry / "sweep.dat").read_bytes()
    assert (entry / "digest").read_text().splitlines() == [
        key, f"sweep.dat {len(data)} {hashlib.sha256(data).hexdigest()}"]


def test_entry_without_its_payload_line_is_discarded_and_rerun(tmp_path, cache):
    folder = tmp_path / "run"
    spice.run(divider(), folder, {"sweep.dat": SWEEP_GRID})
    key = spice.digest(divider())
    stamp = cache / key[:2] / key / "digest"
    stamp.write_text(key + "\n")
    shutil.rmtree(folder)

    spice.run(divider(), folder, {"sweep.dat": SWEEP_GRID})
    assert (folder / "deck.log").is_file()
    assert len(stamp.read_text().splitlines()) == 2


def test_entry_whose_length_is_no_ascii_number_is_discarded_and_rerun(tmp_path, cache):
    folder = tmp_path / "run"
    spice.run(divider(), folder, {"sweep.dat": SWEEP_GRID})
    key = spice.digest(divider())
    stamp = cache / key[:2] / key / "digest"
    name, length, checksum = stamp.read_text().splitlines()[1].split()
    stamp.write_text(f"{key}\n{name} \u00b2{length[1:]} {checksum}\n")
    shutil.rmtree(folder)

    spice.run(divider(), folder, {"sweep.dat": SWEEP_GRID})
    assert (folder / "deck.log").is_file()
    assert stamp.read_text().splitlines()[1].split()[1] == length


def test_entry_that_is_a_plain_file_is_replaced_and_rerun(tmp_path, cache):
    folder = tmp_path / "run"
    key = spice.digest(divider())
    entry = cache / key[:2] / key
    entry.parent.mkdir(parents=True)
    entry.write_text("not an entry\n")

    spice.run(divider(), folder, {"sweep.dat": SWEEP_GRID})
    assert (folder / "deck.log").is_file()
    assert (entry / "digest").is_file()
    assert [p.name for p in entry.parent.iterdir()] == [key]


def test_failed_run_leaves_no_entry(tmp_path, cache):
    with pytest.raises(SpiceError):
        spice.run(divider("quit 3"), tmp_path / "run", {"sweep.dat": SWEEP_GRID})
    key = spice.digest(divider("quit 3"))
    assert not (cache / key[:2] / key).exists()
    assert entries(cache) == []


def test_changed_include_changes_the_digest(tmp_path):
    inner = tmp_path / "inner.sp"
    outer = tmp_path / "outer.sp"
    inner.write_text("r9 b 0 1k\n")
    outer.write_text(".include inner.sp\n")
    deck = divider().replace("r2 b 0 1k", f".include {outer}")

    first = spice.digest(deck)
    inner.write_text("r9 b 0 2k\n")
    changed = spice.digest(deck)
    inner.write_text("r9 b 0 1k\n")
    assert changed != first
    assert spice.digest(deck) == first


def test_digest_changes_with_the_ngspice_version(monkeypatch):
    digests = []
    for version in ("ngspice-44 : Circuit level simulation program",
                    "ngspice-45 : Circuit level simulation program",
                    "ngspice-45 : Circuit level simulation program"):
        monkeypatch.setattr(spice, "ngspice_version", lambda version=version: version)
        digests.append(spice.digest(divider()))
    assert digests[0] != digests[1], "the digest does not change with the ngspice version"
    assert digests[1] == digests[2]


def test_missing_include_fails(tmp_path):
    deck = divider().replace("r2 b 0 1k", f".include {tmp_path / 'absent.sp'}")
    with pytest.raises(SpiceError, match="absent.sp does not exist"):
        spice.digest(deck)
