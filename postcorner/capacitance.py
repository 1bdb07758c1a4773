# ----------------------------------------------------------------------------
# capacitance.py  Input pin capacitance of the cards against the kit
# ----------------------------------------------------------------------------

import csv
import fcntl
import math
from collections import Counter
from dataclasses import dataclass

from . import cards, configuration, logic, runner, spice, sweep
from .benches import PINCAP_LOAD, PINCAP_SLEW, Bench, pin_capacitances
from .configuration import Corner, condition_name, reference_corner
from .logic import EDGES
from .spice import ROOT, SpiceError
from .validation import MODEL_SETS

REPORT    = ROOT / "build" / "reports" / "capacitance.md"
TABLES    = ROOT / "build" / "capacitance"
COLUMNS   = ("cell", "pin", "output", "state", "edge", "vdd", "temp", "kit_fF", "card_fF",
             "e_pct")
FF        = 1e-15

# ---- Conditions ------------------------------------------------------------

# The supplies run from 1.05 V, the lowest of the validation set, where the
# pfet_01v8_hvt card's share of the error is largest, to the nominal 1.80 V.
# The temperatures are the ends of the fitted range, whose delay ratio places
# the crossover, so an error that differs between them moves it.
SUPPLIES       = (1.05, 1.28, 1.55, 1.80)     # V
TEMPERATURES   = (-40.0, 125.0)               # C, cold then hot


class CapacitanceError(SpiceError):
    pass


def conditions(process):
    """The gate's supplies at each temperature, with the thresholds of the
    process's reference corner."""
    reference = reference_corner(process)
    return [Corner(condition_name(process, vdd, temp), process, vdd, temp, False, False,
                   reference.name, reference.nom_process)
            for vdd in SUPPLIES for temp in TEMPERATURES]


def _same(a, b):
    return math.isclose(a, b, rel_tol=0, abs_tol=1e-9)


# ---- Figures ---------------------------------------------------------------

@dataclass(frozen=True)
class Figure:
    cell: str
    pin: str
    output: str
    when: str
    edge: str               # input edge
    vdd: float
    temp: float
    kit: float              # F
    card: float             # F

    @property
    def key(self):
        return (self.cell, self.pin, self.output, self.when, self.edge)

    @property
    def error(self):
        """e = card/kit - 1."""
        self.check()
        return self.card / self.kit - 1

    def check(self):
        """The figure itself, once its kit value is positive and both are finite."""
        if not (math.isfinite(self.kit) and self.kit > 0):
            raise CapacitanceError(f"{self.where()}: the kit's capacitance is {self.kit:g} F, "
                                   "so its error is undefined")
        if not math.isfinite(self.card):
            raise CapacitanceError(f"{self.where()}: the card's capacitance is {self.card:g} F")
        return self

    def point(self):
        state = "" if self.when == "1" else f" when {self.when}"
        return f"{self.cell} {self.pin} (to {self.output}{state}) {self.edge} at {self.vdd:.2f} V"

    def where(self):
        return f"{self.point()}, {self.temp:g} C"


def compare(entry, cells, measured):
    """Figures of one condition from the card and kit results of every cell.

    measured maps each model set to one list of pin capacitance rows a cell.
    A missing set, a row count or row that differs between the sets, or a
    kit value that is zero or not finite fails.
    """
    for name in MODEL_SETS:
        if name not in measured:
            raise CapacitanceError(f"{entry.name}: no {name} results")
        if len(measured[name]) != len(cells):
            raise CapacitanceError(f"{entry.name}: {name} results of {len(measured[name])} "
                                   f"cells for {len(cells)}")
    found = []
    for cell, card_rows, kit_rows in zip(cells, measured["card"], measured["kit"]):
        if len(card_rows) != len(kit_rows):
            raise CapacitanceError(f"{cell.name} at {entry.name}: {len(card_rows)} card rows "
                                   f"and {len(kit_rows)} kit rows")
        for card_row, kit_row in zip(card_rows, kit_rows):
            if card_row[:4] != kit_row[:4]:
                raise CapacitanceError(f"{cell.name} at {entry.name}: card and kit rows "
                                       "name different pins, states or edges")
            pin, output, state, edge, kit_farads = kit_row
            found.append(Figure(cell.name, pin, output, state.when, edge, entry.vdd,
                                entry.temp, float(kit_farads), float(card_row[4])).check())
    return found


def check_complete(figures, cells, where):
    """Refuses figures that leave out or repeat a pin, state or edge of a cell
    at a condition, or that belong to no condition."""
    expected = {(cell.name, arc.related, arc.pin, state.when, edge)
                for cell in cells for arc in cell.arcs for state in arc.states for edge in EDGES}
    placed = 0
    for entry in where:
        own = Counter(figure.key for figure in figures
                      if _same(figure.vdd, entry.vdd) and _same(figure.temp, entry.temp))
        placed += sum(own.values())
        if not own:
            raise CapacitanceError(f"{entry.name}: no figure")
        for key in sorted(expected):
            if own[key] != 1:
                cell, pin, output, when, edge = key
                state = "" if when == "1" else f" when {when}"
                count = "no figure" if own[key] == 0 else f"{own[key]} figures"
                raise CapacitanceError(f"{entry.name}: {count} of {cell} {pin} (to {output}"
                                       f"{state}) {edge}")
        if unknown := sorted(set(own) - expected):
            raise CapacitanceError(f"{entry.name}: a figure of {' '.join(unknown[0])}, which "
                                   "is no pin, state and edge of the cells")
    if placed != len(figures):
        raise CapacitanceError(f"{len(figures) - placed} figures at no condition of the gate")


# ---- Judging ---------------------------------------------------------------

def worst_error(figures):
    """The figure of largest |e|, the first of equals."""
    figures = list(figures)
    if not figures:
        raise CapacitanceError("no figure to judge")
    sizes = [abs(figure.error) for figure in figures]
    return figures[sizes.index(max(sizes))]


def worst_cold_hot(figures, temperatures=TEMPERATURES):
    """(cold, hot) figures of the largest |e(cold) - e(hot)| over every cell,
    pin, state, edge and supply, the first of equals. Every point needs
    exactly one figure at each of the two temperatures."""
    cold_temp, hot_temp = temperatures
    pairs = {}
    for figure in figures:
        figure.check()
        side = (0 if _same(figure.temp, cold_temp) else
                1 if _same(figure.temp, hot_temp) else None)
        if side is None:
            raise CapacitanceError(f"{figure.where()}: {figure.temp:g} C is neither "
                                   f"{cold_temp:g} C nor {hot_temp:g} C")
        pair = pairs.setdefault((figure.key, round(figure.vdd, 6)), [None, None])
        if pair[side] is not None:
            raise CapacitanceError(f"{figure.where()} is given twice")
        pair[side] = figure
    if not pairs:
        raise CapacitanceError("no figure to judge")
    for cold, hot in pairs.values():
        if cold is None or hot is None:
            missing = cold_temp if cold is None else hot_temp
            raise CapacitanceError(f"{(cold or hot).where()} has no figure at {missing:g} C")
    found = list(pairs.values())
    sizes = [abs(cold.error - hot.error) for cold, hot in found]
    return tuple(found[sizes.index(max(sizes))])


@dataclass(frozen=True)
class Verdict:
    worst: Figure
    cold: Figure
    hot: Figure

    @property
    def worst_pct(self):
        return 100 * abs(self.worst.error)

    @property
    def cold_hot_pts(self):
        return 100 * abs(self.cold.error - self.hot.error)


def judge(figures):
    """Both figures of the gate; every card value exactly equal to the kit's
    means that one model set was played twice, so that fails."""
    figures = list(figures)
    verdict = Verdict(worst_error(figures), *worst_cold_hot(figures))
    if all(figure.card == figure.kit for figure in figures):
        raise CapacitanceError("every card capacitance equals the kit's exactly, so the two "
                               "model sets were not both played")
    return verdict


def print_figures(verdict):
    cold, hot = verdict.cold, verdict.hot
    print(f"worst_pct = {verdict.worst_pct:.3f}")
    print(f"cold_hot_pts = {verdict.cold_hot_pts:.3f}")
    print(f"worst_point = {verdict.worst.where()}, e {100 * verdict.worst.error:+.3f} %")
    print(f"cold_hot_point = {cold.point()}, e {100 * cold.error:+.3f} % at "
          f"{cold.temp:g} C and {100 * hot.error:+.3f} % at {hot.temp:g} C")


# ---- Pool jobs -------------------------------------------------------------

def _job(job, folder):
    benches, title = job
    return pin_capacitances(benches, folder / title, title)


# ---- Step ------------------------------------------------------------------

def run(process, cell_names, pool):
    """Measures every input pin of the cells with the cards and with the
    kit's models at every condition and returns the figures."""
    # Runs of the step take turns, because signoff starts a command without
    # corners once for each corner at the same time. The later run reads the
    # cache.
    spice.make_folder(runner.RUNS)
    with open(runner.RUNS / f"capacitance_{process}.lock", "a") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        return _run(process, cell_names, pool)


def _run(process, cell_names, pool):
    card_models = cards.models(process)
    kit_models = sweep.kit_models(process)
    if card_models == kit_models:
        raise CapacitanceError("the card and kit model sets are the same text, so the gate "
                               "would compare a model set with itself")
    if not cell_names:
        raise CapacitanceError(f"{configuration.CELLS}: no active cell to measure")
    where = conditions(process)
    for entry in where:
        cards.check_conditions(process, entry.name, entry.vdd, entry.temp)
    cells = [logic.cell(name) for name in cell_names]
    for cell in cells:
        if refused := cards.refusals(process, cell.netlist):
            raise CapacitanceError(f"{cell.name} has devices that no published card serves: "
                                   + "; ".join(refused))

    # one deck of every cell for each condition and model set
    jobs = []
    for entry in where:
        levels = configuration.thresholds(entry)
        for name, models in zip(MODEL_SETS, (card_models, kit_models)):
            benches = [Bench(cell, entry, models, levels) for cell in cells]
            jobs.append(((entry.name, name), (benches, f"{entry.name}_{name}")))
    results = dict(zip([key for key, _ in jobs],
                       pool.map(_job, [job for _, job in jobs],
                                progress=f"capacitance {process}")))

    figures = []
    for entry in where:
        figures += compare(entry, cells, {name: results[(entry.name, name)]
                                          for name in MODEL_SETS})
    check_complete(figures, cells, where)
    return figures


# ---- Table and report ------------------------------------------------------

def table_path(process):
    return TABLES / f"{process}.csv"


def ordered(figures):
    """Figures of each pin, state and edge together, in the order of their
    first figure, by supply and then temperature."""
    order = {key: n for n, key in enumerate(dict.fromkeys(figure.key for figure in figures))}
    return sorted(figures, key=lambda figure: (order[figure.key], figure.vdd, figure.temp))


def write_table(path, figures, run_name):
    """Every figure as CSV, after a comment line that names the run."""
    spice.make_folder(path.parent)
    partial = spice.partial_path(path)
    with open(partial, "w", newline="") as handle:
        handle.write(f"# Generated by postcorner capacitance in the run '{run_name}'. "
                     "Do not edit.\n")
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(COLUMNS)
        for figure in ordered(figures):
            writer.writerow([figure.cell, figure.pin, figure.output, figure.when, figure.edge,
                             f"{figure.vdd:.2f}", f"{figure.temp:g}", f"{figure.kit / FF:.6f}",
                             f"{figure.card / FF:.6f}", f"{100 * figure.error:+.4f}"])
    partial.replace(path)
    return path


def read_table(path):
    """Figures of a table written by write_table; lines that begin with # are
    comments, and a row that does not parse fails with its line."""
    found, header = [], None
    with open(path, newline="") as handle:
        for number, line in enumerate(handle, start=1):
            if not line.strip() or line.startswith("#"):
                continue
            fields = next(csv.reader([line]))
            if header is None:
                if tuple(fields) != COLUMNS:
                    raise CapacitanceError(f"{path}:{number}: header {line.strip()!r}, "
                                           f"expected {','.join(COLUMNS)}")
                header = fields
                continue
            if len(fields) != len(COLUMNS):
                raise CapacitanceError(f"{path}:{number}: {len(fields)} fields, expected "
                                       f"{len(COLUMNS)}")
            row = dict(zip(COLUMNS, fields))
            try:
                found.append(Figure(row["cell"], row["pin"], row["output"], row["state"],
                                    row["edge"], float(row["vdd"]), float(row["temp"]),
                                    float(row["kit_fF"]) * FF, float(row["card_fF"]) * FF))
            except ValueError:
                raise CapacitanceError(f"{path}:{number}: unparsed line {line.strip()!r}") from None
    if header is None:
        raise CapacitanceError(f"{path}: no header line")
    return found


def write_report(figures, verdict, run_name, path=None):
    path = path or REPORT
    worst, cold, hot = verdict.worst, verdict.cold, verdict.hot
    lines = [
        f"# Pin capacitance gate of the run '{run_name}'",
        "",
        "Generated by `postcorner capacitance`. Do not edit. The input capacitance of every "
        "input pin of the active cells is the charge drawn from the pin's source over a "
        f"{PINCAP_SLEW * 1e9:g} ns ramp with {PINCAP_LOAD * 1e15:g} fF on every output, "
        "divided by the swing, in every sensitising state and for each input edge. It is "
        "measured with the published cards and with the kit's models on the kit's netlist "
        f"at {', '.join(f'{vdd:.2f}' for vdd in SUPPLIES)} V, each at "
        f"{' C and '.join(f'{temp:g}' for temp in TEMPERATURES)} C. A figure's error is "
        "e = card/kit - 1.",
        "",
        f"The worst error is {100 * worst.error:+.3f} %, at {worst.where()}. The largest "
        f"cold-to-hot difference is {verdict.cold_hot_pts:.3f} points, at "
        f"{cold.point()} ({100 * cold.error:+.3f} % at {cold.temp:g} C, "
        f"{100 * hot.error:+.3f} % at {hot.temp:g} C).",
        "",
        "The table gives every figure.",
        "",
        "| Cell | Pin | Output | State | Input edge | V | T (C) | Kit (fF) | Card (fF) | e (%) |",
        "|---|---|---|---|---|---|---|---|---|---|",
    ]
    for figure in ordered(figures):
        lines.append(f"| {figure.cell} | {figure.pin} | {figure.output} | {figure.when} | "
                     f"{figure.edge} | {figure.vdd:.2f} | {figure.temp:g} | "
                     f"{figure.kit / FF:.4f} | {figure.card / FF:.4f} | "
                     f"{100 * figure.error:+.3f} |")
    spice.make_folder(path.parent)
    partial = spice.partial_path(path)
    partial.write_text("\n".join(lines) + "\n")
    partial.replace(path)
    return path
