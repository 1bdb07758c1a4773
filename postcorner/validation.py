# ----------------------------------------------------------------------------
# validation.py  Cell playback of the cards against the kit at unseen points
# ----------------------------------------------------------------------------

import fcntl
import math
from dataclasses import dataclass

from . import cards, configuration, liberty, logic, runner, sweep
from .benches import BATCH_COPIES, SPAN_FLOOR, Bench, Point, finished, pin_capacitance
from .configuration import Corner
from .grid import LOAD_MIN, SLEW_MAX, SLEW_MIN, axis
from .logic import EDGES
from .spice import ROOT, SpiceError

REPORT  = ROOT / "build" / "reports" / "validation.md"

# ---- Conditions ------------------------------------------------------------

# ---- Points ----------------------------------------------------------------

REFERENCE_SLEWS   = (20e-12, 100e-12, 500e-12)     # s, reference points of the surfaces
FANOUT            = 4                              # reference load, in input capacitances
INDEX_LOAD        = LOAD_MIN                       # F, least load index of every table
SPAN              = SPAN_FLOOR                     # s, first run time after the input ramp

# ---- Allowance -------------------------------------------------------------

ALLOWED_SHARE     = 0.05      # of the kit's value
ALLOWED_FLOOR     = 2e-12     # s

KINDS             = ("delay", "transition")
MODEL_SETS        = ("card", "kit")


class ValidationError(SpiceError):
    pass


# ---- Errors and allowance --------------------------------------------------

def allowance(kit):
    """Allowed error of a figure: 5 % of the kit's value or 2 ps, the larger."""
    return max(ALLOWED_SHARE * abs(kit), ALLOWED_FLOOR)


@dataclass(frozen=True)
class Figure:
    cell: str
    condition: str
    arc: str
    when: str
    edge: str               # output edge
    kind: str               # delay or transition
    slew: float
    load: float
    kit: float
    card: float

    @property
    def error(self):
        return self.card - self.kit

    @property
    def ratio(self):
        return abs(self.error) / allowance(self.kit)

    @property
    def relative(self):
        if self.kit == 0:
            raise ValidationError(f"{self.where()}: the kit's value is 0, so its relative "
                                  "error is undefined")
        return abs(self.error) / abs(self.kit)

    def where(self):
        state = "" if self.when == "1" else f" when {self.when}"
        return (f"{self.cell} {self.arc}{state} {self.edge} {self.kind} at {self.condition}, "
                f"slew {self.slew * 1e12:.4g} ps, load {self.load * 1e15:.4g} fF")


def worst(figures, key):
    """The figure with the largest key, the first of equals."""
    figures = list(figures)
    if not figures:
        raise ValidationError("no figure to judge")
    found = figures[0]
    for figure in figures[1:]:
        if key(figure) > key(found):
            found = figure
    return found


def compare(cell, condition, points, measured):
    """Figures of every point from the card and kit results of one condition.

    measured maps each model set to one (delay, slew) pair a point. A missing
    set, a count that differs from the points or a value that is not finite
    fails, because it would leave a point unjudged.
    """
    for name in MODEL_SETS:
        if name not in measured:
            raise ValidationError(f"{cell} at {condition}: no {name} results")
        if len(measured[name]) != len(points):
            raise ValidationError(f"{cell} at {condition}: {len(measured[name])} {name} results "
                                  f"for {len(points)} points")
    figures = []
    for point, card, kit in zip(points, measured["card"], measured["kit"]):
        for k, kind in enumerate(KINDS):
            values = (card[k], kit[k]) if card is not None and kit is not None else None
            if values is None or not all(math.isfinite(value) for value in values):
                raise ValidationError(f"{cell} at {condition}: no finite {kind} for "
                                      f"{point.arc.name} {point.edge}, slew "
                                      f"{point.slew * 1e12:.4g} ps, load {point.load * 1e15:.4g} fF")
            figures.append(Figure(cell, condition, point.arc.name, point.state.when, point.edge,
                                  kind, point.slew, point.load, float(kit[k]), float(card[k])))
    return figures


# ---- Conditions ------------------------------------------------------------

def condition_name(process, vdd, temp):
    """Liberty-style name of a supply and temperature (tt_n40C_1v28)."""
    degrees = f"n{-round(temp):02d}" if temp < 0 else f"{round(temp):03d}"
    volts = f"{vdd:.2f}".replace(".", "v")
    return f"{process}_{degrees}C_{volts}"


def reference_corner(process, path=None):
    """The corner whose kit thresholds serve the corners the kit lacks."""
    path = path or configuration.CORNERS
    found = [entry for entry in configuration.corners(path).values() if entry.process == process]
    if not found:
        raise ValidationError(f"{path}: no corner of process {process}")
    return configuration.corner(found[0].reference, path)


def validation_points(path=None):
    """Supplies (V) and temperatures (C) of the validation points."""
    path = path or configuration.CORNERS
    table = configuration._toml(path).get("validation")
    try:
        volts = [float(v) for v in table["vdd"]]
        temps = [float(t) for t in table["temp"]]
    except (TypeError, KeyError, ValueError):
        raise ValidationError(f"{path}: no [validation] table with lists vdd and temp") from None
    if not volts or not temps:
        raise ValidationError(f"{path}: the [validation] table lists no supply or temperature")
    return volts, temps


def conditions(process, path=None):
    """Validation points, then every built corner at the held-out temperature."""
    path = path or configuration.CORNERS
    reference = reference_corner(process, path)
    volts, temps = validation_points(path)
    found = [Corner(condition_name(process, vdd, temp), process, vdd, temp, False, False,
                    reference.name, reference.nom_process)
             for temp in temps for vdd in volts]
    found += [entry for entry in configuration.corners(path).values()
              if entry.process == process and entry.built and entry.temp == sweep.HELD_TEMP]
    return found


# ---- Points ----------------------------------------------------------------

def input_capacitances(found):
    """Capacitance of each input, the mean of the largest rise and fall over
    its states, as Liberty's capacitance attribute is written."""
    pins = {}
    for pin, _, _, edge, farads in found:
        side = pins.setdefault(pin, {})
        side[edge] = max(side.get(edge, 0.0), farads)
    result = {}
    for pin, side in pins.items():
        if set(side) != set(EDGES) or not all(value > 0 for value in side.values()):
            raise ValidationError(f"input {pin}: no positive rise and fall capacitance")
        result[pin] = (side["rise"] + side["fall"]) / 2
    return result


def library_slews(corner_name, cell):
    """Slew index of each arc of a cell in the library built at a corner.

    Refinement adds slew indices to a table, so a built corner is played at
    its own index, read from the characterisation table the library is
    written from.
    """
    path = configuration.table_path(corner_name, cell.name)
    try:
        rows = liberty.read_table(path)
        return {arc.name: liberty.Arc(path, arc, rows).slews for arc in cell.arcs}
    except liberty.LibertyError as err:
        raise ValidationError(f"slew index of {cell.name} at {corner_name}: {err}") from None


def points(cell, capacitances, slews=None):
    """Reference points and least-load index points of every arc, state and edge.

    slews maps an arc's name to its slew index; without it every arc takes
    the starting index that every table holds.
    """
    found = []
    for arc in cell.arcs:
        if arc.related not in capacitances:
            raise ValidationError(f"{cell.name}: no input capacitance of {arc.related}")
        reference_load = FANOUT * capacitances[arc.related]
        index_slews = slews[arc.name] if slews else axis(SLEW_MIN, SLEW_MAX)
        for state in arc.states:
            for edge in EDGES:
                found += [Point(arc, state, edge, slew, reference_load) for slew in REFERENCE_SLEWS]
                found += [Point(arc, state, edge, slew, INDEX_LOAD) for slew in index_slews]
    return found


def batches(found):
    """Points in decks of at most BATCH_COPIES copies, as even as they go."""
    count = math.ceil(len(found) / BATCH_COPIES)
    return [found[part * len(found) // count:(part + 1) * len(found) // count]
            for part in range(count)]


# ---- Pool jobs -------------------------------------------------------------

def _title(bench, label):
    return f"{bench.cell.name.split('__')[-1]}_{bench.corner.name}_{label}"


def _pincap_job(bench, folder):
    return pin_capacitance(bench, folder / _title(bench, "pincap"))


def measure(bench, found, folder, label):
    """(delay, slew) of each point from one transient deck."""
    title = _title(bench, label)
    return finished(bench, found, SPAN, folder / title, title)


def _transient_job(job, folder):
    bench, found, label = job
    return measure(bench, found, folder, label)


# ---- Step ------------------------------------------------------------------

def run(process, cell_names, pool):
    """Plays every arc of the cells back with the cards and the kit's models
    at every condition and returns the figures."""
    # Runs of the step take turns, because signoff starts a command without
    # corners once for each corner at the same time, and two runs of one deck
    # would write the same cache entry at once. The later run reads the cache.
    runner.RUNS.mkdir(parents=True, exist_ok=True)
    with open(runner.RUNS / f"validate_{process}.lock", "a") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        return _run(process, cell_names, pool)


def _run(process, cell_names, pool):
    card_models = cards.models(process)
    kit_models = sweep.kit_models(process)
    if card_models == kit_models:
        raise ValidationError("the card and kit model sets are the same text, so the bench "
                              "would compare a model set with itself")
    where = conditions(process)
    for entry in where:
        cards.check_conditions(process, entry.name, entry.vdd, entry.temp)
    cells = [logic.cell(name) for name in cell_names]
    for cell in cells:
        if refused := cards.refusals(process, cell.netlist):
            raise ValidationError(f"{cell.name} has devices that no published card serves:\n"
                                  + "\n".join(f"  {line}" for line in refused))

    # kit input capacitance
    reference = reference_corner(process)
    reference_levels = configuration.thresholds(reference)
    pincaps = pool.map(_pincap_job, [Bench(cell, reference, kit_models, reference_levels)
                                     for cell in cells], progress=f"validate {process} pincap")
    capacitances = {cell.name: input_capacitances(found) for cell, found in zip(cells, pincaps)}

    # transient decks
    parts = {}
    for entry in where:
        for cell in cells:
            slews = library_slews(entry.name, cell) if entry.built else None
            parts[cell.name, entry.name] = batches(points(cell, capacitances[cell.name], slews))
    jobs, keys = [], []
    for entry in where:
        levels = configuration.thresholds(entry)
        for cell in cells:
            for part, chosen in enumerate(parts[cell.name, entry.name]):
                for name, models in zip(MODEL_SETS, (card_models, kit_models)):
                    jobs.append((Bench(cell, entry, models, levels), chosen, f"{name}_{part}"))
                    keys.append((cell.name, entry.name, name, part))
    results = dict(zip(keys, pool.map(_transient_job, jobs, progress=f"validate {process}")))

    # figures of each condition
    figures = []
    for entry in where:
        for cell in cells:
            own = parts[cell.name, entry.name]
            found = [point for chosen in own for point in chosen]
            measured = {name: [value for part in range(len(own))
                               for value in results[(cell.name, entry.name, name, part)]]
                        for name in MODEL_SETS}
            figures += compare(cell.name, entry.name, found, measured)
    return figures, capacitances


# ---- Figures and report ----------------------------------------------------

def print_figures(figures):
    """Figures of the validation bench, one name = value line each.

    Every figure exactly equal to the kit's means that the two model sets
    were one, so that fails rather than passing.
    """
    ratio = worst(figures, lambda figure: figure.ratio)
    if ratio.ratio == 0:
        raise ValidationError("every card figure equals the kit's exactly, so the two model "
                              "sets were not both played")
    relative = worst(figures, lambda figure: figure.relative)
    print(f"worst_ratio = {ratio.ratio:.4f}")
    print(f"worst_error_pct = {100 * relative.relative:.3f}")
    print(f"worst_error_ps = {ratio.error * 1e12:.3f}")
    print(f"worst_point = {ratio.where()}")
    print(f"worst_error_pct_point = {relative.where()}")
    for condition in dict.fromkeys(figure.condition for figure in figures):
        own = [figure for figure in figures if figure.condition == condition]
        print(f"worst_ratio_{condition} = {worst(own, lambda figure: figure.ratio).ratio:.4f}")


def write_report(process, figures, capacitances, path=REPORT):
    ratio = worst(figures, lambda figure: figure.ratio)
    where = {entry.name: entry for entry in conditions(process)}
    pins = "; ".join(f"{cell} {pin} {farads * 1e15:.3f} fF" for cell, found in capacitances.items()
                     for pin, farads in found.items())
    lines = [
        "# Validation playback",
        "",
        "Generated by `postcorner validate`. Do not edit. Every arc is played back with the "
        "fitted cards and with the kit's models at each condition, at the reference points "
        f"(input slew {', '.join(f'{slew * 1e12:g}' for slew in REFERENCE_SLEWS)} ps at "
        f"{FANOUT} times the input capacitance) and over the slew index at "
        f"{INDEX_LOAD * 1e15:g} fF, the library's own index at a built corner and the "
        "starting index at a validation point. The input capacitance is the kit's, at "
        f"{reference_corner(process).name} ({pins}). A figure's error is card minus kit, and "
        f"it is allowed {100 * ALLOWED_SHARE:g} % of the kit's value or "
        f"{ALLOWED_FLOOR * 1e12:g} ps, the larger.",
        "",
        f"The worst ratio of error to allowance is {ratio.ratio:.3f}, at {ratio.where()}. "
        "The table gives the worst point of each condition and figure.",
        "",
        "| Condition | V | T (C) | Figure | Ratio | Kit (ps) | Card - kit (ps) | Error (%) | Point |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    for condition in dict.fromkeys(figure.condition for figure in figures):
        entry = where[condition]
        for kind in KINDS:
            own = [figure for figure in figures if (figure.condition, figure.kind) == (condition, kind)]
            found = worst(own, lambda figure: figure.ratio)
            state = "" if found.when == "1" else f" when {found.when}"
            lines.append(f"| {condition} | {entry.vdd:.2f} | {entry.temp:g} | {kind} | "
                         f"{found.ratio:.3f} | {found.kit * 1e12:.2f} | {found.error * 1e12:+.2f} | "
                         f"{100 * found.relative:.2f} | {found.cell} {found.arc}{state} "
                         f"{found.edge}, {found.slew * 1e12:.4g} ps, {found.load * 1e15:.4g} fF |")
    path.parent.mkdir(parents=True, exist_ok=True)
    path.with_name(path.name + ".partial").write_text("\n".join(lines) + "\n")
    path.with_name(path.name + ".partial").replace(path)
    return path
