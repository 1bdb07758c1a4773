# ----------------------------------------------------------------------------
# test_liberty.py  Characterisation tables into Liberty text
# ----------------------------------------------------------------------------

import gzip
import itertools
import json
import re

import numpy as np
import pytest

from postcorner import configuration, liberty, logic
from postcorner.characterise import write_table
from postcorner.configuration import COLUMNS
from postcorner.liberty import LibertyError
from postcorner.logic import EDGES, Cell, Function

INVERTER   = "sky130_fd_sc_hd__inv_2"
CORNER     = "tt_025C_1v80"
SLEWS      = (5e-12, 100e-12, 1.5e-9)
LOADS      = (0.5e-15, 10e-15, 200e-15)
AREA       = 3.7536


def synthetic(name, inputs, functions):
    ports = (*inputs, "VGND", "VNB", "VPB", "VPWR", *functions)
    return Cell(name, ports, tuple(inputs),
                tuple((pin, Function(text)) for pin, text in functions.items()), "")


def rows_of(cell, scale=None):
    """Table rows with made-up but smooth figures; scale maps a state to a delay factor."""
    rows = []
    for arc in cell.arcs:
        for state, edge in itertools.product(arc.states, EDGES):
            factor = (scale or {}).get(state.when, 1.0)
            for slew, load in itertools.product(SLEWS, LOADS):
                delay = factor * (10e-12 + 0.3 * slew + 4e3 * load)
                rows.append(("delay", arc.pin, arc.related, state.when, edge, slew, load, delay, "grid"))
                rows.append(("transition", arc.pin, arc.related, state.when, edge, slew, load,
                             5e-12 + 0.1 * slew + 5e3 * load, "grid"))
    for pin, edge in itertools.product(cell.inputs, EDGES):
        rows.append(("capacitance", pin, cell.outputs[0], "1", edge, 1.5e-9, 0.5e-15, 2e-15, "grid"))
    return rows


def library(cell, rows, path):
    write_table(path, rows)
    corner = configuration.corner(CORNER)
    levels = {key: 0.5 if "input" in key or "output" in key else 0.2 if "lower" in key else 0.8
              for key in liberty.kit.THRESHOLDS}
    group = liberty.cell_group(cell, path, liberty.read_table(path), AREA)
    return liberty.library_text(corner, levels, [".lib models.spice tt"], [group])


def write_garbled(path, line):
    with gzip.open(path, "wt") as handle:
        handle.write(",".join(COLUMNS) + "\n")
        handle.write("delay,Y,A,1,rise,5e-12,5e-16,1e-11,grid\n")
        handle.write(line + "\n")


# ---- Inputs ----------------------------------------------------------------

def test_missing_table_fails(tmp_path):
    with pytest.raises(LibertyError, match="does not exist"):
        liberty.read_table(tmp_path / f"{INVERTER}.csv.gz")


def test_run_without_characterisation_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(configuration, "CHAR", tmp_path / "char")
    monkeypatch.setattr(liberty, "LIB", tmp_path / "lib")
    with pytest.raises(LibertyError, match=f"{INVERTER}.json does not exist"):
        liberty.run(CORNER, [INVERTER])


# ---- Cells that characterise could not serve ---------------------------------

def characterised(tmp_path, monkeypatch, function=None, error=None):
    """Made-up tables and record of inv_2 at CORNER, with its error file where
    given, and an earlier library; returns the library path."""
    monkeypatch.setattr(configuration, "CHAR", tmp_path / "char")
    monkeypatch.setattr(liberty, "LIB", tmp_path / "lib")
    levels = {key: 0.5 for key in liberty.kit.THRESHOLDS}
    monkeypatch.setattr(configuration, "thresholds", lambda corner: levels)
    (tmp_path / "char" / CORNER).mkdir(parents=True)
    write_table(configuration.table_path(CORNER, INVERTER), rows_of(logic.cell(INVERTER)))
    checked = {"result": "pass", "text": {"Y": "(!A)"}} if function is None else function
    configuration.record_path(CORNER, INVERTER).write_text(json.dumps({
        "cell": INVERTER, "corner": CORNER, "vdd": 1.8, "temp": 25, "function": checked,
        "thresholds": levels, "models": ".include cards"}))
    if error:
        configuration.error_path(CORNER, INVERTER).write_text(error)
    library = liberty.library_path(CORNER)
    library.parent.mkdir(parents=True)
    library.write_text("earlier library\n")
    return library


def test_tables_checked_against_the_cell_function_are_written(tmp_path, monkeypatch):
    library = characterised(tmp_path, monkeypatch)
    assert liberty.run(CORNER, [INVERTER]) == library
    assert f"cell ({INVERTER})" in library.read_text()


def test_cell_with_an_error_file_stops_and_keeps_the_library(tmp_path, monkeypatch):
    library = characterised(tmp_path, monkeypatch, error=(
        f"{INVERTER} at {CORNER} fails its function check: Y is 0.900 V (mid-rail) at A=1\n"))
    with pytest.raises(LibertyError, match=r"inv_2\.error: .* fails its function check: Y is "
                                           r"0\.900 V \(mid-rail\) at A=1; characterise the cell"):
        liberty.run(CORNER, [INVERTER])
    assert library.read_text() == "earlier library\n"


def test_cell_with_an_empty_error_file_stops(tmp_path, monkeypatch):
    characterised(tmp_path, monkeypatch, error="\n")
    with pytest.raises(LibertyError, match="inv_2.error: no reason given"):
        liberty.run(CORNER, [INVERTER])


def left_out_file(tmp_path, arc, corner):
    text = configuration.CELLS.read_text().split("# ---- Left-out items")[0]
    path = tmp_path / "cells.toml"
    path.write_text(text + f'''[[left_out]]
cell   = "{INVERTER}"
arc    = "{arc}"
corner = "{corner}"
error  = "rise delay 3.07 ps (7.4 %) fast"
run    = "postcorner validate tt 2000-01-01T00:00Z at commit 0000000"
''')
    return path


@pytest.mark.parametrize("arc, corner", [("all", CORNER), ("all", "all")])
def test_cell_with_an_error_file_left_out_whole_is_not_written(tmp_path, monkeypatch, arc,
                                                                 corner):
    library = characterised(tmp_path, monkeypatch, error="fails its function check\n")
    monkeypatch.setattr(configuration, "CELLS", left_out_file(tmp_path, arc, corner))
    assert liberty.run(CORNER, [INVERTER]) == library
    assert "cell (" not in library.read_text()


def test_an_arc_item_excuses_no_error_file_and_no_missing_table(tmp_path, monkeypatch):
    characterised(tmp_path, monkeypatch, error="fails its function check\n")
    monkeypatch.setattr(configuration, "CELLS", left_out_file(tmp_path, "A->Y", CORNER))
    with pytest.raises(LibertyError, match="inv_2.error"):
        liberty.run(CORNER, [INVERTER])
    configuration.error_path(CORNER, INVERTER).unlink()
    configuration.table_path(CORNER, INVERTER).unlink()
    configuration.record_path(CORNER, INVERTER).unlink()
    with pytest.raises(LibertyError, match="inv_2.json does not exist"):
        liberty.run(CORNER, [INVERTER])


@pytest.mark.parametrize("function, shown", [
    ({"result": "pass", "text": {"Y": "(A)"}}, "checked against Y = \\(A\\)"),
    ({"result": "pass", "text": {"Y": "1"}}, "checked against Y = 1,"),
    ({"result": "pass", "text": {"Y": "!A"}}, "checked against Y = !A,"),
    ({"result": "pass", "text": {"Y": "(!A)", "Z": "(A)"}}, "checked against Y = \\(!A\\), Z"),
    ({"result": "pass"}, "checked against no function text"),
    ({"result": "pass", "text": "(!A)"}, "checked against no function text"),
    ({"result": "pass", "text": {}}, "checked against no function text"),
])
def test_tables_checked_against_another_function_are_refused(tmp_path, monkeypatch, function,
                                                             shown):
    library = characterised(tmp_path, monkeypatch, function=function)
    with pytest.raises(LibertyError, match=f"inv_2.json was {shown}.* gives Y = \\(!A\\)"):
        liberty.run(CORNER, [INVERTER])
    assert library.read_text() == "earlier library\n"


@pytest.mark.parametrize("line, message", [
    ("delay,Y,A,1,rise,5e-12,abc,1e-11,grid", "load 'abc' is not a number"),
    ("delay,Y,A,1,rise,5e-12,5e-16", "7 fields, expected 9"),
    ("delay,Y,A,1,upward,5e-12,5e-16,1e-11,grid", "edge 'upward'"),
    ("delay,Y,A,1,rise,5e-12,5e-16,nan,grid", "value is not finite"),
])
def test_garbled_line_fails(tmp_path, line, message):
    path = tmp_path / f"{INVERTER}.csv.gz"
    write_garbled(path, line)
    with pytest.raises(LibertyError, match=re.escape(f"{path}:3: {message}")):
        liberty.read_table(path)


def test_truncated_file_fails(tmp_path):
    path = tmp_path / f"{INVERTER}.csv.gz"
    write_garbled(path, "delay,Y,A,1,rise,5e-12,5e-16,1e-11,grid")
    path.write_bytes(path.read_bytes()[:-12])
    with pytest.raises(LibertyError, match="unreadable"):
        liberty.read_table(path)


def test_incomplete_grid_fails(tmp_path):
    cell = synthetic(INVERTER, ["A"], {"Y": "(!A)"})
    rows = rows_of(cell)
    del rows[7]
    with pytest.raises(LibertyError, match="lacks 1 of its 9 grid points"):
        library(cell, rows, tmp_path / "inv.csv.gz")


@pytest.mark.parametrize("factor", [1.0, 900.0])
def test_grid_point_given_twice_fails(tmp_path, factor):
    cell = synthetic(INVERTER, ["A"], {"Y": "(!A)"})
    rows = rows_of(cell)
    twice = rows[7][:7] + (rows[7][7] * factor, "grid")
    with pytest.raises(LibertyError, match="is given twice"):
        library(cell, rows + [twice], tmp_path / "inv.csv.gz")


# ---- Text ------------------------------------------------------------------

def test_inverter_text(tmp_path):
    cell = synthetic(INVERTER, ["A"], {"Y": "(!A)"})
    text = library(cell, rows_of(cell), tmp_path / "inv.csv.gz")
    for line in ("library (postcorner_tt_025C_1v80) {", 'time_unit : "1ns";', "capacitive_load_unit (1, pf);",
                 "nom_voltage : 1.8;", "nom_temperature : 25;", "slew_upper_threshold_pct_fall : 80;",
                 "operating_conditions (tt_025C_1v80) {", "area : 3.7536;", "pg_type : primary_ground;",
                 "pg_type : nwell;", 'function : "(!A)";', "timing_sense : negative_unate;",
                 "related_pin : A;", "max_transition : 1.5;", "capacitance : 0.002;",
                 "max_capacitance : 0.2;", "Generated by postcorner liberty", ".lib models.spice tt"):
        assert line in text
    assert 'index_1 ("0.005, 0.1, 1.5");' in text
    assert "leakage_power (" not in text and "internal_power" not in text
    assert text.count("timing () {") == 1 and "when" not in text


def test_slowest_state_without_when(tmp_path):
    cell = synthetic("sky130_fd_sc_hd__a21oi_2", ["A1", "A2", "B1"], {"Y": "!((A1 & A2) | B1)"})
    scale = {"!A1&!A2": 1.0, "!A1&A2": 1.5, "A1&!A2": 1.2}
    path = tmp_path / "a21oi.csv.gz"
    write_table(path, rows_of(cell, scale))
    table = liberty.Arc(path, next(arc for arc in cell.arcs if arc.related == "B1"), liberty.read_table(path))
    (sense, when, edges), = table.groups()
    assert (sense, when) == ("negative_unate", None)
    expected = 1.5 * (10e-12 + 0.3 * SLEWS[1] + 4e3 * LOADS[2])
    assert edges["rise"][0][1, 2] == pytest.approx(expected)


def test_two_senses_get_when(tmp_path):
    cell = synthetic("sky130_fd_sc_hd__xor2_1", ["A", "B"], {"X": "(A ^ B)"})
    text = library(cell, rows_of(cell), tmp_path / "xor.csv.gz")
    assert 'when : "(!B)";' in text and 'when : "(B)";' in text
    assert text.count("timing_sense : positive_unate;") == 2
    assert text.count("timing_sense : negative_unate;") == 2


def test_numbers_in_units(tmp_path):
    cell = synthetic(INVERTER, ["A"], {"Y": "(!A)"})
    text = library(cell, rows_of(cell), tmp_path / "inv.csv.gz")
    block = re.search(r"cell_rise \(inv_2_A_Y\) \{.*?values\((.*?)\);", text, re.S).group(1)
    first = float(block.split('"')[1].split(",")[0])
    assert first == pytest.approx((10e-12 + 0.3 * SLEWS[0] + 4e3 * LOADS[0]) / 1e-9)
    assert np.isclose(float(re.search(r"rise_capacitance : ([\d.e-]+);", text).group(1)), 0.002)
