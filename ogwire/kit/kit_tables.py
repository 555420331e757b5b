# ---------------------------------------------------------------------------
# ogwire/kit/kit_tables.py
# Kit tables: line capacitance, LEF routing widths and cut layers
# ---------------------------------------------------------------------------

import math
import numbers
import re
from dataclasses import dataclass
from pathlib import Path

from ogwire.kit import stack
from ogwire.kit import FLOW_HOME_DEFAULT, KIT, StackError, check_kit, environment_root, existing, kit_file

LEF_FILE   = "libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef"
MAGIC_FILE = "libs.tech/magic/ihp-sg13g2-extract.tech"
MAGIC_TECH = "libs.tech/magic/ihp-sg13g2.tech"
RCX_FILE   = f"platforms/{KIT}/IHP_rcx_patterns.rules"

AF_PER_PF       = 1e6
WIDTH_TOLERANCE = 1e-9            # relative, for a width given at a table's width


class KitTableError(ValueError):
    """A kit capacitance table that cannot be read."""


# --- Lines ------------------------------------------------------------------

@dataclass(frozen=True)
class KitLine:
    source:             str            # "lef", "magic" or "openrcx"
    layer:              str
    width_um:           float | None   # drawn minimum or table width, None for Magic
    area_af_per_um2:    float
    edge_af_per_um:     float          # per edge of the line
    citation:           str
    coupling_af_per_um: float = 0.0
    fixed_width:        bool  = False  # the value stands only at width_um

    def capacitance(self, width_um):
        """Line-to-ground capacitance per unit length at a drawn width, in aF/µm."""
        real = isinstance(width_um, numbers.Real) and not isinstance(width_um, bool)
        if not (real and math.isfinite(width_um) and width_um > 0):
            raise ValueError(f"{self.citation}: width {width_um!r} µm must be finite and above zero")
        if self.fixed_width and not math.isclose(width_um, self.width_um, rel_tol=WIDTH_TOLERANCE):
            raise ValueError(f"{self.citation}: holds only at its table width {self.width_um:g} µm, "
                             f"not {width_um:g} µm")
        return self.area_af_per_um2 * width_um + 2 * self.edge_af_per_um + self.coupling_af_per_um


# --- Files ------------------------------------------------------------------

def flow_file(relative):
    check_kit()
    root, chosen = environment_root("FLOW_HOME", FLOW_HOME_DEFAULT)
    path = root / relative
    if not path.is_file():
        raise StackError(f"flow platform file missing: {path} ({chosen}); "
                         "set FLOW_HOME to the flow folder that holds platforms/")
    return path


def _number(text, path, line, what, above_zero=False):
    try:
        value = float(text)
    except ValueError:
        raise KitTableError(f"{path}:{line}: {what} '{text}' is not a number") from None
    if not math.isfinite(value) or value < 0 or (above_zero and value == 0):
        limit = "above zero" if above_zero else "zero or more"
        raise KitTableError(f"{path}:{line}: {what} {text} must be finite and {limit}")
    return value


def _lines(path):
    return enumerate(path.read_text(encoding="utf-8", errors="replace").splitlines(), 1)


# --- Technology LEF ---------------------------------------------------------

# Statement start -> (field, words), VALUE standing for the value
_LEF_STATEMENTS = {
    "TYPE":            ("type",      ("TYPE", "VALUE")),
    "DIRECTION":       ("direction", ("DIRECTION", "VALUE")),
    "WIDTH":           ("width",     ("WIDTH", "VALUE")),
    "CAPACITANCE":     ("area",      ("CAPACITANCE", "CPERSQDIST", "VALUE")),
    "EDGECAPACITANCE": ("edge",      ("EDGECAPACITANCE", "VALUE")),
}

DIRECTIONS = ("HORIZONTAL", "VERTICAL")

_LAYER_OPENING = re.compile(r"^LAYER\s+(?P<name>[^\s;]+)$")
_LEF_TOKEN     = re.compile(r'"[^"]*"|;|[^\s;]+')


@dataclass(frozen=True)
class _LefLayer:
    name:   str
    line:   int
    fields: dict      # field -> (text, line)


def _lef_fields(name, statements, path):
    fields = {}
    for words, line in statements:
        if words[0] not in _LEF_STATEMENTS:
            continue
        field, form = _LEF_STATEMENTS[words[0]]
        fits = len(words) == len(form) and all(f in ("VALUE", w) for f, w in zip(form, words))
        if not fits:
            raise KitTableError(f"{path}:{line}: LAYER {name}: cannot read '{' '.join(words)} ;'")
        if field in fields:
            raise KitTableError(f"{path}:{line}: LAYER {name}: {words[0]} given twice")
        fields[field] = (words[-1], line)
    return fields


def _read_lef(path):
    """Every LAYER block of a LEF in file order."""
    layers = {}
    opened = None                     # (name, first line, statements)
    words, start = [], None           # statement being read
    ended = False

    for number, raw in _lines(path):
        line = raw.split("#", 1)[0].strip()
        if not line:
            continue
        if opened:
            name, first, statements = opened
            if line.split() == ["END", name]:
                if words:
                    raise KitTableError(f"{path}:{start}: LAYER {name}: statement not ended by ';'")
                layers[name] = _LefLayer(name, first, _lef_fields(name, statements, path))
                opened = None
                continue
            for token in _LEF_TOKEN.findall(line):
                if token == ";":
                    if words:
                        statements.append((words, start))
                    words, start = [], None
                else:
                    words, start = words + [token], start or number
            continue

        match = _LAYER_OPENING.match(line)
        if match:
            if match["name"] in layers:
                raise KitTableError(f"{path}:{number}: LAYER {match['name']} given twice")
            opened = (match["name"], number, [])
        elif line.split() == ["END", "LIBRARY"]:
            ended = True
            break

    if opened:
        raise KitTableError(f"{path}:{opened[1]}: LAYER {opened[0]} is not closed by END {opened[0]}")
    if not ended:
        raise KitTableError(f"{path}: no END LIBRARY; the file is cut short")
    return layers


def _type(layer):
    return layer.fields.get("type", ("",))[0]


def _routing(layers):
    return [name for name, layer in layers.items() if _type(layer) == "ROUTING"]


def _conductor_layers(path):
    """The LEF's path and each conductor's routing LAYER; a missing one fails."""
    path = existing(path, "technology LEF") if path else kit_file(LEF_FILE)
    layers = _read_lef(path)
    routing = _routing(layers)
    for name in stack.CONDUCTORS:
        if name not in routing:
            raise KitTableError(f"{path}: no routing LAYER {name}")
    return path, {name: layers[name] for name in stack.CONDUCTORS}


def technology_lef(path=None):
    """Per conductor, CPERSQDIST per area and EDGECAPACITANCE per edge of its LAYER."""
    path, layers = _conductor_layers(path)

    lines = {}
    for name, layer in layers.items():
        values = {}
        for field, keyword in (("width", "WIDTH"), ("area", "CAPACITANCE CPERSQDIST"),
                               ("edge", "EDGECAPACITANCE")):
            if field not in layer.fields:
                raise KitTableError(f"{path}:{layer.line}: LAYER {name} has no {keyword}")
            text, line = layer.fields[field]
            values[field] = _number(text, path, line, f"LAYER {name} {keyword}", above_zero=field == "width")
        lines[name] = KitLine("lef", name, values["width"],
                              values["area"] * AF_PER_PF, values["edge"] * AF_PER_PF,
                              f"{path.name} LAYER {name} CPERSQDIST EDGECAPACITANCE")
    return lines


@dataclass(frozen=True)
class RoutingLayer:
    name:      str
    width_um:  float     # WIDTH, the width the router draws
    direction: str       # HORIZONTAL or VERTICAL
    citation:  str


def routing_layers(path=None):
    """WIDTH and DIRECTION of each conductor's routing LAYER."""
    path, layers = _conductor_layers(path)

    found = {}
    for name, layer in layers.items():
        for field, keyword in (("width", "WIDTH"), ("direction", "DIRECTION")):
            if field not in layer.fields:
                raise KitTableError(f"{path}:{layer.line}: LAYER {name} has no {keyword}")
        text, line = layer.fields["width"]
        width = _number(text, path, line, f"LAYER {name} WIDTH", above_zero=True)
        direction, line = layer.fields["direction"]
        if direction not in DIRECTIONS:
            raise KitTableError(f"{path}:{line}: LAYER {name} DIRECTION {direction} is neither "
                                f"{' nor '.join(DIRECTIONS)}")
        found[name] = RoutingLayer(name, width, direction, f"{path.name} LAYER {name} WIDTH")
    return found


def cut_layers(path=None):
    """Cut LAYER -> (lower, upper) for each cut that lies between two routing layers."""
    path = existing(path, "technology LEF") if path else kit_file(LEF_FILE)
    layers = list(_read_lef(path).values())

    # LEF lists layers bottom to top, so a via sits between its neighbours
    cuts = {}
    for below, cut, above in zip(layers, layers[1:], layers[2:]):
        if [_type(below), _type(cut), _type(above)] == ["ROUTING", "CUT", "ROUTING"]:
            cuts[cut.name] = (below.name, above.name)
    return cuts


# --- Magic extraction rules -------------------------------------------------

_VARIANT = re.compile(r"^\((?P<name>\w*)\)$")

# Settings the style must carry for values in aF/µm² and aF/µm
_MAGIC_SETTINGS = (("units", "microns"), ("cscale", "1"))


def _magic_sections(path, wanted):
    """Statements (words, line) of each wanted section of a Magic tech file."""
    sections = {}
    opened = None                     # (name, first line, statements)
    for number, raw in _lines(path):
        words = raw.split()
        if not words or words[0].startswith("#"):
            continue
        if opened:
            if words == ["end"]:
                if opened[0] in wanted:
                    sections[opened[0]] = opened[2]
                opened = None
            else:
                opened[2].append((words, number))
        elif len(words) == 1:
            opened = (words[0], number, [])
    if opened:
        raise KitTableError(f"{path}:{opened[1]}: section {opened[0]} is not closed by end")
    for name in wanted:
        if name not in sections:
            raise KitTableError(f"{path}: no {name} section")
    return sections


def _magic_layers(path):
    """Magic plane -> LEF routing layer, from the types and lef sections."""
    sections = _magic_sections(path, ("types", "lef"))

    plane_of = {}
    for words, line in sections["types"]:
        if len(words) != 2:
            raise KitTableError(f"{path}:{line}: cannot read type '{' '.join(words)}'")
        for name in words[1].split(","):
            plane_of[name] = words[0].lstrip("-")

    layers = {}
    for words, line in sections["lef"]:
        if words[0] != "routing":
            continue
        if len(words) != 3:
            raise KitTableError(f"{path}:{line}: cannot read '{' '.join(words)}'")
        for name in words[1].split(","):
            if name not in plane_of:
                raise KitTableError(f"{path}:{line}: routing type {name} is not in the types section")
            plane = plane_of[name]
            if layers.setdefault(plane, words[2]) != words[2]:
                raise KitTableError(f"{path}:{line}: plane {plane} routes as {layers[plane]} and {words[2]}")
    return layers


def _variants(text, path, line):
    if text == "*":
        return None
    names = []
    for part in text.split(","):
        match = _VARIANT.match(part)
        if not match:
            raise KitTableError(f"{path}:{line}: cannot read variant '{part}'")
        names.append(match["name"])
    return names


def magic_extraction(path=None, variant="", tech_path=None):
    """Per conductor, defaultareacap and defaultperimeter to substrate in one variant.

    The extraction rules name planes metal1 to metal7. The LEF layer of each plane
    is taken from the routing lines of the lef section and the types section of
    the Magic tech file.
    """
    path = existing(path, "Magic extraction rules") if path else kit_file(MAGIC_FILE)
    tech_path = existing(tech_path, "Magic tech file") if tech_path else kit_file(MAGIC_TECH)
    plane_of = {layer: plane for plane, layer in _magic_layers(tech_path).items()}
    statements = _magic_sections(path, ("extract",))["extract"]

    # Style and its variants
    styles = [(words, line) for words, line in statements if words[0] == "style"]
    if len(styles) != 1:
        raise KitTableError(f"{path}: {len(styles)} extraction styles; reads a file with exactly one")
    words, style_line = styles[0]
    style = words[1] if len(words) > 1 else ""
    if len(words) == 2:
        declared = [""]
    elif len(words) == 4 and words[2] == "variants":
        declared = _variants(words[3], path, style_line) or [""]
    else:
        raise KitTableError(f"{path}:{style_line}: cannot read '{' '.join(words)}'")
    if variant not in declared:
        known = ", ".join(f"({name})" for name in declared)
        raise KitTableError(f"{path}:{style_line}: style {style} has no variant ({variant}), only {known}")

    # Units
    for key, wanted in _MAGIC_SETTINGS:
        found = [(words, line) for words, line in statements if words[0] == key]
        if not found:
            raise KitTableError(f"{path}:{style_line}: style {style} has no '{key} {wanted}'")
        for words, line in found:
            if words != [key, wanted]:
                raise KitTableError(f"{path}:{line}: '{' '.join(words)}'; reads only '{key} {wanted}'")

    # Capacitance statements of the variant
    values = {}                       # (keyword, plane) -> (value, line)
    selected = None                   # None for every variant
    for words, line in statements:
        if words[0] == "variants":
            selected = _variants("".join(words[1:]), path, line)
            continue
        if words[0] not in ("defaultareacap", "defaultperimeter"):
            continue
        if selected is not None and variant not in selected:
            continue
        if len(words) != 4:
            raise KitTableError(f"{path}:{line}: cannot read '{' '.join(words)}'")
        key = (words[0], words[2])
        if key in values:
            raise KitTableError(f"{path}:{line}: {words[0]} for {words[2]} given twice in variant ({variant}), "
                                f"first at line {values[key][1]}")
        values[key] = (_number(words[3], path, line, f"{words[0]} {words[2]}"), line)

    lines = {}
    for name in stack.CONDUCTORS:
        if name not in plane_of:
            raise KitTableError(f"{tech_path}: the lef section routes no type as {name}")
        plane = plane_of[name]
        found = {}
        for keyword in ("defaultareacap", "defaultperimeter"):
            if (keyword, plane) not in values:
                raise KitTableError(f"{path}: no {keyword} for {plane} ({name}) in variant ({variant})")
            found[keyword] = values[(keyword, plane)][0]
        lines[name] = KitLine("magic", name, None, found["defaultareacap"], found["defaultperimeter"],
                              f"{path.name} variants ({variant}) {plane} defaultareacap defaultperimeter")
    return lines


# --- OpenRCX rules ----------------------------------------------------------

_TABLE_NAME = re.compile(r"^Metal\s+(?P<metal>\d+)\s+(?P<context>[A-Z]+\s+\d+(?:\s+[A-Z]+\s+\d+)*)$")
_DIST       = re.compile(r"^DIST\s+count\s+(?P<count>\d+)\s+width\s+(?P<width>\S+)$")

ROW = ("separation", "coupling", "fringe", "resistance")


@dataclass(frozen=True)
class _Table:
    metal:      int
    width:      float
    width_text: str
    rows:       list      # (values, text of the separation, line)
    line:       int       # line of DIST


def _read_rcx(path):
    """OVER 0 tables by metal number; every table is read and checked."""
    tables = {}
    heading = None                    # match of the Metal line just before
    table = None                      # (heading, count, width text, rows, DIST line)
    model = None                      # line of the open DensityModel

    for number, raw in _lines(path):
        line = raw.strip()
        if table:
            context, count, width, rows, first = table
            if line == "END DIST":
                if len(rows) != count:
                    raise KitTableError(f"{path}:{first}: DIST count {count} but {len(rows)} rows")
                if context["context"].split() == ["OVER", "0"]:
                    metal = int(context["metal"])
                    if metal in tables:
                        raise KitTableError(f"{path}:{first}: Metal {metal} OVER 0 given twice, "
                                            f"first at line {tables[metal].line}")
                    tables[metal] = _Table(metal, _number(width, path, first, "width", above_zero=True),
                                           width, rows, first)
                table = None
                continue
            fields = line.split()
            if len(fields) != len(ROW):
                raise KitTableError(f"{path}:{number}: row '{line}' is not {len(ROW)} numbers")
            values = tuple(_number(text, path, number, what) for text, what in zip(fields, ROW))
            rows.append((values, fields[0], number))
            continue

        if not line:
            continue
        if line.startswith("DIST"):
            match = _DIST.match(line)
            if not match:
                raise KitTableError(f"{path}:{number}: cannot read '{line}'")
            if heading is None:
                raise KitTableError(f"{path}:{number}: DIST table without a 'Metal N' context line before it")
            if model is None:
                raise KitTableError(f"{path}:{number}: DIST table outside a DensityModel")
            table = (heading, int(match["count"]), match["width"], [], number)
            heading = None
            continue
        heading = _TABLE_NAME.match(line)
        if line.split()[:1] == ["DensityModel"]:
            model = number
        elif line.split()[:2] == ["END", "DensityModel"]:
            model = None

    if table:
        raise KitTableError(f"{path}:{table[4]}: DIST table is not closed by END DIST")
    if model:
        raise KitTableError(f"{path}:{model}: DensityModel is not closed by END DensityModel")
    return tables


def openrcx_rules(path=None, lef_path=None):
    """Per conductor, the widest-spacing row of its Metal N OVER 0 table.

    Metal N is the N-th routing layer of the technology LEF. Each row reads
    separation, coupling, fringe and resistance, capacitances in pF/µm. The line's
    ground capacitance is 2 fringe + coupling of the row of the largest separation.
    The fringe column is read as per edge of the line, an assumption the rule file
    does not state (OpenRCX sums its per-edge contexts). The tables are at one
    width only, the minimum, and the lines refuse any other width.
    """
    path = existing(path, "OpenRCX rules") if path else flow_file(RCX_FILE)
    lef_path = existing(lef_path, "technology LEF") if lef_path else kit_file(LEF_FILE)
    routing = _routing(_read_lef(lef_path))
    tables = _read_rcx(path)

    lines = {}
    for name in stack.CONDUCTORS:
        if name not in routing:
            raise KitTableError(f"{lef_path}: no routing LAYER {name}")
        metal = routing.index(name) + 1
        if metal not in tables:
            raise KitTableError(f"{path}: no 'Metal {metal} OVER 0' table ({name})")
        table = tables[metal]
        if not table.rows:
            raise KitTableError(f"{path}:{table.line}: Metal {metal} OVER 0 has no rows")

        widest = max(table.rows, key=lambda row: row[0][0])
        repeats = [row for row in table.rows if row[0][0] == widest[0][0]]
        if len(repeats) > 1:
            raise KitTableError(f"{path}:{repeats[1][2]}: Metal {metal} OVER 0 repeats its largest "
                                f"separation {widest[1]}")
        _, coupling, fringe, _ = widest[0]
        lines[name] = KitLine("openrcx", name, table.width, 0.0, fringe * AF_PER_PF,
                              f"{path.name} Metal {metal} OVER 0 width {table.width_text} row {widest[1]}",
                              coupling_af_per_um=coupling * AF_PER_PF, fixed_width=True)
    return lines
