# ----------------------------------------------------------------------------
# sweep.py  Device sweep benches for kit models and fitted cards
# ----------------------------------------------------------------------------

import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np
import pandas as pd

from . import configuration, kit, spice
from .configuration import FIT_TEMPS, HELD_TEMP
from .spice import ROOT, SpiceError

CONFIG   = configuration.DEVICES
SWEEPS   = ROOT / "build" / "sweeps"

TEMPS       = (-40, -10, 27, 60, 85, 100, 125)
NOMINAL     = 27
FREQUENCY   = 1e6

# ---- Bias plan, in volts of the 1.8 V flavours --------------------------------

IDVG_VDS    = (0.05, 0.9, 1.8)
IDVG_VBS    = (0.0, -0.2, -0.45, -0.9)
IDVD_VGS    = (0.6, 0.9, 1.05, 1.2, 1.5, 1.65, 1.8)
CV_VDS      = (0.05, 1.8)
CGG_VDS     = 0.05          # drain voltage of the stage 1 gate charge points
HELD_VDS    = (0.9,)
HELD_VBS    = (-0.45,)
HELD_VGS    = (1.05, 1.65)
STEP_IV     = 0.025
STEP_CV     = 0.1
SPAN        = 1.95
FORWARD     = 0.7           # forward bias of the drain junction, Ib-Vd


@dataclass(frozen=True)
class Device:
    flavour: str
    subckt: str
    type: str
    w: float
    l: float
    vmax: float
    oxide: str

    @property
    def sign(self):
        return 1.0 if self.type == "n" else -1.0

    @property
    def scale(self):
        return self.vmax / SPAN

    @property
    def key(self):
        return f"{self.flavour}_l{self.l:.2f}"


def load_config(path=None):
    return configuration.device_config(path or CONFIG)


def device(flavour, length, config=None):
    config = config or load_config()
    table = config["flavour"].get(flavour)
    if table is None:
        raise SpiceError(f"unknown flavour {flavour!r}")
    if not any(math.isclose(length, l) for l in table["lengths"]):
        raise SpiceError(f"{flavour}: length {length} is not a swept length")
    return Device(flavour, table["subckt"], table["type"], table["w"], length, table["vmax"],
                  table["oxide"])


def kit_models(corner):
    return f".lib {kit.model_library()} {kit.check_corner(corner)}"


def grid(start, stop, step):
    count = int(math.floor((stop - start) / step + 1e-6)) + 1
    return np.round(start + step * np.arange(count), 9)


# ---- Instances -------------------------------------------------------------

def kit_instance(dev):
    """Instance line writer for the kit's subcircuit or a card of the same name."""
    def line(name, d, g, s, b):
        return f"x{name} {d} {g} {s} {b} {dev.subckt} w={dev.w} l={dev.l}"
    return line


# ---- Benches ---------------------------------------------------------------

def iv_bench(dev, count, instance, models, temps, kinds=("idvg", "idvd"), held=True):
    """Id-Vg and Id-Vd deck for count instances; returns deck, outputs and a plan.

    Every instance shares the gate, source and bulk sources and has its own
    zero-volt ammeter on the drain, so one dc sweep serves all of them.
    """
    sign, scale = dev.sign, dev.scale
    lines = ["vg g 0 0", "vd d 0 0", "vs s 0 0", "vb b 0 0"]
    for k in range(count):
        lines.append(f"va{k} d d{k} 0")
        lines.append(instance(k, f"d{k}", "g", "s", "b"))
    meters = " ".join(f"i(va{k})" for k in range(count))
    swept = grid(0.0, SPAN, STEP_IV) * scale * sign
    steps = []
    if "idvg" in kinds:
        steps += [("idvg", vds, vbs) for vbs in IDVG_VBS for vds in IDVG_VDS
                  if held or (vds not in HELD_VDS and vbs not in HELD_VBS)]
    if "idvd" in kinds:
        steps += [("idvd", vgs, 0.0) for vgs in IDVD_VGS if held or vgs not in HELD_VGS]
    control, outputs, plan = [], {}, []
    for temp in temps:
        control.append(f"option temp={temp}")
        for kind, fixed, vbs in steps:
            name = f"{kind}_{len(plan)}.dat"
            control.append(f"alter vb dc={sign * vbs * scale:.10g}")
            if kind == "idvg":
                control.append(f"alter vd dc={sign * fixed * scale:.10g}")
                control.append(f"dc vg 0 {swept[-1]:.10g} {sign * STEP_IV * scale:.10g}")
            else:
                control.append(f"alter vg dc={sign * fixed * scale:.10g}")
                control.append(f"dc vd 0 {swept[-1]:.10g} {sign * STEP_IV * scale:.10g}")
            control.append(f"wrdata {name} {meters}")
            outputs[name] = swept.reshape(-1, 1)
            plan.append({"file": name, "kind": kind, "temp": temp, "fixed": fixed, "vbs": vbs})
    deck = spice.render("iv.sp", options="", models=models,
                        circuit="\n".join(lines), control="\n".join(control))
    return deck, outputs, plan


def cgg_points(cgg_vgs):
    """Bias points of the Cgg subset; every gate voltage must lie on the C-V grid."""
    swept = grid(-SPAN, SPAN, STEP_CV)
    points = []
    for vgs in cgg_vgs:
        if isinstance(vgs, bool) or not isinstance(vgs, (int, float)) \
                or not np.any(np.isclose(swept, vgs, atol=1e-9)):
            raise SpiceError(f"Cgg subset: gate voltage {vgs!r} is not a point of the C-V sweep")
        points.append((float(np.round(vgs, 9)), CGG_VDS))
    if not points:
        raise SpiceError("Cgg subset: no gate voltages")
    if len(set(points)) != len(points):
        raise SpiceError("Cgg subset: a gate voltage is given twice")
    return points


def ac_bench(dev, count, instance, models, temps, kind, cgg_vgs=()):
    """Cgg and Cgd (kind cv) or Cdd (kind cdd): one device copy for each bias point.

    Each copy has its own sources, so one ac run gives every bias point with
    the kit's subcircuit and a card alike.
    """
    if kind == "cgg":
        return cgg_bench(dev, count, instance, models, temps, cgg_vgs)
    sign, scale = dev.sign, dev.scale
    if kind == "cv":
        points = [(vgs, vds) for vds in CV_VDS for vgs in grid(-SPAN, SPAN, STEP_CV)]
    else:
        # With PD 0 BSIM4 counts a negative drain sidewall perimeter, which it
        # drops under reverse bias but keeps at exactly zero bias, so the sweep
        # starts at 0.1 V.
        points = [(0.0, vds) for vds in grid(STEP_CV, SPAN, STEP_CV)]
    lines = ["vs s 0 0", "vb b 0 0"]
    meters = []
    for k in range(count):
        for j, (vgs, vds) in enumerate(points):
            tag = f"{k}_{j}"
            gate_ac = " ac 1" if kind == "cv" else ""
            drain_ac = " ac 1" if kind == "cdd" else ""
            lines.append(f"vg{tag} g{tag} 0 dc {sign * vgs * scale:.10g}{gate_ac}")
            lines.append(f"vd{tag} d{tag} 0 dc {sign * vds * scale:.10g}{drain_ac}")
            lines.append(instance(tag, f"d{tag}", f"g{tag}", "s", "b"))
            meters += [f"i(vg{tag})", f"i(vd{tag})"] if kind == "cv" else [f"i(vd{tag})"]
    control, outputs, plan = [], {}, []
    for temp in temps:
        name = f"{kind}_{len(plan)}.dat"
        control += [f"option temp={temp}", f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}",
                    f"wrdata {name} " + " ".join(meters)]
        outputs[name] = np.array([[FREQUENCY]])
        plan.append({"file": name, "temp": temp})
    deck = spice.render(f"{kind}.sp", options="", models=models,
                        circuit="\n".join(lines), control="\n".join(control))
    return deck, outputs, plan, points


def cgg_bench(dev, count, instance, models, temps, cgg_vgs):
    """Cgg at a subset of gate voltages, Vds 0.05 V: one copy an instance.

    The copies share the dc gate and drain sources, and each has its own
    zero-volt gate source that carries the ac drive and measures its gate
    current. The gate voltage steps by alter, one ac run a point, because one
    copy for every point costs more than linearly in copies.
    """
    sign, scale = dev.sign, dev.scale
    points = cgg_points(cgg_vgs)
    lines = ["vgdc g 0 0", f"vd d 0 {sign * CGG_VDS * scale:.10g}", "vs s 0 0", "vb b 0 0"]
    for k in range(count):
        lines.append(f"vg{k} g g{k} dc 0 ac 1")
        lines.append(instance(k, "d", f"g{k}", "s", "b"))
    meters = " ".join(f"i(vg{k})" for k in range(count))
    control, outputs, plan = [], {}, []
    for temp in temps:
        control.append(f"option temp={temp}")
        for vgs, _ in points:
            name = f"cgg_{len(plan)}.dat"
            control += [f"alter vgdc dc={sign * vgs * scale:.10g}",
                        f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}", f"wrdata {name} {meters}"]
            outputs[name] = np.array([[FREQUENCY]])
            plan.append({"file": name, "temp": temp, "vgs": vgs})
    deck = spice.render("cv.sp", options="", models=models,
                        circuit="\n".join(lines), control="\n".join(control))
    return deck, outputs, plan, points


def ibd_bench(dev, count, instance, models, temps):
    """Bulk current with the drain junction forward biased, Vgs and Vbs 0.

    The drain goes below the bulk for an nfet and above it for a pfet. Every
    instance shares the gate, drain and source sources and has its own
    zero-volt ammeter on the bulk, so one dc sweep serves all of them.
    """
    sign, scale = dev.sign, dev.scale
    lines = ["vg g 0 0", "vd d 0 0", "vs s 0 0", "vb b 0 0"]
    for k in range(count):
        lines.append(f"vb{k} b b{k} 0")
        lines.append(instance(k, "d", "g", "s", f"b{k}"))
    meters = " ".join(f"i(vb{k})" for k in range(count))
    swept = -grid(0.0, FORWARD, STEP_IV) * scale * sign
    control, outputs, plan = [], {}, []
    for temp in temps:
        name = f"ibd_{len(plan)}.dat"
        control += [f"option temp={temp}",
                    f"dc vd 0 {swept[-1]:.10g} {-sign * STEP_IV * scale:.10g}",
                    f"wrdata {name} {meters}"]
        outputs[name] = swept.reshape(-1, 1)
        plan.append({"file": name, "kind": "ibd", "temp": temp})
    deck = spice.render("ibd.sp", options="", models=models,
                        circuit="\n".join(lines), control="\n".join(control))
    return deck, outputs, plan


# ---- Parsing into tables ---------------------------------------------------

def held_out(curve, temp, fixed=None, vbs=None):
    if temp == HELD_TEMP:
        return True
    if curve == "idvg":
        return fixed in HELD_VDS or vbs in HELD_VBS
    if curve == "idvd":
        return fixed in HELD_VGS
    return False


def iv_values(results, plan, count):
    """Drain currents of every step, rows in plan order, one column an instance."""
    blocks = []
    for step in plan:
        names, data = results[step["file"]]
        if data.shape[1] != count + 1:
            raise SpiceError(f"{step['file']}: {data.shape[1] - 1} current columns, "
                             f"expected {count}")
        blocks.append(data[:, 1:])
    return np.concatenate(blocks)


def iv_keys(dev, plan):
    swept = grid(0.0, SPAN, STEP_IV)
    frames = []
    for step in plan:
        kind = step["kind"]
        frame = pd.DataFrame({"curve": kind, "temp": step["temp"], "vbs": step["vbs"],
                              "held": held_out(kind, step["temp"], step["fixed"], step["vbs"])},
                             index=range(len(swept)))
        if kind == "idvg":
            frame = frame.assign(vgs=swept, vds=step["fixed"])
        else:
            frame = frame.assign(vgs=step["fixed"], vds=swept)
        frames.append(frame)
    return pd.concat(frames, ignore_index=True)


def ibd_keys(plan):
    """Ib-Vd rows, the drain voltage below the bulk in the nfet's sign."""
    swept = -grid(0.0, FORWARD, STEP_IV)
    return pd.concat([pd.DataFrame({"curve": "ibd", "temp": step["temp"], "vbs": 0.0,
                                    "vgs": 0.0, "vds": swept,
                                    "held": held_out("ibd", step["temp"])})
                      for step in plan], ignore_index=True)


def ac_values(results, plan, points, kind, count):
    omega = 2 * math.pi * FREQUENCY
    if kind == "cgg":
        return cgg_values(results, plan, count, omega)
    per = len(points)
    width = 4 if kind == "cv" else 2
    blocks = []
    for step in plan:
        names, data = results[step["file"]]
        values = data[0, 1:]
        if values.size != count * per * width:
            raise SpiceError(f"{step['file']}: {values.size} values, expected {count * per * width}")
        values = values.reshape(count, per, width)
        if kind == "cv":
            # gate current into the bench is -i(vg), drain charge falls as the gate rises
            blocks += [(-values[:, :, 1] / omega).T, (values[:, :, 3] / omega).T]
        else:
            blocks.append((-values[:, :, 1] / omega).T)
    return np.concatenate(blocks)


def cgg_values(results, plan, count, omega):
    """Cgg rows of the subset bench in plan order, one column an instance.

    ngspice gives a source's current from its positive node through the
    source, so with the shared gate node positive the current into the gate
    is -i(vg), as in the C-V bench.
    """
    rows = []
    for step in plan:
        names, data = results[step["file"]]
        values = data[0, 1:]
        if values.size != 2 * count:
            raise SpiceError(f"{step['file']}: {values.size} values, expected {2 * count}")
        rows.append(-values.reshape(count, 2)[:, 1] / omega)
    return np.array(rows)


def ac_keys(plan, points, kind):
    if kind == "cgg":
        return pd.DataFrame({"curve": "cgg", "temp": [s["temp"] for s in plan], "vbs": 0.0,
                             "vgs": [s["vgs"] for s in plan], "vds": CGG_VDS,
                             "held": [s["temp"] == HELD_TEMP for s in plan]})
    frames = []
    for step in plan:
        frame = pd.DataFrame({"temp": step["temp"], "vbs": 0.0,
                              "vgs": [p[0] for p in points], "vds": [p[1] for p in points],
                              "held": step["temp"] == HELD_TEMP})
        frames += [frame.assign(curve="cgg"), frame.assign(curve="cgd")] if kind == "cv" \
            else [frame.assign(curve="cdd")]
    return pd.concat(frames, ignore_index=True)


CURVES = ("idvg", "idvd", "cv", "cdd", "ibd")


def measure_values(dev, models, folder, count=1, instance=None, temps=TEMPS,
                   curves=CURVES, held=True, cache=True, keys=False, cgg_vgs=(),
                   cgg_temps=None):
    """Runs the benches that the curves need; values are rows x instances.

    With keys, a table of curve, temperature and bias for each row is returned
    too, in the same order. Curve cgg is Cgg at the gate voltages cgg_vgs only,
    at cgg_temps where given and otherwise at temps.
    """
    instance = instance or kit_instance(dev)
    values, tables = [], []
    iv = tuple(c for c in curves if c in ("idvg", "idvd"))
    if iv:
        deck, outputs, plan = iv_bench(dev, count, instance, models, temps, iv, held)
        results = spice.run(deck, Path(folder) / "iv", outputs, title="iv", cache=cache)
        values.append(dev.sign * iv_values(results, plan, count))
        if keys:
            tables.append(iv_keys(dev, plan))
    for kind in ("cv", "cgg", "cdd"):
        if kind in curves:
            own = cgg_temps if kind == "cgg" and cgg_temps else temps
            deck, outputs, plan, points = ac_bench(dev, count, instance, models, own, kind,
                                                   cgg_vgs)
            results = spice.run(deck, Path(folder) / kind, outputs, title=kind, cache=cache)
            values.append(ac_values(results, plan, points, kind, count))
            if keys:
                tables.append(ac_keys(plan, points, kind))
    if "ibd" in curves:
        deck, outputs, plan = ibd_bench(dev, count, instance, models, temps)
        results = spice.run(deck, Path(folder) / "ibd", outputs, title="ibd", cache=cache)
        # current into the bulk terminal, in the nfet's sign
        values.append(dev.sign * iv_values(results, plan, count))
        if keys:
            tables.append(ibd_keys(plan))
    values = np.concatenate(values)
    if keys:
        return values, pd.concat(tables, ignore_index=True)
    return values


def plan_keys(dev, temps=TEMPS, curves=CURVES, held=True, cgg_vgs=(), cgg_temps=None):
    """The key table that measure_values would return, without running anything."""
    instance = kit_instance(dev)
    tables = []
    iv = tuple(c for c in curves if c in ("idvg", "idvd"))
    if iv:
        tables.append(iv_keys(dev, iv_bench(dev, 1, instance, "", temps, iv, held)[2]))
    for kind in ("cv", "cgg", "cdd"):
        if kind in curves:
            own = cgg_temps if kind == "cgg" and cgg_temps else temps
            deck, outputs, plan, points = ac_bench(dev, 1, instance, "", own, kind, cgg_vgs)
            tables.append(ac_keys(plan, points, kind))
    if "ibd" in curves:
        tables.append(ibd_keys(ibd_bench(dev, 1, instance, "", temps)[2]))
    return pd.concat(tables, ignore_index=True)


def measure(dev, models, folder, count=1, **options):
    """measure_values as one long table with columns y0 .. yK."""
    values, table = measure_values(dev, models, folder, count, keys=True, **options)
    for k in range(count):
        table[f"y{k}"] = values[:, k]
    return table


# ---- Step ------------------------------------------------------------------

def sweep_path(corner, dev):
    return SWEEPS / corner / f"{dev.key}.csv.gz"


def kit_sweep(corner, flavour, length, folder):
    dev = device(flavour, length)
    table = measure(dev, kit_models(corner), folder)
    table = table.rename(columns={"y0": "kit"})
    path = sweep_path(corner, dev)
    path.parent.mkdir(parents=True, exist_ok=True)
    table.to_csv(path, index=False)
    return path


def read_sweep(corner, dev):
    path = sweep_path(corner, dev)
    if not path.is_file():
        raise SpiceError(f"sweep {path} does not exist; run 'postcorner sweep' first")
    return pd.read_csv(path)


def extracted(corner, config=None):
    config = config or load_config()
    table = config.get("extract", {}).get(corner, {})
    return [(flavour, float(l)) for flavour, lengths in table.items() for l in lengths]


def run(corner, pool):
    jobs = extracted(corner)
    return pool.map(lambda job, folder: kit_sweep(corner, job[0], job[1], folder), jobs,
                    progress=f"sweep {corner}")
