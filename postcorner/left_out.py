# ----------------------------------------------------------------------------
# left_out.py  Cells, arcs and corners left out of the library
# ----------------------------------------------------------------------------

import re
from dataclasses import dataclass

from . import configuration, logic
from .configuration import CharacteriseError

ALL       = "all"
KEYS      = ("cell", "arc", "corner", "error", "run")
PENDING   = "plan:left_out:"

# The measured error must carry its unit, and the run must be named as the
# steps name their own runs, so that the item can be traced to a report.
ERROR     = re.compile(r"\d(?:\.\d+)? ?(?:%|ps)(?!\w)")
RUN_NAME  = re.compile(r"postcorner \w+ \w+ \d{4}-\d\d-\d\dT\d\d:\d\dZ at commit [0-9a-f]{7,40}")


@dataclass(frozen=True)
class Item:
    cell: str
    arc: str
    corner: str
    error: str
    run: str

    @property
    def key(self):
        """Key of the item's row in signoff/pending."""
        return f"{PENDING}{self.cell}/{self.arc}/{self.corner}"

    def covers(self, cell, arc, corner):
        return self.cell in (ALL, cell) and self.arc in (ALL, arc) and self.corner in (ALL, corner)

    def reason(self):
        return f"{self.error}, in the run '{self.run}'"


# ---- Reading ---------------------------------------------------------------

def known_corners(corners_path=None):
    """Every corner an item may name: the sample corners of corners.toml and
    the whole validation set of each process."""
    corners_path = corners_path or configuration.CORNERS
    found = configuration.corners(corners_path)
    names = set(found)
    for process in {entry.process for entry in found.values()}:
        names |= {entry.name for entry in configuration.conditions(process, corners_path, whole=True)}
    return names


def items(path=None, corners_path=None):
    """The [[left_out]] items of config/cells.toml, each checked."""
    path = path or configuration.CELLS
    config = configuration._toml(path)
    entries = config.get("left_out", [])
    if not isinstance(entries, list):
        raise CharacteriseError(f"{path}: left_out must be an array of tables ([[left_out]])")
    corners = None
    found = []
    for number, entry in enumerate(entries, start=1):
        where = f"{path}: left_out item {number}"
        if not isinstance(entry, dict):
            raise CharacteriseError(f"{where} is no table")
        if missing := [key for key in KEYS if key not in entry]:
            raise CharacteriseError(f"{where} gives no {', '.join(missing)}")
        if unknown := sorted(set(entry) - set(KEYS)):
            raise CharacteriseError(f"{where} has unknown keys {', '.join(unknown)}")
        if bad := [key for key in KEYS if not isinstance(entry[key], str) or not entry[key].strip()]:
            raise CharacteriseError(f"{where}: {', '.join(bad)} must be non-empty text")
        item = Item(*(entry[key].strip() for key in KEYS))

        # cell, arc and corner
        if item.cell != ALL and item.cell not in config.get("cell", {}):
            raise CharacteriseError(f"{where}: unknown cell {item.cell!r}")
        if item.arc != ALL:
            if item.cell == ALL:
                raise CharacteriseError(f"{where}: arc {item.arc} names no cell")
            arcs = [arc.name for arc in logic.cell(item.cell, path).arcs]
            if item.arc not in arcs:
                raise CharacteriseError(f"{where}: {item.cell} has no arc {item.arc!r} "
                                        f"(arcs {', '.join(arcs)})")
        if item.corner != ALL:
            corners = corners if corners is not None else known_corners(corners_path)
            if item.corner not in corners:
                raise CharacteriseError(f"{where}: unknown corner {item.corner!r}")
        elif item.cell == ALL:
            raise CharacteriseError(f"{where} leaves out every cell at every corner")

        # measured error and its run
        if not ERROR.search(item.error):
            raise CharacteriseError(f"{where}: error {item.error!r} gives no measured figure "
                                    "in % or ps")
        if not RUN_NAME.fullmatch(item.run):
            raise CharacteriseError(f"{where}: run {item.run!r} is no run name "
                                    "('postcorner STEP CORNER STAMP at commit HASH')")
        if any(other.key == item.key for other in found):
            raise CharacteriseError(f"{where}: {item.cell} {item.arc} at {item.corner} "
                                    "is given twice")
        found.append(item)
    return found


# ---- Questions -------------------------------------------------------------

def corner_item(found, corner):
    """The item that leaves a whole corner out, or None."""
    return next((item for item in found if item.cell == ALL and item.arc == ALL
                 and item.corner == corner), None)


def cell_item(found, cell, corner):
    """The item that leaves a whole cell out at a corner, or None."""
    return next((item for item in found if item.arc == ALL and item.covers(cell, ALL, corner)),
                None)


def arc_item(found, cell, arc, corner):
    """The item that leaves an arc of a cell out at a corner, or None."""
    return next((item for item in found if item.covers(cell, arc, corner)), None)


# ---- Pending rows ----------------------------------------------------------

def pending_rows(text):
    """Rows keyed plan:left_out:CELL/ARC/CORNER, as key to reason."""
    rows = {}
    for line in text.splitlines():
        if line.startswith(PENDING):
            key, _, reason = line.partition(" ")
            rows[key] = reason.strip()
    return rows


def pending_differences(found, text):
    """Items without a pending row that gives a measured error, and rows
    without their item."""
    rows = pending_rows(text)
    lacking = [item.key for item in found if not ERROR.search(rows.get(item.key, ""))]
    stale = sorted(set(rows) - {item.key for item in found})
    return lacking, stale
