# ---------------------------------------------------------------------------
# ogwire/models/sample.py
# Sample nets: wire values, section counts and SPEF files
# ---------------------------------------------------------------------------

import json
from pathlib import Path

from ogwire import nets
from ogwire.field import cache, pool
from ogwire.kit import stack
from ogwire.models import fit, model
from ogwire.units import UM

BUILD    = Path("build")
FOLDER   = BUILD / "spef"
SECTIONS = FOLDER / "sections.json"

GENERATOR = "ogwire write (ogwire/timing/ladder.py)"

# Position in the driver's slew index of the convergence run's input slew, the
# faster of the two that the timed benches take
SLEW_POSITION = 2


class SampleError(ValueError):
    """Section counts that the SPEF files cannot use."""


# --- Wire values ------------------------------------------------------------

def wire_rc(models: dict, net: nets.Net, temperature: float) -> tuple[float, float]:
    """Total R (Ω) at temperature (°C) and total C (F) of the net's line, from its layer model."""
    if net.layer not in models:
        raise nets.NetError(f"net {net.name}: layer {net.layer} has no model in the coefficient file")
    layer_model = models[net.layer]
    if not layer_model.minimum_width <= net.width <= layer_model.maximum_width:
        raise nets.NetError(f"net {net.name}: drawn width {net.width / UM:g} µm lies outside {net.layer}'s "
                            f"{layer_model.minimum_width / UM:g} to {layer_model.maximum_width / UM:g} µm")
    resistance = model.resistance(layer_model, net.width, temperature) * net.length
    capacitance = model.capacitance(layer_model, model.effective_width(layer_model, net.width)) * net.length
    return resistance, capacitance


def ladder(models: dict, net: nets.Net, corner: nets.Corner, sections: int) -> nets.Ladder:
    """The net's ladder at a corner, R at the corner's temperature and C nominal."""
    if isinstance(sections, bool) or not isinstance(sections, int) or sections < 1:
        raise nets.NetError(f"net {net.name}: {sections!r} sections; a ladder needs at least one")
    resistance, capacitance = wire_rc(models, net, corner.temperature)
    return nets.Ladder(net, corner, resistance, capacitance, sections)


def geometry(data: dict, net: nets.Net, layer_model) -> fit.Geometry:
    """The net's cross-section at its effective width and the layer's nominal t and h."""
    profile = stack.line_profile(data, net.layer)
    return fit.Geometry(net.layer, model.effective_width(layer_model, net.width), profile.t, profile.h,
                        f"net {net.name}")


def solver_capacitance(data: dict, models: dict, chosen: list, workers: int | None = None,
                       root=cache.CACHE, runs=fit.BUILD / "spef" / "workers") -> dict:
    """Net name to the solver's result for its cross-section on three meshes,
    whose c is in F/m and error is the Richardson estimate."""
    chosen = nets.wires(chosen)
    for net in chosen:
        if net.layer not in models:
            raise nets.NetError(f"net {net.name}: layer {net.layer} has no model in the coefficient file")
    geometries = [geometry(data, net, models[net.layer]) for net in chosen]
    results = fit.solve(data, geometries, pool.worker_count(workers, nets.NetError), root, runs, progress=False)
    return dict(zip((net.name for net in chosen), results))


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
    return [ladder(models, net, corner, sections[net.name]) for net in written for corner in corners]


def clear(folder) -> list[Path]:
    """Remove the SPEF files and netlists of an earlier write, so that a net or
    driver left out leaves none behind."""
    folder = Path(folder)
    removed = sorted(path for pattern in ("*.spef", "*.v", "*/*.spef", "*/*.v") for path in folder.glob(pattern))
    for path in removed:
        path.unlink()
    return removed

