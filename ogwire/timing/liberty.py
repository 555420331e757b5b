# ---------------------------------------------------------------------------
# ogwire/timing/liberty.py
# Slew indexes, pin loads and drive from a Liberty file
# ---------------------------------------------------------------------------

import functools
import math
import re
from dataclasses import dataclass, field
from pathlib import Path

TRANSITION = "input_net_transition"
LOAD       = "total_output_net_capacitance"

# Thresholds the decks assume: the ramp's 20% to 80% time is the slew index
SLEW_THRESHOLDS = {
    "slew_lower_threshold_pct_rise": 20.0,
    "slew_lower_threshold_pct_fall": 20.0,
    "slew_upper_threshold_pct_rise": 80.0,
    "slew_upper_threshold_pct_fall": 80.0,
    "slew_derate_from_library":      1.0,
}

# and delays run from 50% of the input swing to 50% of the output swing
DELAY_THRESHOLDS = {
    "input_threshold_pct_rise":  50.0,
    "input_threshold_pct_fall":  50.0,
    "output_threshold_pct_rise": 50.0,
    "output_threshold_pct_fall": 50.0,
}

_TIME     = {"1ps": 1e-3, "10ps": 1e-2, "100ps": 1e-1, "1ns": 1.0}          # ns per unit
_CAPACITY = {"ff": 1e-15, "pf": 1e-12}                                      # F per unit

_TOKEN = re.compile(r'''
      (?P<space>   \s+ | \\\n | /\*.*?\*/ | //[^\n]* )
    | (?P<string>  "(?:[^"\\]|\\.)*" )
    | (?P<mark>    [(){}:;,] )
    | (?P<word>    [^\s(){}:;,"]+ )
''', re.X | re.S)


class LibertyError(ValueError):
    """A Liberty file, cell or table that cannot be read as asked."""


@dataclass
class Group:
    kind:       str
    arguments:  tuple
    attributes: dict = field(default_factory=dict)   # name to the value or argument tuple
    groups:     list = field(default_factory=list)
    line:       int = 0

    def named(self, kind, name=None):
        return [group for group in self.groups
                if group.kind == kind and (name is None or group.arguments[:1] == (name,))]


# --- Reading ----------------------------------------------------------------

def _tokens(text, path):
    line = 1
    position = 0
    while position < len(text):
        match = _TOKEN.match(text, position)
        if not match:
            raise LibertyError(f"{path}:{line}: unreadable text {text[position:position + 20]!r}")
        kind = match.lastgroup
        value = match.group()
        if kind != "space":
            if kind == "string":
                value = value[1:-1].replace("\\\n", "")
            yield kind, value, line
        line += match.group().count("\n")
        position = match.end()


class _Parser:
    def __init__(self, text, path):
        self.tokens = list(_tokens(text, path))
        self.index = 0
        self.path = path

    def fail(self, what):
        if self.index < len(self.tokens):
            _, value, line = self.tokens[self.index]
            raise LibertyError(f"{self.path}:{line}: {what}, found {value!r}")
        raise LibertyError(f"{self.path}: {what}, found the end of the file")

    def peek(self):
        return self.tokens[self.index][1] if self.index < len(self.tokens) else None

    def take(self, expected=None):
        if self.index >= len(self.tokens) or (expected is not None and self.tokens[self.index][1] != expected):
            self.fail(f"expected {expected!r}" if expected else "unexpected end")
        token = self.tokens[self.index]
        self.index += 1
        return token

    def name(self):
        kind, value, line = self.take()
        if kind != "word":
            self.index -= 1
            self.fail("expected a name")
        return value, line

    def statement(self, parent):
        kind, line = self.name()
        if self.peek() == ":":
            self.take(":")
            _, value, _ = self.take()
            self.take(";")
            parent.attributes[kind] = value
            return
        self.take("(")
        arguments = []
        while self.peek() != ")":
            _, value, _ = self.take()
            arguments.append(value)
            if self.peek() == ",":
                self.take(",")
        self.take(")")
        if self.peek() == "{":
            self.take("{")
            group = Group(kind, tuple(arguments), line=line)
            while self.peek() != "}":
                if self.peek() is None:
                    self.fail(f"group {kind} opened on line {line} is not closed")
                self.statement(group)
            self.take("}")
            parent.groups.append(group)
        else:
            self.take(";")
            parent.attributes[kind] = tuple(arguments)


@functools.lru_cache(maxsize=8)
def _library(path: str, modified: int, size: int) -> Group:
    try:
        text = Path(path).read_text(encoding="utf-8")
    except FileNotFoundError:
        raise LibertyError(f"{path}: Liberty file not found") from None
    except UnicodeDecodeError as reason:
        raise LibertyError(f"{path}: not text ({reason})") from None
    parser = _Parser(text, path)
    top = Group("file", ())
    parser.statement(top)
    if parser.peek() is not None:
        parser.fail("text after the library group")
    libraries = top.named("library")
    if len(libraries) != 1:
        raise LibertyError(f"{path}: no library group")
    return libraries[0]


def read(path) -> Group:
    """The library group of a Liberty file, parsed once per path and version."""
    path = Path(path).resolve()
    try:
        status = path.stat()
    except FileNotFoundError:
        raise LibertyError(f"{path}: Liberty file not found") from None
    return _library(str(path), status.st_mtime_ns, status.st_size)


# --- Values -----------------------------------------------------------------

def _numbers(value, where):
    text = value if isinstance(value, str) else ",".join(value)
    try:
        numbers = [float(item) for item in text.replace(" ", "").split(",") if item]
    except ValueError:
        raise LibertyError(f"{where}: {text!r} is not a list of numbers") from None
    if not numbers or not all(math.isfinite(number) for number in numbers):
        raise LibertyError(f"{where}: {text!r} is not a list of numbers")
    return numbers


def _attribute(group, name, where):
    if name not in group.attributes:
        raise LibertyError(f"{where}: no {name}")
    return group.attributes[name]


def _time_unit(library, path):
    unit = _attribute(library, "time_unit", path)
    if unit not in _TIME:
        raise LibertyError(f"{path}: time_unit {unit!r} is not one of {', '.join(_TIME)}")
    return _TIME[unit]


def _load_unit(library, path):
    value = _attribute(library, "capacitive_load_unit", path)
    if not isinstance(value, tuple) or len(value) != 2 or value[1].lower() not in _CAPACITY:
        raise LibertyError(f"{path}: capacitive_load_unit {value!r} is not (number, ff or pf)")
    return _numbers(value[0], f"{path}: capacitive_load_unit")[0] * _CAPACITY[value[1].lower()]


def _check_thresholds(library, path):
    for thresholds, taken in ((SLEW_THRESHOLDS, "slews at 20% to 80% with no derating"),
                              (DELAY_THRESHOLDS, "delays from 50% to 50% of the swing")):
        for name, wanted in thresholds.items():
            value = _numbers(_attribute(library, name, path), f"{path}: {name}")[0]
            if value != wanted:
                raise LibertyError(f"{path}: {name} is {value:g}; the decks take {taken}")


def check_thresholds(liberty_path):
    """Refuse a Liberty whose slew or delay thresholds differ from the decks'."""
    path = str(liberty_path)
    _check_thresholds(read(path), path)


def _cell(library, path, cell):
    found = library.named("cell", cell)
    if not found:
        raise LibertyError(f"{path}: no cell {cell}")
    return found[0]


def _tables(library, path, cell, table):
    """(table group, where) of every timing arc's table of that kind on the cell's output pins."""
    group = _cell(library, path, cell)
    outputs = [pin for pin in group.named("pin") if pin.attributes.get("direction") == "output"]
    if not outputs:
        raise LibertyError(f"{path}: cell {cell} has no output pin")
    tables = [(found, f"{path}:{found.line}: cell {cell} pin {pin.arguments[0]} {table}")
              for pin in outputs for timing in pin.named("timing") for found in timing.named(table)]
    if not tables:
        raise LibertyError(f"{path}: cell {cell} has no {table} table")
    return tables


def _index(library, path, table, where, variable):
    """(variable number, index) of the table over variable, its own index or its template's."""
    template_name = table.arguments[0] if table.arguments else ""
    templates = library.named("lu_table_template", template_name)
    if not templates:
        raise LibertyError(f"{where}: no lu_table_template {template_name!r}")
    template = templates[0]
    for number in (1, 2, 3):
        if template.attributes.get(f"variable_{number}") == variable:
            key = f"index_{number}"
            source = table if key in table.attributes else template
            return number, _numbers(_attribute(source, key, where), f"{where} {key}")
    raise LibertyError(f"{where}: template {template_name} has no variable {variable}")


def _values(table, where):
    return [_numbers(row, f"{where} values") for row in _attribute(table, "values", where)]


# --- Figures ----------------------------------------------------------------

def slews(liberty_path, cell: str, positions) -> list[float]:
    """Input transition indexes (ns) of the cell's cell_rise table at 1-based positions."""
    path = str(liberty_path)
    library = read(path)
    scale = _time_unit(library, path)
    _check_thresholds(library, path)

    indexes = {tuple(_index(library, path, table, where, TRANSITION)[1]): where
               for table, where in _tables(library, path, cell, "cell_rise")}
    if len(indexes) > 1:
        raise LibertyError(f"{path}: cell {cell}'s cell_rise tables differ in input transition: "
                           + "; ".join(indexes.values()))
    index = next(iter(indexes))
    chosen = []
    for position in positions:
        if isinstance(position, bool) or not isinstance(position, int) or not 1 <= position <= len(index):
            raise LibertyError(f"{path}: cell {cell} has no slew position {position!r}; "
                               f"its input transition index runs 1 to {len(index)}")
        chosen.append(index[position - 1] * scale)
    return chosen


def pins(liberty_path, cell: str) -> list[str]:
    """The cell's signal pins, in the order of its pin groups."""
    path = str(liberty_path)
    found = [pin.arguments[0] if pin.arguments else "" for pin in _cell(read(path), path, cell).named("pin")]
    if not found or not all(found):
        raise LibertyError(f"{path}: cell {cell} has pins {found!r}, not one name each")
    return found


def pin_capacitance(liberty_path, cell: str, pin: str) -> float:
    """An input pin's capacitance in F."""
    path = str(liberty_path)
    library = read(path)
    found = _cell(library, path, cell).named("pin", pin)
    if not found:
        raise LibertyError(f"{path}: cell {cell} has no pin {pin}")
    where = f"{path}:{found[0].line}: cell {cell} pin {pin}"
    return _numbers(_attribute(found[0], "capacitance", where), where)[0] * _load_unit(library, path)


def drive_resistance(liberty_path, cell: str) -> float:
    """The cell's output resistance in Ω, from the slope of its delay against load.

    Takes the two greatest loads at the least input transition, for the
    slower of cell_rise and cell_fall, over ln 2.
    """
    path = str(liberty_path)
    library = read(path)
    seconds = _time_unit(library, path) * 1e-9
    farads = _load_unit(library, path)
    slopes = []
    for kind in ("cell_rise", "cell_fall"):
        for table, where in _tables(library, path, cell, kind):
            first, transitions = _index(library, path, table, where, TRANSITION)
            _, loads = _index(library, path, table, where, LOAD)
            values = _values(table, where)
            if first == 2:
                values = [list(column) for column in zip(*values)]
            if len(loads) < 2 or len(values) != len(transitions) or any(len(row) != len(loads) for row in values):
                raise LibertyError(f"{where}: values do not span {len(transitions)} by {len(loads)} indexes")
            row = values[transitions.index(min(transitions))]
            slopes.append((row[-1] - row[-2]) * seconds / ((loads[-1] - loads[-2]) * farads))
    resistance = max(slopes) / math.log(2)
    if not resistance > 0:
        raise LibertyError(f"{path}: cell {cell}'s delay does not grow with load")
    return resistance


# --- Arc tables -------------------------------------------------------------

ARC_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


@dataclass(frozen=True)
class ArcTable:
    transitions: tuple    # s, input net transition index
    loads:       tuple    # F, total output net capacitance index
    values:      tuple    # s, one row per transition
    where:       str


def arc_table(liberty_path, cell: str, related_pin: str, pin: str, table: str) -> ArcTable:
    """One timing arc's delay or transition table, in s and F."""
    if table not in ARC_TABLES:
        raise LibertyError(f"{table!r} is not one of {', '.join(ARC_TABLES)}")
    path = str(liberty_path)
    library = read(path)
    seconds = _time_unit(library, path) * 1e-9
    farads = _load_unit(library, path)

    pins = _cell(library, path, cell).named("pin", pin)
    if not pins:
        raise LibertyError(f"{path}: cell {cell} has no pin {pin}")
    found = [(group, f"{path}:{group.line}: cell {cell} arc {related_pin} to {pin} {table}")
             for timing in pins[0].named("timing") if timing.attributes.get("related_pin") == related_pin
             for group in timing.named(table)]
    if len(found) != 1:
        raise LibertyError(f"{path}: cell {cell} has {len(found)} {table} tables from {related_pin} to {pin}, "
                           "not one")
    group, where = found[0]

    # Rows by transition whatever the template's order
    first, transitions = _index(library, path, group, where, TRANSITION)
    _, loads = _index(library, path, group, where, LOAD)
    values = _values(group, where)
    rows, columns = (loads, transitions) if first == 2 else (transitions, loads)
    if len(values) != len(rows) or any(len(row) != len(columns) for row in values):
        raise LibertyError(f"{where}: values do not span {len(rows)} by {len(columns)} indexes")
    if first == 2:
        values = [list(column) for column in zip(*values)]
    return ArcTable(tuple(value * seconds for value in transitions), tuple(value * farads for value in loads),
                    tuple(tuple(value * seconds for value in row) for row in values), where)


def timing_sense(liberty_path, cell: str, related_pin: str, pin: str) -> str:
    """The timing_sense of the one timing arc from related_pin to pin."""
    path = str(liberty_path)
    pins = _cell(read(path), path, cell).named("pin", pin)
    if not pins:
        raise LibertyError(f"{path}: cell {cell} has no pin {pin}")
    found = [timing for timing in pins[0].named("timing") if timing.attributes.get("related_pin") == related_pin]
    if len(found) != 1:
        raise LibertyError(f"{path}: cell {cell} has {len(found)} timing arcs from {related_pin} to {pin}, not one")
    return _attribute(found[0], "timing_sense", f"{path}:{found[0].line}: cell {cell} arc {related_pin} to {pin}")
