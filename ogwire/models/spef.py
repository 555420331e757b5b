# ---------------------------------------------------------------------------
# ogwire/models/spef.py
# SPEF and Verilog netlists of the sample nets
# ---------------------------------------------------------------------------

import math
import re
import time
from dataclasses import dataclass
from importlib import metadata
from pathlib import Path

from ogwire import nets
from ogwire.units import UM

FF = 1e-15    # F per fF

# Units the reader knows, in F, Ω and s
C_UNITS = {"FF": 1e-15, "PF": 1e-12}
R_UNITS = {"OHM": 1.0, "KOHM": 1e3}
T_UNITS = {"NS": 1e-9, "PS": 1e-12}
L_UNITS = {"HENRY": 1.0, "MH": 1e-3, "UH": 1e-6}

TOTAL_TOLERANCE = 1e-6    # relative, *D_NET total against the sum of *CAP


class SpefError(ValueError):
    """A SPEF that the reader cannot use."""


# --- Writing ----------------------------------------------------------------

def _number(value):
    return f"{value:.12g}"


def format_spef(ladder: nets.Ladder, origin: str) -> str:
    """IEEE 1481 SPEF of one net at one corner: a ladder of N π sections."""
    net, corner, sections = ladder.net, ladder.corner, ladder.sections
    if "\n" in origin or not origin.strip():
        raise SpefError(f"net {net.name}: the origin must be one line of text, not {origin!r}")
    nodes = [f"driver:{net.driver.output}"]
    nodes += [f"{net.name}:{index}" for index in range(1, sections)]
    nodes += [f"receiver:{net.receiver.input}"]

    capacitance = ladder.capacitance / FF
    node_capacitance = [capacitance / sections] * (sections + 1)
    node_capacitance[0] = node_capacitance[-1] = capacitance / (2 * sections)
    section_resistance = ladder.resistance / sections

    lines = [
        '*SPEF "IEEE 1481-1998"',
        f'*DESIGN "{net.name}"',
        f'*DATE "{time.strftime("%a %b %d %H:%M:%S %Y")}"',
        '*VENDOR "ogwire"',
        '*PROGRAM "ogwire.models.spef"',
        f'*VERSION "{metadata.version("ogwire")}"',
        '*DESIGN_FLOW "PIN_CAP NONE"',
        "*DIVIDER /",
        "*DELIMITER :",
        "*BUS_DELIMITER [ ]",
        "*T_UNIT 1 NS",
        "*C_UNIT 1 FF",
        "*R_UNIT 1 OHM",
        "*L_UNIT 1 HENRY",
        "",
        f"// {origin}",
        f"// corner      {corner.name}",
        f"// temperature {corner.temperature:g} C",
        f"// layer       {net.layer}",
        f"// width       {net.width / UM:g} um",
        f"// length      {net.length / UM:g} um",
        f"// sections    {sections}",
        "",
        f"*D_NET {net.name} {_number(capacitance)}",
        "",
        "*CONN",
        f"*I {nodes[0]} O *D {net.driver.timed_as}",
        f"*I {nodes[-1]} I *D {net.receiver.timed_as}",
        "",
        "*CAP",
    ]
    lines += [f"{index} {node} {_number(value)}"
              for index, (node, value) in enumerate(zip(nodes, node_capacitance), 1)]
    lines += ["", "*RES"]
    lines += [f"{index} {nodes[index - 1]} {nodes[index]} {_number(section_resistance)}"
              for index in range(1, sections + 1)]
    lines += ["", "*END"]
    return "\n".join(lines) + "\n"


def format_verilog(net: nets.Net) -> str:
    """Two-cell netlist whose one internal wire carries the net's own name."""
    driver, receiver = net.driver, net.receiver
    return "\n".join([
        "// Written by ogwire (ogwire/models/spef.py)",
        f"module {net.name} (in, out);",
        "  input  in;",
        "  output out;",
        f"  wire   {net.name};",
        "",
        f"  {driver.timed_as} driver (.{driver.input}(in), .{driver.output}({net.name}));",
        f"  {receiver.timed_as} receiver (.{receiver.input}({net.name}), .{receiver.output}(out));",
        "endmodule",
    ]) + "\n"


def format_lumped_verilog(net: nets.Net) -> str:
    """The net's driver alone, its output the port that takes the lumped load."""
    driver = net.driver
    return "\n".join([
        "// Written by ogwire (ogwire/models/spef.py)",
        f"module {net.name}_lumped (in, out);",
        "  input  in;",
        "  output out;",
        "",
        f"  {driver.timed_as} driver (.{driver.input}(in), .{driver.output}(out));",
        "endmodule",
    ]) + "\n"


def write_lumped_verilog(net: nets.Net, folder) -> Path:
    """folder/NET_lumped.v."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{net.name}_lumped.v"
    path.write_text(format_lumped_verilog(net), encoding="utf-8")
    return path


def spef_path(folder, ladder: nets.Ladder) -> Path:
    """folder/DRIVER/NET_CORNER.spef, one folder for each driver cell."""
    return Path(folder) / ladder.net.driver.cell / f"{ladder.net.name}_{ladder.corner.name}.spef"


def verilog_path(folder, net: nets.Net) -> Path:
    """folder/DRIVER/NET.v."""
    return Path(folder) / net.driver.cell / f"{net.name}.v"


def write(ladders, folder, origin: str) -> list[Path]:
    """The SPEF of each ladder and the Verilog netlist of each net, under a folder for each driver."""
    paths = []
    for ladder in ladders:
        path = spef_path(folder, ladder)
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(format_spef(ladder, origin), encoding="utf-8")
        paths.append(path)
    for net in dict.fromkeys(ladder.net for ladder in ladders):
        path = verilog_path(folder, net)
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(format_verilog(net), encoding="utf-8")
        paths.append(path)
    return paths


# --- Reading ----------------------------------------------------------------

@dataclass(frozen=True)
class SpefNet:
    name:              str
    corner:            str
    temperature:       float    # °C, of the wire R
    total_capacitance: float    # F, of the *D_NET line
    capacitance:       float    # F, sum of *CAP
    resistance:        float    # Ω, sum of *RES
    nodes:             int      # *CAP entries
    sections:          int      # *RES entries
    units:             dict     # "C", "R", "T" and "L" given to F, Ω, s and H per SPEF unit
    path:              str


_NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
_QUOTED = r'"[^"]*"'

_HEADER = {
    "text":      re.compile(rf"^\*(?P<key>SPEF|DESIGN|DATE|VENDOR|PROGRAM|VERSION)\s+(?P<value>{_QUOTED})$"),
    "flow":      re.compile(rf"^\*(?P<key>DESIGN_FLOW)\s+(?P<value>{_QUOTED}(?:\s+{_QUOTED})*)$"),
    "character": re.compile(r"^\*(?P<key>DIVIDER|DELIMITER)\s+(?P<value>[./:|])$"),
    "bus":       re.compile(r"^\*(?P<key>BUS_DELIMITER)\s+(?P<value>[\[{(<:.]\s*[\]})>]?)$"),
    "unit":      re.compile(rf"^\*(?P<key>[TCRL])_UNIT\s+(?P<scale>{_NUMBER})\s+(?P<value>\w+)$"),
}
_COMMENT     = re.compile(r"^//(?:\s+(?P<key>\w+)\s+(?P<value>.*?))?\s*$")
_TEMPERATURE = re.compile(rf"^(?P<value>{_NUMBER}) C$")
_D_NET       = re.compile(rf"^\*D_NET\s+(?P<name>\S+)\s+(?P<total>{_NUMBER})$")
_CONN_PIN    = re.compile(r"^\*I\s+(?P<pin>\S+)\s+(?P<direction>[IOB])\s+\*D\s+(?P<cell>\S+)$")
_CAP         = re.compile(rf"^(?P<index>\d+)\s+(?P<node>\S+)\s+(?P<value>{_NUMBER})$")
_RES         = re.compile(rf"^(?P<index>\d+)\s+(?P<first>\S+)\s+(?P<second>\S+)\s+(?P<value>{_NUMBER})$")

_UNITS  = {"C": C_UNITS, "R": R_UNITS, "T": T_UNITS, "L": L_UNITS}
_NEEDED = ("C", "R", "T")
_ORDER  = ("*CONN", "*CAP", "*RES", "*END")
_KEYED  = ("corner", "temperature")


def _fail(path, number, message):
    raise SpefError(f"{path}:{number}: {message}")


def _unit(match, path, number):
    kind, name = match["key"], match["value"]
    known = _UNITS[kind]
    if name.upper() not in known:
        _fail(path, number, f"*{kind}_UNIT {name} is not a unit the reader knows ({', '.join(known)})")
    scale = float(match["scale"])
    if not math.isfinite(scale) or scale <= 0:
        _fail(path, number, f"*{kind}_UNIT scale {match['scale']} is not above zero")
    return scale * known[name.upper()]


def _value(text, path, number, what, low_open):
    value = float(text)
    if not math.isfinite(value) or value < 0 or (low_open and value == 0):
        _fail(path, number, f"{what} {text} is not {'above' if low_open else 'at or above'} zero")
    return value


def _joined(pins, resistors, nodes, path):
    """Refuse a *RES chain that leaves the receiver, or a *CAP node, cut off from the driver."""
    drivers = [pin for pin, direction in pins.items() if direction == "O"]
    receivers = [pin for pin, direction in pins.items() if direction == "I"]
    if len(drivers) != 1 or len(receivers) != 1:
        raise SpefError(f"{path}: *CONN holds {len(drivers)} output and {len(receivers)} input pins; "
                        "the reader takes one of each")
    links = {}
    for first, second in resistors:
        links.setdefault(first, set()).add(second)
        links.setdefault(second, set()).add(first)
    reached, front = {drivers[0]}, [drivers[0]]
    while front:
        for neighbour in links.get(front.pop(), ()):
            if neighbour not in reached:
                reached.add(neighbour)
                front.append(neighbour)
    if receivers[0] not in reached:
        raise SpefError(f"{path}: the *RES chain does not join driver pin {drivers[0]} to receiver pin "
                        f"{receivers[0]}")
    cut_off = [node for node in nodes if node not in reached]
    if cut_off:
        raise SpefError(f"{path}: *CAP node {cut_off[0]} is not joined to driver pin {drivers[0]} by *RES")


def read_spef(path, corner: nets.Corner | None = None) -> SpefNet:
    """The one net of a SPEF of ogwire's form, read strictly.

    With a corner given, a file written for another corner or temperature is
    refused.
    """
    path = Path(path)
    try:
        lines = path.read_text(encoding="utf-8").splitlines()
    except FileNotFoundError:
        raise SpefError(f"{path}: SPEF not found") from None
    except UnicodeDecodeError as error:
        raise SpefError(f"{path}: not UTF-8 text ({error})") from None

    header, units, comments = {}, {}, {}
    name = total = None
    state = None
    pins, capacitances, resistors = {}, {}, []
    capacitance = resistance = 0.0
    count = 0

    for number, raw in enumerate(lines, 1):
        line = raw.strip()
        if not line:
            continue

        # Comments
        if line.startswith("//"):
            match = _COMMENT.match(line)
            if match and match["key"] in _KEYED:
                if match["key"] in comments:
                    _fail(path, number, f"// {match['key']} given twice")
                comments[match["key"]] = (match["value"], number)
            continue

        # Header
        if state is None and not line.startswith("*D_NET"):
            for kind, pattern in _HEADER.items():
                match = pattern.match(line)
                if match:
                    break
            else:
                _fail(path, number, f"unparsed line {raw!r}")
            key = match["key"] + ("_UNIT" if kind == "unit" else "")
            if key in header:
                _fail(path, number, f"*{key} given twice")
            header[key] = match["value"]
            if kind == "unit":
                units[match["key"]] = _unit(match, path, number)
            continue

        # Net
        if line.startswith("*D_NET"):
            count += 1
            if count > 1:
                _fail(path, number, "more than one *D_NET; the reader takes one net per file")
            match = _D_NET.match(line)
            if not match:
                _fail(path, number, f"unparsed line {raw!r}")
            missing = [f"*{kind}_UNIT" for kind in _NEEDED if kind not in units]
            if missing:
                _fail(path, number, f"*D_NET before any {' or '.join(missing)} line; the header must give "
                                    "*C_UNIT, *R_UNIT and *T_UNIT")
            name = match["name"]
            total = _value(match["total"], path, number, "*D_NET total", False) * units["C"]
            state = "*D_NET"
            continue
        if line in _ORDER:
            expected = _ORDER[_ORDER.index(state) + 1] if state in _ORDER[:-1] else _ORDER[0]
            if state == "*END" or line != expected:
                _fail(path, number, f"{line} out of place; a *D_NET holds *CONN, *CAP, *RES and *END in order")
            state = line
            continue

        # Entries
        if state == "*CONN" and (match := _CONN_PIN.match(line)):
            if match["pin"] in pins:
                _fail(path, number, f"*CONN pin {match['pin']} given twice")
            pins[match["pin"]] = match["direction"]
        elif state == "*CAP" and (match := _CAP.match(line)):
            if int(match["index"]) != len(capacitances) + 1 or match["node"] in capacitances:
                _fail(path, number, f"*CAP entry {match['index']} out of order or node {match['node']} repeated")
            value = _value(match["value"], path, number, "*CAP", False) * units["C"]
            capacitances[match["node"]] = value
            capacitance += value
        elif state == "*RES" and (match := _RES.match(line)):
            if int(match["index"]) != len(resistors) + 1:
                _fail(path, number, f"*RES entry {match['index']} out of order")
            resistors.append((match["first"], match["second"]))
            resistance += _value(match["value"], path, number, "*RES", True) * units["R"]
        else:
            _fail(path, number, f"unparsed line {raw!r}")
        for node in (match.groupdict().get(key) for key in ("node", "first", "second")):
            if node is not None and node not in pins and not node.startswith(f"{name}:"):
                _fail(path, number, f"node {node} is neither a *CONN pin nor a node of net {name}")

    # Whole file
    if count == 0:
        raise SpefError(f"{path}: no *D_NET; the reader takes exactly one net per file")
    if state != "*END":
        raise SpefError(f"{path}: *D_NET {name} ends without *END")
    if header.get("DESIGN") != f'"{name}"':
        raise SpefError(f"{path}: *DESIGN {header.get('DESIGN')} is not the net's name {name}")
    if abs(total - capacitance) > TOTAL_TOLERANCE * abs(capacitance):
        raise SpefError(f"{path}: *D_NET total {total / FF:.9g} fF differs from the sum of *CAP, "
                        f"{capacitance / FF:.9g} fF, by more than {TOTAL_TOLERANCE:g} relative")
    _joined(pins, resistors, capacitances, path)

    # Corner
    for key in _KEYED:
        if key not in comments:
            raise SpefError(f"{path}: no // {key} line, so the file's corner is unknown")
    corner_name = comments["corner"][0]
    reading, number = comments["temperature"]
    match = _TEMPERATURE.match(reading)
    if not match:
        _fail(path, number, f"// temperature {reading!r} is not a temperature in C")
    temperature = float(match["value"])
    if corner is not None:
        if corner_name != corner.name:
            raise SpefError(f"{path}: written for corner {corner_name}, read for corner {corner.name}")
        if not math.isclose(temperature, corner.temperature, rel_tol=1e-9, abs_tol=1e-9):
            raise SpefError(f"{path}: R at {temperature:g} °C, but corner {corner.name} is at "
                            f"{corner.temperature:g} °C")

    return SpefNet(name, corner_name, temperature, total, capacitance, resistance, len(capacitances),
                   len(resistors), units, str(path))
