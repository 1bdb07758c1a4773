# ----------------------------------------------------------------------------
# bsim4.py  BSIM4 parameter groups, defaults, bounds and model cards
# ----------------------------------------------------------------------------

from dataclasses import dataclass

import numpy as np

# Model selectors are fixed and never fitted.
SELECTORS = {
    "level":    54,
    "version":  4.5,
    "mobmod":   0,
    "capmod":   2,
    "rdsmod":   0,
    "igcmod":   0,
    "igbmod":   0,
    "rbodymod": 0,
    "tempmod":  0,
    "geomod":   0,
}

# Values fixed on every card. BSIM4 takes DWJ from DWC when DWJ is not given,
# and DWJ scales the series resistance, so a C-V fit would move I-V. RSH 0
# keeps the instance's NRD and NRS from adding a resistance that no stage fits.
# The cells give no drain or source area, and with PD 0 BSIM4 counts a negative
# sidewall perimeter at zero and forward bias, so CJSWS (and CJSWD, which
# follows it) is 0 rather than ngspice's 5e-10 F/m.
FIXED = {
    "dwj":      0.0,
    "rsh":      0.0,
    "cjsws":    0.0,
}


@dataclass(frozen=True)
class Parameter:
    name: str
    group: str
    default_n: float
    default_p: float
    lower_n: float
    upper_n: float
    lower_p: float
    upper_p: float

    def default(self, polarity):
        return self.default_n if polarity == "n" else self.default_p

    def bounds(self, polarity, oxide):
        if oxide not in OXIDE_BOUNDS:
            raise KeyError(f"unknown oxide class {oxide!r}")
        if self.name == "toxe":
            return OXIDE_BOUNDS[oxide]
        if polarity == "n":
            return self.lower_n, self.upper_n
        return self.lower_p, self.upper_p


# TOXE bounds of each oxide class, in metres. The 5 V pair's 5 V gate rating
# needs about 10 nm of oxide at a field of 5 MV/cm.
OXIDE_BOUNDS = {
    "1v8":  (2e-9,  8e-9),
    "5v0":  (8e-9,  16e-9),
}


def _same(name, group, default, lower, upper):
    return Parameter(name, group, default, default, lower, upper, lower, upper)


# ---- Parameter table ---------------------------------------------------------
# Defaults are those of ngspice's BSIM4 4.5. Where BSIM4 computes a default
# from other parameters (CGSO, CGDO, CF), the value it computes with the
# default TOXE and XJ is the start. The reasons for each bound are given in
# the parameter groups document.

PARAMETERS = [
    # threshold and short channel
    Parameter("vth0",  "iv",  0.7,   -0.7,   0.2,   1.1,  -1.3,  -0.2),
    _same("k1",        "iv",  0.53,           0.1,   1.5),
    _same("k2",        "iv",  -0.0186,       -0.3,   0.3),
    _same("lpe0",      "iv",  1.74e-7,        0.0,   5e-7),
    _same("dvt0",      "iv",  2.2,            0.0,   20.0),
    _same("dvt1",      "iv",  0.53,           0.05,  3.0),
    _same("dvt2",      "iv",  -0.032,        -0.2,   0.2),
    _same("dsub",      "iv",  0.56,           0.05,  3.0),
    _same("eta0",      "iv",  0.08,           0.0,   1.0),
    _same("etab",      "iv",  -0.07,         -0.5,   0.1),
    _same("cdsc",      "iv",  2.4e-4,         0.0,   1e-2),
    _same("cdscd",     "iv",  0.0,            0.0,   2e-2),
    _same("cit",       "iv",  0.0,           -1e-3,  1e-2),
    _same("nfactor",   "iv",  1.0,            0.1,   5.0),
    _same("voff",      "iv",  -0.08,         -0.4,   0.1),
    _same("voffl",     "iv",  0.0,           -2e-8,  2e-8),
    _same("toxe",      "iv",  3e-9,           *OXIDE_BOUNDS["1v8"]),
    _same("lint",      "iv",  0.0,           -2e-8,  4e-8),
    # mobility and series resistance
    Parameter("u0",    "iv",  0.067,  0.025,  5e-3,  0.1,   2e-3,  0.05),
    _same("ua",        "iv",  1e-9,          -2e-9,  5e-9),
    _same("ub",        "iv",  1e-19,          0.0,   5e-18),
    _same("uc",        "iv",  -4.65e-11,     -2e-10, 2e-10),
    _same("rdsw",      "iv",  200.0,          0.0,   2000.0),
    _same("prwg",      "iv",  1.0,            0.0,   3.0),
    _same("prwb",      "iv",  0.0,           -0.5,   0.5),
    # saturation and bulk charge
    _same("vsat",      "iv",  8e4,            3e4,   3e5),
    _same("a0",        "iv",  1.0,            0.0,   5.0),
    _same("ags",       "iv",  0.0,            0.0,   2.0),
    _same("a1",        "iv",  0.0,            0.0,   2.0),
    _same("a2",        "iv",  1.0,            0.1,   1.0),
    _same("keta",      "iv",  -0.047,        -0.3,   0.1),
    # output conductance
    _same("pclm",      "gds", 1.3,            0.01,  5.0),
    _same("pdiblc1",   "gds", 0.39,           0.0,   1.0),
    _same("pdiblc2",   "gds", 0.0086,         1e-5,  0.05),
    _same("pdiblcb",   "gds", 0.0,           -0.5,   0.5),
    _same("drout",     "gds", 0.56,           0.05,  3.0),
    _same("pvag",      "gds", 0.0,           -1.0,   10.0),
    _same("pscbe1",    "gds", 4.24e8,         1e7,   1e10),
    _same("pscbe2",    "gds", 1e-5,           1e-12, 1e-3),
    _same("delta",     "gds", 0.01,           1e-3,  0.1),
    # gate-induced drain leakage; AGIDL 0 switches it off and lies below the
    # log-scaled range, so the search starts from the range's lower end
    _same("agidl",     "gidl", 0.0,           1e-13, 1e-1),
    _same("bgidl",     "gidl", 2.3e9,         1e8,   1e10),
    _same("cgidl",     "gidl", 0.5,           1e-2,  1e4),
    _same("egidl",     "gidl", 0.8,           0.0,   2.0),
    # gate capacitance, drain side; the source side is written from it
    _same("cgdo",      "cv",  1.04e-9,        1e-11, 2e-9),
    _same("cgbo",      "cv",  0.0,            0.0,   1e-10),
    _same("cgdl",      "cv",  0.0,            0.0,   1e-9),
    _same("ckappad",   "cv",  0.6,            0.02,  2.0),
    _same("cf",        "cv",  1.08e-10,       0.0,   5e-10),
    _same("clc",       "cv",  1e-7,           1e-9,  1e-6),
    _same("cle",       "cv",  0.6,            0.01,  2.0),
    _same("dlc",       "cv",  0.0,           -3e-8,  5e-8),
    _same("dwc",       "cv",  0.0,           -5e-8,  5e-8),
    _same("noff",      "cv",  1.0,            0.1,   4.0),
    _same("voffcv",    "cv",  0.0,           -0.5,   0.5),
    _same("acde",      "cv",  1.0,            0.2,   2.0),
    _same("moin",      "cv",  15.0,           5.0,   25.0),
    # gate-edge junction
    _same("cjswgs",    "junction", 5e-10,     1e-12, 2e-9),
    _same("mjswgs",    "junction", 0.33,      0.01,  0.9),
    _same("pbswgs",    "junction", 1.0,       0.1,   1.5),
    # forward current of the drain junction; NJD and IJTHDFWD default to these
    _same("njs",       "junction_current", 1.0,  0.5,   3.0),
    _same("ijthsfwd",  "junction_current", 0.1,  1e-10, 1.0),
    # temperature
    _same("ute",       "temperature", -1.5,  -3.0,   0.0),
    _same("kt1",       "temperature", -0.11, -0.6,   0.1),
    _same("kt1l",      "temperature", 0.0,   -2e-8,  2e-8),
    _same("kt2",       "temperature", 0.022, -0.2,   0.2),
    _same("ua1",       "temperature", 1e-9,  -5e-9,  5e-9),
    _same("ub1",       "temperature", -1e-18, -5e-18, 5e-18),
    _same("uc1",       "temperature", -5.6e-11, -5e-10, 5e-10),
    _same("at",        "temperature", 3.3e4,  0.0,   2e5),
    _same("prt",       "temperature", 0.0,   -200.0, 1000.0),
    _same("tcjswg",    "temperature", 0.0,    0.0,   5e-3),
    _same("tpbswg",    "temperature", 0.0,    0.0,   5e-3),
]

# The kit's devices are symmetric, and the C-V bench drives only the drain, so
# each source-side parameter is written equal to its drain-side twin and never
# fitted on its own.
TWINS = {
    "cgso":     "cgdo",
    "cgsl":     "cgdl",
    "ckappas":  "ckappad",
}

BY_NAME = {p.name: p for p in PARAMETERS}
GROUPS  = ("iv", "gds", "gidl", "cv", "junction", "junction_current", "temperature")


def group(name):
    if name not in GROUPS:
        raise KeyError(f"unknown parameter group {name!r}")
    return [p for p in PARAMETERS if p.group == name]


def defaults(polarity, groups=GROUPS):
    return {p.name: p.default(polarity) for g in groups for p in group(g)}


def on_bound(values, polarity, oxide, share=1e-3):
    """Names of fitted values within share of their search range from a bound.

    The range is the one the search sees, logarithmic where the bounds span
    more than a decade.
    """
    from .cmaes import Bounds
    names = list(values)
    lower, upper = zip(*(BY_NAME[n].bounds(polarity, oxide) for n in names))
    unit = Bounds(lower, upper).to_unit(np.array([values[n] for n in names], dtype=float))
    return [n for n, u in zip(names, unit) if u <= share or u >= 1.0 - share]


# ---- Cards -------------------------------------------------------------------

def symmetric(values):
    """Values with every source-side twin set to its drain-side value.

    A source-side value of an older fit is replaced, so no card is ever
    written asymmetric.
    """
    out = {key: value for key, value in values.items() if key not in TWINS}
    for source, drain in TWINS.items():
        if drain in out:
            out[source] = out[drain]
    return out


def model_card(name, polarity, values, extra=None):
    """A .model line for ngspice, selectors first, fitted values after."""
    kind = "nmos" if polarity == "n" else "pmos"
    values = symmetric(values)
    fields = [f"{key}={value:g}" for key, value in {**SELECTORS, **FIXED}.items()]
    fields += [f"{key}={value:.10g}" for key, value in (extra or {}).items()]
    fields += [f"{key}={values[key]:.10g}" for key in sorted(values)]
    lines, line = [f".model {name} {kind}"], "+"
    for field in fields:
        if len(line) + len(field) > 78:
            lines.append(line)
            line = "+"
        line += " " + field
    lines.append(line)
    return "\n".join(lines)
