# ---------------------------------------------------------------------------
# ogwire/timing/readback.py
# Written SPEF read back by ogwire and OpenSTA
# ---------------------------------------------------------------------------

import math
from dataclasses import dataclass
from pathlib import Path

from ogwire.kit import kit_file
from ogwire.models import spef
from ogwire.timing import opensta
from ogwire.units import KELVIN

# Stack values of the wire R: keys under the conductor, and unit
STACK_FIELDS = {
    "sheet_resistance": (("sheet_resistance", "target"), "mΩ/sq"),
    "tc1":              (("tc1", "target"),              "ppm/K"),
    "tc1_reference":    (("tc1_reference",),             "K"),
    "width_delta":      (("width_delta", "target"),      "nm"),
}

# Stack units to Ω/sq, 1/K, °C and m: scale, then offset
STACK_UNITS = {"mΩ/sq": (1e-3, 0.0), "ppm/K": (1e-6, 0.0), "K": (1.0, -KELVIN), "nm": (1e-9, 0.0)}


class ReadbackError(ValueError):
    """A readback that the SPEF check cannot use."""


@dataclass(frozen=True)
class Readback:
    ladder:     object    # nets.Ladder
    spef:       object    # spef.SpefNet, as ogwire's reader takes the file
    sta:        object    # opensta.StaRead, as OpenSTA holds the net


def read_back(ladder_list: list, folder, runs) -> list[Readback]:
    """Each written file read by ogwire's reader, which refuses a file of
    another net or corner, and by OpenSTA with the corner's Liberty."""
    found = []
    for ladder in ladder_list:
        path = spef.spef_path(folder, ladder)
        ours = spef.read_spef(path, ladder.corner)
        if ours.name != ladder.net.name:
            raise ReadbackError(f"{path}: holds net {ours.name}, not {ladder.net.name}")
        read = opensta.read(path, spef.verilog_path(folder, ladder.net), kit_file(ladder.corner.liberty),
                            Path(runs) / ladder.net.driver.cell / path.stem)
        found.append(Readback(ladder, ours, read))
    return found


def c_errors(readbacks: list, solved: dict) -> dict:
    """(net, driver, corner) to OpenSTA's wire C against the solver's C times the length, as a fraction."""
    errors = {}
    for item in readbacks:
        net = item.ladder.net
        if net.name not in solved:
            raise ReadbackError(f"no solver result for net {net.name}")
        expected = solved[net.name].c * net.length
        held = item.sta.wire_capacitance
        if not (math.isfinite(held) and held > 0):
            raise ReadbackError(f"OpenSTA holds wire C {held!r} F for net {net.name} at {item.ladder.corner.name}")
        errors[(net.name, net.driver.cell, item.ladder.corner.name)] = held / expected - 1
    return errors


# --- Resistance afresh ------------------------------------------------------

def _stack_field(data, layer, name):
    """A stack value in SI."""
    keys, unit = STACK_FIELDS[name]
    conductors = data.get("conductors") if isinstance(data, dict) else None
    if not isinstance(conductors, dict) or not isinstance(conductors.get(layer), dict):
        raise ReadbackError(f"the stack file has no conductor {layer}")
    where = f"stack conductor {layer} {'.'.join(keys)}"
    node = conductors[layer]
    for key in keys:
        if key not in node:
            raise ReadbackError(f"{where}: not in the stack file")
        node = node[key]
        if not isinstance(node, dict):
            raise ReadbackError(f"{where}: {node!r} is not a value with its unit")
    value = node.get("value")
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ReadbackError(f"{where}: value {value!r} is not a finite number")
    if node.get("unit") != unit:
        raise ReadbackError(f"{where}: unit {node.get('unit')!r} is not {unit}")
    scale, offset = STACK_UNITS[unit]
    return value * scale + offset


def wire_values(data: dict, layer: str) -> dict:
    """Sheet resistance (Ω/sq), TC1 (1/K), reference temperature (°C) and
    width delta (m) of the layer as the stack file gives them."""
    return {name: _stack_field(data, layer, name) for name in STACK_FIELDS}


def wire_resistance(data: dict, net, corner) -> float:
    """Total R (Ω) of the net at the corner's temperature, RS (1 + TC1 (T - T0)) L / (W + dW),
    from the stack file's values, the drawn width and the length.

    It is computed here, apart from model.resistance and sample.wire_rc, so
    that a wrong temperature or width there shows against it.
    """
    values = wire_values(data, net.layer)
    sheet = values["sheet_resistance"] * (1 + values["tc1"] * (corner.temperature - values["tc1_reference"]))
    width = net.width + values["width_delta"]
    if not (sheet > 0 and width > 0):
        raise ReadbackError(f"net {net.name} at {corner.name}: sheet resistance {sheet:.6g} Ω/sq over effective "
                            f"width {width:.6g} m is not a resistance above zero")
    return sheet * net.length / width


# Total R of a file as each reader holds it
READERS = {
    "opensta": ("OpenSTA's Elmore delay implies", lambda item: item.sta.resistance),
    "ogwire":  ("ogwire's SPEF reader sums *RES to", lambda item: item.spef.resistance),
}


def r_errors(readbacks: list, data: dict, reader: str = "opensta") -> dict:
    """(net, driver, corner) to the total R that the reader holds, OpenSTA's Elmore
    delay or the sum of *RES of ogwire's reader, against the R computed afresh
    from the stack file at the corner's temperature, as a fraction."""
    if reader not in READERS:
        raise ReadbackError(f"reader {reader!r} is not one of {', '.join(READERS)}")
    what, held_of = READERS[reader]
    errors = {}
    for item in readbacks:
        net, corner = item.ladder.net, item.ladder.corner
        held = held_of(item)
        if not (math.isfinite(held) and held > 0):
            raise ReadbackError(f"{what} R {held!r} Ω for net {net.name} at {corner.name}")
        errors[(net.name, net.driver.cell, corner.name)] = held / wire_resistance(data, net, corner) - 1
    return errors


def worst(errors: dict) -> tuple:
    """Key and error of the greatest magnitude; an empty or non-finite set fails."""
    if not errors:
        raise ReadbackError("no net to take the worst error of")
    bad = [key for key, value in errors.items() if not math.isfinite(value)]
    if bad:
        raise ReadbackError(f"non-finite error for {', '.join('/'.join(key) for key in bad)}")
    key = max(errors, key=lambda k: abs(errors[k]))
    return key, errors[key]
