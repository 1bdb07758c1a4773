# ----------------------------------------------------------------------------
# report.py  Device report and its plots
# ----------------------------------------------------------------------------

import atexit
import json
import math
import os
import shutil
import tempfile
import zlib

import numpy as np
import pandas as pd

from . import bsim4, crossover, devices, extract, fits, sweep
from .spice import ROOT, SpiceError

REPORT      = ROOT / "build" / "reports" / "devices.md"
PLOTS       = ROOT / "build" / "plots"

PAPER       = {"Id-Vg": 3.84, "gm-Vg": 3.64, "log(gds)": 1.56, "C-V": 2.95}

# Kit and card plots
PLOT_TEMPS  = (sweep.NOMINAL, sweep.HELD_TEMP)
MICROAMP    = 1e-6
MARK_EVERY  = 3                 # card markers on every third sweep point
ERROR_BINS  = 80                # histogram bins
CURVES_TITLE = "{}, kit as lines, card as markers (hollow where held out)"


# ---- Extraction records ------------------------------------------------------

KEPT        = {"polish": "polish", "cmaes": "CMA-ES"}
NOT_RUN     = "not run"


def stage_records(fit, corner, flavour, length):
    """The bin's name for messages, its record, and its stage records in stage order."""
    key = f"{length:.2f}"
    where = f"{fits.fit_path(corner, flavour)} bin {key}"
    bin_fit = fit.get("bins", {}).get(key)
    if not isinstance(bin_fit, dict):
        raise SpiceError(f"{where}: no record of this bin")
    stages = bin_fit.get("stages", {})
    if missing := [stage for stage in fits.ORDER if not isinstance(stages.get(stage), dict)]:
        raise SpiceError(f"{where}: no record of stage {', '.join(missing)}")
    return where, bin_fit, [(stage, stages[stage]) for stage in fits.ORDER]


def _number(record, key, where):
    if key not in record:
        raise SpiceError(f"{where}: no {key!r}")
    value = record[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise SpiceError(f"{where}: {key!r} is {value!r}, not a finite number")
    return float(value)


def _run_figures(record, where, may_fail=False):
    """Loss, evaluations, worker-minutes and cost of a CMA-ES run or a polish.

    With may_fail, a loss of nan (a polish whose start point failed) is None.
    """
    loss = record.get("loss")
    if may_fail and isinstance(loss, float) and math.isnan(loss):
        loss = None
    else:
        loss = _number(record, "loss", where)
    return {"loss":        loss,
            "evaluations": int(_number(record, "evaluations", where)),
            "minutes":     _number(record, "core_minutes", where),
            "ms":          _number(record, "ms_per_evaluation", where)}


def stage_split(record, where):
    """Figures of one stage, of its CMA-ES run and of its polish (None where
    none ran).

    A record written before the polish existed gives its own loss, evaluations
    and worker-minutes as the CMA-ES figures, and a cost of its worker-minutes
    over its evaluations.
    """
    bound = record.get("on_bound")
    if not isinstance(bound, list) or not all(isinstance(name, str) for name in bound):
        raise SpiceError(f"{where}: 'on_bound' is {bound!r}, not a list of names")
    stage = {"loss":        _number(record, "loss", where),
             "evaluations": int(_number(record, "evaluations", where)),
             "minutes":     _number(record, "core_minutes", where),
             "restarts":    int(_number(record, "restarts", where)),
             "failed":      int(_number(record, "failed", where)),
             "on_bound":    bound}
    if "polish" in record and "cmaes" not in record:
        raise SpiceError(f"{where}: a polish record without its CMA-ES record")
    if "cmaes" not in record:
        if stage["evaluations"] <= 0:
            raise SpiceError(f"{where}: {stage['evaluations']} evaluations")
        cmaes = {"loss": stage["loss"], "evaluations": stage["evaluations"],
                 "minutes": stage["minutes"],
                 "ms": stage["minutes"] * 60e3 / stage["evaluations"]}
        return {"stage": stage, "cmaes": cmaes, "polish": None}
    for name in ("cmaes", "polish"):
        if name in record and not isinstance(record[name], dict):
            raise SpiceError(f"{where}: {name!r} is {record[name]!r}, not a record")
    cmaes = _run_figures(record["cmaes"], f"{where} cmaes")
    if "polish" not in record:
        return {"stage": stage, "cmaes": cmaes, "polish": None}
    ended, kept = record["polish"].get("ended"), record["polish"].get("kept")
    if kept not in KEPT:
        raise SpiceError(f"{where} polish: 'kept' is {kept!r}, not one of {', '.join(KEPT)}")
    if not isinstance(ended, str) or not ended.strip():
        raise SpiceError(f"{where} polish: 'ended' is {ended!r}, not a line of text")
    polish = _run_figures(record["polish"], f"{where} polish", may_fail=kept == "cmaes")
    # solver messages go into a table cell
    ended = " ".join(ended.split()).replace("|", "\\|")
    return {"stage": stage, "cmaes": cmaes, "polish": {**polish, "ended": ended, "kept": kept}}


def _history(rows, where):
    """Rows of evaluations and best loss that a log axis can draw.

    Leading rows of infinite loss (nothing finite seen yet) are dropped, so a
    polish whose start point failed leaves no row.
    """
    try:
        history = np.array(rows, dtype=float)
    except (TypeError, ValueError):
        raise SpiceError(f"{where} is not a list of [evaluations, loss] rows") from None
    if history.ndim != 2 or history.shape[1] != 2 or len(history) == 0:
        raise SpiceError(f"{where} is not a list of [evaluations, loss] rows")
    evaluations, loss = history[:, 0], history[:, 1]
    unseen = np.cumprod(loss == math.inf).astype(bool)
    if not (np.all(np.isfinite(evaluations)) and np.all(np.isfinite(loss) | unseen)):
        raise SpiceError(f"{where} holds a value that is not finite")
    if np.any(np.diff(evaluations) < 0):
        raise SpiceError(f"{where} has evaluations that go backwards")
    if np.any(loss[~unseen] <= 0):
        raise SpiceError(f"{where} has a loss of zero or less, which a log axis cannot draw")
    return history[~unseen]


def loss_history(record, where):
    """CMA-ES history, and the polish history offset by the CMA-ES evaluations
    (None where no polish ran), as rows of evaluations and best loss."""
    split = stage_split(record, where)
    cmaes = _history(record.get("history"), f"{where} history")
    if len(cmaes) == 0:
        raise SpiceError(f"{where} history has no finite loss")
    if split["polish"] is None:
        return cmaes, None
    polish = _history(record["polish"].get("history"), f"{where} polish history")
    polish[:, 0] += split["cmaes"]["evaluations"]
    return cmaes, polish


# ---- Loss history plots ------------------------------------------------------

def agg_pyplot():
    """pyplot on the Agg backend with a configuration folder it can write."""
    folder = os.environ.get("MPLCONFIGDIR")
    if not folder or not os.access(folder, os.W_OK):
        # matplotlib writes its font cache there and warns on every run when it cannot
        folder = tempfile.mkdtemp(prefix="postcorner-matplotlib-")
        atexit.register(shutil.rmtree, folder, ignore_errors=True)
        os.environ["MPLCONFIGDIR"] = folder
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot
    return pyplot


def _label(axis, title, xlabel, ylabel, which="major"):
    """Title, axis labels and a light grid of one panel."""
    axis.set_title(title)
    axis.set_xlabel(xlabel)
    axis.set_ylabel(ylabel)
    axis.grid(True, which=which, alpha=0.3)


def plot_history(histories, title, path):
    """One panel a stage; histories maps a stage to its CMA-ES and polish rows."""
    pyplot = agg_pyplot()
    columns = 3
    rows = -(-len(histories) // columns)
    figure, axes = pyplot.subplots(rows, columns, figsize=(4.0 * columns, 3.2 * rows),
                                   squeeze=False)
    try:
        for axis, (stage, (cmaes, polish)) in zip(axes.flat, histories.items()):
            axis.plot(cmaes[:, 0], cmaes[:, 1], drawstyle="steps-post", color="tab:blue",
                      label="CMA-ES")
            if polish is not None and len(polish):
                axis.plot(polish[:, 0], polish[:, 1], drawstyle="steps-post", color="tab:red",
                          label="polish")
            axis.set_yscale("log")
            _label(axis, f"stage {stage}", "evaluations", "best loss", which="both")
            axis.legend(loc="upper right", fontsize="small")
        for axis in list(axes.flat)[len(histories):]:
            axis.set_visible(False)
        figure.suptitle(title)
        figure.tight_layout()
        path.parent.mkdir(parents=True, exist_ok=True)
        figure.savefig(path, format="png", dpi=100)
    finally:
        pyplot.close(figure)
    return path


# ---- Kit and card plots ------------------------------------------------------

def read_plot_data(corner, dev):
    path = devices.plot_data_path(corner, dev)
    if not path.is_file():
        raise SpiceError(f"plot data {path} does not exist; run 'postcorner devices' first")
    try:
        table = pd.read_csv(path)
    except (OSError, EOFError, ValueError, zlib.error) as err:
        raise SpiceError(f"plot data {path} cannot be read: {err}") from None
    if missing := [column for column in devices.PLOT_DATA if column not in table.columns]:
        raise SpiceError(f"plot data {path} has no column {', '.join(missing)}")
    numeric = table[["temp", "vbs", "vgs", "vds", "kit", "card"]]
    if table["held"].dtype != bool or not all(pd.api.types.is_numeric_dtype(numeric[column])
                                              for column in numeric.columns):
        raise SpiceError(f"plot data {path} holds a value that is not a number or a flag")
    for temp in PLOT_TEMPS:
        for curve in ("idvg", "idvd"):
            if not ((table.curve == curve) & (table.temp == temp)).any():
                raise SpiceError(f"plot data {path} has no {curve} rows at {temp} C")
    return table


def _magnitudes(rows, dev, swept):
    """Swept voltage in volts of the device and currents of kit and card, all
    as magnitudes, so that a pfet is drawn as an nfet is."""
    rows = rows.sort_values(swept)
    return (np.abs(rows[swept].to_numpy()) * dev.scale, np.abs(rows["kit"].to_numpy()),
            np.abs(rows["card"].to_numpy()))


def _draw(axis, voltage, kit, card, colour, held, log):
    """Kit as a line and card as markers, hollow where held out; returns the legend handle."""
    from matplotlib.lines import Line2D
    if log:
        kit, card = (np.where(current > 0, current, np.nan) for current in (kit, card))
    else:
        kit, card = kit / MICROAMP, card / MICROAMP
    face = "none" if held else colour
    axis.plot(voltage, kit, color=colour, linewidth=1.4)
    axis.plot(voltage, card, linestyle="none", marker="o", markersize=3.5,
              markevery=MARK_EVERY, markerfacecolor=face, markeredgecolor=colour,
              markeredgewidth=0.8)
    return Line2D([], [], color=colour, linewidth=1.4, marker="o", markersize=4,
                  markerfacecolor=face, markeredgecolor=colour)


def _legend_beside(axis, handles, labels):
    axis.legend(handles, labels, loc="upper left", bbox_to_anchor=(1.02, 1.0), fontsize="small")


def _save(figure, title, path):
    figure.suptitle(title)
    figure.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, format="png", dpi=100, bbox_inches="tight")
    return path


def plot_idvg(table, dev, title, path):
    """Id-Vg at each plot temperature on linear and log current axes, every Vds and Vbs step."""
    pyplot = agg_pyplot()
    palette = pyplot.get_cmap("tab20c")
    figure, axes = pyplot.subplots(len(PLOT_TEMPS), 2, figsize=(13.0, 4.2 * len(PLOT_TEMPS)),
                                   squeeze=False)
    try:
        for (linear, log), temp in zip(axes, PLOT_TEMPS):
            rows = table[(table.curve == "idvg") & (table.temp == temp)]
            drains = sorted(rows.vds.unique())
            bodies = sorted(rows.vbs.unique(), key=abs)
            handles, labels = [], []
            # one hue a drain voltage, darkest at zero body bias
            for vbs in bodies:
                for vds in drains:
                    curve = rows[(rows.vds == vds) & (rows.vbs == vbs)]
                    colour = palette(4 * (drains.index(vds) % 5) + bodies.index(vbs) % 4)
                    held = bool(curve.held.all())
                    voltage, kit, card = _magnitudes(curve, dev, "vgs")
                    _draw(linear, voltage, kit, card, colour, held, log=False)
                    handles.append(_draw(log, voltage, kit, card, colour, held, log=True))
                    labels.append(f"|Vds| {vds * dev.scale:.2f} V, "
                                  f"|Vbs| {abs(vbs) * dev.scale:.2f} V"
                                  + (", held out" if held else ""))
            for axis, scale, unit in ((linear, "linear", "uA"), (log, "log", "A")):
                axis.set_yscale(scale)
                _label(axis, f"Id-Vg at {temp} C", "|Vgs| (V)", f"|Id| ({unit})", which="both")
            _legend_beside(log, handles, labels)
        return _save(figure, CURVES_TITLE.format(title), path)
    finally:
        pyplot.close(figure)


def plot_idvd(table, dev, title, path):
    """Id-Vd at each plot temperature, every Vgs step."""
    pyplot = agg_pyplot()
    palette = pyplot.get_cmap("tab10")
    figure, axes = pyplot.subplots(1, len(PLOT_TEMPS), figsize=(6.5 * len(PLOT_TEMPS), 4.6),
                                   squeeze=False)
    try:
        for axis, temp in zip(axes[0], PLOT_TEMPS):
            rows = table[(table.curve == "idvd") & (table.temp == temp)]
            handles, labels = [], []
            for index, vgs in enumerate(sorted(rows.vgs.unique())):
                curve = rows[rows.vgs == vgs]
                held = bool(curve.held.all())
                voltage, kit, card = _magnitudes(curve, dev, "vds")
                handles.append(_draw(axis, voltage, kit, card, palette(index % 10), held,
                                     log=False))
                labels.append(f"|Vgs| {vgs * dev.scale:.2f} V" + (", held out" if held else ""))
            _label(axis, f"Id-Vd at {temp} C", "|Vds| (V)", "|Id| (uA)")
            _legend_beside(axis, handles, labels)
        return _save(figure, CURVES_TITLE.format(title), path)
    finally:
        pyplot.close(figure)


def plot_ibd(table, dev, title, path):
    """Forward bulk current of the drain junction at every temperature, log current axis."""
    pyplot = agg_pyplot()
    palette = pyplot.get_cmap("coolwarm")
    rows = table[table.curve == "ibd"]
    temps = sorted(rows.temp.unique())
    if not temps:
        raise SpiceError(f"{title}: the plot data holds no Ib-Vd rows")
    figure, axes = pyplot.subplots(1, 1, figsize=(8.0, 4.8), squeeze=False)
    axis = axes[0][0]
    try:
        handles, labels = [], []
        for index, temp in enumerate(temps):
            curve = rows[rows.temp == temp]
            held = bool(curve.held.all())
            voltage, kit, card = _magnitudes(curve, dev, "vds")
            colour = palette(index / max(len(temps) - 1, 1))
            handles.append(_draw(axis, voltage, kit, card, colour, held, log=True))
            labels.append(f"{temp:g} C" + (", held out" if held else ""))
        axis.set_yscale("log")
        _label(axis, "Ib-Vd, drain junction forward biased, Vgs 0", "forward bias (V)",
               "|Ib| (A)", which="both")
        _legend_beside(axis, handles, labels)
        return _save(figure, CURVES_TITLE.format(title), path)
    finally:
        pyplot.close(figure)


def plot_errors(table, dev, title, path):
    """Histograms of the gate's held-out errors above and below threshold, with its limits."""
    relative, decades = devices.point_errors(table, dev)
    held = table["held"].to_numpy()
    panels = [(relative[held] * 100.0, devices.ABOVE_PCT, "%",
               "relative error of Id above threshold (%)"),
              (decades[held], devices.BELOW_DEC, "decade",
               "error of log10(Id) below threshold (decade)")]
    pyplot = agg_pyplot()
    figure, axes = pyplot.subplots(1, 2, figsize=(12.0, 4.2), squeeze=False)
    try:
        for axis, (values, limit, unit, label) in zip(axes[0], panels):
            values = values[np.isfinite(values)]
            # bins span the gate window at least, so a narrow spread still reads as margin
            span = max(limit, float(np.max(np.abs(values), initial=0.0)))
            axis.hist(values, bins=np.linspace(-span, span, ERROR_BINS + 1), color="tab:blue")
            axis.axvline(-limit, color="tab:red", linestyle="--", label=f"gate, {limit:g} {unit}")
            axis.axvline(limit, color="tab:red", linestyle="--")
            _label(axis, f"{values.size} held-out points", label, "points")
            axis.legend(loc="upper right", fontsize="small")
        return _save(figure, f"{title}, held-out errors of the device gate (card against kit)",
                     path)
    finally:
        pyplot.close(figure)


# ---- Report ------------------------------------------------------------------

def plot_path(corner, dev, kind):
    return PLOTS / corner / f"{devices.figure_name(dev, kind)}.png"


def _where(p):
    return f"{p['curve']} {p['temp']} C, Vgs {p['vgs']:g}, Vds {p['vds']:g}, Vbs {p['vbs']:g}"


def _data_rows(results, key, cells):
    """Table lines of every bin on fitting and on held-out points, from the
    figures under key and the cells that a function makes of them."""
    return [f"| {r['flavour']} | {r['length']:.2f} | {data.replace('_', '-')} | "
            + " | ".join(cells(r[key][data])) + " |"
            for r in results for data in ("fitting", "held_out")]


def _run_cells(figures):
    if figures is None:
        return [NOT_RUN] * 4
    loss = "failed" if figures["loss"] is None else f"{figures['loss']:.4g}"
    return [loss, str(figures["evaluations"]), f"{figures['minutes']:.2f}",
            f"{figures['ms']:.1f}"]


def extraction(corner, results):
    """Stage figures and loss histories of every bin, all read before any is used."""
    bins = []
    for r in results:
        fit = fits.read_fit(corner, r["flavour"])
        where, bin_fit, stages = stage_records(fit, corner, r["flavour"], r["length"])
        splits = {stage: stage_split(record, f"{where} stage {stage}")
                  for stage, record in stages}
        histories = {stage: loss_history(record, f"{where} stage {stage}")
                     for stage, record in stages}
        if not isinstance(bin_fit.get("start"), str):
            raise SpiceError(f"{where}: 'start' is {bin_fit.get('start')!r}, not a line of text")
        bins.append({"result": r, "start": bin_fit["start"], "splits": splits,
                     "histories": histories})
    return bins


def chosen_after_held_out(config=None):
    """Report lines for every fit chosen after its held-out figures were seen,
    from the [chosen_after_held_out] table of config/extract.toml."""
    config = extract.load_config() if config is None else config
    table = config.get("chosen_after_held_out", {})
    lines = []
    for name, reason in table.items():
        if not isinstance(reason, str) or not reason.strip():
            raise SpiceError(f"{extract.CONFIG}: [chosen_after_held_out] gives {name} no reason")
        lines += ["", f"The fit of {name} was chosen after its held-out figures had been seen: "
                      f"{reason.strip()}"]
    return lines


def write_report(corner, results, run_name, fit_runs):
    bins = extraction(corner, results)
    bin_devices = [sweep.device(r["flavour"], r["length"]) for r in results]
    tables = [read_plot_data(corner, dev) for dev in bin_devices]
    plots = []
    for b, dev, table in zip(bins, bin_devices, tables):
        r = b["result"]
        title = f"{r['flavour']}, L {r['length']:.2f} um, {corner}"
        paths = [plot_history(b["histories"], title, plot_path(corner, dev, "loss")),
                 plot_idvg(table, dev, title, plot_path(corner, dev, "idvg")),
                 plot_idvd(table, dev, title, plot_path(corner, dev, "idvd")),
                 plot_ibd(table, dev, title, plot_path(corner, dev, "ibd")),
                 plot_errors(table, dev, title, plot_path(corner, dev, "errors"))]
        plots.append(f"| {r['flavour']} | {r['length']:.2f} | "
                     + " | ".join(str(path.relative_to(ROOT)) for path in paths) + " |")

    lines = [
        "# Device report",
        "",
        f"Generated by `postcorner devices` in the run '{run_name}'. Do not edit. The fits "
        "were made by these runs of `postcorner extract` and its pilot scripts:",
        "",
        *[f"- {name}" for name in fit_runs],
        "",
        "The held-out points were read while the extraction was being designed (the design "
        "review gives the cases), so they are not untouched by the method's choices.",
        *chosen_after_held_out(),
        "",
        "## 1 Device gate",
        "",
        f"The gate judges held-out points only (every curve at {sweep.HELD_TEMP} C, Id-Vg at "
        "Vds 0.9 V and at Vbs -0.45 V, Id-Vd at Vgs 1.05 V and 1.65 V, at every temperature). "
        f"Above threshold the worst relative error of Id must be at most {devices.ABOVE_PCT:g} "
        f"%, below it the worst error of log10(Id) at most {devices.BELOW_DEC:g} decade. The "
        "forward bulk current of the drain junction (Ib-Vd) is judged at "
        f"{sweep.HELD_TEMP} C, where the worst error of its log10 must be at most "
        f"{devices.BULK_DEC:g} decade. Points where the kit's current is under 1 pA are not "
        "judged. The table gives the measured figures, with the worst point of the drain "
        "current.",
        "",
        "| Corner | Flavour | L (um) | Above threshold (%) | Below threshold (decade) | Bulk current (decade) | Worst point | Verdict | Published |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    for r in results:
        lines.append(f"| {r['corner']} | {r['flavour']} | {r['length']:.2f} | {r['above_pct']:.2f} | "
                     f"{r['below_dec']:.4f} | {r['bulk_dec']:.4f} | {_where(r['worst_point'])} | "
                     f"{'pass' if r['passed'] else 'miss'} | {'yes' if r['published'] else 'no'} |")

    # curve errors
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
    lines += ["",
              f"Stage 4 fits the ratio Cdd(T)/Cdd({sweep.NOMINAL} C), so the next table gives "
              "RMSPE of Cdd in percent at the coldest and hottest fitting temperatures, over "
              "every Cdd point at each.", "",
              "| Flavour | L (um) | " + " | ".join(f"Cdd at {t} C" for t in devices.CDD_TEMPS) + " |",
              "|---|---|" + "---|" * len(devices.CDD_TEMPS)]
    for r in results:
        cdd = r["cdd_by_temperature"]
        lines.append(f"| {r['flavour']} | {r['length']:.2f} | "
                     + " | ".join(f"{cdd[str(t)]:.3f}" for t in devices.CDD_TEMPS) + " |")

    lines += ["",
              "Stage 3c fits the forward bulk current of the drain junction, from 0 to "
              f"{sweep.FORWARD:g} V of forward bias with the gate, source and bulk at 0 V. The "
              "next table gives its RMSPE, the RMS and worst error of its log10, and the worst "
              "point, on the fitting temperatures and on the held-out "
              f"{sweep.HELD_TEMP} C, over the points where the kit's current is at least 1 pA. "
              "The drain voltage is given as for an nfet.", "",
              "| Flavour | L (um) | Data | RMSPE (%) | RMS (decade) | Worst (decade) | Points | Worst point |",
              "|---|---|---|---|---|---|---|---|"]
    lines += _data_rows(results, "bulk", lambda b: [
        f"{b['rmspe']:.2f}", f"{b['rms_dec']:.4f}", f"{b['worst_dec']:.4f}", str(b["points"]),
        _where(b["worst_point"])])

    # histograms
    lines += ["", "## 3 Held-out error histograms", ""]
    for r in results:
        lines += [f"{r['flavour']}, L {r['length']:.2f} um, relative error of Id above threshold:",
                  "", "```", *r["histogram"], "```", "",
                  f"{r['flavour']}, L {r['length']:.2f} um, error of Id below threshold "
                  "(natural-log difference in percent):", "", "```", *r["histogram_below"], "```", ""]

    # extraction
    lines += ["## 4 Extraction", "",
              "The table gives each stage's final loss, evaluations, worker-minutes and the "
              "parameters that ended on a bound. A stage's figures cover its CMA-ES run and its "
              "polish together.", "",
              "| Flavour | L (um) | Stage | Loss | Evaluations | Worker-minutes | Restarts | Failed | On a bound |",
              "|---|---|---|---|---|---|---|---|---|"]
    for b in bins:
        r = b["result"]
        for stage, split in b["splits"].items():
            s = split["stage"]
            lines.append(f"| {r['flavour']} | {r['length']:.2f} | {stage} | {s['loss']:.4g} | "
                         f"{s['evaluations']} | {s['minutes']:g} | {s['restarts']} | "
                         f"{s['failed']} | {' '.join(s['on_bound']) or 'none'} |")
    lines += ["",
              "The next table splits each stage into its CMA-ES run and the least-squares polish "
              "that follows it. Cost is the worker time of one evaluation in ms. A stage recorded "
              "before the polish was added shows the polish as not run, and its CMA-ES cost is its "
              "worker-minutes over its evaluations.", "",
              "| Flavour | L (um) | Stage | CMA-ES loss | CMA-ES evaluations | CMA-ES worker-minutes "
              "| CMA-ES cost (ms) | Polish loss | Polish evaluations | Polish worker-minutes "
              "| Polish cost (ms) | Polish ended by | Kept |",
              "|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    totals = []
    for b in bins:
        r = b["result"]
        for stage, split in b["splits"].items():
            polish = split["polish"]
            ended = polish["ended"] if polish else NOT_RUN
            kept = KEPT[polish["kept"] if polish else "cmaes"]
            lines.append(f"| {r['flavour']} | {r['length']:.2f} | {stage} | "
                         + " | ".join(_run_cells(split["cmaes"]) + _run_cells(polish)
                                      + [ended, kept]) + " |")
        total = sum(split["stage"]["minutes"] for split in b["splits"].values())
        totals.append(f"| {r['flavour']} | {r['length']:.2f} | {total:.2f} |")
    lines += ["", "The table gives each bin's worker-minutes over all stages.", "",
              "| Flavour | L (um) | Worker-minutes |", "|---|---|---|", *totals]
    temps = " and ".join(f"{temp} C" for temp in PLOT_TEMPS)
    lines += ["",
              "The plots of each bin are listed below. The loss history has one panel a stage, "
              "with the polish drawn after the CMA-ES evaluations of its stage. Id-Vg, on linear "
              f"and log current axes, and Id-Vd are drawn at {temps} with the kit as lines and "
              "the card as markers, hollow where a curve is held out. Voltages and currents are "
              "drawn as magnitudes, so that an nfet and a pfet look alike. The bulk current is "
              "drawn at every temperature. The error histograms "
              "hold the held-out points and errors of the device gate. The plots are written by "
              "the build and are not committed.", "",
              "| Flavour | L (um) | Loss history | Id-Vg | Id-Vd | Ib-Vd | Held-out errors |",
              "|---|---|---|---|---|---|---|", *plots]
    lines += ["", "The table gives the point each bin's first stage started from.", "",
              "| Flavour | L (um) | Start |", "|---|---|---|",
              *[f"| {b['result']['flavour']} | {b['result']['length']:.2f} | {b['start']} |"
                for b in bins]]

    # moderate inversion
    lines += ["", "## 5 Moderate inversion", "",
              "The table gives the relative error of Id from threshold to "
              f"{devices.WINDOW_VGS:g} V above it, at Vds of {devices.WINDOW_VDS:g} V and more, "
              "on fitting and held-out points. Threshold is the gate voltage at which the kit's Id equals 100 nA x W/L, found on each Id-Vg "
              "curve and interpolated in Vds for Id-Vd points. Voltages are given as for an nfet "
              "of the 1.8 V flavours, with every sign reversed for a pfet and scaled by 5.5/1.95 "
              "for the 5 V pair. Points where the kit's current is under 1 pA are not judged.", "",
              "| Flavour | L (um) | Data | Worst (%) | RMS (%) | Points | Worst point |",
              "|---|---|---|---|---|---|---|"]
    lines += _data_rows(results, "moderate", lambda m: [
        f"{m['worst_pct']:.2f}", f"{m['rms_pct']:.2f}", str(m["points"]),
        _where(m["worst_point"])])
    lines += gate_charge(corner, results)
    REPORT.parent.mkdir(parents=True, exist_ok=True)
    REPORT.write_text("\n".join(lines) + "\n")
    return REPORT


def gate_charge(corner, results):
    """Section 6: the fitted oxide, C-V RMSPE and gate-to-node capacitance."""
    lines = ["", "## 6 Gate charge", "",
             "Stage 1 fits Cgg at Vds 0.05 V and 27 C together with the drain current, so "
             "that the flat band comes from the long-channel threshold terms. The table gives "
             "each bin's fitted TOXE, the bounds of its oxide class, and its C-V RMSPE "
             "(Cgg and Cgd) beside the reference paper's "
             f"{PAPER['C-V']} %, which judges another model and is a comparison only.", "",
             "| Flavour | L (um) | TOXE (nm) | Bounds (nm) | On a bound | C-V fitting (%) "
             "| C-V held-out (%) | Reference paper (%) |",
             "|---|---|---|---|---|---|---|---|"]
    for r in results:
        dev = sweep.device(r["flavour"], r["length"])
        fit = fits.read_fit(corner, r["flavour"])
        _, bin_fit, _ = stage_records(fit, corner, r["flavour"], r["length"])
        toxe = fits.fitted_values(bin_fit).get("toxe")
        if isinstance(toxe, bool) or not isinstance(toxe, (int, float)):
            raise SpiceError(f"{fits.fit_path(corner, r['flavour'])}: bin {r['length']:.2f} "
                             "has no fitted TOXE")
        lower, upper = bsim4.BY_NAME["toxe"].bounds(dev.type, dev.oxide)
        bound = "yes" if bsim4.on_bound({"toxe": toxe}, dev.type, dev.oxide) else "no"
        lines.append(f"| {r['flavour']} | {r['length']:.2f} | {toxe * 1e9:.3f} | "
                     f"{lower * 1e9:g} to {upper * 1e9:g} | {bound} | "
                     f"{r['fitting']['C-V']:.2f} | {r['held_out']['C-V']:.2f} | {PAPER['C-V']} |")
    nodes = [r for r in results if "gate_to_node" in r]
    lines += ["",
              "The next table gives the worst error of the card's gate-to-node capacitance "
              "against the kit's, with the drain and with the source on the AC node, over the "
              f"points whose gate-to-node voltage is at most {devices.NODE_OFF:g} V, where "
              "overlap and fringing set it (gate at "
              + ", ".join(f"{v:g}" for v in devices.NODE_GATE) + " V, node at "
              + ", ".join(f"{v:g}" for v in devices.NODE_VOLTS) + " V, signs reversed for a "
              "pfet, 1 MHz).", "",
              "| Flavour | L (um) | Side | Worst (%) | Gate (V) | Node (V) | Kit (fF) | Card (fF) |",
              "|---|---|---|---|---|---|---|---|"]
    for r in nodes:
        for side in devices.NODE_SIDES:
            n = r["gate_to_node"][side]
            lines.append(f"| {r['flavour']} | {r['length']:.2f} | {side} | {n['worst_pct']:+.2f} | "
                         f"{n['gate']:g} | {n['node']:g} | {n['kit_ff']:.4f} | {n['card_ff']:.4f} |")
    return lines + fanout_crossover(corner)


def fanout_crossover(corner):
    """The crossover of inv_2 into four copies of itself, from build/fo4."""
    path = crossover.FOLDER / f"{corner}.json"
    if not path.is_file():
        raise SpiceError(f"{path} does not exist; run 'postcorner fo4' first")
    try:
        found = json.loads(path.read_text())
        sets = {name: found["model_sets"][name] for name in crossover.MODEL_SETS}
        run_name, shift = found["run"], found["difference_mv"]
        rows = []
        for name, side in sets.items():
            supply = side["crossover_v"]
            where = ("none in the range" if supply is None else
                     f"{supply:.4f} | {side['bracket_v'][0]:.4f} to {side['bracket_v'][1]:.4f}")
            if supply is None:
                where += " | none"
            rows.append(f"| {'cards' if name == 'card' else 'kit models'} | {where} | "
                        f"{side['ratio_low']:+.4f} | {side['ratio_high']:+.4f} | {side['decks']} |")
    except (UnicodeDecodeError, ValueError, TypeError, KeyError, IndexError) as err:
        raise SpiceError(f"{path}: unreadable ({type(err).__name__}: {err})") from None
    return ["",
            "The crossover of sky130_fd_sc_hd__inv_2 driving four copies of itself is the "
            "supply at which its falling output edge, driven by an ideal 100 ps ramp, is as "
            f"fast at {crossover.COLD} C as at {crossover.HOT} C. It is found by a scan in "
            f"{crossover.GRID * 1e3:g} mV steps from {crossover.LOW:.2f} V to "
            f"{crossover.HIGH:.2f} V and a bisection to {crossover.WIDTH * 1e3:g} mV, with the "
            "cards and with the kit's models, as a second simulation ahead of the crossover "
            f"gate. Generated by `postcorner fo4` in the run '{run_name}'. The table gives "
            "r = ln(delay(-40 C)/delay(125 C)) at the range ends.", "",
            "| Models | Crossover (V) | Bracket (V) | r at 1.00 V | r at 1.95 V | Decks |",
            "|---|---|---|---|---|---|", *rows, "",
            "Cards less kit: " + ("none, a model set does not cross in the range."
                                  if shift is None else f"{shift:+.1f} mV.")]
