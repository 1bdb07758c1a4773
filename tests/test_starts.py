# ----------------------------------------------------------------------------
# test_starts.py  Neighbour starts, stall rule and fit file locking
# ----------------------------------------------------------------------------

import subprocess
import sys
import threading
from pathlib import Path

import pytest

from postcorner import extract, fits
from postcorner.spice import SpiceError

FLAVOUR     = "nfet_01v8"

NEIGHBOUR   = {"use": True, "sigma0": 0.3, "budget_1": 30000, "polish_1": 20000}
STALL       = {"tolerance": 1e-4, "patience": 100, "first_bin_tolerance": 3e-3}


def config(**tables):
    return {"neighbour": dict(NEIGHBOUR), "stall": dict(STALL), **tables}


# ---- Neighbour ------------------------------------------------------------------

#   length  shorter
NEIGHBOURS = [
    (0.15,  None),
    (0.18,  0.15),
    (0.25,  0.18),
    (0.50,  0.25),
    (1.00,  0.50),
]


LENGTHS     = [0.15, 0.18, 0.25, 0.50, 1.00]


@pytest.mark.parametrize("length, shorter", NEIGHBOURS)
def test_each_longer_bin_starts_from_the_next_shorter(length, shorter):
    assert extract.neighbour(config(), FLAVOUR, length, LENGTHS) == shorter


@pytest.mark.parametrize("order", [LENGTHS, LENGTHS[::-1]])
def test_the_neighbour_is_the_next_shorter_extracted_length(order):
    extracted = [l for l in order if l in (0.15, 0.50, 1.00)]
    assert extract.neighbour(config(), FLAVOUR, 0.50, extracted) == 0.15
    assert extract.neighbour(config(), FLAVOUR, 1.00, extracted) == 0.50
    assert extract.neighbour(config(), FLAVOUR, 0.15, extracted) is None


@pytest.mark.parametrize("length", [0.15, 0.50])
def test_without_neighbour_starts_every_bin_starts_from_defaults(length):
    table = config(neighbour={**NEIGHBOUR, "use": False})
    assert extract.neighbour(table, FLAVOUR, length, LENGTHS) is None
    assert extract.start_line(None) == extract.DEFAULTS_START


@pytest.mark.parametrize("use", [None, "yes", 1])
def test_a_missing_or_garbled_use_fails(use):
    table = config(neighbour={**NEIGHBOUR, "use": use})
    with pytest.raises(SpiceError, match="'use' no true or false"):
        extract.neighbour(table, FLAVOUR, 0.18, LENGTHS)


@pytest.mark.parametrize("name, value", [("sigma0", 0), ("budget_1", None), ("polish_1", "many"),
                                         ("budget_1", True), ("sigma0", -0.1)])
def test_garbled_neighbour_settings_fail(name, value):
    table = config(neighbour={**NEIGHBOUR, name: value})
    with pytest.raises(SpiceError, match=f"{name} no positive value"):
        extract.neighbour_settings(table)


def test_the_start_line_names_the_neighbour():
    assert "L 0.25 um bin" in extract.start_line(0.25)


# ---- Stall rule ------------------------------------------------------------------

#   stage  shorter  tolerance
STALL_CASES = [
    ("1",   None,    3e-3),
    ("1",   0.15,    1e-4),
    ("1b",  None,    1e-4),
    ("4",   0.50,    1e-4),
]


@pytest.mark.parametrize("stage, shorter, tolerance", STALL_CASES)
def test_only_stage_1_from_defaults_takes_the_first_bin_tolerance(stage, shorter, tolerance):
    assert extract.stall_rule(config(), stage, shorter) == (tolerance, 100)


@pytest.mark.parametrize("name, value", [("tolerance", None), ("first_bin_tolerance", 0.0),
                                         ("tolerance", "small"), ("patience", 0),
                                         ("patience", 2.5), ("patience", True)])
def test_a_missing_or_garbled_stall_rule_fails(name, value):
    table = config(stall={**STALL, name: value})
    with pytest.raises(SpiceError, match=name):
        for stage, shorter in (("1", None), ("1", 0.15)):
            extract.stall_rule(table, stage, shorter)


# ---- Waiting for a neighbour ------------------------------------------------------

@pytest.fixture
def fit_tree(tmp_path, monkeypatch):
    monkeypatch.setattr(fits, "FITS", tmp_path / "fits")
    return tmp_path


def lock():
    return fits.FitLock("tt", FLAVOUR, threading.Lock())


def test_a_recorded_stage_is_returned_at_once(fit_tree):
    fit = {"flavour": FLAVOUR, "corner": "tt",
           "bins": {"0.15": {"stages": {"1": {"values": {"vth0": 0.4}}}}}}
    fits.write_fit(fit, "tt", FLAVOUR)
    stop = threading.Event()
    values = fits.wait_for_stage("tt", FLAVOUR, "0.15", "1", lock(), stop, print, pause=0.01)
    assert values == {"vth0": 0.4}


def test_waiting_ends_with_an_error_when_another_bin_fails(fit_tree):
    stop = threading.Event()
    stop.set()
    with pytest.raises(SpiceError, match="another bin failed while this one waited"):
        fits.wait_for_stage("tt", FLAVOUR, "0.15", "1", lock(), stop, print, pause=0.01)


def test_a_stage_recorded_by_another_thread_ends_the_wait(fit_tree):
    stop = threading.Event()
    guard = threading.Lock()
    claim = fits.Claim("tt", FLAVOUR, "0.18")
    assert claim.take()

    def record():
        with fits.FitLock("tt", FLAVOUR, guard):
            fit = fits.read_fit("tt", FLAVOUR)
            fit["bins"]["0.18"] = {"stages": {"1": {"values": {"u0": 0.03}}}}
            fits.write_fit(fit, "tt", FLAVOUR)

    timer = threading.Timer(0.05, record)
    timer.start()
    try:
        values = fits.wait_for_stage("tt", FLAVOUR, "0.18", "1",
                                     fits.FitLock("tt", FLAVOUR, guard), stop, print,
                                     pause=0.01)
    finally:
        timer.join()
        claim.release()
    assert values == {"u0": 0.03}


def test_waiting_for_a_bin_that_no_run_extracts_fails_at_once(fit_tree):
    stop = threading.Event()
    with pytest.raises(SpiceError, match="no run is extracting that bin"):
        fits.wait_for_stage("tt", FLAVOUR, "0.25", "1", lock(), stop, print, pause=10.0)


def test_a_claimed_bin_cannot_be_claimed_again(fit_tree):
    first, second = fits.Claim("tt", FLAVOUR, "0.50"), fits.Claim("tt", FLAVOUR, "0.50")
    assert first.take()
    try:
        assert not second.take() and second.held_elsewhere()
    finally:
        first.release()
    assert not second.held_elsewhere()


# A run of its own process claims bins of one flavour and holds them until its
# input closes.
HOLDER = """
import sys
from pathlib import Path
from postcorner import fits
fits.FITS = Path(sys.argv[1])
claims = [fits.Claim("tt", sys.argv[2], key) for key in sys.argv[3:]]
print(" ".join(key for key, claim in zip(sys.argv[3:], claims) if claim.take()), flush=True)
sys.stdin.read()
"""


def test_a_run_holds_two_bins_and_another_run_can_claim_only_a_third(fit_tree):
    holder = subprocess.Popen([sys.executable, "-c", HOLDER, str(fit_tree / "fits"),
                               FLAVOUR, "0.15", "0.18"],
                              cwd=Path(__file__).resolve().parent.parent,
                              stdin=subprocess.PIPE, stdout=subprocess.PIPE, text=True)
    try:
        held = holder.stdout.readline().split()
        assert held == ["0.15", "0.18"], f"a run could not claim two bins of one flavour: {held}"
        third = fits.Claim("tt", FLAVOUR, "0.25")
        assert third.take(), "another run could not claim a third bin of the flavour"
        third.release()
        for key in ("0.15", "0.18"):
            assert fits.Claim("tt", FLAVOUR, key).held_elsewhere(), \
                f"another run could claim the {key} um bin that a run holds"
    finally:
        holder.stdin.close()
        holder.wait(timeout=30)
    assert not fits.Claim("tt", FLAVOUR, "0.15").held_elsewhere()
