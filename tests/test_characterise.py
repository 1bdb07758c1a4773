# ----------------------------------------------------------------------------
# test_characterise.py  Tables, refinement, function check and pin capacitance
# ----------------------------------------------------------------------------

import math
from pathlib import Path

import numpy as np
import pytest

from postcorner import benches, configuration, kit, logic, spice
from postcorner.benches import search_load
from postcorner.configuration import CharacteriseError
from postcorner.grid import (AXIS_POINTS, LOAD_MIN, SLEW_MAX, SLEW_MIN, axis, bilinear, envelope,
                             insert, midpoints, missed, misses, slowest)
from postcorner.logic import Cell, Function, State, arcs, function_errors
from postcorner.waveform import edge_figures

CASES      = Path(__file__).parent / "cases"
INVERTER   = "sky130_fd_sc_hd__inv_2"
CORNER     = "tt_025C_1v80"
FREQUENCY  = 1e6
BIAS_STEP  = 0.01



def synthetic(name, inputs, functions):
    ports = (*inputs, "VGND", "VNB", "VPB", "VPWR", *functions)
    return Cell(name, ports, tuple(inputs),
                tuple((pin, Function(text)) for pin, text in functions.items()), "")


# ---- Configuration ---------------------------------------------------------

def test_built_corners_and_cells():
    assert configuration.corner_names("tt") == ["tt_025C_1v80", "tt_100C_1v80"]
    assert configuration.corner_names("tt", ["tt_n40C_1v28"]) == ["tt_n40C_1v28"]
    with pytest.raises(CharacteriseError, match="unknown corner"):
        configuration.corner_names("tt", ["tt_025C_1v60"])
    assert configuration.cells() == [INVERTER]
    with pytest.raises(CharacteriseError, match="unknown cell"):
        configuration.cells(["sky130_fd_sc_hd__inv_3"])
    unshipped = configuration.corner("tt_100C_1v40")
    assert (unshipped.shipped, unshipped.built, unshipped.threshold_source) == (False, False, CORNER)


# ---- Functions and arcs ----------------------------------------------------

def test_function_precedence():
    xor_first = Function("A ^ B & C")
    assert xor_first({"A": 1, "B": 0, "C": 0}) == 0
    assert xor_first({"A": 1, "B": 0, "C": 1}) == 1
    juxtaposed = Function("!A B + C'")
    assert juxtaposed({"A": 0, "B": 1, "C": 1}) == 1
    assert juxtaposed({"A": 1, "B": 1, "C": 1}) == 0
    assert juxtaposed({"A": 1, "B": 0, "C": 0}) == 1
    assert Function("!((A1 | A2) & B1 & C1)").names == ("A1", "A2", "B1", "C1")


def test_function_unbalanced():
    with pytest.raises(CharacteriseError, match="parentheses"):
        Function("!(A & B")


def test_arc_states_and_senses():
    xor = synthetic("xor", ["A", "B"], {"X": "(A ^ B)"})
    first = arcs(xor)[0]
    assert (first.related, first.pin) == ("A", "X")
    assert [state.sense for state in first.states] == ["positive_unate", "negative_unate"]
    assert [state.when for state in first.states] == ["!B", "B"]
    a21oi = synthetic("a21oi", ["A1", "A2", "B1"], {"Y": "!((A1 & A2) | B1)"})
    side = next(arc for arc in arcs(a21oi) if arc.related == "B1")
    assert [state.when for state in side.states] == ["!A1&!A2", "!A1&A2", "A1&!A2"]
    assert {state.sense for state in side.states} == {"negative_unate"}
    inverter = synthetic(INVERTER, ["A"], {"Y": "(!A)"})
    assert arcs(inverter)[0].states == (State((), "negative_unate"),)


# ---- Interpolation and refinement ------------------------------------------

SLEWS = [1.0, 2.0, 4.0]
LOADS = [10.0, 20.0, 40.0]
TABLE = np.array([[1.0, 2.0, 7.0],
                  [3.0, 5.0, 11.0],
                  [4.0, 9.0, 13.0]])


def test_bilinear_inside_first_cell():
    # (1.5, 12.5) is a quarter along load and halfway along slew in cell (0, 0)
    low = 1.0 + 0.25 * (2.0 - 1.0)
    high = 3.0 + 0.25 * (5.0 - 3.0)
    assert bilinear(SLEWS, LOADS, TABLE, 1.5, 12.5) == pytest.approx(low + 0.5 * (high - low))


def test_bilinear_in_last_interval():
    # (3.0, 35.0) lies in the last interval of both axes, at 0.5 and 0.75
    low = 5.0 + 0.75 * (11.0 - 5.0)
    high = 9.0 + 0.75 * (13.0 - 9.0)
    assert bilinear(SLEWS, LOADS, TABLE, 3.0, 35.0) == pytest.approx(low + 0.5 * (high - low))


def test_bilinear_on_points_and_edges():
    for i, j in np.ndindex(TABLE.shape):
        assert bilinear(SLEWS, LOADS, TABLE, SLEWS[i], LOADS[j]) == pytest.approx(TABLE[i, j])


def test_refinement_rule_around_one_percent():
    value = 100e-12
    assert misses(value, value * 1.0101)
    assert not misses(value, value * 1.0099)
    assert misses(-value, -value * 1.0101)
    assert not misses(0.0, 0.39e-12)


def _centred(grid, offset):
    """Centre table whose values lie offset (a fraction) off the interpolation."""
    slews, loads = [100e-12, 300e-12], [1e-15, 5e-15]
    guess = bilinear(slews, loads, grid, midpoints(slews)[0], midpoints(loads)[0])
    return slews, loads, np.array([[guess / (1 + offset)]])


def test_missed_cell_just_past_and_short():
    grid = np.array([[50e-12, 90e-12], [70e-12, 130e-12]])
    slews, loads, centre = _centred(grid, 0.0101)
    found = missed(slews, loads, [(grid, centre)])
    assert len(found) == 1 and found[0][:3] == (pytest.approx(1.01, rel=1e-3), 0, 0)
    slews, loads, centre = _centred(grid, 0.0099)
    assert missed(slews, loads, [(grid, centre)]) == []


def test_insert_keeps_the_axis_limit():
    slews = axis(SLEW_MIN, SLEW_MAX)
    loads = axis(LOAD_MIN, 8e-15)
    cells = [(2.0, i, j, (2.0, 2.0), 0.0, 1.0) for i in range(7) for j in range(7)]
    shared, _ = insert(slews, loads, cells, rounds_left=4)
    assert len(shared) == 8 + 2
    whole, _ = insert(slews, loads, cells, rounds_left=1)
    assert len(whole) == 15
    assert len(insert(whole + [2e-9], loads, cells)[0]) == AXIS_POINTS


# ---- Slowest state ---------------------------------------------------------

def test_slowest_unequal_both_orders():
    fast, slow = np.array([10.0, 30.0]), np.array([20.0, 25.0])
    assert list(slowest([fast, slow])) == [1, 0]
    assert list(slowest([slow, fast])) == [0, 1]


def test_slowest_tie_takes_first():
    assert list(slowest([np.array([5.0, 7.0]), np.array([5.0, 7.0])])) == [0, 0]


def test_envelope_keeps_slew_of_slowest_state():
    delays = [np.array([1.0, 4.0]), np.array([2.0, 3.0])]
    slews = [np.array([10.0, 40.0]), np.array([20.0, 30.0])]
    delay, slope = envelope(delays, slews)
    assert list(delay) == [2.0, 4.0] and list(slope) == [20.0, 40.0]


# ---- Measurements ----------------------------------------------------------

LEVELS = {key: value for key, value in zip(kit.THRESHOLDS, (0.5, 0.5, 0.5, 0.5, 0.2, 0.2, 0.8, 0.8))}


def test_edge_figures_of_a_ramp():
    time = np.linspace(0, 10e-9, 1001)
    volts = np.clip((time - 2e-9) / 1e-9, 0, 1) * 1.8
    delay, slope = edge_figures(time, volts, 1.5e-9, 1.0e-9, 1.8, "rise", LEVELS)
    assert delay == pytest.approx(1.0e-9)
    assert slope == pytest.approx(0.6e-9)


def test_edge_figures_unfinished_and_wrong_start():
    time = np.linspace(0, 10e-9, 1001)
    slow = np.clip((time - 2e-9) / 20e-9, 0, 1) * 1.8
    assert edge_figures(time, slow, 1.5e-9, 1.0e-9, 1.8, "rise", LEVELS) is None
    with pytest.raises(CharacteriseError, match="away from the high rail"):
        edge_figures(time, slow, 1.5e-9, 1.0e-9, 1.8, "fall", LEVELS)


def test_function_check_mid_rail_fails():
    functions = {"Y": Function("(!A)")}
    good = [({"A": 0}, "Y", 1.79), ({"A": 1}, "Y", 0.01)]
    assert function_errors(functions, good, 1.8) == []
    middle = [({"A": 0}, "Y", 1.79), ({"A": 1}, "Y", 0.93)]
    errors = function_errors(functions, middle, 1.8)
    assert len(errors) == 1 and "mid-rail" in errors[0] and "A=1" in errors[0]
    inverted = [({"A": 0}, "Y", 0.01), ({"A": 1}, "Y", 1.79)]
    assert len(function_errors(functions, inverted, 1.8)) == 2


def test_header_without_thresholds_fails():
    corner = configuration.corner(CORNER)
    with pytest.raises(kit.KitError, match="input_threshold_pct_rise"):
        configuration.thresholds(corner, CASES / "no_thresholds.lib")
    levels = configuration.thresholds(corner, CASES / "thresholds.lib")
    assert levels["slew_lower_threshold_pct_rise"] == pytest.approx(0.1)
    assert levels["slew_upper_threshold_pct_fall"] == pytest.approx(0.7)


# ---- Load axis -------------------------------------------------------------

def test_load_search_finds_the_target():
    def measure(loads, span):
        return [20e-12 + 5e3 * load for load in loads]

    load, seen = search_load(measure)
    assert 20e-12 + 5e3 * load == pytest.approx(SLEW_MAX, rel=benches.SEARCH_TOLERANCE)
    rungs = math.floor(math.log(benches.SEARCH_LIMIT / LOAD_MIN)
                       / math.log(benches.SEARCH_RATIO) + 1e-9) + 1
    assert rungs < len(seen) <= rungs + benches.SEARCH_STEPS


def test_load_search_below_the_axis():
    load, _ = search_load(lambda loads, span: [3e-9 + 1e6 * load for load in loads])
    assert load == LOAD_MIN


def test_load_search_never_reaching_fails():
    def measure(loads, span):
        return [1e-9 * load / (load + 1e-13) for load in loads]

    with pytest.raises(CharacteriseError, match="never 1.5 ns"):
        search_load(measure)


def test_load_search_waits_for_unfinished_outputs():
    spans = []

    def measure(loads, span):
        spans.append(span)
        return [slew if 20 * slew < span else math.nan for slew in (5e3 * load for load in loads)]

    load, _ = search_load(measure)
    assert spans[1] == spans[0] * benches.STOP_GROWTH
    assert 5e3 * load == pytest.approx(SLEW_MAX, rel=benches.SEARCH_TOLERANCE)


# ---- Pin capacitance against AC --------------------------------------------

AC_DECK = """* postcorner pin capacitance by AC
.option scale=1.0u
.temp {temp}
{models}
{netlist}
vpwr vpwr 0 {vdd}
vgnd vgnd 0 0
{circuit}
.control
set wr_singlescale
set wr_vecnames
ac lin 1 {frequency} {frequency}
wrdata ac.dat {vectors}
.endc
.end
"""


def test_pin_capacitance_matches_ac(tmp_path):
    # The mean AC capacitance over the swing is the charge between the two
    # DC states, which the slow ramp also draws.
    from postcorner import sweep
    corner = configuration.corner(CORNER)
    bench = benches.Bench(logic.cell(INVERTER), corner, sweep.kit_models("tt"),
                          configuration.thresholds(corner))
    found = benches.pin_capacitance(bench, tmp_path / "ramp")
    ramp = {edge: farads for _, _, _, edge, farads in found}

    bias = np.round(np.arange(0, corner.vdd + BIAS_STEP / 2, BIAS_STEP), 6)
    circuit = []
    for k, volts in enumerate(bias):
        circuit += [f"vi{k} i{k} 0 dc {volts:g} ac 1", bench.instance(k, {}, moving="A"),
                    *bench.loads(k, "Y", benches.PINCAP_LOAD)]
    deck = AC_DECK.format(temp=corner.temp, models=bench.models, netlist=bench.cell.netlist,
                          vdd=corner.vdd, circuit="\n".join(circuit), frequency=FREQUENCY,
                          vectors=" ".join(f"i(vi{k})" for k in range(len(bias))))
    results = spice.run(deck, tmp_path / "ac", {"ac.dat": np.array([[FREQUENCY]])}, "ac", cache=False)
    _, data = results["ac.dat"]
    farads = -data[0, 2::2] / (2 * math.pi * FREQUENCY)
    mean = np.sum((farads[1:] + farads[:-1]) / 2 * np.diff(bias)) / corner.vdd
    for edge in logic.EDGES:
        assert ramp[edge] == pytest.approx(mean, rel=0.03)
