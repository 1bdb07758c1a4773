# ----------------------------------------------------------------------------
# waveform.py  Delay, slew and charge measured on waveforms
# ----------------------------------------------------------------------------

import numpy as np

from .configuration import CharacteriseError
from .logic import HIGH_SHARE, LOW_SHARE


# ---- Edges and charge ------------------------------------------------------

def crossing(time, volts, level, rising):
    """Time of the last crossing of a level in one direction, or None."""
    over = (volts - level) if rising else (level - volts)
    found = np.flatnonzero((over[:-1] < 0) & (over[1:] >= 0))
    if not found.size:
        return None
    k = found[-1]
    return float(time[k] + (time[k + 1] - time[k]) * -over[k] / (over[k + 1] - over[k]))


def edge_figures(time, volts, t0, start, vdd, edge, levels):
    """Delay from t0 and 20-80 slew of one output edge, or None while the
    output has not finished it. levels holds the kit's threshold fractions."""
    rising = edge == "rise"
    before = float(np.interp(start, time, volts))
    if (rising and before > LOW_SHARE * vdd) or (not rising and before < HIGH_SHARE * vdd):
        raise CharacteriseError(f"output starts its {edge} at {before:.3g} V, "
                                f"away from the {'low' if rising else 'high'} rail")
    end = float(volts[-1])
    if (rising and end < HIGH_SHARE * vdd) or (not rising and end > LOW_SHARE * vdd):
        return None
    middle = crossing(time, volts, levels[f"output_threshold_pct_{edge}"] * vdd, rising)
    lower = crossing(time, volts, levels[f"slew_lower_threshold_pct_{edge}"] * vdd, rising)
    upper = crossing(time, volts, levels[f"slew_upper_threshold_pct_{edge}"] * vdd, rising)
    if None in (middle, lower, upper):
        return None
    return middle - t0, abs(upper - lower)


def charge(time, amperes, start):
    """Charge that a source delivers after start, less its standing current."""
    keep = time >= start
    time = np.concatenate([[start], time[keep]])
    flow = np.concatenate([[np.interp(start, time[1:], amperes[keep])], amperes[keep]])
    flow = -(flow - flow[-1])
    return float(np.sum((flow[1:] + flow[:-1]) / 2 * np.diff(time)))
