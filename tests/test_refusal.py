# ----------------------------------------------------------------------------
# test_refusal.py  Cells and corners that the published cards cannot serve
# ----------------------------------------------------------------------------

import copy
from pathlib import Path

import pytest

from postcorner import cards, configuration, kit, liberty, logic, runner, spice, sweep
from postcorner.__main__ import main
from postcorner.spice import SpiceError

CASES     = Path(__file__).parent / "cases" / "widths.spice"
SIX       = ("inv_2", "nand3_1", "a21oi_2", "o211ai_1", "xor2_1", "buf_8")
INVERTER  = "sky130_fd_sc_hd__inv_2"
NFET      = "sky130_fd_pr__nfet_01v8"
PFET      = "sky130_fd_pr__pfet_01v8_hvt"


# The cases were written for these publications, whatever config/devices.toml
# publishes now
SHORT     = {"nfet_01v8": [0.15], "pfet_01v8_hvt": [0.15]}
ALL       = {"nfet_01v8": [0.15, 0.18, 0.25, 0.50, 1.00],
             "pfet_01v8_hvt": [0.15, 0.18, 0.25, 0.50, 1.00]}


def published_as(publication):
    config = copy.deepcopy(sweep.load_config())
    config["publish"] = {"tt": publication}
    return config


def refused(cell, publication=SHORT):
    return cards.refusals("tt", kit.subcircuit(cell, CASES)[1], config=published_as(publication))


def exchanged(text):
    return text.replace(NFET, "@").replace(PFET, NFET).replace("@", PFET)


# ---- Device sizes ---------------------------------------------------------------

def test_width_of_042_is_refused_naming_the_served_width():
    assert refused("case_w042") == ["X0: nfet_01v8 at W 0.42 um, L 0.15 um: the card serves "
                                    "W 0.6435 to 0.6565 um"]


def test_widths_just_inside_one_percent_either_side_are_served():
    assert refused("case_w_inside") == []


def test_widths_just_past_one_percent_either_side_are_refused():
    lines = refused("case_w_outside")
    assert [line.split(":")[0] for line in lines] == ["X0", "X1"]
    assert "W 0.6566 um" in lines[0] and "W 0.6434 um" in lines[1]


def test_widths_exactly_one_percent_either_side_are_served():
    assert refused("case_w_exact") == []


def test_lengths_just_inside_the_bin_are_served():
    assert refused("case_l_inside") == []


def test_lengths_just_past_either_end_of_the_bin_are_refused():
    lines = refused("case_l_outside")
    assert [line.split(":")[0] for line in lines] == ["X0", "X1"]
    assert all(line.endswith("the card serves L 0.1485 to 0.1515 um") for line in lines)


def test_lengths_exactly_one_percent_either_side_are_served():
    assert refused("case_l_exact") == []


def test_lengths_between_swept_lengths_are_refused_naming_every_window():
    lines = refused("case_l_between", ALL)
    assert [line.split(":")[0] for line in lines] == ["X0", "X1", "X2"]
    assert "L 0.3 um" in lines[0] and "L 0.7 um" in lines[1] and "L 2 um" in lines[2]
    assert lines[0].endswith("the card serves L 0.1485 to 0.1515 um, 0.1782 to 0.1818 um, "
                             "0.2475 to 0.2525 um, 0.495 to 0.505 um, 0.99 to 1.01 um")


def test_a_length_outside_the_published_bins_is_refused():
    lines = refused("case_l_between", SHORT)
    assert [line.split(":")[0] for line in lines] == ["X0", "X1", "X2", "X3", "X4"]


def test_a_device_outside_both_windows_gets_both_lines():
    lines = refused("case_both")
    assert [line.split(":")[0] for line in lines] == ["X0", "X0"]
    assert "serves W" in lines[0] and "serves L" in lines[1]


def test_fingers_and_multipliers_are_refused():
    lines = refused("case_fingers")
    assert [line.split(":")[0] for line in lines] == ["X0", "X0", "X1", "X2"]
    assert lines[1].endswith("nf=2, and the cards were fitted with one finger and no multiplier")
    assert "mult=2" in lines[2] and "m=2" in lines[3]


def test_unpublished_and_unknown_flavours_are_refused():
    lines = refused("case_unpublished")
    assert lines[0] == "X0: nfet_01v8_lvt at W 0.65 um, L 0.15 um: no card of nfet_01v8_lvt is published at tt"
    assert lines[1] == "X1: sky130_fd_pr__special_nfet_nokit is no flavour of config/devices.toml"


def test_missing_or_garbled_sizes_are_refused():
    assert refused("case_no_size") == ["X0: nfet_01v8 gives no readable W or L",
                                       "X1: pfet_01v8_hvt gives no readable W or L"]


def test_no_published_card_at_a_process_refuses_every_device():
    lines = cards.refusals("ss", kit.subcircuit("case_w_inside", CASES)[1])
    assert len(lines) == 3 and all("is published at ss" in line for line in lines)


def test_the_six_cells_of_the_kit_are_served():
    assert {cell: cards.refusals("tt", logic.netlist(f"sky130_fd_sc_hd__{cell}")[1])
            for cell in SIX} == {cell: [] for cell in SIX}


# ---- Netlist forms ---------------------------------------------------------------------

def test_device_names_are_read_in_any_case():
    assert refused("case_upper_case") == ["X0: nfet_01v8 at W 1 um, L 0.15 um: the card serves "
                                          "W 0.6435 to 0.6565 um"]


def test_inline_comments_are_no_parameters():
    assert refused("case_comments") == ["X0: nfet_01v8 gives no readable W or L"]


def test_sizes_and_fingers_given_twice_or_garbled_are_refused():
    lines = refused("case_repeated")
    assert lines[0] == "X0: nfet_01v8 gives W or L more than once"
    assert lines[1].endswith("nf is given more than once or is no number")
    assert lines[2].endswith("mult is given more than once or is no number")
    assert len(lines) == 3


def test_suffixes_in_any_case_spaces_braces_quotes_and_continuations_are_read():
    assert refused("case_forms") == []


def test_a_size_given_as_an_expression_is_refused():
    assert refused("case_expression") == ["X0: nfet_01v8 gives no readable W or L"]


def test_an_instance_of_a_subcircuit_that_no_file_defines_is_refused():
    assert refused("case_hierarchy") == [
        "X0: sky130_fd_sc_hd__conb_1 is no subcircuit of the netlist or the cards"]


def test_an_instance_of_a_subcircuit_of_the_same_netlist_is_served():
    text = kit.subcircuit("case_w_inside", CASES)[1] + "\n" + \
        ".subckt case_top A VGND VNB VPB VPWR Y\nX0 A VGND VNB VPB VPWR Y case_w_inside\n.ends\n"
    assert cards.refusals("tt", text, config=published_as(SHORT)) == []


# ---- Exchanged devices ----------------------------------------------------------------

def test_exchanged_devices_of_inv_2_lie_outside_both_width_windows():
    lines = cards.refusals("tt", exchanged(logic.netlist(INVERTER)[1]))
    assert lines == [
        "X0: pfet_01v8_hvt at W 0.65 um, L 0.15 um: the card serves W 0.99 to 1.01 um",
        "X1: nfet_01v8 at W 1 um, L 0.15 um: the card serves W 0.6435 to 0.6565 um",
        "X2: pfet_01v8_hvt at W 0.65 um, L 0.15 um: the card serves W 0.99 to 1.01 um",
        "X3: nfet_01v8 at W 1 um, L 0.15 um: the card serves W 0.6435 to 0.6565 um",
    ]


def test_characterise_refuses_a_cell_from_its_assembled_netlist(tmp_path, monkeypatch, capsys):
    # The kit's file is untouched, so only a check of the netlist that the decks
    # include sees the exchange. No ngspice runs, because ngspice would stop at
    # the first device outside a window.
    kit_netlist = logic.netlist
    monkeypatch.setattr(logic, "netlist", lambda name: (lambda ports, text: (ports, exchanged(text)))(
        *kit_netlist(name)))
    monkeypatch.setattr(runner, "RUNS", tmp_path / "runs")
    monkeypatch.setattr(spice, "CACHE", tmp_path / "cache")
    monkeypatch.setattr(configuration, "CHAR", tmp_path / "char")
    monkeypatch.setattr(liberty, "LIB", tmp_path / "lib")
    monkeypatch.setattr(spice, "_ngspice", lambda *args, **kwargs: pytest.fail("ngspice was started"))
    earlier = configuration.table_path("tt_025C_1v80", INVERTER)
    earlier.parent.mkdir(parents=True)
    earlier.write_bytes(b"earlier tables\n")

    code = main(["characterise", "--cell", INVERTER, "--at", "tt_025C_1v80", "-j", "1"])
    lines = [line for line in capsys.readouterr().err.splitlines() if line.strip()]
    error = configuration.error_path("tt_025C_1v80", INVERTER)
    assert code == 1 and error.is_file()
    assert len(lines) == 1 and lines[0].startswith(
        f"postcorner characterise: {INVERTER} at tt_025C_1v80 has devices that no published card "
        "serves: X0: pfet_01v8_hvt at W 0.65 um"), lines
    assert "X1: nfet_01v8 at W 1 um, L 0.15 um: the card serves W 0.6435 to 0.6565 um" in \
        error.read_text()
    assert earlier.read_bytes() == b"earlier tables\n"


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


# ---- Windows ---------------------------------------------------------------------------

# A size read from a netlist may differ from an edge by parts in 1e9
PAST        = 1e-8                  # relative, just past the margin
WITHIN      = 1e-10                 # relative, within the margin
LOWER, UPPER = 0.1485e-6, 0.1515e-6

#   size (m)                   inside
INSIDE_CASES = [
    (LOWER,                     True),
    (UPPER,                     True),
    (LOWER * (1 - PAST),        False),
    (UPPER * (1 + PAST),        False),
    (LOWER * (1 - WITHIN),      True),
    (UPPER * (1 + WITHIN),      True),
    (LOWER * (1 + PAST),        True),
    (UPPER * (1 - PAST),        True),
]


@pytest.mark.parametrize("size, expected", INSIDE_CASES)
def test_a_size_is_inside_from_either_edge_included(size, expected):
    assert cards.inside(size, LOWER, UPPER) is expected


def test_a_window_is_the_swept_length_and_fitted_width_within_one_percent():
    table = sweep.load_config()["flavour"]["pfet_01v8_hvt"]
    assert cards.window(table, 0.50) == pytest.approx((0.495e-6, 0.505e-6, 0.99e-6, 1.01e-6),
                                                      rel=1e-12)


def test_a_window_of_an_unswept_length_fails():
    table = sweep.load_config()["flavour"]["nfet_01v8"]
    with pytest.raises(SpiceError, match="length 0.3 um is not a swept length"):
        cards.window(table, 0.3)
