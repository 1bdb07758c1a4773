# ----------------------------------------------------------------------------
# figures.py  Measures shared by the extraction loss and device gate
# ----------------------------------------------------------------------------

import math

import numpy as np

from . import sweep
from .spice import SpiceError

PICOAMP     = 1e-12
THRESHOLD   = 100e-9            # amperes per square at threshold
KEYS        = ["curve", "temp", "vbs", "vgs", "vds"]


# ---- Thresholds --------------------------------------------------------------

def thresholds(table, dev):
    """Gate voltage at which the kit's Id equals 100 nA x W/L, per Id-Vg curve."""
    level = THRESHOLD * dev.w / dev.l
    out = {}
    for (temp, vds, vbs), curve in table[table.curve == "idvg"].groupby(["temp", "vds", "vbs"]):
        current = np.abs(curve["kit"].to_numpy())
        vgs = curve["vgs"].to_numpy()
        above = np.flatnonzero(current >= level)
        if above.size == 0 or above[0] == 0:
            raise SpiceError(f"{dev.key}: no threshold crossing on Id-Vg at {temp} C, "
                             f"Vds {vds}, Vbs {vbs}")
        i = above[0]
        lo, hi = np.log(current[i - 1]), np.log(current[i])
        out[(temp, vds, vbs)] = vgs[i - 1] + (np.log(level) - lo) / (hi - lo) * (vgs[i] - vgs[i - 1])
    return out


def row_thresholds(table, dev, vth=None):
    """Threshold of each Id-Vg and Id-Vd row, nan on other rows.

    An Id-Vg row takes its own curve's threshold. An Id-Vd row takes the
    threshold interpolated linearly in Vds between the Id-Vg curves at the
    lowest and highest drain voltage.
    """
    vth = vth or thresholds(table, dev)
    low, high = min(sweep.IDVG_VDS), max(sweep.IDVG_VDS)
    result = np.full(len(table), np.nan)
    for index, (curve, temp, vbs, vds) in enumerate(
            table[["curve", "temp", "vbs", "vds"]].itertuples(index=False)):
        if curve == "idvg":
            own = vth.get((temp, vds, vbs))
            if own is None:
                raise SpiceError(f"{dev.key}: no Id-Vg threshold at {temp} C, Vds {vds}, Vbs {vbs}")
            result[index] = own
        elif curve == "idvd":
            a, b = vth.get((temp, low, vbs)), vth.get((temp, high, vbs))
            if a is None or b is None:
                raise SpiceError(f"{dev.key}: no Id-Vg threshold at {temp} C, Vbs {vbs}")
            share = min(max((vds - low) / (high - low), 0.0), 1.0)
            result[index] = a + share * (b - a)
    return result


def above_threshold(table, dev, vth=None):
    """True where Vgs lies above the threshold of its curve (row_thresholds)."""
    threshold = row_thresholds(table, dev, vth)
    with np.errstate(invalid="ignore"):
        return table["vgs"].to_numpy() > threshold


# ---- Slopes and errors -------------------------------------------------------

def derivative(values, group_size, step):
    """Central differences along consecutive curves of group_size points,
    step volts apart."""
    shaped = values.reshape(-1, group_size, values.shape[-1])
    inner = (shaped[:, 2:] - shaped[:, :-2]) / (2.0 * step)
    return inner.reshape(-1, values.shape[-1])


def rmspe(card, kit):
    card, kit = np.asarray(card, float), np.asarray(kit, float)
    if card.size == 0 or card.shape != kit.shape:
        raise SpiceError("RMSPE needs two arrays of the same, nonzero size")
    if not (np.all(np.isfinite(card)) and np.all(np.isfinite(kit)) and np.all(kit != 0)):
        raise SpiceError("RMSPE of a point that is not finite or a zero kit value")
    return float(100.0 * math.sqrt(np.mean((card / kit - 1.0) ** 2)))


# ---- Kit and card tables -----------------------------------------------------

def align(table, keys):
    """Rows of a kit table in the order of a candidate bench's key table."""
    left = keys[KEYS].copy()
    right = table.copy()
    for frame in (left, right):
        for column in KEYS[1:]:
            frame[column] = frame[column].round(6)
    merged = left.merge(right, on=KEYS, how="left", validate="one_to_one")
    if merged["kit"].isna().any():
        missing = merged[merged["kit"].isna()].iloc[0]
        raise SpiceError(f"kit sweep has no point {dict(missing[KEYS])}")
    return merged
