# ----------------------------------------------------------------------------
# test_cmaes.py  Convergence, repeatability and limits of the search
# ----------------------------------------------------------------------------

from concurrent.futures import ThreadPoolExecutor

import numpy as np
import pytest

from postcorner.cmaes import (Bounds, Result, StageFailed, _Strategy, minimise,
                              population_size, ranking, seed_for)

# ---- Benchmarks ----------------------------------------------------------------
# Dimension, target loss and evaluation count of each benchmark, from a start of
# 2.0 in every coordinate in the box [-5, 5]^n. With SEED the targets were
# reached after 1320 (sphere), 3870 (ellipsoid) and 3537 (Rosenbrock)
# evaluations, and over seeds 0 to 29 after at most 1620, 4710 and 6597.

SEED = 20240611
SPHERE_N, SPHERE_TARGET, SPHERE_BUDGET = 10, 1e-8, 6000
ELLIPSOID_N, ELLIPSOID_COND, ELLIPSOID_TARGET, ELLIPSOID_BUDGET = 10, 1e4, 1e-8, 10000
ROSENBROCK_N, ROSENBROCK_TARGET, ROSENBROCK_BUDGET = 6, 1e-8, 15000
START, BOX = 2.0, 5.0


def sphere(X):
    return np.sum(np.asarray(X) ** 2, axis=1)


_ROTATION = np.linalg.qr(np.random.default_rng(7).standard_normal((ELLIPSOID_N, ELLIPSOID_N)))[0]
_SCALES = ELLIPSOID_COND ** (np.arange(ELLIPSOID_N) / (ELLIPSOID_N - 1))


def ellipsoid(X):
    return np.sum(_SCALES * (np.asarray(X) @ _ROTATION.T) ** 2, axis=1)


def rosenbrock(X):
    X = np.asarray(X)
    return np.sum(100 * (X[:, 1:] - X[:, :-1] ** 2) ** 2 + (1 - X[:, :-1]) ** 2, axis=1)


def box(n, half=BOX):
    return Bounds(np.full(n, -half), np.full(n, half))


def flat(X):
    return np.full(len(X), 2.5)


def same(a: Result, b: Result):
    assert np.array_equal(a.x, b.x) and a.x.tobytes() == b.x.tobytes()
    assert a.loss == b.loss and a.history == b.history
    assert (a.evaluations, a.generations, a.restarts, a.failed) == \
        (b.evaluations, b.generations, b.restarts, b.failed)


# --- convergence -----------------------------------------------------------------------

@pytest.mark.parametrize("f, n, target, budget", [
    (sphere, SPHERE_N, SPHERE_TARGET, SPHERE_BUDGET),
    (ellipsoid, ELLIPSOID_N, ELLIPSOID_TARGET, ELLIPSOID_BUDGET),
    (rosenbrock, ROSENBROCK_N, ROSENBROCK_TARGET, ROSENBROCK_BUDGET),
], ids=["sphere", "ellipsoid", "rosenbrock"])
def test_benchmarks_reach_target(f, n, target, budget):
    r = minimise(f, np.full(n, START), box(n), budget, SEED)
    assert r.loss < target, r.history[-1]
    assert r.evaluations <= budget and r.failed == 0
    assert f(r.x[None])[0] == pytest.approx(r.loss, abs=1e-15)
    optimum = np.zeros(n) if f is not rosenbrock else np.ones(n)
    assert np.allclose(r.x, optimum, atol=1e-3)
    assert [h[0] for h in r.history] == sorted(h[0] for h in r.history)
    assert all(b1 <= b0 for (_, b0), (_, b1) in zip(r.history, r.history[1:]))


# --- recombination weights ----------------------------------------------------

# At lambda 10, mu is 5 and the log weights ln(5.5) - ln(i) are 1.704748, 1.011601,
# 0.606136, 0.318454 and 0.095310, which sum to 3.736249. Normalised they are
# the values below, whose squares sum to 0.315726, so mu_eff is 3.167299.
WEIGHTS_10  = [0.456273, 0.270753, 0.162231, 0.085234, 0.025510]
MUEFF_10    = 3.167299
WEIGHT_TOL  = 1e-3


def test_recombination_weights_at_lambda_10():
    es = _Strategy(np.zeros(4), 0.3, 10)
    assert es.mu == 5
    assert np.sum(es.w) == pytest.approx(1.0, abs=WEIGHT_TOL), \
        f"recombination weights sum to {np.sum(es.w):.3f}"
    assert es.w == pytest.approx(WEIGHTS_10, abs=WEIGHT_TOL)
    assert es.mueff == pytest.approx(MUEFF_10, abs=WEIGHT_TOL)


# --- repeatability ---------------------------------------------------------------------

def test_same_seed_is_bit_identical_other_seed_differs():
    run = lambda seed: minimise(rosenbrock, np.zeros(6), box(6), 3000, seed)
    same(run(SEED), run(SEED))
    assert run(SEED).history != run(SEED + 1).history


def chunked(f, size, pool):
    def evaluate(X):
        step = size or len(X)  # None: the whole generation in one chunk
        return np.concatenate(list(pool.map(f, [X[i:i + step] for i in range(0, len(X), step)])))
    return evaluate


def test_result_does_not_depend_on_worker_count():
    run = lambda evaluate: minimise(evaluate, np.full(6, START), box(6), 2500, SEED)
    reference = run(rosenbrock)
    for workers in (1, 4):
        with ThreadPoolExecutor(max_workers=workers) as pool:
            for size in (1, 3, None):
                same(run(chunked(rosenbrock, size, pool)), reference)


def test_seed_for():
    assert seed_for(1234, "nfet_01v8", "tt", 3, "stage2", 0) == 3200521327627992526
    assert seed_for(0) == 7165777869350885009
    assert seed_for(1234, np.int64(3)) == seed_for(1234, 3)
    seeds = {seed_for(1, "a", r) for r in range(100)} | {seed_for(2, "a", 0), seed_for(1, "b", 0)}
    assert len(seeds) == 102 and all(0 <= s < 2**64 for s in seeds)


# --- bounds ----------------------------------------------------------------------------

def test_bounds_round_trip_linear_and_log():
    b = Bounds([-1.0, 0.0, 1e-9, -1e3, 2.0], [3.0, 5.0, 1e-6, -1e-2, 4.0])
    assert b.log.tolist() == [False, False, True, True, False]
    x = np.array([[0.5, 4.0, 3e-8, -0.7, 2.5], [-1.0, 0.0, 1e-9, -1e3, 2.0]])
    u = b.to_unit(x)
    assert np.all((u >= 0) & (u <= 1))
    assert np.allclose(b.from_unit(u), x, rtol=1e-12, atol=0)
    assert b.to_unit([0, 0, np.sqrt(1e-15), -np.sqrt(10), 3])[2:4] == pytest.approx([0.5, 0.5])
    u = np.random.default_rng(1).random((50, 5))
    assert np.allclose(b.to_unit(b.from_unit(u)), u, rtol=0, atol=1e-12)


def test_bounds_edges_map_to_0_and_1_exactly():
    lo, hi = np.array([-1.0, 1e-9, -1e3, 0.1]), np.array([3.0, 1e-6, -1e-2, 0.7])
    b = Bounds(lo, hi)
    assert np.array_equal(b.to_unit(lo), np.zeros(4)) and np.array_equal(b.to_unit(hi), np.ones(4))
    assert np.array_equal(b.from_unit(np.zeros(4)), lo) and np.array_equal(b.from_unit(np.ones(4)), hi)
    assert np.array_equal(b.from_unit([-0.5, 2.0, -1, 9]), [lo[0], hi[1], lo[2], hi[3]])
    assert np.array_equal(b.to_unit(lo - 1), np.zeros(4))


def test_bounds_auto_log_rule():
    assert Bounds([1.0], [10.0]).log.tolist() == [False]
    assert Bounds([1.0], [10.01]).log.tolist() == [True]
    assert Bounds([1e-9], [1e-8]).log.tolist() == [False]
    assert Bounds([-10.01], [-1.0]).log.tolist() == [True]
    assert Bounds([-10.0], [-1.0]).log.tolist() == [False]
    assert Bounds([0.0, -1.0, -1e-3], [1e6, 1e6, 1e3]).log.tolist() == [False, False, False]
    assert Bounds([1.0, 1.0], [100.0, 100.0], log=[False, True]).log.tolist() == [False, True]
    with pytest.raises(ValueError):
        Bounds([0.0], [10.0], log=[True])


@pytest.mark.parametrize("lower, upper", [
    ([1.0, 2.0], [2.0, 2.0]), ([3.0], [1.0]), ([np.nan], [1.0]), ([0.0, 0.0], [1.0, np.nan]),
    ([0.0], [np.inf]), ([0.0, 0.0], [1.0]),
])
def test_bounds_reject_bad_bounds(lower, upper):
    with pytest.raises(ValueError):
        Bounds(lower, upper)


# --- penalty ---------------------------------------------------------------------------

def test_optimum_outside_the_box_ends_on_the_boundary():
    b = Bounds([1e-3, -5.0, -5.0], [1e2, 5.0, 5.0])
    assert b.log.tolist() == [True, False, False]
    target = np.array([3.0, -8.0, 0.5])  # log10 of the first, as below

    def f(X):
        X = np.asarray(X)
        assert np.all((X >= b.lower) & (X <= b.upper))  # evaluate sees projected points
        return (np.log10(X[:, 0]) - target[0]) ** 2 + np.sum((X[:, 1:] - target[1:]) ** 2, axis=1)

    r = minimise(f, [1.0, 0.0, 0.0], b, 3000, SEED)
    assert np.all((r.x >= b.lower) & (r.x <= b.upper))
    assert r.x[:2].tolist() == [1e2, -5.0]  # on the bound exactly (projected)
    assert r.x[2] == pytest.approx(0.5, abs=1e-4)
    assert r.loss == pytest.approx(1.0 + 9.0, rel=1e-6)


# --- failed candidates -----------------------------------------------------------------

def test_ranking_puts_failures_last_in_stable_order():
    assert ranking([1.0, 2.0]).tolist() == [0, 1]
    assert ranking([2.0, 1.0]).tolist() == [1, 0]
    assert ranking([3.0, 1.0, 2.0]).tolist() == [1, 2, 0]
    assert ranking([np.nan, 2.0, np.inf, -1.0, np.nan, -np.inf, 1e300]).tolist() == [3, 1, 6, 0, 2, 4, 5]
    assert ranking([np.nan, np.nan, 0.0]).tolist() == [2, 0, 1]


def test_failed_candidates_are_counted_and_search_still_converges():
    tally, lines = [0], []

    def f(X):
        loss = sphere(X)
        loss[3::8], loss[6::8] = np.nan, np.inf  # a quarter of each generation fails
        tally[0] += int(np.count_nonzero(~np.isfinite(loss)))
        return loss

    r = minimise(f, np.full(5, START), box(5), 4000, SEED, log=lines.append)
    assert r.loss < 1e-8 and np.isfinite(r.loss)
    assert r.failed == tally[0] > 0
    assert all(f"failed {population_size(5, 0) // 4}" in line for line in lines[:5])


def test_more_than_half_failing_raises_exactly_half_does_not():
    n = 5
    lam = population_size(n)
    assert lam % 2 == 0

    def failing(count):
        def f(X):
            loss = sphere(X)
            loss[:count] = np.nan
            return loss
        return f

    r = minimise(failing(lam // 2), np.full(n, START), box(n), 40 * lam, SEED)
    assert r.failed == r.evaluations // 2 and np.isfinite(r.loss)
    with pytest.raises(StageFailed, match="failed"):
        minimise(failing(lam // 2 + 1), np.full(n, START), box(n), 40 * lam, SEED)


# --- limits ----------------------------------------------------------------------------

def test_budget_is_never_exceeded():
    for budget in (10, 57, 333, 1001):
        r = minimise(sphere, np.full(3, START), box(3), budget, SEED, patience=10)
        assert r.evaluations <= budget
        assert budget - r.evaluations < population_size(3, r.restarts + 1)
    with pytest.raises(ValueError):
        minimise(sphere, np.full(3, START), box(3), population_size(3) - 1, SEED)


def test_restart_starts_only_if_a_full_generation_fits():
    n, patience = 2, 5
    lam0, lam1 = population_size(n, 0), population_size(n, 1)
    first_run = (patience + 1) * lam0  # a flat loss stalls the first run after this
    lines = []
    short = minimise(flat, np.zeros(n), box(n), first_run + lam1 - 1, SEED, patience=patience,
                     log=lines.append)
    assert (short.restarts, short.evaluations, short.generations) == (0, first_run, patience + 1)
    assert len(lines) == patience + 1
    lines.clear()
    enough = minimise(flat, np.zeros(n), box(n), first_run + lam1, SEED, patience=patience,
                      log=lines.append)
    assert (enough.restarts, enough.evaluations, enough.generations) == (1, first_run + lam1, patience + 2)
    assert len(lines) == patience + 3 and lines[patience + 1].startswith("restart 1")


@pytest.mark.parametrize("patience", [30, 100])
def test_flat_loss_stalls_after_patience_generations(patience):
    n = 3
    lam0, lam1 = population_size(n, 0), population_size(n, 1)
    budget = (patience + 1) * lam0 + lam1 - 1  # room for the first run only
    r = minimise(flat, np.full(n, START), box(n), budget, SEED, patience=patience)
    assert (r.generations, r.restarts) == (patience + 1, 0)
    assert r.loss == 2.5 and len(r.history) == patience + 1


def test_slow_but_steady_improvement_does_not_stall():
    # best loss shrinks by 0.2 % a generation (> 1e-4 relative over any 10 generations)
    state = {"g": 0}

    def f(X):
        state["g"] += 1
        return np.full(len(X), 0.998 ** state["g"])

    n, patience = 2, 10
    budget = 60 * population_size(n)
    r = minimise(f, np.zeros(n), box(n), budget, SEED, patience=patience)
    assert (r.generations, r.restarts) == (60, 0)
