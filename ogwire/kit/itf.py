# ---------------------------------------------------------------------------
# ogwire/kit/itf.py
# Kit ITF reader: every record in file order
# ---------------------------------------------------------------------------

import math
import re
from dataclasses import dataclass

from ogwire.kit import StackError, existing, kit_file

ITF_FILE = "libs.tech/parasitics/itf/sg13g2_typ.itf"


def default_itf():
    return kit_file(ITF_FILE)


# --- Records ----------------------------------------------------------------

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
    path = existing(path, "ITF file")
    records = []
    opened = None                     # (kind, name, first line, text so far)

    for number, raw in enumerate(path.read_text(encoding="utf-8", errors="replace").splitlines(), 1):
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
