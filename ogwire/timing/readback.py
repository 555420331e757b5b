# ---------------------------------------------------------------------------
# ogwire/timing/readback.py
# Written SPEF read back by ogwire and OpenSTA
# ---------------------------------------------------------------------------

import math
from dataclasses import dataclass
from pathlib import Path

from ogwire.kit import kit_file
from ogwire.models import sample, spef
from ogwire.timing import opensta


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
        path = sample.spef_path(folder, ladder)
        ours = spef.read_spef(path, ladder.corner)
        if ours.name != ladder.net.name:
            raise ReadbackError(f"{path}: holds net {ours.name}, not {ladder.net.name}")
        read = opensta.read(path, sample.verilog_path(folder, ladder.net), kit_file(ladder.corner.liberty),
                            Path(runs) / path.stem)
        found.append(Readback(ladder, ours, read))
    return found


def c_errors(readbacks: list, solved: dict) -> dict:
    """(net, corner) to OpenSTA's wire C against the solver's C times the length, as a fraction."""
    errors = {}
    for item in readbacks:
        net = item.ladder.net
        if net.name not in solved:
            raise ReadbackError(f"no solver result for net {net.name}")
        expected = solved[net.name].c * net.length
        held = item.sta.wire_capacitance
        if not (math.isfinite(held) and held > 0):
            raise ReadbackError(f"OpenSTA holds wire C {held!r} F for net {net.name} at {item.ladder.corner.name}")
        errors[(net.name, item.ladder.corner.name)] = held / expected - 1
    return errors


def r_errors(readbacks: list) -> dict:
    """(net, corner) to the total R that OpenSTA's Elmore delay implies,
    against the ladder's at the corner's temperature, as a fraction."""
    return {(item.ladder.net.name, item.ladder.corner.name): item.sta.resistance / item.ladder.resistance - 1
            for item in readbacks}


def worst(errors: dict) -> tuple:
    """Key and error of the greatest magnitude; an empty or non-finite set fails."""
    if not errors:
        raise ReadbackError("no net to take the worst error of")
    bad = [key for key, value in errors.items() if not math.isfinite(value)]
    if bad:
        raise ReadbackError(f"non-finite error for {', '.join('/'.join(key) for key in bad)}")
    key = max(errors, key=lambda k: abs(errors[k]))
    return key, errors[key]
