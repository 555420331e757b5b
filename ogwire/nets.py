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

NET_KEYS    = ("name", "layer", "width_um", "length_um", "driver", "receiver")
CELL_KEYS   = ("cell", "input", "output")
CORNER_KEYS = ("name", "mos", "vdd", "temperature", "liberty")

_NAME = re.compile(r"^[a-z][a-z0-9_]*$")


class NetError(ValueError):
    """A net or corner description that cannot be used."""


@dataclass(frozen=True)
class Cell:
    cell:   str    # kit cell name
    input:  str    # pin
    output: str    # pin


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


def _entries(path, kind, keys):
    """(where, entry) of each [[kind]] table, its keys checked."""
    data = _table(path)
    entries = data.get(kind)
    if sorted(data) != [kind] or not isinstance(entries, list):
        raise NetError(f"{path}: holds [[{kind}]] tables and nothing else")
    for number, entry in enumerate(entries, 1):
        where = f"{path}: {kind} {number}"
        _keys(entry, keys, where)
        yield where, entry


def _keys(entry, keys, where):
    if not isinstance(entry, dict):
        raise NetError(f"{where}: not a table")
    missing = [key for key in keys if key not in entry]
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


def read_nets(path=NETS) -> list[Net]:
    """The sample nets in file order; a garbled entry fails naming it."""
    nets = []
    for where, entry in _entries(path, "net", NET_KEYS):
        name = _text(entry, "name", where)
        if not _NAME.match(name):
            raise NetError(f"{where}: name {name!r} must be lower-case letters, digits and _, as SPEF and "
                           "Verilog take it")
        where = f"{path}: net {name}"
        layer = _text(entry, "layer", where)
        if layer not in stack.CONDUCTORS:
            raise NetError(f"{where}: layer {layer!r} is not a conductor; the conductors are "
                           f"{', '.join(stack.CONDUCTORS)}")
        nets.append(Net(name, layer,
                        _number(entry, "width_um", where) * UM,
                        _number(entry, "length_um", where) * UM,
                        _cell(entry["driver"], f"{where}: driver"),
                        _cell(entry["receiver"], f"{where}: receiver")))
    _unique(nets, "net", path)
    return nets


def read_corners(path=CORNERS) -> list[Corner]:
    """The timing corners in file order."""
    corners = [Corner(_text(entry, "name", where), _text(entry, "mos", where),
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
