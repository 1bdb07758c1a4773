# ----------------------------------------------------------------------------
# characterise.py  Characterisation step, its pool jobs and output files
# ----------------------------------------------------------------------------

import csv
import gzip
import itertools
import json
import math
import os
from pathlib import Path

from . import cards, configuration, spice
from .benches import (BATCH_COPIES, PINCAP_LOAD, PINCAP_SLEW,
                      SEARCH_SLEW, SETTLE, SPAN_FLOOR, Bench, Point, expected_slew,
                      deck_count, even_parts, finished, pin_capacitance, reset_counts, search_load,
                      transient, truth)
from .configuration import (COLUMNS, CharacteriseError, corner, error_path,
                            record_path, table_path, thresholds)
from .grid import (LOAD_MIN, LOAD_SPAN, ROUNDS, SLEW_MAX, SLEW_MIN, axis, envelope,
                   insert, midpoints, missed)
from .logic import EDGES, cell, function_errors
from .spice import ROOT


# ---- Plans and batches -----------------------------------------------------

class Plan:
    """Grid and measured points of one arc of one cell."""

    def __init__(self, bench, arc, loads, seen):
        self.bench = bench
        self.arc = arc
        self.slews = axis(SLEW_MIN, SLEW_MAX)
        self.loads = loads
        self.seen = seen            # {edge: [(load, slew)]} of the load search
        self.values = {}            # (state index, edge, slew, load): (delay, slew)
        self.rounds = 0
        self.missed = []

    def keys(self):
        points = (list(itertools.product(self.slews, self.loads))
                  + list(itertools.product(midpoints(self.slews), midpoints(self.loads))))
        return [(s, edge, slew, load) for s in range(len(self.arc.states))
                for edge in EDGES for slew, load in points]

    def needed(self):
        return [key for key in self.keys() if key not in self.values]

    def point(self, key):
        s, edge, slew, load = key
        return Point(self.arc, self.arc.states[s], edge, slew, load)

    def groups(self):
        """State indices of each timing sense."""
        found = {}
        for s, state in enumerate(self.arc.states):
            found.setdefault(state.sense, []).append(s)
        return found

    def envelope(self, states, edge, slews, loads):
        delays = [[[self.values[(s, edge, x, y)][0] for y in loads] for x in slews] for s in states]
        slopes = [[[self.values[(s, edge, x, y)][1] for y in loads] for x in slews] for s in states]
        return envelope(delays, slopes)

    def tables(self):
        """(grid, centre) pairs of every delay and slew table that Liberty holds."""
        pairs = []
        for states in self.groups().values():
            for edge in EDGES:
                grid = self.envelope(states, edge, self.slews, self.loads)
                centre = self.envelope(states, edge, midpoints(self.slews), midpoints(self.loads))
                pairs += [(grid[0], centre[0]), (grid[1], centre[1])]
        return pairs

    def span(self, key):
        """Run time that the output of a point is expected to need."""
        return SETTLE * expected_slew(self.seen[key[1]], key[3]) + SPAN_FLOOR

    def summary(self):
        text = f"{self.arc.name} {len(self.slews)}x{len(self.loads)} after {self.rounds} rounds"
        if not self.missed:
            return text + ", every midpoint within 1 %"
        worst = self.missed[0]
        return (text + f", {len(self.missed)} of {(len(self.slews) - 1) * (len(self.loads) - 1)} "
                f"midpoints outside, worst {100 * abs(worst[4] / worst[5]):.2f} % "
                f"({abs(worst[4]) * 1e12:.3f} ps)")


def batches(plans):
    """Needed points of each cell, in decks of at most BATCH_COPIES copies
    that hold neighbouring loads, so each deck runs only as long as it must."""
    found = []
    for bench in dict.fromkeys(plan.bench for plan in plans):
        needed = [(plan, key) for plan in plans if plan.bench is bench for key in plan.needed()]
        needed.sort(key=lambda pair: (pair[1][3], pair[1][2], pair[0].arc.name, pair[1][0], pair[1][1]))
        found += [(bench, part) for part in even_parts(needed, BATCH_COPIES)]
    return found


# ---- Pool jobs -------------------------------------------------------------

def _folder(folder, bench):
    # Other steps empty their worker folders as a whole, so characterisation
    # decks run in a folder of their own beside each worker's, one per corner.
    folder = Path(folder)
    return folder.parent / f"char_{bench.corner.name}" / folder.name


def _truth_job(bench, folder):
    # A run that fails is an error of the step, never a failed function check,
    # so the cell's earlier tables stay in place.
    rows, deck = truth(bench, _folder(folder, bench))
    return rows, deck, function_errors(dict(bench.cell.functions), rows, bench.corner.vdd)


def _stage_job(job, folder):
    kind, bench, *rest = job
    if kind == "pincap":
        return pin_capacitance(bench, _folder(folder, bench))
    pin, edge = rest
    arc = next(arc for arc in bench.cell.arcs if arc.pin == pin)

    def measure(loads, span):
        points = [Point(arc, arc.states[0], edge, SEARCH_SLEW, load) for load in loads]
        figures = transient(bench, points, span, _folder(folder, bench), "search")
        return [figure[1] if figure else math.nan for figure in figures]

    try:
        return search_load(measure)
    except CharacteriseError as error:
        raise CharacteriseError(f"{bench.cell.name} {bench.corner.name} {pin} {edge} "
                                f"load search: {error}") from None


def _batch_job(job, folder):
    bench, pairs = job
    span = max(plan.span(key) for plan, key in pairs)
    points = [plan.point(key) for plan, key in pairs]
    return finished(bench, points, span, _folder(folder, bench))


# ---- Output files ----------------------------------------------------------

def shown_models(models):
    """Models text with the kit's root written as $PDK_ROOT and project paths
    relative to the project's root."""
    base = os.environ.get("PDK_ROOT")
    text = models.replace(base, "$PDK_ROOT") if base else models
    return text.replace(f"{ROOT}/", "")


def table_rows(plans, capacitances):
    rows = []
    for plan in plans:
        grid = set(itertools.product(plan.slews, plan.loads))
        for (s, edge, slew, load), (delay, slope) in sorted(plan.values.items()):
            point = "grid" if (slew, load) in grid else "centre"
            when = plan.arc.states[s].when
            rows.append(("delay", plan.arc.pin, plan.arc.related, when, edge, slew, load, delay, point))
            rows.append(("transition", plan.arc.pin, plan.arc.related, when, edge, slew, load, slope, point))
    for pin, output, state, edge, farads in capacitances:
        rows.append(("capacitance", pin, output, state.when, edge, PINCAP_SLEW, PINCAP_LOAD, farads, "grid"))
    return rows


def write_table(path, rows):
    """Long table of measured figures, one row each, in SI units."""
    path = Path(path)
    partial = spice.partial_path(path)
    with gzip.open(partial, "wt", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(COLUMNS)
        for row in rows:
            writer.writerow([*row[:5], *(repr(float(value)) for value in row[5:8]), row[8]])
    partial.replace(path)


def keep_error(corner_name, cell_name, text):
    """Writes why a cell cannot be characterised to CELL.error, beside its
    earlier tables, which liberty then refuses to use."""
    path = error_path(corner_name, cell_name)
    spice.make_folder(path.parent)
    path.write_text(text)
    return path


def stop(corner_name, failures):
    """Stops the step on the cells that cannot be characterised, each with
    its reason on one line; failures maps a cell to (line, full text)."""
    for name, (line, text) in failures.items():
        keep_error(corner_name, name, f"{line}\n\n{text}")
    raise CharacteriseError("; ".join(line for line, _ in failures.values()))


# ---- Step ------------------------------------------------------------------

def run(corner_name, models, cells, pool):
    """Characterises cells at a corner with a models text (.lib or .include
    lines) and writes build/char/CORNER/CELL.csv.gz and CELL.json.

    A cell that no published card serves, or whose transistors miss its
    function, stops the step with CELL.error written beside its earlier
    tables, which stay in place.
    """
    where = corner(corner_name)
    levels = thresholds(where)
    spice.make_folder(configuration.CHAR / corner_name)
    benches = [Bench(cell(name), where, models, levels) for name in cells]

    # refusal: ngspice stops at a device outside the windows of its card, so
    # such a cell is refused from the very netlist that its decks include
    refusals = {}
    for bench in benches:
        if refused := cards.refusals(where.process, bench.cell.netlist):
            name = bench.cell.name
            head = f"{name} at {corner_name} has devices that no published card serves"
            refusals[name] = (f"{head}: {'; '.join(refused)}",
                              f"{head}:\n" + "".join(f"  {line}\n" for line in refused))
    if refusals:
        stop(corner_name, refusals)
    reset_counts(cells)

    # function check
    checks = pool.map(_truth_job, benches, progress=f"truth {corner_name}")
    failures, truths = {}, {}
    for bench, (rows, deck, errors) in zip(benches, checks):
        name = bench.cell.name
        truths[name] = rows
        if errors:
            kept = error_path(corner_name, name).with_suffix(".truth.sp")
            kept.write_text(deck)
            head = f"{name} at {corner_name} fails its function check"
            failures[name] = (f"{head}: {errors[0]}"
                              + (f" (and {len(errors) - 1} more vectors)" if len(errors) > 1 else ""),
                              f"{head}:\n" + "\n".join(errors) + f"\ndeck {kept}\n")
    if failures:
        stop(corner_name, failures)

    # pin capacitance and load axis
    jobs = [("pincap", bench) for bench in benches]
    jobs += [("search", bench, pin, edge) for bench in benches
             for pin in bench.cell.outputs if any(arc.pin == pin for arc in bench.cell.arcs)
             for edge in EDGES]
    found = dict(zip(map(_job_key, jobs), pool.map(_stage_job, jobs, progress=f"search {corner_name}")))
    plans, axes = [], {}
    for bench in benches:
        for arc in bench.cell.arcs:
            seen = {edge: found[("search", bench.cell.name, arc.pin, edge)][1] for edge in EDGES}
            heaviest = min(found[("search", bench.cell.name, arc.pin, edge)][0] for edge in EDGES)
            last = max(LOAD_SPAN * LOAD_MIN, heaviest)
            axes[(bench.cell.name, arc.pin)] = {"last": last, "search": {
                edge: found[("search", bench.cell.name, arc.pin, edge)][0] for edge in EDGES}}
            plans.append(Plan(bench, arc, axis(LOAD_MIN, last), seen))

    # tables
    for number in range(ROUNDS + 1):
        work = batches(plans)
        if not work:
            break
        results = pool.map(_batch_job, work, progress=f"tables {corner_name} round {number}")
        for (bench, pairs), figures in zip(work, results):
            for (plan, key), figure in zip(pairs, figures):
                plan.values[key] = figure
        grown = False
        for plan in plans:
            plan.missed = missed(plan.slews, plan.loads, plan.tables())
            if number < ROUNDS and plan.missed:
                slews, loads = insert(plan.slews, plan.loads, plan.missed, ROUNDS - number)
                if (slews, loads) != (plan.slews, plan.loads):
                    plan.slews, plan.loads, plan.rounds = slews, loads, number + 1
                    grown = True
        if not grown:
            break

    # output files
    for bench in benches:
        name = bench.cell.name
        own = [plan for plan in plans if plan.bench is bench]
        capacitances = found[("pincap", name)]
        write_table(table_path(corner_name, name), table_rows(own, capacitances))
        record = {
            "cell": name, "corner": corner_name, "vdd": where.vdd, "temp": where.temp,
            "nom_process": where.nom_process, "models": shown_models(models),
            "thresholds": levels, "thresholds_from": where.threshold_source,
            "function": {"result": "pass",
                         "text": {pin: function.text for pin, function in bench.cell.functions},
                         "vectors": [
                {"inputs": inputs, "pin": pin, "volts": volts} for inputs, pin, volts in truths[name]]},
            "load_axis": {pin: axes[(name, pin)] for pin in bench.cell.outputs if (name, pin) in axes},
            "refinement": {plan.arc.name: {
                "slews": len(plan.slews), "loads": len(plan.loads), "rounds": plan.rounds,
                "missed": [{"slew": midpoints(plan.slews)[i], "load": midpoints(plan.loads)[j],
                            "difference": difference, "value": value}
                           for _, i, j, _, difference, value in plan.missed]} for plan in own},
            "decks": deck_count(name),
        }
        path = record_path(corner_name, name)
        partial = spice.partial_path(path)
        partial.write_text(json.dumps(record, indent=1) + "\n")
        partial.replace(path)
        error_path(corner_name, name).unlink(missing_ok=True)
        error_path(corner_name, name).with_suffix(".truth.sp").unlink(missing_ok=True)
        pins = []
        for pin in bench.cell.inputs:
            rise, fall = (max(farads for other, _, _, edge, farads in capacitances
                              if (other, edge) == (pin, side)) for side in EDGES)
            pins.append(f"{pin} rise {rise * 1e15:.3f} fF, fall {fall * 1e15:.3f} fF")
        print(f"{name} {corner_name}: " + "; ".join(plan.summary() for plan in own)
              + "; " + "; ".join(pins) + f"; {deck_count(name)} ngspice runs")
    return [bench.cell.name for bench in benches]


def _job_key(job):
    kind, bench, *rest = job
    return (kind, bench.cell.name, *rest)
