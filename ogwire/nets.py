# ---------------------------------------------------------------------------
# ogwire/nets.py
# Sample nets and timing corners from their descriptions
# ---------------------------------------------------------------------------

import math
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

from ogwire.kit import stack
from ogwire.units import KELVIN, UM

DECKS   = Path(__file__).parents[1] / "decks"
NETS    = DECKS / "nets.toml"
CORNERS = DECKS / "corners.toml"

NET_KEYS    = ("name", "layer", "width_um", "length_um", "drivers", "receiver")
CELL_KEYS   = ("cell", "input", "output")
DRIVER_KEYS = ("cell", "input", "output", "netlist", "liberty")
CORNER_KEYS = ("name", "mos", "hbt", "vdd", "temperature", "liberty")

_NAME = re.compile(r"^[a-z][a-z0-9_]*$")


class NetError(ValueError):
    """A net or corner description that cannot be used."""


@dataclass(frozen=True)
class Cell:
    cell:    str                # subcircuit that ngspice runs
    input:   str                # pin
    output:  str                # pin
    netlist: Path | None = None # SPICE file of a cell of our own; None for the kit's standard cells
    liberty: str | None = None  # shipped Liberty cell that times it, where the name differs

    @property
    def timed_as(self) -> str:
        """The cell that OpenSTA, the Liberty, SPEF and Verilog name."""
        return self.liberty or self.cell


@dataclass(frozen=True)
class Net:
    name:     str
    layer:    str
    width:    float    # m, drawn
    length:   float    # m
    driver:   Cell
    receiver: Cell


@dataclass(frozen=True)
class Corner:
    name:        str
    mos:         str      # section of cornerMOSlv.lib
    hbt:         str      # section of cornerHBT.lib
    vdd:         float    # V
    temperature: float    # °C
    liberty:     str      # kit-relative


@dataclass(frozen=True)
class Ladder:
    net:         Net
    corner:      Corner
    resistance:  float    # Ω, total at the corner's temperature
    capacitance: float    # F, total
    sections:    int      # π sections of R/N and C/N


# --- Reading ----------------------------------------------------------------

def _table(path):
    path = Path(path)
    try:
        return tomllib.loads(path.read_text(encoding="utf-8"))
    except FileNotFoundError:
        raise NetError(f"{path}: not found") from None
    except (UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise NetError(f"{path}: not TOML ({error})") from None


def _entries(path, kind, keys, kinds=None, optional=()):
    """(where, entry) of each [[kind]] table, its keys checked; the file holds
    the tables of kinds and nothing else."""
    data = _table(path)
    kinds = sorted(kinds or [kind])
    entries = data.get(kind)
    if sorted(data) != kinds or not all(isinstance(data[name], list) for name in kinds):
        raise NetError(f"{path}: holds {' and '.join(f'[[{name}]]' for name in kinds)} tables and nothing else")
    for number, entry in enumerate(entries, 1):
        where = f"{path}: {kind} {number}"
        _keys(entry, keys, where, optional)
        yield where, entry


def _keys(entry, keys, where, optional=()):
    if not isinstance(entry, dict):
        raise NetError(f"{where}: not a table")
    missing = [key for key in keys if key not in entry and key not in optional]
    unknown = sorted(set(entry) - set(keys))
    if missing:
        raise NetError(f"{where}: {', '.join(missing)} missing")
    if unknown:
        raise NetError(f"{where}: unknown key {', '.join(unknown)}; the keys are {', '.join(keys)}")


def _text(entry, key, where):
    value = entry[key]
    if not isinstance(value, str) or not value.strip():
        raise NetError(f"{where}: {key} = {value!r} is not a name")
    return value


def _number(entry, key, where, low=0.0):
    value = entry[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise NetError(f"{where}: {key} = {value!r} is not a number")
    if low is not None and value <= low:
        raise NetError(f"{where}: {key} = {value!r} is not above {low:g}")
    return float(value)


def _cell(entry, where):
    _keys(entry, CELL_KEYS, where)
    return Cell(*(_text(entry, key, where) for key in CELL_KEYS))


def _unique(items, what, path):
    names = [item.name for item in items]
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise NetError(f"{path}: {what} {', '.join(repeated)} given more than once")
    if not items:
        raise NetError(f"{path}: no {what}")


def _driver(entry, where):
    """A driver cell; netlist is a SPICE file under decks/ that defines it."""
    _keys(entry, DRIVER_KEYS, where, optional=("netlist", "liberty"))
    netlist = liberty = None
    if "netlist" in entry:
        netlist = DECKS / _text(entry, "netlist", where)
        if not netlist.is_file():
            raise NetError(f"{where}: netlist {netlist} is not a file")
    if "liberty" in entry:
        liberty = _text(entry, "liberty", where)
    return Cell(*(_text(entry, key, where) for key in CELL_KEYS), netlist, liberty)


def read_drivers(path=NETS) -> dict[str, Cell]:
    """Driver cells by name, in file order."""
    drivers = {}
    for where, entry in _entries(path, "driver", DRIVER_KEYS, ("driver", "net"), ("netlist", "liberty")):
        cell = _driver(entry, where)
        if cell.cell in drivers:
            raise NetError(f"{path}: driver {cell.cell} given more than once")
        drivers[cell.cell] = cell
    if not drivers:
        raise NetError(f"{path}: no driver")
    return drivers


def read_nets(path=NETS, driver: str | None = None) -> list[Net]:
    """The sample nets in file order, one Net for each of a net's drivers, or
    for the one driver named; a garbled entry fails naming it."""
    drivers = read_drivers(path)
    if driver is not None and driver not in drivers:
        raise NetError(f"{path}: no driver {driver}; the drivers are {', '.join(drivers)}")
    nets, names = [], set()
    for where, entry in _entries(path, "net", NET_KEYS, ("driver", "net")):
        name = _text(entry, "name", where)
        if not _NAME.match(name):
            raise NetError(f"{where}: name {name!r} must be lower-case letters, digits and _, as SPEF and "
                           "Verilog take it")
        where = f"{path}: net {name}"
        layer = _text(entry, "layer", where)
        if layer not in stack.CONDUCTORS:
            raise NetError(f"{where}: layer {layer!r} is not a conductor; the conductors are "
                           f"{', '.join(stack.CONDUCTORS)}")
        listed = entry["drivers"]
        if (not isinstance(listed, list) or not listed or not all(isinstance(item, str) for item in listed)
                or len(set(listed)) != len(listed)):
            raise NetError(f"{where}: drivers = {listed!r} is not a list of driver names, each once")
        unknown = [item for item in listed if item not in drivers]
        if unknown:
            raise NetError(f"{where}: driver {', '.join(unknown)} is not a [[driver]] of the file")
        width, length = _number(entry, "width_um", where) * UM, _number(entry, "length_um", where) * UM
        receiver = _cell(entry["receiver"], f"{where}: receiver")
        if name in names:
            raise NetError(f"{path}: net {name} given more than once")
        names.add(name)
        nets += [Net(name, layer, width, length, drivers[item], receiver)
                 for item in listed if driver in (None, item)]
    if not nets:
        raise NetError(f"{path}: no net" + (f" is driven by {driver}" if driver else ""))
    return nets


def wires(chosen: list) -> list[Net]:
    """The first Net of each name, in the order given: one per line of metal."""
    first = {}
    for net in chosen:
        first.setdefault(net.name, net)
    return list(first.values())


def read_corners(path=CORNERS) -> list[Corner]:
    """The timing corners in file order."""
    corners = [Corner(_text(entry, "name", where), _text(entry, "mos", where), _text(entry, "hbt", where),
                      _number(entry, "vdd", where),
                      _number(entry, "temperature", where, low=-KELVIN),
                      _text(entry, "liberty", where))
               for where, entry in _entries(path, "corner", CORNER_KEYS)]
    _unique(corners, "corner", path)
    return corners


def corner(corners, name) -> Corner:
    for item in corners:
        if item.name == name:
            return item
    raise NetError(f"no corner {name!r}; the corners are {', '.join(c.name for c in corners)}")
