# ----------------------------------------------------------------------------
# test_extract.py  Thresholds, stage losses and candidate evaluation
# ----------------------------------------------------------------------------

import math
import os

import numpy as np
import pandas as pd
import pytest

from postcorner import bsim4, extract, figures, fits, runner, spice, sweep
from postcorner.spice import SpiceError

FLAVOUR     = "nfet_01v8"
LENGTH      = 0.15
STEP        = sweep.STEP_IV
POINTS      = 79

# Synthetic Id-Vg curves: a decade per SWING below, a straight line above KNEE
#   Vds    crossing
CROSSINGS = {
    0.05:  0.4375,
    1.8:   0.3125,
}
SWING       = 0.08
KNEE        = 0.1                   # volts above the crossing where the line starts

# Thresholds for above_threshold, and how far either side of them the test goes
VTH_LOW     = 0.40                  # at the lowest fitting Vds
VTH_HIGH    = 0.30                  # at the highest fitting Vds
NEAR        = 1e-6

SCALE       = 1.1                   # candidate of every value 10 % high
INDEPENDENT = ("cv", "junction")    # groups that must leave I-V alone
IV_PROBE    = "toxe"
INSIDE      = 0.3                   # share of the range a parameter is moved
SAME        = 1e-9                  # relative
EVALUATED   = 6                     # candidates of the pool test
WORKERS     = 2


def nfet():
    return sweep.device(FLAVOUR, LENGTH)


@pytest.fixture(scope="module")
def kit_table(tmp_path_factory):
    """The kit sweep, from the sweep step's own benches, so its cache entries are reused."""
    table = sweep.measure(nfet(), sweep.kit_models("tt"), tmp_path_factory.mktemp("kit"))
    return table.rename(columns={"y0": "kit"})


def synthetic_idvg(dev):
    level = figures.THRESHOLD * dev.w / dev.l
    vgs = sweep.grid(0.0, sweep.SPAN, STEP)
    frames = []
    for vds, crossing in CROSSINGS.items():
        knee = crossing + KNEE
        below = level * 10 ** ((vgs - crossing) / SWING)
        at_knee = level * 10 ** (KNEE / SWING)
        slope = at_knee * math.log(10) / SWING
        current = np.where(vgs <= knee, below, at_knee + slope * (vgs - knee))
        frames.append(pd.DataFrame({"curve": "idvg", "temp": 27, "vbs": 0.0,
                                    "vgs": vgs, "vds": vds, "kit": current}))
    return pd.concat(frames, ignore_index=True)


# ---- Thresholds ------------------------------------------------------------

def test_thresholds_recover_the_crossing():
    vth = figures.thresholds(synthetic_idvg(nfet()), nfet())
    assert set(vth) == {(27, vds, 0.0) for vds in CROSSINGS}
    for vds, crossing in CROSSINGS.items():
        assert vth[(27, vds, 0.0)] == pytest.approx(crossing, abs=1e-12)


def test_curve_that_never_crosses_fails():
    table = synthetic_idvg(nfet())
    table.loc[table.vds == 1.8, "kit"] *= 1e-4
    with pytest.raises(SpiceError, match="no threshold crossing .* Vds 1.8"):
        figures.thresholds(table, nfet())


def test_curve_that_starts_above_the_threshold_fails():
    table = synthetic_idvg(nfet())
    table.loc[table.vds == 0.05, "kit"] *= 1e6
    with pytest.raises(SpiceError, match="no threshold crossing .* Vds 0.05"):
        figures.thresholds(table, nfet())


#   curve   Vgs                 Vds     above
ABOVE_CASES = [
    ("idvg",  VTH_LOW + NEAR,    0.05,   True),
    ("idvg",  VTH_LOW - NEAR,    0.05,   False),
    ("idvg",  VTH_HIGH + NEAR,   1.8,    True),
    ("idvg",  VTH_HIGH - NEAR,   1.8,    False),
    ("idvd",  0.35 + NEAR,       0.925,  True),
    ("idvd",  0.35 - NEAR,       0.925,  False),
    ("idvd",  VTH_LOW - NEAR,    0.0,    False),
    ("idvd",  VTH_HIGH + NEAR,   1.95,   True),
    ("cgg",   1.5,               0.05,   False),
]


def test_above_threshold_either_side_of_the_threshold():
    table = pd.DataFrame([{"curve": c, "temp": 27, "vbs": 0.0, "vgs": g, "vds": d}
                          for c, g, d, _ in ABOVE_CASES])
    vth = {(27, 0.05, 0.0): VTH_LOW, (27, 1.8, 0.0): VTH_HIGH}
    above = figures.above_threshold(table, nfet(), vth)
    assert list(above) == [case[-1] for case in ABOVE_CASES]


# The held-out Id-Vg curve at 0.9 V crosses at 0.38 V, above the 0.35 V that
# interpolation between 0.05 V and 1.8 V would give.
OWN_VTH     = 0.38


@pytest.mark.parametrize("vgs, above", [(OWN_VTH + NEAR, True), (OWN_VTH - NEAR, False),
                                        (0.36, False)])
def test_above_threshold_of_an_idvg_point_is_its_own_curve_threshold(vgs, above):
    table = pd.DataFrame([{"curve": "idvg", "temp": 27, "vbs": 0.0, "vgs": vgs, "vds": 0.9}])
    vth = {(27, 0.05, 0.0): VTH_LOW, (27, 0.9, 0.0): OWN_VTH, (27, 1.8, 0.0): VTH_HIGH}
    assert list(figures.above_threshold(table, nfet(), vth)) == [above]


def test_above_threshold_of_an_idvg_curve_without_its_threshold_fails():
    table = pd.DataFrame([{"curve": "idvg", "temp": 27, "vbs": 0.0, "vgs": 1.0, "vds": 0.9}])
    vth = {(27, 0.05, 0.0): VTH_LOW, (27, 1.8, 0.0): VTH_HIGH}
    with pytest.raises(SpiceError, match="no Id-Vg threshold at 27 C, Vds 0.9, Vbs 0.0"):
        figures.above_threshold(table, nfet(), vth)


def test_above_threshold_without_a_threshold_fails():
    table = pd.DataFrame([{"curve": "idvd", "temp": 27, "vbs": -0.45, "vgs": 1.0, "vds": 0.9}])
    vth = {(27, 0.05, 0.0): VTH_LOW, (27, 1.8, 0.0): VTH_HIGH}
    with pytest.raises(SpiceError, match="no Id-Vg threshold at 27 C, Vbs -0.45"):
        figures.above_threshold(table, nfet(), vth)


def test_derivative_of_a_quadratic_is_the_central_difference():
    x = sweep.grid(0.0, sweep.SPAN, STEP)
    values = np.column_stack([np.concatenate([x ** 2, 3 * x ** 2]),
                              np.concatenate([-x ** 2, x ** 2 + 1])])
    # (f(x + h) - f(x - h)) / 2h of a x^2 + c is 2 a x, the exact slope
    inner = x[1:-1]
    expected = np.column_stack([np.concatenate([2 * inner, 6 * inner]),
                                np.concatenate([-2 * inner, 2 * inner])])
    result = figures.derivative(values, POINTS, STEP)
    assert result.shape == (2 * (POINTS - 2), 2)
    assert np.allclose(result, expected, rtol=0, atol=1e-12)


def test_derivative_of_a_partial_curve_fails():
    with pytest.raises(ValueError):
        figures.derivative(np.ones((POINTS + 1, 1)), POINTS, STEP)


# ---- Targets ---------------------------------------------------------------

@pytest.mark.parametrize("stage", fits.ORDER)
def test_loss_of_the_kit_itself_is_zero(kit_table, stage):
    target = extract.Target(kit_table, nfet(), stage)
    loss = target.loss(target.kit[:, None])
    assert loss.shape == (1,)
    assert loss[0] == 0.0


def test_stage_1_mspe_of_a_10_percent_candidate(kit_table):
    target = extract.Target(kit_table, nfet(), "1")
    values = SCALE * target.kit[:, None]
    mask = (np.abs(target.kit) > figures.PICOAMP) & target.above
    errors = target._relative(values, target.kit[:, None], mask)
    assert np.mean(errors[:, 0] ** 2) == pytest.approx(0.01, rel=1e-9)
    # MSPE 0.1^2, gm 0.1^2, the log term log10(1.1)^2 below threshold and
    # the Cgg MSPE 0.1^2 at weight 1
    assert target.loss(values)[0] == pytest.approx(0.01 + 0.01 + math.log10(SCALE) ** 2 + 0.01,
                                                   rel=1e-9)


@pytest.mark.parametrize("weight", [0.25, 4.0])
def test_stage_1_cgg_term_scales_with_its_weight(kit_table, weight):
    vgs, _ = extract.cgg_subset(extract.load_config())
    plain = extract.Target(kit_table, nfet(), "1", (vgs, 1.0))
    weighted = extract.Target(kit_table, nfet(), "1", (vgs, weight))
    cgg = (plain.rows["curve"] == "cgg").to_numpy()
    values = plain.kit[:, None].copy()
    values[cgg] *= SCALE
    assert cgg.sum() == len(vgs)
    assert plain.loss(values)[0] == pytest.approx(0.01, rel=1e-9)
    assert weighted.loss(values)[0] == pytest.approx(0.01 * weight, rel=1e-9)


def test_stage_1_sees_cgg_at_vds_005_and_27c_only(kit_table):
    target = extract.Target(kit_table, nfet(), "1")
    rows = target.rows[target.rows["curve"] == "cgg"]
    assert set(rows["vds"]) == {0.05} and set(rows["temp"]) == {27}
    assert rows["vgs"].min() < -1.0 < 1.0 < rows["vgs"].max()


def test_stage_1_cgg_weight_of_a_flavour_table_over_the_common_one():
    table = {"stage1_cgg": {"vgs": [0.05], "weight": 1.0, "pfet_01v8_hvt": {"weight": 0.2}}}
    assert extract.cgg_subset(table, "pfet_01v8_hvt") == ((0.05,), 0.2)
    assert extract.cgg_subset(table, "nfet_01v8") == ((0.05,), 1.0)
    with pytest.raises(SpiceError, match="nfet_01v8 is no table"):
        extract.cgg_subset({"stage1_cgg": {"vgs": [0.05], "weight": 1.0, "nfet_01v8": 2}},
                           "nfet_01v8")


@pytest.mark.parametrize("table, message", [
    ({},                                          "no \\[stage1_cgg\\] table"),
    ({"stage1_cgg": {"vgs": [], "weight": 1.0}},   "no list of gate voltages"),
    ({"stage1_cgg": {"vgs": [0.05], "weight": 0}}, "no positive value"),
    ({"stage1_cgg": {"vgs": [0.05]}},              "no positive value"),
    ({"stage1_cgg": {"vgs": [0.1], "weight": 1}},  "not a point of the C-V sweep"),
])
def test_stage_1_cgg_table_missing_or_garbled_fails(table, message):
    with pytest.raises(SpiceError, match=message):
        extract.cgg_subset(table)


def test_stage_4_judges_cgg_against_its_own_27c_value(kit_table):
    target = extract.Target(kit_table, nfet(), "4")
    rows = target.rows
    cgg = (rows["curve"] == "cgg").to_numpy()
    cold = cgg & (rows["temp"] == -40).to_numpy()
    assert set(rows[cgg]["temp"]) == set(sweep.FIT_TEMPS)
    values = target.kit[:, None].copy()
    values[cold] *= SCALE
    # one temperature of five 10 % off, every other ratio exact
    assert target.loss(values)[0] == pytest.approx(0.01 / (len(sweep.FIT_TEMPS) - 1), rel=1e-9)
    values = target.kit[:, None].copy()
    values[cgg] *= SCALE
    assert target.loss(values)[0] == pytest.approx(0.0, abs=1e-20)


def test_stage_3_counts_the_cold_and_hot_cgg_in_two_terms(kit_table):
    target = extract.Target(kit_table, nfet(), "3")
    rows = target.rows
    nominal = (rows["temp"] == 27).to_numpy()
    assert set(rows[~nominal]["temp"]) == {-40, 125} and set(rows[~nominal]["curve"]) == {"cgg"}
    assert {"cgg", "cgd"} <= set(rows[nominal]["curve"])
    values = target.kit[:, None].copy()
    values[nominal] *= SCALE
    assert target.loss(values)[0] == pytest.approx(0.01, rel=1e-9)
    # cold and hot Cgg 10 % high: its own term, and the charge term as much,
    # so a common cold and hot error weighs twice a 27 C one
    values = target.kit[:, None].copy()
    values[~nominal] *= SCALE
    assert target.loss(values)[0] == pytest.approx(0.01 + 0.01, rel=1e-9)


CHARGE = (-0.05, (0.95, 1.15, 1.45, 1.95), 1.0)


def charge_errors(target, values):
    """The charge term's rows, unscaled, from the end of the residual vector."""
    count = 2 * len(CHARGE[1])
    return target.residuals(values)[-count:, 0] * math.sqrt(count)


def hand_charge(rows, kit, values, temp, end):
    """Trapezoid integral of Cgg from -0.05 V to end at temp, kit and card."""
    use = ((rows["curve"] == "cgg") & (rows["temp"] == temp)).to_numpy()
    vgs = rows["vgs"].to_numpy()[use]
    order = np.argsort(vgs)
    vgs, k, c = vgs[order], kit[use][order], values[use, 0][order]
    inside = (vgs >= -0.05 - 1e-9) & (vgs <= end + 1e-9)
    x = vgs[inside]

    def area(y):
        y = y[inside]
        return sum((x[i + 1] - x[i]) * (y[i] + y[i + 1]) / 2 for i in range(len(x) - 1))

    return area(k), area(c)


def test_stage_3_charge_term_is_the_error_of_the_charge_over_each_swing(kit_table):
    target = extract.Target(kit_table, nfet(), "3", charge=CHARGE)
    rows = target.rows
    vgs, temps = rows["vgs"].to_numpy(), rows["temp"].to_numpy()
    cgg = (rows["curve"] == "cgg").to_numpy()
    values = target.kit[:, None].copy()
    # one point inside every swing cold, one inside only the longer swings hot
    values[cgg & (temps == -40) & np.isclose(vgs, 0.45)] *= 1.3
    values[cgg & (temps == 125) & np.isclose(vgs, 1.45)] *= 0.8
    errors = charge_errors(target, values)
    expected = []
    for temp in (-40, 125):
        for end in CHARGE[1]:
            kit_q, card_q = hand_charge(rows, target.kit, values, temp, end)
            expected.append(card_q / kit_q - 1.0)
    assert errors == pytest.approx(expected, rel=1e-9, abs=1e-15)
    assert errors[0] > 0 and errors[4] == pytest.approx(0.0, abs=1e-15)
    assert errors[6] < 0 and errors[5] == pytest.approx(0.0, abs=1e-15)


def test_stage_3_charge_term_ignores_points_outside_the_swing(kit_table):
    target = extract.Target(kit_table, nfet(), "3", charge=CHARGE)
    rows = target.rows
    vgs = rows["vgs"].to_numpy()
    values = target.kit[:, None].copy()
    values[(rows["curve"] == "cgg").to_numpy() & ((vgs < -0.06) | (vgs > 1.96))] *= 2.0
    assert charge_errors(target, values) == pytest.approx(np.zeros(8), abs=1e-15)
    values = target.kit[:, None].copy()
    values[(rows["curve"] == "cgg").to_numpy() & np.isclose(vgs, -0.05)] *= 2.0
    assert np.all(charge_errors(target, values) > 0)


@pytest.mark.parametrize("charge, match", [
    ((-0.05, (1.0,), 1.0), "does not start and end on Cgg points"),
    ((-0.1, (0.95,), 1.0), "does not start and end on Cgg points"),
])
def test_stage_3_charge_swing_off_the_cgg_points_fails(kit_table, charge, match):
    with pytest.raises(SpiceError, match=match):
        extract.Target(kit_table, nfet(), "3", charge=charge)


def test_stage_3_charge_term_without_cold_or_hot_cgg_fails(kit_table, monkeypatch):
    monkeypatch.setitem(extract.STAGES, "3", {**extract.STAGES["3"], "curves": ("cv",)})
    with pytest.raises(SpiceError, match="no Cgg rows away from 27 C"):
        extract.Target(kit_table, nfet(), "3", charge=CHARGE)


@pytest.mark.parametrize("table, match", [
    (None, "no \\[stage3_charge\\] table"),
    ({"ends": [0.95], "weight": 1.0}, "start no number"),
    ({"start": "-0.05", "ends": [0.95], "weight": 1.0}, "start no number"),
    ({"start": -0.05, "ends": [], "weight": 1.0}, "no list of ends"),
    ({"start": -0.05, "ends": [-0.05], "weight": 1.0}, "no list of ends"),
    ({"start": -0.05, "ends": [0.95, 0.95], "weight": 1.0}, "an end twice"),
    ({"start": -0.05, "ends": [0.95], "weight": 0}, "weight no positive value"),
    ({"start": -0.05, "ends": [0.95], "weight": True}, "weight no positive value"),
])
def test_stage_3_charge_table_missing_or_garbled_fails(table, match):
    config = {} if table is None else {"stage3_charge": table}
    with pytest.raises(SpiceError, match=match):
        extract.charge_swing(config)


def test_stage_3_charge_table_of_the_configuration():
    assert extract.charge_swing(extract.load_config()) == CHARGE


#   stage  loss of every value 10 % high
SCALED_LOSSES = [
    ("1",   0.01 + 0.01 + math.log10(SCALE) ** 2 + 0.01),
    ("1b",  math.log10(SCALE) ** 2),
    ("3",   0.01 + 0.01 + 0.01),
    ("3b",  0.01),
    ("3c",  math.log10(SCALE) ** 2),
    ("4",   0.0),
]


@pytest.mark.parametrize("stage, expected", SCALED_LOSSES)
def test_loss_of_a_10_percent_candidate(kit_table, stage, expected):
    target = extract.Target(kit_table, nfet(), stage)
    assert target.loss(SCALE * target.kit[:, None])[0] == pytest.approx(expected, rel=1e-9, abs=1e-15)


def test_stage_2_loss_of_a_10_percent_candidate(kit_table):
    # log(gds) is judged by its percentage error, so a 10 % higher gds costs
    # (ln 1.1 / ln gds) squared at each point above threshold
    target = extract.Target(kit_table, nfet(), "2")
    rows = target.rows.assign(above=target.above)
    terms = []
    for _, curve in rows[rows.curve == "idvd"].groupby(["temp", "vgs"], sort=False):
        current = curve["kit"].to_numpy()
        gds = (current[2:] - current[:-2]) / (2.0 * sweep.STEP_IV)
        use = curve["above"].to_numpy()[1:-1] & (gds > 0)
        terms.append((math.log(SCALE) / np.log(gds[use])) ** 2)
    expected = 0.01 + 0.01 + math.log10(SCALE) ** 2 + np.mean(np.concatenate(terms))
    assert target.loss(SCALE * target.kit[:, None])[0] == pytest.approx(expected, rel=1e-9)


def test_loss_of_a_candidate_with_missing_points_fails(kit_table):
    target = extract.Target(kit_table, nfet(), "3")
    with pytest.raises(SpiceError, match="candidate points"):
        target.loss(target.kit[:-1, None])


def test_kit_table_missing_a_point_fails(kit_table):
    keys = sweep.plan_keys(nfet(), (27,), ("cdd",), held=False)
    table = kit_table.drop(kit_table.index[(kit_table.curve == "cdd") & (kit_table.temp == 27)][3])
    with pytest.raises(SpiceError, match="kit sweep has no point"):
        figures.align(table, keys)


# ---- Stage independence ----------------------------------------------------

def moved(parameter, polarity):
    lower, upper = parameter.bounds(polarity, "1v8")
    default = parameter.default(polarity)
    step = INSIDE * (upper - lower)
    return default + step if default + step <= upper else default - step


@pytest.fixture(scope="module")
def probed_iv(tmp_path_factory):
    """Id-Vg and Id-Vd at 27 C of the default card and of one card for each probed parameter."""
    dev = nfet()
    base = bsim4.defaults(dev.type)
    probed = [p.name for g in INDEPENDENT for p in bsim4.group(g)] + [IV_PROBE]
    cards = [bsim4.model_card("c0", dev.type, base)]
    for k, name in enumerate(probed, start=1):
        value = moved(bsim4.BY_NAME[name], dev.type)
        assert value != base[name]
        cards.append(bsim4.model_card(f"c{k}", dev.type, {**base, name: value}))
    values = sweep.measure_values(dev, "\n".join(cards), tmp_path_factory.mktemp("probe"),
                                  count=len(cards), instance=extract.candidate_instance(dev),
                                  temps=(sweep.NOMINAL,), curves=("idvg", "idvd"), cache=False)
    return {name: values[:, k] for k, name in enumerate(["default"] + probed)}


def unchanged(probed_iv, name):
    return np.allclose(probed_iv[name], probed_iv["default"], rtol=SAME, atol=0)


def largest_change(probed_iv, name):
    default = probed_iv["default"]
    flowing = default != 0
    return float(np.max(np.abs(probed_iv[name][flowing] / default[flowing] - 1)))


def test_cv_and_junction_parameters_leave_iv_alone(probed_iv):
    names = [p.name for g in INDEPENDENT for p in bsim4.group(g)]
    assert [name for name in names if not unchanged(probed_iv, name)] == []


def test_iv_parameter_moves_iv(probed_iv):
    assert not unchanged(probed_iv, IV_PROBE)
    assert largest_change(probed_iv, IV_PROBE) > 0.01


# A junction without area or perimeter keeps BSIM4's fixed saturation current
# of 1e-14 A, and under reverse or zero bias the emission coefficient moves
# its current by less than that, a hundredth of the 1 pA floor of every loss
# and gate. Elsewhere the drain current must agree to a part in 1e8.
SATURATION  = 1e-14                 # A
SAME_IV     = 1e-8                  # relative
JUNCTION_CURRENT_MOVES = {"njs": 1.9, "ijthsfwd": 1e-6}


@pytest.fixture(scope="module")
def probed_junction_current(tmp_path_factory):
    """Every curve but Ib-Vd at the coldest, nominal and hottest fitting
    temperatures, of the default card and of one card for each stage 3c
    parameter moved inside its bounds."""
    dev = nfet()
    base = bsim4.defaults(dev.type)
    names = [p.name for p in bsim4.group("junction_current")]
    assert sorted(names) == sorted(JUNCTION_CURRENT_MOVES)
    cards = [bsim4.model_card("c0", dev.type, base)]
    for k, name in enumerate(names, start=1):
        lower, upper = bsim4.BY_NAME[name].bounds(dev.type, dev.oxide)
        assert lower < JUNCTION_CURRENT_MOVES[name] < upper
        cards.append(bsim4.model_card(f"c{k}", dev.type, {**base, name: JUNCTION_CURRENT_MOVES[name]}))
    temps = (min(sweep.FIT_TEMPS), sweep.NOMINAL, max(sweep.FIT_TEMPS))
    folder = tmp_path_factory.mktemp("junction_current")
    found = {}
    for curves in (("idvg", "idvd"), ("cv", "cdd"), ("ibd",)):
        values = sweep.measure_values(dev, "\n".join(cards), folder / curves[0], count=len(cards),
                                      instance=extract.candidate_instance(dev), temps=temps,
                                      curves=curves, cache=False)
        found[curves[0]] = {name: values[:, k] for k, name in enumerate(["default"] + names)}
    return found


@pytest.mark.parametrize("name", sorted(JUNCTION_CURRENT_MOVES))
def test_junction_current_parameters_leave_iv_and_cv_alone(probed_junction_current, name):
    iv, cv = probed_junction_current["idvg"], probed_junction_current["cv"]
    assert np.allclose(iv[name], iv["default"], rtol=SAME_IV, atol=SATURATION)
    assert np.allclose(cv[name], cv["default"], rtol=SAME, atol=0)


@pytest.mark.parametrize("name", sorted(JUNCTION_CURRENT_MOVES))
def test_junction_current_parameters_move_the_bulk_current(probed_junction_current, name):
    ibd = probed_junction_current["ibd"]
    flowing = ibd["default"] >= figures.PICOAMP
    change = np.abs(np.log10(ibd[name][flowing] / ibd["default"][flowing]))
    assert change.max() > 0.05


# ---- Candidate evaluation --------------------------------------------------

def one_deck_losses(dev, target, fixed, names, candidates, folder):
    """Stage 3b losses of every candidate from a single deck, without the pool."""
    cards = [bsim4.model_card(f"c{k}", dev.type, {**fixed, **dict(zip(names, x))})
             for k, x in enumerate(candidates)]
    values = sweep.measure_values(dev, "\n".join(cards), folder / "one_deck", count=len(cards),
                                  instance=extract.candidate_instance(dev), temps=(sweep.NOMINAL,),
                                  curves=("cdd",), held=False, cache=False)
    return target.loss(values)


def test_evaluator_leaves_no_run_files_and_no_cache_entry(kit_table, tmp_path, monkeypatch):
    # The pool folders are moved to tmp_path because a running extraction may own build/runs
    runs, cache = tmp_path / "runs", tmp_path / "cache"
    monkeypatch.setattr(runner, "RUNS", runs)
    monkeypatch.setattr(spice, "CACHE", cache)
    dev = nfet()
    target = extract.Target(kit_table, dev, "3b")
    names = [p.name for p in bsim4.group("junction")]
    fixed = bsim4.defaults(dev.type, ("iv", "gds", "cv", "temperature"))
    start = np.array([bsim4.BY_NAME[n].default(dev.type) for n in names])
    candidates = start * (1 + 0.05 * np.arange(EVALUATED))[:, None]
    messages = []

    with runner.Pool(WORKERS) as pool:
        evaluate = extract.Evaluator(dev, "3b", target, fixed, names, pool, messages.append,
                                     deck_size=2)
        losses = evaluate(candidates)
        own = runs / f"{runner.HOST}-{os.getpid()}"
        assert sorted(p.name for p in own.iterdir()) == [runner.OWNER, "w0", "w1"]
        assert [list((own / w).iterdir()) for w in ("w0", "w1")] == [[], []]

    assert not own.exists()
    assert losses.shape == (EVALUATED,)
    assert np.all(np.isfinite(losses)) and evaluate.failed == 0 and messages == []
    assert len(set(losses)) == EVALUATED
    assert np.allclose(losses, one_deck_losses(dev, target, fixed, names, candidates, tmp_path),
                       rtol=1e-9, atol=0)
    assert not cache.exists() or list(cache.rglob("*")) == []

