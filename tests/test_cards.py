# ----------------------------------------------------------------------------
# test_cards.py  Bin limits, written cards and ngspice's choice of bin
# ----------------------------------------------------------------------------

import copy
import re
from pathlib import Path

import numpy as np
import pytest

from postcorner import bsim4, cards, fits, kit, spice, sweep
from postcorner.spice import SpiceError

from benches import operating_value

CASES       = Path(__file__).parent / "cases" / "widths.spice"
FLAVOUR     = "nfet_01v8"
LENGTHS     = [0.15, 0.18, 0.25, 0.50, 1.00]
MICRON      = 1e-6

# Cards of the ngspice tests, one threshold a bin
BIN_VTH     = {0.15: 0.30, 0.18: 0.45, 0.25: 0.60, 0.50: 0.75, 1.00: 0.90}
SHORT_VTH   = BIN_VTH[0.15]
LONG_VTH    = BIN_VTH[0.18]

# Every swept length and both edges of its window select that length's bin
#   length                  bin
BIN_CASES = (
    [(length, length) for length in LENGTHS]
    + [(0.99 * length, length) for length in LENGTHS]
    + [(1.01 * length, length) for length in LENGTHS]
)


def nfet():
    return sweep.device(FLAVOUR, 0.15)


# ---- Bin windows -------------------------------------------------------------

#   length  LMIN (um)     LMAX (um)
WINDOWS = [(length, 0.99 * length, 1.01 * length) for length in LENGTHS]


@pytest.mark.parametrize("length, lower, upper", WINDOWS)
def test_bin_windows_are_the_swept_length_and_fitted_width_within_one_percent(length, lower, upper):
    table = sweep.load_config()["flavour"][FLAVOUR]
    assert cards.window(table, length) == pytest.approx(
        (lower * MICRON, upper * MICRON, 0.6435 * MICRON, 0.6565 * MICRON), rel=1e-12)


@pytest.mark.parametrize("length, lower, upper", WINDOWS)
def test_written_edges_lie_a_part_in_1e7_outside_the_windows(length, lower, upper):
    limits = cards.window(sweep.load_config()["flavour"][FLAVOUR], length)
    lmin, lmax, wmin, wmax = cards.written(limits)
    assert lmin / limits[0] == pytest.approx(1 - 1e-7, rel=1e-12)
    assert lmax / limits[1] == pytest.approx(1 + 1e-7, rel=1e-12)
    assert wmin / limits[2] == pytest.approx(1 - 1e-7, rel=1e-12)
    assert wmax / limits[3] == pytest.approx(1 + 1e-7, rel=1e-12)


def test_lengths_are_the_configured_ones():
    assert sweep.load_config()["flavour"][FLAVOUR]["lengths"] == LENGTHS


def test_bin_window_of_an_unswept_length_fails():
    with pytest.raises(SpiceError, match="0.2 um is not a swept length"):
        cards.window(sweep.load_config()["flavour"][FLAVOUR], 0.2)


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


@pytest.mark.parametrize("left_out", ["4", "3c"])
def test_card_for_a_fit_without_a_stage_fails(fit_tree, left_out):
    stages = tuple(stage for stage in fits.ORDER if stage != left_out)
    fits.write_fit(fit_of({0.15: SHORT_VTH}, stages=stages), "tt", FLAVOUR)
    with pytest.raises(SpiceError, match=f"bin 0.15 has not finished stage {left_out}$"):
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


def test_written_card_names_its_bins_and_windows(fit_tree):
    fits.write_fit(fit_of({0.15: SHORT_VTH, 0.18: LONG_VTH}), "tt", FLAVOUR)
    text = cards.write_card("tt", FLAVOUR, [0.15, 0.18]).read_text()
    assert ".model pc_nfet_01v8.1 nmos" in text and ".model pc_nfet_01v8.2 nmos" in text
    assert "lmin=1.484999852e-07" in text and "lmax=1.515000151e-07" in text
    assert "lmin=1.781999822e-07" in text and "lmax=1.818000182e-07" in text
    assert text.count("wmin=6.434999357e-07") == 2 and text.count("wmax=6.565000657e-07") == 2
    assert "* 1 % (W 0.6435 to 0.6565 um), and ngspice finds no model outside these windows," in text
    assert "*   bin 0.15 um: L 0.1485 to 0.1515 um" in text
    assert "*   bin 0.18 um: L 0.1782 to 0.1818 um" in text
    assert cards.models("tt") == f".include {fit_tree / 'cards' / 'tt' / 'nfet_01v8.spice'}"


def test_written_card_windows_are_the_refusal_windows(fit_tree):
    fits.write_fit(fit_of(BIN_VTH), "tt", FLAVOUR)
    text = cards.write_card("tt", FLAVOUR, LENGTHS).read_text()
    written = list(zip(*([float(value) for value in re.findall(rf"\b{name}=(\S+)", text)]
                         for name in ("lmin", "lmax", "wmin", "wmax"))))
    config = copy.deepcopy(sweep.load_config())
    config["publish"] = {"tt": {FLAVOUR: LENGTHS}}
    refusal = [cards.written(limits)
               for _, limits in cards.windows("tt", config)["sky130_fd_pr__nfet_01v8"][1]]
    assert len(written) == len(LENGTHS)
    assert np.array(written) == pytest.approx(np.array(refusal), rel=1e-9)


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


def test_written_card_selects_the_bin_of_each_length(fit_tree):
    fits.write_fit(fit_of(BIN_VTH), "tt", FLAVOUR)
    card = cards.write_card("tt", FLAVOUR, LENGTHS)
    dev = nfet()
    currents = bin_currents(f".include {card}",
                            lambda k, length, drain: f"x{k} {drain} g s b {dev.subckt} "
                                                     f"w={dev.w} l={length:.10g}",
                            fit_tree / "written")
    # The card's subcircuit gives the device zero junction areas, which moves the
    # drain leakage by parts in 1e8, far less than the bins differ
    references = reference_currents(fit_tree)
    assert distinct(references) > 0.05
    assert np.allclose(currents, expected_currents(references), rtol=1e-6, atol=0)


# ---- Windows of the published cards in ngspice -----------------------------------

# A size a tenth of a nanometre past an edge, far less than the kit's grid
OUTSIDE     = 0.0001        # um


def published_cases():
    """(flavour, W, L, served) at every window edge of the published cards,
    inside and outside, and at L 0.30 um and W 0.42 um."""
    config = sweep.load_config()
    cases = []
    for flavour, lengths in cards.published("tt", config).items():
        table = config["flavour"][flavour]
        w = table["w"]
        for length in lengths:
            lmin, lmax = round(0.99 * length, 6), round(1.01 * length, 6)
            cases += [(flavour, w, length, True), (flavour, w, lmin, True), (flavour, w, lmax, True),
                      (flavour, w, lmin - OUTSIDE, False), (flavour, w, lmax + OUTSIDE, False)]
        wmin, wmax = round(0.99 * w, 6), round(1.01 * w, 6)
        cases += [(flavour, wmin, lengths[0], True), (flavour, wmax, lengths[0], True),
                  (flavour, wmin - OUTSIDE, lengths[0], False),
                  (flavour, wmax + OUTSIDE, lengths[0], False),
                  (flavour, w, 0.30, False), (flavour, 0.42, lengths[0], False)]
    return cases


def device_line(config, flavour, w, length, name="x0", drain="d"):
    """An instance line as the kit's cells write one, sizes in units of the 1 um scale."""
    return (f"{name} {drain} g 0 0 {config['flavour'][flavour]['subckt']} "
            f"w={w * 1e6:.10g}u l={length * 1e6:.10g}u")


def run_devices(devices, folder):
    """Drain currents of devices (flavour, W, L) of one polarity at one
    operating point with the published cards."""
    config = sweep.load_config()
    sign = -1 if config["flavour"][devices[0][0]]["type"] == "p" else 1
    lines = [f"vd dd 0 {0.9 * sign}", f"vg g 0 {1.0 * sign}"]
    for k, (flavour, w, length) in enumerate(devices):
        lines += [f"va{k} dd d{k} 0", device_line(config, flavour, w, length, f"x{k}", f"d{k}")]
    control = ["op", "wrdata op.dat " + " ".join(f"i(va{k})" for k in range(len(devices)))]
    deck = spice.render("iv.sp", options="", models=cards.models("tt"), circuit="\n".join(lines),
                        control="\n".join(control))
    names, data = spice.run(deck, folder, {"op.dat": None}, title="op", cache=False)["op.dat"]
    return data[0, 1::2] if data.shape[1] == 2 * len(devices) else data[0, 1:]


def served(flavour, w, length):
    config = sweep.load_config()
    return cards.refusals("tt", device_line(config, flavour, w, length), config) == []


def test_published_cards_run_at_every_swept_length_and_window_edge(tmp_path):
    cases = [case[:3] for case in published_cases() if case[3]]
    for flavour in dict.fromkeys(case[0] for case in cases):
        devices = [case for case in cases if case[0] == flavour]
        currents = dict(zip(devices, run_devices(devices, tmp_path / flavour)))
        assert len(currents) == len(devices) and np.all(np.abs(list(currents.values())) > 1e-9)
        assert all(served(*device) for device in devices), flavour
        # an edge takes the bin of its window, whose current lies near the centre's
        lengths = cards.published("tt")[flavour]
        for device, current in currents.items():
            centre = min(lengths, key=lambda length: abs(length - device[2]))
            assert current == pytest.approx(currents[flavour, sweep.load_config()["flavour"][
                flavour]["w"], centre], rel=0.05), device


@pytest.mark.parametrize("flavour, w, length",
                         [case[:3] for case in published_cases() if not case[3]],
                         ids=lambda value: f"{value:.6g}" if isinstance(value, float) else str(value))
def test_published_cards_refuse_every_geometry_outside_their_windows(tmp_path, flavour, w, length):
    with pytest.raises(SpiceError, match="ngspice exited"):
        run_devices([(flavour, w, length)], tmp_path)
    assert "could not find a valid modelname" in (tmp_path / "op.log").read_text()
    assert not served(flavour, w, length)


def cell_currents(cell, folder):
    """Runs one operating point of a cell of the refusal cases with the published
    cards, every port but VGND and VNB driven high."""
    ports, text = kit.subcircuit(cell, CASES)
    drive = [f"v{port} {port} 0 0" if port in ("VGND", "VNB") else f"v{port} {port} 0 0.9"
             for port in ports]
    circuit = "\n".join([text, *drive, f"xcell {' '.join(ports)} {cell}"])
    deck = spice.render("iv.sp", options="", models=cards.models("tt"), circuit=circuit,
                        control="op\nwrdata op.dat i(vY)")
    return spice.run(deck, folder, {"op.dat": None}, title="op", cache=False)["op.dat"][1]


def test_netlist_forms_that_the_refusal_serves_run_in_ngspice(tmp_path):
    for cell in ("case_forms", "case_comments_served"):
        text = kit.subcircuit(cell, CASES)[1]
        assert cards.refusals("tt", text) == [], cell
        cell_currents(cell, tmp_path / cell)


@pytest.mark.parametrize("cell", ["case_no_size", "case_upper_case"])
def test_netlists_that_the_refusal_refuses_find_no_model_in_ngspice(tmp_path, cell):
    assert cards.refusals("tt", kit.subcircuit(cell, CASES)[1]) != []
    with pytest.raises(SpiceError, match="ngspice exited"):
        cell_currents(cell, tmp_path)
    assert "could not find a valid modelname" in (tmp_path / "op.log").read_text()


# ---- Junction against the kit -------------------------------------------------

CAPBD_BIAS  = 0.9           # V of drain reverse bias, gate and source at 0 V
CAPBD_PCT   = 5.0


def operating_capbd(models, device, folder):
    circuit = [f"vd d 0 {CAPBD_BIAS}", "vg g 0 0", "vb b 0 0",
               "xm d g 0 b sky130_fd_pr__nfet_01v8 w=0.65 l=0.15"]
    return operating_value(models, device, "capbd", circuit, folder)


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
