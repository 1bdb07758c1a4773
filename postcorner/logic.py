# ----------------------------------------------------------------------------
# logic.py  Cell functions, arcs and the states that sensitise them
# ----------------------------------------------------------------------------

import itertools
import re
from dataclasses import dataclass

from . import kit
from . import configuration
from .configuration import CharacteriseError, _toml

EDGES     = ("rise", "fall")
POWER     = {"VPWR": "vpwr", "VPB": "vpwr"}
GROUND    = {"VGND": "vgnd", "VNB": "vgnd"}

HIGH_SHARE    = 0.9         # least share of VDD read as 1
LOW_SHARE     = 0.1         # most share of VDD read as 0


# ---- Liberty functions -----------------------------------------------------

_TOKEN = re.compile(r"\s*(?:([A-Za-z_][\w\[\]]*)|([01])|([!'&*|+^()]))")


class Function:
    """A Liberty boolean expression: ! and ' invert, then ^, then & * or a
    space, then | and +."""

    def __init__(self, text):
        self.text = text
        self.tokens = self._tokens(text)
        self.position = 0
        self.tree = self._or()
        if self.position != len(self.tokens):
            raise CharacteriseError(f"function {text!r}: unexpected {self.tokens[self.position][1]!r}")
        self.names = tuple(dict.fromkeys(self._names(self.tree)))

    @staticmethod
    def _tokens(text):
        tokens, index = [], 0
        while index < len(text):
            if text[index:].strip() == "":
                break
            match = _TOKEN.match(text, index)
            if not match:
                raise CharacteriseError(f"function {text!r}: cannot read {text[index:]!r}")
            name, constant, operator = match.groups()
            tokens.append(("name", name) if name else ("constant", constant) if constant
                          else ("operator", operator))
            index = match.end()
        return tokens

    def _peek(self):
        return self.tokens[self.position] if self.position < len(self.tokens) else (None, None)

    def _take(self):
        token = self._peek()
        self.position += 1
        return token

    def _or(self):
        node = self._and()
        while self._peek() in (("operator", "|"), ("operator", "+")):
            self._take()
            node = ("or", node, self._and())
        return node

    def _and(self):
        node = self._xor()
        while True:
            kind, value = self._peek()
            if (kind, value) in (("operator", "&"), ("operator", "*")):
                self._take()
            elif not (kind in ("name", "constant") or value in ("(", "!")):
                return node
            node = ("and", node, self._xor())

    def _xor(self):
        node = self._unary()
        while self._peek() == ("operator", "^"):
            self._take()
            node = ("xor", node, self._unary())
        return node

    def _unary(self):
        if self._peek() == ("operator", "!"):
            self._take()
            return ("not", self._unary())
        node = self._primary()
        while self._peek() == ("operator", "'"):
            self._take()
            node = ("not", node)
        return node

    def _primary(self):
        kind, value = self._take()
        if kind == "name":
            return ("name", value)
        if kind == "constant":
            return ("constant", int(value))
        if value == "(":
            node = self._or()
            if self._take() != ("operator", ")"):
                raise CharacteriseError(f"function {self.text!r}: unbalanced parentheses")
            return node
        raise CharacteriseError(f"function {self.text!r}: unexpected {value!r}")

    def _names(self, node):
        if node[0] == "name":
            yield node[1]
        for child in node[1:]:
            if isinstance(child, tuple):
                yield from self._names(child)

    def __call__(self, levels):
        return self._value(self.tree, levels)

    def _value(self, node, levels):
        kind = node[0]
        if kind == "name":
            if node[1] not in levels:
                raise CharacteriseError(f"function {self.text!r}: no level for {node[1]}")
            return int(levels[node[1]])
        if kind == "constant":
            return node[1]
        if kind == "not":
            return 1 - self._value(node[1], levels)
        left, right = self._value(node[1], levels), self._value(node[2], levels)
        return {"and": left & right, "or": left | right, "xor": left ^ right}[kind]


# ---- Cells and arcs --------------------------------------------------------

@dataclass(frozen=True)
class State:
    levels: tuple           # (pin, level) of each side input
    sense: str              # positive_unate or negative_unate

    @property
    def when(self):
        return "&".join(pin if level else f"!{pin}" for pin, level in self.levels) or "1"


@dataclass(frozen=True)
class Arc:
    related: str
    pin: str
    states: tuple

    @property
    def name(self):
        return f"{self.related}->{self.pin}"


@dataclass(frozen=True)
class Cell:
    name: str
    ports: tuple
    inputs: tuple
    functions: tuple        # (output pin, Function)
    netlist: str

    @property
    def outputs(self):
        return tuple(pin for pin, _ in self.functions)

    def function(self, pin):
        return dict(self.functions)[pin]

    @property
    def arcs(self):
        return arcs(self)


def netlist(name):
    """Ports and .subckt text of a kit cell, as every deck includes it."""
    return kit.subcircuit(name)


def cell(name, path=None):
    path = path or configuration.CELLS
    table = _toml(path).get("cell", {}).get(name)
    if table is None:
        raise CharacteriseError(f"{path}: unknown cell {name!r}")
    if not isinstance(table.get("function"), dict) or not all(
            isinstance(expression, str) for expression in table["function"].values()):
        raise CharacteriseError(f"{path}: cell {name} gives no table of functions as text")
    ports, text = netlist(name)
    try:
        functions = tuple((pin, Function(expression))
                          for pin, expression in table["function"].items())
    except CharacteriseError as err:
        raise CharacteriseError(f"{path}: cell {name}: {err}") from None
    outputs = [pin for pin, _ in functions]
    if missing := [pin for pin in outputs if pin not in ports]:
        raise CharacteriseError(f"{path}: {name} has no port {', '.join(missing)}")
    inputs = tuple(port for port in ports
                   if port not in POWER and port not in GROUND and port not in outputs)
    for pin, function in functions:
        if unknown := [other for other in function.names if other not in inputs]:
            raise CharacteriseError(f"{path}: the function of {name} {pin} names "
                                    f"{', '.join(unknown)}, which are no inputs")
    return Cell(name, tuple(ports), inputs, functions, text)


def arcs(cell):
    """Every input to output arc with the side-input states that sensitise it."""
    found = []
    for pin, function in cell.functions:
        for related in cell.inputs:
            others = [other for other in cell.inputs if other != related]
            states = []
            for levels in itertools.product((0, 1), repeat=len(others)):
                side = dict(zip(others, levels))
                low, high = function(side | {related: 0}), function(side | {related: 1})
                if low != high:
                    sense = "positive_unate" if high else "negative_unate"
                    states.append(State(tuple(zip(others, levels)), sense))
            if states:
                found.append(Arc(related, pin, tuple(states)))
    return found


def input_edge(state, edge):
    if state.sense == "positive_unate":
        return edge
    return "fall" if edge == "rise" else "rise"


# ---- Function check --------------------------------------------------------

def function_errors(functions, rows, vdd):
    """What the truth table contradicts in the functions, one line each."""
    errors = []
    for levels, pin, volts in rows:
        wanted = functions[pin](levels)
        level = 1 if volts >= HIGH_SHARE * vdd else 0 if volts <= LOW_SHARE * vdd else None
        if level != wanted:
            vector = " ".join(f"{name}={value}" for name, value in levels.items())
            state = "mid-rail" if level is None else f"reads {level}"
            errors.append(f"{pin} is {volts:.3f} V ({state}) at {vector}, the function gives {wanted}")
    return errors
