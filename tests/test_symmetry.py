# ----------------------------------------------------------------------------
# test_symmetry.py  Source and drain overlap of the written cards by AC
# ----------------------------------------------------------------------------

import math

import numpy as np
import pytest

from postcorner import bsim4, cards, spice, sweep

FREQUENCY   = 1e6
GATE_VOLTS  = (0.0, 0.6, 1.2, 1.8)
NODE_VOLTS  = (0.45, 0.9, 1.8)
TWIN_PCT    = 1.0               # source side against drain side
KIT_PCT     = 5.0               # card against kit, either side
OFF_SIDE    = 0.3               # most gate-to-node voltage judged against the kit
FLAVOURS    = ("nfet_01v8", "pfet_01v8_hvt")
POINTS      = [(g, n) for g in GATE_VOLTS for n in NODE_VOLTS]

# At Vds 0 the AC terminal's role in BSIM4's channel charge partition depends
# on which terminal carries it, even in the kit, so every point has the node
# above the other terminal. Where the channel is inverted at the node the
# figure is mostly intrinsic charge, which the C-V stage fits at Vds 0.05 V and
# 1.8 V only, so the kit comparison takes the points whose gate-to-node voltage
# is at most 0.3 V, where overlap and fringing set it.
JUDGED      = np.array([g - n <= OFF_SIDE for g, n in POINTS])


def gate_to_node(models, dev, node, folder):
    """Gate-to-node capacitance (F) with the drain or the source on the AC node.

    The other diffusion terminal and the bulk sit at 0 V. Each bias point is
    a copy of the device with its own sources, so one AC run gives them all.
    """
    sign = dev.sign
    lines, meters = [], []
    for k, (vg, vn) in enumerate(POINTS):
        lines.append(f"vg{k} g{k} 0 dc {sign * vg:.6g}")
        lines.append(f"vn{k} n{k} 0 dc {sign * vn:.6g} ac 1")
        d, s = (f"n{k}", "0") if node == "drain" else ("0", f"n{k}")
        lines.append(f"x{k} {d} g{k} {s} 0 {dev.subckt} w={dev.w} l={dev.l}")
        meters.append(f"i(vg{k})")
    deck = "\n".join([
        "* postcorner gate-to-node capacitance",
        ".option scale=1.0u",
        models,
        *lines,
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}",
        "wrdata cap.dat " + " ".join(meters),
        ".endc",
        ".end",
    ]) + "\n"
    names, data = spice.run(deck, folder, {"cap.dat": None}, title="cap")["cap.dat"]
    imaginary = data[0, 2::2]
    if imaginary.size != len(meters):
        raise AssertionError(f"{imaginary.size} capacitances for {len(meters)} bias points")
    return np.abs(imaginary) / (2 * math.pi * FREQUENCY)


@pytest.fixture(scope="module")
def capacitances(tmp_path_factory):
    folder = tmp_path_factory.mktemp("symmetry")
    found = {}
    for flavour in FLAVOURS:
        dev = sweep.device(flavour, 0.15)
        card = cards.write_card("tt", flavour, [0.15], folder=folder / flavour)
        for source, models in (("card", f".include {card}"), ("kit", sweep.kit_models("tt"))):
            for node in ("drain", "source"):
                found[flavour, source, node] = gate_to_node(models, dev, node,
                                                            folder / f"{flavour}_{source}_{node}")
    return found


def test_written_cards_carry_each_source_twin_equal_to_its_drain_side():
    values = bsim4.symmetric({"cgdo": 2.6e-10, "cgso": 5.1e-11, "cgdl": 1e-11, "ckappad": 0.7})
    assert values["cgso"] == values["cgdo"] == 2.6e-10
    assert values["cgsl"] == values["cgdl"] and values["ckappas"] == values["ckappad"]
    card = bsim4.model_card("c0", "n", {"cgdo": 2.6e-10, "cgso": 5.1e-11})
    assert "cgso=2.6e-10" in card and "5.1e-11" not in card


@pytest.mark.parametrize("flavour", FLAVOURS)
def test_card_gate_overlap_is_the_same_from_source_and_drain(capacitances, flavour):
    drain, source = capacitances[flavour, "card", "drain"], capacitances[flavour, "card", "source"]
    worst = float(np.max(np.abs(source / drain - 1))) * 100
    assert worst <= TWIN_PCT, f"source-side capacitance differs by {worst:.2f} %"


@pytest.mark.parametrize("flavour", FLAVOURS)
def test_kit_gate_overlap_is_the_same_from_source_and_drain(capacitances, flavour):
    drain, source = capacitances[flavour, "kit", "drain"], capacitances[flavour, "kit", "source"]
    assert float(np.max(np.abs(source / drain - 1))) * 100 <= TWIN_PCT


@pytest.mark.parametrize("flavour", FLAVOURS)
@pytest.mark.parametrize("node", ("drain", "source"))
def test_card_gate_to_node_capacitance_matches_the_kit(capacitances, flavour, node):
    card, kit = capacitances[flavour, "card", node], capacitances[flavour, "kit", node]
    assert np.all(kit > 0)
    card, kit = card[JUDGED], kit[JUDGED]
    worst = float(np.max(np.abs(card / kit - 1))) * 100
    assert worst <= KIT_PCT, f"{node} side differs from the kit by {worst:.2f} %"
