# ----------------------------------------------------------------------------
# test_left_out.py  Left-out items, their pending rows, library and bench
# ----------------------------------------------------------------------------

import json
from pathlib import Path

import pytest

from postcorner import configuration, left_out, liberty, logic, validation
from postcorner.characterise import write_table
from postcorner.configuration import CharacteriseError
from postcorner.left_out import Item

ROOT        = Path(__file__).parents[1]
CASES       = Path(__file__).parent / "cases"
PLANTED     = CASES / "cells_left_out.toml"
PENDING     = ROOT / "signoff" / "pending"
INVERTER    = "sky130_fd_sc_hd__inv_2"
NAND        = "sky130_fd_sc_hd__nand3_1"
CORNER      = "tt_025C_1v80"
RUN         = "postcorner validate tt 2000-01-01T00:00Z at commit 0000000"
FF          = 1e-15

ITEM = {"cell": INVERTER, "arc": "A->Y", "corner": "tt_n30C_1v28",
        "error": "rise delay 3.07 ps (7.4 %) fast, ratio 1.48", "run": RUN}


LEFT_OUT    = "# ---- Left-out items"


def written(tmp_path, *entries, raw=None):
    """A copy of config/cells.toml with the given items in place of its own,
    and a raw top-level line before its tables."""
    cells = configuration.CELLS.read_text().split(LEFT_OUT)[0]
    assert "[[left_out]]" not in cells
    lines = [raw or "", cells]
    for entry in entries:
        lines.append("[[left_out]]")
        lines += [f"{key} = {json.dumps(value)}" for key, value in entry.items()]
    path = tmp_path / "cells.toml"
    path.write_text("\n".join(lines) + "\n")
    return path


# ---- Committed items -------------------------------------------------------

def test_committed_items_stand_on_the_pending_list_and_no_other_row():
    found = left_out.items()
    assert left_out.pending_differences(found, PENDING.read_text()) == ([], [])


def test_no_item_is_left_out_in_this_release():
    assert left_out.items() == []


def test_report_names_every_left_out_item_and_says_when_there_is_none(tmp_path):
    found = left_out.items(written(tmp_path, ITEM))
    lines = validation.left_out_lines(found)
    assert [line for line in lines if line.startswith(f"| {INVERTER} ")] == [
        f"| {INVERTER} | A->Y | tt_n30C_1v28 | {found[0].error} | {found[0].run} |"]
    assert validation.left_out_lines([])[-1].startswith("No cell, arc or corner is left out")


# ---- Pending rows ----------------------------------------------------------

def test_an_item_without_its_row_fails_and_with_it_passes(tmp_path):
    found = left_out.items(written(tmp_path, ITEM))
    key = f"plan:left_out:{INVERTER}/A->Y/tt_n30C_1v28"
    assert left_out.pending_differences(found, "plan:vt:other  no figure\n") == ([key], [])
    row = f"{key}  rise delay 3.07 ps fast at 1.28 V and -30 C, ratio 1.48\n"
    assert left_out.pending_differences(found, row) == ([], [])


def test_a_row_without_its_measured_error_fails(tmp_path):
    found = left_out.items(written(tmp_path, ITEM))
    row = f"plan:left_out:{INVERTER}/A->Y/tt_n30C_1v28  misses the validation bench\n"
    assert left_out.pending_differences(found, row) == ([found[0].key], [])


def test_a_row_without_its_item_fails(tmp_path):
    row = f"plan:left_out:{INVERTER}/A->Y/tt_n30C_1v28  rise delay 3.07 ps fast\n"
    assert left_out.pending_differences([], row) == ([], [f"plan:left_out:{INVERTER}/A->Y/tt_n30C_1v28"])
    other = f"plan:left_out:{INVERTER}/all/tt_n30C_1v28  rise delay 3.07 ps fast\n"
    found = left_out.items(written(tmp_path, ITEM))
    assert left_out.pending_differences(found, row + other) == \
        ([], [f"plan:left_out:{INVERTER}/all/tt_n30C_1v28"])


# ---- Garbled items -----------------------------------------------------------

@pytest.mark.parametrize("change, message", [
    ({"cell": None}, "gives no cell"),
    ({"run": None}, "gives no run"),
    ({"reason": "slow"}, "unknown keys reason"),
    ({"error": 1.04}, "error must be non-empty text"),
    ({"arc": ""}, "arc must be non-empty text"),
    ({"cell": "sky130_fd_sc_hd__inv_4"}, "unknown cell 'sky130_fd_sc_hd__inv_4'"),
    ({"arc": "B->Y"}, "has no arc 'B->Y'"),
    ({"cell": "all"}, "arc A->Y names no cell"),
    ({"corner": "tt_n40C_1v05"}, "unknown corner 'tt_n40C_1v05'"),
    ({"cell": "all", "arc": "all", "corner": "all"}, "leaves out every cell at every corner"),
    ({"error": "misses the bench"}, "gives no measured figure"),
    ({"error": "ratio 1.48"}, "gives no measured figure"),
    ({"run": "the last run"}, "is no run name"),
    ({"run": "postcorner validate tt 2026-12-20T21:00Z"}, "is no run name"),
])
def test_garbled_item_fails(tmp_path, change, message):
    entry = {key: value for key, value in (ITEM | change).items() if value is not None}
    with pytest.raises(CharacteriseError, match=message):
        left_out.items(written(tmp_path, entry))


def test_item_given_twice_fails(tmp_path):
    with pytest.raises(CharacteriseError, match="left_out item 2: .* is given twice"):
        left_out.items(written(tmp_path, ITEM, ITEM | {"error": "rise delay 3.1 ps fast"}))


@pytest.mark.parametrize("raw, message", [
    ("left_out = 3", "left_out must be an array of tables"),
    ("left_out = [3]", "left_out item 1 is no table"),
])
def test_left_out_that_is_no_array_of_tables_fails(tmp_path, raw, message):
    with pytest.raises(CharacteriseError, match=message):
        left_out.items(written(tmp_path, raw=raw))


def test_items_of_every_kind_are_read(tmp_path):
    entries = [ITEM,
               ITEM | {"arc": "all", "corner": "all"},
               ITEM | {"cell": "all", "arc": "all", "corner": "tt_100C_1v80"},
               ITEM | {"cell": NAND, "arc": "C->Y", "corner": "tt_115C_1v93"}]
    found = left_out.items(written(tmp_path, *entries))
    assert [item.key for item in found] == [
        f"plan:left_out:{INVERTER}/A->Y/tt_n30C_1v28", f"plan:left_out:{INVERTER}/all/all",
        "plan:left_out:all/all/tt_100C_1v80", f"plan:left_out:{NAND}/C->Y/tt_115C_1v93"]


# ---- Questions -------------------------------------------------------------

def test_each_item_covers_its_own_cell_arc_and_corner():
    arc = Item(NAND, "B->Y", CORNER, "1 ps", RUN)
    cell = Item(INVERTER, "all", "all", "1 ps", RUN)
    corner = Item("all", "all", "tt_100C_1v80", "1 ps", RUN)
    found = [arc, cell, corner]
    assert left_out.arc_item(found, NAND, "B->Y", CORNER) is arc
    assert left_out.arc_item(found, NAND, "A->Y", CORNER) is None
    assert left_out.arc_item(found, NAND, "B->Y", "tt_n30C_1v28") is None
    assert left_out.cell_item(found, NAND, CORNER) is None
    assert left_out.cell_item(found, INVERTER, "tt_n30C_1v28") is cell
    assert left_out.cell_item(found, NAND, "tt_100C_1v80") is corner
    assert left_out.corner_item(found, "tt_100C_1v80") is corner
    assert left_out.corner_item(found, CORNER) is None


# ---- Library -----------------------------------------------------------------

def characterised(tmp_path, monkeypatch, cells):
    """Made-up tables and records of cells at CORNER under tmp_path."""
    from test_liberty import rows_of

    monkeypatch.setattr(configuration, "CHAR", tmp_path / "char")
    monkeypatch.setattr(liberty, "LIB", tmp_path / "lib")
    levels = {key: 0.5 for key in liberty.kit.THRESHOLDS}
    monkeypatch.setattr(configuration, "thresholds", lambda corner: levels)
    (tmp_path / "char" / CORNER).mkdir(parents=True)
    for name in cells:
        write_table(configuration.table_path(CORNER, name), rows_of(logic.cell(name)))
        configuration.record_path(CORNER, name).write_text(json.dumps({
            "cell": name, "corner": CORNER, "vdd": 1.8, "temp": 25, "function": {
                "result": "pass", "text": {pin: function.text
                                           for pin, function in logic.cell(name).functions}},
            "thresholds": levels, "models": ".include cards"}))


def test_liberty_writes_no_left_out_arc(tmp_path, monkeypatch, capsys):
    characterised(tmp_path, monkeypatch, [INVERTER, NAND])
    monkeypatch.setattr(configuration, "CELLS", PLANTED)
    text = liberty.run(CORNER, [INVERTER, NAND]).read_text()
    nand = text[text.index(f"cell ({NAND})"):]
    assert nand.count("timing () {") == 2
    assert "related_pin : A;" in nand and "related_pin : C;" in nand and "related_pin : B;" not in nand
    assert "nand3_1_B_Y" not in text and "nand3_1_A_Y" in text
    assert f"cell ({INVERTER})" in text and "pin (B)" in nand
    assert f"{NAND} B->Y left out of postcorner_{CORNER}" in capsys.readouterr().err

    # the same tables without the item
    monkeypatch.setattr(configuration, "CELLS", ROOT / "config" / "cells.toml")
    whole = liberty.run(CORNER, [INVERTER, NAND]).read_text()
    assert whole[whole.index(f"cell ({NAND})"):].count("timing () {") == 3


def test_liberty_writes_no_left_out_cell_or_corner(tmp_path, monkeypatch, capsys):
    characterised(tmp_path, monkeypatch, [INVERTER, NAND])
    text = PLANTED.read_text()
    cell = tmp_path / "cells_cell.toml"
    cell.write_text(text.replace('arc    = "B->Y"', 'arc    = "all"'))
    monkeypatch.setattr(configuration, "CELLS", cell)
    library = liberty.run(CORNER, [INVERTER, NAND])
    assert f"cell ({NAND})" not in library.read_text() and f"cell ({INVERTER})" in library.read_text()

    corner = tmp_path / "cells_corner.toml"
    corner.write_text(text.replace('arc    = "B->Y"', 'arc    = "all"')
                      .replace(f'cell   = "{NAND}"', 'cell   = "all"'))
    monkeypatch.setattr(configuration, "CELLS", corner)
    assert library.is_file()
    assert liberty.run(CORNER, [INVERTER, NAND]) is None
    assert not library.exists()
    assert f"postcorner_{CORNER} left out by {corner}" in capsys.readouterr().err


# ---- Validation bench ------------------------------------------------------

def test_bench_judges_only_what_the_library_holds():
    cells = [logic.cell(INVERTER), logic.cell(NAND)]
    where = [entry for entry in configuration.conditions("tt") if entry.name in
             ("tt_n30C_1v28", "tt_000C_1v28", "tt_100C_1v44")]
    capacitances = {INVERTER: {"A": 4 * FF}, NAND: {pin: 2 * FF for pin in ("A", "B", "C")}}
    found = [Item(NAND, "B->Y", "tt_n30C_1v28", "1 ps", RUN),
             Item(INVERTER, "all", "tt_n30C_1v28", "1 ps", RUN),
             Item("all", "all", "tt_100C_1v44", "1 ps", RUN)]
    copies = validation.plan(where, cells, capacitances, found)
    assert set(copies) == {"tt_n30C_1v28", "tt_000C_1v28"}
    assert {(cell.name, point.arc.name) for cell, point in copies["tt_n30C_1v28"]} == \
        {(NAND, "A->Y"), (NAND, "C->Y")}
    assert {(cell.name, point.arc.name) for cell, point in copies["tt_000C_1v28"]} == \
        {(INVERTER, "A->Y"), (NAND, "A->Y"), (NAND, "B->Y"), (NAND, "C->Y")}
