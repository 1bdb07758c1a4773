# ----------------------------------------------------------------------------
# configuration.py  Corners, cells, validation points and file names
# ----------------------------------------------------------------------------

import math
from dataclasses import dataclass
from pathlib import Path

from . import kit, spice
from .spice import ROOT, SpiceError

CELLS    = ROOT / "config" / "cells.toml"
CORNERS  = ROOT / "config" / "corners.toml"
DEVICES  = ROOT / "config" / "devices.toml"
CHAR     = ROOT / "build" / "char"

COLUMNS   = ("figure", "pin", "related_pin", "state", "edge", "slew", "load", "value", "point")
FIGURES   = ("delay", "transition", "capacitance")
POINTS    = ("grid", "centre")     # a table point, or a midpoint checked against it

# ---- Temperatures of the extraction -------------------------------------------

FIT_TEMPS   = (-40, -10, 27, 60, 85, 125)       # C, seen by the fitting stages
HELD_TEMP   = 100                               # C, seen by no fit


class CharacteriseError(SpiceError):
    pass


class ValidationError(SpiceError):
    pass


# ---- Corners and cells -----------------------------------------------------

@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    shipped: bool
    built: bool
    reference: str
    nom_process: float

    @property
    def threshold_source(self):
        return self.name if self.shipped else self.reference


def _toml(path):
    return spice.read_config(path, CharacteriseError)


def corners(path=None):
    path = path or CORNERS
    config = _toml(path)
    found = {}
    for number, entry in enumerate(config.get("corner", []), start=1):
        name = entry.get("name", f"number {number}")
        process = config.get("process", {}).get(entry.get("process"))
        if process is None:
            raise CharacteriseError(f"{path}: corner {name} names no known process")
        if name in found:
            raise CharacteriseError(f"{path}: corner {name} is given twice")
        try:
            found[entry["name"]] = Corner(entry["name"], entry["process"], float(entry["vdd"]),
                                          float(entry["temp"]), bool(entry["shipped"]),
                                          bool(entry["built"]), process["reference"],
                                          float(process["nom_process"]))
        except KeyError as err:
            raise CharacteriseError(f"{path}: corner {name} or its process gives no "
                                    f"{err.args[0]}") from None
        except (TypeError, ValueError) as err:
            raise CharacteriseError(f"{path}: corner {name}: {err}") from None
    return found


def _number(value):
    return not isinstance(value, bool) and isinstance(value, (int, float)) and value > 0


# Oxide classes of the flavours, each with its own TOXE bounds in bsim4.py
OXIDES = ("1v8", "5v0")


def device_config(path=None):
    """config/devices.toml, each flavour and every listed bin checked."""
    path = Path(path) if path else DEVICES
    config = spice.read_config(path)
    flavours = config.get("flavour")
    if not isinstance(flavours, dict) or not flavours:
        raise SpiceError(f"{path}: no [flavour.NAME] table")
    for name, table in flavours.items():
        where = f"{path}: [flavour.{name}]"
        if not isinstance(table, dict):
            raise SpiceError(f"{where} is no table")
        for key in ("subckt", "type", "w", "lengths", "vmax", "oxide"):
            if key not in table:
                raise SpiceError(f"{where} gives no {key}")
        if not isinstance(table["subckt"], str) or table["type"] not in ("n", "p"):
            raise SpiceError(f"{where}: subckt must be a name and type n or p")
        if table["oxide"] not in OXIDES:
            raise SpiceError(f"{where}: oxide must be one of {', '.join(OXIDES)}")
        lengths = table["lengths"]
        if (not isinstance(lengths, list) or not lengths
                or not all(_number(length) for length in lengths)):
            raise SpiceError(f"{where}: lengths must be a list of lengths in um")
        if not all(_number(table[key]) for key in ("w", "vmax")):
            raise SpiceError(f"{where}: w and vmax must be positive numbers")
    for section in ("extract", "publish"):
        for process, chosen in config.get(section, {}).items():
            if not isinstance(chosen, dict):
                raise SpiceError(f"{path}: [{section}.{process}] is no table")
            for name, lengths in chosen.items():
                where = f"{path}: [{section}.{process}] {name}"
                if name not in flavours:
                    raise SpiceError(f"{where}: no such flavour")
                if not isinstance(lengths, list) or not all(_number(l) for l in lengths):
                    raise SpiceError(f"{where}: lengths must be a list of lengths in um")
                for length in lengths:
                    if not any(math.isclose(length, swept) for swept in flavours[name]["lengths"]):
                        raise SpiceError(f"{where}: length {length} is not a swept length "
                                         "of the flavour")
    return config


def check_process(process, devices=None, corners_path=None):
    """Refuses a process corner that the configuration does not name: it needs
    an extraction list and a publication list in config/devices.toml and a
    process table in config/corners.toml."""
    devices = Path(devices) if devices else DEVICES
    config = device_config(devices)
    for table in ("extract", "publish"):
        if process not in config.get(table, {}):
            raise CharacteriseError(f"{devices}: process corner {process!r} is not configured "
                                    f"(no [{table}.{process}] table)")
    corners_path = corners_path or CORNERS
    if process not in _toml(corners_path).get("process", {}):
        raise CharacteriseError(f"{corners_path}: process corner {process!r} is not configured "
                                f"(no [process.{process}] table)")
    return process


def condition_name(process, vdd, temp):
    """Liberty-style name of a supply and temperature (tt_n40C_1v28); a
    temperature off a whole degree or a supply off a hundredth of a volt
    keeps its other digits (tt_027p5C_1v0501), so no two points share one."""
    whole = round(abs(temp))
    degrees = f"{whole:02d}" if temp < 0 else f"{whole:03d}"
    if not math.isclose(abs(temp), whole, rel_tol=0, abs_tol=1e-9):
        degrees = f"{int(abs(temp)):02d}" if temp < 0 else f"{int(abs(temp)):03d}"
        degrees += "p" + f"{abs(temp):.9f}".rstrip("0").partition(".")[2]
    volts = f"{vdd:.2f}"
    if not math.isclose(vdd, round(vdd, 2), rel_tol=0, abs_tol=1e-9):
        volts = f"{vdd:.9f}".rstrip("0")
    return f"{process}_{'n' if temp < 0 else ''}{degrees}C_{volts.replace('.', 'v')}"


def corner(name, path=None):
    path = path or CORNERS
    found = corners(path)
    if name not in found:
        raise CharacteriseError(f"{path}: unknown corner {name!r}")
    return found[name]


def corner_names(process, names=None, path=None):
    """The given corners, else every corner of a process that is built now."""
    path = path or CORNERS
    found = corners(path)
    if names:
        for name in names:
            if name not in found:
                raise CharacteriseError(f"{path}: unknown corner {name!r}")
            if found[name].process != process:
                raise CharacteriseError(f"{path}: corner {name} is of process "
                                        f"{found[name].process}, not {process}")
        return list(names)
    return [name for name, entry in found.items() if entry.process == process and entry.built]


def cells(names=None, path=None):
    """The given cells, else the active list, each checked against the file."""
    path = path or CELLS
    config = _toml(path)
    if not names and not isinstance(config.get("active"), list):
        raise CharacteriseError(f"{path}: no list of active cells")
    chosen = list(names) if names else list(config["active"])
    if unknown := [name for name in chosen if name not in config.get("cell", {})]:
        raise CharacteriseError(f"{path}: unknown cell {', '.join(unknown)}")
    return chosen


def thresholds(corner, path=None):
    """The kit's eight thresholds, from the same corner where the kit ships
    it; path replaces the kit's Liberty file."""
    path = Path(path) if path else kit.liberty_file(corner.threshold_source)
    if corner.shipped:
        stated = kit.conditions(path)
        if (abs(stated["nom_voltage"] - corner.vdd) > 1e-6
                or abs(stated["nom_temperature"] - corner.temp) > 1e-6):
            raise CharacteriseError(f"{path} states {stated['nom_voltage']:g} V, "
                                    f"{stated['nom_temperature']:g} C, and {CORNERS} gives "
                                    f"{corner.vdd:g} V, {corner.temp:g} C for {corner.name}")
    return kit.thresholds(path)


# ---- Validation points ------------------------------------------------------

def reference_corner(process, path=None):
    """The corner whose kit thresholds serve the corners the kit lacks."""
    path = path or CORNERS
    found = [entry for entry in corners(path).values() if entry.process == process]
    if not found:
        raise ValidationError(f"{path}: no corner of process {process}")
    return corner(found[0].reference, path)


def _numbers(values):
    return isinstance(values, list) and all(
        isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)
        for value in values)


def _same(a, b):
    return math.isclose(a, b, rel_tol=0, abs_tol=1e-9)


def validation_points(path=None):
    """Supplies (V) and temperatures (C) of the whole validation set.

    The report calls every point unseen, so a temperature that a fitting
    stage sees, and a point that is a sample corner of config/corners.toml,
    are refused by name. A supply alone is no seen point, because the device
    sweeps span every supply at every fitting temperature.
    """
    path = path or CORNERS
    table = _toml(path).get("validation")
    if not isinstance(table, dict) or not _numbers(table.get("vdd")) or not _numbers(table.get("temp")):
        raise ValidationError(f"{path}: no [validation] table with lists vdd and temp")
    volts = [float(v) for v in table["vdd"]]
    temps = [float(t) for t in table["temp"]]
    if not volts or not temps:
        raise ValidationError(f"{path}: the [validation] table lists no supply or temperature")
    for name, values in (("vdd", volts), ("temp", temps)):
        if len(set(values)) != len(values):
            raise ValidationError(f"{path}: [validation] {name} lists a value twice")
    for temp in temps:
        if any(_same(temp, fitted) for fitted in FIT_TEMPS):
            raise ValidationError(f"{path}: [validation] temp {temp:g} C is a fitting temperature "
                                  f"({', '.join(f'{t:g}' for t in FIT_TEMPS)} C), so no point "
                                  "at it is unseen")
    found = corners(path)
    for entry in found.values():
        if any(_same(entry.vdd, v) for v in volts) and any(_same(entry.temp, t) for t in temps):
            raise ValidationError(f"{path}: [validation] point {entry.vdd:g} V, {entry.temp:g} C "
                                  f"is the sample corner {entry.name}, so it is no unseen point")
    named = {}
    for process in sorted({entry.process for entry in found.values()}) or [""]:
        for vdd in volts:
            for temp in temps:
                name = condition_name(process, vdd, temp)
                if name in found or name in named:
                    raise ValidationError(f"{path}: [validation] point {vdd:g} V, {temp:g} C "
                                          f"takes the name {name} of "
                                          + (f"the sample corner {name}" if name in found else
                                             f"the point {named[name][0]:g} V, {named[name][1]:g} C"))
                named[name] = (vdd, temp)
    return volts, temps


def sample_points(path=None):
    """(V, T) points of CI's sample, each a point of the whole set."""
    path = path or CORNERS
    volts, temps = validation_points(path)
    sample = _toml(path)["validation"].get("sample")
    if not isinstance(sample, list) or not sample:
        raise ValidationError(f"{path}: the [validation] table gives no sample of [V, T] points")
    found = []
    for number, point in enumerate(sample, start=1):
        if not _numbers(point) or len(point) != 2:
            raise ValidationError(f"{path}: sample point {number} ({point!r}) is no [V, T] pair")
        vdd = next((v for v in volts if _same(v, point[0])), None)
        temp = next((t for t in temps if _same(t, point[1])), None)
        if vdd is None or temp is None:
            raise ValidationError(f"{path}: sample point {number} ({point[0]:g} V, {point[1]:g} C) "
                                  "is no point of the whole set")
        if (vdd, temp) in found:
            raise ValidationError(f"{path}: sample point {number} ({vdd:g} V, {temp:g} C) "
                                  "is given twice")
        found.append((vdd, temp))
    return found


def conditions(process, path=None, whole=False):
    """Validation points of CI's sample, or of the whole set, then every
    built corner at the held-out temperature."""
    path = path or CORNERS
    reference = reference_corner(process, path)
    if whole:
        volts, temps = validation_points(path)
        chosen = [(vdd, temp) for temp in temps for vdd in volts]
    else:
        chosen = sample_points(path)
    found = [Corner(condition_name(process, vdd, temp), process, vdd, temp, False, False,
                    reference.name, reference.nom_process)
             for vdd, temp in chosen]
    found += [entry for entry in corners(path).values()
              if entry.process == process and entry.built and entry.temp == HELD_TEMP]
    return found


# ---- Characterisation files ------------------------------------------------

def table_path(corner_name, cell_name):
    return CHAR / corner_name / f"{cell_name}.csv.gz"


def record_path(corner_name, cell_name):
    return CHAR / corner_name / f"{cell_name}.json"


def error_path(corner_name, cell_name):
    return CHAR / corner_name / f"{cell_name}.error"
