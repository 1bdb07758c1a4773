# ----------------------------------------------------------------------------
# test_devices.py  Device gate figures, kit against card
# ----------------------------------------------------------------------------

import copy
import json
import math
import os
import shutil
from pathlib import Path

import numpy as np
import pandas as pd
import pytest

from postcorner import bsim4, cards, crossover, devices, figures, fits, publish, report, spice, sweep
from postcorner.spice import SpiceError

from benches import default_card, nfet, operating_value

FLAVOUR     = "nfet_01v8"
LENGTH      = 0.15
PICOAMP     = figures.PICOAMP

# Held-out point of the hand calculation
HELD_TEMP   = 100
HELD_VGS    = 1.05
HELD_VDS    = 0.9
OP_MATCH    = 1e-6                  # absolute, on card / kit - 1

# Synthetic Id-Vg curve of the 1 pA test: a decade per SWING, crossing at CROSSING
CROSSING    = 0.5
SWING       = 0.1
CARD_HIGH   = 1.02                  # card current over kit current
NEAR        = 1e-6                  # relative step either side of 1 pA

# Moderate inversion: Id-Vg crossings that fall with Vds, window limits of the
# 1.8 V plan, and the step either side of an edge
CROSSINGS   = {0.05: 0.55, 1.8: 0.45}
WINDOW_VGS  = 0.3
WINDOW_VDS  = 0.9
EDGE        = 1e-6
ON          = 1e-5                  # kit current of a row in the window

CASE_FIT    = Path(__file__).parent / "cases" / "fit_polish.json"
FO4_CASE    = Path(__file__).parent / "cases" / "fo4_case.json"

# Made-up joined table of the plot tests: a drain current of the form
# SPECIFIC x ln(1 + exp((Vgs - VT) / SLOPE))^2, saturating over KNEE in Vds
SPECIFIC    = 2e-6
VT          = 0.45
SLOPE       = 0.07
KNEE        = 0.15
PLOT_KINDS  = ("idvg", "idvd", "ibd", "errors")

# Forward bulk current: bias of the hand calculation, card over kit of the
# made-up rows, and the published card that the hand calculation reads
BULK_VDS    = -0.5                  # drain below the bulk, gate and source at 0 V
BULK_HIGH   = 1.5
OP_DECADE   = 1e-6                  # decades, sweep row against operating point
PNG         = b"\x89PNG\r\n\x1a\n"


# ---- Worst, RMSPE and histogram ----------------------------------------------

#   values                       worst
WORST_CASES = [
    ([0.01, -0.03],              0.03),
    ([-0.03, 0.01],              0.03),
    ([0.02, -0.05, 0.04],        0.05),
    ([0.04, -0.05, 0.02],        0.05),
    ([np.nan, 0.02, np.nan],     0.02),
]


@pytest.mark.parametrize("values, expected", WORST_CASES)
def test_worst_is_the_largest_magnitude(values, expected):
    assert devices.worst(np.array(values)) == expected


@pytest.mark.parametrize("values", [[np.nan, np.nan], []])
def test_worst_of_nothing_to_judge_fails(values):
    with pytest.raises(SpiceError, match="no point to judge"):
        devices.worst(np.array(values, dtype=float))


def test_rmspe_of_four_points():
    card = [2.2, 4.0, 4.0, 12.0]
    kit  = [2.0, 5.0, 4.0, 10.0]
    # errors 0.1, -0.2, 0, 0.2; squares sum to 0.09; mean 0.0225; root 0.15
    assert figures.rmspe(card, kit) == pytest.approx(15.0, rel=1e-12)


@pytest.mark.parametrize("card, kit", [([1.0, 2.0], [1.0, 2.0, 3.0]),
                                       ([[1.0, 2.0]], [1.0, 2.0]),
                                       ([], [])])
def test_rmspe_of_mismatched_or_empty_arrays_fails(card, kit):
    with pytest.raises(SpiceError, match="same, nonzero size"):
        figures.rmspe(card, kit)


def test_histogram_bins_from_the_lower_edge():
    lines = devices.histogram(np.array([0.004999, 0.005, -0.6, np.nan]))
    counts = [int(line.split()[-1]) for line in lines]
    assert counts == [1, 1, 0, 0, 0, 0, 0, 0, 0, 0, 1]
    assert lines[0].split("|")[0].strip() == "0 to 0.5 %"
    assert lines[-1].split("|")[0].strip() == "over 50 %"


# ---- Point errors ------------------------------------------------------------

def synthetic_table(dev):
    """Id-Vg at the lowest and highest fitting Vds, card CARD_HIGH times the kit."""
    level = figures.THRESHOLD * dev.w / dev.l
    vgs = sweep.grid(0.0, sweep.SPAN, sweep.STEP_IV)
    frames = []
    for vds in (min(sweep.IDVG_VDS), max(sweep.IDVG_VDS)):
        kit = level * 10 ** ((vgs - CROSSING) / SWING)
        frames.append(pd.DataFrame({"curve": "idvg", "temp": 27, "vbs": 0.0, "held": False,
                                    "vgs": vgs, "vds": vds, "kit": kit, "card": CARD_HIGH * kit}))
    return pd.concat(frames, ignore_index=True)


def test_point_errors_either_side_of_a_picoamp():
    table = synthetic_table(nfet())
    judged, skipped, above = 0, 1, len(table) // 2 - 1
    table.loc[judged, "kit"] = PICOAMP * (1 + NEAR)
    table.loc[skipped, "kit"] = PICOAMP * (1 - NEAR)
    table.loc[[judged, skipped], "card"] = CARD_HIGH * table.loc[[judged, skipped], "kit"]

    relative, decades = devices.point_errors(table, nfet())
    assert decades[judged] == pytest.approx(math.log10(CARD_HIGH), rel=1e-9)
    assert math.isnan(decades[skipped]) and math.isnan(relative[skipped])
    assert math.isnan(relative[judged])
    assert relative[above] == pytest.approx(CARD_HIGH - 1, rel=1e-9)
    assert math.isnan(decades[above])


def test_point_errors_leave_cv_rows_out():
    table = synthetic_table(nfet())
    cv = pd.DataFrame([{"curve": "cgg", "temp": 27, "vbs": 0.0, "held": False, "vgs": 1.05,
                        "vds": 0.05, "kit": 1e-15, "card": 2e-15}])
    relative, decades = devices.point_errors(pd.concat([table, cv], ignore_index=True), nfet())
    assert math.isnan(relative[-1]) and math.isnan(decades[-1])


# ---- Forward bulk current ------------------------------------------------------

def bulk_table(kits, cards, temps=None):
    """Ib-Vd rows with the given kit and card currents, held out at 100 C."""
    temps = temps or [HELD_TEMP] * len(kits)
    return pd.DataFrame({"curve": "ibd", "temp": temps, "vbs": 0.0, "vgs": 0.0,
                         "vds": -0.025 * np.arange(1, len(kits) + 1),
                         "held": [t == HELD_TEMP for t in temps],
                         "kit": kits, "card": cards})


def test_bulk_errors_either_side_of_a_picoamp():
    table = bulk_table([PICOAMP * (1 + NEAR), PICOAMP * (1 - NEAR), 1e-6],
                       [BULK_HIGH * PICOAMP, BULK_HIGH * PICOAMP, 1e-6 / BULK_HIGH])
    decades = devices.bulk_errors(table)
    assert decades[0] == pytest.approx(math.log10(BULK_HIGH) - math.log10(1 + NEAR), rel=1e-9)
    assert math.isnan(decades[1])
    assert decades[2] == pytest.approx(-math.log10(BULK_HIGH), rel=1e-9)


def test_bulk_current_of_the_wrong_sense_is_a_miss_of_many_decades():
    decades = devices.bulk_errors(bulk_table([1e-9], [-1e-9]))
    assert decades[0] < -20


def test_bulk_errors_leave_drain_current_rows_out():
    table = pd.concat([synthetic_table(nfet()), bulk_table([1e-9], [2e-9])], ignore_index=True)
    decades = devices.bulk_errors(table)
    assert np.isnan(decades[:-1]).all()
    assert decades[-1] == pytest.approx(math.log10(2), rel=1e-9)


@pytest.mark.parametrize("cards", [(2e-9, 1.1e-9), (1.1e-9, 2e-9)])
def test_bulk_worst_is_the_largest_held_out_error_in_either_order(cards):
    table = bulk_table([1e-9, 1e-9, 1e-9], [*cards, 5e-9], temps=[HELD_TEMP, HELD_TEMP, 27])
    found = devices.bulk_figures(table, devices.bulk_errors(table), held=True)
    assert found["worst_dec"] == pytest.approx(math.log10(2), rel=1e-9)
    assert found["worst_point"]["vds"] == table.vds[cards.index(2e-9)]
    assert found["points"] == 2
    assert found["rms_dec"] == pytest.approx(math.sqrt((math.log10(2) ** 2 + math.log10(1.1) ** 2) / 2),
                                             rel=1e-9)
    assert found["rmspe"] == pytest.approx(100 * math.sqrt((1 + 0.01) / 2), rel=1e-9)


def test_bulk_figures_without_a_point_of_a_picoamp_fail():
    table = bulk_table([PICOAMP / 2, PICOAMP / 3], [PICOAMP, PICOAMP])
    with pytest.raises(SpiceError, match="no held-out bulk current point"):
        devices.bulk_figures(table, devices.bulk_errors(table), held=True)


def op_bulk(models, device, folder, dev):
    """BSIM4's operating-point ibd at the hand calculation's bias."""
    circuit = [f"vd d 0 {BULK_VDS}", "vb b 0 0", f"xm d 0 0 b {dev.subckt} w={dev.w} l={dev.l}"]
    return operating_value(models, device, "ibd", circuit, folder, options=(".option gmin=1e-15",),
                           temp=HELD_TEMP)


def test_bulk_error_matches_a_hand_calculation(tmp_path):
    # The published nfet_01v8 card against the kit, at one held-out bias
    dev = nfet()
    card_file = f".include {cards.BUILT / 'tt' / f'{FLAVOUR}.spice'}"
    options = dict(temps=(HELD_TEMP,), curves=("ibd",), cache=False)
    kit_table = sweep.measure(dev, sweep.kit_models("tt"), tmp_path / "kit", **options)
    card_table = sweep.measure(dev, card_file, tmp_path / "card", **options)
    table = devices.joined(kit_table.rename(columns={"y0": "kit"}),
                           card_table.rename(columns={"y0": "card"}))
    decades = devices.bulk_errors(table)

    kit = op_bulk(sweep.kit_models("tt"), "m.xm.msky130_fd_pr__nfet_01v8", tmp_path / "kit_op", dev)
    card = op_bulk(card_file, "m.xm.m0", tmp_path / "card_op", dev)
    by_hand = math.log10(card) - math.log10(kit)

    row = np.flatnonzero(np.isclose(table.vds, BULK_VDS))
    assert len(row) == 1 and table.held.iloc[row[0]]
    assert kit > 1e-10 and card > 1e-10
    assert decades[row[0]] == pytest.approx(by_hand, abs=OP_DECADE)


# ---- Figure against a hand calculation ---------------------------------------

def op_current(models, folder, dev):
    """Drain current at the held-out bias from an operating point of our own deck."""
    circuit = "\n".join([f"vg g 0 {HELD_VGS}", f"vd d 0 {HELD_VDS}", "vs s 0 0", "vb b 0 0",
                         sweep.kit_instance(dev)(0, "d", "g", "s", "b")])
    control = "\n".join([f"option temp={HELD_TEMP}", "op", "wrdata op.dat i(vd)"])
    deck = spice.render("iv.sp", options="", models=models, circuit=circuit, control=control)
    names, data = spice.run(deck, folder, {"op.dat": None}, title="op", cache=False)["op.dat"]
    assert data.shape == (1, 2)
    return -data[0, 1]


@pytest.mark.parametrize("length", [0.15, 1.00])
def test_held_out_error_matches_a_hand_calculation(tmp_path, length):
    dev = sweep.device(FLAVOUR, length)
    options = dict(temps=(HELD_TEMP,), curves=("idvg", "idvd"), cache=False)
    kit_table = sweep.measure(dev, sweep.kit_models("tt"), tmp_path / "kit", **options)
    card_table = sweep.measure(dev, default_card(dev), tmp_path / "card", **options)
    table = devices.joined(kit_table.rename(columns={"y0": "kit"}),
                           card_table.rename(columns={"y0": "card"}))
    relative, decades = devices.point_errors(table, dev)

    kit = op_current(sweep.kit_models("tt"), tmp_path / "kit_op", dev)
    card = op_current(default_card(dev), tmp_path / "card_op", dev)
    by_hand = card / kit - 1.0

    row = np.flatnonzero((table.curve == "idvd") & (table.temp == HELD_TEMP) & (table.vbs == 0)
                         & np.isclose(table.vgs, HELD_VGS) & np.isclose(table.vds, HELD_VDS))
    assert len(row) == 1 and table.held.iloc[row[0]]
    assert kit > 1e-6 and abs(by_hand) > 0.01
    assert relative[row[0]] == pytest.approx(by_hand, abs=OP_MATCH)


def test_joined_tables_that_disagree_on_held_points_fail():
    table = synthetic_table(nfet())
    kit_table = table.drop(columns="card")
    card_table = table.drop(columns="kit").assign(held=True)
    with pytest.raises(SpiceError, match="held out"):
        devices.joined(kit_table, card_table)


def test_rmspe_of_a_nan_point_fails():
    with pytest.raises(SpiceError):
        figures.rmspe([1.1, np.nan, 1.0], [1.0, 1.0, 1.0])


def test_rmspe_of_a_zero_kit_value_fails():
    with pytest.raises(SpiceError):
        figures.rmspe([1.1, 1.0], [1.0, 0.0])


# ---- Moderate inversion ------------------------------------------------------

def dibl_table(dev, crossings=CROSSINGS):
    """Id-Vg curves at 27 C whose threshold is the crossing of each Vds."""
    level = figures.THRESHOLD * dev.w / dev.l
    vgs = sweep.grid(0.0, sweep.SPAN, sweep.STEP_IV)
    frames = []
    for vds, crossing in crossings.items():
        kit = level * 10 ** ((vgs - crossing) / SWING)
        frames.append(pd.DataFrame({"curve": "idvg", "temp": 27, "vbs": 0.0, "held": False,
                                    "vgs": vgs, "vds": vds, "kit": kit, "card": kit}))
    return pd.concat(frames, ignore_index=True)


def interpolated(vds):
    """Threshold of an Id-Vd point of dibl_table, by hand."""
    low, high = CROSSINGS[0.05], CROSSINGS[1.8]
    return low + (vds - 0.05) / (1.8 - 0.05) * (high - low)


def idvd_rows(points, held=False):
    """Id-Vd rows at 27 C from (vgs, vds, kit, card) tuples."""
    return pd.DataFrame([{"curve": "idvd", "temp": 27, "vbs": 0.0, "held": held, "vgs": vgs,
                          "vds": vds, "kit": kit, "card": card}
                         for vgs, vds, kit, card in points])


def with_rows(dev, *frames):
    return pd.concat([dibl_table(dev), *frames], ignore_index=True)


#   above threshold (V)        Vds (V)              inside
EDGE_CASES = [
    (-EDGE,                    1.8,                 False),     # just below threshold
    (EDGE,                     1.8,                 True),
    (WINDOW_VGS - EDGE,        1.8,                 True),
    (WINDOW_VGS + EDGE,        1.8,                 False),     # just past threshold + 0.3 V
    (0.1,                      WINDOW_VDS,          True),
    (0.1,                      WINDOW_VDS - EDGE,   False),     # just below Vds 0.9 V
]


@pytest.mark.parametrize("above, vds, inside", EDGE_CASES)
def test_moderate_window_edges(above, vds, inside):
    dev = nfet()
    table = with_rows(dev, idvd_rows([(interpolated(vds) + above, vds, ON, ON)]))
    assert devices.moderate_window(table, dev)[-1] == inside


def test_idvg_rows_take_the_threshold_of_their_own_curve():
    dev = nfet()
    table = dibl_table(dev, {**CROSSINGS, 0.9: 0.47})
    window = devices.moderate_window(table, dev)
    own = table[window & (table.vds == 0.9).to_numpy()]
    # the interpolated threshold at 0.9 V would be 0.5014, so 0.475 and 0.5 would be left out
    assert own.vgs.tolist() == pytest.approx([0.475 + 0.025 * k for k in range(12)])
    assert not window[(table.vds == 0.05).to_numpy()].any()


def test_idvd_thresholds_interpolate_in_vds_and_hold_at_the_ends():
    dev = nfet()
    points = [(vgs, vds, ON, ON) for vgs in (0.44, 0.47, 0.5, 0.53)
              for vds in sweep.grid(0.0, sweep.SPAN, sweep.STEP_IV)]
    table = with_rows(dev, idvd_rows(points))
    vth = figures.thresholds(table, dev)
    low, high = vth[(27, 0.05, 0.0)], vth[(27, 1.8, 0.0)]
    assert low != high
    threshold = figures.row_thresholds(table, dev, vth)
    vds = table.vds.to_numpy()
    idvd = (table.curve == "idvd").to_numpy()
    # by hand: halfway in Vds is halfway between, and outside 0.05 to 1.8 V the end holds
    assert threshold[idvd & np.isclose(vds, 0.925)] == pytest.approx((low + high) / 2)
    assert threshold[idvd & (vds == 0.0)] == pytest.approx(low)
    assert threshold[idvd & np.isclose(vds, 1.95)] == pytest.approx(high)


@pytest.mark.parametrize("errors", [(0.01, -0.03), (-0.03, 0.01)])
def test_moderate_worst_is_the_largest_magnitude_in_either_order(errors):
    dev = nfet()
    rows = idvd_rows([(0.6, vds, ON, ON * (1 + e)) for vds, e in zip((1.0, 1.5), errors)],
                     held=True)
    moderate = devices.moderate_errors(with_rows(dev, rows), dev, held=True)
    assert moderate["worst_pct"] == pytest.approx(3.0, rel=1e-9)
    assert moderate["worst_point"]["vds"] == (1.0, 1.5)[errors.index(-0.03)]
    assert moderate["points"] == 2


def test_moderate_errors_match_a_hand_calculation():
    dev = nfet()
    judged = [(0.6, 1.0, 20e-6, 22e-6), (0.6, 1.2, 50e-6, 40e-6),
              (0.6, 1.4, 40e-6, 40e-6), (0.6, 1.6, 100e-6, 110e-6)]
    left_out = [(0.6, 1.8, 0.5 * PICOAMP, PICOAMP),       # under 1 pA
                (0.4, 1.8, 20e-6, 30e-6),                 # below threshold
                (0.6, 0.875, 20e-6, 30e-6)]               # below Vds 0.9 V
    fitting = idvd_rows([(0.6, 1.0, 20e-6, 30e-6)])
    table = with_rows(dev, idvd_rows(judged + left_out, held=True), fitting)

    # errors 0.1, -0.2, 0, 0.1; squares sum to 0.06; mean 0.015; root 0.122474487
    moderate = devices.moderate_errors(table, dev, held=True)
    assert moderate["rms_pct"] == pytest.approx(12.2474487, rel=1e-8)
    assert moderate["worst_pct"] == pytest.approx(20.0, rel=1e-9)
    assert moderate["points"] == 4
    assert moderate["worst_point"] == {"curve": "idvd", "temp": 27, "vbs": 0.0, "vgs": 0.6,
                                       "vds": 1.2}


def test_moderate_errors_without_a_point_fail():
    dev = nfet()
    with pytest.raises(SpiceError, match="no held-out point in moderate inversion"):
        devices.moderate_errors(dibl_table(dev), dev, held=True)


def test_moderate_errors_of_a_current_that_is_not_finite_fail():
    dev = nfet()
    table = with_rows(dev, idvd_rows([(0.6, 1.0, ON, np.nan), (0.6, 1.2, ON, ON)], held=True))
    with pytest.raises(SpiceError, match="not finite"):
        devices.moderate_errors(table, dev, held=True)


# ---- Cdd over temperature ----------------------------------------------------

def cdd_rows(temp, kit, card):
    return pd.DataFrame({"curve": "cdd", "temp": temp, "vbs": 0.0, "held": False, "vgs": 0.0,
                         "vds": [0.1 * (k + 1) for k in range(len(kit))], "kit": kit,
                         "card": card})


def test_cdd_by_temperature_matches_a_hand_calculation():
    table = pd.concat([cdd_rows(-40, [1e-16, 2e-16], [1.1e-16, 1.8e-16]),
                       cdd_rows(27, [1e-16, 1e-16], [2e-16, 2e-16]),
                       cdd_rows(125, [1e-16, 4e-16], [1e-16, 5e-16])], ignore_index=True)
    # -40 C: errors 0.1, -0.1, root mean square 0.1; 125 C: 0, 0.25, root of 0.03125
    assert devices.cdd_by_temperature(table) == {"-40": pytest.approx(10.0, rel=1e-9),
                                                 "125": pytest.approx(17.67766953, rel=1e-8)}


def test_cdd_by_temperature_without_a_temperature_fails():
    table = cdd_rows(-40, [1e-16], [1e-16])
    with pytest.raises(SpiceError, match="no Cdd row at 125 C"):
        devices.cdd_by_temperature(table)


# ---- Extraction records ------------------------------------------------------

def case_fit():
    return json.loads(CASE_FIT.read_text())


def case_stages(fit=None):
    where, _, stages = report.stage_records(fit or case_fit(), "tt", FLAVOUR, LENGTH)
    return where, dict(stages)


def test_stage_split_of_both_record_forms():
    where, stages = case_stages()
    polished = report.stage_split(stages["1"], where)
    assert polished["cmaes"] == {"loss": 2.0e-05, "evaluations": 40000, "minutes": 10.7,
                                 "ms": 16.1}
    assert polished["polish"] == {"loss": 1.2e-05, "evaluations": 1000, "minutes": 0.5,
                                  "ms": 13.0, "ended": "count of 1000 evaluations",
                                  "kept": "polish"}
    assert polished["stage"]["minutes"] == 11.2

    old = report.stage_split(stages["1b"], where)
    assert old["polish"] is None
    # 0.47 worker-minutes over 2000 evaluations
    assert old["cmaes"] == {"loss": 8.67e-07, "evaluations": 2000, "minutes": 0.47,
                            "ms": pytest.approx(14.1, rel=1e-12)}

    assert report.stage_split(stages["2"], where)["polish"] is None
    assert report.stage_split(stages["3"], where)["polish"]["kept"] == "cmaes"


def test_polish_history_follows_the_cmaes_evaluations():
    where, stages = case_stages()
    cmaes, polish = report.loss_history(stages["1"], where)
    assert cmaes[:, 0].tolist() == [15, 20000, 40000]
    assert polish[:, 0].tolist() == [40001, 40500, 41000]
    assert polish[:, 1].tolist() == [2.0e-05, 1.5e-05, 1.2e-05]
    assert report.loss_history(stages["1b"], where)[1] is None


def test_a_missing_stage_record_fails():
    fit = case_fit()
    del fit["bins"]["0.15"]["stages"]["3"]
    with pytest.raises(SpiceError, match="bin 0.15: no record of stage 3$"):
        case_stages(fit)


def test_a_missing_bin_fails():
    with pytest.raises(SpiceError, match="bin 0.18: no record of this bin"):
        report.stage_records(case_fit(), "tt", FLAVOUR, 0.18)


#   history                          message
GARBLED_HISTORIES = [
    ([[10, 1.0], [20]],              "not a list of"),
    ("best",                         "not a list of"),
    ([],                             "not a list of"),
    (None,                           "not a list of"),
    ([[10, 1.0, 2.0]],               "not a list of"),
    ([[10, float("nan")]],           "not finite"),
    ([[10, 1.0], [20, math.inf]],    "not finite"),
    ([[10, -math.inf]],              "not finite"),
    ([[20, 1.0], [10, 0.5]],         "go backwards"),
    ([[10, 1.0], [20, 0.0]],         "zero or less"),
]


@pytest.mark.parametrize("history, message", GARBLED_HISTORIES)
@pytest.mark.parametrize("part", ["cmaes", "polish"])
def test_a_garbled_history_fails(history, message, part):
    where, stages = case_stages()
    record = copy.deepcopy(stages["1"])
    (record if part == "cmaes" else record["polish"])["history"] = history
    with pytest.raises(SpiceError, match=f"stage 1 {'polish ' if part == 'polish' else ''}"
                                         f"history .*{message}"):
        report.loss_history(record, f"{where} stage 1")


def drop(record, part, key):
    del record[part][key]


#   change to the stage 1 record                                    message
GARBLED_RECORDS = [
    (lambda r: r["polish"].update(kept="both"),                     "'kept' is 'both'"),
    (lambda r: drop(r, "polish", "ended"),                          "'ended' is None"),
    (lambda r: r["polish"].update(ended=" "),                       "not a line of text"),
    (lambda r: r["polish"].update(loss=math.nan),                   "'loss' is nan"),
    (lambda r: r["polish"].update(ms_per_evaluation="fast"),        "not a finite number"),
    (lambda r: drop(r, "cmaes", "evaluations"),                     "cmaes: no 'evaluations'"),
    (lambda r: r.pop("cmaes"),                                      "without its CMA-ES record"),
    (lambda r: r.update(polish=[1.2e-05]),                          "not a record"),
    (lambda r: r.pop("core_minutes"),                               "no 'core_minutes'"),
    (lambda r: r.update(on_bound="vth0"),                           "not a list of names"),
]


@pytest.mark.parametrize("change, message", GARBLED_RECORDS)
def test_a_garbled_stage_record_fails(change, message):
    where, stages = case_stages()
    record = copy.deepcopy(stages["1"])
    change(record)
    with pytest.raises(SpiceError, match=message):
        report.stage_split(record, where)


def test_a_polish_whose_start_failed_has_no_loss_and_no_history():
    where, stages = case_stages()
    record = copy.deepcopy(stages["3"])
    record["polish"].update(loss=math.nan, evaluations=1, history=[[1, math.inf]],
                            ended="failed candidate: the start point failed")
    assert report.stage_split(record, where)["polish"]["loss"] is None
    cmaes, polish = report.loss_history(record, where)
    assert len(cmaes) == 2 and polish.shape == (0, 2)


def test_a_history_drops_only_its_leading_infinite_rows():
    where, stages = case_stages()
    record = copy.deepcopy(stages["1"])
    record["polish"]["history"] = [[1, math.inf], [2, math.inf], [30, 1.5e-05]]
    assert report.loss_history(record, where)[1].tolist() == [[40030, 1.5e-05]]


def test_a_solver_message_is_kept_to_one_table_cell():
    where, stages = case_stages()
    record = copy.deepcopy(stages["1"])
    record["polish"]["ended"] = "converged (a | b\n c)"
    assert report.stage_split(record, where)["polish"]["ended"] == "converged (a \\| b c)"


def test_an_old_record_without_evaluations_fails():
    where, stages = case_stages()
    record = dict(stages["1b"], evaluations=0)
    with pytest.raises(SpiceError, match="0 evaluations"):
        report.stage_split(record, where)


# ---- Loss history plots ------------------------------------------------------

def test_loss_histories_are_plotted(tmp_path):
    where, stages = case_stages()
    histories = {stage: report.loss_history(record, where) for stage, record in stages.items()}
    path = report.plot_history(histories, "case", tmp_path / "plots" / "case.png")
    assert path.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_an_unwritable_or_unset_configuration_folder_is_replaced(monkeypatch, tmp_path):
    monkeypatch.setenv("MPLCONFIGDIR", str(tmp_path))
    report.agg_pyplot()
    assert os.environ["MPLCONFIGDIR"] == str(tmp_path)
    for missing in (str(tmp_path / "missing"), None):
        monkeypatch.setenv("MPLCONFIGDIR", missing or "")
        if missing is None:
            monkeypatch.delenv("MPLCONFIGDIR")
        report.agg_pyplot()
        folder = os.environ["MPLCONFIGDIR"]
        assert folder != missing and os.path.isdir(folder) and os.access(folder, os.W_OK)


# ---- Kit and card plots ------------------------------------------------------

def plot_current(vgs, vds):
    channel = SPECIFIC * np.log1p(np.exp((vgs - VT) / SLOPE)) ** 2
    return channel * (1.0 - np.exp(-vds / KNEE))


def plot_table(temps=report.PLOT_TEMPS):
    """Id-Vg and Id-Vd rows at every step of the plan, card 2 % above the kit."""
    swept = sweep.grid(0.0, sweep.SPAN, sweep.STEP_IV)
    frames = []
    for temp in temps:
        for vbs in sweep.IDVG_VBS:
            for vds in sweep.IDVG_VDS:
                frames.append(pd.DataFrame({"curve": "idvg", "temp": temp, "vbs": vbs,
                                            "vgs": swept, "vds": vds,
                                            "held": sweep.held_out("idvg", temp, vds, vbs)}))
        for vgs in sweep.IDVD_VGS:
            frames.append(pd.DataFrame({"curve": "idvd", "temp": temp, "vbs": 0.0, "vgs": vgs,
                                        "vds": swept,
                                        "held": sweep.held_out("idvd", temp, vgs, 0.0)}))
        frames.append(pd.DataFrame({"curve": "ibd", "temp": temp, "vbs": 0.0, "vgs": 0.0,
                                    "vds": -sweep.grid(0.0, sweep.FORWARD, sweep.STEP_IV),
                                    "held": sweep.held_out("ibd", temp)}))
    table = pd.concat(frames, ignore_index=True)
    table["kit"] = plot_current(table.vgs.to_numpy(), table.vds.to_numpy())
    diode = (table.curve == "ibd").to_numpy()
    table.loc[diode, "kit"] = 1e-14 * np.expm1(-table.vds[diode].to_numpy() / 0.035)
    table["card"] = CARD_HIGH * table["kit"]
    return table


@pytest.fixture
def plot_data(tmp_path, monkeypatch):
    """The made-up table written as the plot data of nfet_01v8 at L 0.15 under tmp_path."""
    monkeypatch.setattr(devices, "FIGURES", tmp_path / "build" / "devices")
    return devices.write_plot_data("tt", nfet(), plot_table())


def test_plot_data_reads_back_unchanged(plot_data):
    table = report.read_plot_data("tt", nfet())
    pd.testing.assert_frame_equal(table, plot_table()[devices.PLOT_DATA], check_exact=True)


@pytest.mark.parametrize("kind", PLOT_KINDS)
def test_each_plot_kind_is_drawn(plot_data, tmp_path, kind):
    draw = {"idvg": report.plot_idvg, "idvd": report.plot_idvd, "ibd": report.plot_ibd,
            "errors": report.plot_errors}[kind]
    table = report.read_plot_data("tt", nfet())
    path = draw(table, nfet(), "case", tmp_path / "plots" / f"{kind}.png")
    data = path.read_bytes()
    assert data[:8] == PNG and len(data) > 1000


def test_plot_data_without_a_temperature_fails(plot_data):
    devices.write_plot_data("tt", nfet(), plot_table(temps=(sweep.NOMINAL,)))
    with pytest.raises(SpiceError, match=f"{plot_data}.*no idvg rows at {sweep.HELD_TEMP} C"):
        report.read_plot_data("tt", nfet())


# ---- Report ------------------------------------------------------------------

def case_result():
    where = {"curve": "idvg", "temp": -40, "vbs": -0.9, "vgs": 0.875, "vds": 0.9}
    curves = {"Id-Vg": 0.4, "gm-Vg": 1.0, "log(gds)": 0.1, "C-V": 2.3, "Cdd": 0.01}
    moderate = {"worst_pct": 1.52, "rms_pct": 0.36, "points": 499, "worst_point": where}
    bulk_point = {"curve": "ibd", "temp": 100, "vbs": 0.0, "vgs": 0.0, "vds": -0.7}
    bulk = {"rmspe": 1.9, "rms_dec": 0.0061, "worst_dec": 0.0094, "points": 20,
            "worst_point": bulk_point}
    return {"flavour": FLAVOUR, "length": LENGTH, "corner": "tt", "above_pct": 2.1,
            "below_dec": 0.0085, "bulk_dec": 0.0094, "bulk": {"fitting": bulk, "held_out": bulk},
            "worst_point": where, "passed": True, "published": True,
            "fitting": curves, "held_out": curves, "histogram": devices.histogram(np.array([0.01])),
            "histogram_below": devices.histogram(np.array([0.01])),
            "moderate": {"fitting": moderate, "held_out": moderate},
            "cdd_by_temperature": {"-40": 0.001, "125": 0.004}}


@pytest.fixture
def report_tree(tmp_path, monkeypatch):
    """The case fit as the committed fit of nfet_01v8, with the report and plots under tmp_path."""
    (tmp_path / "fits" / "tt").mkdir(parents=True)
    shutil.copyfile(CASE_FIT, tmp_path / "fits" / "tt" / f"{FLAVOUR}.json")
    monkeypatch.setattr(fits, "FITS", tmp_path / "fits")
    monkeypatch.setattr(report, "ROOT", tmp_path)
    monkeypatch.setattr(report, "REPORT", tmp_path / "build" / "reports" / "devices.md")
    monkeypatch.setattr(report, "PLOTS", tmp_path / "build" / "plots")
    monkeypatch.setattr(devices, "FIGURES", tmp_path / "build" / "devices")
    monkeypatch.setattr(crossover, "FOLDER", tmp_path / "build" / "fo4")
    (tmp_path / "build" / "fo4").mkdir(parents=True)
    shutil.copyfile(FO4_CASE, tmp_path / "build" / "fo4" / "tt.json")
    devices.write_plot_data("tt", nfet(), plot_table())
    return tmp_path


def test_report_gives_cmaes_and_polish_of_every_stage(report_tree):
    path = report.write_report("tt", [case_result()], "case run", ["case of the fits"])
    lines = path.read_text().splitlines()
    assert ("| nfet_01v8 | 0.15 | 1 | 2e-05 | 40000 | 10.70 | 16.1 | 1.2e-05 | 1000 | 0.50 | "
            "13.0 | count of 1000 evaluations | polish |") in lines
    assert ("| nfet_01v8 | 0.15 | 1b | 8.67e-07 | 2000 | 0.47 | 14.1 | not run | not run | "
            "not run | not run | not run | CMA-ES |") in lines
    assert ("| nfet_01v8 | 0.15 | 3 | 0.0005 | 6000 | 4.79 | 47.9 | 0.0007 | 120 | 0.11 | 55.0 | "
            "failed candidate in a Jacobian deck | CMA-ES |") in lines
    # 11.2 + 0.47 + 1.26 + 4.9 + 0.29 + 0.14 + 18.84 worker-minutes
    assert "| nfet_01v8 | 0.15 | 37.10 |" in lines
    plots = [f"build/plots/tt/nfet_01v8_l015_{kind}.png" for kind in ("loss",) + PLOT_KINDS]
    assert f"| nfet_01v8 | 0.15 | {' | '.join(plots)} |" in lines
    for plot in plots:
        assert (report_tree / plot).read_bytes()[:8] == PNG
    assert "| nfet_01v8 | 0.15 | 0.001 | 0.004 |" in lines
    assert ("| nfet_01v8 | 0.15 | held-out | 1.90 | 0.0061 | 0.0094 | 20 | "
            "ibd 100 C, Vgs 0, Vds -0.7, Vbs 0 |") in lines
    assert [line for line in lines if line.startswith("## ")] == [
        "## 1 Device gate", "## 2 Curve errors", "## 3 Held-out error histograms",
        "## 4 Extraction", "## 5 Moderate inversion", "## 6 Gate charge"]
    assert "| nfet_01v8 | 0.15 | 4.150 | 2 to 8 | no | 2.30 | 2.30 | 2.95 |" in lines
    assert "| cards | 1.0230 | 1.0226 to 1.0234 | +0.0285 | -0.1807 | 7 |" in lines
    assert "| kit models | none in the range | none | -0.0499 | -0.1651 | 2 |" in lines
    assert "Cards less kit: none, a model set does not cross in the range." in lines
    text = path.read_text()
    assert publish.stale(text, text) == []


def test_report_of_a_polish_whose_start_failed(report_tree):
    fit_file = report_tree / "fits" / "tt" / f"{FLAVOUR}.json"
    fit = json.loads(fit_file.read_text())
    fit["bins"]["0.15"]["stages"]["3"]["polish"].update(
        loss=math.nan, evaluations=1, history=[[1, math.inf]],
        ended="failed candidate: the start point failed")
    fit_file.write_text(json.dumps(fit))
    lines = report.write_report("tt", [case_result()], "case run", ["case"]).read_text()
    assert ("| nfet_01v8 | 0.15 | 3 | 0.0005 | 6000 | 4.79 | 47.9 | failed | 1 | 0.11 | 55.0 | "
            "failed candidate: the start point failed | CMA-ES |") in lines.splitlines()


def test_report_of_a_fit_without_a_stage_fails_and_writes_nothing(report_tree):
    fit_file = report_tree / "fits" / "tt" / f"{FLAVOUR}.json"
    fit = json.loads(fit_file.read_text())
    del fit["bins"]["0.15"]["stages"]["4"]
    fit_file.write_text(json.dumps(fit))
    with pytest.raises(SpiceError, match="no record of stage 4"):
        report.write_report("tt", [case_result()], "case run", ["case of the fits"])
    assert not report.REPORT.exists()


@pytest.mark.parametrize("damage", ["missing", "garbled"])
def test_report_without_readable_plot_data_fails_and_writes_nothing(report_tree, damage):
    path = devices.plot_data_path("tt", nfet())
    if damage == "missing":
        path.unlink()
    else:
        path.write_bytes(b"not a gzip file")
    with pytest.raises(SpiceError, match=f"plot data {path} "):
        report.write_report("tt", [case_result()], "case run", ["case of the fits"])
    assert not report.REPORT.exists()



def test_report_gives_the_gate_to_node_figures_of_a_bin_that_has_them(report_tree):
    result = case_result()
    result["gate_to_node"] = {side: {"worst_pct": -9.8, "gate": 0.6, "node": 0.45,
                                     "kit_ff": 0.5, "card_ff": 0.451}
                              for side in devices.NODE_SIDES}
    lines = report.write_report("tt", [result], "case run", ["case"]).read_text().splitlines()
    assert "| nfet_01v8 | 0.15 | drain | -9.80 | 0.6 | 0.45 | 0.5000 | 0.4510 |" in lines
    assert "| nfet_01v8 | 0.15 | source | -9.80 | 0.6 | 0.45 | 0.5000 | 0.4510 |" in lines


@pytest.mark.parametrize("damage, message", [
    ("missing",  "does not exist; run 'postcorner fo4' first"),
    ("garbled",  "unreadable"),
    ("no kit",   "unreadable"),
])
def test_report_without_a_readable_fo4_crossover_fails_and_writes_nothing(report_tree, damage,
                                                                          message):
    path = report_tree / "build" / "fo4" / "tt.json"
    if damage == "missing":
        path.unlink()
    elif damage == "garbled":
        path.write_text("{ not json")
    else:
        found = json.loads(path.read_text())
        del found["model_sets"]["kit"]
        path.write_text(json.dumps(found))
    with pytest.raises(SpiceError, match=message):
        report.write_report("tt", [case_result()], "case run", ["case of the fits"])
    assert not report.REPORT.exists()


def test_report_of_a_bin_without_a_fitted_toxe_fails(report_tree):
    fit_file = report_tree / "fits" / "tt" / f"{FLAVOUR}.json"
    fit = json.loads(fit_file.read_text())
    del fit["bins"]["0.15"]["stages"]["1"]["values"]["toxe"]
    fit_file.write_text(json.dumps(fit))
    with pytest.raises(SpiceError, match="has no fitted TOXE"):
        report.write_report("tt", [case_result()], "case run", ["case of the fits"])
    assert not report.REPORT.exists()


# ---- Fits chosen after held-out figures ------------------------------------------

def test_fit_chosen_after_held_out_figures_is_named_in_the_report():
    lines = report.chosen_after_held_out({"chosen_after_held_out": {"nfet_01v8": " a reason. "}})
    assert lines == ["", "The fit of nfet_01v8 was chosen after its held-out figures had been "
                         "seen: a reason."]
    assert report.chosen_after_held_out({}) == []


@pytest.mark.parametrize("reason", ["", "  ", 3])
def test_fit_chosen_after_held_out_figures_without_a_reason_fails(reason):
    with pytest.raises(SpiceError, match="gives nfet_01v8 no reason"):
        report.chosen_after_held_out({"chosen_after_held_out": {"nfet_01v8": reason}})


# ---- Gate-to-node capacitance ---------------------------------------------------

def node_sides(values):
    """Both sides of a gate-to-node table from one list of femtofarads."""
    farads = np.array(values, dtype=float) * 1e-15
    return {"drain": farads.copy(), "source": farads.copy()}


def node_points_judged():
    return [int(k) for k in np.flatnonzero(devices.NODE_JUDGED)]


@pytest.mark.parametrize("first, second", [(1.03, 0.95), (0.95, 1.03)])
def test_node_figures_pick_the_larger_error_in_either_order(first, second):
    judged = node_points_judged()
    kit = node_sides([1.0] * len(devices.NODE_POINTS))
    card = node_sides([1.0] * len(devices.NODE_POINTS))
    for side in devices.NODE_SIDES:
        card[side][judged[0]] *= first
        card[side][judged[-1]] *= second
    found = devices.node_figures(card, kit)
    for side in devices.NODE_SIDES:
        assert found[side]["worst_pct"] == pytest.approx(-5.0, rel=1e-9)
        at = judged[-1] if second == 0.95 else judged[0]
        assert (found[side]["gate"], found[side]["node"]) == devices.NODE_POINTS[at]


def test_node_figures_leave_out_points_deep_in_inversion_at_the_node():
    unjudged = [k for k in range(len(devices.NODE_POINTS)) if k not in node_points_judged()]
    kit = node_sides([1.0] * len(devices.NODE_POINTS))
    card = node_sides([1.0] * len(devices.NODE_POINTS))
    for side in devices.NODE_SIDES:
        card[side][unjudged] *= 1.5
    assert devices.node_figures(card, kit)["drain"]["worst_pct"] == 0.0


@pytest.mark.parametrize("broken", [0.0, float("nan"), -1.0])
def test_node_figures_of_a_kit_value_not_positive_and_finite_fail(broken):
    kit = node_sides([1.0] * len(devices.NODE_POINTS))
    kit["source"][3] = broken
    with pytest.raises(SpiceError, match="source side is not positive and finite"):
        devices.node_figures(node_sides([1.0] * len(devices.NODE_POINTS)), kit)
