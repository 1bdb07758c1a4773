# ----------------------------------------------------------------------------
# test_polish.py  Least-squares polish, batched decks and repeatable stages
# ----------------------------------------------------------------------------

import json
import subprocess
import sys
import threading

import numpy as np
import pytest

import postcorner
from postcorner import bsim4, extract, fits, polish, runner, sweep

# Bounded quadratic whose optimum lies outside the unit box in two axes
TARGET      = np.array([1.3, 0.4, -0.2])
OPTIMUM     = np.array([1.0, 0.4, 0.0])
OUTSIDE     = 1e-4                  # how far the start lies outside the box
STEP        = 1e-4
COUNT       = 200


def quadratic(U):
    return (np.asarray(U) - TARGET).T


def counted(function, calls):
    def run(U):
        calls.append(np.array(U))
        return function(U)
    return run


# ---- Start outside the box ---------------------------------------------------

def test_polish_from_just_outside_the_box_reaches_the_bounded_optimum():
    start = np.array([1.0 + OUTSIDE, 0.7, -OUTSIDE])
    result = polish.polish(quadratic, start, COUNT, step=STEP)
    assert result.kept == "polish"
    assert np.allclose(result.u, OPTIMUM, atol=1e-6)
    assert result.loss == pytest.approx(0.3 ** 2 + 0.2 ** 2, rel=1e-9)
    # the start is scored clipped into the box, without a penalty
    assert result.start_loss == pytest.approx(0.3 ** 2 + 0.3 ** 2 + 0.2 ** 2, rel=1e-9)


def test_jacobian_steps_stay_inside_the_box():
    calls = []
    polish.polish(counted(quadratic, calls), np.array([1.0, 0.7, 0.0]), COUNT, step=STEP)
    points = np.concatenate(calls)
    assert points.min() >= 0.0 and points.max() <= 1.0


def test_polish_counts_jacobian_columns_and_keeps_the_best_point():
    calls = []
    result = polish.polish(counted(lambda U: np.vstack([quadratic(U), 10 * quadratic(U)]), calls),
                           np.array([0.9, 0.9, 0.9]), 9, step=STEP)
    assert result.evaluations == sum(len(c) for c in calls) <= 9
    assert result.ended == "count of 9 evaluations"
    assert result.loss <= result.start_loss


def test_polish_count_below_one_jacobian_fails():
    with pytest.raises(ValueError, match="below one Jacobian"):
        polish.polish(quadratic, np.array([0.5, 0.5, 0.5]), 4, step=STEP)


# ---- Failed candidates ---------------------------------------------------------

def failing_column(parameter, spare_quarter=False, start=0.5):
    """Residuals that fail wherever parameter moves from start, unless it
    moves by a quarter step when spare_quarter is set."""
    def run(U):
        R = quadratic(U).astype(float)
        moved = np.abs(np.asarray(U)[:, parameter] - start)
        bad = moved > 1e-12
        if spare_quarter:
            bad &= ~np.isclose(moved, STEP / 4, rtol=1e-6)
        R[:, bad] = np.nan
        return R
    return run


def test_jacobian_with_a_failed_candidate_ends_the_polish_and_keeps_the_start():
    start = np.array([0.5, 0.5, 0.5])
    result = polish.polish(failing_column(1), start, COUNT, step=STEP)
    assert result.kept == "cmaes"
    assert result.ended.startswith("failed candidate: the Jacobian column of parameter 1")
    assert np.array_equal(result.u, start)
    assert result.loss == result.start_loss


def test_jacobian_candidate_retried_at_a_quarter_step_goes_on():
    result = polish.polish(failing_column(1, spare_quarter=True), np.array([0.5, 0.5, 0.5]),
                           COUNT, step=STEP)
    assert result.jacobians >= 1
    assert result.kept == "polish" and result.loss < result.start_loss


def test_failed_trial_point_shrinks_the_step_and_the_polish_goes_on():
    # runs fail past 0.6 in the first parameter, whose optimum lies beyond it
    def run(U):
        R = quadratic(U).astype(float)
        R[:, np.asarray(U)[:, 0] > 0.6] = np.nan
        return R
    result = polish.polish(run, np.array([0.1, 0.9, 0.9]), COUNT, step=STEP)
    assert result.kept == "polish"
    assert 0.5 < result.u[0] <= 0.6
    assert result.loss < 0.5 * result.start_loss


def test_failed_start_point_keeps_the_cmaes_result():
    result = polish.polish(lambda U: np.full((3, len(U)), np.nan), np.array([0.5, 0.5, 0.5]),
                           COUNT, step=STEP)
    assert result.kept == "cmaes" and result.ended.endswith("the start point failed")


# ---- Batched decks -------------------------------------------------------------

GENERATION  = 15                    # lambda of stage 1 (44 parameters)
SPREAD      = 0.1                   # share of the unit box around the defaults


@pytest.fixture(scope="module")
def nfet_table():
    dev = sweep.device("nfet_01v8", 0.15)
    return dev, sweep.read_sweep("tt", dev)


def stage_one_candidates(dev):
    names = [p.name for g in extract.STAGES["1"]["groups"] for p in bsim4.group(g)
             if p.name not in extract.STAGES["1"].get("keep", ())]
    lower, upper = zip(*(bsim4.BY_NAME[n].bounds(dev.type, dev.oxide) for n in names))
    bounds = extract.cmaes.Bounds(lower, upper)
    start = bounds.to_unit([bsim4.BY_NAME[n].default(dev.type) for n in names])
    rng = np.random.default_rng(14)
    units = np.clip(start + SPREAD * rng.standard_normal((GENERATION, len(names))), 0, 1)
    return bounds.from_unit(units)


def test_one_generation_as_one_deck_and_as_single_decks_gives_equal_losses(nfet_table, tmp_path,
                                                                            monkeypatch):
    monkeypatch.setattr(runner, "RUNS", tmp_path / "runs")
    dev, table = nfet_table
    config = {"deck_size": GENERATION, "stage1_cgg": extract.load_config()["stage1_cgg"]}
    X = stage_one_candidates(dev)
    losses = {}
    with runner.Pool(2) as pool:
        for size in (GENERATION, 1):
            names, _, _, evaluate = extract.stage_setup(dev, table, "1", {"stages": {}}, pool,
                                                        print, {**config, "deck_size": size})
            assert len(evaluate.decks(X)) == (1 if size == GENERATION else GENERATION)
            losses[size] = evaluate(X)
    assert np.all(np.isfinite(losses[1]))
    assert len(set(losses[1])) == GENERATION
    assert np.array_equal(losses[GENERATION], losses[1])


def test_deck_split_depends_on_the_candidates_only():
    evaluate = extract.Evaluator(None, "1", None, {}, [], None, print, deck_size=64)
    assert [len(d) for d in evaluate.decks(np.zeros((15, 2)))] == [15]
    assert [len(d) for d in evaluate.decks(np.zeros((65, 2)))] == [33, 32]
    assert [len(d) for d in evaluate.decks(np.zeros((128, 2)))] == [64, 64]


# ---- Repeatable stage on any worker count ------------------------------------------

# CMA-ES count of the repeated stage (two generations) and its polish
SHORT       = {stage: 14 for stage in fits.ORDER}
SHORT_POLISH = {stage: 8 for stage in fits.ORDER}


def repeat_stage(tmp_path, workers, monkeypatch):
    """Stage 3b of nfet_01v8 L 0.15 on top of the committed stages 1 to 3."""
    folder = tmp_path / f"fits{workers}"
    committed = fits.read_fit("tt", "nfet_01v8")
    bin_fit = committed["bins"]["0.15"]
    kept = {s: bin_fit["stages"][s] for s in ("1", "1b", "2", "3")}
    fit = {**committed, "bins": {"0.15": {"start": bin_fit["start"], "stages": kept}}}
    (folder / "tt").mkdir(parents=True)
    (folder / "tt" / "nfet_01v8.json").write_text(json.dumps(fit))
    monkeypatch.setattr(fits, "FITS", folder)
    monkeypatch.setattr(fits, "ORDER", ("1", "1b", "2", "3", "3b"))
    monkeypatch.setattr(runner, "RUNS", tmp_path / f"runs{workers}")
    config = {**extract.load_config(), "budget": SHORT, "polish": SHORT_POLISH}
    with runner.Pool(workers) as pool:
        extract.extract_bin("tt", "nfet_01v8", 0.15, pool, config, "test run", threading.Lock())
    bin_fit = fits.read_fit("tt", "nfet_01v8")["bins"]["0.15"]
    card = bsim4.model_card("pc_nfet_01v8.1", "n", fits.fitted_values(bin_fit))
    return bin_fit["stages"]["3b"], card


def test_rerun_with_the_same_seed_gives_the_same_card_on_one_and_eight_workers(tmp_path,
                                                                               monkeypatch):
    one, card_one = repeat_stage(tmp_path, 1, monkeypatch)
    eight, card_eight = repeat_stage(tmp_path, 8, monkeypatch)
    assert one["values"] == eight["values"]
    assert one["cmaes"]["evaluations"] == 14 and one["polish"]["evaluations"] <= 8
    assert card_one == card_eight


# ---- Threads -----------------------------------------------------------------

def test_package_sets_one_thread_before_numpy_is_imported():
    probe = ("import os, sys; import postcorner; "
             "assert 'numpy' not in sys.modules, 'numpy was imported first'; "
             "print(' '.join(os.environ[name] for name in postcorner.THREAD_VARIABLES))")
    environment = {"PATH": "/usr/bin:/bin", "OPENBLAS_NUM_THREADS": "8", "OMP_NUM_THREADS": "8"}
    done = subprocess.run([sys.executable, "-c", probe], capture_output=True, text=True,
                          cwd=extract.ROOT, env=environment, check=False)
    assert done.returncode == 0, done.stderr
    assert done.stdout.split() == ["1"] * len(postcorner.THREAD_VARIABLES)


# ---- Counts --------------------------------------------------------------------

def test_counts_of_a_flavour_take_its_own_table_first():
    config = {"budget": {**SHORT, "1": 160000, "nfet_01v8": {"1": 240000}}}
    assert extract.counts(config, "budget", "nfet_01v8")["1"] == 240000
    assert extract.counts(config, "budget", "pfet_01v8_hvt")["1"] == 160000
    assert extract.counts(config, "budget", "nfet_01v8")["4"] == 14


@pytest.mark.parametrize("value", [0, -5, 1.5, "many", True, None])
def test_a_missing_or_garbled_count_fails(value):
    table = {**SHORT, "2": value}
    if value is None:
        del table["2"]
    with pytest.raises(extract.SpiceError, match="stage 2 of nfet_01v8 no positive count"):
        extract.counts({"budget": table}, "budget", "nfet_01v8")


@pytest.mark.parametrize("config, stage, size", [
    ({"deck_size": 64}, "3", 64),
    ({"deck_size": {"default": 64, "3": 1}}, "3", 1),
    ({"deck_size": {"default": 64, "3": 1}}, "4", 64),
])
def test_deck_size_of_a_stage(config, stage, size):
    assert extract.deck_size(config, stage) == size


@pytest.mark.parametrize("value", [0, {"3": 1}, "64", None])
def test_a_missing_or_garbled_deck_size_fails(value):
    with pytest.raises(extract.SpiceError, match="no positive deck size for stage 4"):
        extract.deck_size({"deck_size": value}, "4")
