# ----------------------------------------------------------------------------
# devices.py  Device gate, kit against card
# ----------------------------------------------------------------------------

import json
import math

import numpy as np

from . import cards, figures, fits, spice, sweep
from .spice import ROOT, SpiceError

FIGURES     = ROOT / "build" / "devices"

ABOVE_PCT   = 5.0               # worst relative error of Id above threshold
BELOW_DEC   = 0.05              # worst absolute log10 error of Id below threshold
BULK_DEC    = 0.05              # worst log10 error of the forward bulk current
BINS        = (0.5, 1, 2, 3, 4, 5, 7.5, 10, 20, 50)

# Moderate inversion, in volts of the 1.8 V bias plan
WINDOW_VGS  = 0.3               # span of Vgs above threshold
WINDOW_VDS  = 0.9               # least Vds
PLAN_TOL    = 1e-9              # plan voltages read back from a sweep
CDD_TEMPS   = (min(sweep.FIT_TEMPS), max(sweep.FIT_TEMPS))

# Joined table kept for the report's plots
PLOT_DATA   = figures.KEYS + ["held", "kit", "card"]

# Gate-to-node capacitance of the cells' bins, in volts of the 1.8 V flavours.
# Each point has the AC node above the other diffusion terminal, because at
# Vds 0 BSIM4's charge partition depends on which terminal carries the AC
# drive. Where the channel is inverted at the node the figure is mostly
# intrinsic charge, so the points judged against the kit have a gate-to-node
# voltage of at most 0.3 V, where overlap and fringing set it.
NODE_BINS   = (("nfet_01v8", 0.15), ("pfet_01v8_hvt", 0.15))
NODE_GATE   = (0.0, 0.6, 1.2, 1.8)
NODE_VOLTS  = (0.45, 0.9, 1.8)
NODE_OFF    = 0.3
NODE_SIDES  = ("drain", "source")
NODE_POINTS = [(g, n) for g in NODE_GATE for n in NODE_VOLTS]
NODE_JUDGED = np.array([g - n <= NODE_OFF + 1e-9 for g, n in NODE_POINTS])


# ---- Comparison --------------------------------------------------------------

UNPUBLISHED = ROOT / "build" / "devices" / "cards"


def card_models(corner, dev):
    """The published card set, or for a bin that is not published a card of
    its own fit, written apart so that no later step can read it."""
    if dev.l in cards.published(corner).get(dev.flavour, []):
        return cards.models(corner)
    folder = UNPUBLISHED / corner / dev.key
    path = cards.write_card(corner, dev.flavour, [dev.l], folder=folder)
    return f".include {path}"


def card_table(corner, dev, folder):
    table = sweep.measure(dev, card_models(corner, dev), folder)
    return table.rename(columns={"y0": "card"})


def joined(kit_table, card_table):
    keys = figures.KEYS + ["held"]
    right = card_table[keys + ["card"]]
    merged = figures.align(kit_table, right[figures.KEYS])
    merged["card"] = right["card"].to_numpy()
    if not (merged["held"].to_numpy() == right["held"].to_numpy()).all():
        raise SpiceError("kit and card sweeps disagree on which points are held out")
    return merged


def point_errors(table, dev):
    """Relative error above threshold and log10 error below it, for each point.

    Points where the kit's current is under 1 pA, and C-V rows, carry nan.
    """
    vth = figures.thresholds(table, dev)
    current = table.curve.isin(["idvg", "idvd"]).to_numpy()
    above = figures.above_threshold(table, dev, vth)
    kit, card = table["kit"].to_numpy(), table["card"].to_numpy()
    judged = current & (np.abs(kit) >= figures.PICOAMP)
    relative = np.full(len(table), np.nan)
    decades = np.full(len(table), np.nan)
    mask = judged & above
    relative[mask] = card[mask] / kit[mask] - 1.0
    mask = judged & ~above
    decades[mask] = (np.log10(np.maximum(np.abs(card[mask]), 1e-30))
                     - np.log10(np.abs(kit[mask])))
    return relative, decades


def bulk_errors(table):
    """log10 error of the forward bulk current at each Ib-Vd point.

    Points where the kit's current is under 1 pA, and every other curve,
    carry nan. A card current that is not positive counts as 1e-30 A, so a
    current of the wrong sense is a miss of many decades.
    """
    kit, card = table["kit"].to_numpy(), table["card"].to_numpy()
    judged = (table.curve.to_numpy() == "ibd") & (kit >= figures.PICOAMP)
    decades = np.full(len(table), np.nan)
    decades[judged] = (np.log10(np.maximum(card[judged], 1e-30)) - np.log10(kit[judged]))
    return decades


def bulk_figures(table, decades, held):
    """RMSPE, RMS log10 error, worst log10 error and its point, on the fitting
    or held-out Ib-Vd points."""
    data = "held-out" if held else "fitting"
    use = np.isfinite(decades) & (table["held"].to_numpy() == held)
    if not use.any():
        raise SpiceError(f"no {data} bulk current point of at least 1 pA")
    rows = table[use]
    at = np.flatnonzero(use)[int(np.argmax(np.abs(decades[use])))]
    return {
        "rmspe":       figures.rmspe(rows["card"], rows["kit"]),
        "rms_dec":     float(math.sqrt(np.mean(decades[use] ** 2))),
        "worst_dec":   float(np.max(np.abs(decades[use]))),
        "points":      int(use.sum()),
        "worst_point": point(table.iloc[at]),
    }


def worst(values):
    """Largest magnitude of the finite values; an empty set cannot be judged."""
    finite = values[np.isfinite(values)]
    if finite.size == 0:
        raise SpiceError("no point to judge")
    return float(np.max(np.abs(finite)))


def curve_rmspe(table, dev, held):
    """RMSPE of Id-Vg, gm-Vg, log(gds) and C-V on the fitting or held-out points."""
    rows = table[table.held == held]
    vth = figures.thresholds(table, dev)
    out = {}
    idvg = rows[rows.curve == "idvg"]
    above = figures.above_threshold(idvg, dev, vth)
    out["Id-Vg"] = figures.rmspe(idvg.card[above], idvg.kit[above])
    points = len(sweep.grid(0.0, sweep.SPAN, sweep.STEP_IV))
    step = sweep.STEP_IV * dev.scale
    kit = figures.derivative(idvg.kit.to_numpy()[:, None], points, step)[:, 0]
    card = figures.derivative(idvg.card.to_numpy()[:, None], points, step)[:, 0]
    inner = above.reshape(-1, points)[:, 1:-1].reshape(-1) & (kit > 0)
    out["gm-Vg"] = figures.rmspe(card[inner], kit[inner])
    idvd = rows[rows.curve == "idvd"]
    above = figures.above_threshold(idvd, dev, vth)
    kit = figures.derivative(idvd.kit.to_numpy()[:, None], points, step)[:, 0]
    card = figures.derivative(idvd.card.to_numpy()[:, None], points, step)[:, 0]
    inner = above.reshape(-1, points)[:, 1:-1].reshape(-1) & (kit > 0) & (card > 0)
    out["log(gds)"] = figures.rmspe(np.log(card[inner]), np.log(kit[inner]))
    cv = rows[rows.curve.isin(["cgg", "cgd"])]
    out["C-V"] = figures.rmspe(cv.card, cv.kit)
    cdd = rows[rows.curve == "cdd"]
    out["Cdd"] = figures.rmspe(cdd.card, cdd.kit)
    return out


def histogram(values, width=40):
    """Text histogram of absolute errors in percent."""
    values = np.abs(values[np.isfinite(values)]) * 100.0
    edges = (0.0,) + BINS + (math.inf,)
    counts = [int(np.sum((values >= lo) & (values < hi))) for lo, hi in zip(edges, edges[1:])]
    most = max(counts) or 1
    lines = []
    for (lo, hi), count in zip(zip(edges, edges[1:]), counts):
        label = f"{lo:g} to {hi:g} %" if math.isfinite(hi) else f"over {lo:g} %"
        lines.append(f"{label:>14} | {'#' * round(width * count / most):<{width}} {count}")
    return lines


# ---- Moderate inversion ------------------------------------------------------

def moderate_window(table, dev, vth=None):
    """True on Id rows from threshold to WINDOW_VGS above it at Vds of WINDOW_VDS and more.

    The table holds voltages of the 1.8 V plan, which the benches scale by
    dev.scale, so the window scales with them.
    """
    threshold = figures.row_thresholds(table, dev, vth)
    vgs, vds = table["vgs"].to_numpy(), table["vds"].to_numpy()
    with np.errstate(invalid="ignore"):
        return ((vgs > threshold) & (vgs <= threshold + WINDOW_VGS)
                & (vds >= WINDOW_VDS - PLAN_TOL))


def point(row):
    return {k: (v.item() if hasattr(v, "item") else v) for k, v in row[figures.KEYS].items()}


def moderate_errors(table, dev, held, vth=None):
    """Worst and RMS relative error of Id in moderate inversion, in percent."""
    kit, card = table["kit"].to_numpy(), table["card"].to_numpy()
    data = "held-out" if held else "fitting"
    window = moderate_window(table, dev, vth) & (table["held"].to_numpy() == held)
    if not (np.all(np.isfinite(kit[window])) and np.all(np.isfinite(card[window]))):
        raise SpiceError(f"{dev.key}: a {data} current in moderate inversion is not finite")
    use = window & (np.abs(kit) >= figures.PICOAMP)
    if not use.any():
        raise SpiceError(f"{dev.key}: no {data} point in moderate inversion")
    error = card[use] / kit[use] - 1.0
    at = np.flatnonzero(use)[int(np.argmax(np.abs(error)))]
    return {
        "worst_pct":   float(100.0 * np.max(np.abs(error))),
        "rms_pct":     float(100.0 * math.sqrt(np.mean(error ** 2))),
        "points":      int(error.size),
        "worst_point": point(table.iloc[at]),
    }


def cdd_by_temperature(table, temps=CDD_TEMPS):
    """RMSPE of Cdd at each temperature, keyed by the temperature as text."""
    out = {}
    for temp in temps:
        rows = table[(table.curve == "cdd") & (table.temp == temp)]
        if rows.empty:
            raise SpiceError(f"no Cdd row at {temp} C")
        out[str(temp)] = figures.rmspe(rows.card, rows.kit)
    return out


# ---- Plot data ---------------------------------------------------------------

def plot_data_path(corner, dev):
    return FIGURES / corner / f"{dev.key}.csv.gz"


def write_plot_data(corner, dev, table):
    """The joined kit and card table of a bin, kept for the report's plots."""
    path = plot_data_path(corner, dev)
    path.parent.mkdir(parents=True, exist_ok=True)
    table[PLOT_DATA].to_csv(path, index=False)
    return path


# ---- Step --------------------------------------------------------------------

def figure_name(dev, kind):
    return f"{dev.flavour}_l{round(dev.l * 100):03d}_{kind}"


def judge(corner, flavour, length, folder):
    dev = sweep.device(flavour, length)
    kit_table = sweep.read_sweep(corner, dev)
    table = joined(kit_table, card_table(corner, dev, folder))
    write_plot_data(corner, dev, table)
    relative, decades = point_errors(table, dev)
    held = table["held"].to_numpy()
    above = worst(relative[held]) * 100.0
    below = worst(decades[held])
    at = int(np.nanargmax(np.where(held, np.abs(relative), np.nan)))
    vth = figures.thresholds(table, dev)
    decades_bulk = bulk_errors(table)
    bulk = {"fitting": bulk_figures(table, decades_bulk, held=False),
            "held_out": bulk_figures(table, decades_bulk, held=True)}
    return {
        "flavour": flavour, "length": length, "corner": corner,
        "above_pct": above, "below_dec": below, "bulk_dec": bulk["held_out"]["worst_dec"],
        "worst_point": point(table.iloc[at]),
        "passed": above <= ABOVE_PCT and below <= BELOW_DEC
                  and bulk["held_out"]["worst_dec"] <= BULK_DEC,
        "bulk": bulk,
        "fitting": curve_rmspe(table, dev, held=False),
        "held_out": curve_rmspe(table, dev, held=True),
        "histogram": histogram(relative[held]),
        "histogram_below": histogram(decades[held] * math.log(10)),
        "moderate": {"fitting": moderate_errors(table, dev, held=False, vth=vth),
                     "held_out": moderate_errors(table, dev, held=True, vth=vth)},
        "cdd_by_temperature": cdd_by_temperature(table),
    }


# ---- Gate-to-node capacitance ---------------------------------------------------

def node_copies(dev, points, node_ac, meter):
    """Device copies with the drain, then the source, on a node of their own,
    and a current meter of each (source vg or vn)."""
    lines, meters = [], []
    for node in NODE_SIDES:
        for k, (vg, vn) in enumerate(points):
            tag = f"{node[0]}{k}"
            lines.append(f"vg{tag} g{tag} 0 dc {dev.sign * vg:.6g}")
            lines.append(f"vn{tag} n{tag} 0 dc {dev.sign * vn:.6g}{node_ac}")
            d, s = (f"n{tag}", "0") if node == "drain" else ("0", f"n{tag}")
            lines.append(f"x{tag} {d} g{tag} {s} 0 {dev.subckt} w={dev.w} l={dev.l}")
            meters.append(f"i({meter}{tag})")
    return lines, meters


def gate_to_node(models, dev, folder, cache=True):
    """Gate-to-node capacitance (F) with the drain and with the source on the
    AC node, one array a side, at every point of NODE_POINTS.

    The other diffusion terminal and the bulk sit at 0 V, and each bias point
    of each side is a copy with its own sources, so one AC run gives them all.
    """
    lines, meters = node_copies(dev, NODE_POINTS, " ac 1", "vg")
    deck = "\n".join([
        "* postcorner gate-to-node capacitance",
        ".option scale=1.0u",
        models,
        *lines,
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"ac lin 1 {sweep.FREQUENCY:g} {sweep.FREQUENCY:g}",
        "wrdata cap.dat " + " ".join(meters),
        ".endc",
        ".end",
    ]) + "\n"
    names, data = spice.run(deck, folder, {"cap.dat": None}, title="cap", cache=cache)["cap.dat"]
    imaginary = data[0, 2::2]
    if imaginary.size != len(meters):
        raise SpiceError(f"{folder}: {imaginary.size} capacitances for {len(meters)} bias points")
    farads = np.abs(imaginary) / (2 * math.pi * sweep.FREQUENCY)
    return dict(zip(NODE_SIDES, farads.reshape(len(NODE_SIDES), len(NODE_POINTS))))


def node_figures(card, kit):
    """Worst error of the card's gate-to-node capacitance against the kit's on
    each side, over the points whose gate-to-node voltage is at most NODE_OFF."""
    found = {}
    for side in NODE_SIDES:
        if not (np.all(np.isfinite(kit[side])) and np.all(kit[side] > 0)
                and np.all(np.isfinite(card[side]))):
            raise SpiceError(f"gate-to-node capacitance of the {side} side is not positive "
                             "and finite")
        errors = np.where(NODE_JUDGED, card[side] / kit[side] - 1, np.nan)
        at = int(np.nanargmax(np.abs(errors)))
        found[side] = {"worst_pct": 100.0 * float(errors[at]),
                       "gate": NODE_POINTS[at][0], "node": NODE_POINTS[at][1],
                       "kit_ff": 1e15 * float(kit[side][at]),
                       "card_ff": 1e15 * float(card[side][at])}
    return found


def node_job(corner, dev, folder):
    card = gate_to_node(card_models(corner, dev), dev, folder / "card")
    kit = gate_to_node(sweep.kit_models(corner), dev, folder / "kit")
    return node_figures(card, kit)


def fit_runs(corner):
    """Names of the runs that made every stage of the extracted bins; an
    unfinished bin or a stage without its run stops the step."""
    lengths = {}
    for flavour, length in sweep.extracted(corner):
        lengths.setdefault(flavour, []).append(length)
    return sorted({name for flavour, chosen in lengths.items()
                   for name in cards.fit_runs(fits.read_fit(corner, flavour), chosen)})


def run(corner, pool):
    """Judges every extracted bin; only published ones stand at the gate."""
    published = cards.published(corner)
    jobs = sweep.extracted(corner)
    results = pool.map(lambda job, folder: judge(corner, job[0], job[1], folder), jobs,
                       progress=f"devices {corner}")
    for result in results:
        result["published"] = result["length"] in published.get(result["flavour"], [])
    chosen = [(flavour, length) for flavour, length in NODE_BINS
              if length in published.get(flavour, [])]
    nodes = pool.map(lambda job, folder: node_job(corner, sweep.device(*job), folder), chosen,
                     progress=f"gate-to-node {corner}")
    for (flavour, length), found in zip(chosen, nodes):
        for result in results:
            if result["flavour"] == flavour and math.isclose(result["length"], length):
                result["gate_to_node"] = found
    return results


def write_figures(corner, results):
    """build/devices/CORNER.json, written last so that a step that stops
    leaves the figures of the last whole run."""
    path = FIGURES / f"{corner}.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = spice.partial_path(path)
    partial.write_text(json.dumps(results, indent=1) + "\n")
    partial.replace(path)
    return path


def print_figures(corner):
    path = FIGURES / f"{corner}.json"
    if not path.is_file():
        raise SpiceError(f"{path} does not exist; run 'postcorner devices' first")
    try:
        results = json.loads(path.read_text())
        published = [result for result in results if result["published"]]
        found = [(sweep.device(result["flavour"], result["length"]),
                  float(result["above_pct"]), float(result["below_dec"]),
                  float(result["bulk_dec"]))
                 for result in published]
    except (UnicodeDecodeError, ValueError, TypeError, KeyError) as err:
        raise SpiceError(f"{path}: unreadable ({type(err).__name__}: {err})") from None
    for dev, above, below, bulk in found:
        if not (math.isfinite(above) and math.isfinite(below) and math.isfinite(bulk)):
            raise SpiceError(f"{path}: {dev.flavour} L {dev.l:.2f} has a figure that is "
                             "not finite")
        print(f"{figure_name(dev, 'above_pct')} = {above:.4f}")
        print(f"{figure_name(dev, 'below_dec')} = {below:.5f}")
        print(f"{figure_name(dev, 'bulk_dec')} = {bulk:.5f}")
