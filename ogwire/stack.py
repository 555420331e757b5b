# ---------------------------------------------------------------------------
# ogwire/stack.py
# SG13G2 layer stack from the kit, every value cited
# ---------------------------------------------------------------------------

import copy
import functools
import hashlib
import json
import math
import os
import re
from collections import Counter
from dataclasses import dataclass
from pathlib import Path

import numpy as np
import pypdf

from ogwire import solver
from ogwire.units import UM

KIT          = "ihp-sg13g2"
ITF_FILE     = "libs.tech/parasitics/itf/sg13g2_typ.itf"
SPEC_FILE    = "libs.doc/doc/SG13G2_os_process_spec.pdf"
GENERATOR    = "ogwire stack"

QUESTIONS    = ("ground_plane", "tild1", "topmetal2_cover")
READINGS     = ("process_spec", "itf")
RULE         = "process_spec"
AGREEMENT    = 0.02                    # fraction; a larger difference is a question
PLATE_WIDTHS = (50.0, 100.0, 200.0)    # plate line widths, in gaps

# Specification rows read by name
PLATE_PARAMETERS = ("CAMET1ACT", "CAMET1SUB", "CAMET1/2", "CAMET2/3",
                    "CAMET3/4", "CAMET4/5", "CATOPMET1", "CATOPMET2")
STI              = "TSTI"
PASSIVATION      = ("TPASS1", "TPASS2")
SUBSTRATE        = "substrate"


class StackError(ValueError):
    """A kit file or stack that cannot be read or does not hold together."""


# --- Kit files --------------------------------------------------------------

def _kit_file(relative):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise StackError(f"PDK_ROOT is not set; cannot find {KIT}/{relative}")
    path = Path(root) / KIT / relative
    if not path.is_file():
        raise StackError(f"kit file missing: {path} (PDK_ROOT={root})")
    return path


def default_itf() -> Path:
    return _kit_file(ITF_FILE)


def default_process_spec() -> Path:
    return _kit_file(SPEC_FILE)


def _existing(path, what):
    path = Path(path)
    if not path.is_file():
        raise StackError(f"{what} not found: {path}")
    return path


def _sha256(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


# --- ITF --------------------------------------------------------------------

@dataclass(frozen=True)
class Record:
    index:       int       # position in the file, 1 for the first record
    kind:        str       # DIELECTRIC, CONDUCTOR or VIA
    name:        str
    params:      dict      # KEY -> float or str
    line_number: int


KINDS        = ("DIELECTRIC", "CONDUCTOR", "VIA")
NUMERIC_KEYS = ("THICKNESS", "ER", "WMIN", "SMIN", "RPSQ", "AREA", "RPV")
REQUIRED     = {"DIELECTRIC": ("THICKNESS", "ER"), "CONDUCTOR": ("THICKNESS",), "VIA": ("FROM", "TO")}

_SETTING = re.compile(r"^\w+\s*=\s*\S+$")
_OPENING = re.compile(r"^(?P<kind>[A-Z_]+)\s+(?P<name>[^\s{}]+)\s*\{(?P<rest>.*)$")
_PAIR    = re.compile(r"(?P<key>\w+)\s*=\s*(?P<value>[^\s{}=]+)")


def cite(record, itf_name):
    return f"{itf_name} record {record.index} {record.name}"


def _parse_params(body, path, line):
    params = {}
    for match in _PAIR.finditer(body):
        key, text = match["key"], match["value"]
        if key in params:
            raise StackError(f"{path}:{line}: {key} given twice")
        if key in NUMERIC_KEYS:
            try:
                value = float(text)
            except ValueError:
                raise StackError(f"{path}:{line}: {key}={text} is not a number") from None
            if not math.isfinite(value):
                raise StackError(f"{path}:{line}: {key}={text} is not finite")
            params[key] = value
        else:
            params[key] = text
    leftover = _PAIR.sub("", body).strip()
    if leftover:
        raise StackError(f"{path}:{line}: cannot read '{leftover}'")
    return params


def _check_record(record, path):
    where = f"{path}:{record.line_number}: {record.kind} {record.name}"
    for key in REQUIRED[record.kind]:
        if key not in record.params:
            raise StackError(f"{where} has no {key}")
    if "THICKNESS" in record.params and record.params["THICKNESS"] <= 0:
        raise StackError(f"{where}: THICKNESS={record.params['THICKNESS']:g} must be above zero")
    if "ER" in record.params and record.params["ER"] < 1.0:
        raise StackError(f"{where}: ER={record.params['ER']:g} is below 1")


def read_itf(path) -> list[Record]:
    """Every record of an ITF in file order; names may repeat."""
    path = _existing(path, "ITF file")
    records = []
    opened = None                     # (kind, name, first line, text so far)

    for number, raw in enumerate(path.read_text(errors="replace").splitlines(), 1):
        line = raw.split("$", 1)[0].strip()
        if opened:
            kind, name, first, text = opened
            if "{" in line:
                raise StackError(f"{path}:{number}: '{{' inside the record opened at line {first}")
            if "}" not in line:
                opened = (kind, name, first, text + " " + line)
                continue
            body, after = line.split("}", 1)
            if after.strip():
                raise StackError(f"{path}:{number}: text after '}}': '{after.strip()}'")
            records.append(Record(len(records) + 1, kind, name, _parse_params(text + " " + body, path, first), first))
            opened = None
            continue

        if not line or _SETTING.match(line):
            continue
        match = _OPENING.match(line)
        if not match:
            raise StackError(f"{path}:{number}: cannot read '{line}'")
        if match["kind"] not in KINDS:
            raise StackError(f"{path}:{number}: unknown record kind {match['kind']}")
        rest = match["rest"]
        if "{" in rest:
            raise StackError(f"{path}:{number}: nested '{{' in {match['kind']} {match['name']}")
        if "}" in rest:
            body, after = rest.split("}", 1)
            if after.strip():
                raise StackError(f"{path}:{number}: text after '}}': '{after.strip()}'")
            records.append(Record(len(records) + 1, match["kind"], match["name"],
                                  _parse_params(body, path, number), number))
        else:
            opened = (match["kind"], match["name"], number, rest)

    if opened:
        kind, name, first, _ = opened
        raise StackError(f"{path}:{first}: {kind} {name} is not closed before the end of the file")
    if not records:
        raise StackError(f"{path}: no records")
    for record in records:
        _check_record(record, path)
    return records


def conductors(records):
    """Routing conductors (no LAYER_TYPE), bottom to top."""
    return tuple(r.name for r in reversed(records) if r.kind == "CONDUCTOR" and "LAYER_TYPE" not in r.params)


def __getattr__(name):
    # Read CONDUCTORS from the kit's ITF on access, so that an import needs no kit
    if name == "CONDUCTORS":
        return conductors(read_itf(default_itf()))
    raise AttributeError(f"module {__name__!r} has no attribute {name!r}")


# --- Process specification --------------------------------------------------

# The PDF sets Ω in a symbol font that extracts as W
_UNIT_TEXT = {"mW": "mΩ", "W": "Ω", "Wcm": "Ωcm"}

_FOOTER  = re.compile(r"^Page \d+ of \d+$")
_HEADING = re.compile(r"^(?P<number>\d+(?:\.\d+)*)\s+(?P<title>[A-Z][^\n]*?)\s*$")
_TITLE   = re.compile(r"^(?P<title>.+?)\s+(?P<revision>Rev\.\s*\S+)$")
_NUMBER  = r"[-+]?\d+(?:\.\d+)?"
_ROW     = re.compile(
    r"(?<!\S)(?P<names>[A-Z][A-Z0-9/_]{2,}(?:\s+[A-Z][A-Z0-9/_]{2,})*)"
    r"\s+(?P<unit>[^\s\d.+-]\S*)"
    rf"\s+(?P<values>{_NUMBER}(?:[ \t]+{_NUMBER})*)(?![\w.,])")


def _document(path):
    """(title, revision, lines) with page headers and footers removed."""
    try:
        reader = pypdf.PdfReader(path)
        pages = [page.extract_text() or "" for page in reader.pages]
    except (OSError, pypdf.errors.PyPdfError) as error:
        raise StackError(f"{path}: cannot read the PDF: {error}") from None

    firsts = [page.strip().splitlines()[0].strip() for page in pages if page.strip()]
    if not firsts:
        raise StackError(f"{path}: no text in the PDF")
    header, count = Counter(firsts).most_common(1)[0]
    match = _TITLE.match(header)
    if count < len(pages) / 2 or not match:
        raise StackError(f"{path}: no page header with a title and revision")

    lines = []
    for page in pages:
        lines += [line for line in page.splitlines()
                  if line.strip() != header and not _FOOTER.match(line.strip())]
    return match["title"], match["revision"], lines


def _section(lines, number, path):
    """Text of one numbered section, found by its heading line."""
    start = None
    for position, line in enumerate(lines):
        match = _HEADING.match(line.strip())
        if not match or "..." in line:
            continue
        if start is None:
            if match["number"] == number:
                start = position
        elif match["number"] != number and not match["number"].startswith(number + "."):
            return "\n".join(lines[start:position])
    if start is None:
        raise StackError(f"{path}: section {number} not found")
    return "\n".join(lines[start:])


def _rows(text, section, title, path):
    """Parameter rows of a section: name -> {unit, min/target/max}."""
    rows = {}
    for match in _ROW.finditer(text):
        names = match["names"].split()
        values = [float(v) for v in match["values"].split()]
        unit = _UNIT_TEXT.get(match["unit"], match["unit"])
        if len(names) > 1 and len(values) == len(names):
            columns = [{"target": value} for value in values]
        elif len(names) == 1 and len(values) == 1:
            columns = [{"target": values[0]}]
        elif len(names) == 1 and len(values) == 3:
            columns = [dict(zip(("min", "target", "max"), values))]
        else:
            # Columns cannot be told apart without the layout; such a row
            # fails only if a caller asks for it.
            for name in names:
                rows.setdefault(name, {"unit": unit, "unreadable": match.group(0)})
            continue

        for name, row in zip(names, columns):
            if name in rows:
                raise StackError(f"{path}: section {section} gives {name} twice")
            source = f"{title}, section {section}, {name}"
            rows[name] = {"unit": unit}
            rows[name].update({column: {"value": value, "unit": unit, "source": source}
                               for column, value in row.items()})
    return rows


def _between(text, name):
    match = re.search(rf"between\s+(\w+)\s+and\s+(\w+)\s+{re.escape(name)}(?![\w/])", text)
    return [match[1], match[2]] if match else None


def _pair(text, name):
    match = re.search(rf"(\w+)\s+[-–]\s+(\w+)\s+Area\s+Capacitance\s+{re.escape(name)}(?![\w/])", text)
    return [match[1], match[2]] if match else None


@functools.lru_cache(maxsize=4)
def _read_process_spec(path, stamp):
    title, revision, lines = _document(path)
    spec = {"path": str(path), "title": title, "revision": revision}

    overview = _section(lines, "1.1", path)
    spec["1.1"] = {"heading": overview.splitlines()[0].strip()}

    for number in ("2.13", "2.16", "2.17"):
        text = _section(lines, number, path)
        spec[number] = _rows(text, number, title, path)
        for name, row in spec[number].items():
            if number == "2.16" and _between(text, name):
                row["between"] = _between(text, name)
            if number == "2.17" and _pair(text, name):
                row["layers"] = _pair(text, name)

    for name in PLATE_PARAMETERS:
        row = _spec_row(spec, "2.17", name, "aF/µm²", ("min", "target", "max"))
        if "layers" not in row:
            raise StackError(f"{path}: section 2.17 {name} names no layer pair")
    return spec


def read_process_spec(path) -> dict:
    """Sections 1.1, 2.13, 2.16 and 2.17 of the process specification."""
    path = _existing(path, "process specification").resolve()
    status = path.stat()
    return copy.deepcopy(_read_process_spec(path, (status.st_mtime_ns, status.st_size)))


def _spec_row(spec, section, name, unit, columns=("target",)):
    row = spec[section].get(name)
    where = f"{spec['path']}: section {section} {name}"
    if row is None:
        raise StackError(f"{where} not found")
    if "unreadable" in row:
        raise StackError(f"{where}: cannot tell the columns of '{row['unreadable']}'")
    if row["unit"] != unit:
        raise StackError(f"{where} is in {row['unit']}, expected {unit}")
    for column in columns:
        if column not in row:
            raise StackError(f"{where} has no {column} value")
    return row


# --- Stack geometry ---------------------------------------------------------

def _spec_suffix(layer):
    """Name of a metal in the specification's parameters: Metal1 -> MET1, TopMetal2 -> TM2."""
    for pattern, replacement in ((r"^Metal(\d+)$", r"MET\1"), (r"^TopMetal(\d+)$", r"TM\1")):
        if re.match(pattern, layer):
            return re.sub(pattern, replacement, layer)
    return layer.upper()


class _Layout:
    """The ITF's records as a stack: dielectrics bottom to top, conductors on them."""

    def __init__(self, records, itf_name):
        self.name = itf_name
        self.dielectrics = [r for r in reversed(records) if r.kind == "DIELECTRIC"]
        self.wires = {}                       # name -> (record, base dielectric record)
        listed = [r for r in reversed(records) if r.kind in ("DIELECTRIC", "CONDUCTOR")]
        for position, record in enumerate(listed):
            if record.kind != "CONDUCTOR":
                continue
            if record.name in self.wires:
                raise StackError(f"{itf_name}:{record.line_number}: conductor {record.name} listed twice")
            below = listed[position - 1] if position else None
            if below is None or below.kind != "DIELECTRIC":
                raise StackError(f"{itf_name}:{record.line_number}: conductor {record.name} "
                                 "does not sit on a dielectric")
            self.wires[record.name] = (record, below)

        diffusion = [name for name, (r, _) in self.wires.items() if r.params.get("LAYER_TYPE") == "DIFFUSION"]
        if len(diffusion) != 1:
            raise StackError(f"{itf_name}: expected one DIFFUSION conductor, found {diffusion}")
        self.diffusion = diffusion[0]
        self.routing = conductors(records)
        if not self.routing:
            raise StackError(f"{itf_name}: no routing conductors")
        for layer in self.routing:
            for key in ("WMIN", "SMIN"):
                if key not in self.wires[layer][0].params:
                    record = self.wires[layer][0]
                    raise StackError(f"{itf_name}:{record.line_number}: {layer} has no {key}")

    def cite(self, record):
        return cite(record, self.name)

    def position(self, record):
        return next(i for i, r in enumerate(self.dielectrics) if r is record)

    def silicon(self, ground_plane):
        """Dielectric records taken as silicon under the chosen ground plane."""
        if ground_plane == "itf":
            return []
        base = self.wires[self.diffusion][1]
        return self.dielectrics[:self.position(base) + 1]

    def embedding(self, layer):
        """The dielectric record listed directly above a conductor."""
        base = self.wires[layer][1]
        above = self.position(base) + 1
        if above >= len(self.dielectrics):
            raise StackError(f"{self.name}: nothing above conductor {layer}")
        return self.dielectrics[above]

    def wrap(self, layer, thickness):
        """Dielectric records a conductor reaches into, from its base up."""
        reached, total = [], 0.0
        for record in self.dielectrics[self.position(self.wires[layer][1]) + 1:]:
            reached.append(record)
            total += thickness[record.index]
            if total >= thickness[layer] - 1e-9:
                return reached
        raise StackError(f"{self.name}: conductor {layer} reaches above the topmost record")


class _Geometry:
    """Heights (µm) of one set of record and conductor thicknesses."""

    def __init__(self, layout, thickness, silicon):
        self.layout = layout
        self.thickness = thickness                       # record index or conductor name -> µm
        self.gone = {r.index for r in silicon}
        self.top = {}
        self.summed = {}                                 # record index -> records summed to its top
        z, summed = 0.0, []
        for record in layout.dielectrics:
            if record.index in self.gone:
                self.top[record.index] = 0.0
                self.summed[record.index] = []
                continue
            z += thickness[record.index]
            summed = summed + [record]
            self.top[record.index] = z
            self.summed[record.index] = summed

    def bottom_of(self, layer):
        return self.top[self.layout.wires[layer][1].index]

    def top_of(self, layer):
        return self.bottom_of(layer) + self.thickness[layer]


@dataclass
class _Slot:
    """One section 2.16 value and the ITF quantity it sets."""
    parameter:  str
    kind:       str                 # conductor, record, between, over
    target:     object              # record or conductor name that the value sets
    measure:    str
    layers:     tuple               # conductors named (lower, upper) or (layer,)
    affects:    str                 # routing conductor whose line moves most
    spec:       float = math.nan    # µm
    itf:        float = math.nan    # µm
    itf_source: str = ""
    question:   str = ""

    def value(self, geometry):
        layout = geometry.layout
        if self.kind == "conductor":
            return geometry.thickness[self.target]
        if self.kind == "record":
            return geometry.thickness[self.target.index]
        if self.kind == "between":
            lower, upper = self.layers
            return geometry.bottom_of(upper) - geometry.top_of(lower)
        layer = self.layers[0]
        reached = layout.wrap(layer, geometry.thickness)
        return geometry.top[reached[-1].index] - geometry.top_of(layer)


def _slots(layout, spec):
    """Every section 2.16 value that has an ITF counterpart."""
    title = spec["title"]
    slots = []

    # Conductor thicknesses
    for layer, (record, _) in layout.wires.items():
        parameter = "T" + _spec_suffix(layer)
        if parameter not in spec["2.16"]:
            if layer in layout.routing:
                raise StackError(f"{spec['path']}: section 2.16 has no {parameter} for {layer}")
            continue
        slots.append(_Slot(parameter, "conductor", layer, f"{layer} thickness", (layer,),
                           layer if layer in layout.routing else layout.routing[0]))

    # Isolator thicknesses between two conductors; TILD0 counts everything
    # between Activ and Metal1, nitride included, as section 1.1 makes ILD0
    # 590 nm oxide on 50 nm nitride.
    spans = {}
    for parameter, row in spec["2.16"].items():
        if "between" not in row:
            continue
        names = row["between"]
        if not all(name in layout.wires for name in names):
            raise StackError(f"{spec['path']}: section 2.16 {parameter} is between {names[0]} and "
                             f"{names[1]}, not both conductors of {layout.name}")
        lower, upper = sorted(names, key=lambda n: layout.position(layout.wires[n][1]))
        spans[(lower, upper)] = parameter
        slots.append(_Slot(parameter, "between", layout.wires[upper][1], f"{lower} to {upper}",
                           (lower, upper), upper if upper in layout.routing else layout.routing[0]))
    for lower, upper in zip(layout.routing, layout.routing[1:]):
        if (lower, upper) not in spans:
            raise StackError(f"{spec['path']}: section 2.16 gives no isolator thickness between {lower} and {upper}")
    if (layout.diffusion, layout.routing[0]) not in spans:
        raise StackError(f"{spec['path']}: section 2.16 gives no isolator thickness between "
                         f"{layout.diffusion} and {layout.routing[0]}")

    # Field oxide, then the passivation over the top conductor
    top = layout.routing[-1]
    slots.append(_Slot(STI, "record", layout.embedding(layout.diffusion), "field oxide (STI) thickness",
                       (layout.diffusion,), layout.routing[0]))
    slots.append(_Slot(PASSIVATION[0], "over", None, f"oxide over {top}", (top,), top,
                       question="topmetal2_cover"))
    slots.append(_Slot(PASSIVATION[1], "record", None, f"nitride over the {top} oxide", (top,), top,
                       question="topmetal2_cover"))

    for slot in slots:
        row = _spec_row(spec, "2.16", slot.parameter, "nm")
        slot.spec = row["target"]["value"] / 1000.0
        if slot.spec <= 0:
            raise StackError(f"{spec['path']}: section 2.16 {slot.parameter} is not above zero")
    return slots


def _itf_thickness(layout):
    thickness = {r.index: r.params["THICKNESS"] for r in layout.dielectrics}
    thickness.update({name: record.params["THICKNESS"] for name, (record, _) in layout.wires.items()})
    return thickness


def _cover_records(layout, thickness):
    """(oxide record holding the top conductor's top, the record above it)."""
    top = layout.routing[-1]
    reached = layout.wrap(top, thickness)[-1]
    above = layout.position(reached) + 1
    if above >= len(layout.dielectrics) - 1:
        raise StackError(f"{layout.name}: no passivation record between {top} and the topmost record")
    return reached, layout.dielectrics[above]


def _records_summed(layout, records, less=None):
    text = ", ".join(f"{r.index} {r.name}" for r in records)
    text = f"{layout.name} records {text}" if records else "no records"
    if less:
        text += f" less record {less.index} {less.name}"
    return text


def _compare(layout, slots, geometry):
    """ITF value of every slot, its difference and its question."""
    cover, nitride = _cover_records(layout, geometry.thickness)
    for slot in slots:
        if slot.parameter == PASSIVATION[0]:
            slot.target = cover
        if slot.parameter == PASSIVATION[1]:
            slot.target = nitride
        slot.itf = slot.value(geometry)

        if slot.kind == "conductor":
            slot.itf_source = layout.cite(layout.wires[slot.target][0])
        elif slot.kind == "record":
            slot.itf_source = layout.cite(slot.target)
        else:
            layer = slot.layers[0]
            first = layout.position(layout.wires[layer][1]) + 1
            last = layout.position(slot.target if slot.kind == "between" else cover)
            slot.itf_source = _records_summed(layout, layout.dielectrics[first:last + 1],
                                              layout.wires[layer][0])

        if not slot.question and disagrees(slot.spec, slot.itf):
            slot.question = slot.parameter.lower()
        if not slot.question and slot.parameter.lower() in QUESTIONS:
            slot.question = slot.parameter.lower()


def disagrees(spec, itf):
    """True where the ITF lies more than AGREEMENT from the specification."""
    return abs(itf - spec) > AGREEMENT * abs(spec)


def _readings(readings, questions):
    chosen = {question: RULE for question in questions}
    for question, reading in (readings or {}).items():
        if question not in chosen:
            raise StackError(f"unknown question '{question}'; the questions are {', '.join(chosen)}")
        if reading not in READINGS:
            raise StackError(f"question '{question}': reading '{reading}' is not one of {', '.join(READINGS)}")
        chosen[question] = reading
    return chosen


def _resolve(layout, slots, readings, title):
    """Thicknesses after the readings, with the source of each."""
    thickness = _itf_thickness(layout)
    source = {r.index: layout.cite(r) for r in layout.dielectrics}
    source.update({name: layout.cite(record) for name, (record, _) in layout.wires.items()})
    silicon = layout.silicon(readings["ground_plane"])
    set_by = {}

    def chosen(slot):
        use_itf = slot.question and readings.get(slot.question) == "itf"
        if use_itf:
            return slot.itf, f"{slot.itf_source} (ITF reading of {slot.question})"
        return slot.spec, f"{title}, section 2.16, {slot.parameter}"

    def claim(key, slot):
        if key in set_by:
            raise StackError(f"{layout.name}: {slot.parameter} and {set_by[key]} both set {key}")
        set_by[key] = slot.parameter

    # Thicknesses first, then the spans measured across them
    for slot in (s for s in slots if s.kind in ("conductor", "record")):
        key = slot.target if slot.kind == "conductor" else slot.target.index
        claim(key, slot)
        thickness[key], source[key] = chosen(slot)

    for slot in (s for s in slots if s.kind in ("between", "over")):
        geometry = _Geometry(layout, thickness, silicon)
        value, cited = chosen(slot)
        record = slot.target
        claim(record.index, slot)
        thickness[record.index] += value - slot.value(geometry)
        if thickness[record.index] <= 0:
            raise StackError(f"{layout.cite(record)}: {slot.parameter} leaves it {thickness[record.index]:g} µm thick")
        source[record.index] = f"{layout.cite(record)}, set so that {slot.measure} equals {cited}"

    return _Geometry(layout, thickness, silicon), source


# --- Stack file -------------------------------------------------------------

def _quantity(value, unit, source):
    return {"value": round(float(value), 9) + 0.0, "unit": unit, "source": source}


def _ground_plane(layout, reading, title):
    trench = layout.wires[layout.diffusion][1]
    if reading == "itf":
        lowest = layout.dielectrics[0]
        return f"ground plane under {layout.cite(lowest)} (ITF reading)"
    return (f"ground plane at the silicon surface under the STI, the top of {layout.cite(trench)} "
            f"({title}, section 1.1, cross-section; section 2.16, {STI})")


def build_stack(itf_path=None, spec_path=None, readings=None) -> dict:
    """The resolved stack: process specification first, the ITF for the rest."""
    itf_path = Path(itf_path) if itf_path else default_itf()
    spec_path = Path(spec_path) if spec_path else default_process_spec()
    records = read_itf(itf_path)
    spec = read_process_spec(spec_path)
    layout = _Layout(records, itf_path.name)
    title = spec["title"]

    slots = _slots(layout, spec)
    _compare(layout, slots, _Geometry(layout, _itf_thickness(layout), []))
    found = list(QUESTIONS) + sorted({s.question for s in slots if s.question and s.question not in QUESTIONS})
    readings = _readings(readings, found)
    geometry, source = _resolve(layout, slots, readings, title)
    ground = _ground_plane(layout, readings["ground_plane"], title)

    # Dielectrics
    dielectrics = []
    below = 0.0
    for record in layout.dielectrics:
        if record.index in geometry.gone:
            continue
        top = geometry.top[record.index]
        dielectrics.append({
            "name":      record.name,
            "record":    layout.cite(record),
            "bottom":    _quantity(below, "µm", ground if not dielectrics else dielectrics[-1]["top"]["source"]),
            "top":       _quantity(top, "µm", "sum of " + _records_summed(layout, geometry.summed[record.index]) + " as resolved"),
            "thickness": _quantity(geometry.thickness[record.index], "µm", source[record.index]),
            "er":        _quantity(record.params["ER"], "1", layout.cite(record)),
        })
        below = top

    # Conductors
    wires = {}
    for name, (record, base) in sorted(layout.wires.items(), key=lambda item: layout.position(item[1][1])):
        if base.index in geometry.gone:
            bottom = _quantity(0.0, "µm", ground)
        else:
            bottom = _quantity(geometry.top[base.index], "µm",
                               f"top of {layout.cite(base)}: sum of "
                               + _records_summed(layout, geometry.summed[base.index]) + " as resolved")
        entry = {
            "record":    layout.cite(record),
            "routing":   "yes" if name in layout.routing else "no",
            "bottom":    bottom,
            "thickness": _quantity(geometry.thickness[name], "µm", source[name]),
        }
        for key, field in (("WMIN", "minimum_width"), ("SMIN", "minimum_spacing")):
            if key in record.params:
                entry[field] = _quantity(record.params[key], "µm", f"{layout.cite(record)} {key}")
        if name in layout.routing:
            suffix = _spec_suffix(name)
            entry["sheet_resistance"] = _columns(spec, "RS" + suffix, "mΩ", "mΩ/sq")
            entry["width_delta"] = _columns(spec, "DW" + suffix, "nm", "nm")
            entry["tc1"] = _columns(spec, "TC1RS" + suffix, "ppm/K", "ppm/K", ("target",))
        wires[name] = entry

    # Plates of section 2.17
    plates = []
    for parameter in PLATE_PARAMETERS:
        row = spec["2.17"][parameter]
        names = [SUBSTRATE if n.lower() == SUBSTRATE else n for n in row["layers"]]
        for n in names:
            if n != SUBSTRATE and n not in layout.wires:
                raise StackError(f"{spec['path']}: section 2.17 {parameter} names {n}, not a conductor of {layout.name}")
        lower, upper = sorted(names, key=lambda n: -1 if n == SUBSTRATE else layout.position(layout.wires[n][1]))
        plates.append({"name": parameter, "upper": upper, "lower": lower,
                       **{column: row[column] for column in ("min", "target", "max")}})

    # Comparisons of section 2.16 with the ITF
    comparisons = []
    for slot in slots:
        comparisons.append({
            "parameter":    slot.parameter,
            "measure":      slot.measure,
            "kind":         slot.kind,
            "layers":       list(slot.layers),
            "record":       layout.cite(slot.target) if slot.kind == "record" else "",
            "affects":      slot.affects,
            "question":     slot.question,
            "process_spec": _quantity(slot.spec, "µm", f"{title}, section 2.16, {slot.parameter}"),
            "itf":          _quantity(slot.itf, "µm", slot.itf_source),
            "difference":   _quantity(100.0 * (slot.itf - slot.spec) / slot.spec, "%",
                                      f"ITF against {title}, section 2.16, {slot.parameter}"),
        })

    questions = {}
    trench = layout.wires[layout.diffusion][1]
    for question in found:
        parameters = [s.parameter for s in slots if s.question == question]
        summary = "; ".join(f"{s.parameter} ({s.measure}) {s.itf:.3g} against {s.spec:.3g} µm"
                            for s in slots if s.question == question)
        if question == "ground_plane":
            summary = (f"ground plane under {layout.cite(trench)}, against the silicon surface "
                       f"at its top (section 1.1)")
        questions[question] = {
            "parameters": parameters,
            "summary":    summary,
            "itf": (_ground_plane(layout, "itf", title) if question == "ground_plane"
                    else "ITF value of " + ", ".join(parameters)),
            "process_spec": (_ground_plane(layout, "process_spec", title) if question == "ground_plane"
                             else f"{title}, section 2.16, " + ", ".join(parameters)),
        }

    return {
        "generator":      GENERATOR,
        "sources": {
            "itf":          {"path": str(itf_path), "sha256": _sha256(itf_path), "title": f"{KIT} {itf_path.name}"},
            "process_spec": {"path": str(spec_path), "sha256": _sha256(spec_path),
                             "title": title, "revision": spec["revision"]},
        },
        "readings":       readings,
        "questions":      questions,
        "routing_layers": list(layout.routing),
        "dielectrics":    dielectrics,
        "conductors":     wires,
        "plates":         plates,
        "comparisons":    comparisons,
    }


def _columns(spec, parameter, unit, stack_unit, columns=("min", "target", "max")):
    row = _spec_row(spec, "2.13", parameter, unit, columns)
    return {column: {**row[column], "unit": stack_unit} for column in columns}


# --- Stack file I/O ---------------------------------------------------------

TOP_KEYS = ("generator", "sources", "readings", "dielectrics", "conductors", "plates", "comparisons")


def _check_leaves(node, path="stack"):
    if isinstance(node, dict):
        if "value" in node:
            keys = set(node)
            if keys != {"value", "unit", "source"}:
                raise StackError(f"{path}: value needs exactly value, unit and source, has {sorted(keys)}")
            value, unit, source = node["value"], node["unit"], node["source"]
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise StackError(f"{path}.value: {value!r} is not a finite number")
            if not isinstance(unit, str) or not unit:
                raise StackError(f"{path}.unit: missing")
            if not isinstance(source, str) or not source.strip():
                raise StackError(f"{path}.source: missing")
            return
        for key, child in node.items():
            _check_leaves(child, f"{path}.{key}")
    elif isinstance(node, list):
        for position, child in enumerate(node):
            _check_leaves(child, f"{path}[{position}]")
    elif isinstance(node, bool) or isinstance(node, (int, float)):
        raise StackError(f"{path}: number {node!r} without unit and source")


def check_stack(stack):
    """Every numeric leaf carries value, unit and source."""
    if not isinstance(stack, dict):
        raise StackError("stack: not a JSON object")
    for key in TOP_KEYS:
        if key not in stack:
            raise StackError(f"stack.{key}: missing")
    if stack["generator"] != GENERATOR:
        raise StackError(f"stack.generator: '{stack['generator']}', expected '{GENERATOR}'")
    _check_leaves(stack)


def write_stack(stack, path):
    check_stack(stack)
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(stack, indent=2, ensure_ascii=False) + "\n")


def load_stack(path) -> dict:
    path = _existing(path, "stack file")
    try:
        stack = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise StackError(f"{path}: not JSON: {error}") from None
    try:
        check_stack(stack)
    except StackError as error:
        raise StackError(f"{path}: {error}") from None
    return stack


# --- Profiles for the solver ------------------------------------------------

@dataclass(frozen=True)
class Profile:
    h:       float                                # m, line bottom above the ground plane
    t:       float                                # m
    slabs:   tuple[tuple[float, float], ...]      # (z_top m, er) from the ground plane up
    sources: tuple[str, ...]


def _conductor(stack, layer):
    if layer not in stack["conductors"]:
        raise StackError(f"no conductor '{layer}' in the stack; it has {', '.join(stack['conductors'])}")
    return stack["conductors"][layer]


def _profile(stack, layer, surface, surface_source):
    entry = _conductor(stack, layer)
    bottom = entry["bottom"]["value"]
    if bottom <= surface + 1e-9:
        raise StackError(f"{layer} bottom {bottom:g} µm is not above the plane at {surface:g} µm")
    slabs, sources = [], [entry["record"], surface_source]
    for dielectric in stack["dielectrics"]:
        top = dielectric["top"]["value"]
        if top <= surface + 1e-9:
            continue
        slabs.append(((top - surface) * UM, dielectric["er"]["value"]))
        sources.append(dielectric["record"])
    if not slabs:
        raise StackError(f"no dielectric above the plane at {surface:g} µm")
    slabs[-1] = (math.inf, slabs[-1][1])
    return Profile(h=(bottom - surface) * UM, t=entry["thickness"]["value"] * UM,
                   slabs=tuple(slabs), sources=tuple(sources))


def line_profile(stack, layer) -> Profile:
    """A line on `layer` over the stack's ground plane."""
    ground = stack["dielectrics"][0]["bottom"]["source"]
    return _profile(stack, layer, 0.0, ground)


def plate_profile(stack, upper, lower) -> Profile:
    """A line on `upper` over a ground plane at the top surface of `lower`."""
    if lower == SUBSTRATE:
        return line_profile(stack, upper)
    entry = _conductor(stack, lower)
    surface = entry["bottom"]["value"] + entry["thickness"]["value"]
    return _profile(stack, upper, surface, f"ground plane at the top of {entry['record']}")


def plate_pairs(stack) -> list[dict]:
    """Section 2.17 rows as name, upper, lower, min, target, max (aF/µm²), source."""
    return [{"name": plate["name"], "upper": plate["upper"], "lower": plate["lower"],
             "min": plate["min"]["value"], "target": plate["target"]["value"], "max": plate["max"]["value"],
             "source": plate["target"]["source"]}
            for plate in stack["plates"]]


def _area_term(widths, values):
    # Fit C = a w + b + c ln w on three widths and keep a. A wide line's
    # fringe still grows as ln w, so a two-width slope keeps part of it
    # (about +0.3% at 50 and 100 gaps on Metal2 over Metal1).
    system = np.array([[w, 1.0, math.log(w)] for w in widths])
    return float(np.linalg.solve(system, np.array(values, dtype=float))[0])


def plate_capacitance(stack, upper, lower) -> tuple[float, float]:
    """Area capacitance (F/m²) of a section 2.17 pair and its Richardson estimate."""
    profile = plate_profile(stack, upper, lower)
    widths = [factor * profile.h for factor in PLATE_WIDTHS]
    solutions = [solver.capacitance(w, profile.t, profile.h, profile.slabs) for w in widths]
    levels = sorted(set().union(*(s.levels for s in solutions)))
    areas = []
    for mesh in levels:
        values = [s.values[s.levels.index(mesh)] if mesh in s.levels
                  else solver.solve(w, profile.t, profile.h, profile.slabs, level=mesh)
                  for s, w in zip(solutions, widths)]
        areas.append(_area_term(widths, values))
    _, error, _ = solver.richardson(areas[-3:])
    return areas[-1], error


def section_216_difference(stack) -> float:
    """Largest relative difference of the stack from section 2.16, recomputed from its heights."""
    conductors_ = stack["conductors"]
    dielectrics = stack["dielectrics"]

    def top(layer):
        return conductors_[layer]["bottom"]["value"] + conductors_[layer]["thickness"]["value"]

    def holding(height):
        # Lowest dielectric whose top is at or above height
        return next(d for d in dielectrics if d["top"]["value"] >= height - 1e-9)

    worst = 0.0
    for comparison in stack["comparisons"]:
        kind, layers = comparison["kind"], comparison["layers"]
        if kind == "conductor":
            value = conductors_[layers[0]]["thickness"]["value"]
        elif kind == "between":
            value = conductors_[layers[1]]["bottom"]["value"] - top(layers[0])
        elif kind == "over":
            value = holding(top(layers[0]))["top"]["value"] - top(layers[0])
        else:
            matches = [d for d in dielectrics if d["record"] == comparison["record"]]
            if not matches:
                raise StackError(f"stack: {comparison['parameter']} names {comparison['record']}, not in the stack")
            value = matches[0]["thickness"]["value"]
        spec = comparison["process_spec"]["value"]
        worst = max(worst, abs(value - spec) / spec)
    return worst
