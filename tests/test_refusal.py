# ----------------------------------------------------------------------------
# test_refusal.py  Cells and corners that the published cards cannot serve
# ----------------------------------------------------------------------------

import copy
import math
from pathlib import Path

import pytest

from postcorner import cards, configuration, sweep
from postcorner.spice import SpiceError

CASES  = Path(__file__).parent / "cases" / "widths.spice"
SIX    = ("inv_2", "nand3_1", "a21oi_2", "o211ai_1", "xor2_1", "buf_8")


# The cases were written for these publications, whatever config/devices.toml
# publishes now
SHORT  = {"nfet_01v8": [0.15], "pfet_01v8_hvt": [0.15]}
GAP    = {"nfet_01v8": [0.15, 0.50, 1.00], "pfet_01v8_hvt": [0.15, 0.18, 0.25, 0.50, 1.00]}


def published_as(publication):
    config = copy.deepcopy(sweep.load_config())
    config["publish"] = {"tt": publication}
    return config


def refused(cell, publication=SHORT):
    return cards.refusals("tt", cell, netlist=CASES, config=published_as(publication))


# ---- Device sizes ---------------------------------------------------------------

def test_width_of_042_is_refused_with_its_fitted_width():
    lines = refused("case_w042")
    assert lines == ["X0: nfet_01v8 at W 0.42 um, L 0.15 um: the cards were fitted at "
                     "W 0.65 um (within 1 %)"]


def test_widths_just_inside_one_percent_either_side_are_served():
    assert refused("case_w_inside") == []


def test_widths_just_past_one_percent_either_side_are_refused():
    lines = refused("case_w_outside")
    assert [line.split(":")[0] for line in lines] == ["X0", "X1"]
    assert "W 0.6566 um" in lines[0] and "W 0.6434 um" in lines[1]


def test_widths_exactly_one_percent_either_side_are_served():
    assert refused("case_w_exact") == []


def test_fingers_and_multipliers_are_refused():
    lines = refused("case_fingers")
    assert [line.split(":")[0] for line in lines] == ["X0", "X0", "X1", "X2"]
    assert lines[1].endswith("nf=2, and the cards were fitted with one finger and no multiplier")
    assert "mult=2" in lines[2] and "m=2" in lines[3]


def test_lengths_just_inside_the_published_bin_are_served():
    assert refused("case_l_inside") == []


def test_lengths_just_past_either_end_of_the_published_bin_are_refused():
    lines = refused("case_l_outside")
    assert [line.split(":")[0] for line in lines] == ["X0", "X1"]
    assert all("the published bins cover L 0.1485 to 0.1643 um" in line for line in lines)


def test_lengths_either_side_of_the_open_upper_end_and_in_a_gap():
    lines = refused("case_l_five", GAP)
    assert [line.split(":")[0] for line in lines] == ["X1", "X2"]
    assert "L 100.01 um" in lines[0] and "0.7071 to 100 um" in lines[0]
    assert "L 0.25 um" in lines[1] and "0.1643 to 0.3536 um" not in lines[1]
    assert "0.1485 to 0.1643 um, 0.3536 to 0.7071 um, 0.7071 to 100 um" in lines[1]


def test_the_outer_ends_are_refused_and_an_inner_edge_is_served():
    # ngspice finds no model for a subcircuit instance written exactly on either
    # outer end, and takes the longer bin at an inner edge
    lines = refused("case_l_ends", GAP)
    assert [line.split(":")[0] for line in lines] == ["X0", "X1"]


def test_unpublished_and_unknown_flavours_are_refused():
    lines = refused("case_unpublished")
    assert lines[0] == "X0: nfet_01v8_lvt at W 0.65 um, L 0.15 um: no card of nfet_01v8_lvt is published at tt"
    assert lines[1] == "X1: sky130_fd_pr__special_nfet_nokit is no flavour of config/devices.toml"


def test_missing_or_garbled_sizes_are_refused():
    assert refused("case_no_size") == ["X0: nfet_01v8 gives no readable W or L",
                                       "X1: pfet_01v8_hvt gives no readable W or L"]


def test_no_published_card_at_a_process_refuses_every_device():
    lines = cards.refusals("ss", "case_w_inside", netlist=CASES)
    assert len(lines) == 3 and all("is published at ss" in line for line in lines)


def test_the_six_cells_of_the_kit_are_served():
    assert {cell: cards.refusals("tt", f"sky130_fd_sc_hd__{cell}") for cell in SIX} == \
        {cell: [] for cell in SIX}


# ---- Corner conditions ------------------------------------------------------------

@pytest.mark.parametrize("vdd, temp", [(1.95, 25), (0.6, 25), (1.8, -40), (1.8, 125)])
def test_corners_just_inside_the_fitted_range_pass(vdd, temp):
    cards.check_conditions("tt", "case", vdd, temp)


@pytest.mark.parametrize("vdd, temp, word", [(1.951, 25, "supply 1.951 V"), (0.599, 25, "supply 0.599 V"),
                                             (1.8, -40.1, "temperature -40.1 C"),
                                             (1.8, 125.1, "temperature 125.1 C")])
def test_corners_just_past_the_fitted_range_are_refused(vdd, temp, word):
    with pytest.raises(SpiceError, match=f"corner case: {word} lies outside"):
        cards.check_conditions("tt", "case", vdd, temp)


def test_corner_of_a_process_without_cards_is_refused():
    with pytest.raises(SpiceError, match="no card is published at process corner ss"):
        cards.check_conditions("ss", "case", 1.8, 25)


def test_sample_corners_lie_inside_the_fitted_range():
    for corner in configuration.corners().values():
        cards.check_conditions(corner.process, corner.name, corner.vdd, corner.temp)


# ---- Bin ranges as ngspice selects ---------------------------------------------------

LENGTHS     = [0.15, 0.18, 0.25, 0.50, 1.00]
UPPER_END   = 100.0
LOWER_END   = cards.bin_limits(LENGTHS, 0.15, UPPER_END)[0]
NEAR        = 1e-9                  # relative


def ranges(*published):
    return [cards.bin_limits(LENGTHS, length, UPPER_END) for length in published]


#   published     length (um)                             served
SERVED_CASES = [
    ((0.15, 0.18), LOWER_END * 1e6,                       False),
    ((0.15, 0.18), LOWER_END * 1e6 * (1 + NEAR),          True),
    ((0.25, 0.50), math.sqrt(0.18 * 0.25),                True),
    ((0.25, 0.50), math.sqrt(0.18 * 0.25) * (1 - NEAR),   False),
    ((0.50, 1.00), UPPER_END,                             False),
    ((0.50, 1.00), UPPER_END * (1 - NEAR),                True),
    ((0.15, 0.50), math.sqrt(0.15 * 0.18),                False),
    ((0.15, 0.50), math.sqrt(0.15 * 0.18) * (1 - NEAR),   True),
]


@pytest.mark.parametrize("published, length, expected", SERVED_CASES)
def test_a_length_is_served_from_lmin_to_below_lmax(published, length, expected):
    assert cards.served(ranges(*published), length, LOWER_END) is expected
