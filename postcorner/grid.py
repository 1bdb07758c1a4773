# ----------------------------------------------------------------------------
# grid.py  Table axes, interpolation and refinement
# ----------------------------------------------------------------------------

import itertools
import math

import numpy as np

# ---- Table grid ------------------------------------------------------------

SLEW_MIN      = 5e-12       # s, first slew index
SLEW_MAX      = 1.5e-9      # s, last slew index and the slew that ends the load axis
LOAD_MIN      = 0.5e-15     # F, first load index
LOAD_SPAN     = 16          # least last load, as a multiple of LOAD_MIN
GRID_POINTS   = 8           # starting points of each axis
AXIS_POINTS   = 16          # most points of an axis after refinement
ROUNDS        = 4           # most refinement rounds
REFINE_PCT    = 1.0         # midpoint against bilinear interpolation
REFINE_FLOOR  = 0.4e-12     # s, differences below this never add a point
DIGITS        = 4           # significant digits of an index value

# A slow input into a light load gives delays near zero, where a percentage
# means nothing, so REFINE_FLOOR holds the same share of the 2 ps arc bound
# as REFINE_PCT does of the 5 % one.


# ---- Tables ----------------------------------------------------------------

def rounded(value, digits=DIGITS):
    if value == 0:
        return 0.0
    return float(f"{value:.{digits - 1}e}")


def axis(first, last, count=GRID_POINTS):
    return [rounded(value) for value in np.geomspace(first, last, count)]


def midpoints(values):
    return [rounded((low + high) / 2) for low, high in zip(values[:-1], values[1:])]


def _interval(index, value):
    at = int(np.searchsorted(index, value, side="right")) - 1
    return min(max(at, 0), len(index) - 2)


def bilinear(slews, loads, table, slew, load):
    """Value of a table between its points, as OpenSTA takes it; the edge
    intervals are carried on beyond the axes."""
    table = np.asarray(table, dtype=float)
    i, j = _interval(slews, slew), _interval(loads, load)
    x = (slew - slews[i]) / (slews[i + 1] - slews[i])
    y = (load - loads[j]) / (loads[j + 1] - loads[j])
    return float((1 - x) * (1 - y) * table[i, j] + x * (1 - y) * table[i + 1, j]
                 + (1 - x) * y * table[i, j + 1] + x * y * table[i + 1, j + 1])


def refine_limit(value):
    return max(REFINE_PCT / 100 * abs(value), REFINE_FLOOR)


def misses(simulated, interpolated):
    """Whether a midpoint lies too far from the interpolation to be left out."""
    return abs(simulated - interpolated) > refine_limit(simulated)


def slowest(delays):
    """Index of the slowest state at each point, the first of equals."""
    return np.argmax(np.asarray(delays, dtype=float), axis=0)


def _bend(index, values, low):
    """Largest departure from a straight line at the middle of one interval,
    estimated from the parabolas through its neighbours."""
    middle, worst = (index[low] + index[low + 1]) / 2, 0.0
    straight = (values[low] + values[low + 1]) / 2
    for start in (low - 1, low):
        if start < 0 or start + 2 >= len(index):
            continue
        x, y = index[start:start + 3], values[start:start + 3]
        curve = sum(y[k] * np.prod([(middle - x[m]) / (x[k] - x[m]) for m in range(3) if m != k])
                    for k in range(3))
        worst = max(worst, abs(curve - straight))
    return worst


def missed(slews, loads, tables):
    """Grid cells whose simulated centre misses the bilinear interpolation.

    tables holds (grid table, centre table) pairs on the same axes. Returns
    (ratio, i, j, bends, difference, value) for each missing cell, worst
    first. ratio is the difference over the allowed one, and bends estimates
    that ratio for the slew interval and for the load interval alone.
    """
    centres_slew, centres_load = midpoints(slews), midpoints(loads)
    cells = []
    for i, j in itertools.product(range(len(slews) - 1), range(len(loads) - 1)):
        worst = (0.0, i, j, (0.0, 0.0), 0.0, 0.0)
        for grid, centre in tables:
            grid = np.asarray(grid, dtype=float)
            value = float(np.asarray(centre, dtype=float)[i, j])
            guess = bilinear(slews, loads, grid, centres_slew[i], centres_load[j])
            allowed = refine_limit(value)
            ratio = abs(value - guess) / allowed
            if ratio > worst[0]:
                bends = (max(_bend(slews, grid[:, k], i) for k in (j, j + 1)) / allowed,
                         max(_bend(loads, grid[k, :], j) for k in (i, i + 1)) / allowed)
                worst = (ratio, i, j, bends, guess - value, value)
        if worst[0] > 1:
            cells.append(worst)
    return sorted(cells, key=lambda entry: -entry[0])


def insert(slews, loads, cells, rounds_left=1):
    """Axes with the midpoints that the missing cells ask for, worst first.

    A cell adds the midpoint of the axis that bends most, and that of the
    other axis too where it bends past the limit alone. Each axis takes its
    share of the points left below AXIS_POINTS for the rounds still to come,
    so the later rounds can still place points where the earlier ones left
    the largest misses.
    """
    centres = (midpoints(slews), midpoints(loads))
    axes = (list(slews), list(loads))
    most = [len(values) + math.ceil(max(0, AXIS_POINTS - len(values)) / rounds_left)
            for values in axes]
    for _, i, j, bends, *_ in cells:
        first = 0 if bends[0] >= bends[1] else 1
        for which in [first] + [1 - first] * int(bends[1 - first] > 1):
            point = centres[which][(i, j)[which]]
            if point not in axes[which] and len(axes[which]) < most[which]:
                axes[which].append(point)
    return sorted(axes[0]), sorted(axes[1])


def envelope(delays, transitions):
    """Delay and slew tables of the slowest state at each point."""
    delays = np.asarray(delays, dtype=float)
    transitions = np.asarray(transitions, dtype=float)
    pick = slowest(delays)[None]
    return (np.take_along_axis(delays, pick, 0)[0],
            np.take_along_axis(transitions, pick, 0)[0])
