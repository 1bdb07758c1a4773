# ----------------------------------------------------------------------------
# devices.py  Device gate and device report, kit against card
# ----------------------------------------------------------------------------

import json
import math

import numpy as np
import pandas as pd

from . import cards, extract, sweep
from .spice import ROOT, SpiceError

REPORT      = ROOT / "build" / "reports" / "devices.md"
FIGURES     = ROOT / "build" / "devices"

ABOVE_PCT   = 5.0               # worst relative error of Id above threshold
BELOW_DEC   = 0.05              # worst absolute log10 error of Id below threshold
PICOAMP     = 1e-12
PAPER       = {"Id-Vg": 3.84, "gm-Vg": 3.64, "log(gds)": 1.56, "C-V": 2.95}
BINS        = (0.5, 1, 2, 3, 4, 5, 7.5, 10, 20, 50)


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
    keys = extract.KEYS + ["held"]
    right = card_table[keys + ["card"]]
    merged = extract.align(kit_table, right[extract.KEYS])
    merged["card"] = right["card"].to_numpy()
    if not (merged["held"].to_numpy() == right["held"].to_numpy()).all():
        raise SpiceError("kit and card sweeps disagree on which points are held out")
    return merged


def point_errors(table, dev):
    """Relative error above threshold and log10 error below it, for each point.

    Points where the kit's current is under 1 pA, and C-V rows, carry nan.
    """
    vth = extract.thresholds(table, dev)
    current = table.curve.isin(["idvg", "idvd"]).to_numpy()
    above = extract.above_threshold(table, dev, vth)
    kit, card = table["kit"].to_numpy(), table["card"].to_numpy()
    judged = current & (np.abs(kit) >= PICOAMP)
    relative = np.full(len(table), np.nan)
    decades = np.full(len(table), np.nan)
    mask = judged & above
    relative[mask] = card[mask] / kit[mask] - 1.0
    mask = judged & ~above
    decades[mask] = (np.log10(np.maximum(np.abs(card[mask]), 1e-30))
                     - np.log10(np.abs(kit[mask])))
    return relative, decades


def worst(values):
    """Largest magnitude of the finite values; an empty set cannot be judged."""
    finite = values[np.isfinite(values)]
    if finite.size == 0:
        raise SpiceError("no point to judge")
    return float(np.max(np.abs(finite)))


def rmspe(card, kit):
    card, kit = np.asarray(card, float), np.asarray(kit, float)
    if card.size == 0 or card.shape != kit.shape:
        raise SpiceError("RMSPE needs two arrays of the same, nonzero size")
    if not (np.all(np.isfinite(card)) and np.all(np.isfinite(kit)) and np.all(kit != 0)):
        raise SpiceError("RMSPE of a point that is not finite or a zero kit value")
    return float(100.0 * math.sqrt(np.mean((card / kit - 1.0) ** 2)))


def curve_rmspe(table, dev, held):
    """RMSPE of Id-Vg, gm-Vg, log(gds) and C-V on the fitting or held-out points."""
    rows = table[table.held == held]
    vth = extract.thresholds(table, dev)
    out = {}
    idvg = rows[rows.curve == "idvg"]
    above = extract.above_threshold(idvg, dev, vth)
    out["Id-Vg"] = rmspe(idvg.card[above], idvg.kit[above])
    points = len(sweep.grid(0.0, sweep.SPAN, sweep.STEP_IV))
    step = sweep.STEP_IV * dev.scale
    kit = extract.derivative(idvg.kit.to_numpy()[:, None], points, step)[:, 0]
    card = extract.derivative(idvg.card.to_numpy()[:, None], points, step)[:, 0]
    inner = above.reshape(-1, points)[:, 1:-1].reshape(-1) & (kit > 0)
    out["gm-Vg"] = rmspe(card[inner], kit[inner])
    idvd = rows[rows.curve == "idvd"]
    above = extract.above_threshold(idvd, dev, vth)
    kit = extract.derivative(idvd.kit.to_numpy()[:, None], points, step)[:, 0]
    card = extract.derivative(idvd.card.to_numpy()[:, None], points, step)[:, 0]
    inner = above.reshape(-1, points)[:, 1:-1].reshape(-1) & (kit > 0) & (card > 0)
    out["log(gds)"] = rmspe(np.log(card[inner]), np.log(kit[inner]))
    cv = rows[rows.curve.isin(["cgg", "cgd"])]
    out["C-V"] = rmspe(cv.card, cv.kit)
    cdd = rows[rows.curve == "cdd"]
    out["Cdd"] = rmspe(cdd.card, cdd.kit)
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


# ---- Step --------------------------------------------------------------------

def figure_name(dev, kind):
    return f"{dev.flavour}_l{round(dev.l * 100):03d}_{kind}"


def judge(corner, flavour, length, folder):
    dev = sweep.device(flavour, length)
    kit_table = sweep.read_sweep(corner, dev)
    table = joined(kit_table, card_table(corner, dev, folder))
    relative, decades = point_errors(table, dev)
    held = table["held"].to_numpy()
    above = worst(relative[held]) * 100.0
    below = worst(decades[held])
    at = int(np.nanargmax(np.where(held, np.abs(relative), np.nan)))
    return {
        "flavour": flavour, "length": length, "corner": corner,
        "above_pct": above, "below_dec": below,
        "worst_point": {k: (v.item() if hasattr(v, "item") else v)
                        for k, v in table.iloc[at][extract.KEYS].items()},
        "passed": above <= ABOVE_PCT and below <= BELOW_DEC,
        "fitting": curve_rmspe(table, dev, held=False),
        "held_out": curve_rmspe(table, dev, held=True),
        "histogram": histogram(relative[held]),
        "histogram_below": histogram(decades[held] * math.log(10)),
    }


def run(corner, pool):
    """Judges every extracted bin; only published ones stand at the gate."""
    published = cards.published(corner)
    jobs = sweep.extracted(corner)
    results = pool.map(lambda job, folder: judge(corner, job[0], job[1], folder), jobs,
                       progress=f"devices {corner}")
    for result in results:
        result["published"] = result["length"] in published.get(result["flavour"], [])
    FIGURES.mkdir(parents=True, exist_ok=True)
    (FIGURES / f"{corner}.json").write_text(json.dumps(results, indent=1) + "\n")
    return results


def print_figures(corner):
    path = FIGURES / f"{corner}.json"
    if not path.is_file():
        raise SpiceError(f"{path} does not exist; run 'postcorner devices' first")
    for result in json.loads(path.read_text()):
        if not result["published"]:
            continue
        dev = sweep.device(result["flavour"], result["length"])
        print(f"{figure_name(dev, 'above_pct')} = {result['above_pct']:.4f}")
        print(f"{figure_name(dev, 'below_dec')} = {result['below_dec']:.5f}")


def write_report(corner, results, run_name, fit_runs):
    lines = [
        "# Device report",
        "",
        f"Generated by `postcorner devices` in the run '{run_name}'. Do not edit. The fits "
        "were made by these runs of `postcorner extract`:",
        "",
        *[f"- {name}" for name in fit_runs],
        "",
        "The held-out points were read while the extraction was being designed (the design "
        "review gives the cases), so they are not untouched by the method's choices.",
        "",
        "## 1 Device gate",
        "",
        f"The gate judges held-out points only (every curve at {sweep.HELD_TEMP} C, Id-Vg at "
        "Vds 0.9 V and at Vbs -0.45 V, Id-Vd at Vgs 1.05 V and 1.65 V, at every temperature). "
        f"Above threshold the worst relative error of Id must be at most {ABOVE_PCT:g} %, below "
        f"it the worst error of log10(Id) at most {BELOW_DEC:g} decade. Points where the kit's "
        "current is under 1 pA are not judged. The table gives the measured figures.",
        "",
        "| Corner | Flavour | L (um) | Above threshold (%) | Below threshold (decade) | Worst point | Verdict | Published |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for r in results:
        p = r["worst_point"]
        where = f"{p['curve']} {p['temp']} C, Vgs {p['vgs']:g}, Vds {p['vds']:g}, Vbs {p['vbs']:g}"
        lines.append(f"| {r['corner']} | {r['flavour']} | {r['length']:.2f} | {r['above_pct']:.2f} | "
                     f"{r['below_dec']:.4f} | {where} | {'pass' if r['passed'] else 'miss'} | "
                     f"{'yes' if r['published'] else 'no'} |")
    lines += [
        "",
        "## 2 Curve errors",
        "",
        "The table gives RMSPE in percent on fitting and held-out points. Id-Vg and gm-Vg are "
        "judged above threshold, log(gds) on Id-Vd above threshold, C-V over Cgg and Cgd. The "
        "reference paper's figures for its own BSIM-CMG fits (A Covariance Matrix Adaptation "
        "Evolutionary Strategy Parameter Extractor for BSIM-CMG, section III) stand beside them "
        "as a comparison only, since they judge another model and other data.",
        "",
        "| Flavour | L (um) | Data | Id-Vg | gm-Vg | log(gds) | C-V | Cdd |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for r in results:
        for data in ("fitting", "held_out"):
            f = r[data]
            lines.append(f"| {r['flavour']} | {r['length']:.2f} | {data.replace('_', '-')} | "
                         f"{f['Id-Vg']:.2f} | {f['gm-Vg']:.2f} | {f['log(gds)']:.2f} | "
                         f"{f['C-V']:.2f} | {f['Cdd']:.2f} |")
    lines.append(f"| reference paper | | | {PAPER['Id-Vg']} | {PAPER['gm-Vg']} | "
                 f"{PAPER['log(gds)']} | {PAPER['C-V']} | |")
    lines += ["", "## 3 Held-out error histograms", ""]
    for r in results:
        lines += [f"{r['flavour']}, L {r['length']:.2f} um, relative error of Id above threshold:",
                  "", "```", *r["histogram"], "```", "",
                  f"{r['flavour']}, L {r['length']:.2f} um, error of Id below threshold "
                  "(natural-log difference in percent):", "", "```", *r["histogram_below"], "```", ""]
    lines += ["## 4 Extraction", "",
              "The table gives each stage's final loss, evaluations, core-minutes and the "
              "parameters that ended on a bound.", "",
              "| Flavour | L (um) | Stage | Loss | Evaluations | Core-minutes | Restarts | Failed | On a bound |",
              "|---|---|---|---|---|---|---|---|---|"]
    starts = []
    for r in results:
        bin_fit = extract.read_fit(corner, r["flavour"])["bins"][f"{r['length']:.2f}"]
        for stage in extract.ORDER:
            s = bin_fit["stages"][stage]
            lines.append(f"| {r['flavour']} | {r['length']:.2f} | {stage} | {s['loss']:.4g} | "
                         f"{s['evaluations']} | {s['core_minutes']} | {s['restarts']} | "
                         f"{s['failed']} | {' '.join(s['on_bound']) or 'none'} |")
        starts.append(f"| {r['flavour']} | {r['length']:.2f} | {bin_fit['start']} |")
    lines += ["", "The table gives the point each bin's first stage started from.", "",
              "| Flavour | L (um) | Start |", "|---|---|---|", *starts]
    REPORT.parent.mkdir(parents=True, exist_ok=True)
    REPORT.write_text("\n".join(lines) + "\n")
    return REPORT
