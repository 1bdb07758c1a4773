# ----------------------------------------------------------------------------
# test_cards.py  Bin limits, written cards and ngspice's choice of bin
# ----------------------------------------------------------------------------

import math
import re
import sys

import numpy as np
import pytest

from postcorner import bsim4, cards, fits, spice, sweep
from postcorner.spice import SpiceError

FLAVOUR     = "nfet_01v8"
LENGTHS     = [0.15, 0.18, 0.25, 0.50, 1.00]
UPPER_END   = 100.0                 # um, the flavour's range in the kit
MICRON      = 1e-6

# Cards of the ngspice tests, one threshold a bin
BIN_VTH     = {0.15: 0.30, 0.18: 0.45, 0.25: 0.60, 0.50: 0.75, 1.00: 0.90}
SHORT_VTH   = BIN_VTH[0.15]
LONG_VTH    = BIN_VTH[0.18]
EDGES       = [math.sqrt(a * b) for a, b in zip(LENGTHS, LENGTHS[1:])]

# ngspice 45 widens every bin by 1 nm on each side and the later card wins the
# overlap, so a length exactly on an edge takes the longer bin, and the lengths
# near an edge sit 2 % inside each bin.
INSIDE      = 0.02

#   length                  bin
BIN_CASES = (
    [(length, length) for length in LENGTHS]
    + [(edge, longer) for edge, longer in zip(EDGES, LENGTHS[1:])]
    + [(edge * (1 - INSIDE), shorter) for edge, shorter in zip(EDGES, LENGTHS)]
    + [(edge * (1 + INSIDE), longer) for edge, longer in zip(EDGES, LENGTHS[1:])]
)


def nfet():
    return sweep.device(FLAVOUR, 0.15)


# ---- Bin limits --------------------------------------------------------------

#   length  LMIN (um)                LMAX (um)
LIMITS = [
    (0.15,  0.99 * 0.15,             math.sqrt(0.15 * 0.18)),
    (0.18,  math.sqrt(0.15 * 0.18),  math.sqrt(0.18 * 0.25)),
    (0.25,  math.sqrt(0.18 * 0.25),  math.sqrt(0.25 * 0.50)),
    (0.50,  math.sqrt(0.25 * 0.50),  math.sqrt(0.50 * 1.00)),
    (1.00,  math.sqrt(0.50 * 1.00),  UPPER_END),
]


@pytest.mark.parametrize("length, lower, upper", LIMITS)
def test_bin_limits_are_geometric_midpoints(length, lower, upper):
    assert cards.bin_limits(LENGTHS, length, UPPER_END) == pytest.approx((lower * MICRON, upper * MICRON),
                                                              rel=1e-12)


def test_lengths_are_the_configured_ones():
    assert sweep.load_config()["flavour"][FLAVOUR]["lengths"] == LENGTHS


def test_bin_limits_ignore_the_order_of_lengths():
    assert cards.bin_limits(LENGTHS[::-1], 0.25, UPPER_END) == cards.bin_limits(LENGTHS, 0.25, UPPER_END)


def test_bins_of_every_length_meet_without_gaps():
    limits = [cards.bin_limits(LENGTHS, length, UPPER_END) for length in LENGTHS]
    assert all(a[1] == b[0] for a, b in zip(limits, limits[1:]))
    assert cards._gaps(limits, LENGTHS, UPPER_END) == []


@pytest.mark.parametrize("upper_end", [1.0, 0.5])
def test_a_range_that_ends_at_or_below_the_longest_length_fails(upper_end):
    with pytest.raises(SpiceError, match="not above the longest swept length"):
        cards.bin_limits(LENGTHS, 0.15, upper_end)


def test_bin_limits_of_an_unswept_length_fail():
    with pytest.raises(SpiceError, match="0.2 is not a swept length"):
        cards.bin_limits(LENGTHS, 0.2, UPPER_END)


# ---- Written cards -----------------------------------------------------------

@pytest.fixture
def fit_tree(tmp_path, monkeypatch):
    """Fit files and built cards in tmp_path, away from the extraction's own."""
    monkeypatch.setattr(fits, "FITS", tmp_path / "fits")
    monkeypatch.setattr(cards, "ROOT", tmp_path)
    monkeypatch.setattr(cards, "BUILT", tmp_path / "cards")
    return tmp_path


def fit_of(bins, stages=fits.ORDER):
    """A fit file whose stage 1 holds every default value and vth0 of each bin."""
    fit = {"flavour": FLAVOUR, "corner": "tt", "run": "test fit", "bins": {}}
    for length, vth0 in bins.items():
        values = {**bsim4.defaults("n"), "vth0": vth0}
        stage_values = {s: {"values": values if s == "1" else {}, "run": f"test run {s}"}
                        for s in stages}
        fit["bins"][f"{length:.2f}"] = {"start": "ngspice BSIM4 defaults", "stages": stage_values}
    return fit


def test_card_for_a_fit_without_stage_4_fails(fit_tree):
    fits.write_fit(fit_of({0.15: SHORT_VTH}, stages=("1", "1b", "2", "3", "3b")), "tt", FLAVOUR)
    with pytest.raises(SpiceError, match="bin 0.15 has not finished stage 4"):
        cards.write_card("tt", FLAVOUR, [0.15])


def test_card_for_a_missing_bin_fails(fit_tree):
    fits.write_fit(fit_of({0.15: SHORT_VTH}), "tt", FLAVOUR)
    with pytest.raises(SpiceError, match="no fit for the 0.18 um bin"):
        cards.write_card("tt", FLAVOUR, [0.15, 0.18])


def test_card_without_a_fit_file_fails(fit_tree):
    with pytest.raises(SpiceError, match="no fit for the 0.15 um bin"):
        cards.write_card("tt", FLAVOUR, [0.15])


def test_models_without_cards_fail(fit_tree):
    with pytest.raises(SpiceError, match="no cards"):
        cards.models("tt")


def test_written_card_names_its_bins_and_gaps(fit_tree):
    fits.write_fit(fit_of({0.15: SHORT_VTH, 0.18: LONG_VTH}), "tt", FLAVOUR)
    text = cards.write_card("tt", FLAVOUR, [0.15, 0.18]).read_text()
    assert ".model pc_nfet_01v8.1 nmos" in text and ".model pc_nfet_01v8.2 nmos" in text
    assert f"lmax={cards.bin_limits(LENGTHS, 0.15, UPPER_END)[1]:.10g}" in text
    assert f"lmin={cards.bin_limits(LENGTHS, 0.18, UPPER_END)[0]:.10g}" in text
    assert f"* No model for L from {math.sqrt(0.18 * 0.25):.4g} um to 100 um." in text
    assert cards.models("tt") == f".include {fit_tree / 'cards' / 'tt' / 'nfet_01v8.spice'}"


def test_written_card_names_the_run_of_every_stage_once(fit_tree):
    fits.write_fit(fit_of(BIN_VTH), "tt", FLAVOUR)
    text = cards.write_card("tt", FLAVOUR, [0.15, 0.50]).read_text()
    for stage in fits.ORDER:
        assert text.count(f"*   'test run {stage}'") == 1


def test_written_card_of_a_stage_without_its_run_fails(fit_tree):
    fit = fit_of(BIN_VTH)
    del fit["bins"]["0.50"]["stages"]["3"]["run"]
    fits.write_fit(fit, "tt", FLAVOUR)
    cards.write_card("tt", FLAVOUR, [0.15])
    with pytest.raises(SpiceError, match="a stage of bin 0.50 names no run"):
        cards.write_card("tt", FLAVOUR, [0.15, 0.50])


# ---- Bin choice in ngspice ---------------------------------------------------

def bin_currents(models, instance, folder):
    """Drain current of a device at each BIN_CASES length, from one operating point."""
    lines = ["vg g 0 1.0", "vd d 0 0.9", "vs s 0 0", "vb b 0 0"]
    for k, (length, expected) in enumerate(BIN_CASES):
        lines += [f"va{k} d d{k} 0", instance(k, length, f"d{k}")]
    control = ["op", "wrdata bins.dat " + " ".join(f"i(va{k})" for k in range(len(BIN_CASES)))]
    deck = spice.render("iv.sp", options="", models=models, circuit="\n".join(lines),
                        control="\n".join(control))
    names, data = spice.run(deck, folder, {"bins.dat": None}, title="bins", cache=False)["bins.dat"]
    return data[0, 1:]


def plain_instance(model):
    return lambda k, length, drain: f"m{k} {drain} g s b {model} w=0.65 l={length:.10g}"


def reference_currents(folder):
    """Currents of an unbinned card of each bin's vth0, the answers a bin can give."""
    models = "\n".join(bsim4.model_card(f"ref{index}", "n", {**bsim4.defaults("n"), "vth0": vth0})
                       for index, vth0 in enumerate(BIN_VTH.values()))
    return {length: bin_currents(models, plain_instance(f"ref{index}"), folder / f"ref{index}")
            for index, length in enumerate(BIN_VTH)}


def expected_currents(references):
    return np.array([references[expected][k] for k, (length, expected) in enumerate(BIN_CASES)])


def distinct(references):
    """Least relative difference between the currents of two bins at any case."""
    table = np.array(list(references.values()))
    return min(np.min(np.abs(a / b - 1)) for i, a in enumerate(table) for b in table[i + 1:])


def test_ngspice_selects_the_bin_of_each_length(tmp_path):
    extra = {"wmin": cards.WMIN, "wmax": cards.WMAX}
    binned = []
    for index, (length, vth0) in enumerate(BIN_VTH.items(), start=1):
        lower, upper = cards.bin_limits(LENGTHS, length, UPPER_END)
        values = {**bsim4.defaults("n"), "vth0": vth0}
        binned.append(bsim4.model_card(f"pc.{index}", "n", values,
                                       {"lmin": lower, "lmax": upper, **extra}))
    currents = bin_currents("\n".join(binned), plain_instance("pc"), tmp_path / "binned")
    references = reference_currents(tmp_path)
    assert distinct(references) > 0.05
    assert np.allclose(currents, expected_currents(references), rtol=1e-9, atol=0)


# A subcircuit instance, as the kit's cells use, sees each edge exactly: half a
# nanometre either side of an edge takes the bin on that side.
HALF_NM     = 0.0005
X_CASES = (
    BIN_CASES
    + [(edge - HALF_NM, shorter) for edge, shorter in zip(EDGES, LENGTHS)]
    + [(edge + HALF_NM, longer) for edge, longer in zip(EDGES, LENGTHS[1:])]
)


def test_written_card_selects_the_bin_of_each_length(fit_tree, monkeypatch):
    monkeypatch.setattr(sys.modules[__name__], "BIN_CASES", X_CASES)
    fit = fit_of(BIN_VTH)
    fits.write_fit(fit, "tt", FLAVOUR)
    card = cards.write_card("tt", FLAVOUR, LENGTHS)
    dev = nfet()
    currents = bin_currents(f".include {card}",
                            lambda k, length, drain: f"x{k} {drain} g s b {dev.subckt} "
                                                     f"w={dev.w} l={length:.10g}",
                            fit_tree / "written")
    # The card's subcircuit gives the device zero junction areas, which moves the
    # drain leakage by parts in 1e8, far less than the bins differ
    references = reference_currents(fit_tree)
    assert np.allclose(currents, expected_currents(references), rtol=1e-6, atol=0)


def test_written_card_of_some_bins_leaves_the_rest_without_a_model(fit_tree):
    fits.write_fit(fit_of(BIN_VTH), "tt", FLAVOUR)
    text = cards.write_card("tt", FLAVOUR, [0.15, 0.50]).read_text()
    assert f"* No model for L from {EDGES[0]:.4g} um to {EDGES[2]:.4g} um." in text
    assert f"* No model for L from {EDGES[3]:.4g} um to 100 um." in text
    assert "Lengths between swept lengths and" in text
    assert ".model pc_nfet_01v8.1 nmos" in text and ".model pc_nfet_01v8.4 nmos" in text


# ---- Junction against the kit -------------------------------------------------

CAPBD_BIAS  = 0.9           # V of drain reverse bias, gate and source at 0 V
CAPBD_PCT   = 5.0


def operating_capbd(models, device, folder):
    deck = "\n".join([
        "* postcorner capbd check",
        ".option scale=1.0u",
        models,
        f"vd d 0 {CAPBD_BIAS}",
        "vg g 0 0",
        "vb b 0 0",
        "xm d g 0 b sky130_fd_pr__nfet_01v8 w=0.65 l=0.15",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "op",
        f"let capbd = @{device}[capbd]",
        "wrdata capbd.dat capbd",
        ".endc",
        ".end",
    ]) + "\n"
    names, data = spice.run(deck, folder, {"capbd.dat": None}, title="capbd", cache=False)["capbd.dat"]
    return float(data[0, -1])


def test_published_card_capbd_agrees_with_the_kit(tmp_path):
    # The drain junction of the published nfet_01v8 card, fitted on Cdd by AC,
    # against the kit's own operating-point capbd at one reverse bias
    card_file = cards.BUILT / "tt" / "nfet_01v8.spice"
    card = operating_capbd(f".include {card_file}", "m.xm.m0", tmp_path / "card")
    kit_value = operating_capbd(sweep.kit_models("tt"), "m.xm.msky130_fd_pr__nfet_01v8",
                                tmp_path / "kit")
    assert kit_value > 0
    assert abs(card / kit_value - 1) * 100 <= CAPBD_PCT


# ---- Stage order -------------------------------------------------------------

# Values near those of the nfet_01v8 fit. AGIDL falls in its later stage and
# PDIBLC2 rises, so neither the larger nor the smaller value wins by accident.
#   parameter  stage 1   later stage  later value
STAGE_CASES = [
    ("agidl",    0.0135,   "1b",        1e-13),
    ("pdiblc2",  1.04e-5,  "2",         4.2e-4),
]


def staged_fit():
    """A fit of the 0.15 um bin whose later stages set again what stage 1 set."""
    fit = fit_of({0.15: SHORT_VTH})
    stages = fit["bins"]["0.15"]["stages"]
    for name, first, stage, later in STAGE_CASES:
        stages["1"]["values"][name] = first
        stages[stage]["values"][name] = later
    return fit


def test_written_card_takes_each_value_from_its_latest_stage(fit_tree):
    fits.write_fit(staged_fit(), "tt", FLAVOUR)
    text = cards.write_card("tt", FLAVOUR, [0.15]).read_text()
    for name, first, stage, later in STAGE_CASES:
        written = re.findall(rf"\b{name}=(\S+)", text)
        assert len(written) == 1, name
        assert float(written[0]) == pytest.approx(later, rel=1e-9, abs=0), \
            f"{name} of stage {stage}"
