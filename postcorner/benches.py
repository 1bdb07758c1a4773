# ----------------------------------------------------------------------------
# benches.py  Transient benches of a cell and the load search
# ----------------------------------------------------------------------------

import itertools
import math
import threading
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import spice
from .configuration import CharacteriseError, Corner
from .grid import LOAD_MIN, SLEW_MAX, rounded
from .logic import (EDGES, GROUND, HIGH_SHARE, LOW_SHARE, POWER, Arc, Cell, State,
                    input_edge)
from .spice import SpiceError
from .waveform import charge, edge_figures

# ---- Load axis search ------------------------------------------------------

SEARCH_SLEW       = SLEW_MAX   # s, input slew of the search
SEARCH_RATIO      = 2.0        # load ratio between rungs of the first ladder
SEARCH_LIMIT      = 100e-12    # F, heaviest load tried
SEARCH_TOLERANCE  = 0.01       # relative slew error that ends the secant
SEARCH_STEPS      = 4          # most secant steps

# ---- Pin capacitance ramp --------------------------------------------------

PINCAP_SLEW   = SLEW_MAX    # s, slew of the pin capacitance ramp
PINCAP_LOAD   = LOAD_MIN    # F, output load while the pin swings

# ---- Transient runs --------------------------------------------------------

# Gear steps with a tight truncation and charge tolerance keep 20-80 slews
# within 0.3 % of a run at a 0.2 ps step, at a seventh of its run time. The
# current tolerance of 1 nA lets a fast ramp into picofarads of gate converge,
# where the default 1 pA stops the run with a time step too small, and it is
# far below the microamperes that a switching cell draws.
OPTIONS       = "klu method=gear reltol=1e-3 trtol=0.15 chgtol=1e-16 abstol=1e-9"
LEAD          = 50e-12      # s, quiet time before the earliest ramp starts
SETTLE        = 4.0         # run time after the input ramp, in output slews
SPAN_FLOOR    = 0.2e-9      # s, least run time after the input ramp
STEPS         = 400         # least output rows of a transient run
STOP_GROWTH   = 4.0         # run time factor when an output is still moving
STOP_TRIES    = 6           # most runs of one batch
BATCH_COPIES  = 64          # most cell copies in one transient deck


# ---- Benches ---------------------------------------------------------------

def even_parts(items, limit):
    """items in consecutive parts of at most limit, as even as they go."""
    count = math.ceil(len(items) / limit)
    return [items[part * len(items) // count:(part + 1) * len(items) // count]
            for part in range(count)]


_COUNT_LOCK = threading.Lock()
_COUNTS = {}


def reset_counts(cell_names):
    with _COUNT_LOCK:
        for name in cell_names:
            _COUNTS[name] = 0


def deck_count(cell_name):
    """ngspice decks run for a cell since its count was reset."""
    with _COUNT_LOCK:
        return _COUNTS.get(cell_name, 0)


def _simulate(cell_names, deck, folder, outputs, title):
    with _COUNT_LOCK:
        for name in cell_names:
            _COUNTS[name] = _COUNTS.get(name, 0) + 1
    return spice.run(deck, folder, outputs, title=title)


@dataclass(frozen=True)
class Point:
    arc: Arc
    state: State
    edge: str               # output edge
    slew: float
    load: float


@dataclass(frozen=True, eq=False)
class Bench:
    cell: Cell
    corner: Corner
    models: str
    levels: dict            # kit thresholds as fractions

    def render(self, template, circuit, netlist=None, **values):
        netlist = netlist if netlist is not None else self.cell.netlist.strip()
        return spice.render(template, options=OPTIONS, temp=f"{self.corner.temp:g}",
                            models=self.models, netlist=netlist,
                            vdd=f"{self.corner.vdd:g}", circuit="\n".join(circuit), **values)

    def shares_deck(self, other):
        return (self.corner, self.models, self.levels) == (other.corner, other.models, other.levels)

    def instance(self, k, levels, moving=None):
        nodes = []
        for port in self.cell.ports:
            if port in POWER:
                nodes.append(POWER[port])
            elif port in GROUND:
                nodes.append(GROUND[port])
            elif port == moving:
                nodes.append(f"i{k}")
            elif port in self.cell.inputs:
                nodes.append("vpwr" if levels[port] else "vgnd")
            else:
                nodes.append(self.output(k, port))
        return f"x{k} {' '.join(nodes)} {self.cell.name}"

    @staticmethod
    def output(k, pin):
        return f"o{k}_{pin.lower()}"

    def ramp(self, edge, slew):
        """Full ramp time and the part of it before the input threshold."""
        lower = self.levels[f"slew_lower_threshold_pct_{edge}"]
        upper = self.levels[f"slew_upper_threshold_pct_{edge}"]
        full = slew / (upper - lower)
        middle = self.levels[f"input_threshold_pct_{edge}"]
        return full, (middle if edge == "rise" else 1 - middle) * full

    def source(self, name, node, edge, slew, t0):
        full, before = self.ramp(edge, slew)
        first, last = (0.0, self.corner.vdd) if edge == "rise" else (self.corner.vdd, 0.0)
        start = t0 - before
        return (f"{name} {node} 0 pwl(0 {first:g} {start:.12g} {first:g} "
                f"{start + full:.12g} {last:g})")

    def loads(self, k, heavy_pin=None, heavy=0.0):
        """Load capacitors of one copy, the least load on every other output."""
        lines = []
        for pin in self.cell.outputs:
            farads = heavy if pin == heavy_pin else LOAD_MIN
            lines.append(f"c{k}_{pin.lower()} {self.output(k, pin)} 0 {farads:.9g}")
        return lines


def _timing(stop):
    return {"step": f"{stop / STEPS:.6g}", "stop": f"{stop:.12g}"}


# ---- Function check --------------------------------------------------------

def truth(bench, folder):
    """Output volts of every input vector: [(levels, pin, volts)]."""
    inputs = bench.cell.inputs
    vectors = [dict(zip(inputs, levels)) for levels in itertools.product((0, 1), repeat=len(inputs))]
    circuit, probes = [], []
    for k, levels in enumerate(vectors):
        circuit.append(bench.instance(k, levels))
        circuit += bench.loads(k)
        probes += [(k, pin) for pin in bench.cell.outputs]
    deck = bench.render("truth.sp", circuit, output="truth.dat",
                        vectors=" ".join(f"v({bench.output(k, pin)})" for k, pin in probes))
    results = _simulate((bench.cell.name,), deck, folder, {"truth.dat": np.array([[0.0]])}, "truth")
    _, data = results["truth.dat"]
    return [(vectors[k], pin, float(data[0, 1 + n])) for n, (k, pin) in enumerate(probes)], deck


# ---- Transient batches -----------------------------------------------------

def transient(bench, points, span, folder, title="arc"):
    """(delay, slew) of every point from one deck, None for an output that
    has not finished its edge within span after the input ramp."""
    return transient_copies([(bench, point) for point in points], span, folder, title)


def transient_copies(copies, span, folder, title="arc"):
    """As transient, for (bench, point) copies of any cells in one deck.

    The benches must share corner, models and thresholds, and each cell's
    subcircuit is written once, in the order of its first copy.
    """
    first = copies[0][0]
    if not all(bench.shares_deck(first) for bench, _ in copies):
        raise SpiceError(f"{Path(folder) / title}.sp: copies of one deck differ in corner, "
                         "models or thresholds")
    cells = list({bench.cell.name: bench.cell for bench, _ in copies}.values())
    ramps = [bench.ramp(input_edge(point.state, point.edge), point.slew) for bench, point in copies]
    t0 = LEAD + max(before for _, before in ramps)
    stop = t0 + max(full - before for full, before in ramps) + span
    circuit = []
    for k, ((bench, point), (full, before)) in enumerate(zip(copies, ramps)):
        levels = dict(point.state.levels)
        circuit.append(bench.source(f"vi{k}", f"i{k}", input_edge(point.state, point.edge),
                                    point.slew, t0))
        circuit.append(bench.instance(k, levels, moving=point.arc.related))
        circuit += bench.loads(k, point.arc.pin, point.load)
    vectors = " ".join(f"v({bench.output(k, point.arc.pin)})"
                       for k, (bench, point) in enumerate(copies))
    netlist = "\n".join(cell.netlist.strip() for cell in cells)
    deck = first.render("arc.sp", circuit, netlist=netlist, output=f"{title}.dat",
                        vectors=vectors, **_timing(stop))
    names = [cell.name for cell in cells]
    _, data = _simulate(names, deck, folder, {f"{title}.dat": None}, title)[f"{title}.dat"]
    if data.shape[1] != len(copies) + 1:
        raise SpiceError(f"{Path(folder) / title}.dat: {data.shape[1] - 1} outputs, "
                         f"expected {len(copies)}")
    figures = []
    for k, ((bench, point), (full, before)) in enumerate(zip(copies, ramps)):
        try:
            figures.append(edge_figures(data[:, 0], data[:, 1 + k], t0, t0 - before,
                                        bench.corner.vdd, point.edge, bench.levels))
        except CharacteriseError as error:
            raise CharacteriseError(f"{Path(folder) / title}.sp: x{k}: {error}") from None
    return figures


def finished(bench, points, span, folder, title="arc"):
    """As transient, with the run lengthened until every output has finished."""
    return finished_copies([(bench, point) for point in points], span, folder, title)


def finished_copies(copies, span, folder, title="arc"):
    """As finished, for (bench, point) copies of any cells in one deck."""
    for _ in range(STOP_TRIES):
        figures = transient_copies(copies, span, folder, title)
        if all(figure is not None for figure in figures):
            return figures
        span *= STOP_GROWTH
    late = sum(figure is None for figure in figures)
    raise CharacteriseError(f"{Path(folder) / title}.sp: {late} outputs had not finished "
                            f"their edge {span / STOP_GROWTH * 1e9:.4g} ns after the input ramp")


# ---- Pin capacitance -------------------------------------------------------

def pin_capacitance(bench, folder, title="pincap"):
    """[(pin, output, state, input edge, farads)] of every sensitised state."""
    return pin_capacitances([bench], folder, title)[0]


def pin_capacitances(benches, folder, title="pincap"):
    """As pin_capacitance, for the benches of several cells in one deck, a
    list for each bench.

    The benches must share corner, models and thresholds, and each cell's
    subcircuit is written once, in the order of its first bench.
    """
    first = benches[0]
    if not all(bench.shares_deck(first) for bench in benches):
        raise SpiceError(f"{Path(folder) / title}.sp: benches of one deck differ in corner, "
                         "models or thresholds")
    cells = list({bench.cell.name: bench.cell for bench in benches}.values())
    cases = []
    for number, bench in enumerate(benches):
        for arc in bench.cell.arcs:
            for state in arc.states:
                cases += [(number, bench, arc, state, edge) for edge in EDGES]
    ramp = [first.ramp(edge, PINCAP_SLEW) for edge in EDGES]
    t0 = LEAD + max(before for _, before in ramp)
    span = SETTLE * PINCAP_SLEW
    netlist = "\n".join(cell.netlist.strip() for cell in cells)
    for _ in range(STOP_TRIES):
        stop = t0 + max(full - before for full, before in ramp) + span
        circuit, vectors = [], []
        for k, (_, bench, arc, state, edge) in enumerate(cases):
            circuit.append(bench.source(f"vi{k}", f"i{k}", edge, PINCAP_SLEW, t0))
            circuit.append(bench.instance(k, dict(state.levels), moving=arc.related))
            circuit += bench.loads(k, arc.pin, PINCAP_LOAD)
            vectors += [f"i(vi{k})", f"v({bench.output(k, arc.pin)})"]
        deck = first.render("pincap.sp", circuit, netlist=netlist, output=f"{title}.dat",
                            vectors=" ".join(vectors), **_timing(stop))
        _, data = _simulate(tuple(cell.name for cell in cells), deck, folder,
                            {f"{title}.dat": None}, title)[f"{title}.dat"]
        if data.shape[1] != 2 * len(cases) + 1:
            raise SpiceError(f"{Path(folder) / title}.dat: {data.shape[1] - 1} columns, "
                             f"expected {2 * len(cases)}")
        time, settled = data[:, 0], True
        for k, (_, bench, arc, state, edge) in enumerate(cases):
            out_edge = input_edge(state, edge)
            final = data[-1, 2 + 2 * k]
            high = final >= HIGH_SHARE * bench.corner.vdd
            low = final <= LOW_SHARE * bench.corner.vdd
            settled &= bool(high if out_edge == "rise" else low)
        if settled:
            break
        span *= STOP_GROWTH
    else:
        raise CharacteriseError(f"{Path(folder) / title}.sp: outputs had not settled "
                                f"{span / STOP_GROWTH * 1e9:.4g} ns after the pin ramp")
    found = [[] for _ in benches]
    for k, (number, bench, arc, state, edge) in enumerate(cases):
        _, before = bench.ramp(edge, PINCAP_SLEW)
        farads = abs(charge(time, data[:, 1 + 2 * k], t0 - before)) / bench.corner.vdd
        found[number].append((arc.related, arc.pin, state, edge, farads))
    return found


# ---- Load axis -------------------------------------------------------------

def search_load(measure, target=SLEW_MAX, first=LOAD_MIN, limit=SEARCH_LIMIT,
                ratio=SEARCH_RATIO, tolerance=SEARCH_TOLERANCE, steps=SEARCH_STEPS):
    """Load at which the output slew reaches target, and every (load, slew) seen.

    measure(loads, span) returns the slews, nan for an output that has not
    finished its edge within span. A ladder of loads brackets the target and
    a secant in log-log space (Illinois rule) closes in on it.
    """
    count = int(math.floor(math.log(limit / first) / math.log(ratio) + 1e-9)) + 1
    ladder = [rounded(first * ratio ** k) for k in range(count)]
    span = 10 * target
    for _ in range(STOP_TRIES):
        slews = np.asarray(measure(ladder, span), dtype=float)
        done = np.isfinite(slews)
        hits = np.flatnonzero(done & (slews >= target))
        if hits.size and done[: hits[0]].all():
            break
        if done.all():
            raise CharacteriseError(
                f"the output slew reaches only {np.max(slews) * 1e9:.4g} ns with "
                f"{ladder[-1] * 1e12:.4g} pF, the heaviest load searched, and never "
                f"{target * 1e9:.4g} ns")
        span *= STOP_GROWTH
    else:
        raise CharacteriseError(f"outputs of the load search had not finished their edges "
                                f"{span / STOP_GROWTH * 1e9:.4g} ns after the input ramp")
    seen = [(load, float(slew)) for load, slew in zip(ladder, slews) if np.isfinite(slew)]
    at = int(hits[0])
    if at == 0:
        return first, seen
    low = [math.log(ladder[at - 1]), math.log(slews[at - 1] / target)]
    high = [math.log(ladder[at]), math.log(slews[at] / target)]
    kept = None
    for _ in range(steps):
        x = low[0] - low[1] * (high[0] - low[0]) / (high[1] - low[1])
        load = math.exp(x)
        slew = float(np.asarray(measure([load], span), dtype=float)[0])
        if not np.isfinite(slew):
            raise CharacteriseError(f"the load search output with {load * 1e12:.4g} pF had not "
                                    f"finished its edge {span * 1e9:.4g} ns after the input ramp")
        seen.append((load, slew))
        if abs(slew / target - 1) <= tolerance:
            return load, seen
        y = math.log(slew / target)
        if y < 0:
            low = [x, y]
            if kept == "low":
                high[1] /= 2
            kept = "low"
        else:
            high = [x, y]
            if kept == "high":
                low[1] /= 2
            kept = "high"
    closest = min(seen, key=lambda pair: abs(math.log(pair[1] / target)))
    return closest[0], seen


def expected_slew(seen, load):
    """Output slew at a load, from the search's points in log-log space,
    growing in proportion beyond the heaviest one."""
    pairs = sorted(seen)
    loads = np.log([pair[0] for pair in pairs])
    slews = np.log([pair[1] for pair in pairs])
    if load >= pairs[-1][0]:
        return pairs[-1][1] * load / pairs[-1][0]
    return float(np.exp(np.interp(math.log(load), loads, slews)))
