# ----------------------------------------------------------------------------
# test_sweep.py  Device benches, bias plan and C-V of the kit's models
# ----------------------------------------------------------------------------

import numpy as np
import pandas as pd
import pytest

from postcorner import bsim4, extract, spice, sweep
from postcorner.spice import SpiceError

from benches import default_card, nfet

FLAVOUR     = "nfet_01v8"
LENGTH      = 0.15
HIGH_VOLT   = ("nfet_g5v0d10v5", 0.50)
PFET        = ("pfet_01v8_hvt", 0.15)
PFET_VGS    = 1.05                  # magnitudes, applied negative
PFET_VDS    = 0.9
PFET_BULK   = 0.5                   # forward bias of the pfet's drain junction
PLAN_TEMPS  = (27, 100)

# C-V points of the product's AC benches, each checked against the charge that a
# ramp of 20 mV moves in a transient run of the same kit device at 27 C. The
# product's cgd is Cdg, the drain charge lost as the gate rises.
#   curve  ramped  measured  sense  Vgs     Vds
CV_POINTS = [
    ("cgg", "g",    "g",       1,    1.05,   0.05),
    ("cgd", "g",    "d",      -1,   -1.05,   1.8),
    ("cdd", "d",    "d",       1,    0.0,    0.9),
]
RAMP        = 0.02                  # volts, centred on the bias
RAMP_START  = 10e-9
RAMP_TIME   = 10e-9
STOP_TIME   = 30e-9
CV_MATCH    = 0.02                  # relative




# ---- Bias plan -------------------------------------------------------------

def test_grid_of_the_iv_sweep_has_79_points():
    points = sweep.grid(0.0, sweep.SPAN, sweep.STEP_IV)
    assert len(points) == 79
    assert (points[0], points[-1]) == (0.0, 1.95)


def test_grid_of_the_cv_sweep_has_40_points():
    points = sweep.grid(-sweep.SPAN, sweep.SPAN, sweep.STEP_CV)
    assert len(points) == 40
    assert (points[0], points[-1]) == (-1.95, 1.95)


def test_grid_stops_at_the_last_whole_step():
    assert list(sweep.grid(0.0, 0.3, 0.1)) == [0.0, 0.1, 0.2, 0.3]
    assert list(sweep.grid(0.0, 0.29, 0.1)) == [0.0, 0.1, 0.2]


#   curve   temp  fixed  Vbs    held
HELD_CASES = [
    ("idvg",   27,  0.9,   0.0,  True),
    ("idvg",   27,  0.05, -0.45, True),
    ("idvg",   27,  1.8,  -0.45, True),
    ("idvd",   27,  1.05,  0.0,  True),
    ("idvd",   27,  1.65,  0.0,  True),
    ("idvg",  100,  0.05,  0.0,  True),
    ("cgg",   100,  0.0,   0.0,  True),
    ("idvg",   27,  0.05,  0.0,  False),
    ("idvg",  125,  1.8,  -0.9,  False),
    ("idvd",  -40,  1.2,   0.0,  False),
    ("idvd",   27,  0.9,   0.0,  False),
    ("cgg",    27,  0.0,   0.0,  False),
]


@pytest.mark.parametrize("curve, temp, fixed, vbs, held", HELD_CASES)
def test_held_out_classification(curve, temp, fixed, vbs, held):
    assert sweep.held_out(curve, temp, fixed, vbs) is held


def test_device_of_a_swept_length():
    dev = nfet()
    assert (dev.subckt, dev.type, dev.w, dev.sign) == ("sky130_fd_pr__nfet_01v8", "n", 0.65, 1.0)
    assert dev.key == "nfet_01v8_l0.15"
    assert sweep.device("pfet_01v8_hvt", 0.15).sign == -1.0


def test_device_of_an_unknown_flavour_fails():
    with pytest.raises(SpiceError, match="unknown flavour 'nfet_99v9'"):
        sweep.device("nfet_99v9", LENGTH)


def test_device_of_an_unswept_length_fails():
    with pytest.raises(SpiceError, match="0.16 is not a swept length"):
        sweep.device(FLAVOUR, 0.16)


def test_missing_device_configuration_fails(tmp_path):
    with pytest.raises(SpiceError, match="does not exist"):
        sweep.load_config(tmp_path / "devices.toml")


# ---- Benches ---------------------------------------------------------------

@pytest.mark.parametrize("held", [True, False])
def test_plan_keys_match_measure_row_for_row(tmp_path, held):
    dev = nfet()
    table = sweep.measure(dev, default_card(dev), tmp_path, temps=PLAN_TEMPS, held=held, cache=False)
    keys = sweep.plan_keys(dev, temps=PLAN_TEMPS, held=held)
    assert list(table.columns) == list(keys.columns) + ["y0"]
    pd.testing.assert_frame_equal(table[keys.columns], keys)
    assert np.all(np.isfinite(table["y0"]))


def test_iv_bench_without_held_points_leaves_them_out():
    dev = nfet()
    keys = sweep.plan_keys(dev, temps=(27,), curves=("idvg", "idvd"), held=False)
    assert not keys["held"].any()
    assert len(keys) == 79 * (6 + 5)


# ---- Cgg subset of stage 1 -------------------------------------------------

CGG_SUBSET  = (-1.95, -0.45, 0.05, 0.95, 1.95)
CGG_MATCH   = 1e-6                  # relative, two benches of one card


def two_cards(dev):
    """Two unequal cards c0 and c1 for the candidate instance."""
    values = bsim4.defaults(dev.type)
    return "\n".join([bsim4.model_card("c0", dev.type, values),
                      bsim4.model_card("c1", dev.type, {**values, "toxe": 4e-9, "cgdo": 3e-10})])


@pytest.mark.parametrize("flavour, length", [(FLAVOUR, LENGTH), PFET])
def test_cgg_subset_bench_matches_the_cv_bench_point_for_point(tmp_path, flavour, length):
    dev = sweep.device(flavour, length)
    instance = extract.candidate_instance(dev)
    subset, keys = sweep.measure_values(dev, two_cards(dev), tmp_path / "subset", count=2,
                                        instance=instance, temps=(27,), curves=("cgg",),
                                        cache=False, keys=True, cgg_vgs=CGG_SUBSET)
    whole, whole_keys = sweep.measure_values(dev, two_cards(dev), tmp_path / "whole", count=2,
                                             instance=instance, temps=(27,), curves=("cv",),
                                             cache=False, keys=True)
    rows = figures_rows(whole_keys, keys)
    assert list(keys.vgs) == list(CGG_SUBSET)
    assert np.all(subset > 0)
    assert not np.allclose(subset[:, 0], subset[:, 1], rtol=0.01, atol=0)
    np.testing.assert_allclose(subset, whole[rows], rtol=CGG_MATCH)


def figures_rows(whole_keys, keys):
    """Row of the whole C-V table for each row of the subset's keys."""
    index = {(c, round(g, 6), round(d, 6)): k for k, (c, g, d) in
             enumerate(whole_keys[["curve", "vgs", "vds"]].itertuples(index=False))}
    return [index[(c, round(g, 6), round(d, 6))]
            for c, g, d in keys[["curve", "vgs", "vds"]].itertuples(index=False)]


def test_cgg_plan_keys_match_measure_row_for_row(tmp_path):
    dev = nfet()
    table = sweep.measure(dev, default_card(dev), tmp_path, temps=PLAN_TEMPS, curves=("cgg",),
                          cache=False, cgg_vgs=CGG_SUBSET)
    keys = sweep.plan_keys(dev, temps=PLAN_TEMPS, curves=("cgg",), cgg_vgs=CGG_SUBSET)
    pd.testing.assert_frame_equal(table[keys.columns], keys)
    assert list(keys.held) == [False] * len(CGG_SUBSET) + [True] * len(CGG_SUBSET)


@pytest.mark.parametrize("vgs, message", [
    ((0.0,),          "not a point of the C-V sweep"),
    ((0.06,),         "not a point of the C-V sweep"),
    ((2.05,),         "not a point of the C-V sweep"),
    (("0.05",),       "not a point of the C-V sweep"),
    ((True,),         "not a point of the C-V sweep"),
    ((),              "no gate voltages"),
    ((0.05, 0.05),    "given twice"),
])
def test_cgg_subset_off_the_cv_grid_fails(vgs, message):
    with pytest.raises(SpiceError, match=message):
        sweep.cgg_points(vgs)


def test_cv_of_the_kit_matches_ramp_charge(tmp_path):
    dev = nfet()
    table = sweep.measure(dev, sweep.kit_models("tt"), tmp_path / "ac", temps=(27,),
                          curves=("cv", "cdd"), cache=False)
    capacitances = ramp_capacitances(dev, tmp_path / "ramp")
    for (curve, ramped, measured, sense, vgs, vds), capacitance in zip(CV_POINTS, capacitances):
        row = table[(table.curve == curve) & np.isclose(table.vgs, vgs) & np.isclose(table.vds, vds)]
        assert len(row) == 1
        assert capacitance > 0
        assert row["y0"].iloc[0] == pytest.approx(capacitance, rel=CV_MATCH), curve


def ramp_capacitances(dev, folder):
    """Capacitance of each CV_POINTS bias from the charge of a transient ramp."""
    end = RAMP_START + RAMP_TIME
    lines, meters = ["vs s 0 0", "vb b 0 0"], []
    for k, (curve, ramped, measured, sense, vgs, vds) in enumerate(CV_POINTS):
        low = {"g": vgs, "d": vds}
        high = dict(low)
        low[ramped] -= RAMP / 2
        high[ramped] += RAMP / 2
        for node in "gd":
            lines.append(f"v{node}{k} {node}{k} 0 pwl(0 {low[node]:.6g} {RAMP_START:g} {low[node]:.6g} "
                         f"{end:g} {high[node]:.6g} {STOP_TIME:g} {high[node]:.6g})")
        lines.append(sweep.kit_instance(dev)(k, f"d{k}", f"g{k}", "s", "b"))
        meters.append(f"i(v{measured}{k})")
    control = ["option temp=27", f"tran 0.05n {STOP_TIME:g}", "wrdata ramp.dat " + " ".join(meters)]

    # Gear integration is used because the trapezoidal rule rings after the ramp,
    # which spoils the end current taken as the leakage at the high bias.
    deck = spice.render("iv.sp", options=".option method=gear", models=sweep.kit_models("tt"),
                        circuit="\n".join(lines), control="\n".join(control))
    names, data = spice.run(deck, folder, {"ramp.dat": None}, title="ramp", cache=False)["ramp.dat"]
    time = data[:, 0]

    capacitances = []
    for k, (curve, ramped, measured, sense, vgs, vds) in enumerate(CV_POINTS):
        inflow = -data[:, k + 1]
        first, last = inflow[0], inflow[-1]
        leakage = first * RAMP_START + (first + last) / 2 * RAMP_TIME + last * (STOP_TIME - end)
        charge = np.trapezoid(inflow, time) - leakage
        capacitances.append(sense * charge / RAMP)
    return capacitances


def test_pfet_current_is_reported_as_a_magnitude(tmp_path):
    dev = sweep.device(*PFET)
    table = sweep.measure(dev, default_card(dev), tmp_path / "bench", temps=(27,),
                          curves=("idvd",), cache=False)
    row = table[np.isclose(table.vgs, PFET_VGS) & np.isclose(table.vds, PFET_VDS)]

    circuit = "\n".join([f"vg g 0 {-PFET_VGS}", f"vd d 0 {-PFET_VDS}", "vs s 0 0", "vb b 0 0",
                         sweep.kit_instance(dev)(0, "d", "g", "s", "b")])
    control = "\n".join(["option temp=27", "op", "wrdata op.dat i(vd)"])
    deck = spice.render("iv.sp", options="", models=default_card(dev), circuit=circuit,
                        control=control)
    names, data = spice.run(deck, tmp_path / "op", {"op.dat": None}, title="op", cache=False)["op.dat"]
    into_drain = -data[0, 1]

    assert len(row) == 1 and into_drain < 0
    assert row["y0"].iloc[0] == pytest.approx(-into_drain, rel=1e-9)


def test_ibd_plan_holds_29_forward_points_held_out_only_at_100_c():
    keys = sweep.plan_keys(nfet(), temps=sweep.TEMPS, curves=("ibd",))
    assert len(keys) == 29 * len(sweep.TEMPS)
    assert keys.vds.max() == 0.0 and keys.vds.min() == pytest.approx(-0.7)
    assert (keys.held == (keys.temp == sweep.HELD_TEMP)).all()
    assert (keys.vgs == 0).all() and (keys.vbs == 0).all()


def test_pfet_bulk_current_is_reported_in_the_sense_of_an_nfet(tmp_path):
    # The pfet's drain goes above its bulk, so forward current leaves the bulk.
    # The instance gives no junction area or perimeter, as the cells do.
    dev = sweep.device(*PFET)
    card = bsim4.model_card("c0", dev.type, bsim4.defaults(dev.type))
    instance = extract.candidate_instance(dev)
    table = sweep.measure(dev, card, tmp_path / "bench", instance=instance, temps=(27,),
                          curves=("ibd",), cache=False)
    row = table[np.isclose(table.vds, -PFET_BULK)]

    circuit = "\n".join([f"vd d 0 {PFET_BULK}", "vg g 0 0", "vs s 0 0", "vb b 0 0",
                         "va b b0 0", instance(0, "d", "g", "s", "b0")])
    control = "\n".join(["option temp=27", "op", "wrdata op.dat i(va)"])
    deck = spice.render("ibd.sp", options="", models=card, circuit=circuit, control=control)
    names, data = spice.run(deck, tmp_path / "op", {"op.dat": None}, title="op", cache=False)["op.dat"]
    into_bulk = data[0, 1]

    assert len(row) == 1 and into_bulk < -1e-12
    assert row["y0"].iloc[0] == pytest.approx(-into_bulk, rel=1e-9)


def test_iv_bench_of_a_5v_flavour_meets_its_grid(tmp_path):
    dev = sweep.device(*HIGH_VOLT)
    values = sweep.measure_values(dev, default_card(dev), tmp_path, temps=(27,),
                                  curves=("idvg",), held=False, cache=False)
    assert values.shape == (79 * 6, 1)


# ---- Kit sweep against a deck of its own -------------------------------------

PICOAMP     = 1e-12
ON_POINT    = (1.8, 1.8, 0.0)       # Vgs, Vds, Vbs at 27 C
# The two agree in all nine printed digits, and gmin 1e-12 S moves the off point 188 %.
OP_MATCH    = 1e-4                  # relative


def off_point(table):
    """Id-Vg point at the highest Vds with the least kit current of at least 1 pA."""
    idvg = table[table.curve == "idvg"]
    floor = idvg[np.isclose(idvg.vds, idvg.vds.max()) & (idvg.kit.abs() >= PICOAMP)]
    nominal = floor[floor.temp == sweep.NOMINAL]
    if len(nominal):
        floor = nominal
    return floor.loc[floor.kit.abs().idxmin()]


def operating_currents(points, folder):
    """Drain current of the kit's nfet_01v8 at each (Vgs, Vds, Vbs, temperature).

    The deck is written here apart from the iv.sp template, with its own gmin,
    so that a fault of that template shows against it.
    """
    lines = ["* postcorner operating points of the kit nfet_01v8",
             ".option scale=1.0u",
             ".option gmin=1e-15",
             sweep.kit_models("tt")]
    control = ["set wr_singlescale", "set wr_vecnames"]
    for k, (vgs, vds, vbs, temp) in enumerate(points):
        lines += [f"vg{k} g{k} 0 {vgs}", f"vd{k} d{k} 0 {vds}", f"vb{k} b{k} 0 {vbs}",
                  f"x{k} d{k} g{k} 0 b{k} sky130_fd_pr__nfet_01v8 w=0.65 l=0.15"]
        control += [f"option temp={temp}", "op", f"wrdata op{k}.dat i(vd{k})"]
    deck = "\n".join(lines + [".control", *control, ".endc", ".end"]) + "\n"
    outputs = {f"op{k}.dat": None for k in range(len(points))}
    results = spice.run(deck, folder, outputs, title="op", cache=False)
    return [-results[f"op{k}.dat"][1][0, 1] for k in range(len(points))]


def test_kit_sweep_matches_operating_points_of_its_own_deck(tmp_path):
    table = sweep.read_sweep("tt", sweep.device(FLAVOUR, LENGTH))
    off = off_point(table)
    vgs, vds, vbs = ON_POINT
    on = table[(table.curve == "idvg") & (table.temp == sweep.NOMINAL)
               & np.isclose(table.vgs, vgs) & np.isclose(table.vds, vds)
               & np.isclose(table.vbs, vbs)]
    assert len(on) == 1
    on = on.iloc[0]

    points = [(row.vgs, row.vds, row.vbs, row.temp) for row in (off, on)]
    currents = operating_currents(points, tmp_path)
    for name, row, current in zip(("off", "on"), (off, on), currents):
        assert row.kit == pytest.approx(current, rel=OP_MATCH, abs=0), \
            f"{name} point at Vgs {row.vgs} Vds {row.vds} Vbs {row.vbs} {row.temp} C"
