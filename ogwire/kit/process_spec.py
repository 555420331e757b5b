# ---------------------------------------------------------------------------
# ogwire/kit/process_spec.py
# SG13G2 Process Specification reader, sections 1.1, 2.13 to 3.1, 4
# ---------------------------------------------------------------------------

import copy
import functools
import re

from ogwire.kit import StackError, existing, kit_file, pdf_pages

SPEC_FILE = "libs.doc/doc/SG13G2_os_process_spec.pdf"

# Specification rows read by name
PLATE_PARAMETERS = ("CAMET1ACT", "CAMET1SUB", "CAMET1/2", "CAMET2/3",
                    "CAMET3/4", "CAMET4/5", "CATOPMET1", "CATOPMET2")
VIA_PARAMETERS   = ("RVIA1", "RVIA2", "RVIA3", "RVIA4", "RTV1", "RTV2")


def default_process_spec():
    return kit_file(SPEC_FILE)


# --- Document ---------------------------------------------------------------

# The PDF sets Ω in a symbol font that extracts as W
_UNIT_TEXT = {"mW": "mΩ", "W": "Ω", "Wcm": "Ωcm", "W/CNT": "Ω/CNT", "W/VIA": "Ω/VIA"}

_FOOTER  = re.compile(r"^Page \d+ of \d+$")
_HEADING = re.compile(r"^(?P<number>\d+(?:\.\d+)*)\s+(?P<title>[A-Z][^\n]*?)\s*$")
_NUMBER  = r"[-+]?\d+(?:\.\d+)?"
_ROW     = re.compile(
    r"(?<!\S)(?P<names>[A-Z][A-Z0-9/_]{2,}(?:\s+[A-Z][A-Z0-9/_]{2,})*)"
    r"\s+(?P<unit>[^\s\d.+-]\S*)"
    rf"\s+(?P<values>{_NUMBER}(?:[ \t]+{_NUMBER})*)(?![\w.,])")


def _document(path):
    """(title, revision, lines) with page headers and footers removed."""
    header, title, revision, pages = pdf_pages(path)

    lines = []
    for page in pages:
        lines += [line for line in page.splitlines()
                  if line.strip() != header and not _FOOTER.match(line.strip())]
    return title, revision, lines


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


def _metals(text, name):
    """The two metals a via row of section 2.14 joins, as the document orders them."""
    # A long layer name is hyphenated across lines ("TopMe-" then "tal1")
    name_text = r"\w+(?:-\s*\w+)?"
    match = re.search(rf"({name_text})\s+[-–]\s+({name_text})\s+{re.escape(name)}(?![\w/])", text)
    return [re.sub(r"-\s*", "", match[1]), re.sub(r"-\s*", "", match[2])] if match else None


def _vias(text, title, path):
    """Rows of section 2.14, each via row with the two metals it joins."""
    rows = _rows(text, "2.14", title, path)
    for name, row in rows.items():
        metals = _metals(text, name)
        if metals:
            row["layers"] = metals
    for name in VIA_PARAMETERS:
        row = spec_row({"path": str(path), "2.14": rows}, "2.14", name, "Ω/VIA", ("min", "target", "max"))
        if "layers" not in row:
            raise StackError(f"{path}: section 2.14 {name} names no pair of metals")
    return rows


def _ild0(text, title, path):
    """Oxide and nitride of ILD0 from the remark under section 1.1's figures."""
    # The PDF spells ILD0 with the letter O
    match = re.search(r"ILD[0O]\s+consists\s+of\s+oxide\s*\(\s*(\d+(?:\.\d+)?)\s*nm\s*\)"
                      r"\s+and\s+nitride\s*\(\s*(\d+(?:\.\d+)?)\s*nm\s*\)", text)
    if not match:
        raise StackError(f"{path}: section 1.1 gives no ILD0 oxide and nitride thickness")
    source = f"{title}, section 1.1, ILD0 remark"
    layers = {"oxide": float(match[1]), "nitride": float(match[2])}
    for name, value in layers.items():
        if value <= 0:
            raise StackError(f"{path}: section 1.1 ILD0 {name} {value:g} nm is not above zero")
    return {name: {"value": value, "unit": "nm", "source": source} for name, value in layers.items()}


def _temperature_reference(lines, title, path):
    """T0 of the resistor temperature coefficients, attachment A.af of section 4."""
    text = "\n".join(lines)
    match = re.search(r"A\.af\s+Resistor\s+Temperature\s+Coefficients(?P<body>.*?)(?:\nA\.[a-z]+\d*\s|\Z)",
                      text, re.S)
    if not match:
        raise StackError(f"{path}: section 4 gives no attachment A.af (resistor temperature coefficients)")
    reference = re.search(r"T0\s*=\s*(\d+(?:\.\d+)?)\s*K\b", match["body"])
    law = re.search(r"R\(T\)\s*=\s*R\(T0\)\s*\*\s*\[\s*1\s*\+\s*TC1\s*\*\s*\(T\s*-\s*T0\)", match["body"])
    if not reference or not law:
        raise StackError(f"{path}: attachment A.af gives no T0 in K or no law R(T) = R(T0) [1 + TC1 (T - T0) ...]")
    return {"value": float(reference[1]), "unit": "K", "source": f"{title}, section 4, attachment A.af"}


# Section 3.1 rows of the npn13G2, each with the columns that its values fill
_BIPOLAR = {
    "NPN13G2_BVCEO": ("V", ("min", "target")),
    "NPN13G2_ICMAX": ("mA", ("max",)),
}


def _bipolar(lines, title, path):
    """The npn13G2 rows of section 3.1 that bound a driver, with the emitter area of each."""
    # The heading names the device in lower case, which _section's heading pattern does not take
    start = next((index for index, line in enumerate(lines)
                  if re.match(r"^3\.1\s+npn13g2\s*$", line.strip(), re.I)), None)
    if start is None:
        raise StackError(f"{path}: section 3.1 (npn13g2) not found")
    close = next((index for index in range(start + 1, len(lines)) if re.match(r"^3\.2\s", lines[index].strip())),
                 len(lines))
    text = "\n".join(lines[start:close])

    rows = {}
    for name, (unit, columns) in _BIPOLAR.items():
        values = r"\s+".join([f"({_NUMBER})"] * len(columns))
        match = re.search(rf"{re.escape(name)}\s+{re.escape(unit)}\s+{values}\s+(?:A\.\w+\s+)?"
                          r"AE=(\d+(?:\.\d+)?)x(\d+(?:\.\d+)?)", text)
        if not match:
            raise StackError(f"{path}: section 3.1 gives no {name} in {unit} with {' and '.join(columns)} "
                             "values and an emitter area")
        source = f"{title}, section 3.1, {name}"
        rows[name] = {"unit": unit, "emitter_um": [float(match[len(columns) + 1]), float(match[len(columns) + 2])]}
        rows[name].update({column: {"value": float(match[index]), "unit": unit, "source": source}
                           for index, column in enumerate(columns, 1)})
    return rows


@functools.lru_cache(maxsize=4)
def _read_process_spec(path, stamp):
    title, revision, lines = _document(path)
    spec = {"path": str(path), "title": title, "revision": revision}

    overview = _section(lines, "1.1", path)
    spec["1.1"] = {"heading": overview.splitlines()[0].strip(), "ILD0": _ild0(overview, title, path)}

    for number in ("2.13", "2.16", "2.17"):
        text = _section(lines, number, path)
        spec[number] = _rows(text, number, title, path)
        for name, row in spec[number].items():
            if number == "2.16" and _between(text, name):
                row["between"] = _between(text, name)
            if number == "2.17" and _pair(text, name):
                row["layers"] = _pair(text, name)
    spec["2.14"] = _vias(_section(lines, "2.14", path), title, path)

    spec["3.1"] = _bipolar(lines, title, path)
    spec["4"] = {"T0": _temperature_reference(lines, title, path)}

    for name in PLATE_PARAMETERS:
        row = spec_row(spec, "2.17", name, "aF/µm²", ("min", "target", "max"))
        if "layers" not in row:
            raise StackError(f"{path}: section 2.17 {name} names no layer pair")
    return spec


def read_process_spec(path) -> dict:
    """Sections 1.1, 2.13, 2.14, 2.16, 2.17, 3.1 and 4 (attachment A.af) of the process specification."""
    path = existing(path, "process specification").resolve()
    status = path.stat()
    return copy.deepcopy(_read_process_spec(path, (status.st_mtime_ns, status.st_size)))


def via_rows(spec):
    """Via rows of section 2.14 by the pair of metals each joins."""
    rows = {}
    for name in VIA_PARAMETERS:
        row = spec["2.14"][name]
        pair = frozenset(row["layers"])
        if len(pair) != 2 or pair in rows:
            raise StackError(f"{spec['path']}: section 2.14 {name} joins {' and '.join(row['layers'])}, "
                             "not two metals of its own")
        rows[pair] = {"name": name, **row}
    return rows


def spec_row(spec, section, name, unit, columns=("target",)):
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
