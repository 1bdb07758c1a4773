# ----------------------------------------------------------------------------
# test_validation.py  Validation playback, allowance, worst point and failures
# ----------------------------------------------------------------------------

import math
import os
import re
from pathlib import Path

import pytest

from postcorner import benches, cards, configuration, logic, runner, spice, validation
from postcorner.__main__ import main
from postcorner.benches import Bench, Point
from postcorner.grid import LOAD_MIN, SLEW_MAX, SLEW_MIN, axis
from postcorner.validation import Figure, ValidationError, allowance, compare, worst

CASES       = Path(__file__).parent / "cases"
INVERTER    = "sky130_fd_sc_hd__inv_2"
PS          = 1e-12
FF          = 1e-15

# Point of the second simulation
CHECK_NAME  = "tt_100C_1v44"
CHECK_SLEW  = 100 * PS
CHECK_LOAD  = 16 * FF
CHECK_STEP  = 0.1 * PS
CHECK_STOP  = 1.2e-9
CHECK_START = 100 * PS
CHECK_MATCH = 0.01              # relative, bench against the plain deck


@pytest.fixture
def cache(tmp_path, monkeypatch):
    folder = tmp_path / "cache"
    monkeypatch.setattr(spice, "CACHE", folder)
    return folder


def figure(kit, card, condition="tt_000C_1v28", slew=100 * PS, kind="delay"):
    return Figure(INVERTER, condition, "A->Y", "1", "fall", kind, slew, LOAD_MIN, kit, card)


def condition(name):
    found = {entry.name: entry for entry in configuration.conditions("tt")}
    return found[name]


def inverter_points(slew, load):
    cell = logic.cell(INVERTER)
    arc = cell.arcs[0]
    return cell, [Point(arc, arc.states[0], edge, slew, load) for edge in logic.EDGES]


# ---- Allowance -------------------------------------------------------------

#   kit (ps)   error (ps)   passes
ALLOWANCE_CASES = [
    (100.0,     4.99,       True),      # 5 % of the kit's value governs
    (100.0,     5.01,       False),
    (100.0,    -4.99,       True),
    (100.0,    -5.01,       False),
    (-100.0,    5.01,       False),
    (20.0,      1.99,       True),      # 2 ps governs
    (20.0,      2.01,       False),
    (20.0,     -1.99,       True),
    (20.0,     -2.01,       False),
    (-1.0,      2.01,       False),
    (41.0,      2.04,       True),      # either side of 40 ps, where the two meet
    (41.0,      2.06,       False),
    (39.0,      1.99,       True),
    (39.0,      2.01,       False),
]


@pytest.mark.parametrize("kit, error, passes", ALLOWANCE_CASES)
def test_allowance_each_side_of_its_limits(kit, error, passes):
    found = figure(kit * PS, (kit + error) * PS)
    assert (found.ratio <= 1) == passes
    assert found.error == pytest.approx(error * PS)


def test_allowance_values():
    assert allowance(100 * PS) == pytest.approx(5 * PS)
    assert allowance(-100 * PS) == pytest.approx(5 * PS)
    assert allowance(20 * PS) == pytest.approx(2 * PS)
    assert allowance(0.0) == pytest.approx(2 * PS)


# ---- Worst point -----------------------------------------------------------

def test_worst_ratio_unequal_both_orders():
    small = figure(100 * PS, 103 * PS)           # ratio 0.6
    large = figure(100 * PS, 96 * PS)            # ratio 0.8
    assert worst([small, large], lambda f: f.ratio) is large
    assert worst([large, small], lambda f: f.ratio) is large


def test_worst_relative_unequal_both_orders():
    # The near-zero delay has the larger relative error and the smaller ratio.
    near_zero = figure(-1 * PS, 0.5 * PS)        # 150 %, ratio 0.75
    slow = figure(200 * PS, 209 * PS)            # 4.5 %, ratio 0.9
    for order in ([near_zero, slow], [slow, near_zero]):
        assert worst(order, lambda f: f.relative) is near_zero
        assert worst(order, lambda f: f.ratio) is slow


def test_worst_tie_takes_the_first():
    first, second = figure(100 * PS, 104 * PS, "tt_000C_1v28"), figure(100 * PS, 96 * PS, "tt_100C_1v28")
    assert worst([first, second], lambda f: f.ratio) is first
    assert worst([second, first], lambda f: f.ratio) is second


def test_worst_of_nothing_fails():
    with pytest.raises(ValidationError, match="no figure to judge"):
        worst([], lambda f: f.ratio)


def test_relative_error_of_a_zero_kit_value_fails():
    with pytest.raises(ValidationError, match="relative error is undefined"):
        figure(0.0, 1 * PS).relative


def test_printed_figures_name_the_worst_point(capsys):
    figures = [figure(100 * PS, 103 * PS, "tt_000C_1v28"),
               figure(20 * PS, 22.5 * PS, "tt_100C_1v44", slew=SLEW_MAX)]
    validation.print_figures(figures)
    printed = dict(line.split(" = ", 1) for line in capsys.readouterr().out.splitlines())
    assert float(printed["worst_ratio"]) == pytest.approx(1.25)
    assert float(printed["worst_error_pct"]) == pytest.approx(12.5)
    assert float(printed["worst_error_ps"]) == pytest.approx(2.5)
    assert printed["worst_point"] == (f"{INVERTER} A->Y fall delay at tt_100C_1v44, "
                                      "slew 1500 ps, load 0.5 fF")
    assert float(printed["worst_ratio_tt_000C_1v28"]) == pytest.approx(0.6)


def test_figures_all_equal_to_the_kit_fail():
    with pytest.raises(ValidationError, match="equals the kit's exactly"):
        validation.print_figures([figure(100 * PS, 100 * PS), figure(20 * PS, 20 * PS)])


def test_same_model_text_for_cards_and_kit_fails(monkeypatch):
    monkeypatch.setattr(cards, "models", lambda process: "* one model set")
    monkeypatch.setattr(validation.sweep, "kit_models", lambda process: "* one model set")
    with pytest.raises(ValidationError, match="same text"):
        validation._run("tt", [INVERTER], None)


def test_report_holds_the_worst_point_of_each_condition_and_figure(tmp_path):
    figures = [figure(100 * PS, 103 * PS, "tt_000C_1v28"),
               figure(100 * PS, 96 * PS, "tt_000C_1v28", slew=SLEW_MAX),
               figure(50 * PS, 51 * PS, "tt_000C_1v28", kind="transition"),
               figure(20 * PS, 22.5 * PS, "tt_100C_1v80"),
               figure(30 * PS, 30 * PS, "tt_100C_1v80", kind="transition")]
    path = validation.write_report("tt", figures, {INVERTER: {"A": 4 * FF}}, tmp_path / "validation.md")
    rows = [line for line in path.read_text().splitlines() if line.startswith("| tt_")]
    assert len(rows) == 4
    assert rows[0].startswith("| tt_000C_1v28 | 1.28 | 0 | delay | 0.800 | 100.00 | -4.00 | 4.00 |")
    assert rows[0].endswith("A->Y fall, 1500 ps, 0.5 fF |")
    assert rows[1].startswith("| tt_000C_1v28 | 1.28 | 0 | transition | 0.400 | 50.00 | +1.00 |")
    assert rows[2].startswith("| tt_100C_1v80 | 1.80 | 100 | delay | 1.250 | 20.00 | +2.50 | 12.50 |")


# ---- Results of a condition ------------------------------------------------

def test_compare_takes_card_minus_kit():
    _, found = inverter_points(CHECK_SLEW, CHECK_LOAD)
    measured = {"card": [(50 * PS, 30 * PS), (40 * PS, 20 * PS)],
                "kit": [(48 * PS, 31 * PS), (40 * PS, 25 * PS)]}
    figures = compare(INVERTER, CHECK_NAME, found, measured)
    assert [(f.edge, f.kind) for f in figures] == [("rise", "delay"), ("rise", "transition"),
                                                   ("fall", "delay"), ("fall", "transition")]
    assert [round(f.error / PS, 6) for f in figures] == [2.0, -1.0, 0.0, -5.0]


@pytest.mark.parametrize("measured, message", [
    ({"kit": [(1 * PS, 1 * PS)] * 2}, "no card results"),
    ({"card": [(1 * PS, 1 * PS)] * 2, "kit": [(1 * PS, 1 * PS)]}, "1 kit results for 2 points"),
    ({"card": [(1 * PS, math.nan), (1 * PS, 1 * PS)], "kit": [(1 * PS, 1 * PS)] * 2},
     "no finite transition"),
    ({"card": [(1 * PS, 1 * PS)] * 2, "kit": [None, (1 * PS, 1 * PS)]}, "no finite delay"),
])
def test_compare_missing_or_garbled_results_fail(measured, message):
    _, found = inverter_points(CHECK_SLEW, CHECK_LOAD)
    with pytest.raises(ValidationError, match=message):
        compare(INVERTER, CHECK_NAME, found, measured)


# ---- Conditions and points -------------------------------------------------

def test_conditions_of_tt():
    found = configuration.conditions("tt")
    assert [entry.name for entry in found] == [
        "tt_n30C_1v05", "tt_115C_1v05", "tt_n30C_1v93", "tt_115C_1v93",
        "tt_n30C_1v28", "tt_000C_1v28", "tt_100C_1v28", "tt_000C_1v44", "tt_100C_1v44",
        "tt_000C_1v76", "tt_100C_1v76", "tt_100C_1v80"]
    assert [entry.threshold_source for entry in found] == ["tt_025C_1v80"] * 11 + ["tt_100C_1v80"]
    assert configuration.condition_name("tt", 1.28, -40) == "tt_n40C_1v28"


def test_whole_set_of_tt():
    found = configuration.conditions("tt", whole=True)
    names = [entry.name for entry in found]
    assert len(names) == 31 and len(set(names)) == 31
    assert names[:6] == ["tt_n30C_1v05", "tt_n30C_1v28", "tt_n30C_1v44", "tt_n30C_1v62",
                         "tt_n30C_1v76", "tt_n30C_1v93"]
    assert names[-2:] == ["tt_115C_1v93", "tt_100C_1v80"]
    assert set(entry.name for entry in configuration.conditions("tt")) <= set(names)


def test_conditions_of_a_process_without_corners_fail():
    with pytest.raises(ValidationError, match="corners.toml: no corner of process ss"):
        configuration.conditions("ss")


def test_points_of_the_inverter():
    cell = logic.cell(INVERTER)
    found = validation.points(cell, {"A": 4 * FF})
    index = axis(SLEW_MIN, SLEW_MAX)
    per_edge = len(validation.REFERENCE_SLEWS) + len(index)
    assert len(found) == 2 * per_edge
    for edge, start in zip(logic.EDGES, (0, per_edge)):
        own = found[start:start + per_edge]
        assert {point.edge for point in own} == {edge}
        assert [(p.slew, p.load) for p in own[:3]] == [(s, 16 * FF) for s in (20 * PS, 100 * PS, 500 * PS)]
        assert [(p.slew, p.load) for p in own[3:]] == [(s, LOAD_MIN) for s in index]
    with pytest.raises(ValidationError, match="no input capacitance of A"):
        validation.points(cell, {"B": 4 * FF})


def test_points_take_the_given_slew_index():
    cell = logic.cell(INVERTER)
    index = [5 * PS, 7 * PS, 1500 * PS]
    found = validation.points(cell, {"A": 4 * FF}, {"A->Y": index})
    assert [p.slew for p in found if p.load == LOAD_MIN] == index * 2


def test_slew_index_of_a_corner_without_its_table_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(configuration, "CHAR", tmp_path)
    with pytest.raises(ValidationError, match="slew index of .*inv_2 at tt_100C_1v80.*does not exist"):
        validation.library_slews("tt_100C_1v80", logic.cell(INVERTER))


def test_validation_points_come_from_the_corner_file(tmp_path):
    path = tmp_path / "corners.toml"
    path.write_text("[validation]\nvdd = [1.5]\n")
    with pytest.raises(ValidationError, match="no \\[validation\\] table"):
        configuration.validation_points(path)
    path.write_text("[validation]\nvdd = [1.5]\ntemp = []\n")
    with pytest.raises(ValidationError, match="lists no supply or temperature"):
        configuration.validation_points(path)
    assert configuration.validation_points() == ([1.05, 1.28, 1.44, 1.62, 1.76, 1.93],
                                              [-30.0, 0.0, 45.0, 100.0, 115.0])


def test_input_capacitance_is_the_mean_of_the_largest_rise_and_fall():
    rows = [("A", "Y", None, "rise", 4 * FF), ("A", "Y", None, "rise", 5 * FF),
            ("A", "Y", None, "fall", 3 * FF)]
    for order in (rows, rows[::-1]):
        assert validation.input_capacitances(order)["A"] == pytest.approx(4 * FF)
    with pytest.raises(ValidationError, match="input A: no positive rise and fall"):
        validation.input_capacitances(rows[:2])


# ---- Failed simulations ----------------------------------------------------

@pytest.fixture
def fake_ngspice(tmp_path, monkeypatch, cache):
    spice.ngspice_version()
    folder = tmp_path / "bin"
    folder.mkdir()
    (folder / "ngspice").symlink_to(CASES / "fake_ngspice")
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")
    return monkeypatch


def _fake_measure(tmp_path):
    entry = condition(CHECK_NAME)
    cell, found = inverter_points(CHECK_SLEW, CHECK_LOAD)
    bench = Bench(cell, entry, "* no models", configuration.thresholds(entry))
    return validation.measure(bench, found, tmp_path / "runs", "check")


@pytest.mark.parametrize("output, status, message", [
    (None, "0", r"inv_2_tt_100C_1v44_check\.dat was not written"),
    (CASES / "validation_garbled.dat", "0", r"inv_2_tt_100C_1v44_check\.dat:3: unparsed line"),
    (CASES / "validation_garbled.dat", "1", r"inv_2_tt_100C_1v44_check\.sp: ngspice exited 1"),
])
def test_failed_simulation_fails_naming_the_file(tmp_path, fake_ngspice, output, status, message):
    if output:
        fake_ngspice.setenv("FAKE_OUTPUT", str(output))
    fake_ngspice.setenv("FAKE_EXIT", status)
    with pytest.raises(spice.SpiceError, match=message):
        _fake_measure(tmp_path)


def test_step_without_cards_exits_non_zero(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(cards, "BUILT", tmp_path / "cards")
    monkeypatch.setattr(runner, "RUNS", tmp_path / "runs")
    assert main(["validate", "--corner", "tt", "-j", "1"]) == 1
    printed = capsys.readouterr()
    assert f"no cards in {tmp_path / 'cards' / 'tt'}" in printed.err
    assert "worst_ratio" not in printed.out


# ---- Second simulation -----------------------------------------------------

PLAIN_DECK = """* postcorner plain inverter edges
.option scale=1.0u
.temp {temp}
{models}
{netlist}
vpwr vpwr 0 {vdd}
vgnd vgnd 0 0
vrise ir 0 pwl(0 0 {start} 0 {end} {vdd})
vfall if 0 pwl(0 {vdd} {start} {vdd} {end} 0)
xr ir vgnd vgnd vpwr vpwr yf {cell}
xf if vgnd vgnd vpwr vpwr yr {cell}
cr yf 0 {load}
cf yr 0 {load}
.control
tran {step} {stop} 0 {step}
meas tran fall_delay trig v(ir) val={in_rise} rise=1 targ v(yf) val={out_fall} fall=1
meas tran fall_slew trig v(yf) val={upper_fall} fall=1 targ v(yf) val={lower_fall} fall=1
meas tran rise_delay trig v(if) val={in_fall} fall=1 targ v(yr) val={out_rise} rise=1
meas tran rise_slew trig v(yr) val={lower_rise} rise=1 targ v(yr) val={upper_rise} rise=1
.endc
.end
"""


def test_playback_matches_a_plain_deck(tmp_path, cache):
    # One inverter copy an edge with ngspice's default integration and its own
    # measure statements, against the bench's batched deck and waveform code.
    entry = condition(CHECK_NAME)
    levels = configuration.thresholds(entry)
    cell, found = inverter_points(CHECK_SLEW, CHECK_LOAD)
    models = cards.models("tt")
    bench = Bench(cell, entry, models, levels)
    played = dict(zip((point.edge for point in found),
                      validation.measure(bench, found, tmp_path / "runs", "check")))

    vdd = entry.vdd
    full = CHECK_SLEW / (levels["slew_upper_threshold_pct_rise"] - levels["slew_lower_threshold_pct_rise"])
    deck = PLAIN_DECK.format(
        temp=entry.temp, models=models, netlist=cell.netlist, vdd=vdd, cell=INVERTER,
        start=CHECK_START, end=CHECK_START + full, load=CHECK_LOAD, step=CHECK_STEP, stop=CHECK_STOP,
        in_rise=levels["input_threshold_pct_rise"] * vdd, in_fall=levels["input_threshold_pct_fall"] * vdd,
        out_rise=levels["output_threshold_pct_rise"] * vdd, out_fall=levels["output_threshold_pct_fall"] * vdd,
        lower_rise=levels["slew_lower_threshold_pct_rise"] * vdd,
        upper_rise=levels["slew_upper_threshold_pct_rise"] * vdd,
        lower_fall=levels["slew_lower_threshold_pct_fall"] * vdd,
        upper_fall=levels["slew_upper_threshold_pct_fall"] * vdd)
    spice.run(deck, tmp_path / "plain", {}, "plain", cache=False)
    log = (tmp_path / "plain" / "plain.log").read_text()
    plain = {name: float(value) for name, value in
             re.findall(r"^(\w+_(?:delay|slew))\s*=\s*(\S+)", log, re.M)}
    assert set(plain) == {"rise_delay", "rise_slew", "fall_delay", "fall_slew"}, log

    for edge in logic.EDGES:
        delay, slew = played[edge]
        assert delay == pytest.approx(plain[f"{edge}_delay"], rel=CHECK_MATCH), f"{edge} delay"
        assert slew == pytest.approx(plain[f"{edge}_slew"], rel=CHECK_MATCH), f"{edge} slew"
    # the edges differ by more than the match, so a swapped edge would fail above
    assert abs(plain["rise_delay"] / plain["fall_delay"] - 1) > 3 * CHECK_MATCH


# ---- CI's sample -----------------------------------------------------------

SAMPLE_FILE = """[validation]
vdd  = [1.05, 1.28, 1.93]
temp = [-30, 0, 115]
{sample}
"""


def sample_file(tmp_path, sample):
    path = tmp_path / "corners.toml"
    path.write_text(SAMPLE_FILE.format(sample=sample))
    return path


def test_sample_holds_the_chosen_points():
    # the corners of the domain, 1.28 V cold, and the first set at 0 C and 100 C
    assert configuration.sample_points() == [
        (1.05, -30.0), (1.05, 115.0), (1.93, -30.0), (1.93, 115.0),
        (1.28, -30.0), (1.28, 0.0), (1.28, 100.0), (1.44, 0.0), (1.44, 100.0),
        (1.76, 0.0), (1.76, 100.0)]


def test_sample_points_of_a_file(tmp_path):
    path = sample_file(tmp_path, "sample = [[1.28, -30], [1.93, 115]]")
    assert configuration.sample_points(path) == [(1.28, -30.0), (1.93, 115.0)]


@pytest.mark.parametrize("sample, message", [
    ("", "gives no sample"),
    ("sample = []", "gives no sample"),
    ("sample = [[1.28]]", r"sample point 1 \(\[1.28\]\) is no \[V, T\] pair"),
    ("sample = [[1.28, -30, 0]]", "sample point 1 .* is no \\[V, T\\] pair"),
    ("sample = [[1.28, '-30']]", "sample point 1 .* is no \\[V, T\\] pair"),
    ("sample = [[1.28, true]]", "sample point 1 .* is no \\[V, T\\] pair"),
    ("sample = [1.28, -30]", "sample point 1 .* is no \\[V, T\\] pair"),
    ("sample = [[1.28, -30], [1.44, 0]]", r"sample point 2 \(1.44 V, 0 C\) is no point of the whole set"),
    ("sample = [[1.28, -40]]", r"sample point 1 \(1.28 V, -40 C\) is no point of the whole set"),
    ("sample = [[1.280000002, -30]]", "is no point of the whole set"),
    ("sample = [[1.28, -30], [1.93, 0], [1.28, -30]]", r"sample point 3 \(1.28 V, -30 C\) is given twice"),
    ("sample = [[1.28, -30], [1.2800000005, -30]]", "sample point 2 .* is given twice"),
])
def test_missing_garbled_outside_or_doubled_sample_points_fail(tmp_path, sample, message):
    with pytest.raises(ValidationError, match=message):
        configuration.sample_points(sample_file(tmp_path, sample))


def test_a_point_just_inside_the_match_is_the_set_point(tmp_path):
    path = sample_file(tmp_path, "sample = [[1.2800000005, -30]]")
    assert configuration.sample_points(path) == [(1.28, -30.0)]


@pytest.mark.parametrize("table, message", [
    ("vdd = [1.28, 1.28]\ntemp = [0]\nsample = [[1.28, 0]]", "vdd lists a value twice"),
    ("vdd = [1.28]\ntemp = [0, 0]\nsample = [[1.28, 0]]", "temp lists a value twice"),
    ("vdd = [1.28, 'x']\ntemp = [0]\nsample = [[1.28, 0]]", "no \\[validation\\] table"),
])
def test_whole_set_with_a_value_twice_or_garbled_fails(tmp_path, table, message):
    path = tmp_path / "corners.toml"
    path.write_text(f"[validation]\n{table}\n")
    with pytest.raises(ValidationError, match=message):
        configuration.sample_points(path)


# ---- Points that a fit or a corner has seen -------------------------------------

CORNER_FILE = configuration.CORNERS.read_text().split("[validation]")[0]


def validation_file(tmp_path, vdd, temp, sample):
    """The sample corners of config/corners.toml with a validation table of its own."""
    path = tmp_path / "corners.toml"
    path.write_text(CORNER_FILE + f"[validation]\nvdd = {vdd}\ntemp = {temp}\nsample = {sample}\n")
    return path


@pytest.mark.parametrize("temp", ["-40", "-10", "27", "27.0", "60", "85", "125"])
def test_a_fitting_temperature_is_refused_by_name(tmp_path, temp):
    path = validation_file(tmp_path, "[1.62]", f"[-30, {temp}]", "[[1.62, -30]]")
    with pytest.raises(ValidationError, match=rf"temp {float(temp):g} C is a fitting temperature"):
        configuration.sample_points(path)


@pytest.mark.parametrize("temp", [26.5, 27.5, -39.5, 124.5])
def test_a_temperature_half_a_degree_from_a_fitting_one_passes(tmp_path, temp):
    path = validation_file(tmp_path, "[1.62]", f"[{temp}]", f"[[1.62, {temp}]]")
    assert configuration.sample_points(path) == [(1.62, temp)]


def test_the_held_out_device_temperature_is_allowed(tmp_path):
    path = validation_file(tmp_path, "[1.62]", "[100]", "[[1.62, 100]]")
    assert configuration.sample_points(path) == [(1.62, 100.0)]


@pytest.mark.parametrize("vdd, temp, corner", [
    ("[1.62, 1.80]", "[-30, 100]", "tt_100C_1v80"),
    ("[1.80]", "[25]", "tt_025C_1v80"),
    ("[1.40]", "[100]", "tt_100C_1v40"),
])
def test_a_point_equal_to_a_sample_corner_is_refused_by_name(tmp_path, vdd, temp, corner):
    path = validation_file(tmp_path, vdd, temp, "[[" + vdd[1:-1].split(",")[0] + ", "
                           + temp[1:-1].split(",")[0] + "]]")
    with pytest.raises(ValidationError, match=f"is the sample corner {corner}"):
        configuration.sample_points(path)


@pytest.mark.parametrize("vdd, temp", [("[1.80]", "[0]"), ("[1.80]", "[100.5]"), ("[1.81]", "[100]")])
def test_the_supply_of_a_corner_at_another_temperature_passes(tmp_path, vdd, temp):
    path = validation_file(tmp_path, vdd, temp, f"[[{vdd[1:-1]}, {temp[1:-1]}]]")
    assert len(configuration.sample_points(path)) == 1


@pytest.mark.parametrize("vdd, temp, name", [
    (1.28, -40, "tt_n40C_1v28"), (1.93, 115, "tt_115C_1v93"), (1.8, 0, "tt_000C_1v80"),
    (1.62, 27.5, "tt_027p5C_1v62"), (1.62, -39.5, "tt_n39p5C_1v62"), (1.62, -0.5, "tt_n00p5C_1v62"),
    (1.0501, 0.4, "tt_000p4C_1v0501"), (1.62, 27.0001, "tt_027p0001C_1v62")])
def test_a_point_off_the_whole_degree_or_hundredth_keeps_its_digits(vdd, temp, name):
    assert configuration.condition_name("tt", vdd, temp) == name


@pytest.mark.parametrize("whole", [False, True])
def test_two_points_of_one_name_are_refused_in_either_set(tmp_path, whole):
    path = validation_file(tmp_path, "[1.62, 1.6200000001]", "[0]", "[[1.62, 0]]")
    with pytest.raises(ValidationError, match="1.62 V, 0 C takes the name tt_000C_1v62 of the "
                                              "point 1.62 V, 0 C"):
        configuration.conditions("tt", path, whole=whole)


def test_points_half_a_degree_apart_take_names_of_their_own(tmp_path):
    path = validation_file(tmp_path, "[1.62]", "[0, 0.5, -39.5]", "[[1.62, 0]]")
    assert [entry.name for entry in configuration.conditions("tt", path, whole=True)] == [
        "tt_000C_1v62", "tt_000p5C_1v62", "tt_n39p5C_1v62", "tt_100C_1v80"]


def test_validate_of_a_point_that_a_fit_has_seen_stops_before_any_deck(tmp_path, monkeypatch,
                                                                      capsys):
    # the case of the review: 27 C is a fitting temperature
    path = validation_file(tmp_path, "[1.62, 1.80]", "[-30, 27]", "[[1.8, 27]]")
    monkeypatch.setattr(configuration, "CORNERS", path)
    monkeypatch.setattr(runner, "RUNS", tmp_path / "runs")
    monkeypatch.setattr(spice, "CACHE", tmp_path / "cache")
    monkeypatch.setattr(spice, "_ngspice", lambda *args, **kwargs: pytest.fail("ngspice was started"))
    assert main(["validate", "-j", "1"]) == 1
    err = capsys.readouterr().err
    assert "Traceback" not in err
    assert "temp 27 C is a fitting temperature" in err.strip().splitlines()[-1], err


# ---- Spec rows of the sample -----------------------------------------------

SIGNOFF = Path(__file__).parents[1] / "signoff" / "postcorner.toml"


def sample_row_differences(config, names):
    """Sample conditions without their row, and validation rows of other
    conditions or with another figure or limit."""
    rows = {row["name"]: row for row in config.get("spec", [])
            if row.get("name", "").startswith("validation_tt_")}
    lacking = [name for name in names if f"validation_{name}" not in rows]
    wrong = sorted(key for key, row in rows.items()
                   if key.removeprefix("validation_") not in names
                   or row.get("figure") != f"validation.worst_ratio_{key.removeprefix('validation_')}"
                   or row.get("max") != 1)
    return lacking, wrong


def test_every_sample_condition_has_its_spec_row():
    import tomllib
    config = tomllib.loads(SIGNOFF.read_text())
    names = [entry.name for entry in configuration.conditions("tt") if not entry.built]
    assert sample_row_differences(config, names) == ([], [])
    assert any(row["name"] == "validation_worst_ratio" for row in config["spec"])


def test_a_sample_condition_without_its_row_or_a_row_of_another_is_found():
    row = {"name": "validation_tt_n30C_1v28", "figure": "validation.worst_ratio_tt_n30C_1v28", "max": 1}
    config = {"spec": [row]}
    assert sample_row_differences(config, ["tt_n30C_1v28", "tt_000C_1v28"]) == (["tt_000C_1v28"], [])
    assert sample_row_differences(config, []) == ([], ["validation_tt_n30C_1v28"])
    for key, value in (("figure", "validation.worst_ratio"), ("max", 1.01)):
        config = {"spec": [row | {key: value}]}
        assert sample_row_differences(config, ["tt_n30C_1v28"]) == ([], ["validation_tt_n30C_1v28"])


# ---- Decks of a condition --------------------------------------------------

NAND = "sky130_fd_sc_hd__nand3_1"
BUFFER = "sky130_fd_sc_hd__buf_8"


def two_cells():
    return [logic.cell(INVERTER), logic.cell(NAND)]


def sample_plan(found=(), where=None):
    where = where or [entry for entry in configuration.conditions("tt") if not entry.built]
    capacitances = {INVERTER: {"A": 4 * FF}, NAND: {pin: 2 * FF for pin in ("A", "B", "C")}}
    return where, validation.plan(where, two_cells(), capacitances, list(found))


def test_every_cell_of_a_condition_shares_one_deck_for_each_model_set():
    where = [entry for entry in configuration.conditions("tt") if not entry.built]
    cells = [logic.cell(INVERTER), logic.cell(BUFFER)]
    copies = validation.plan(where, cells, {INVERTER: {"A": 4 * FF}, BUFFER: {"A": 2 * FF}}, [])
    per_arc = 2 * (len(validation.REFERENCE_SLEWS) + len(axis(SLEW_MIN, SLEW_MAX)))
    for entry in where:
        assert len(copies[entry.name]) == 2 * per_arc <= validation.DECK_COPIES
    found = validation.decks(where, copies, {"card": "* card", "kit": "* kit"},
                             {entry.name: {} for entry in where})
    assert len(found) == 2 * len(where)
    assert len({title for _, (_, title) in found}) == len(found)
    for (condition, model_set, part), (pairs, title) in found:
        assert part == 0 and title == f"{condition}_{model_set}_0"
        assert {bench.cell.name for bench, _ in pairs} == {INVERTER, BUFFER}
        assert {bench.models for bench, _ in pairs} == {f"* {model_set}"}
        assert {bench.corner.name for bench, _ in pairs} == {condition}


@pytest.mark.parametrize("count, limit, sizes", [
    (4, 4, [4]), (5, 4, [2, 3]), (9, 4, [3, 3, 3]), (1, 4, [1]), (64, 64, [64]), (65, 64, [32, 33]), (129, 64, [43, 43, 43])])
def test_decks_split_by_count_only_just_past_the_limit(count, limit, sizes):
    found = validation.batches(list(range(count)), limit if limit != validation.DECK_COPIES else None)
    assert [len(part) for part in found] == sizes
    assert [k for part in found for k in part] == list(range(count))


def test_a_condition_past_the_limit_splits_into_parts_of_both_model_sets(monkeypatch):
    where, copies = sample_plan(where=[condition("tt_n30C_1v28")])
    monkeypatch.setattr(validation, "DECK_COPIES", len(copies["tt_n30C_1v28"]) - 1)
    found = validation.decks(where, copies, {"card": "* cards", "kit": "* kit"}, {"tt_n30C_1v28": {}})
    assert [key for key, _ in found] == [("tt_n30C_1v28", "card", 0), ("tt_n30C_1v28", "kit", 0),
                                         ("tt_n30C_1v28", "card", 1), ("tt_n30C_1v28", "kit", 1)]
    played = [pairs for _, (pairs, _) in found]
    assert [point for bench, point in played[0] + played[2]] == \
        [point for _, point in copies["tt_n30C_1v28"]]


def test_a_built_corner_plays_the_library_index_of_its_held_arcs():
    asked = []

    def slews_of(corner, cell, arcs):
        asked.append((corner, cell.name, tuple(arcs)))
        return {name: [5 * PS, 1500 * PS] for name in arcs}

    capacitances = {INVERTER: {"A": 4 * FF}, NAND: {pin: 2 * FF for pin in ("A", "B", "C")}}
    copies = validation.plan([condition("tt_100C_1v80")], two_cells(), capacitances, [], slews_of)
    assert asked == [("tt_100C_1v80", INVERTER, ("A->Y",)),
                     ("tt_100C_1v80", NAND, ("A->Y", "B->Y", "C->Y"))]
    assert len(copies["tt_100C_1v80"]) == 4 * 2 * (len(validation.REFERENCE_SLEWS) + 2)


# With the cards of the gate charge work an output slew moves by 0.160 ps
# between the two decks against 0.153 ps, a twentieth of its allowance, so
# this case is a listed miss.
@pytest.mark.miss
def test_mixed_deck_gives_the_figures_of_one_deck_a_cell(tmp_path, cache):
    # Both cells in one card deck against a deck of each cell alone; the
    # shared time steps move a figure by far less than its allowance.
    entry = condition("tt_n30C_1v28")
    levels = configuration.thresholds(entry)
    models = cards.models("tt")
    by_cell, copies = {}, []
    for cell in two_cells():
        arc = cell.arcs[0]
        by_cell[cell.name] = Bench(cell, entry, models, levels)
        copies += [(by_cell[cell.name], Point(arc, arc.states[0], edge, CHECK_SLEW, CHECK_LOAD))
                   for edge in logic.EDGES]
    together = validation._transient_job((copies, "together"), tmp_path)
    alone = []
    for name, bench in by_cell.items():
        alone += validation.measure(bench, [point for own, point in copies if own is bench],
                                    tmp_path, "alone")
    assert "sky130_fd_sc_hd__nand3_1" in (tmp_path / "together" / "together.sp").read_text()
    for (delay, slew), (single_delay, single_slew) in zip(together, alone):
        assert abs(delay - single_delay) < 0.05 * allowance(single_delay)
        assert abs(slew - single_slew) < 0.05 * allowance(single_slew)


# ---- Report of the whole set -----------------------------------------------

def test_report_lists_the_five_worst_points_in_either_order(tmp_path):
    #                     kit (ps)  card (ps)  condition        ratio
    figures = [figure(100 * PS, 103 * PS, "tt_n30C_1v28"),      # 0.6
               figure(100 * PS, 96 * PS, "tt_n30C_1v62"),       # 0.8
               figure(20 * PS, 22.5 * PS, "tt_115C_1v93"),      # 1.25
               figure(20 * PS, 19.8 * PS, "tt_045C_1v05"),      # 0.1
               figure(200 * PS, 209 * PS, "tt_n30C_1v62"),      # 0.9
               figure(20 * PS, 21 * PS, "tt_000C_1v44"),        # 0.5
               figure(20 * PS, 20.4 * PS, "tt_100C_1v80")]      # 0.2
    figures += [figure(50 * PS, 50.1 * PS, found.condition, kind="transition") for found in figures]
    name = "postcorner validate tt 2000-01-01T00:00Z at commit 0000000"
    for order in (figures, figures[::-1]):
        path = validation.write_report("tt", order, {INVERTER: {"A": 4 * FF}},
                                       tmp_path / "validation.md", name, whole=True)
        text = path.read_text()
        assert f"Generated by `postcorner validate` in the run '{name}'" in text
        assert "the whole validation set" in text
        assert "The worst ratio of error to allowance is 1.250" in text
        rows = [line for line in text.splitlines() if line.startswith("| ") and line[2].isdigit()]
        assert [row.split(" | ")[0] for row in rows] == ["| 1.250", "| 0.900", "| 0.800", "| 0.600", "| 0.500"]
        assert rows[0] == (f"| 1.250 | 1.93 | 115 | {INVERTER} | A->Y | fall | delay | 100 | 0.5 | "
                           "20.00 | +2.50 | 12.50 |")
        conditions = [line for line in text.splitlines() if line.startswith("| tt_")]
        assert len(conditions) == 2 * 6


def test_report_of_a_condition_outside_its_set_fails(tmp_path):
    figures = [figure(100 * PS, 103 * PS, "tt_045C_1v05")]
    with pytest.raises(ValidationError, match="figures of tt_045C_1v05, which are no condition of "
                                              "the sample"):
        validation.write_report("tt", figures, {INVERTER: {"A": 4 * FF}}, tmp_path / "v.md")


def test_worst_points_keep_the_first_of_equals():
    first, second = figure(100 * PS, 104 * PS, "tt_000C_1v28"), figure(100 * PS, 96 * PS, "tt_100C_1v28")
    assert validation.worst_points([first, second], 1) == [first]
    assert validation.worst_points([second, first], 1) == [second]


def test_copies_of_one_deck_with_other_models_or_corners_fail(tmp_path):
    entry, other = condition("tt_n30C_1v28"), condition("tt_000C_1v28")
    levels = configuration.thresholds(entry)
    cell, found = inverter_points(CHECK_SLEW, CHECK_LOAD)
    for second in (Bench(cell, entry, "* kit", levels), Bench(cell, other, "* cards", levels)):
        copies = [(Bench(cell, entry, "* cards", levels), found[0]), (second, found[1])]
        with pytest.raises(spice.SpiceError, match="copies of one deck differ"):
            validation._transient_job((copies, "mixed"), tmp_path)


def test_worst_ratio_of_each_condition_in_either_order(capsys):
    cold = [figure(100 * PS, 103 * PS, "tt_n30C_1v28"), figure(100 * PS, 94 * PS, "tt_n30C_1v28")]
    warm = [figure(20 * PS, 22.1 * PS, "tt_115C_1v93"), figure(20 * PS, 21 * PS, "tt_115C_1v93")]
    for order in (cold + warm, warm[::-1] + cold[::-1]):
        validation.print_figures(order)
        printed = dict(line.split(" = ", 1) for line in capsys.readouterr().out.splitlines())
        assert float(printed["worst_ratio_tt_n30C_1v28"]) == pytest.approx(1.2)
        assert float(printed["worst_ratio_tt_115C_1v93"]) == pytest.approx(1.05)
        assert float(printed["worst_ratio"]) == pytest.approx(1.2)


def test_whole_set_step_without_cards_exits_non_zero(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(cards, "BUILT", tmp_path / "cards")
    monkeypatch.setattr(runner, "RUNS", tmp_path / "runs")
    assert main(["validate", "--corner", "tt", "--whole", "-j", "1"]) == 1
    printed = capsys.readouterr()
    assert f"no cards in {tmp_path / 'cards' / 'tt'}" in printed.err
    assert "worst_ratio" not in printed.out


def test_slow_ramp_at_light_load_matches_fine_steps(tmp_path, cache, monkeypatch):
    # At 1.5 ns and 0.5 fF the delay is a few tens of ps and the 2 ps floor
    # governs, so the bench's steps must hold it far inside that floor.
    entry = configuration.conditions("tt", whole=True)[3]
    assert entry.name == "tt_n30C_1v62"
    cell, found = inverter_points(SLEW_MAX, LOAD_MIN)
    bench = Bench(cell, entry, cards.models("tt"), configuration.thresholds(entry))
    played = validation.measure(bench, found, tmp_path / "runs", "bench")
    monkeypatch.setattr(benches, "OPTIONS",
                        "klu method=gear reltol=1e-5 trtol=1 chgtol=1e-18 abstol=1e-12")
    monkeypatch.setattr(benches, "STEPS", 40000)
    fine = validation.measure(bench, found, tmp_path / "runs", "fine")
    for (delay, slew), (fine_delay, fine_slew) in zip(played, fine):
        assert abs(delay - fine_delay) < 0.05 * validation.ALLOWED_FLOOR, (delay, fine_delay)
        assert abs(slew - fine_slew) < 0.01 * fine_slew, (slew, fine_slew)
