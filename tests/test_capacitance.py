# ----------------------------------------------------------------------------
# test_capacitance.py  Capacitance gate figures, failures and hand integral
# ----------------------------------------------------------------------------

import math
import os
import re
import tomllib
from pathlib import Path

import numpy as np
import pytest

from postcorner import benches, capacitance, cards, configuration, logic, runner, spice, sweep
from postcorner.__main__ import main
from postcorner.capacitance import (CapacitanceError, Figure, check_complete, judge,
                                    worst_cold_hot, worst_error)
from postcorner.logic import Cell, Function, State

CASES       = Path(__file__).parent / "cases"
SIGNOFF     = Path(__file__).parents[1] / "signoff" / "postcorner.toml"
FIRST       = CASES / "capacitance_first_cards.csv"
INVERTER    = "sky130_fd_sc_hd__inv_2"
FF          = 1e-15
KIT         = 4 * FF
COLD, HOT   = capacitance.TEMPERATURES

# Point of the hand integral
HAND_NAME   = "tt_n40C_1v05"
HAND_START  = 100e-12         # s, start of the input ramp
HAND_STEP   = 1e-12           # s, largest time step
HAND_MATCH  = 0.005           # relative, step against the hand integral


def spec_rows():
    config = tomllib.loads(SIGNOFF.read_text())
    return {row["name"]: row for row in config["spec"]}


ROWS = spec_rows()


def passes(value, name):
    return value <= ROWS[name]["max"]


def figure(e_pct, vdd=1.05, temp=COLD, edge="rise", pin="A", kit=KIT):
    return Figure(INVERTER, pin, "Y", "1", edge, vdd, temp, kit, kit * (1 + e_pct / 100))


def pair(cold_pct, hot_pct, vdd=1.05, edge="rise"):
    return [figure(cold_pct, vdd, COLD, edge), figure(hot_pct, vdd, HOT, edge)]


def inverter():
    return Cell(INVERTER, ("A", "VGND", "VNB", "VPB", "VPWR", "Y"), ("A",),
                (("Y", Function("(!A)")),), "")


def full_table(e_pct=-1.0):
    return [figure(e_pct, entry.vdd, entry.temp, edge)
            for entry in capacitance.conditions("tt") for edge in logic.EDGES]


# ---- Spec rows -------------------------------------------------------------

def test_spec_rows_name_the_printed_figures():
    assert ROWS["capacitance_worst"]["figure"] == "capacitance.worst_pct"
    assert ROWS["capacitance_worst"]["max"] == 2
    assert ROWS["capacitance_cold_hot"]["figure"] == "capacitance.cold_hot_pts"
    assert ROWS["capacitance_cold_hot"]["max"] == 1


# ---- Worst error -----------------------------------------------------------

@pytest.mark.parametrize("e_pct, passed", [(1.99, True), (2.01, False), (-1.99, True),
                                          (-2.01, False)])
def test_worst_error_each_side_of_its_limit(e_pct, passed):
    table = [figure(0.5), figure(e_pct, 1.28), figure(-1.0, 1.80, HOT)]
    found = worst_error(table)
    assert found is table[1]
    assert 100 * abs(found.error) == pytest.approx(abs(e_pct))
    assert passes(100 * abs(found.error), "capacitance_worst") == passed


def test_worst_error_unequal_both_orders():
    small, large = figure(-1.5), figure(1.8, 1.28)
    assert worst_error([small, large]) is large
    assert worst_error([large, small]) is large


def test_worst_error_negative_and_positive_of_one_size():
    below, above = figure(-3.0), figure(3.0, 1.28)
    for order in ([below, above], [above, below]):
        assert 100 * abs(worst_error(order).error) == pytest.approx(3.0)
    # the sign does not hide the larger of two nearly equal errors
    for table in ([figure(-3.0), figure(2.9, 1.28)], [figure(-2.9), figure(3.0, 1.28)]):
        for order in (table, table[::-1]):
            assert 100 * abs(worst_error(order).error) == pytest.approx(3.0)


# ---- Cold-to-hot difference ------------------------------------------------

@pytest.mark.parametrize("cold_pct, hot_pct, passed", [
    (-1.50, -0.51, True), (-1.50, -0.49, False),       # 0.99 and 1.01 points
    (-0.51, -1.50, True), (-0.49, -1.50, False),
    (0.30, -0.69, True), (0.30, -0.71, False),
])
def test_cold_hot_each_side_of_its_limit(cold_pct, hot_pct, passed):
    table = pair(-0.2, -0.1, 1.28) + pair(cold_pct, hot_pct, 1.05) + pair(0.0, 0.0, 1.80)
    cold, hot = worst_cold_hot(table)
    assert (cold.vdd, cold.temp, hot.temp) == (1.05, COLD, HOT)
    points = 100 * abs(cold.error - hot.error)
    assert points == pytest.approx(abs(cold_pct - hot_pct))
    assert passes(points, "capacitance_cold_hot") == passed


def test_cold_hot_unequal_both_orders():
    small, large = pair(-2.0, -1.5, 1.05), pair(-1.0, 0.2, 1.80, "fall")
    for table in (small + large, large + small, large[::-1] + small[::-1]):
        cold, hot = worst_cold_hot(table)
        assert (cold, hot) == (large[0], large[1])


def test_cold_hot_negative_and_positive_of_one_size():
    # cold 1.5 points below hot at one supply, 1.5 points above it at the other
    below, above = pair(-2.0, -0.5, 1.05), pair(0.5, -1.0, 1.28)
    for table in (below + above, above + below):
        cold, hot = worst_cold_hot(table)
        assert 100 * abs(cold.error - hot.error) == pytest.approx(1.5)
    # the sign does not hide the larger of two nearly equal differences
    for table in (pair(-2.0, -0.5, 1.05) + pair(0.4, -1.0, 1.28),
                  pair(-2.0, -0.6, 1.05) + pair(0.5, -1.0, 1.28)):
        for order in (table, table[2:] + table[:2]):
            cold, hot = worst_cold_hot(order)
            assert 100 * abs(cold.error - hot.error) == pytest.approx(1.5)


def test_an_error_common_to_both_temperatures_cancels():
    cold, hot = worst_cold_hot(pair(-4.0, -4.0, 1.05) + pair(-3.0, -2.5, 1.80))
    assert 100 * abs(cold.error - hot.error) == pytest.approx(0.5)


# ---- Missing or garbled tables ---------------------------------------------

@pytest.mark.parametrize("table, message", [
    (pair(-1.0, -0.5, 1.05) + [figure(-1.0, 1.28)], r"1.28 V, -40 C has no figure at 125 C"),
    (pair(-1.0, -0.5, 1.05) + [figure(-1.0, 1.28, HOT)], r"1.28 V, 125 C has no figure at -40 C"),
    (pair(-1.0, -0.5) + [figure(-1.0, 1.05, 25.0)], "25 C is neither -40 C nor 125 C"),
    (pair(-1.0, -0.5) + [figure(-2.0)], "1.05 V, -40 C is given twice"),
    (pair(-1.0, -0.5) + pair(-1.0, -0.5, 1.28)[:1] + [figure(-1.0, 1.28, HOT, kit=math.nan)],
     "the kit's capacitance is nan F"),
    (pair(-1.0, -0.5) + [figure(0.0, 1.28, kit=0.0), figure(-1.0, 1.28, HOT)],
     "the kit's capacitance is 0 F"),
    ([], "no figure to judge"),
])
def test_cold_hot_of_a_missing_or_garbled_table_fails(table, message):
    with pytest.raises(CapacitanceError, match=message):
        worst_cold_hot(table)


@pytest.mark.parametrize("table, message", [
    ([figure(-1.0), figure(-1.0, 1.28, kit=math.nan)], "the kit's capacitance is nan F"),
    ([figure(-1.0), figure(-1.0, 1.28, kit=0.0)], "the kit's capacitance is 0 F"),
    ([figure(-1.0), figure(-1.0, 1.28, kit=-KIT)], "the kit's capacitance is -4e-15 F"),
    ([figure(-1.0), Figure(INVERTER, "A", "Y", "1", "rise", 1.28, COLD, KIT, math.inf)],
     "the card's capacitance is inf F"),
    ([], "no figure to judge"),
])
def test_worst_error_of_a_missing_or_garbled_table_fails(table, message):
    with pytest.raises(CapacitanceError, match=message):
        worst_error(table)
    with pytest.raises(CapacitanceError, match=message):
        judge(table)


def test_every_card_value_equal_to_the_kit_fails():
    with pytest.raises(CapacitanceError, match="model sets were not both played"):
        judge(full_table(0.0))


# ---- Coverage of conditions and edges --------------------------------------

def test_a_complete_table_passes_the_coverage_check():
    check_complete(full_table(), [inverter()], capacitance.conditions("tt"))


@pytest.mark.parametrize("drop, message", [
    (lambda f: f.vdd == 1.55, "tt_n40C_1v55: no figure"),
    (lambda f: (f.vdd, f.temp) == (1.28, HOT), "tt_125C_1v28: no figure"),
    (lambda f: (f.vdd, f.temp, f.edge) == (1.80, COLD, "fall"),
     r"tt_n40C_1v80: no figure of sky130_fd_sc_hd__inv_2 A \(to Y\) fall"),
])
def test_a_condition_or_edge_without_its_figure_fails(drop, message):
    table = [f for f in full_table() if not drop(f)]
    with pytest.raises(CapacitanceError, match=message):
        check_complete(table, [inverter()], capacitance.conditions("tt"))


def test_a_figure_twice_or_outside_the_conditions_fails():
    where = capacitance.conditions("tt")
    with pytest.raises(CapacitanceError, match=r"tt_n40C_1v05: 2 figures of .* rise"):
        check_complete(full_table() + [figure(-1.0)], [inverter()], where)
    with pytest.raises(CapacitanceError, match="1 figures at no condition"):
        check_complete(full_table() + [figure(-1.0, 1.00)], [inverter()], where)


# ---- Results of a condition ------------------------------------------------

def rows(farads):
    state = State((), "negative_unate")
    return [[("A", "Y", state, edge, value) for edge, value in zip(logic.EDGES, farads)]]


def test_compare_takes_card_over_kit():
    entry = capacitance.conditions("tt")[0]
    found = capacitance.compare(entry, [inverter()], {"card": rows([3.9 * FF, 4.2 * FF]),
                                                      "kit": rows([4.0 * FF, 4.0 * FF])})
    assert [f.edge for f in found] == ["rise", "fall"]
    assert [round(100 * f.error, 9) for f in found] == [-2.5, 5.0]


@pytest.mark.parametrize("measured, message", [
    ({"kit": rows([KIT, KIT])}, "no card results"),
    ({"card": rows([KIT, KIT]), "kit": rows([KIT, KIT]) * 2}, "kit results of 2 cells for 1"),
    ({"card": rows([KIT, KIT]), "kit": rows([KIT, 0.0])}, "the kit's capacitance is 0 F"),
    ({"card": rows([KIT, KIT]), "kit": rows([math.nan, KIT])}, "the kit's capacitance is nan F"),
    ({"card": rows([KIT]), "kit": rows([KIT, KIT])}, "1 card rows and 2 kit rows"),
])
def test_compare_missing_or_garbled_results_fail(measured, message):
    entry = capacitance.conditions("tt")[0]
    with pytest.raises(CapacitanceError, match=message):
        capacitance.compare(entry, [inverter()], measured)


# ---- Printed figures and tables --------------------------------------------

def test_printed_figures(capsys):
    table = [figure(e, entry.vdd, entry.temp, edge) for entry in capacitance.conditions("tt")
             for edge, e in (("rise", -1.0), ("fall", 1.0))]
    table[0] = figure(-2.5, 1.05, COLD)
    capacitance.print_figures(judge(table))
    printed = dict(line.split(" = ", 1) for line in capsys.readouterr().out.splitlines())
    assert float(printed["worst_pct"]) == pytest.approx(2.5)
    assert float(printed["cold_hot_pts"]) == pytest.approx(1.5)
    assert printed["cold_hot_point"].startswith(f"{INVERTER} A (to Y) rise at 1.05 V, e -2.500 %")


def test_table_read_back_and_a_garbled_row(tmp_path):
    table = full_table()
    path = capacitance.write_table(tmp_path / "tt.csv", table, "postcorner capacitance tt test")
    assert path.read_text().startswith("# Generated by postcorner capacitance in the run "
                                       "'postcorner capacitance tt test'")
    back = capacitance.read_table(path)
    assert sorted(f.key + (f.vdd, f.temp) for f in back) == sorted(f.key + (f.vdd, f.temp)
                                                                  for f in table)
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:3] + [lines[3].replace(",4.000000,", ",4.0x,", 1)]) + "\n")
    with pytest.raises(CapacitanceError, match=r"tt.csv:4: unparsed line"):
        capacitance.read_table(path)


# ---- Figures of the first cards --------------------------------------------

def test_first_cards_fail_both_rows():
    figures = capacitance.read_table(FIRST)
    check_complete(figures, [inverter()], capacitance.conditions("tt"))
    verdict = judge(figures)
    assert not passes(verdict.worst_pct, "capacitance_worst"), verdict.worst_pct
    assert not passes(verdict.cold_hot_pts, "capacitance_cold_hot"), verdict.cold_hot_pts
    assert verdict.worst.error < 0 and (verdict.worst.vdd, verdict.worst.temp) == (1.05, COLD)


def test_first_cards_file_names_its_generator():
    head = [line for line in FIRST.read_text().splitlines() if line.startswith("#")]
    assert "python -m postcorner capacitance --corner tt" in head[0]
    assert any("figures of the first cards" in line for line in head)


# ---- Failures of the step --------------------------------------------------

@pytest.fixture
def step_folders(tmp_path, monkeypatch):
    monkeypatch.setattr(runner, "RUNS", tmp_path / "runs")
    monkeypatch.setattr(spice, "CACHE", tmp_path / "cache")
    monkeypatch.setattr(capacitance, "REPORT", tmp_path / "reports" / "capacitance.md")
    monkeypatch.setattr(capacitance, "TABLES", tmp_path / "capacitance")
    return monkeypatch


def test_step_without_cards_exits_non_zero(tmp_path, step_folders, capsys):
    step_folders.setattr(cards, "BUILT", tmp_path / "cards")
    assert main(["capacitance", "--corner", "tt", "-j", "1"]) == 1
    printed = capsys.readouterr()
    assert f"no cards in {tmp_path / 'cards' / 'tt'}" in printed.err.strip().splitlines()[-1]
    assert "worst_pct" not in printed.out and "cold_hot_pts" not in printed.out


@pytest.mark.parametrize("output, status, message", [
    (None, "0", r"tt_n40C_1v05_card\.dat was not written"),
    (CASES / "validation_garbled.dat", "0", r"tt_n40C_1v05_card\.dat:3: unparsed line"),
    (CASES / "validation_garbled.dat", "1", r"tt_n40C_1v05_card\.sp: ngspice exited 1"),
])
def test_failed_or_unparsed_run_exits_non_zero(tmp_path, step_folders, capsys, output, status,
                                               message):
    spice.ngspice_version()
    folder = tmp_path / "bin"
    folder.mkdir()
    (folder / "ngspice").symlink_to(CASES / "fake_ngspice")
    step_folders.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")
    if output:
        step_folders.setenv("FAKE_OUTPUT", str(output))
    step_folders.setenv("FAKE_EXIT", status)
    assert main(["capacitance", "--corner", "tt", "-j", "1"]) == 1
    printed = capsys.readouterr()
    last = printed.err.strip().splitlines()[-1]
    assert last.startswith("postcorner capacitance: ") and "Traceback" not in printed.err
    assert re.search(message, last), last
    assert printed.out == ""


# ---- Hand integral of the kit side -----------------------------------------

HAND_DECK = """* postcorner hand integral of the input charge
.option scale=1.0u
.temp {temp}
{models}
{netlist}
vpwr vpwr 0 {vdd}
vgnd vgnd 0 0
vin a 0 pwl(0 0 {start} 0 {end} {vdd})
{instance}
cload y 0 {load}
.control
set wr_singlescale
set wr_vecnames
tran {step} {stop} 0 {step}
wrdata hand.dat i(vin)
.endc
.end
"""


def test_kit_side_matches_a_hand_integral(tmp_path, monkeypatch):
    # inv_2 with the kit's models, pin A rising over the bench's ramp into the
    # bench's load, run with ngspice's default integration
    monkeypatch.setattr(spice, "CACHE", tmp_path / "cache")
    entry = {where.name: where for where in capacitance.conditions("tt")}[HAND_NAME]
    levels = configuration.thresholds(entry)
    cell = logic.cell(INVERTER)
    models = sweep.kit_models("tt")
    bench = benches.Bench(cell, entry, models, levels)
    found = capacitance._job(([bench], "step"), tmp_path)[0]
    step = {(pin, state.when, edge): farads for pin, _, state, edge, farads in found}

    full = benches.PINCAP_SLEW / (levels["slew_upper_threshold_pct_rise"]
                                  - levels["slew_lower_threshold_pct_rise"])
    end = HAND_START + full
    stop = end + benches.SETTLE * benches.PINCAP_SLEW
    nodes = {"A": "a", "VGND": "vgnd", "VNB": "vgnd", "VPB": "vpwr", "VPWR": "vpwr", "Y": "y"}
    instance = f"x1 {' '.join(nodes[port] for port in cell.ports)} {INVERTER}"
    deck = HAND_DECK.format(temp=entry.temp, models=models, netlist=cell.netlist, vdd=entry.vdd,
                            start=HAND_START, end=end, instance=instance,
                            load=benches.PINCAP_LOAD, step=HAND_STEP, stop=stop)
    results = spice.run(deck, tmp_path / "hand", {"hand.dat": None}, "hand", cache=False)
    _, data = results["hand.dat"]
    time, current = data[:, 0], data[:, 1]
    edge = time >= HAND_START
    farads = abs(np.trapezoid(current[edge], time[edge])) / entry.vdd
    assert farads == pytest.approx(step[("A", "1", "rise")], rel=HAND_MATCH)
    # the standing current after the edge carries no charge worth counting
    assert abs(current[-1]) * (stop - end) < 1e-3 * farads * entry.vdd
