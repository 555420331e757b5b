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

from ogwire.kit import kit_tables, process_spec, stack
from ogwire.models import model
from ogwire.kit import kit_file
from ogwire.units import UM

BUILD    = Path("build")
LISTING  = Path("models/layers.toml")
MODELS   = BUILD / "models" / "layers.json"
LEF      = kit_tables.LEF_FILE
CELL_LEF = "libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef"
READER   = Path(__file__).parents[2] / "sta" / "layer_rc_readback.tcl"

# Multiples of the minimum width, and the widest line, of the header table
TABLE_MULTIPLES = (1, 3, 10)

# Keys of the listing
LISTING_KEYS = ("write", "routing", "liberty", "write_width")

WIDTH_TOLERANCE = 1e-9     # relative, for a write width given at the minimum width

# Liberty unit names in SI
_CAPACITANCE = {"ff": 1e-15, "pf": 1e-12}
_RESISTANCE  = {"ohm": 1.0, "kohm": 1e3}


class WriteError(ValueError):
    """A listing, Liberty or readback the writer cannot use."""


# --- Listing ----------------------------------------------------------------

@dataclass(frozen=True)
class Listing:
    write:      tuple     # layer names to write, bottom to top
    routing:    tuple     # layers of set_wire_rc, bottom to top
    widths:     dict      # layer to drawn write width (m)
    set_widths: tuple     # layers whose width the listing sets, not the LEF
    directions: dict      # layer to its LEF DIRECTION
    liberty:    str       # kit-relative path of the Liberty whose units the Tcl takes
    path:       str


def _layer_list(data, key, path, within):
    layers = data.get(key)
    if not isinstance(layers, list) or not layers:
        raise WriteError(f"{path}: {key} must list at least one layer")
    for name in layers:
        if name not in within:
            raise WriteError(f"{path}: {key} names unknown layer {name!r}; it takes {', '.join(within)}")
    if len(set(layers)) != len(layers):
        raise WriteError(f"{path}: a layer is listed twice in {key}")
    return tuple(name for name in within if name in layers)


def read_listing(path=LISTING, lef=None) -> Listing:
    """The committed list of layers to write, their write widths and the Liberty.

    A layer's write width is its routing WIDTH in the technology LEF unless
    write_width sets one in µm.
    """
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text(encoding="utf-8"))
    except FileNotFoundError:
        raise WriteError(f"{path}: list of layers to write not found") from None
    except tomllib.TOMLDecodeError as reason:
        raise WriteError(f"{path}: not TOML ({reason})") from None

    unknown = [key for key in data if key not in LISTING_KEYS]
    if unknown:
        raise WriteError(f"{path}: unknown key {unknown[0]!r}; the listing holds {', '.join(LISTING_KEYS)}")
    layers = _layer_list(data, "write", path, stack.CONDUCTORS)
    routing = _layer_list(data, "routing", path, layers)

    # Write widths
    lef_layers = kit_tables.routing_layers(lef)
    table = data.get("write_width", {})
    if not isinstance(table, dict):
        raise WriteError(f"{path}: write_width must be a table of widths in µm")
    for name, value in table.items():
        if name not in layers:
            raise WriteError(f"{path}: write_width.{name}: not a layer on the write list")
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise WriteError(f"{path}: write_width.{name} = {value!r}: give a width in µm")
    widths = {name: float(table[name]) * UM if name in table else lef_layers[name].width_um * UM
              for name in layers}

    # set_wire_rc needs a horizontal and a vertical layer
    directions = {name: lef_layers[name].direction for name in layers}
    for direction in kit_tables.DIRECTIONS:
        if direction not in (directions[name] for name in routing):
            raise WriteError(f"{path}: routing names no {direction.lower()} layer; set_wire_rc needs one")

    liberty = data.get("liberty")
    if not isinstance(liberty, str) or not liberty:
        raise WriteError(f"{path}: liberty, the kit-relative path of the typical Liberty, is missing")
    return Listing(layers, routing, widths, tuple(n for n in layers if n in table), directions, liberty, str(path))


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
    """Drawn write width (m); one below the layer's minimum width is refused."""
    name, width = layer_model.name, listing.widths[layer_model.name]
    if width < layer_model.minimum_width * (1 - WIDTH_TOLERANCE):
        origin = f"{listing.path}: write_width.{name}" if name in listing.set_widths else \
            f"the technology LEF's WIDTH of {name}"
        raise WriteError(f"{origin} = {width / UM:g} µm is below the minimum width of {name}, "
                         f"{layer_model.minimum_width / UM:g} µm")
    return width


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


def check_routing(models: dict, listing: Listing):
    """Refuse a routing layer without a model, whose LEF values set_wire_rc would average in."""
    for name in listing.routing:
        if name not in models:
            raise WriteError(f"routing layer {name} has no model; set_wire_rc would average in the technology "
                             "LEF's value")


def wire_values(models: dict, listing: Listing, temperature: float) -> dict:
    """Direction to (R Ω/m, C F/m) of set_wire_rc -layers: the mean over the routing layers of that direction."""
    check_routing(models, listing)
    values = {}
    for direction in kit_tables.DIRECTIONS:
        names = [name for name in listing.routing if listing.directions[name] == direction]
        pairs = [layer_values(models[name], write_width(models[name], listing), temperature) for name in names]
        values[direction] = tuple(sum(column) / len(pairs) for column in zip(*pairs))
    return values


# --- Vias -------------------------------------------------------------------

@dataclass(frozen=True)
class Via:
    name:       str       # cut layer of the technology LEF
    resistance: float     # Ω per cut
    citation:   str


def via_resistances(spec_path=None, lef=None) -> list[Via]:
    """Target resistance of section 2.14 for the LEF cut between each two conductors, bottom to top."""
    spec = process_spec.read_process_spec(spec_path or process_spec.default_process_spec())
    rows = process_spec.via_rows(spec)
    cuts = {frozenset(pair): name for name, pair in kit_tables.cut_layers(lef).items()}

    vias = []
    for lower, upper in zip(stack.CONDUCTORS, stack.CONDUCTORS[1:]):
        pair = frozenset((lower, upper))
        if pair not in cuts:
            raise WriteError(f"the technology LEF has no cut layer between {lower} and {upper}")
        if pair not in rows:
            raise WriteError(f"{spec['path']}: section 2.14 gives no via between {lower} and {upper} "
                             f"(LEF cut layer {cuts[pair]})")
        vias.append(Via(cuts[pair], rows[pair]["target"]["value"], rows[pair]["target"]["source"]))
    return vias


# --- Tcl --------------------------------------------------------------------

def _header_text(listing: Listing, units: LibertyUnits, origin: str) -> list[str]:
    by_direction = {direction: " and ".join(name for name in listing.routing if listing.directions[name] == direction)
                    for direction in kit_tables.DIRECTIONS}
    widths = "Write widths are the technology LEF's routing WIDTH, the width that the router draws"
    if listing.set_widths:
        widths += f", except on {', '.join(listing.set_widths)}, whose width {listing.path} sets"
    paragraphs = [
        origin,
        f"Units are those of the first Liberty read, {units.names} ({Path(listing.liberty).name}).",
        f"R is the target sheet resistance over W + dW at {units.temperature:g} °C, the Liberty's "
        "nom_temperature. C is the model at W + dW with nominal thickness and height.",
        "C is the capacitance of an isolated line over the substrate, with no neighbour beside it and no metal "
        "above or below. A routed wire has both, so its total capacitance is higher than this value. The "
        "coupling tables of phase 2 are to give it.",
        widths + ".",
        "Via R is the target per cut of the SG13G2 Process Specification, section 2.14, which gives no "
        "temperature coefficient for vias. No other cut layer is written.",
        f"set_wire_rc gives the placement estimate the mean of {by_direction['HORIZONTAL']} for horizontal "
        f"wires and the mean of {by_direction['VERTICAL']} for vertical ones. It needs a linked design, so "
        "source this file after the design is read, as ORFS does.",
    ]
    lines = []
    for paragraph in paragraphs:
        lines += [f"# {line}" for line in textwrap.wrap(paragraph, 75, break_on_hyphens=False,
                                                        break_long_words=False)] + ["#"]
    return lines


def format_tcl(models: dict, listing: Listing, units: LibertyUnits, vias: list, origin: str) -> str:
    written, left_out = selection(models, listing)
    check_routing(models, listing)
    lines = [
        "# " + "-" * 75,
        "# layer_rc.tcl",
        "# Wire R and C per layer for OpenROAD, from the ogwire layer models",
        "# " + "-" * 75,
        *_header_text(listing, units, origin),
    ]
    if left_out:
        lines += ["# Left out, so this file sets no RC for these layers. OpenROAD's estimator then",
                  "# holds zero for them, and its database the technology LEF's values:"]
        lines += [f"#   {name:<10} {reason}" for name, reason in left_out.items()]
    else:
        lines.append("# Left out: none.")

    # Width errors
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

    # Via sources
    lines += ["#", f"# {'Via':<10} {'R (Ω)':>6}  Source"]
    lines += [f"# {via.name:<10} {via.resistance:>6g}  {via.citation}" for via in vias]
    lines.append("")

    for name in written:
        layer_model = models[name]
        resistance, capacitance = in_liberty_units(
            *layer_values(layer_model, write_width(layer_model, listing), units.temperature), units)
        lines.append(f"set_layer_rc -layer {name} -resistance {resistance:.9e} -capacitance {capacitance:.9e}")
    lines.append("")
    lines += [f"set_layer_rc -via {via.name} -resistance {via.resistance / units.resistance:.9e}" for via in vias]
    lines.append("")
    lines += [f"set_wire_rc -{kind} -layers {{{' '.join(listing.routing)}}}" for kind in ("signal", "clock")]
    return "\n".join(lines) + "\n"


def write_layer_rc(models_path=MODELS, listing_path=LISTING, out=BUILD / "models" / "layer_rc.tcl",
                   origin="Generated by ogwire write; rerun it to renew this file.") -> Path:
    models = model.load_models(models_path)
    listing = read_listing(listing_path)
    units = liberty_units(kit_file(listing.liberty))
    text = format_tcl(models, listing, units, via_resistances(), origin)
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text, encoding="utf-8")
    return out


# --- OpenROAD readback ------------------------------------------------------

_READ = {
    "layer_rc": re.compile(r"^layer_rc (?P<name>\S+) (?P<r>\S+) (?P<c>\S+)$"),
    "via_rc":   re.compile(r"^via_rc (?P<name>\S+) (?P<r>\S+)$"),
    "wire_rc":  re.compile(r"^wire_rc (?P<name>signal|clock) (?P<r>\S+) (?P<c>\S+)$"),
}


@dataclass(frozen=True)
class Readback:
    layers: dict    # routing layer to (R Ω/m, C F/m)
    vias:   dict    # cut layer to (R Ω,)
    wires:  dict    # "signal" and "clock" to (R Ω/m, C F/m), the mean of horizontal and vertical


def readback(tcl: Path, liberty: Path, run: Path) -> Readback:
    """Layer, via and wire RC as openroad holds them after sourcing tcl."""
    run = Path(run)
    run.mkdir(parents=True, exist_ok=True)
    environment = {**os.environ, "OGWIRE_LEF": str(kit_file(LEF)), "OGWIRE_CELL_LEF": str(kit_file(CELL_LEF)),
                   "OGWIRE_LIBERTY": str(liberty), "OGWIRE_LAYER_RC": str(Path(tcl).resolve())}
    command = ["openroad", "-no_init", "-no_splash", "-exit", str(READER)]
    try:
        result = subprocess.run(command, cwd=run, env=environment, capture_output=True, text=True, encoding="utf-8")
    except FileNotFoundError:
        raise WriteError("openroad is not on PATH; the readback cannot run") from None
    (run / "openroad.log").write_text(result.stdout + result.stderr, encoding="utf-8")
    if result.returncode != 0:
        raise WriteError(f"openroad exited with {result.returncode}; see {run / 'openroad.log'}")

    values = {kind: {} for kind in _READ}
    for line in result.stdout.splitlines():
        kind = line.split(" ", 1)[0]
        if kind not in _READ:
            continue
        match = _READ[kind].match(line.strip())
        try:
            if not match:
                raise ValueError
            figures = tuple(float(match[column]) for column in ("r", "c") if column in match.groupdict())
        except ValueError:
            raise WriteError(f"{run / 'openroad.log'}: unparsed readback line {line!r}") from None
        values[kind][match["name"]] = figures
    for kind, found in values.items():
        if not found:
            raise WriteError(f"{run / 'openroad.log'}: no {kind} lines in the readback")
    return Readback(values["layer_rc"], values["via_rc"], values["wire_rc"])


def readback_errors(models: dict, listing: Listing, units: LibertyUnits, vias: list, values: Readback) -> dict:
    """Layer, via and wire class to the errors of the readback against the model, as fractions."""
    written, _ = selection(models, listing)
    expected = {name: layer_values(models[name], write_width(models[name], listing), units.temperature)
                for name in written}
    expected.update({via.name: (via.resistance,) for via in vias})
    wires = wire_values(models, listing, units.temperature)
    mean = tuple((h + v) / 2 for h, v in zip(wires["HORIZONTAL"], wires["VERTICAL"]))

    read = {**values.layers, **values.vias}
    read.update({f"{kind} wires": value for kind, value in values.wires.items()})
    expected.update({f"{kind} wires": mean for kind in ("signal", "clock")})

    errors = {}
    for name, figures in expected.items():
        if name not in read:
            raise WriteError(f"openroad gave no value for {name}")
        errors[name] = tuple(got / want - 1 for got, want in zip(read[name], figures))
    return errors
