# ---------------------------------------------------------------------------
# ogwire/timing/cells.py
# Driver cells of our own: pins and devices
# ---------------------------------------------------------------------------

import re
from dataclasses import dataclass
from pathlib import Path

# The kit's PSP low-voltage devices, by channel type
MOS_MODELS = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}

_ASSIGN = re.compile(r"^(\w+)=(\S+)$")


class CellError(ValueError):
    """A netlist of our own that cannot drive a timed net."""


@dataclass(frozen=True)
class Device:
    name:       str
    drain:      str
    gate:       str
    source:     str
    bulk:       str
    model:      str
    kind:       str     # nmos or pmos
    parameters: dict    # name to value as written, lower case names


@dataclass(frozen=True)
class Cell:
    name:    str
    pins:    tuple
    devices: tuple
    path:    Path
    line:    str      # the .subckt line as read, continuations joined

    def of_kind(self, kind: str) -> list[Device]:
        return [device for device in self.devices if device.kind == kind]


def netlist_lines(path: Path) -> list[str]:
    """The file's lines with continuations joined and comments dropped."""
    try:
        text = path.read_text(encoding="utf-8")
    except (FileNotFoundError, UnicodeDecodeError) as error:
        raise CellError(f"{path}: no netlist to read ({error})") from None
    lines = []
    for line in text.splitlines():
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise CellError(f"{path}: continuation {line!r} with no line before it")
            lines[-1] += " " + stripped[1:].strip()
        else:
            lines.append(stripped)
    return lines


def _device(fields, where) -> Device:
    if len(fields) < 6:
        raise CellError(f"{where}: {' '.join(fields)!r} is not Xname drain gate source bulk model ...")
    name, drain, gate, source, bulk, model, *rest = fields
    if model.lower() not in MOS_MODELS:
        raise CellError(f"{where}: device {name} is a {model}, not one of {', '.join(MOS_MODELS)}")
    parameters = {}
    for item in rest:
        match = _ASSIGN.match(item)
        if not match:
            raise CellError(f"{where}: device {name}: {item!r} is not a name=value parameter")
        parameters[match[1].lower()] = match[2]
    # A multiplier would hide the size from the netlist's reader; repeat the instance instead
    if "m" in parameters:
        raise CellError(f"{where}: device {name} sets m={parameters['m']}; repeat the instance instead")
    return Device(name, drain, gate, source, bulk, model, MOS_MODELS[model.lower()], parameters)


def read_cell(path, name: str) -> Cell:
    """The subcircuit name of the netlist at path, with one NMOS and one PMOS at least."""
    path = Path(path)
    lines = netlist_lines(path)
    openings = [index for index, line in enumerate(lines)
                if line.lower().startswith(".subckt") and line.split()[1:2] == [name]]
    if len(openings) != 1:
        raise CellError(f"{path}: {len(openings)} subcircuits {name}, not one")
    start = openings[0]
    closing = next((index for index in range(start + 1, len(lines)) if lines[index].lower().startswith(".ends")),
                   None)
    if closing is None:
        raise CellError(f"{path}: subcircuit {name} has no .ends")
    opening = lines[start]
    pins = tuple(opening.split()[2:])
    if not pins or len(set(pins)) != len(pins):
        raise CellError(f"{path}: {opening!r}: subcircuit {name} pins {' '.join(pins) or 'none'} are not distinct "
                        "names")

    where = f"{path}: subcircuit {name}"
    devices = []
    for line in lines[start + 1:closing]:
        fields = line.split()
        if not fields[0].upper().startswith("X"):
            raise CellError(f"{where}: {line!r} is not a device instance")
        devices.append(_device(fields, where))
    cell = Cell(name, pins, tuple(devices), path, opening)
    for kind, task in (("nmos", "pull the output down"), ("pmos", "pull the output up")):
        if not cell.of_kind(kind):
            raise CellError(f"{where}: no {kind.upper()}, so it cannot {task}")
    return cell


def check_ports(cell: Cell, expected, source: str) -> None:
    """Refuse a cell whose ports are not expected, each once and in that order.

    A cell of our own stands in for the kit cell that its Liberty names, so it
    keeps that cell's ports and their order, and any deck or netlist that
    instances the kit cell instances it unchanged.
    """
    expected = tuple(expected)
    if cell.pins == expected:
        return
    missing = [pin for pin in expected if pin not in cell.pins]
    extra = [pin for pin in cell.pins if pin not in expected]
    faults = ([f"{' '.join(missing)} missing"] if missing else []) + ([f"{' '.join(extra)} extra"] if extra else [])
    raise CellError(f"{cell.path}: {cell.line!r}: ports {' '.join(cell.pins)}, "
                    f"{', '.join(faults) or 'in another order'}; a cell of our own has the ports of {source}, "
                    f"{' '.join(expected)}, each once and in that order")
