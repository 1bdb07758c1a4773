# ----------------------------------------------------------------------------
# polish.py  Bounded least-squares polish after a CMA-ES stage
# ----------------------------------------------------------------------------

import math
from dataclasses import dataclass, field

import numpy as np
from scipy.optimize import least_squares

QUARTER = 0.25


class _Spent(Exception):
    """The count of evaluations is used up."""


class _Failed(Exception):
    """A candidate failed after its retries."""


@dataclass
class Result:
    u: np.ndarray  # best point seen, unit box
    loss: float  # its loss, sum of squared residuals
    start_loss: float  # loss of the start point, scored without penalty
    evaluations: int  # candidates evaluated, each Jacobian counted by its columns
    jacobians: int
    kept: str  # "polish", or "cmaes" when a failed candidate ended it
    ended: str
    history: list = field(default_factory=list)  # (evaluations, best loss) after each call


class _Wrapper:
    """Counts evaluations, keeps the best point seen and batches the Jacobian."""

    def __init__(self, residuals, count, step):
        self.residuals, self.count, self.step = residuals, count, step
        self.evaluations = self.jacobians = 0
        self.best_u, self.best = None, math.inf
        self.last_u, self.last_r = None, None
        self.history = []

    def _run(self, U):
        """Residuals of the rows of U (unit box), one column each; nan where failed."""
        if self.evaluations + len(U) > self.count:
            raise _Spent(f"count of {self.count} evaluations")
        R = np.asarray(self.residuals(np.asarray(U, dtype=float)), dtype=float)
        if R.ndim != 2 or R.shape[1] != len(U):
            raise ValueError(f"residuals returned shape {R.shape} for {len(U)} candidates")
        self.evaluations += len(U)
        finite = np.all(np.isfinite(R), axis=0)
        losses = np.where(finite, np.sum(np.where(finite, R, 0.0) ** 2, axis=0), np.inf)
        k = int(np.argmin(losses))
        if losses[k] < self.best:
            self.best, self.best_u = float(losses[k]), np.array(U[k], dtype=float)
        self.history.append((self.evaluations, self.best))
        return R, finite

    def fun(self, u):
        """Residuals at u; nan where the run failed, which the solver answers
        by shrinking its trust region."""
        R, finite = self._run(u[None, :])
        if finite[0]:
            self.last_u, self.last_r = u.copy(), R[:, 0]
        return R[:, 0]

    def jac(self, u):
        if self.last_u is None or not np.array_equal(u, self.last_u):
            self.fun(u)
            if not np.array_equal(u, self.last_u):
                raise _Failed("the Jacobian's base point failed")
        base = self.last_r
        n = u.size
        # forward steps, backward where a forward step would leave the box
        steps = np.where(u + self.step <= 1.0, self.step, -self.step)
        U = u + np.diag(steps)
        R, finite = self._run(U)
        for j in np.flatnonzero(~finite):
            retries = [QUARTER * steps[j]]
            if 0.0 <= u[j] - steps[j] <= 1.0:
                retries.append(-steps[j])
            for retry in retries:
                point = u.copy()
                point[j] += retry
                column, ok = self._run(point[None, :])
                if ok[0]:
                    R[:, j], steps[j], finite[j] = column[:, 0], retry, True
                    break
            if not finite[j]:
                raise _Failed(f"the Jacobian column of parameter {j} failed after "
                              f"{len(retries)} retries")
        self.jacobians += 1
        return (R - base[:, None]) / steps[None, :]


def polish(residuals, u0, count, step=1e-4, log=None, scale=1.0):
    """Bounded least squares (trust region reflective) from u0 in the unit box.

    residuals(U) maps a (k, n) array of unit points to an (m, k) array, a
    column of nan for a candidate whose run failed. u0 is clipped into the box
    and scored again first. The polish ends when the solver converges, when the
    next call would pass count evaluations (each Jacobian counted by its
    columns), or on a Jacobian column that still fails after its retries, in
    which case the start is kept and kept is "cmaes". A failed trial point
    only shrinks the solver's trust region. scale is the solver's x_scale, 1
    for the unit box as it is or "jac" to scale each parameter by its column.
    """
    u0 = np.clip(np.asarray(u0, dtype=float), 0.0, 1.0)
    if count < u0.size + 2:
        raise ValueError(f"a polish count of {count} is below one Jacobian ({u0.size + 2})")
    wrapper = _Wrapper(residuals, count, step)
    if not np.all(np.isfinite(wrapper.fun(u0))):
        if log:
            log("polish ended at its start point, which failed")
        return Result(u0, math.nan, math.nan, wrapper.evaluations, 0, "cmaes",
                      "failed candidate: the start point failed", wrapper.history)
    start_loss = wrapper.best
    start_u = wrapper.best_u.copy()
    kept = "polish"
    try:
        solution = least_squares(wrapper.fun, u0, jac=wrapper.jac, bounds=(0.0, 1.0),
                                 method="trf", x_scale=scale, max_nfev=count)
        ended = f"converged ({solution.message.rstrip('.')})"
    except _Spent as err:
        ended = str(err)
    except _Failed as err:
        ended, kept = f"failed candidate: {err}", "cmaes"
    except ValueError as err:
        # the solver moves a start on a bound 1e-10 inside, where a run can fail
        if "initial point" not in str(err):
            raise
        ended, kept = "failed candidate: the start point moved inside the box failed", "cmaes"
    if log:
        log(f"polish ended after {wrapper.evaluations} evaluations, {ended}")
    if kept == "cmaes":
        return Result(start_u, start_loss, start_loss, wrapper.evaluations, wrapper.jacobians,
                      kept, ended, wrapper.history)
    return Result(wrapper.best_u, wrapper.best, start_loss, wrapper.evaluations,
                  wrapper.jacobians, kept, ended, wrapper.history)
