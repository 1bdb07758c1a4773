# ----------------------------------------------------------------------------
# validation.py  Cell playback of the cards against the kit at unseen points
# ----------------------------------------------------------------------------

import fcntl
import math
from dataclasses import dataclass

from . import cards, configuration, left_out, liberty, logic, runner, spice, sweep
from .benches import SPAN_FLOOR, Bench, Point, even_parts, finished_copies, pin_capacitance
from .configuration import ValidationError, conditions, reference_corner
from .grid import LOAD_MIN, SLEW_MAX, SLEW_MIN, axis
from .logic import EDGES
from .spice import ROOT

REPORT         = ROOT / "build" / "reports" / "validation.md"
SAMPLE_REPORT  = ROOT / "build" / "reports" / "validation_sample.md"
WORST_COUNT    = 5            # worst points listed in the report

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

# ---- Decks -----------------------------------------------------------------

# Every cell of one condition shares a deck for each model set, because the
# kit's library takes about 10 s of each kit deck to read. Past DECK_COPIES a
# deck is split by count only, because each copy is integrated on the time
# steps of all the others and the run time grows faster than the copies (six
# cells, 484 copies: 281 s in one card deck, 123 s in eight).
DECK_COPIES       = 64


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


def library_slews(corner_name, cell, arcs=None):
    """Slew index of each arc of a cell in the library built at a corner.

    Refinement adds slew indices to a table, so a built corner is played at
    its own index, read from the characterisation table the library is
    written from. arcs, where given, names the arcs to read.
    """
    path = configuration.table_path(corner_name, cell.name)
    try:
        rows = liberty.read_table(path)
        return {arc.name: liberty.Arc(path, arc, rows).slews for arc in cell.arcs
                if arcs is None or arc.name in arcs}
    except liberty.LibertyError as err:
        raise ValidationError(f"slew index of {cell.name} at {corner_name}: {err}") from None


def points(cell, capacitances, slews=None, arcs=None):
    """Reference points and least-load index points of every arc, state and edge.

    slews maps an arc's name to its slew index; without it every arc takes
    the starting index that every table holds. arcs, where given, names the
    arcs to play.
    """
    found = []
    for arc in cell.arcs:
        if arcs is not None and arc.name not in arcs:
            continue
        if arc.related not in capacitances:
            raise ValidationError(f"{cell.name}: no input capacitance of {arc.related}")
        reference_load = FANOUT * capacitances[arc.related]
        index_slews = slews[arc.name] if slews else axis(SLEW_MIN, SLEW_MAX)
        for state in arc.states:
            for edge in EDGES:
                found += [Point(arc, state, edge, slew, reference_load) for slew in REFERENCE_SLEWS]
                found += [Point(arc, state, edge, slew, INDEX_LOAD) for slew in index_slews]
    return found


def batches(found, limit=None):
    """Copies in decks of at most limit (DECK_COPIES) copies, as even as they go."""
    return even_parts(found, limit or DECK_COPIES)


# ---- Pool jobs -------------------------------------------------------------

def _title(bench, label):
    return f"{bench.cell.name.split('__')[-1]}_{bench.corner.name}_{label}"


def _pincap_job(bench, folder):
    return pin_capacitance(bench, folder / _title(bench, "pincap"))


def measure(bench, found, folder, label):
    """(delay, slew) of each point of one cell from one transient deck."""
    title = _title(bench, label)
    return finished_copies([(bench, point) for point in found], SPAN, folder / title, title)


def _transient_job(job, folder):
    copies, title = job
    return finished_copies(copies, SPAN, folder / title, title)


# ---- Plan ------------------------------------------------------------------

def held_arcs(found, cells, condition):
    """Arcs of each cell that the library holds at a condition, by cell name;
    a cell with none is missing."""
    arcs = {}
    for cell in cells:
        own = [arc.name for arc in cell.arcs
               if left_out.arc_item(found, cell.name, arc.name, condition) is None]
        if own:
            arcs[cell.name] = own
    return arcs


def plan(where, cells, capacitances, found, slews_of=None):
    """(cell, point) copies of each condition, every cell together, leaving
    out what the left-out items name; a condition that holds nothing is
    missing."""
    slews_of = slews_of or library_slews
    copies = {}
    for entry in where:
        if left_out.corner_item(found, entry.name):
            continue
        arcs = held_arcs(found, cells, entry.name)
        own = []
        for cell in cells:
            if cell.name not in arcs:
                continue
            slews = slews_of(entry.name, cell, arcs[cell.name]) if entry.built else None
            own += [(cell, point) for point in
                    points(cell, capacitances[cell.name], slews, arcs[cell.name])]
        if own:
            copies[entry.name] = own
    return copies


def decks(where, copies, model_sets, thresholds):
    """((condition, model set, part), (bench and point copies, title)) of each
    transient deck: one for each condition and model set, split by count only."""
    found = []
    for entry in where:
        if entry.name not in copies:
            continue
        for part, chosen in enumerate(batches(copies[entry.name])):
            for name, models in model_sets.items():
                benches = {}
                for cell, _ in chosen:
                    benches.setdefault(cell.name, Bench(cell, entry, models, thresholds[entry.name]))
                found.append(((entry.name, name, part),
                              ([(benches[cell.name], point) for cell, point in chosen],
                               f"{entry.name}_{name}_{part}")))
    return found


# ---- Step ------------------------------------------------------------------

def run(process, cell_names, pool, whole=False):
    """Plays every arc of the cells back with the cards and the kit's models
    at every condition and returns the figures."""
    # Runs of the step take turns, because signoff starts a command without
    # corners once for each corner at the same time, and two runs of one deck
    # would write the same cache entry at once. The later run reads the cache.
    spice.make_folder(runner.RUNS)
    with open(runner.RUNS / f"validate_{process}.lock", "a") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        return _run(process, cell_names, pool, whole)


def _run(process, cell_names, pool, whole=False):
    card_models = cards.models(process)
    kit_models = sweep.kit_models(process)
    if card_models == kit_models:
        raise ValidationError("the card and kit model sets are the same text, so the bench "
                              "would compare a model set with itself")
    found = left_out.items()
    where = conditions(process, whole=whole)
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
    capacitances = {cell.name: input_capacitances(pins) for cell, pins in zip(cells, pincaps)}

    # transient decks
    copies = plan(where, cells, capacitances, found)
    if not copies:
        raise ValidationError("the left-out items of the cell configuration leave nothing to judge")
    thresholds = {entry.name: configuration.thresholds(entry) for entry in where
                  if entry.name in copies}
    jobs = decks(where, copies, dict(zip(MODEL_SETS, (card_models, kit_models))), thresholds)
    results = dict(zip([key for key, _ in jobs],
                       pool.map(_transient_job, [job for _, job in jobs],
                                progress=f"validate {process}")))

    # figures of each condition and cell
    figures = []
    for entry in where:
        if entry.name not in copies:
            continue
        parts = len(batches(copies[entry.name]))
        measured = {name: [value for part in range(parts)
                           for value in results[(entry.name, name, part)]]
                    for name in MODEL_SETS}
        for name, values in measured.items():
            if len(values) != len(copies[entry.name]):
                raise ValidationError(f"{entry.name}: {len(values)} {name} results for "
                                      f"{len(copies[entry.name])} copies")
        for cell in cells:
            mine = [k for k, (own, _) in enumerate(copies[entry.name]) if own.name == cell.name]
            if mine:
                figures += compare(cell.name, entry.name,
                                   [copies[entry.name][k][1] for k in mine],
                                   {name: [values[k] for k in mine]
                                    for name, values in measured.items()})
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


def worst_points(figures, count=WORST_COUNT):
    """The count figures of largest ratio, largest first, the first of equals
    first."""
    return sorted(figures, key=lambda figure: -figure.ratio)[:count]


def _arc(figure):
    state = "" if figure.when == "1" else f" when {figure.when}"
    return f"{figure.arc}{state}"


def left_out_lines(found):
    """Report lines naming every left-out item with its measured error and
    run, because the bench no longer plays them."""
    if not found:
        return ["", f"No cell, arc or corner is left out by {configuration.CELLS.name}."]
    lines = ["", f"The bench does not play the items that {configuration.CELLS.name} leaves out "
                 "of the library. The table gives each with the error and run that left it out.",
             "", "| Cell | Arc | Corner | Measured error | Run |", "|---|---|---|---|---|"]
    lines += [f"| {item.cell} | {item.arc} | {item.corner} | {item.error} | {item.run} |"
              for item in found]
    return lines


def write_report(process, figures, capacitances, path=None, run_name=None, whole=False):
    path = path or (REPORT if whole else SAMPLE_REPORT)
    ratio = worst(figures, lambda figure: figure.ratio)
    where = {entry.name: entry for entry in conditions(process, whole=whole)}
    if unknown := sorted({figure.condition for figure in figures} - set(where)):
        raise ValidationError(f"figures of {', '.join(unknown)}, which are no condition of the "
                              f"{'whole set' if whole else 'sample'}")
    pins = "; ".join(f"{cell} {pin} {farads * 1e15:.3f} fF" for cell, found in capacitances.items()
                     for pin, farads in found.items())
    played = "the whole validation set" if whole else "CI's sample of the validation set"
    generated = f"in the run '{run_name}'" if run_name else "outside a named run"
    lines = [
        "# Validation playback",
        "",
        f"Generated by `postcorner validate` {generated}. Do not edit. Every arc is played "
        f"back with the fitted cards and with the kit's models at each condition of {played} "
        "and at the built corners at the held-out temperature, at the reference points "
        f"(input slew {', '.join(f'{slew * 1e12:g}' for slew in REFERENCE_SLEWS)} ps at "
        f"{FANOUT} times the input capacitance) and over the slew index at "
        f"{INDEX_LOAD * 1e15:g} fF, the library's own index at a built corner and the "
        "starting index at a validation point. The input capacitance is the kit's, at "
        f"{reference_corner(process).name} ({pins}). A figure's error is card minus kit, and "
        f"it is allowed {100 * ALLOWED_SHARE:g} % of the kit's value or "
        f"{ALLOWED_FLOOR * 1e12:g} ps, the larger.",
        "",
        f"The worst ratio of error to allowance is {ratio.ratio:.3f}, at {ratio.where()}, "
        "over what the library holds (the left-out items are listed at the end). "
        f"The first table gives the {WORST_COUNT} worst points.",
        "",
        "| Ratio | V | T (C) | Cell | Arc | Edge | Figure | Slew (ps) | Load (fF) | Kit (ps) "
        "| Card - kit (ps) | Error (%) |",
        "|---|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for found in worst_points(figures):
        entry = where[found.condition]
        lines.append(f"| {found.ratio:.3f} | {entry.vdd:.2f} | {entry.temp:g} | {found.cell} | "
                     f"{_arc(found)} | {found.edge} | {found.kind} | {found.slew * 1e12:.4g} | "
                     f"{found.load * 1e15:.4g} | {found.kit * 1e12:.2f} | "
                     f"{found.error * 1e12:+.2f} | {100 * found.relative:.2f} |")
    lines += [
        "",
        "The second table gives the worst point of each condition and figure.",
        "",
        "| Condition | V | T (C) | Figure | Ratio | Kit (ps) | Card - kit (ps) | Error (%) | Point |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    for condition in dict.fromkeys(figure.condition for figure in figures):
        entry = where[condition]
        for kind in KINDS:
            own = [figure for figure in figures if (figure.condition, figure.kind) == (condition, kind)]
            found = worst(own, lambda figure: figure.ratio)
            lines.append(f"| {condition} | {entry.vdd:.2f} | {entry.temp:g} | {kind} | "
                         f"{found.ratio:.3f} | {found.kit * 1e12:.2f} | {found.error * 1e12:+.2f} | "
                         f"{100 * found.relative:.2f} | {found.cell} {_arc(found)} "
                         f"{found.edge}, {found.slew * 1e12:.4g} ps, {found.load * 1e15:.4g} fF |")
    lines += left_out_lines(left_out.items())
    spice.make_folder(path.parent)
    partial = spice.partial_path(path)
    partial.write_text("\n".join(lines) + "\n")
    partial.replace(path)
    return path
