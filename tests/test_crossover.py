# ----------------------------------------------------------------------------
# test_crossover.py  Crossover scan, bisection, delays and the inv_2 bench
# ----------------------------------------------------------------------------

import math

import numpy as np
import pytest

from benches import default_card
from postcorner import crossover, sweep
from postcorner.benches import STOP_GROWTH, STOP_TRIES
from postcorner.crossover import (COLD, HOT, LEAD, RAMP, SPAN, Crossover, CrossoverError, Fanout,
                                  fall_delays, find_crossover, log_ratio, ratios)

PS           = 1e-12
SLOPE        = 0.7          # per volt, of the analytic r
SCAN_COUNT   = 20           # supplies of the scan, 1.00 V to 1.95 V
BISECTIONS   = 6            # halvings from 50 mV to 1 mV or less
EDGE_TIME    = 20 * PS      # s, output fall time of the made-up waveforms
BENCH_MATCH  = 1e-3         # r of a shared deck against a deck of its own


class Linear:
    """r falling through zero at a given supply, with every call kept."""

    def __init__(self, zero, slope=-SLOPE):
        self.zero = zero
        self.slope = slope
        self.calls = []

    def __call__(self, supplies):
        self.calls.append(list(supplies))
        return [self.slope * (supply - self.zero) for supply in supplies]


def waveforms(supplies, delays, span, floor=0.0):
    """Time and output columns of outputs that fall from the supply to
    floor (a share of it) through their 50 % point at each delay."""
    time = np.linspace(0.0, LEAD + RAMP + span, 4001)
    columns = []
    for vdd, delay in zip(supplies, delays):
        middle = LEAD + RAMP / 2 + delay
        share = np.clip(0.5 - (time - middle) / EDGE_TIME, floor, 1.0)
        columns.append(vdd * share)
    return time, np.array(columns).T


def simulation(cold, hot, floor=0.0):
    """A made-up simulate of fixed cold and hot delays, with every span kept."""
    spans = []

    def simulate(supplies, span):
        spans.append(span)
        return {COLD: waveforms(supplies, cold, span, floor),
                HOT: waveforms(supplies, hot, span, floor)}
    return simulate, spans


# ---- Scan and bisection ----------------------------------------------------

@pytest.mark.parametrize("zero, slope", [
    (1.2345, -SLOPE),          # cold slower below the zero
    (1.2345, SLOPE),           # hot slower below the zero
    (1.6789, -SLOPE),
])
def test_linear_zero_is_found_within_a_millivolt(zero, slope):
    measure = Linear(zero, slope)
    found = find_crossover(measure)
    lower, upper = found.bracket
    assert upper - lower <= crossover.WIDTH + 1e-12
    assert lower <= zero <= upper
    assert abs(found.supply - zero) <= crossover.WIDTH / 2
    assert len(measure.calls) == 1 + BISECTIONS
    assert len(measure.calls[0]) == SCAN_COUNT
    assert all(len(call) == 1 for call in measure.calls[1:])
    assert found.low == (1.0, pytest.approx(slope * (1.0 - zero)))
    assert found.high == (1.95, pytest.approx(slope * (1.95 - zero)))
    assert found.nearest is None


@pytest.mark.parametrize("zero", [1.9499, 1.93, 1.9001])
def test_zero_in_the_last_interval_of_the_range(zero):
    found = find_crossover(Linear(zero))
    assert found.bracket[0] >= 1.90 and found.bracket[1] <= 1.95
    assert abs(found.supply - zero) <= crossover.WIDTH / 2


def test_zero_on_a_grid_point_needs_no_bisection():
    measure = Linear(1.40)
    found = find_crossover(measure)
    assert found.supply == 1.40
    assert found.bracket == (1.40, 1.40)
    assert len(measure.calls) == 1


@pytest.mark.parametrize("zero", [1.00, 1.95])
def test_zero_on_a_range_edge_is_a_crossover(zero):
    found = find_crossover(Linear(zero))
    assert found.supply == zero
    assert found.bracket == (zero, zero)


@pytest.mark.parametrize("zero, end", [
    (0.999, 1.00),             # just below the range
    (0.50, 1.00),
    (1.951, 1.95),             # just above the range
    (2.50, 1.95),
])
def test_no_sign_change_gives_no_crossover_and_the_nearest_end(zero, end):
    measure = Linear(zero)
    found = find_crossover(measure)
    assert (found.supply, found.bracket) == (None, None)
    assert found.nearest == (end, pytest.approx(-SLOPE * (end - zero)))
    assert len(measure.calls) == 1


@pytest.mark.parametrize("width, halvings", [
    (0.0015625, BISECTIONS - 1),          # exactly the bracket after five halvings
    (0.0015624, BISECTIONS),              # just below it, one halving more
])
def test_bisection_stops_at_the_width_limit(width, halvings):
    measure = Linear(1.2345)
    found = find_crossover(measure, width=width)
    assert len(measure.calls) == 1 + halvings
    assert found.bracket[1] - found.bracket[0] <= width + 1e-12


def test_a_midpoint_exactly_on_the_zero_ends_the_bisection():
    measure = Linear(1.225)
    found = find_crossover(measure)
    assert found.supply == 1.225
    assert found.bracket == (1.225, 1.225)
    assert len(measure.calls) == 2


def test_two_sign_changes_leave_the_crossover_undecided():
    def measure(supplies):
        return [(supply - 1.22) * (supply - 1.71) for supply in supplies]
    with pytest.raises(CrossoverError, match="more than once.*undecided"):
        find_crossover(measure)


def test_range_of_no_whole_number_of_steps_fails():
    with pytest.raises(CrossoverError, match="not a whole number of 50 mV steps"):
        find_crossover(Linear(1.3), high=1.97)
    with pytest.raises(CrossoverError, match="no scan"):
        find_crossover(Linear(1.3), low=1.95, high=1.00)


@pytest.mark.parametrize("reply, message", [
    (lambda supplies: [math.nan] * len(supplies), r"r at 1 V is nan"),
    (lambda supplies: [math.inf] * len(supplies), r"r at 1 V is inf"),
    (lambda supplies: [None] * len(supplies), r"r at 1 V is None"),
    (lambda supplies: ["0.1"] * len(supplies), r"r at 1 V is '0.1'"),
    (lambda supplies: [0.1] * (len(supplies) - 1), r"19 values of r for 20 supplies"),
    (lambda supplies: [0.1] * (len(supplies) + 1), r"21 values of r for 20 supplies"),
])
def test_garbled_scan_fails(reply, message):
    with pytest.raises(CrossoverError, match=message):
        find_crossover(reply)


def test_garbled_bisection_point_fails():
    def measure(supplies):
        return Linear(1.2345)(supplies) if len(supplies) > 1 else [math.nan]
    with pytest.raises(CrossoverError, match=r"r at 1.225 V is nan"):
        find_crossover(measure)


# ---- Delays and their ratio ------------------------------------------------

#   cold (ps)   hot (ps)   sign of r
RATIO_CASES = [
    (60.0,      50.0,      1),         # cold slower
    (50.0,      60.0,      -1),        # hot slower
    (50.0,      50.0,      0),
]


@pytest.mark.parametrize("cold, hot, sign", RATIO_CASES)
def test_ratio_sign_follows_the_slower_edge(cold, hot, sign):
    r = log_ratio(cold * PS, hot * PS)
    assert r == pytest.approx(math.log(cold / hot))
    assert np.sign(r) == sign


@pytest.mark.parametrize("cold, hot", [(math.nan, 50 * PS), (50 * PS, math.inf), (0.0, 50 * PS),
                                       (50 * PS, -1 * PS), (None, 50 * PS)])
def test_ratio_of_a_garbled_delay_fails(cold, hot):
    with pytest.raises(CrossoverError, match="is not a positive time"):
        log_ratio(cold, hot)


def test_unequal_delays_in_both_orders_from_the_waveforms():
    supplies = [1.2, 1.8]
    simulate, spans = simulation(cold=[60 * PS, 50 * PS], hot=[50 * PS, 60 * PS])
    found = ratios(supplies, simulate)
    assert found == pytest.approx([math.log(60 / 50), math.log(50 / 60)], abs=1e-6)
    assert spans == [SPAN]


def test_delay_runs_from_the_input_midpoint():
    time, columns = waveforms([1.1, 1.7], [45 * PS, 70 * PS], SPAN)
    delays = fall_delays(time, columns, [1.1, 1.7])
    assert delays == pytest.approx([45 * PS, 70 * PS], abs=0.01 * PS)


def test_an_output_that_never_finishes_fails_after_the_last_try():
    simulate, spans = simulation(cold=[50 * PS, 50 * PS], hot=[50 * PS, 50 * PS],
                                 floor=crossover.LOW_SHARE + 0.01)
    with pytest.raises(CrossoverError, match=r"had not finished their fall .*1.2 V at -40 C"):
        ratios([1.2, 1.8], simulate)
    assert spans == pytest.approx([SPAN * STOP_GROWTH ** k for k in range(STOP_TRIES)])


def test_an_output_finished_just_below_its_limit_is_measured():
    simulate, _ = simulation(cold=[50 * PS], hot=[50 * PS], floor=crossover.LOW_SHARE - 0.001)
    assert ratios([1.2], simulate) == pytest.approx([0.0], abs=1e-6)


def test_a_late_output_lengthens_the_run():
    calls = []

    def simulate(supplies, span):
        calls.append(span)
        floor = 0.0 if len(calls) > 1 else 0.3
        return {COLD: waveforms(supplies, [50 * PS], span, floor),
                HOT: waveforms(supplies, [40 * PS], span)}
    assert ratios([1.5], simulate) == pytest.approx([math.log(50 / 40)], abs=1e-6)
    assert calls == [SPAN, SPAN * STOP_GROWTH]


def test_an_output_away_from_the_high_rail_fails():
    time, columns = waveforms([1.5], [50 * PS], SPAN)
    with pytest.raises(CrossoverError, match="away from the high rail"):
        fall_delays(time, columns * 0.5, [1.5])


def test_a_missing_temperature_or_output_fails():
    def one_temperature(supplies, span):
        return {COLD: waveforms(supplies, [50 * PS] * len(supplies), span)}
    with pytest.raises(CrossoverError, match="no run at 125 C"):
        ratios([1.5], one_temperature)
    time, columns = waveforms([1.5], [50 * PS], SPAN)
    with pytest.raises(CrossoverError, match="1 output columns for 2 supplies"):
        fall_delays(time, columns, [1.5, 1.8])


# ---- Record ----------------------------------------------------------------

def result(supply):
    if supply is None:
        return Crossover(None, None, (1.0, 0.18), (1.95, 0.03), ())
    return Crossover(supply, (supply - 0.0004, supply + 0.0004), (1.0, 0.03), (1.95, -0.18), ())


def test_difference_is_card_minus_kit():
    assert crossover.difference({"card": (result(1.025), 7), "kit": (result(1.045), 7)}) == \
        pytest.approx(-20.0)
    assert crossover.difference({"card": (result(1.045), 7), "kit": (result(1.025), 7)}) == \
        pytest.approx(20.0)


def test_a_set_without_crossover_has_no_difference():
    found = {"card": (result(None), 1), "kit": (result(1.045), 7)}
    assert crossover.difference(found) is None
    record = crossover.record("tt", found, "run")
    assert record["model_sets"]["card"]["crossover_v"] is None
    assert record["model_sets"]["card"]["nearest_v"] == 1.95
    assert record["difference_mv"] is None
    assert crossover.lines(found)[-1] == "card minus kit: none, a model set does not cross"


# ---- Bench -----------------------------------------------------------------

def test_deck_holds_a_copy_for_each_supply_and_a_run_for_each_temperature():
    ports = ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]
    text, outputs = crossover.deck(ports, ".subckt sky130_fd_sc_hd__inv_2 A VGND VNB VPB VPWR Y\n"
                                          ".ends", "* models", [1.2, 1.8], SPAN)
    lines = text.splitlines()
    assert lines[0] == "* postcorner fanout-of-four crossover"
    assert "vpwr0 vpwr0 0 1.2" in lines and "vpwr1 vpwr1 0 1.8" in lines
    assert f"vi1 a1 0 pwl(0 0 {LEAD:.12g} 0 {LEAD + RAMP:.12g} 1.8)" in lines
    assert "xd1 a1 vgnd vgnd vpwr1 vpwr1 y1 sky130_fd_sc_hd__inv_2" in lines
    assert sum(line.startswith("xl1_") and " y1 " in line for line in lines) == crossover.FANOUT
    runs = [line for line in lines if line.startswith(("option temp", "tran", "wrdata"))]
    assert [line.split()[0] for line in runs] == ["option", "tran", "wrdata"] * 2
    assert runs[0] == f"option temp={COLD}" and runs[3] == f"option temp={HOT}"
    assert runs[2].endswith("v(y0) v(y1)")
    assert set(outputs) == {"delay_n40C.dat", "delay_125C.dat"}


def test_deck_refuses_a_port_it_does_not_drive():
    with pytest.raises(CrossoverError, match="port B"):
        crossover.circuit(["A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"], [1.5])


def test_bench_with_default_cards_shares_a_deck_between_supplies(tmp_path):
    models = "\n".join(default_card(sweep.device(flavour, 0.15))
                       for flavour in ("nfet_01v8", "pfet_01v8_hvt"))
    bench = Fanout(models, tmp_path / "fo4", cache=False)
    shared = bench([1.5, 1.8])
    alone = bench([1.8])
    assert bench.decks == 2
    assert all(math.isfinite(r) and r != 0 for r in shared)
    assert alone[0] == pytest.approx(shared[1], abs=BENCH_MATCH)
