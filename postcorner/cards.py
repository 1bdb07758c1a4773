# ----------------------------------------------------------------------------
# cards.py  Binned model cards in the kit's subcircuit form
# ----------------------------------------------------------------------------

import fcntl
import math
import os
import re
import shutil
import signal
from pathlib import Path

from . import bsim4, fits, spice, sweep
from .spice import ROOT, SpiceError

BUILT     = ROOT / "build" / "cards"

INSTANCE  = ("l", "w", "nf", "ad", "as", "pd", "ps", "nrd", "nrs", "sa", "sb", "sd", "mult")
SINGLE    = ("nf", "m", "mult")     # instance parameters the cards were fitted at 1
WINDOW    = 0.01                    # relative length and width a bin serves
EDGE      = 1e-7                    # relative margin of the written edges
EXACT     = 1e-9                    # relative margin of a size read from a netlist


def published(corner, config=None):
    """Published flavours of a corner and their lengths, from the committed list."""
    config = config or sweep.load_config()
    table = config.get("publish", {}).get(corner, {})
    return {flavour: [float(l) for l in lengths] for flavour, lengths in table.items()}


def window(table, length):
    """Lengths and widths in metres that the bin of one swept length (um)
    serves: the swept length and the fitted width, each within 1 %."""
    if not any(math.isclose(length, swept) for swept in table["lengths"]):
        raise SpiceError(f"length {length} um is not a swept length")
    lower, upper = (1 - WINDOW) * 1e-6, (1 + WINDOW) * 1e-6
    return length * lower, length * upper, table["w"] * lower, table["w"] * upper


def written(limits):
    """LMIN, LMAX, WMIN and WMAX of a window as the card writes them.

    ngspice compares sizes with the bin edges after scaling and rounding, so a
    device drawn exactly on an edge could fall either side of it. Each edge is
    therefore written a part in 1e7 outside the window, and a device that the
    refusal serves always finds its model.
    """
    lmin, lmax, wmin, wmax = limits
    return lmin * (1 - EDGE), lmax * (1 + EDGE), wmin * (1 - EDGE), wmax * (1 + EDGE)


def windows(corner, config=None):
    """Windows of every published bin of a process corner, by kit subcircuit:
    {subckt: (flavour, [(length, (lmin, lmax, wmin, wmax)), ...])}."""
    config = config or sweep.load_config()
    found = {}
    for flavour, lengths in published(corner, config).items():
        table = config["flavour"][flavour]
        found[table["subckt"]] = (flavour, [(length, window(table, length)) for length in lengths])
    return found


def inside(value, lower, upper):
    """True where a size (m) lies in a window, both edges included, with a
    margin of parts in 1e9 for the decimal form of the netlist."""
    return lower * (1 - EXACT) <= value <= upper * (1 + EXACT)


def card_stages(fit, length):
    """Stage records of a finished bin."""
    key = f"{length:.2f}"
    bin_fit = fit["bins"].get(key)
    if bin_fit is None:
        raise SpiceError(f"{fit['flavour']} {fit['corner']}: no fit for the {key} um bin")
    missing = [s for s in fits.ORDER if s not in bin_fit["stages"]]
    if missing:
        raise SpiceError(f"{fit['flavour']} {fit['corner']}: bin {key} has not finished "
                         f"stage {', '.join(missing)}")
    return bin_fit["stages"]


def card_values(fit, length, path=None):
    """Fitted values of a finished bin; a value that is not a finite number
    stops the writer with the flavour, bin and parameter."""
    card_stages(fit, length)
    values = fits.fitted_values(fit["bins"][f"{length:.2f}"])
    where = f"{path or fit['flavour']}: {fit['flavour']} bin {length:.2f} um"
    for name, value in values.items():
        if name not in bsim4.BY_NAME:
            raise SpiceError(f"{where}: parameter {name!r} is no fitted BSIM4 parameter")
        try:
            finite = (not isinstance(value, bool) and isinstance(value, (int, float))
                      and math.isfinite(float(value)))
        except OverflowError:
            finite = False
        if not finite:
            raise SpiceError(f"{where}: parameter {name} is {str(value)[:40]}, "
                             "not a finite number")
    return values


def fit_runs(fit, lengths):
    """Names of the runs that made the stages of the written bins, in order."""
    names = []
    for length in lengths:
        for stage in card_stages(fit, length).values():
            if not isinstance(stage.get("run"), str) or not stage["run"]:
                raise SpiceError(f"{fits.fit_path(fit['corner'], fit['flavour'])}: a stage "
                                 f"of bin {length:.2f} names no run")
            if stage["run"] not in names:
                names.append(stage["run"])
    return names


def write_card(corner, flavour, lengths, config=None, folder=None):
    """Writes a card file to build/cards/CORNER, or to folder when given."""
    config = config or sweep.load_config()
    table = config["flavour"][flavour]
    fit = fits.read_fit(corner, flavour)
    fit_file = fits.fit_path(corner, flavour)
    fit_file = fit_file.relative_to(ROOT) if fit_file.is_relative_to(ROOT) else fit_file
    polarity = table["type"]
    model = f"pc_{flavour}"
    served = [(length, window(table, length)) for length in lengths]
    width = f"{served[0][1][2] * 1e6:.6g} to {served[0][1][3] * 1e6:.6g} um"
    lines = [
        f"* {table['subckt']} fitted card for process corner {corner}",
        "* ----------------------------------------------------------------------------",
        "* Generated by postcorner cards; do not edit.",
        f"* Fit file {fit_file}, made by the runs:",
        *[f"*   '{name}'" for name in fit_runs(fit, lengths)],
        "* Each bin serves its swept length within 1 %, at the fitted width within",
        f"* 1 % (W {width}), and ngspice finds no model outside these windows,",
        "* nor for a device that gives neither. Only the swept length at the fitted",
        "* width is gated. Other sizes inside a window run without a warning and",
        "* miss the gate's bounds at some of them. LMIN, LMAX, WMIN and WMAX lie a",
        "* part in 1e7 outside these windows, so a device drawn exactly on an edge",
        "* is served. Served lengths:",
        *[f"*   bin {length:.2f} um: L {lmin * 1e6:.6g} to {lmax * 1e6:.6g} um"
          for length, (lmin, lmax, _, _) in served],
        "* ----------------------------------------------------------------------------",
        "",
        f".subckt {table['subckt']} d g s b",
        "+ " + " ".join(f"{p}={1 if p in ('nf', 'mult') else 0}" for p in INSTANCE),
        f"m0 d g s b {model} l={{l}} w={{w}} nf={{nf}} ad={{ad}} as={{as}} pd={{pd}} ps={{ps}}",
        "+ nrd={nrd} nrs={nrs} sa={sa} sb={sb} sd={sd} m={mult}",
        "",
    ]
    # a bin keeps the number of its length in the flavour, whatever is published
    for length, limits in served:
        index = 1 + next(i for i, l in enumerate(sorted(table["lengths"]))
                         if math.isclose(l, length))
        values = card_values(fit, length, fit_file)
        extra = dict(zip(("lmin", "lmax", "wmin", "wmax"), written(limits)))
        lines.append(f"* bin {index}: L {length:.2f} um")
        lines.append(bsim4.model_card(f"{model}.{index}", polarity, values, extra))
        lines.append("")
    lines.append(f".ends {table['subckt']}")
    path = (Path(folder) if folder else BUILT / corner) / f"{flavour}.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    return path


_NUMBER   = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?)([a-zA-Z]*)")
_SCALES   = (("meg", 1e6), ("mil", 25.4e-6), ("t", 1e12), ("g", 1e9), ("k", 1e3),
             ("m", 1e-3), ("u", 1e-6), ("n", 1e-9), ("p", 1e-12), ("f", 1e-15))


def _number(text):
    """A netlist value with its SPICE scale suffix, braces or quotes around a
    plain number allowed. With the kit's scale of 1 um a size reads in um."""
    if len(text) > 2 and text[0] + text[-1] in ("{}", "''"):
        text = text[1:-1].strip()
    match = _NUMBER.fullmatch(text)
    if not match:
        raise SpiceError(f"netlist value {text!r} is not a number")
    suffix = match.group(2).lower()
    factor = next((value for name, value in _SCALES if suffix.startswith(name)), None)
    if suffix and factor is None:
        raise SpiceError(f"netlist value {text!r} has an unknown suffix")
    return float(match.group(1)) * (factor or 1.0)


def _parameter(words, name):
    """Values of one parameter on one netlist line, None for each unreadable one."""
    found = []
    for word in words:
        key, equals, value = word.partition("=")
        if key.lower() == name and equals:
            try:
                found.append(_number(value))
            except SpiceError:
                found.append(None)
    return found


def _elements(text):
    """Words of each line of a netlist text, with comments cut, continuation
    lines joined and the spaces around each = closed up."""
    lines = []
    for raw in text.splitlines():
        line = re.split(r"[$;]", raw, maxsplit=1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if lines:
                lines[-1] += " " + line[1:]
            continue
        lines.append(line)
    return [re.sub(r"\s*=\s*", "=", line).split() for line in lines]


def _spans(spans):
    return ", ".join(f"{lower * 1e6:.6g} to {upper * 1e6:.6g} um" for lower, upper in spans)


def refusals(corner, text, config=None):
    """Devices of an assembled cell netlist that no published card serves, one
    line each.

    The text is the cell's .subckt as the decks include it. A device is served
    where its flavour is published at the corner, its W and L lie inside the
    windows of one bin of that card, and it has one finger and no multiplier.
    Names are compared in lower case, as ngspice compares them, and a size
    that is an expression rather than a number is refused.
    """
    config = config or sweep.load_config()
    flavours = {table["subckt"].lower(): name for name, table in config["flavour"].items()}
    cards = {subckt.lower(): bins for subckt, (_, bins) in windows(corner, config).items()}
    elements = _elements(text)
    defined = {words[1].lower() for words in elements
               if words[0].lower() == ".subckt" and len(words) > 1}
    found = []
    for words in elements:
        if words[0].startswith("."):
            continue
        instance = words[0]
        plain = [word for word in words if "=" not in word]
        if instance[0].lower() == "x":
            called = plain[-1] if len(plain) > 1 else ""
        else:
            called = next((word for word in plain[1:]
                           if word.lower().startswith("sky130_fd_pr__")), "")
            if not called:
                continue
        flavour = flavours.get(called.lower())
        if flavour is None:
            if called.lower().startswith("sky130_fd_pr__"):
                found.append(f"{instance}: {called} is no flavour of config/devices.toml")
            elif called.lower() not in defined:
                found.append(f"{instance}: {called or 'its subcircuit'} is no subcircuit of "
                             "the netlist or the cards")
            continue
        widths, lengths = _parameter(words, "w"), _parameter(words, "l")
        if len(widths) != 1 or len(lengths) != 1 or None in widths + lengths:
            repeated = len(widths) > 1 or len(lengths) > 1
            found.append(f"{instance}: {flavour} gives " + ("W or L more than once" if repeated
                                                            else "no readable W or L"))
            continue
        width, length = widths[0], lengths[0]
        device = f"{instance}: {flavour} at W {width:g} um, L {length:g} um"
        if called.lower() not in cards:
            found.append(f"{device}: no card of {flavour} is published at {corner}")
            continue
        bins = [limits for _, limits in cards[called.lower()]]
        wmin, wmax = bins[0][2:]
        if not inside(width * 1e-6, wmin, wmax):
            found.append(f"{device}: the card serves W {_spans([(wmin, wmax)])}")
        if not any(inside(length * 1e-6, lmin, lmax) for lmin, lmax, _, _ in bins):
            found.append(f"{device}: the card serves L {_spans([b[:2] for b in bins])}")
        for name in SINGLE:
            values = _parameter(words, name)
            if len(values) > 1 or None in values:
                found.append(f"{device}: {name} is given more than once or is no number")
            elif values and values[0] != 1:
                found.append(f"{device}: {name}={values[0]:g}, and the cards were fitted with "
                             "one finger and no multiplier")
    return found


def fitted_conditions(corner, config=None):
    """Supply range (V) and temperature range (C) that the published cards
    of a process corner were fitted over.

    The supply runs from the least gate step of the fitted Id-Vd curves,
    below which no on-state curve was fitted, to the end of the bias range.
    """
    config = config or sweep.load_config()
    flavours = published(corner, config)
    if not flavours:
        raise SpiceError(f"no card is published at process corner {corner}")
    scales = [config["flavour"][flavour]["vmax"] / sweep.SPAN for flavour in flavours]
    low = max(round(min(sweep.IDVD_VGS) * scale, 9) for scale in scales)
    high = min(round(sweep.SPAN * scale, 9) for scale in scales)
    return (low, high), (min(sweep.FIT_TEMPS), max(sweep.FIT_TEMPS))


def check_conditions(corner, name, vdd, temp, config=None):
    """Refuses a characterisation corner outside the fitted supply or
    temperature range, both ends included."""
    (low, high), (cold, hot) = fitted_conditions(corner, config)
    if not low <= vdd <= high:
        raise SpiceError(f"corner {name}: supply {vdd:g} V lies outside the fitted range "
                         f"{low:g} V to {high:g} V of the cards published at {corner}")
    if not cold <= temp <= hot:
        raise SpiceError(f"corner {name}: temperature {temp:g} C lies outside the fitted range "
                         f"{cold:g} C to {hot:g} C of the cards published at {corner}")


def models(corner):
    """Include lines of every published card of a corner, for any deck."""
    files = sorted((BUILT / corner).glob("*.spice"))
    if not files:
        raise SpiceError(f"no cards in {BUILT / corner}; run 'postcorner cards' first")
    return "\n".join(f".include {path}" for path in files)


def run(corner):
    """Writes the published cards of a corner to build/cards/CORNER only.

    The set is written to a folder of its own and replaces the old set whole,
    so a card that cannot be written leaves the old set as it was.
    """
    config = sweep.load_config()
    flavours = published(corner, config)
    if not any(flavours.values()):
        raise SpiceError(f"{sweep.CONFIG}: no card is published at process corner {corner}")
    folder = BUILT / corner
    partial = folder.with_name(f"{corner}.partial{os.getpid()}")
    old = folder.with_name(f"{corner}.old{os.getpid()}")
    BUILT.mkdir(parents=True, exist_ok=True)
    # Runs of the step take turns on a lock of the card folder, so a partial
    # or old set found here belongs to a run that was killed.
    held = os.open(BUILT, os.O_RDONLY)
    try:
        fcntl.flock(held, fcntl.LOCK_EX)
        for stray in (*BUILT.glob(f"{corner}.partial*"), *BUILT.glob(f"{corner}.old*")):
            spice.remove(stray)
        try:
            written = [write_card(corner, flavour, lengths, config, partial).name
                       for flavour, lengths in flavours.items()]
            _replace(folder, partial, old)
        finally:
            shutil.rmtree(partial, ignore_errors=True)
            if folder.is_dir():
                spice.remove(old)
    finally:
        os.close(held)
    return [folder / name for name in written]


def _replace(folder, partial, old):
    # Two renames replace the set, and an interrupt between them would leave
    # no set at all, so SIGINT and SIGTERM wait until both are done.
    held = signal.pthread_sigmask(signal.SIG_BLOCK, {signal.SIGINT, signal.SIGTERM})
    try:
        if folder.exists() or folder.is_symlink():
            folder.rename(old)
        try:
            partial.rename(folder)
        except OSError:
            if old.exists() or old.is_symlink():
                old.rename(folder)
            raise
    finally:
        signal.pthread_sigmask(signal.SIG_SETMASK, held)
