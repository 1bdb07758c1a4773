# ----------------------------------------------------------------------------
# cmaes.py  Covariance matrix adaptation evolution strategy
# ----------------------------------------------------------------------------
# After "The CMA Evolution Strategy: A Tutorial" (Hansen), with IPOP restarts.

import hashlib
import math
from dataclasses import dataclass, field

import numpy as np

# A sample outside the unit box is evaluated at its projection and its loss gets
# PENALTY times the squared distance to the box in unit space, so a point 1 % of
# the box width outside pays 1.
PENALTY        = 1e4
LOG_RATIO      = 10.0       # bounds wider than this ratio are searched in log space
TOL_SIGMA      = 1e-12      # least step size in unit space
MAX_CONDITION  = 1e14       # greatest condition number of C


# ---- Search space ------------------------------------------------------------

class StageFailed(Exception):
    """More than half of a generation's candidates failed (nan or inf loss)."""


def seed_for(base_seed: int, *key) -> int:
    """A 64-bit seed: sha256 over repr((base_seed, *key)), numpy scalars as Python ones."""
    parts = tuple(p.item() if isinstance(p, np.generic) else p for p in (base_seed, *key))
    return int.from_bytes(hashlib.sha256(repr(parts).encode()).digest()[:8], "little")


class Bounds:
    """Maps a parameter vector between physical units and the unit box [0, 1]^n.

    log: per-parameter bools; None applies the auto rule: log-scaled when both
    bounds have the same sign, are nonzero and their ratio exceeds LOG_RATIO.
    """

    def __init__(self, lower, upper, log=None):
        self.lower = np.atleast_1d(np.asarray(lower, dtype=float)).copy()
        self.upper = np.atleast_1d(np.asarray(upper, dtype=float)).copy()
        lo, hi = self.lower, self.upper
        if lo.ndim != 1 or lo.shape != hi.shape:
            raise ValueError(f"bounds of shapes {lo.shape} and {hi.shape} do not match")
        if not (np.all(np.isfinite(lo)) and np.all(np.isfinite(hi))):
            raise ValueError("a bound is missing (nan) or infinite")
        if np.any(lo >= hi):
            raise ValueError(f"lower bound not below upper bound at {np.flatnonzero(lo >= hi).tolist()}")
        loggable = lo * hi > 0
        if log is None:
            with np.errstate(divide="ignore", invalid="ignore"):
                ratio = np.maximum(abs(lo), abs(hi)) / np.minimum(abs(lo), abs(hi))
            # the relative slack keeps a ratio of exactly 10 linear despite rounding
            self.log = loggable & (ratio > LOG_RATIO * (1 + 1e-9))
        else:
            self.log = np.broadcast_to(np.asarray(log, dtype=bool), lo.shape).copy()
            if np.any(self.log & ~loggable):
                raise ValueError("log scale needs both bounds nonzero and of the same sign")
        self._sign = np.where(self.log, np.sign(hi), 1.0)
        self._a = np.where(self.log, np.log(abs(np.where(self.log, lo, 1.0))), lo)
        self._b = np.where(self.log, np.log(abs(np.where(self.log, hi, 1.0))), hi)

    @property
    def n(self) -> int:
        return self.lower.size

    def to_unit(self, x) -> np.ndarray:
        """Physical (clipped to the bounds first) -> [0, 1]; works on (n,) or (k, n)."""
        x = np.clip(np.asarray(x, dtype=float), self.lower, self.upper)
        t = np.where(self.log, np.log(abs(np.where(self.log, x, 1.0))), x)
        return np.clip((t - self._a) / (self._b - self._a), 0.0, 1.0)

    def from_unit(self, u) -> np.ndarray:
        """[0, 1] (clipped first) -> physical; the box edges map exactly to the bounds."""
        u = np.clip(np.asarray(u, dtype=float), 0.0, 1.0)
        t = self._a + u * (self._b - self._a)
        x = np.where(self.log, self._sign * np.exp(np.where(self.log, t, 0.0)), t)
        x = np.where(u == 0.0, self.lower, np.where(u == 1.0, self.upper, x))
        return np.clip(x, self.lower, self.upper)


# ---- Strategy ----------------------------------------------------------------

@dataclass
class Result:
    x: np.ndarray  # best point, physical units
    loss: float  # best loss (without penalty if inside the box)
    evaluations: int  # total candidates evaluated (counting failed ones)
    generations: int
    restarts: int  # number of restarts actually started after the first run
    failed: int  # total failed candidates
    history: list = field(default_factory=list)  # (evaluations, best_loss) after each generation


def ranking(losses) -> np.ndarray:
    """Indices from best to worst: finite losses ascending, then nan/inf in input order."""
    f = np.asarray(losses, dtype=float)
    return np.argsort(np.where(np.isfinite(f), f, np.inf), kind="stable")


def population_size(n: int, restart: int = 0) -> int:
    """lambda of IPOP restart `restart`: (4 + floor(3 ln n)) * 2**restart."""
    return (4 + int(math.floor(3 * math.log(n)))) * 2**restart


class _Strategy:
    """State and constants of one CMA-ES run (tutorial defaults, positive weights)."""

    def __init__(self, m, sigma, lam):
        n = self.n = m.size
        self.lam, self.mu = lam, lam // 2
        w = math.log((lam + 1) / 2) - np.log(np.arange(1, self.mu + 1))
        self.w = w / w.sum()
        mueff = self.mueff = 1.0 / np.sum(self.w**2)
        self.cc = (4 + mueff / n) / (n + 4 + 2 * mueff / n)
        self.cs = (mueff + 2) / (n + mueff + 5)
        self.c1 = 2 / ((n + 1.3) ** 2 + mueff)
        self.cmu = min(1 - self.c1, 2 * (mueff - 2 + 1 / mueff) / ((n + 2) ** 2 + mueff))
        self.damps = 1 + 2 * max(0.0, math.sqrt((mueff - 1) / (n + 1)) - 1) + self.cs
        self.chin = math.sqrt(n) * (1 - 1 / (4 * n) + 1 / (21 * n**2))
        self.m, self.sigma = m.copy(), sigma
        self.pc, self.ps = np.zeros(n), np.zeros(n)
        self.C, self.B, self.D = np.eye(n), np.eye(n), np.ones(n)
        self.gen = 0

    def ask(self, rng):
        z = rng.standard_normal((self.lam, self.n))
        return self.m + self.sigma * (z @ (self.B * self.D).T)

    def tell(self, U, order):
        """Update from samples U (unit space, unclipped) and their best-first order."""
        n, cs, cc, c1, cmu = self.n, self.cs, self.cc, self.c1, self.cmu
        Y = (U[order[: self.mu]] - self.m) / self.sigma
        yw = self.w @ Y
        self.m = self.m + self.sigma * yw
        invsqrt_yw = self.B @ ((self.B.T @ yw) / self.D)
        self.ps = (1 - cs) * self.ps + math.sqrt(cs * (2 - cs) * self.mueff) * invsqrt_yw
        self.gen += 1
        norm_ps = np.linalg.norm(self.ps) / math.sqrt(1 - (1 - cs) ** (2 * self.gen))
        hsig = norm_ps < (1.4 + 2 / (n + 1)) * self.chin
        self.pc = (1 - cc) * self.pc + hsig * math.sqrt(cc * (2 - cc) * self.mueff) * yw
        dh = (1 - hsig) * cc * (2 - cc)
        self.C = ((1 + c1 * dh - c1 - cmu) * self.C + c1 * np.outer(self.pc, self.pc)
                  + cmu * (Y.T * self.w) @ Y)
        self.sigma *= math.exp((cs / self.damps) * (np.linalg.norm(self.ps) / self.chin - 1))
        self.C = np.triu(self.C) + np.triu(self.C, 1).T
        d2, self.B = np.linalg.eigh(self.C)
        self.D = np.sqrt(np.maximum(d2, 0.0))

    def numerical_stop(self):
        """A reason to end the run (sigma collapse, ill-conditioned C), or None."""
        if not (np.all(np.isfinite(self.C)) and np.isfinite(self.sigma)):
            return "non-finite state"
        if self.sigma * math.sqrt(np.max(np.diag(self.C))) < TOL_SIGMA:
            return "sigma collapse"
        if self.D.min() <= 0 or (self.D.max() / self.D.min()) ** 2 > MAX_CONDITION:
            return "condition of C"
        return None


# ---- Search ------------------------------------------------------------------

def minimise(evaluate, x0, bounds: Bounds, budget: int, seed: int, sigma0: float = 0.3,
             log=None, tolerance: float = 1e-4, patience: int = 100, watch=None) -> Result:
    """Minimise evaluate over the box with IPOP-CMA-ES.

    evaluate(X) gets a (lambda, n) array of physical points inside the box and
    returns lambda losses; nan/inf marks a failed candidate, which ranks last.
    Each run starts at x0 with sigma0 (unit-box fraction); restart r doubles
    lambda and uses default_rng(seed_for(seed, r)). A run ends when the next
    generation does not fit the budget, when its best loss improved by less than
    `tolerance` relative over `patience` generations, or on a numerical stop;
    a restart begins only if a full first generation fits in what remains.
    Raises StageFailed when more than half of a generation fails. watch, when
    given, is called after each generation with the evaluations so far and the
    best point and loss.
    """
    n = bounds.n
    m0 = bounds.to_unit(np.asarray(x0, dtype=float).reshape(n))
    if budget < population_size(n):
        raise ValueError(f"budget {budget} is below one generation ({population_size(n)})")
    evals = gens = failed = 0
    best_u, best = m0, math.inf
    history = []
    restart, why = 0, None
    while budget - evals >= population_size(n, restart):
        lam = population_size(n, restart)
        if restart and log:
            log(f"restart {restart} lambda {lam} evals {evals}/{budget} after {why}")
        rng = np.random.default_rng(seed_for(seed, restart))
        es = _Strategy(m0, sigma0, lam)
        run_best, why = [], "budget"
        while budget - evals >= lam:
            U = es.ask(rng)
            inside = np.clip(U, 0.0, 1.0)
            f = np.asarray(evaluate(bounds.from_unit(inside)), dtype=float).reshape(-1)
            if f.size != lam:
                raise ValueError(f"evaluate returned {f.size} losses for {lam} candidates")
            evals, gens = evals + lam, gens + 1
            bad = int(np.count_nonzero(~np.isfinite(f)))
            failed += bad
            if 2 * bad > lam:
                raise StageFailed(f"generation {gens}: {bad} of {lam} candidates failed "
                                  f"(restart {restart}, {evals}/{budget} evaluations)")
            f = f + PENALTY * np.sum((U - inside) ** 2, axis=1)
            order = ranking(f)
            if f[order[0]] < best:
                best, best_u = float(f[order[0]]), inside[order[0]]
            history.append((evals, best))
            if watch:
                watch(evals, bounds.from_unit(best_u), best)
            run_best.append(min(float(f[order[0]]), run_best[-1] if run_best else math.inf))
            es.tell(U, order)
            if log:
                log(f"gen {gens} evals {evals}/{budget} best {best:.6g} "
                    f"sigma {es.sigma:.3g} failed {bad}")
            if len(run_best) > patience:
                old = run_best[-1 - patience]
                if old - run_best[-1] <= tolerance * abs(old):
                    why = f"stall over {patience} generations"
                    break
            stop = es.numerical_stop()
            if stop:
                why = stop
                break
        restart += 1
    return Result(x=bounds.from_unit(best_u), loss=best, evaluations=evals, generations=gens,
                  restarts=restart - 1, failed=failed, history=history)
