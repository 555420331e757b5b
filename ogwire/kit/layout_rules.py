# ---------------------------------------------------------------------------
# ogwire/kit/layout_rules.py
# Metal widths and spacings from the SG13G2 Layout Rules
# ---------------------------------------------------------------------------

import copy
import functools
import re

from ogwire.kit import StackError, existing, kit_file, pdf_pages

RULES_FILE = "libs.doc/doc/SG13G2_os_layout_rules.pdf"
KIND       = "Layout Rules"               # end of the page header title

# Routing metal -> (section title, rule prefix, name used in the rule descriptions)
METALS = {
    "Metal1":    ("Metal1",       "M1",  "Metal1"),
    "Metal2":    ("Metal(n=2-5)", "Mn",  "Metal(n)"),
    "Metal3":    ("Metal(n=2-5)", "Mn",  "Metal(n)"),
    "Metal4":    ("Metal(n=2-5)", "Mn",  "Metal(n)"),
    "Metal5":    ("Metal(n=2-5)", "Mn",  "Metal(n)"),
    "TopMetal1": ("TopMetal1",    "TM1", "TopMetal1"),
    "TopMetal2": ("TopMetal2",    "TM2", "TopMetal2"),
}

# Field -> (rule suffix, expected start of the description)
LIMITS = {
    "minimum_width":   (".a", "Min. {name} width"),
    "minimum_spacing": (".b", "Min. {name} space"),
}

# One slit rule for every metal
SLITS = ("Metal Slits", "Slt.c", "Max. Metal width")


class LayoutRulesError(StackError):
    """A layout rules document that cannot be read or lacks a rule."""


# --- Kit file ---------------------------------------------------------------

def default_layout_rules():
    return kit_file(RULES_FILE)


# --- Document text ----------------------------------------------------------

_HEADING = re.compile(r"^(?P<number>\d+(?:\.\d+)*)\s*(?P<title>[A-Z].*?)\s*$")
_NUMBER  = re.compile(r"^[-+]?\d+(?:\.\d+)?$")


def _squeezed(text):
    return re.sub(r"\s+", "", text)


def _document(path):
    """(title, revision, lines) of the whole document."""
    header, title, revision, pages = pdf_pages(path, LayoutRulesError)

    # pypdf runs the header's words together (SG13G2Layout Rules); a space
    # goes back before each capitalised word that follows a letter or digit.
    title = re.sub(r"(?<=[a-z0-9])(?=[A-Z][a-z])", " ", title)
    if not title.endswith(KIND):
        raise LayoutRulesError(f"{path}: page header '{header}' does not name {KIND}")

    lines = [line.strip() for page in pages for line in page.splitlines()]
    return title, revision, lines


def _section(lines, title, path):
    """(number, lines) of the one section headed `title`."""
    headings = []
    for position, line in enumerate(lines):
        match = _HEADING.match(line)
        if match:
            headings.append((position, match["number"], match["title"]))

    # pypdf drops some spaces inside headings (MetalSlits), so titles are
    # compared without them. Contents lines end in leaders and a page number
    # and so never equal a title.
    found = [(position, number) for position, number, text in headings if _squeezed(text) == _squeezed(title)]
    if not found:
        raise LayoutRulesError(f"{path}: section {title} not found")
    if len(found) > 1:
        numbers = ", ".join(number for _, number in found)
        raise LayoutRulesError(f"{path}: section {title} given twice ({numbers})")

    start, number = found[0]
    end = len(lines)
    for position, other, _ in headings:
        if position > start and not other.startswith(number + "."):
            end = position
            break
    return number, lines[start + 1:end]


def _rule(lines, number, rule, description, path):
    """Value of one rule row, found by its name at the start of a line."""
    where = f"{path}: section {number}, rule {rule}"
    rows = [line for line in lines if re.match(rf"{re.escape(rule)}(?!\S)", line)]
    if not rows:
        raise LayoutRulesError(f"{where} not found")
    if len(rows) > 1:
        raise LayoutRulesError(f"{where} given twice")

    words = rows[0].split()
    text = " ".join(words[1:-1])
    if len(words) < 2 or not _NUMBER.match(words[-1]):
        raise LayoutRulesError(f"{where}: no number at the end of '{rows[0]}'")
    if not _squeezed(text).startswith(_squeezed(description)):
        raise LayoutRulesError(f"{where}: '{text}' does not read '{description}'")
    value = float(words[-1])
    if value <= 0:
        raise LayoutRulesError(f"{where}: {words[-1]} must be above zero")
    return value


# --- Rules ------------------------------------------------------------------

def _quantity(value, title, number, rule):
    return {"value": value, "unit": "µm", "source": f"{title}, section {number}, rule {rule}"}


def _rules(lines, title, path):
    """Widths, spacings and the slit limit of every routing metal."""
    section, rule, description = SLITS
    number, text = _section(lines, section, path)
    slits = _quantity(_rule(text, number, rule, description, path), title, number, rule)

    metals = {}
    for metal, (section, prefix, name) in METALS.items():
        number, text = _section(lines, section, path)
        metals[metal] = {}
        for field, (suffix, description) in LIMITS.items():
            value = _rule(text, number, prefix + suffix, description.format(name=name), path)
            metals[metal][field] = _quantity(value, title, number, prefix + suffix)
        metals[metal]["maximum_width_without_slits"] = copy.deepcopy(slits)
    return metals


@functools.lru_cache(maxsize=4)
def _read_layout_rules(path, stamp):
    title, revision, lines = _document(path)
    return {"path": str(path), "title": title, "revision": revision, "metals": _rules(lines, title, path)}


def read_layout_rules(path) -> dict:
    """Minimum width and spacing and the slit limit of each routing metal."""
    path = existing(path, "layout rules").resolve()
    status = path.stat()
    return copy.deepcopy(_read_layout_rules(path, (status.st_mtime_ns, status.st_size)))
