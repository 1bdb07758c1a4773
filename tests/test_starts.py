# ----------------------------------------------------------------------------
# test_starts.py  Neighbour starts, stall rule and fit file locking
# ----------------------------------------------------------------------------

import subprocess
import sys
import threading
from pathlib import Path

import numpy as np
import pytest

from postcorner import bsim4, cmaes, extract, fits, sweep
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


# ---- Start from a bin's earlier fit -------------------------------------------

RESTART = {"restart": {"sigma0": 0.03, "budget_1": 30000, "polish_1": 20000,
                       "pfet_01v8_hvt": {"sigma0": 0.1, "budget_1": 60000}}}


def test_restart_settings_take_a_flavour_table_over_the_common_one():
    assert extract.restart_settings(RESTART, "nfet_01v8") == \
        {"sigma0": 0.03, "budget_1": 30000, "polish_1": 20000}
    assert extract.restart_settings(RESTART, "pfet_01v8_hvt") == \
        {"sigma0": 0.1, "budget_1": 60000, "polish_1": 20000}


@pytest.mark.parametrize("config, message", [
    ({},                                                          "gives sigma0 no positive"),
    ({"restart": {"sigma0": 0.1, "budget_1": 0, "polish_1": 1}},  "gives budget_1 no positive"),
    ({"restart": {"sigma0": 0.1, "budget_1": 1, "polish_1": True}}, "gives polish_1 no positive"),
    ({"restart": {"sigma0": 0.1, "budget_1": 1, "polish_1": 1, "nfet_01v8": 3}}, "is no table"),
])
def test_restart_settings_missing_or_garbled_fail(config, message):
    with pytest.raises(SpiceError, match=message):
        extract.restart_settings(config, "nfet_01v8")


def test_restart_start_takes_the_values_in_the_order_of_the_names():
    start = extract.restart_start({"start_values": {"vth0": 0.4, "k1": 0.5}}, ["k1", "vth0"], "0.15")
    assert list(start) == [0.5, 0.4]
    assert extract.restart_start({"stages": {}}, ["k1"], "0.15") is None


@pytest.mark.parametrize("values, message", [
    ({"vth0": 0.4},                 "give no value of k1"),
    ({"vth0": 0.4, "k1": "0.5"},    "give no value of k1"),
    ({"vth0": 0.4, "k1": True},     "give no value of k1"),
    ([0.4, 0.5],                    "is no table of values"),
])
def test_restart_start_missing_or_garbled_fails(values, message):
    with pytest.raises(SpiceError, match=message):
        extract.restart_start({"start_values": values}, ["vth0", "k1"], "0.15")


def test_restart_stage_1_keeps_the_stall_tolerance_of_a_later_stage():
    config = {"stall": {"tolerance": 1e-4, "patience": 100, "first_bin_tolerance": 3e-3}}
    assert extract.stall_rule(config, "1", None) == (3e-3, 100)
    assert extract.stall_rule(config, "1", None, restarted=True) == (1e-4, 100)


# ---- Oxide bounds -------------------------------------------------------------

@pytest.mark.parametrize("oxide, bounds", [("1v8", (2e-9, 8e-9)), ("5v0", (8e-9, 16e-9))])
def test_toxe_bounds_follow_the_oxide_class(oxide, bounds):
    assert bsim4.BY_NAME["toxe"].bounds("n", oxide) == bounds
    assert bsim4.BY_NAME["toxe"].bounds("p", oxide) == bounds
    assert bsim4.BY_NAME["vth0"].bounds("n", oxide) == bsim4.BY_NAME["vth0"].bounds("n", "1v8")


def test_toxe_on_a_bound_is_judged_in_its_own_class():
    assert bsim4.on_bound({"toxe": 8e-9}, "n", "1v8") == ["toxe"]
    assert bsim4.on_bound({"toxe": 8e-9}, "n", "5v0") == ["toxe"]
    assert bsim4.on_bound({"toxe": 10e-9}, "n", "5v0") == []
    assert bsim4.on_bound({"toxe": 4e-9}, "n", "1v8") == []


def test_unknown_oxide_class_fails():
    with pytest.raises(KeyError, match="nokit"):
        bsim4.BY_NAME["toxe"].bounds("n", "nokit")


def test_every_flavour_has_an_oxide_class_of_its_rating():
    config = sweep.load_config()
    for name, table in config["flavour"].items():
        assert table["oxide"] == ("5v0" if table["vmax"] > 2 else "1v8"), name


# ---- Seed and held values of a restarted stage 1 -------------------------------

class Quadratic:
    """A stand-in evaluator whose residuals are the distance of three
    parameters from a target, counted like the product's."""

    def __init__(self, target):
        self.target = np.asarray(target, dtype=float)
        self.busy, self.evaluations = 0.0, 0

    def residuals(self, X):
        self.evaluations += len(X)
        return (np.asarray(X)[:, :3] - self.target[None, :]).T


SEED_CONFIG = {"restart": {"seed": ["vth0", "k1", "k2"], "seed_polish": 400},
               "polish_step": 1e-4, "polish_scale": 1}


def test_seed_moves_its_parameters_alone_to_the_least_loss():
    names = ["vth0", "k1", "k2", "u0"]
    bounds = cmaes.Bounds([-1.3, 0.1, -0.3, 2e-3], [-0.2, 1.5, 0.3, 0.05])
    start = np.array([-0.54, 0.40, -0.016, 0.011])
    seeded, record = extract.seed(names, start, bounds, Quadratic([-0.33, 0.72, -0.156]),
                                  SEED_CONFIG, lambda line: None)
    np.testing.assert_allclose(seeded[:3], [-0.33, 0.72, -0.156], atol=1e-6)
    assert seeded[3] == pytest.approx(0.011, rel=1e-12)
    assert record["names"] == ["vth0", "k1", "k2"]
    assert record["start"]["k1"] == pytest.approx(0.40)
    assert record["values"]["k1"] == pytest.approx(0.72, abs=1e-6)


def test_seed_of_a_parameter_that_stage_1_does_not_free_fails():
    with pytest.raises(SpiceError, match="seed parameters k2 are not freed"):
        extract.seed(["vth0", "k1"], np.array([-0.5, 0.4]),
                     cmaes.Bounds([-1.3, 0.1], [-0.2, 1.5]), Quadratic([0, 0, 0]),
                     SEED_CONFIG, lambda line: None)


@pytest.mark.parametrize("table, message", [
    ({},                                          "gives seed no list"),
    ({"seed": [], "seed_polish": 400},            "gives seed no list"),
    ({"seed": ["vth0", 3], "seed_polish": 400},   "gives seed no list"),
    ({"seed": ["vth0"], "seed_polish": 0},        "gives seed_polish no positive count"),
    ({"seed": ["vth0"], "seed_polish": 4.5},      "gives seed_polish no positive count"),
])
def test_seed_settings_missing_or_garbled_fail(table, message):
    with pytest.raises(SpiceError, match=message):
        extract.seed_settings({"restart": table})


KEPT = extract.STAGES["1"]["keep"]


def test_restarted_stage_1_holds_the_kept_cv_terms_at_the_earlier_fit():
    values = {n: 0.5 for n in KEPT}
    held = extract.held_values({"stages": {}, "start_values": {**values, "vth0": 0.4}}, "1",
                               extract.STAGES["1"])
    assert held == values


def test_a_later_stage_takes_a_held_value_only_where_no_stage_fitted_it():
    bin_fit = {"stages": {"1": {"values": {"vth0": 0.4}, "held": {"cgdl": 1e-10, "noff": 2.0}},
                          "3": {"values": {"cgdl": 3e-10}}}}
    held = extract.held_values(bin_fit, "3b", extract.STAGES["3b"])
    assert held == {"cgdl": 1e-10, "noff": 2.0}
    fixed = {**held, **fits.fitted_values(bin_fit)}
    assert fixed["cgdl"] == 3e-10 and fixed["noff"] == 2.0


def test_stage_1_from_defaults_holds_nothing():
    assert extract.held_values({"stages": {}}, "1", extract.STAGES["1"]) == {}


# ---- Polish start of a seeded stage -------------------------------------------

class Bowl:
    """A stand-in evaluator of the product's interface: the distance of every
    parameter from a target, counted and timed like the product's."""

    def __init__(self, target):
        self.target = np.asarray(target, dtype=float)
        self.busy, self.evaluations, self.failed = 0.0, 0, 0

    def residuals(self, X):
        self.evaluations += len(X)
        return (np.asarray(X) - self.target[None, :]).T

    def __call__(self, X):
        return np.sum(self.residuals(X) ** 2, axis=0)

    def cost(self):
        return 0.0, 0.0


STAGE_CONFIG = {"polish_step": 1e-4, "polish_scale": 1}


@pytest.mark.parametrize("keep_start, source", [(True, "start"), (False, None)])
def test_a_seeded_stage_polishes_from_its_start_when_no_sample_is_better(keep_start, source):
    names = ["vth0", "k1", "k2", "u0"]
    bounds = cmaes.Bounds([0.2, 0.1, -0.3, 5e-3], [1.1, 1.5, 0.3, 0.1])
    target = np.array([0.45, 0.6, 0.02, 0.03])
    record = extract.search_stage(nfet_device(), "tt", "1", names, target.copy(),
                                  bounds, Bowl(target), STAGE_CONFIG, 40, 6, 0.3, 1e-4, 100, 7,
                                  "case run", lambda line: None, keep_start=keep_start)
    assert record["cmaes"].get("polish_from") == source
    if keep_start:
        assert record["cmaes"]["start_loss"] < 1e-30
        assert record["loss"] < 1e-30
    else:
        assert "start_loss" not in record["cmaes"]
        assert record["loss"] > 1e-12


def nfet_device():
    return sweep.device("nfet_01v8", 0.15)
