# ----------------------------------------------------------------------------
# liberty.py  Liberty libraries from characterised tables
# ----------------------------------------------------------------------------

import csv
import gzip
import json
import math
import re
import sys
import zlib
from pathlib import Path

import numpy as np

from . import configuration, grid, kit, left_out, logic, spice
from .configuration import COLUMNS, FIGURES, POINTS
from .logic import EDGES
from .spice import ROOT, SpiceError

LIB      = ROOT / "build" / "lib"

# ---- Units -----------------------------------------------------------------

TIME          = 1e-9        # s, time_unit
CAPACITANCE   = 1e-12       # F, capacitive_load_unit
MAX_SLEW      = grid.SLEW_MAX / TIME
FORMAT        = "{:.7g}"
PREFIX        = "sky130_fd_sc_hd__"

# ---- Supply pins -----------------------------------------------------------

# (pin, pg_type, related_bias_pin), each well pin being a device-layer connection
PG_PINS = (("VGND", "primary_ground", "VNB"),
           ("VNB",  "pwell",          None),
           ("VPB",  "nwell",          None),
           ("VPWR", "primary_power",  "VPB"))
GROUND_PINS = ("VGND", "VNB")


class LibertyError(SpiceError):
    pass


# ---- Inputs ----------------------------------------------------------------

def read_table(path):
    """Rows of a characterisation table, each checked for form and number."""
    path = Path(path)
    if not path.is_file():
        raise LibertyError(f"characterisation table {path} does not exist")
    rows = []
    try:
        with gzip.open(path, "rt", newline="") as handle:
            reader = csv.reader(handle)
            header = next(reader, None)
            if header is None or tuple(header) != COLUMNS:
                raise LibertyError(f"{path}:1: header {header}, expected {list(COLUMNS)}")
            for fields in reader:
                rows.append(_row(path, reader.line_num, fields))
    except (OSError, EOFError, zlib.error, csv.Error, UnicodeDecodeError) as error:
        raise LibertyError(f"{path}: unreadable ({error})") from None
    if not rows:
        raise LibertyError(f"{path}: no measurement")
    return rows


def _row(path, line, fields):
    if len(fields) != len(COLUMNS):
        raise LibertyError(f"{path}:{line}: {len(fields)} fields, expected {len(COLUMNS)}")
    row = dict(zip(COLUMNS, fields))
    for key, allowed in (("figure", FIGURES), ("edge", EDGES), ("point", POINTS)):
        if row[key] not in allowed:
            raise LibertyError(f"{path}:{line}: {key} {row[key]!r} is not one of {', '.join(allowed)}")
    for key in ("pin", "related_pin", "state"):
        if not re.fullmatch(r"[!&\w\[\]]+", row[key]):
            raise LibertyError(f"{path}:{line}: {key} {row[key]!r} is no pin name or state")
    for key in ("slew", "load", "value"):
        try:
            row[key] = float(row[key])
        except ValueError:
            raise LibertyError(f"{path}:{line}: {key} {row[key]!r} is not a number") from None
        if not math.isfinite(row[key]):
            raise LibertyError(f"{path}:{line}: {key} is not finite")
    return row


RECORD = {"cell": str, "corner": str, "vdd": (int, float), "temp": (int, float),
          "function": dict, "thresholds": dict, "models": str}


def read_record(path):
    """A characterisation record, checked for the fields that liberty reads."""
    path = Path(path)
    if not path.is_file():
        raise LibertyError(f"characterisation record {path} does not exist")
    try:
        record = json.loads(spice.read_text(path, LibertyError))
    except json.JSONDecodeError as error:
        raise LibertyError(f"{path}: unreadable ({error})") from None
    if not isinstance(record, dict):
        raise LibertyError(f"{path}: no table of fields")
    for key, kind in RECORD.items():
        if key not in record:
            raise LibertyError(f"{path}: no {key}")
        if isinstance(record[key], bool) or not isinstance(record[key], kind):
            raise LibertyError(f"{path}: {key} is {str(record[key])[:40]}, of the wrong kind")
    return record


def lef_area(cell_name):
    """Area of a cell's abstract in the kit's LEF, in square microns."""
    path = kit.root() / "libs.ref" / kit.LIBRARY / "lef" / f"{kit.LIBRARY}.lef"
    if not path.is_file():
        raise LibertyError(f"kit file {path} does not exist")
    macro = re.search(rf"^MACRO\s+{re.escape(cell_name)}\s*$(.*?)^END\s+{re.escape(cell_name)}\s*$",
                      path.read_text(), re.M | re.S)
    size = macro and re.search(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", macro.group(1), re.M)
    if not size:
        raise LibertyError(f"{path}: no SIZE of macro {cell_name}")
    return float(size.group(1)) * float(size.group(2))


def check_conditions(path, record, corner):
    """Refuses tables recorded at another supply or temperature than the
    corner that the library is written for."""
    try:
        vdd, temp = float(record["vdd"]), float(record["temp"])
    except (KeyError, TypeError, ValueError):
        raise LibertyError(f"{path}: no recorded supply and temperature") from None
    if not (abs(vdd - corner.vdd) <= 1e-9 and abs(temp - corner.temp) <= 1e-9):
        raise LibertyError(f"{path} was characterised at {vdd:g} V, {temp:g} C, and "
                           f"{configuration.CORNERS} gives {corner.vdd:g} V, {corner.temp:g} C "
                           f"for {corner.name}; run 'postcorner characterise' again")


def check_function(path, record, cell):
    """Refuses tables checked against another function text than the cell's
    in config/cells.toml."""
    wanted = {pin: function.text for pin, function in cell.functions}
    checked = record["function"].get("text")
    if checked != wanted:
        shown = ", ".join(f"{pin} = {text}" for pin, text in checked.items()) \
            if isinstance(checked, dict) and checked else "no function text"
        raise LibertyError(f"{path} was checked against {shown}, and {configuration.CELLS} gives "
                           f"{', '.join(f'{pin} = {text}' for pin, text in wanted.items())} "
                           "for the cell; run 'postcorner characterise' again")


# ---- Tables ----------------------------------------------------------------

class Arc:
    """Liberty tables of one arc: its grid and the slowest state of each sense."""

    def __init__(self, path, arc, rows):
        self.arc = arc
        mine = [row for row in rows if row["point"] == "grid" and row["figure"] in ("delay", "transition")
                and row["pin"] == arc.pin and row["related_pin"] == arc.related]
        if not mine:
            raise LibertyError(f"{path}: no table of arc {arc.name}")
        self.slews = sorted({row["slew"] for row in mine})
        self.loads = sorted({row["load"] for row in mine})
        if len(self.slews) < 2 or len(self.loads) < 2:
            raise LibertyError(f"{path}: arc {arc.name} has a grid of "
                               f"{len(self.slews)}x{len(self.loads)} points")
        found = {}
        for row in mine:
            key = (row["state"], row["edge"], row["figure"], row["slew"], row["load"])
            if key in found:
                raise LibertyError(f"{path}: arc {arc.name} {row['figure']} {row['edge']} when "
                                   f"{row['state']} at slew {row['slew']:g}, load "
                                   f"{row['load']:g} is given twice")
            found[key] = row["value"]
        if unknown := {row["state"] for row in mine} - {state.when for state in arc.states}:
            raise LibertyError(f"{path}: arc {arc.name} has no state {', '.join(sorted(unknown))}")
        self.tables = {}
        for state in arc.states:
            for edge in EDGES:
                for figure in ("delay", "transition"):
                    keys = [(state.when, edge, figure, slew, load) for slew in self.slews for load in self.loads]
                    if lost := [key for key in keys if key not in found]:
                        raise LibertyError(f"{path}: arc {arc.name} {figure} {edge} when {state.when} "
                                           f"lacks {len(lost)} of its {len(keys)} grid points")
                    self.tables[(state.when, edge, figure)] = np.array(
                        [found[key] for key in keys]).reshape(len(self.slews), len(self.loads))

    def groups(self):
        """(sense, when or None, {edge: (delay, slew)}) of each timing group."""
        senses = {}
        for state in self.arc.states:
            senses.setdefault(state.sense, []).append(state)
        found = []
        for sense, states in senses.items():
            when = None if len(senses) == 1 else " | ".join(f"({state.when})" for state in states)
            tables = {}
            for edge in EDGES:
                delays = [self.tables[(state.when, edge, "delay")] for state in states]
                slopes = [self.tables[(state.when, edge, "transition")] for state in states]
                tables[edge] = grid.envelope(delays, slopes)
            found.append((sense, when, tables))
        return found


def capacitances(path, rows, pin):
    """(rise, fall) input capacitance of a pin, the largest of its states."""
    found = []
    for edge in EDGES:
        values = [row["value"] for row in rows if row["figure"] == "capacitance"
                  and row["pin"] == pin and row["edge"] == edge]
        if not values:
            raise LibertyError(f"{path}: no {edge} capacitance of pin {pin}")
        found.append(max(values))
    return tuple(found)


# ---- Text ------------------------------------------------------------------

def _number(value):
    return FORMAT.format(value)


def _index(values, scale):
    return '"' + ", ".join(_number(value / scale) for value in values) + '"'


def _values(table, scale, indent):
    rows = ['"' + ", ".join(_number(value / scale) for value in row) + '"' for row in table]
    separator = ", \\\n" + indent + "       "
    return f"values({separator.join(rows)});"


def template_name(cell_name, arc):
    return f"{cell_name.removeprefix(PREFIX)}_{arc.related}_{arc.pin}"


def template(name, table):
    return [f"    lu_table_template ({name}) {{",
            "        variable_1 : input_net_transition;",
            "        variable_2 : total_output_net_capacitance;",
            f"        index_1 ({_index(table.slews, TIME)});",
            f"        index_2 ({_index(table.loads, CAPACITANCE)});",
            "    }"]


def cell_group(cell, path, rows, area, arcs=None):
    """Lines of one cell group, with the names and tables of its templates;
    arcs, where given, names the arcs whose timing groups are written."""
    tables = {arc: Arc(path, arc, rows) for arc in cell.arcs if arcs is None or arc.name in arcs}
    lines = [f"    cell ({cell.name}) {{", f"        area : {_number(area)};"]
    for pin, kind, bias in PG_PINS:
        lines += [f"        pg_pin ({pin}) {{", f"            pg_type : {kind};",
                  f"            voltage_name : {pin};"]
        lines += [f"            related_bias_pin : {bias};"] if bias else \
                 ["            physical_connection : device_layer;"]
        lines.append("        }")
    # capacitance is the mean of rise and fall, as the kit's libraries give it
    for pin in cell.inputs:
        rise, fall = capacitances(path, rows, pin)
        lines += [f"        pin ({pin}) {{", "            direction : input;",
                  f"            capacitance : {_number((rise + fall) / 2 / CAPACITANCE)};",
                  f"            rise_capacitance : {_number(rise / CAPACITANCE)};",
                  f"            fall_capacitance : {_number(fall / CAPACITANCE)};",
                  f"            max_transition : {_number(MAX_SLEW)};",
                  "            related_power_pin : VPWR;", "            related_ground_pin : VGND;",
                  "        }"]
    for pin in cell.outputs:
        own = [arc for arc in tables if arc.pin == pin]
        heaviest = max(tables[arc].loads[-1] for arc in own) if own else None
        lines += [f"        pin ({pin}) {{", "            direction : output;",
                  f'            function : "{cell.function(pin).text}";',
                  "            related_power_pin : VPWR;", "            related_ground_pin : VGND;"]
        if heaviest:
            lines.append(f"            max_capacitance : {_number(heaviest / CAPACITANCE)};")
        for arc in own:
            lines += _timing(cell, arc, tables[arc])
        lines.append("        }")
    lines.append("    }")
    templates = {template_name(cell.name, arc): tables[arc] for arc in tables}
    return lines, templates


def _timing(cell, arc, table):
    name, indent = template_name(cell.name, arc), " " * 20
    lines = []
    for sense, when, edges in table.groups():
        lines += ["            timing () {", f"                related_pin : {arc.related};",
                  f"                timing_sense : {sense};", "                timing_type : combinational;"]
        if when:
            lines.append(f'                when : "{when}";')
        for edge in EDGES:
            delay, slope = edges[edge]
            for group, values in ((f"cell_{edge}", delay), (f"{edge}_transition", slope)):
                lines += [f"                {group} ({name}) {{",
                          f"                    index_1 ({_index(table.slews, TIME)});",
                          f"                    index_2 ({_index(table.loads, CAPACITANCE)});",
                          f"                    {_values(values, TIME, indent)}",
                          "                }"]
        lines.append("            }")
    return lines


def library_text(corner, levels, models, cells):
    """Whole library text; cells holds (lines, templates) of each cell group."""
    name = library_name(corner.name)
    models = [line.strip() for text in models for line in text.splitlines() if line.strip()]
    source = "; ".join(models) if models else "no cell was characterised"
    quoted = source.replace('"', "'")
    lines = ["/*", f" * {name}.lib",
             " * Generated by postcorner liberty from ngspice characterisation with these models:"]
    lines += [f" *   {text}" for text in models] or [" *   none"]
    lines += [f" * Delay and slew thresholds of the kit's {corner.threshold_source} library.", " */",
              f"library ({name}) {{",
              f'    comment : "Generated by postcorner liberty from models {quoted}";',
              "    delay_model : table_lookup;",
              "    time_unit : \"1ns\";", "    voltage_unit : \"1V\";", "    current_unit : \"1mA\";",
              "    leakage_power_unit : \"1nW\";", "    pulling_resistance_unit : \"1kohm\";",
              "    capacitive_load_unit (1, pf);"]
    lines += [f"    {key} : {_number(100 * levels[key])};" for key in kit.THRESHOLDS]
    lines += ["    slew_derate_from_library : 1;",
              f"    default_max_transition : {_number(MAX_SLEW)};",
              f"    nom_process : {_number(corner.nom_process)};",
              f"    nom_voltage : {_number(corner.vdd)};",
              f"    nom_temperature : {_number(corner.temp)};",
              f"    operating_conditions ({corner.name}) {{",
              f"        process : {_number(corner.nom_process)};",
              f"        voltage : {_number(corner.vdd)};",
              f"        temperature : {_number(corner.temp)};",
              "    }",
              f"    default_operating_conditions : {corner.name};"]
    for pin, _, _ in PG_PINS:
        lines.append(f"    voltage_map ({pin}, {_number(0.0 if pin in GROUND_PINS else corner.vdd)});")
    for _, templates in cells:
        for template_id, table in templates.items():
            lines += template(template_id, table)
    for group, _ in cells:
        lines += group
    lines.append("}")
    return "\n".join(lines) + "\n"


def library_name(corner_name):
    return f"postcorner_{corner_name}"


def library_path(corner_name):
    return LIB / corner_name / f"{library_name(corner_name)}.lib"


# ---- Step ------------------------------------------------------------------

def run(corner_name, cells):
    """Writes build/lib/CORNER/postcorner_CORNER.lib from the tables of every
    cell, leaving out every cell, arc or corner that a left-out item names.

    A cell without tables, with an error file from a later characterisation,
    or with tables checked against another function stops the step, unless
    an item leaves the whole cell or the whole corner out.

    Returns the library written, or None for a corner left out, whose older
    library is removed so that nothing publishes it.
    """
    corner = configuration.corner(corner_name)
    found = left_out.items()
    if item := left_out.corner_item(found, corner_name):
        library_path(corner_name).unlink(missing_ok=True)
        print(f"{library_name(corner_name)} left out by {configuration.CELLS}: {item.reason()}",
              file=sys.stderr)
        return None
    groups, models, levels = [], [], None
    for name in cells:
        if item := left_out.cell_item(found, name, corner_name):
            print(f"{name} left out of {library_name(corner_name)} by {configuration.CELLS}: "
                  f"{item.reason()}", file=sys.stderr)
            continue
        # characterise keeps the earlier tables beside the error of a later run
        error = configuration.error_path(corner_name, name)
        if error.is_file():
            reason = next((line.strip() for line in
                           spice.read_text(error, LibertyError).splitlines() if line.strip()),
                          "no reason given")
            raise LibertyError(f"{error}: {reason}; characterise the cell again, or leave it out "
                               f"by an item of {configuration.CELLS}")
        record_file = configuration.record_path(corner_name, name)
        record = read_record(record_file)
        if (record.get("cell"), record.get("corner")) != (name, corner_name):
            raise LibertyError(f"{record_file} describes {record.get('cell')} at {record.get('corner')}")
        if record.get("function", {}).get("result") != "pass":
            raise LibertyError(f"{record_file}: the function check did not pass")
        check_conditions(record_file, record, corner)
        cell = logic.cell(name)
        check_function(record_file, record, cell)
        if levels is None:
            levels = record["thresholds"]
        elif record["thresholds"] != levels:
            raise LibertyError(f"{record_file}: thresholds differ from those of the other cells")
        if record["models"] not in models:
            models.append(record["models"])
        path = configuration.table_path(corner_name, name)
        arcs = []
        for arc in cell.arcs:
            if item := left_out.arc_item(found, name, arc.name, corner_name):
                print(f"{name} {arc.name} left out of {library_name(corner_name)} by "
                      f"{configuration.CELLS}: {item.reason()}", file=sys.stderr)
            else:
                arcs.append(arc.name)
        groups.append(cell_group(cell, path, read_table(path), lef_area(name), arcs))
    text = library_text(corner, levels or configuration.thresholds(corner), models, groups)
    target = library_path(corner_name)
    spice.make_folder(target.parent)
    partial = spice.partial_path(target)
    partial.write_text(text)
    partial.replace(target)
    return target
