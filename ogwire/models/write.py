# ---------------------------------------------------------------------------
# ogwire/models/write.py
# set_layer_rc Tcl for OpenROAD from the layer models
# ---------------------------------------------------------------------------

import math
import os
import re
import subprocess
import textwrap
import tomllib
from dataclasses import dataclass
from pathlib import Path

from ogwire.kit import stack
from ogwire.models import model
from ogwire.kit import kit_file
from ogwire.units import UM

BUILD   = Path("build")
LISTING = Path("models/layers.toml")
MODELS  = BUILD / "models" / "layers.json"
LEF     = "libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef"
READER  = Path(__file__).parents[2] / "sta" / "layer_rc_readback.tcl"

# Multiples of the minimum width, and the widest line, of the header table
TABLE_MULTIPLES = (1, 3, 10)

# Liberty unit names in SI
_CAPACITANCE = {"ff": 1e-15, "pf": 1e-12}
_RESISTANCE  = {"ohm": 1.0, "kohm": 1e3}


class WriteError(ValueError):
    """A listing, Liberty or readback the writer cannot use."""


# --- Listing ----------------------------------------------------------------

@dataclass(frozen=True)
class Listing:
    write:   tuple     # layer names to write, bottom to top
    widths:  dict      # layer to drawn write width (m), or "minimum"
    liberty: str       # kit-relative path of the Liberty whose units the Tcl takes
    path:    str


def read_listing(path=LISTING) -> Listing:
    """The committed list of layers to write, their write widths and the Liberty."""
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text(encoding="utf-8"))
    except FileNotFoundError:
        raise WriteError(f"{path}: list of layers to write not found") from None
    except tomllib.TOMLDecodeError as reason:
        raise WriteError(f"{path}: not TOML ({reason})") from None

    layers = data.get("write")
    if not isinstance(layers, list) or not layers:
        raise WriteError(f"{path}: write must list at least one layer")
    conductors = stack.CONDUCTORS
    for name in layers:
        if name not in conductors:
            raise WriteError(f"{path}: unknown layer {name!r}; the conductors are {', '.join(conductors)}")
    if len(set(layers)) != len(layers):
        raise WriteError(f"{path}: a layer is listed twice in write")

    widths = {}
    table = data.get("write_width", {})
    for name in layers:
        value = table.get(name) if isinstance(table, dict) else None
        if value == "minimum":
            widths[name] = value
        elif isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value) and value > 0:
            widths[name] = float(value) * UM
        else:
            raise WriteError(f"{path}: write_width.{name} = {value!r}: give a width in µm or \"minimum\"")

    liberty = data.get("liberty")
    if not isinstance(liberty, str) or not liberty:
        raise WriteError(f"{path}: liberty, the kit-relative path of the typical Liberty, is missing")
    return Listing(tuple(n for n in conductors if n in layers), widths, liberty, str(path))


def selection(models: dict, listing: Listing) -> tuple[list, dict]:
    """Layers written, and those left out with the reason, bottom to top."""
    written, left_out = [], {}
    for name in stack.CONDUCTORS:
        if name not in listing.write:
            left_out[name] = f"not on the list in {listing.path}"
        elif name not in models:
            left_out[name] = "listed, but the coefficient file has no model for it"
        else:
            written.append(name)
    return written, left_out


def write_width(layer_model, listing: Listing) -> float:
    width = listing.widths[layer_model.name]
    return layer_model.minimum_width if width == "minimum" else width


# --- Liberty units ----------------------------------------------------------

@dataclass(frozen=True)
class LibertyUnits:
    capacitance: float    # F per Liberty unit
    resistance:  float    # Ω per Liberty unit
    temperature: float    # °C, nom_temperature
    names:       str      # as the Liberty spells them


def liberty_units(path) -> LibertyUnits:
    """Capacitance and resistance units and nom_temperature of a Liberty header."""
    path = Path(path)
    try:
        text = path.read_text(encoding="utf-8", errors="replace")
    except FileNotFoundError:
        raise WriteError(f"{path}: Liberty not found") from None
    first_cell = re.search(r"^\s*cell\s*\(", text, re.M)
    header = text[:first_cell.start()] if first_cell else text
    capacitance = re.search(r"capacitive_load_unit\s*\(\s*1\s*,\s*(\w+)\s*\)", header)
    resistance = re.search(r'pulling_resistance_unit\s*:\s*"1(\w+)"', header)
    temperature = re.search(r"nom_temperature\s*:\s*([-+]?\d+(?:\.\d+)?)\s*;", header)
    if not (capacitance and resistance and temperature):
        raise WriteError(f"{path}: no capacitive_load_unit, pulling_resistance_unit or nom_temperature in the header")
    c_unit, r_unit = capacitance[1].lower(), resistance[1].lower()
    if c_unit not in _CAPACITANCE or r_unit not in _RESISTANCE:
        raise WriteError(f"{path}: units {capacitance[1]} and {resistance[1]} are not ones the writer knows")
    return LibertyUnits(_CAPACITANCE[c_unit], _RESISTANCE[r_unit], float(temperature[1]),
                        f"{r_unit.replace('ohm', 'Ω')}/µm and {c_unit[0]}F/µm")


# --- Values -----------------------------------------------------------------

def layer_values(layer_model, drawn: float, temperature: float) -> tuple[float, float]:
    """R (Ω/m) and C (F/m) of a line of this drawn width, both at W + ΔW."""
    resistance = model.resistance(layer_model, drawn, temperature)
    capacitance = model.capacitance(layer_model, model.effective_width(layer_model, drawn))
    return resistance, capacitance


def table_widths(layer_model) -> list[tuple[str, float]]:
    widths = [(f"{k}x", k * layer_model.minimum_width) for k in TABLE_MULTIPLES]
    return widths + [(f"{layer_model.maximum_width / UM:g} µm", layer_model.maximum_width)]


def width_errors(layer_model, drawn: float, temperature: float) -> list[tuple[str, float, float]]:
    """Error (%) of the single R and C against the model at each table width."""
    resistance, capacitance = layer_values(layer_model, drawn, temperature)
    rows = []
    for label, width in table_widths(layer_model):
        r, c = layer_values(layer_model, width, temperature)
        rows.append((label, 100 * (resistance / r - 1), 100 * (capacitance / c - 1)))
    return rows


def in_liberty_units(resistance: float, capacitance: float, units: LibertyUnits) -> tuple[float, float]:
    """Ω/m and F/m to the Liberty's resistance and capacitance per µm."""
    return resistance * UM / units.resistance, capacitance * UM / units.capacitance


# --- Tcl --------------------------------------------------------------------

def format_tcl(models: dict, listing: Listing, units: LibertyUnits, origin: str) -> str:
    written, left_out = selection(models, listing)
    liberty = Path(listing.liberty).name
    lines = [
        "# " + "-" * 75,
        "# layer_rc.tcl",
        "# Wire R and C per layer for OpenROAD, from the ogwire layer models",
        "# " + "-" * 75,
        *(f"# {line}" for line in textwrap.wrap(origin, 75)),
        f"# Units are those of the first Liberty read, {units.names} ({liberty}).",
        f"# R is the target sheet resistance over W + dW at {units.temperature:g} °C, the Liberty's",
        "# nom_temperature. C is the model at W + dW with nominal thickness and height.",
        "#",
    ]
    if left_out:
        lines.append("# Left out, so OpenROAD takes these layers' RC from the technology LEF:")
        lines += [f"#   {name:<10} {reason}" for name, reason in left_out.items()]
    else:
        lines.append("# Left out: none.")

    lines += ["#", "# Error (%) of the single value against the model at other drawn widths: 1, 3 and",
              "# 10 times the minimum width, and the widest line without slits",
              f"# {'Layer':<10} {'Write W':>8}  {'R 1x':>8} {'R 3x':>8} {'R 10x':>8} {'R wide':>8}"
              f"  {'C 1x':>7} {'C 3x':>7} {'C 10x':>7} {'C wide':>7}"]
    for name in written:
        layer_model = models[name]
        drawn = write_width(layer_model, listing)
        rows = width_errors(layer_model, drawn, units.temperature)
        lines.append(f"# {name:<10} {drawn / UM:>6.4g}µm  "
                     + " ".join(f"{r:>+8.1f}" for _, r, _ in rows) + "  "
                     + " ".join(f"{c:>+7.1f}" for _, _, c in rows))
    lines.append("")
    for name in written:
        layer_model = models[name]
        resistance, capacitance = in_liberty_units(
            *layer_values(layer_model, write_width(layer_model, listing), units.temperature), units)
        lines.append(f"set_layer_rc -layer {name} -resistance {resistance:.9e} -capacitance {capacitance:.9e}")
    return "\n".join(lines) + "\n"


def write_layer_rc(models_path=MODELS, listing_path=LISTING, out=BUILD / "models" / "layer_rc.tcl",
                   origin="Generated by ogwire write; rerun it to renew this file.") -> Path:
    models = model.load_models(models_path)
    listing = read_listing(listing_path)
    units = liberty_units(kit_file(listing.liberty))
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(format_tcl(models, listing, units, origin), encoding="utf-8")
    return out


# --- OpenROAD readback ------------------------------------------------------

_READ = re.compile(r"^layer_rc (?P<name>\S+) (?P<r>\S+) (?P<c>\S+)$")


def readback(tcl: Path, liberty: Path, run: Path) -> dict:
    """Layer to (R Ω/m, C F/m) as openroad holds them after sourcing tcl."""
    run = Path(run)
    run.mkdir(parents=True, exist_ok=True)
    environment = {**os.environ, "OGWIRE_LEF": str(kit_file(LEF)), "OGWIRE_LIBERTY": str(liberty),
                   "OGWIRE_LAYER_RC": str(Path(tcl).resolve())}
    command = ["openroad", "-no_init", "-no_splash", "-exit", str(READER)]
    try:
        result = subprocess.run(command, cwd=run, env=environment, capture_output=True, text=True, encoding="utf-8")
    except FileNotFoundError:
        raise WriteError("openroad is not on PATH; the readback cannot run") from None
    (run / "openroad.log").write_text(result.stdout + result.stderr, encoding="utf-8")
    if result.returncode != 0:
        raise WriteError(f"openroad exited with {result.returncode}; see {run / 'openroad.log'}")

    values = {}
    for line in result.stdout.splitlines():
        if not line.startswith("layer_rc"):
            continue
        match = _READ.match(line.strip())
        try:
            values[match["name"]] = (float(match["r"]), float(match["c"]))
        except (TypeError, ValueError):
            raise WriteError(f"{run / 'openroad.log'}: unparsed readback line {line!r}") from None
    if not values:
        raise WriteError(f"{run / 'openroad.log'}: no layer_rc lines in the readback")
    return values


def readback_errors(models: dict, listing: Listing, units: LibertyUnits, values: dict) -> dict:
    """Layer to (R error, C error) of the readback against the model, as fractions."""
    written, _ = selection(models, listing)
    errors = {}
    for name in written:
        if name not in values:
            raise WriteError(f"openroad gave no value for {name}")
        resistance, capacitance = layer_values(models[name], write_width(models[name], listing), units.temperature)
        read_r, read_c = values[name]
        errors[name] = (read_r / resistance - 1, read_c / capacitance - 1)
    return errors
