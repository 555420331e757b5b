# ---------------------------------------------------------------------------
# ogwire/models/sample.py
# Sample nets: section counts, SPEF files and their readback
# ---------------------------------------------------------------------------

import json
import math
from dataclasses import dataclass
from pathlib import Path

from ogwire.kit import kit_file
from ogwire.models import spef
from ogwire.timing import nets, opensta

BUILD    = Path("build")
FOLDER   = BUILD / "spef"
SECTIONS = FOLDER / "sections.json"

GENERATOR = "ogwire write (ogwire/timing/ladder.py)"

# Position in the driver's slew index of the convergence run's input slew, the
# faster of the two that the timed benches take
SLEW_POSITION = 2


class SampleError(ValueError):
    """Section counts or a readback that the SPEF check cannot use."""


# --- Nets written -----------------------------------------------------------

def written_nets(models: dict, listing, sample_nets: list) -> tuple[list, list]:
    """Nets whose layer is written, and the others, each in file order."""
    written = [net for net in sample_nets if net.layer in listing.write and net.layer in models]
    left = [net for net in sample_nets if net not in written]
    return written, left


# --- Section counts ---------------------------------------------------------

def write_sections(convergences: list, corner, slew_ns: float, path=SECTIONS) -> Path:
    """Net name to the ladder's converged section count, with each step."""
    entries = {}
    for result in convergences:
        entries[result.net] = {
            "sections": result.sections,
            "steps":    [{"sections":        step.sections,
                          "far_rise_ps":     step.far_rise * 1e12,
                          "far_fall_ps":     step.far_fall * 1e12,
                          "change_rise_pct": None if step.change_rise is None else 100 * step.change_rise,
                          "change_fall_pct": None if step.change_fall is None else 100 * step.change_fall}
                         for step in result.steps],
        }
    data = {"generator": GENERATOR, "corner": corner.name, "slew_ns": slew_ns, "nets": entries}
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(data, indent=2) + "\n", encoding="utf-8")
    return path


def read_sections(path=SECTIONS, names=()) -> dict:
    """Net name to section count; every name asked for must be there."""
    path = Path(path)
    try:
        data = json.loads(path.read_text(encoding="utf-8"))
    except FileNotFoundError:
        raise SampleError(f"{path}: not found; run ogwire write") from None
    except (UnicodeDecodeError, json.JSONDecodeError) as error:
        raise SampleError(f"{path}: not JSON ({error})") from None
    if not isinstance(data, dict) or data.get("generator") != GENERATOR or not isinstance(data.get("nets"), dict):
        raise SampleError(f"{path}: not a section file of {GENERATOR}")
    sections = {}
    for name in names:
        entry = data["nets"].get(name)
        count = entry.get("sections") if isinstance(entry, dict) else None
        if isinstance(count, bool) or not isinstance(count, int) or count < 1:
            raise SampleError(f"{path}: no section count for net {name}")
        sections[name] = count
    return sections


# --- SPEF files -------------------------------------------------------------

def ladders(models: dict, written: list, corners: list, sections: dict) -> list:
    """One ladder per net and corner, nets in file order."""
    return [nets.ladder(models, net, corner, sections[net.name]) for net in written for corner in corners]


def clear(folder) -> list[Path]:
    """Remove the SPEF files and netlists of an earlier write, so that a net left out leaves none behind."""
    removed = sorted([*Path(folder).glob("*.spef"), *Path(folder).glob("*.v")])
    for path in removed:
        path.unlink()
    return removed


def spef_path(folder, ladder) -> Path:
    return Path(folder) / f"{ladder.net.name}_{ladder.corner.name}.spef"


def verilog_path(folder, net) -> Path:
    return Path(folder) / f"{net.name}.v"


# --- Readback ---------------------------------------------------------------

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
        path = spef_path(folder, ladder)
        ours = spef.read_spef(path, ladder.corner)
        if ours.name != ladder.net.name:
            raise SampleError(f"{path}: holds net {ours.name}, not {ladder.net.name}")
        read = opensta.read(path, verilog_path(folder, ladder.net), kit_file(ladder.corner.liberty),
                            Path(runs) / path.stem)
        found.append(Readback(ladder, ours, read))
    return found


def c_errors(readbacks: list, solved: dict) -> dict:
    """(net, corner) to OpenSTA's wire C against the solver's C times the length, as a fraction."""
    errors = {}
    for item in readbacks:
        net = item.ladder.net
        if net.name not in solved:
            raise SampleError(f"no solver result for net {net.name}")
        expected = solved[net.name].c * net.length
        held = item.sta.wire_capacitance
        if not (math.isfinite(held) and held > 0):
            raise SampleError(f"OpenSTA holds wire C {held!r} F for net {net.name} at {item.ladder.corner.name}")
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
        raise SampleError("no net to take the worst error of")
    bad = [key for key, value in errors.items() if not math.isfinite(value)]
    if bad:
        raise SampleError(f"non-finite error for {', '.join('/'.join(key) for key in bad)}")
    key = max(errors, key=lambda k: abs(errors[k]))
    return key, errors[key]
