# ----------------------------------------------------------------------------
# extract.py  Multi-stage CMA-ES extraction of BSIM4 cards
# ----------------------------------------------------------------------------

import math
import shutil
import sys
import threading
import time
from pathlib import Path

import numpy as np

from . import bsim4, cmaes, figures, fits, polish, spice, sweep
from .spice import ROOT, SpiceError

CONFIG = ROOT / "config" / "extract.toml"

# ---- Stages ------------------------------------------------------------------
# Stage 1b fits the drain leakage again alone, because its few off-state points
# carry little weight in the stage 1 loss. Stage 2 keeps the stage 1 terms in its loss, because DELTA
# and the DIBL terms move the linear and saturated Id-Vg too, and it keeps
# PDIBLCB, whose Id-Vd curves are all at zero body bias. Stage 1 frees the
# overlap, fringe and effective-size terms of the C-V group, because its Cgg
# points carry that charge, which at ngspice's defaults is two to four times
# the kit's whole Cgg and would push TOXE to a bound. It keeps the terms that
# shape the accumulation and inversion edges (CGDL, CKAPPAD, NOFF, VOFFCV,
# ACDE, MOIN) at their start, because with them free the fit matched three
# quarters of the Cgg loss without moving the flat band. Stage 3 fits the
# whole group again on the C-V sweep with the I-V groups fixed. Stage 3c sees every
# fitting temperature, because a junction without area or perimeter keeps
# BSIM4's fixed saturation current and its forward current changes with
# temperature through the thermal voltage alone. Stage 3 sees Cgg at stage
# 1's points at -40 C and 125 C beside the whole C-V sweep at 27 C, because
# the C-V edge terms (NOFF through the thermal voltage) set how the inversion
# edge of the gate charge moves with temperature, which the capacitance gate
# judges between those two temperatures. Stage 3 also sees the gate charge
# over a cell's input swing at those two temperatures, because a pin's
# capacitance is charge over swing, and at Cgg points alone a depletion error
# and an inversion error of opposite sign weigh alike while the share of the
# swing spent in depletion changes with temperature. Stage 4 sees the ratio
# Cgg(T)/Cgg(27 C) at stage 1's Cgg points, because KT1 moves the gate
# charge's inversion edge with temperature, and an error that differs between
# -40 C and 125 C moves the crossover.

STAGES = {
    #  stage  frees                        curves                                 temperatures
    "1":  {"groups": ("iv", "gds", "gidl", "cv"), "curves": ("idvg", "idvd", "cgg"),
           "temps": (sweep.NOMINAL,),
           "keep": ("cgdl", "ckappad", "noff", "voffcv", "acde", "moin")},
    "1b": {"groups": ("gidl",),            "curves": ("idvg", "idvd"),        "temps": (sweep.NOMINAL,)},
    "2":  {"groups": ("gds",),             "curves": ("idvg", "idvd"),        "temps": (sweep.NOMINAL,),
           "keep": ("pdiblcb",)},
    "3":  {"groups": ("cv",),              "curves": ("cv", "cgg"),           "temps": (sweep.NOMINAL,),
           "cgg_temps": (min(sweep.FIT_TEMPS), max(sweep.FIT_TEMPS))},
    "3b": {"groups": ("junction",),        "curves": ("cdd",),                "temps": (sweep.NOMINAL,)},
    "3c": {"groups": ("junction_current",), "curves": ("ibd",),               "temps": sweep.FIT_TEMPS},
    "4":  {"groups": ("temperature",),     "curves": ("idvg", "idvd", "cdd", "cgg"),
           "temps": sweep.FIT_TEMPS},
}
GDS_FLOOR   = 1e-15


def load_config(path=CONFIG):
    return spice.read_config(path)


# ---- Targets -----------------------------------------------------------------

def cgg_subset(config, flavour=None):
    """Gate voltages (1.8 V scale, the nfet's sign) and weight of stage 1's
    Cgg points: the [stage1_cgg] table, with the weight of a
    [stage1_cgg.FLAVOUR] table where it gives one."""
    table = config.get("stage1_cgg")
    if not isinstance(table, dict):
        raise SpiceError(f"{CONFIG}: no [stage1_cgg] table")
    own = table.get(flavour, {}) if flavour else {}
    if not isinstance(own, dict):
        raise SpiceError(f"{CONFIG}: [stage1_cgg] {flavour} is no table")
    vgs, weight = table.get("vgs"), own.get("weight", table.get("weight"))
    if not isinstance(vgs, list) or not vgs:
        raise SpiceError(f"{CONFIG}: [stage1_cgg] gives no list of gate voltages")
    if isinstance(weight, bool) or not isinstance(weight, (int, float)) or not weight > 0:
        raise SpiceError(f"{CONFIG}: [stage1_cgg] gives weight no positive value")
    sweep.cgg_points(vgs)
    return tuple(float(v) for v in vgs), float(weight)


def charge_swing(config):
    """Start, ends (1.8 V scale, the nfet's sign) and weight of stage 3's
    gate charge term: the [stage3_charge] table."""
    table = config.get("stage3_charge")
    if not isinstance(table, dict):
        raise SpiceError(f"{CONFIG}: no [stage3_charge] table")
    start, ends, weight = table.get("start"), table.get("ends"), table.get("weight")
    if isinstance(start, bool) or not isinstance(start, (int, float)):
        raise SpiceError(f"{CONFIG}: [stage3_charge] gives start no number")
    if not isinstance(ends, list) or not ends or any(
            isinstance(e, bool) or not isinstance(e, (int, float)) or not e > start for e in ends):
        raise SpiceError(f"{CONFIG}: [stage3_charge] gives no list of ends above its start")
    if len(set(ends)) != len(ends):
        raise SpiceError(f"{CONFIG}: [stage3_charge] gives an end twice")
    if isinstance(weight, bool) or not isinstance(weight, (int, float)) or not weight > 0:
        raise SpiceError(f"{CONFIG}: [stage3_charge] gives weight no positive value")
    return float(start), tuple(float(e) for e in ends), float(weight)


class Target:
    """The kit's curves of one stage and the stage's loss over candidates."""

    def __init__(self, table, dev, stage, cgg=None, charge=None):
        spec = STAGES[stage]
        self.dev, self.stage = dev, stage
        config = load_config() if cgg is None or (charge is None and stage == "3") else None
        if cgg is None:
            cgg = cgg_subset(config, dev.flavour) if "cgg" in spec["curves"] else ((), 1.0)
        self.cgg_vgs, self.cgg_weight = cgg
        if charge is None and stage == "3":
            charge = charge_swing(config)
        vth = figures.thresholds(table, dev)
        keys = sweep.plan_keys(dev, spec["temps"], spec["curves"], held=False,
                               cgg_vgs=self.cgg_vgs, cgg_temps=spec.get("cgg_temps"))
        rows = figures.align(table, keys)
        self.rows = rows
        self.kit = rows["kit"].to_numpy()
        self.above = figures.above_threshold(rows, dev, vth)
        self.points = len(sweep.grid(0.0, sweep.SPAN, sweep.STEP_IV))
        self.step = sweep.STEP_IV * dev.scale
        self.charge = self._charge_rows(charge) if stage == "3" else None
        self.size = self.residuals(self.kit[:, None]).shape[0]

    def loss(self, values):
        """Loss of each candidate column of values (rows x candidates)."""
        return np.sum(self.residuals(values) ** 2, axis=0)

    def residuals(self, values):
        """Residual rows of each candidate column, whose squares sum to its loss.

        Each term of a stage's loss is a mean of squared errors, so its errors
        are divided by the square root of their count.
        """
        if values.shape[0] != len(self.kit):
            raise SpiceError(f"{self.dev.key}: {values.shape[0]} candidate points, "
                             f"the kit has {len(self.kit)}")
        kit = self.kit[:, None]
        curve = self.rows["curve"].to_numpy()
        judged = np.abs(self.kit) > figures.PICOAMP
        below = judged & ~self.above & np.isin(curve, ["idvg", "idvd"])
        if self.stage == "1":
            gate = self._relative(values, kit, curve == "cgg") * math.sqrt(self.cgg_weight)
            terms = [self._relative(values, kit, judged & self.above), self._gm(values),
                     self._log(values, kit, below), gate]
        elif self.stage == "1b":
            terms = [self._log(values, kit, below)]
        elif self.stage == "2":
            terms = [self._relative(values, kit, judged & self.above), self._gm(values),
                     self._log(values, kit, below), self._gds(values)]
        elif self.stage == "3":
            # the whole C-V sweep at 27 C, Cgg at stage 1's points cold and hot,
            # and the charge over each swing cold and hot
            nominal = self.rows["temp"].to_numpy() == sweep.NOMINAL
            weights, weight = self.charge
            card_charge, kit_charge = weights @ values, weights @ self.kit
            terms = [self._relative(values, kit, nominal), self._relative(values, kit, ~nominal),
                     (card_charge / kit_charge[:, None] - 1.0) * math.sqrt(weight)]
        elif self.stage == "3b":
            terms = [self._relative(values, kit, np.ones(len(kit), dtype=bool))]
        elif self.stage == "3c":
            terms = [self._log(values, kit, judged & (curve == "ibd"))]
        else:
            terms = self._ratio(values)
        return np.concatenate([_mean_rows(t, f"{self.dev.key} stage {self.stage} term {k + 1}")
                               for k, t in enumerate(terms)])

    def _charge_rows(self, charge):
        """Trapezoid weights that give, from the Cgg rows, the gate charge
        from the swing's start to each end at each temperature of those rows
        other than 27 C, one row a temperature and end, and the term's weight."""
        start, ends, weight = charge
        rows = self.rows
        cgg = (rows["curve"] == "cgg").to_numpy()
        temps = rows["temp"].to_numpy()
        vgs = rows["vgs"].to_numpy()
        weights = []
        for temp in sorted(set(temps[cgg & (temps != sweep.NOMINAL)])):
            here = np.flatnonzero(cgg & (temps == temp))
            here = here[np.argsort(vgs[here])]
            for end in ends:
                inside = here[(vgs[here] >= start - 1e-9) & (vgs[here] <= end + 1e-9)]
                if len(inside) < 2 or not math.isclose(vgs[inside[0]], start, abs_tol=1e-9) \
                        or not math.isclose(vgs[inside[-1]], end, abs_tol=1e-9):
                    raise SpiceError(f"{self.dev.key} stage 3: the swing from {start:g} V to "
                                     f"{end:g} V does not start and end on Cgg points at {temp} C")
                row = np.zeros(len(rows))
                step = np.diff(vgs[inside])
                row[inside[:-1]] += step / 2.0
                row[inside[1:]] += step / 2.0
                weights.append(row)
        if not weights:
            raise SpiceError(f"{self.dev.key} stage 3: no Cgg rows away from 27 C for the charge term")
        return np.array(weights), weight

    @staticmethod
    def _relative(values, kit, mask):
        return values[mask] / kit[mask] - 1.0

    @staticmethod
    def _log(values, kit, mask):
        card = np.maximum(np.abs(values[mask]), 1e-18)
        return np.log10(card) - np.log10(np.abs(kit[mask]))

    def _slopes(self, values, name):
        """Kit and candidate derivatives of one curve kind above threshold."""
        mask = self.rows["curve"].to_numpy() == name
        kit = figures.derivative(self.kit[mask][:, None], self.points, self.step)[:, 0]
        card = figures.derivative(values[mask], self.points, self.step)
        inner = self.above[mask].reshape(-1, self.points)[:, 1:-1].reshape(-1)
        return kit, card, inner

    def _gm(self, values):
        kit, card, inner = self._slopes(values, "idvg")
        use = inner & (np.abs(kit) > 0)
        return card[use] / kit[use, None] - 1.0

    def _gds(self, values):
        kit, card, inner = self._slopes(values, "idvd")
        use = inner & (kit > 0)
        # percentage error of log(gds), as the reference paper judges it
        kit_log = np.log(kit[use])[:, None]
        return (np.log(np.maximum(card[use], GDS_FLOOR)) - kit_log) / kit_log

    def _ratio(self, values):
        """Errors of Id(T)/Id(27 C), of Cdd(T)/Cdd(27 C) and of Cgg(T)/Cgg(27 C)
        at every fitting temperature."""
        rows = self.rows
        terms = []
        groups = [("idvg", "idvd"), ("cdd",)] + ([("cgg",)] if "cgg" in set(rows.curve) else [])
        for curves in groups:
            mask = rows.curve.isin(curves).to_numpy()
            temps = rows.temp.to_numpy()[mask]
            kit, card = self.kit[mask], values[mask]
            nominal = temps == sweep.NOMINAL
            per = int(nominal.sum())
            kit_ref = kit[nominal]
            card_ref = card[nominal]
            errors = []
            for temp in sweep.FIT_TEMPS:
                if temp == sweep.NOMINAL:
                    continue
                at = temps == temp
                if int(at.sum()) != per:
                    raise SpiceError(f"{self.dev.key}: {temp} C has {int(at.sum())} points, "
                                     f"{sweep.NOMINAL} C has {per}")
                floor = figures.PICOAMP if curves[0] == "idvg" else 0.0
                use = (np.abs(kit[at]) > floor) & (np.abs(kit_ref) > floor)
                kit_ratio = kit[at][use] / kit_ref[use]
                card_ratio = card[at][use] / card_ref[use]
                errors.append(card_ratio / kit_ratio[:, None] - 1.0)
            terms.append(np.concatenate(errors))
        return terms


def _mean_rows(errors, name):
    """Error rows scaled so that their squares sum to the mean squared error."""
    if errors.shape[0] == 0:
        raise SpiceError(f"{name}: the loss term has no points")
    return errors / np.sqrt(errors.shape[0])


# ---- Candidate evaluation ----------------------------------------------------

# Instance values of the card's subcircuit. BSIM4 computes a drain and source
# perimeter of its own where none is given, which would add a junction that the
# kit's cells and the published cards do not have.
CARD_INSTANCE = "nf=1 ad=0 as=0 pd=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0"


def candidate_instance(dev):
    def line(name, d, g, s, b):
        index = str(name).split("_")[0]
        return f"m{name} {d} {g} {s} {b} c{index} w={dev.w} l={dev.l} {CARD_INSTANCE}"
    return line


class Evaluator:
    """Runs candidates in as few decks as the deck size allows, cards c0 .. cK.

    The split depends on the count of candidates only, never on the workers,
    and each card has its own instance and ammeter, so a candidate's result
    does not depend on what else shares its deck.
    """

    def __init__(self, dev, stage, target, fixed, names, pool, log, deck_size):
        self.dev, self.stage, self.target = dev, stage, target
        self.fixed, self.names, self.pool, self.log = fixed, names, pool, log
        self.deck_size = int(deck_size)
        self.busy = 0.0
        self.evaluations = 0
        self.failed = 0

    def _models(self, block):
        cards = []
        for k, x in enumerate(block):
            values = dict(self.fixed)
            values.update(zip(self.names, x))
            cards.append(bsim4.model_card(f"c{k}", self.dev.type, values))
        return "\n".join(cards)

    def _run(self, block, folder):
        spec = STAGES[self.stage]
        start = time.monotonic()
        try:
            values = sweep.measure_values(self.dev, self._models(block), folder,
                                          count=len(block), instance=candidate_instance(self.dev),
                                          temps=spec["temps"], curves=spec["curves"],
                                          held=False, cache=False,
                                          cgg_vgs=self.target.cgg_vgs,
                                          cgg_temps=spec.get("cgg_temps"))
            return self.target.residuals(values)
        finally:
            self.busy += time.monotonic() - start
            for child in Path(folder).iterdir():
                if child.is_dir():
                    shutil.rmtree(child)
                else:
                    child.unlink()

    def _block(self, block, folder):
        try:
            return self._run(block, folder)
        except SpiceError:
            if len(block) == 1:
                return np.full((self.target.size, 1), np.nan)
            # one bad card stops the whole deck, so its candidates run one at a time
            return np.concatenate([self._block(block[k:k + 1], folder)
                                   for k in range(len(block))], axis=1)

    def decks(self, X):
        count = -(-len(X) // self.deck_size)
        return [b for b in np.array_split(np.asarray(X, dtype=float), count) if len(b)]

    def residuals(self, X):
        """Residual rows x candidates; a failed candidate's column is nan."""
        R = np.concatenate(self.pool.map(self._block, self.decks(X)), axis=1)
        failed = int(np.sum(~np.all(np.isfinite(R), axis=0)))
        self.evaluations += len(X)
        if failed:
            self.failed += failed
            self.log(f"{failed} of {len(X)} candidates failed")
        return R

    def __call__(self, X):
        R = self.residuals(X)
        finite = np.all(np.isfinite(R), axis=0)
        return np.where(finite, np.sum(np.where(finite, R, 0.0) ** 2, axis=0), np.nan)

    def cost(self):
        """Worker-minutes and ms an evaluation so far."""
        return self.busy / 60.0, 1000.0 * self.busy / max(self.evaluations, 1)


# ---- Step ----------------------------------------------------------------------

def _progress(log, stage, line):
    words = line.split()
    if words[0] == "restart" or (words[0] == "gen" and int(words[1]) % 200 == 0):
        log(f"stage {stage}: {line}")


def deck_size(config, stage):
    """Most candidates in one deck of a stage: a number, or a table of
    stages with a default."""
    value = config.get("deck_size")
    if isinstance(value, dict):
        value = value.get(stage, value.get("default"))
    if isinstance(value, bool) or not isinstance(value, int) or value <= 0:
        raise SpiceError(f"{CONFIG}: no positive deck size for stage {stage}")
    return value


def counts(config, kind, flavour):
    """Counts of every stage of a flavour: the [kind] table, with the values
    of a [kind.FLAVOUR] table where it gives them."""
    table = config.get(kind)
    if not isinstance(table, dict):
        raise SpiceError(f"{CONFIG}: no [{kind}] table")
    own = table.get(flavour, {})
    found = {}
    for stage in fits.ORDER:
        value = own.get(stage, table.get(stage))
        if isinstance(value, bool) or not isinstance(value, int) or value <= 0:
            raise SpiceError(f"{CONFIG}: [{kind}] gives stage {stage} of {flavour} "
                             f"no positive count")
        found[stage] = value
    return found


def _scale(value):
    """The solver's x_scale from the configuration: a number, or "jac"."""
    return value if value == "jac" else float(value)


def _number(value):
    """A float for the fit file, or None where the polish has no finite loss."""
    return float(value) if math.isfinite(value) else None


def polish_record(finish, minutes, ms):
    """The fit file's record of one polish."""
    return {"loss": _number(finish.loss), "start_loss": _number(finish.start_loss),
            "evaluations": int(finish.evaluations), "jacobians": int(finish.jacobians),
            "core_minutes": round(minutes, 2), "ms_per_evaluation": round(ms, 1),
            "ended": finish.ended, "kept": finish.kept,
            "history": [[int(e), float(l)] for e, l in
                        finish.history[:: max(1, len(finish.history) // 200)]
                        if math.isfinite(l)]}


def stage_setup(dev, table, stage, bin_fit, pool, log, config):
    """Names, start point, bounds and evaluator of one stage of one bin.

    A stage starts from ngspice's defaults for the parameters it frees, or
    from an earlier stage's value where one has fitted them.
    """
    spec = STAGES[stage]
    frees = [p for g in spec["groups"] for p in bsim4.group(g)
             if p.name not in spec.get("keep", ())]
    names = [p.name for p in frees]
    fixed = {**held_values(bin_fit, stage, spec), **fits.fitted_values(bin_fit)}
    start = {**bsim4.defaults(dev.type, spec["groups"]),
             **{n: fixed[n] for n in names if n in fixed}}
    for name in names:
        fixed.pop(name, None)
    lower, upper = zip(*(p.bounds(dev.type, dev.oxide) for p in frees))
    cgg = cgg_subset(config, dev.flavour) if "cgg" in spec["curves"] else None
    evaluate = Evaluator(dev, stage, Target(table, dev, stage, cgg), fixed, names, pool, log,
                         deck_size(config, stage))
    return names, np.array([start[n] for n in names]), cmaes.Bounds(lower, upper), evaluate


def held_values(bin_fit, stage, spec):
    """Values that a stage keeps at its start without freeing them: in stage 1
    of a bin started from its earlier fit, the kept C-V terms at that fit's
    values; and in a later stage, every value an earlier stage held."""
    held = {}
    for record in bin_fit.get("stages", {}).values():
        held.update(record.get("held", {}))
    if stage == "1" and isinstance(bin_fit.get("start_values"), dict):
        held.update({n: bin_fit["start_values"][n] for n in spec.get("keep", ())
                     if n in bin_fit["start_values"]})
    return held


# ---- Starts -------------------------------------------------------------------
# The minimum-length bin starts from ngspice's defaults. Where [neighbour] of
# config/extract.toml says so, every longer bin starts stage 1 from the stage 1
# result of the next shorter bin, with its own step size and counts; every later
# stage starts as in the minimum-length bin.

DEFAULTS_START = "ngspice BSIM4 defaults"


def neighbour(config, flavour, length, lengths):
    """The next shorter of the lengths extracted at a corner, whose stage 1
    result starts this bin's, or None."""
    table = config.get("neighbour", {})
    use = table.get("use")
    if not isinstance(use, bool):
        raise SpiceError(f"{CONFIG}: [neighbour] gives 'use' no true or false")
    shorter = [l for l in lengths if l < length and not math.isclose(l, length)]
    return max(shorter) if use and shorter else None


def start_line(shorter):
    if shorter is None:
        return DEFAULTS_START
    return f"stage 1 from the stage 1 result of the L {shorter:.2f} um bin, later stages from ngspice BSIM4 defaults"


def neighbour_settings(config):
    """Step size and stage 1 counts of a bin started from its neighbour."""
    table = config.get("neighbour", {})
    found = {}
    for name in ("sigma0", "budget_1", "polish_1"):
        value = table.get(name)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or value <= 0:
            raise SpiceError(f"{CONFIG}: [neighbour] gives {name} no positive value")
        found[name] = value
    return found


def restart_settings(config, flavour):
    """Step size and stage 1 counts of a bin started from its earlier fit: the
    [restart] table, with the values of a [restart.FLAVOUR] table where it
    gives them."""
    table = config.get("restart", {})
    own = table.get(flavour, {})
    if not isinstance(own, dict):
        raise SpiceError(f"{CONFIG}: [restart] {flavour} is no table")
    found = {}
    for name in ("sigma0", "budget_1", "polish_1"):
        value = own.get(name, table.get(name))
        if isinstance(value, bool) or not isinstance(value, (int, float)) or value <= 0:
            raise SpiceError(f"{CONFIG}: [restart] gives {name} no positive value")
        found[name] = value
    return found


def restart_start(bin_fit, names, key):
    """Stage 1's start from the values that an earlier fit of this bin left
    in its fit file (start_values), or None where it left none."""
    values = bin_fit.get("start_values")
    if values is None:
        return None
    if not isinstance(values, dict):
        raise SpiceError(f"bin {key}: start_values is no table of values")
    missing = [n for n in names if isinstance(values.get(n), bool)
               or not isinstance(values.get(n), (int, float))]
    if missing:
        raise SpiceError(f"bin {key}: start_values give no value of {', '.join(missing[:5])}")
    return np.array([float(values[n]) for n in names])


def seed_settings(config):
    """Parameters and polish count of the seed of a restarted stage 1."""
    table = config.get("restart", {})
    names, count = table.get("seed"), table.get("seed_polish")
    if not isinstance(names, list) or not names or not all(isinstance(n, str) for n in names):
        raise SpiceError(f"{CONFIG}: [restart] gives seed no list of parameter names")
    if isinstance(count, bool) or not isinstance(count, int) or count <= 0:
        raise SpiceError(f"{CONFIG}: [restart] gives seed_polish no positive count")
    return names, count


def seed(names, start, bounds, evaluate, config, log):
    """Bounded least squares over the seed parameters alone, every other one at
    its start; returns the new start and the record of the seed."""
    chosen, count = seed_settings(config)
    missing = [n for n in chosen if n not in names]
    if missing:
        raise SpiceError(f"the seed parameters {', '.join(missing)} are not freed in stage 1")
    columns = [names.index(n) for n in chosen]
    base = bounds.to_unit(start)

    def residuals(U):
        full = np.tile(base, (len(U), 1))
        full[:, columns] = U
        return evaluate.residuals(bounds.from_unit(full))

    busy, counted = evaluate.busy, evaluate.evaluations
    finish = polish.polish(residuals, base[columns], count, step=float(config["polish_step"]),
                           log=log, scale=_scale(config["polish_scale"]))
    if finish.kept != "polish":
        raise SpiceError(f"the seed of stage 1 ended on a failed candidate: {finish.ended}")
    unit = base.copy()
    unit[columns] = finish.u
    seeded = bounds.from_unit(unit)
    record = {"names": chosen,
              "start": {n: float(start[k]) for n, k in zip(chosen, columns)},
              "values": {n: float(seeded[k]) for n, k in zip(chosen, columns)},
              **polish_record(finish, (evaluate.busy - busy) / 60.0,
                              1000.0 * (evaluate.busy - busy)
                              / max(evaluate.evaluations - counted, 1))}
    log(f"stage 1 seed over {' '.join(chosen)}: loss {finish.loss:.4g} from "
        f"{finish.start_loss:.4g} after {finish.evaluations} evaluations")
    return seeded, record


def stall_rule(config, stage, shorter, restarted=False):
    """Tolerance and patience of the CMA-ES stall rule of one stage."""
    table = config.get("stall", {})
    first = stage == "1" and shorter is None and not restarted
    name = "first_bin_tolerance" if first else "tolerance"
    tolerance, patience = table.get(name), table.get("patience")
    if isinstance(tolerance, bool) or not isinstance(tolerance, float) or not tolerance > 0:
        raise SpiceError(f"{CONFIG}: [stall] gives {name} no positive value")
    if isinstance(patience, bool) or not isinstance(patience, int) or patience <= 0:
        raise SpiceError(f"{CONFIG}: [stall] gives patience no positive count")
    return tolerance, patience


def search_stage(dev, corner, stage, names, start, bounds, evaluate, config, budget,
                 polish_count, sigma0, tolerance, patience, seed, run, log, keep_start=False):
    """CMA-ES and then the polish of one stage; returns the fit file's record."""
    spec = STAGES[stage]
    decks = ", ".join(sorted({"iv.sp" if c in ("idvg", "idvd") else
                              "cv.sp" if c == "cgg" else f"{c}.sp"
                              for c in spec["curves"]}))
    try:
        result = cmaes.minimise(evaluate, start, bounds, budget, seed, sigma0=sigma0,
                                tolerance=tolerance, patience=patience,
                                log=lambda line: _progress(log, stage, line))
    except cmaes.StageFailed as err:
        raise SpiceError(f"{dev.key} {corner} stage {stage} ({decks}): {err}") from None
    search_minutes, search_ms = evaluate.cost()
    searched = {"loss": float(result.loss), "evaluations": int(result.evaluations),
                "core_minutes": round(search_minutes, 2), "ms_per_evaluation": round(search_ms, 1)}
    log(f"stage {stage}: CMA-ES loss {result.loss:.4g} after {result.evaluations} "
        f"evaluations, {search_minutes:.2f} worker-minutes, {search_ms:.1f} ms an evaluation")

    # polish from the better of the CMA-ES best and the stage's start, because
    # CMA-ES never scores its start, and a start that a seed or an earlier fit
    # left near the least loss can lie below every sample of a wide search
    begin = result.x
    if keep_start:
        start_inside = bounds.from_unit(bounds.to_unit(np.asarray(start, dtype=float)))
        start_loss = float(evaluate(start_inside[None, :])[0])
        searched["start_loss"] = _number(start_loss)
        if math.isfinite(start_loss) and start_loss < result.loss:
            begin = start_inside
            searched["polish_from"] = "start"
            log(f"stage {stage}: the polish starts from the stage's start, loss "
                f"{start_loss:.4g} against the CMA-ES best {result.loss:.4g}")
    busy, counted = evaluate.busy, evaluate.evaluations
    finish = polish.polish(lambda U: evaluate.residuals(bounds.from_unit(U)),
                           bounds.to_unit(begin), polish_count,
                           step=float(config["polish_step"]), log=log,
                           scale=_scale(config["polish_scale"]))
    polish_minutes = (evaluate.busy - busy) / 60.0
    polish_ms = 1000.0 * (evaluate.busy - busy) / max(evaluate.evaluations - counted, 1)
    if finish.kept == "polish":
        x, loss = bounds.from_unit(finish.u), finish.loss
    else:
        # begin is the clipped point, whose loss without the penalty is
        # the polish's start loss when its run did not fail
        x = begin
        loss = finish.start_loss if math.isfinite(finish.start_loss) else result.loss
        log(f"stage {stage}: the polish ended on a failed candidate, the CMA-ES result is kept")
    polished = polish_record(finish, polish_minutes, polish_ms)
    log(f"stage {stage}: polish loss {finish.loss:.4g} from {finish.start_loss:.4g} after "
        f"{finish.evaluations} evaluations, {polish_minutes:.2f} worker-minutes, "
        f"{polish_ms:.1f} ms an evaluation")

    values = dict(zip(names, (float(v) for v in x)))
    bound = bsim4.on_bound(values, dev.type, dev.oxide)
    record = {
        "values": values,
        "loss": float(loss),
        "evaluations": int(evaluate.evaluations),
        "generations": int(result.generations),
        "restarts": int(result.restarts),
        "failed": int(evaluate.failed),
        "core_minutes": round(evaluate.busy / 60.0, 2),
        "on_bound": bound,
        "history": [[int(e), float(l)] for e, l in result.history[:: max(1, len(result.history) // 200)]],
        "cmaes": searched,
        "polish": polished,
        "run": run,
    }
    log(f"stage {stage}: loss {loss:.4g} after {evaluate.evaluations} evaluations, "
        f"{record['core_minutes']} worker-minutes, {evaluate.failed} failed"
        + (f", on a bound: {' '.join(bound)}" if bound else ""))
    return record


def extract_bin(corner, flavour, length, pool, config, run, lock, stop=None):
    dev = sweep.device(flavour, length)
    table = sweep.read_sweep(corner, dev)
    base_seed = int(config["seed"])
    budgets = counts(config, "budget", flavour)
    polishes = counts(config, "polish", flavour)
    sigma0 = float(config.get("sigma0", 0.3))
    key = f"{length:.2f}"
    shorter = neighbour(config, flavour, length,
                        [l for f, l in sweep.extracted(corner) if f == flavour])
    stop = stop or threading.Event()

    def log(message):
        print(f"[{dev.key} {corner}] {message}", file=sys.stderr, flush=True)

    # a bin whose stage 1 has finished keeps the start it was made from
    with lock:
        fit = fits.read_fit(corner, flavour)
        bin_fit = fit["bins"].setdefault(key, {"stages": {}})
        if "1" not in bin_fit["stages"] and "start_values" not in bin_fit:
            bin_fit["start"] = start_line(shorter)
    for stage in fits.ORDER:
        if stage in bin_fit["stages"]:
            log(f"stage {stage} already finished, resuming after it")
            continue
        names, start, bounds, evaluate = stage_setup(dev, table, stage, bin_fit, pool, log,
                                                     config)
        budget, polish_count, step_size = budgets[stage], polishes[stage], sigma0
        earlier = restart_start(bin_fit, names, key) if stage == "1" else None
        seeded = None
        if earlier is not None:
            settings = restart_settings(config, flavour)
            budget, polish_count = int(settings["budget_1"]), int(settings["polish_1"])
            step_size = float(settings["sigma0"])
            log(f"stage 1 starts from this bin's earlier fit ({bin_fit['start']})")
            start, seeded = seed(names, earlier, bounds, evaluate, config, log)
        elif stage == "1" and shorter is not None:
            settings = neighbour_settings(config)
            values = fits.wait_for_stage(corner, flavour, f"{shorter:.2f}", "1", lock, stop, log)
            start = np.array([values[n] for n in names])
            budget, polish_count = int(settings["budget_1"]), int(settings["polish_1"])
            step_size = float(settings["sigma0"])
            log(f"stage 1 starts from the L {shorter:.2f} um bin's result")
        tolerance, patience = stall_rule(config, stage, shorter, earlier is not None)
        seed_number = cmaes.seed_for(base_seed, flavour, corner, key, stage)
        record = search_stage(dev, corner, stage, names, start, bounds, evaluate, config,
                              budget, polish_count, step_size, tolerance, patience, seed_number,
                              run, log, keep_start=seeded is not None)
        if seeded is not None:
            record["seed"] = seeded
            record["held"] = {n: float(evaluate.fixed[n]) for n in STAGES["1"]["keep"]
                              if n in evaluate.fixed}
        with lock:
            fit = fits.read_fit(corner, flavour)
            fit["bins"].setdefault(key, {"stages": {}})
            fit["bins"][key]["start"] = bin_fit["start"]
            if "start_values" in bin_fit:
                fit["bins"][key]["start_values"] = bin_fit["start_values"]
            fit["bins"][key]["stages"][stage] = record
            fit["run"] = run
            fits.write_fit(fit, corner, flavour)
            bin_fit = fit["bins"][key]
    return fits.fit_path(corner, flavour)


def run(corner, pool, flavours=None, lengths=None):
    config = load_config()
    jobs = [(f, l) for f, l in sweep.extracted(corner)
            if (not flavours or f in flavours)
            and (not lengths or any(math.isclose(l, k) for k in lengths))]
    if not jobs:
        raise SpiceError(f"no extracted bin of {corner} matches the flavours and lengths asked for")
    name = fits.run_name(corner)
    threads, errors = [], []
    guards = {f: threading.Lock() for f, _ in jobs}
    stops = {f: threading.Event() for f, _ in jobs}

    # every bin of the run is claimed before any starts, so a bin that waits
    # for a neighbour of this run always finds its claim held
    claims = []
    try:
        for flavour, length in jobs:
            claim = fits.Claim(corner, flavour, f"{length:.2f}")
            if not claim.take():
                raise SpiceError(f"{flavour} L {length:.2f} {corner} is being extracted "
                                 "by another run")
            claims.append(claim)

        def work(job):
            try:
                extract_bin(corner, job[0], job[1], pool, config, name,
                            fits.FitLock(corner, job[0], guards[job[0]]), stops[job[0]])
            except Exception as err:
                errors.append(err)
                stops[job[0]].set()

        for job in jobs:
            thread = threading.Thread(target=work, args=(job,))
            thread.start()
            threads.append(thread)
        try:
            for thread in threads:
                thread.join()
        except BaseException:
            # an interrupt ends the bins' runs and waits for their threads, so
            # that no claim is released while its bin still runs
            for stop in stops.values():
                stop.set()
            spice.stop_runs()
            for thread in threads:
                thread.join()
            raise
    finally:
        for claim in claims:
            claim.release()
    for err in errors[1:]:
        print(f"postcorner extract: also {err}", file=sys.stderr)
    if errors:
        raise errors[0]
