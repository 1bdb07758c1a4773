# ----------------------------------------------------------------------------
# crossover.py  Temperature inversion supply of inv_2 at fanout four
# ----------------------------------------------------------------------------

import json
import math
from dataclasses import dataclass

import numpy as np

from . import cards, logic, spice, sweep
from .benches import OPTIONS, STOP_GROWTH, STOP_TRIES
from .logic import GROUND, HIGH_SHARE, LOW_SHARE, POWER
from .spice import ROOT, SpiceError
from .waveform import crossing

FOLDER  = ROOT / "build" / "fo4"

# ---- Search ----------------------------------------------------------------

LOW     = 1.00        # V, lower end of the supply range
HIGH    = 1.95        # V, upper end of the supply range
GRID    = 0.05        # V, step of the scan
WIDTH   = 0.001       # V, widest final bracket

# ---- Bench -----------------------------------------------------------------

INVERTER  = "sky130_fd_sc_hd__inv_2"
FANOUT    = 4
COLD      = -40         # C
HOT       = 125         # C
TEMPS     = (COLD, HOT)
LEAD      = 50e-12      # s, quiet time before the input ramp
RAMP      = 100e-12     # s, input ramp from 0 to the supply
SPAN      = 0.5e-9      # s, first run time after the input ramp

# Time steps are held to 0.5 ps, which keeps the cards' r within 1e-4 of a run
# at 0.1 ps. The 2 ps steps of the arc benches' timing move r by 3e-4, a
# quarter of a millivolt at the crossover, where r moves about 1.1 per volt.
MAX_STEP  = 0.5e-12     # s, largest time step of a run

MODEL_SETS  = ("card", "kit")


class CrossoverError(SpiceError):
    pass


# ---- Scan and bisection ----------------------------------------------------

@dataclass(frozen=True)
class Crossover:
    supply: float | None        # V, midpoint of the final bracket
    bracket: tuple | None       # (V, V), the ends of the final bracket
    low: tuple                  # (V, r) at the lower range end
    high: tuple                 # (V, r) at the upper range end
    points: tuple               # every (V, r) measured, in the order measured

    @property
    def nearest(self):
        """(V, r) of the range end nearest the zero of r, where the range
        holds none."""
        if self.supply is not None:
            return None
        return min((self.low, self.high), key=lambda end: abs(end[1]))


def log_ratio(cold, hot):
    """r = ln(cold delay / hot delay), positive where the cold edge is slower."""
    for name, delay in (("cold", cold), ("hot", hot)):
        if not isinstance(delay, (int, float)) or not math.isfinite(delay) or delay <= 0:
            raise CrossoverError(f"the {name} delay {delay!r} is not a positive time")
    return math.log(cold / hot)


def scan_supplies(low, high, step):
    """Supplies of the scan, both range ends included."""
    if not (step > 0 and high > low):
        raise CrossoverError(f"no scan from {low!r} V to {high!r} V in steps of {step!r} V")
    count = round((high - low) / step)
    if not math.isclose(low + count * step, high, rel_tol=0, abs_tol=1e-9):
        raise CrossoverError(f"the range {low:g} V to {high:g} V is not a whole number of "
                             f"{step * 1e3:g} mV steps")
    return [round(low + k * step, 9) for k in range(count + 1)]


def measured(measure, supplies):
    """r at each supply, refused unless measure gives one finite number each."""
    values = list(measure(list(supplies)))
    if len(values) != len(supplies):
        raise CrossoverError(f"{len(values)} values of r for {len(supplies)} supplies")
    found = []
    for supply, value in zip(supplies, values):
        if isinstance(value, bool) or not isinstance(value, (int, float, np.floating)) \
                or not math.isfinite(value):
            raise CrossoverError(f"r at {supply:.6g} V is {value!r}, not a finite number")
        found.append(float(value))
    return found


def find_crossover(measure, low=LOW, high=HIGH, step=GRID, width=WIDTH):
    """Zero of r over a supply range: a scan on a grid of step finds the
    bracket where r changes sign, and bisection narrows it to width.

    measure(supplies) returns r at each of a list of supplies. A range
    where r keeps one sign gives no crossover, and more than one sign
    change leaves it undecided, which fails.
    """
    if not width > 0:
        raise CrossoverError(f"bracket width {width!r} V is not positive")
    supplies = scan_supplies(low, high, step)
    ratios = measured(measure, supplies)
    points = list(zip(supplies, ratios))
    ends = (points[0], points[-1])

    # sign changes of the scan
    zeros = [k for k, r in enumerate(ratios) if r == 0]
    changes = [k for k in range(len(ratios) - 1) if ratios[k] * ratios[k + 1] < 0]
    if len(zeros) + len(changes) > 1:
        places = [f"{supplies[k]:.3f} V" for k in zeros]
        places += [f"{supplies[k]:.3f} V to {supplies[k + 1]:.3f} V" for k in changes]
        raise CrossoverError(f"r changes sign more than once in the range ({', '.join(places)}), "
                             "so the crossover is undecided")
    if not zeros and not changes:
        return Crossover(None, None, *ends, tuple(points))
    if zeros:
        supply = supplies[zeros[0]]
        return Crossover(supply, (supply, supply), *ends, tuple(points))

    # bisection
    lower, upper = supplies[changes[0]], supplies[changes[0] + 1]
    lower_ratio = ratios[changes[0]]
    while upper - lower > width + 1e-12:
        middle = round((lower + upper) / 2, 9)
        ratio = measured(measure, [middle])[0]
        points.append((middle, ratio))
        if ratio == 0:
            lower = upper = middle
        elif (ratio > 0) == (lower_ratio > 0):
            lower, lower_ratio = middle, ratio
        else:
            upper = middle
    return Crossover(round((lower + upper) / 2, 9), (lower, upper), *ends, tuple(points))


# ---- Deck ------------------------------------------------------------------

def output_name(temp):
    return f"delay_{'n' if temp < 0 else ''}{abs(temp)}C.dat"


def instance(name, ports, pin_in, pin_out, supply):
    """An inv_2 instance line, its wells tied to its own supply and ground."""
    nodes = []
    for port in ports:
        if port in POWER:
            nodes.append(supply)
        elif port in GROUND:
            nodes.append(GROUND[port])
        elif port == "A":
            nodes.append(pin_in)
        elif port == "Y":
            nodes.append(pin_out)
        else:
            raise CrossoverError(f"{INVERTER} has a port {port} that the bench does not drive")
    return f"{name} {' '.join(nodes)} {INVERTER}"


def circuit(ports, supplies, fanout=FANOUT):
    """One supply source, input ramp, driven inverter and its loads for each
    supply. The load outputs carry nothing else."""
    lines = []
    for j, vdd in enumerate(supplies):
        lines += [f"vpwr{j} vpwr{j} 0 {vdd:.10g}",
                  f"vi{j} a{j} 0 pwl(0 0 {LEAD:.12g} 0 {LEAD + RAMP:.12g} {vdd:.10g})",
                  instance(f"xd{j}", ports, f"a{j}", f"y{j}", f"vpwr{j}")]
        lines += [instance(f"xl{j}_{m}", ports, f"y{j}", f"z{j}_{m}", f"vpwr{j}")
                  for m in range(fanout)]
    return lines


def deck(ports, netlist, models, supplies, span):
    """Deck text and its output files, one transient run a temperature."""
    stop = LEAD + RAMP + span
    vectors = " ".join(f"v(y{j})" for j in range(len(supplies)))
    control = []
    for temp in TEMPS:
        control += [f"option temp={temp}",
                    f"tran {MAX_STEP:.6g} {stop:.12g} 0 {MAX_STEP:.6g}",
                    f"wrdata {output_name(temp)} {vectors}"]
    text = spice.render("fo4.sp", options=OPTIONS, models=models, netlist=netlist.strip(),
                        circuit="\n".join(circuit(ports, supplies)),
                        control="\n".join(control))
    return text, {output_name(temp): None for temp in TEMPS}


# ---- Delays ----------------------------------------------------------------

def fall_delays(time, columns, supplies):
    """Delay of each output from the input's 50 % point to its own, None
    for an output that has not finished its fall."""
    columns = np.asarray(columns, dtype=float)
    if columns.ndim != 2 or columns.shape[1] != len(supplies):
        raise CrossoverError(f"{columns.shape[-1] if columns.ndim else 0} output columns for "
                             f"{len(supplies)} supplies")
    start = LEAD + RAMP / 2
    found = []
    for j, vdd in enumerate(supplies):
        volts = columns[:, j]
        before = float(np.interp(LEAD, time, volts))
        if before < HIGH_SHARE * vdd:
            raise CrossoverError(f"the output at {vdd:.6g} V starts its fall at {before:.3g} V, "
                                 "away from the high rail")
        middle = crossing(time, volts, vdd / 2, rising=False)
        found.append(None if volts[-1] > LOW_SHARE * vdd or middle is None else middle - start)
    return found


def ratios(supplies, simulate, span=SPAN):
    """r at each supply. simulate(supplies, span) returns (time, output
    columns) for each temperature, and the run is lengthened until every
    output has finished its fall."""
    for _ in range(STOP_TRIES):
        tables = simulate(supplies, span)
        delays = {}
        for temp in TEMPS:
            if temp not in tables:
                raise CrossoverError(f"no run at {temp} C")
            time, columns = tables[temp]
            delays[temp] = fall_delays(time, columns, supplies)
        late = [f"{vdd:.6g} V at {temp} C" for temp in TEMPS
                for vdd, delay in zip(supplies, delays[temp]) if delay is None]
        if not late:
            return [log_ratio(cold, hot) for cold, hot in zip(delays[COLD], delays[HOT])]
        span *= STOP_GROWTH
    raise CrossoverError(f"outputs had not finished their fall {span / STOP_GROWTH * 1e9:.4g} ns "
                         f"after the input ramp ({', '.join(late)})")


class Fanout:
    """r of inv_2 into four copies of itself with one model set, one deck
    for each list of supplies."""

    def __init__(self, models, folder, title="fo4", cache=True):
        self.ports, self.netlist = logic.netlist(INVERTER)
        self.models = models
        self.folder = folder
        self.title = title
        self.cache = cache
        self.decks = 0

    def simulate(self, supplies, span):
        text, outputs = deck(self.ports, self.netlist, self.models, supplies, span)
        self.decks += 1
        results = spice.run(text, self.folder, outputs, title=self.title, cache=self.cache)
        tables = {}
        for temp in TEMPS:
            _, data = results[output_name(temp)]
            if data.shape[1] != len(supplies) + 1:
                raise CrossoverError(f"{self.folder / output_name(temp)}: {data.shape[1] - 1} "
                                     f"outputs, expected {len(supplies)}")
            tables[temp] = (data[:, 0], data[:, 1:])
        return tables

    def __call__(self, supplies):
        return ratios(supplies, self.simulate)


# ---- Step ------------------------------------------------------------------

def _search(job, folder):
    name, models = job
    bench = Fanout(models, folder / f"fo4_{name}", f"fo4_{name}")
    return find_crossover(bench), bench.decks


def run(corner, pool):
    """{model set: (Crossover, decks run)} of the cards and the kit's models."""
    model_sets = dict(zip(MODEL_SETS, (cards.models(corner), sweep.kit_models(corner))))
    if model_sets["card"] == model_sets["kit"]:
        raise CrossoverError("the card and kit model sets are the same text, so the bench "
                             "would compare a model set with itself")
    _, netlist = logic.netlist(INVERTER)
    if refused := cards.refusals(corner, netlist):
        raise CrossoverError(f"{INVERTER} has devices that no published card serves:\n"
                             + "\n".join(f"  {line}" for line in refused))
    for vdd in (LOW, HIGH):
        for temp in TEMPS:
            cards.check_conditions(corner, "fo4", vdd, temp)
    found = pool.map(_search, list(model_sets.items()), progress=f"fo4 {corner}")
    return dict(zip(MODEL_SETS, found))


def difference(found):
    """Crossover of the cards less that of the kit (mV), None unless both cross."""
    card, kit = found["card"][0].supply, found["kit"][0].supply
    return None if card is None or kit is None else round((card - kit) * 1e3, 6)


def record(corner, found, run_name):
    sets = {}
    for name, (result, decks) in found.items():
        sets[name] = {"crossover_v": result.supply,
                      "bracket_v": list(result.bracket) if result.bracket else None,
                      "ratio_low": result.low[1],
                      "ratio_high": result.high[1],
                      "nearest_v": result.nearest[0] if result.nearest else None,
                      "decks": decks,
                      "points": [list(point) for point in result.points]}
    return {"run": run_name, "corner": corner, "cell": INVERTER, "fanout": FANOUT,
            "ramp_s": RAMP, "temperatures_c": list(TEMPS), "range_v": [LOW, HIGH],
            "model_sets": sets, "difference_mv": difference(found)}


def write(corner, found, run_name):
    """build/fo4/CORNER.json, replaced whole."""
    path = FOLDER / f"{corner}.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = spice.partial_path(path)
    partial.write_text(json.dumps(record(corner, found, run_name), indent=1) + "\n")
    partial.replace(path)
    return path


def lines(found):
    """Printed summary of each model set and the difference."""
    text = []
    for name, (result, decks) in found.items():
        ends = (f"r {result.low[1]:+.4f} at {result.low[0]:.2f} V, "
                f"{result.high[1]:+.4f} at {result.high[0]:.2f} V")
        if result.supply is None:
            where = f"no crossover, nearest the range end {result.nearest[0]:.2f} V"
        else:
            where = (f"crossover {result.supply:.4f} V (bracket {result.bracket[0]:.4f} V "
                     f"to {result.bracket[1]:.4f} V)")
        text.append(f"{name}: {where}, {ends}, {decks} decks")
    shift = difference(found)
    text.append("card minus kit: " + ("none, a model set does not cross" if shift is None
                                      else f"{shift:+.1f} mV"))
    return text
