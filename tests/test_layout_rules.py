# ---------------------------------------------------------------------------
# tests/test_layout_rules.py
# Metal widths and spacings read from the layout rules
# ---------------------------------------------------------------------------

import re
import shutil

import pypdf
import pytest

from ogwire.kit import layout_rules
from ogwire.kit import StackError
from ogwire.kit.layout_rules import LayoutRulesError

TITLE = "SG13G2 Layout Rules"

# Read by hand from the SG13G2 Layout Rules, Rev. 0.4, sections 5.16 to 5.25
HAND_READ = {
    #  metal       width  spacing
    "Metal1":    (0.16,  0.18),
    "Metal2":    (0.20,  0.21),
    "Metal3":    (0.20,  0.21),
    "Metal4":    (0.20,  0.21),
    "Metal5":    (0.20,  0.21),
    "TopMetal1": (1.64,  1.64),
    "TopMetal2": (2.00,  2.00),
}

# Rows as pypdf extracts them from the kit's document
TEXT = """\
5.22 TopMetal1 . . . . . . . . . . . . . 41
5.16 Metal1
Rule Description Value
M1.a Min. Metal1 width 0.16
M1.b Min. Metal1 spaceor notch 0.18
M1.c Min. Metal1 enclosureof Cont 0.00
5.17 Metal(n=2-5)
Rule Description Value
Mn.a Min. Metal(n) width 0.20
Mn.b Min. Metal(n) spaceor notch 0.21
5.22 TopMetal1
Rule Description Value
TM1.a Min. TopMetal1 width 1.64
TM1.b Min. TopMetal1 spaceor notch 1.64
5.23 TopMetal1:filler
TM1Fil.a Min. TopMetal1:filler width 5.00
5.25 TopMetal2
Rule Description Value
TM2.a Min. TopMetal2 width 2.00
TM2.b Min. TopMetal2 spaceor notch 2.00
6DeviceLayout Rules
7.3 MetalSlits
Rule Description Value
Slt.a Min. Metal:slit width 2.80
Slt.c Max. Metal widthwithout requiringa slit 30.00
7.4 PinLayerRules
"""


@pytest.fixture(scope="module")
def rules():
    return layout_rules.read_layout_rules(layout_rules.default_layout_rules())


def parse(text):
    return layout_rules._rules(text.splitlines(), "Case", "case.pdf")


# --- Kit document -----------------------------------------------------------

def test_title_and_revision_come_from_the_page_header(rules):
    assert rules["title"] == TITLE
    assert rules["revision"] == "Rev. 0.4"


def test_each_metal_matches_the_hand_read_rules(rules):
    assert list(rules["metals"]) == list(HAND_READ)
    for metal, (width, spacing) in HAND_READ.items():
        entry = rules["metals"][metal]
        assert entry["minimum_width"]["value"] == width, metal
        assert entry["minimum_spacing"]["value"] == spacing, metal
        assert entry["maximum_width_without_slits"] == {
            "value": 30.0, "unit": "µm", "source": f"{TITLE}, section 7.3, rule Slt.c"}
        assert {entry[field]["unit"] for field in entry} == {"µm"}


def test_sources_cite_section_and_rule(rules):
    metals = rules["metals"]
    assert metals["TopMetal1"]["minimum_width"]["source"] == f"{TITLE}, section 5.22, rule TM1.a"
    assert metals["TopMetal1"]["minimum_spacing"]["source"] == f"{TITLE}, section 5.22, rule TM1.b"
    assert metals["Metal3"]["minimum_width"]["source"] == f"{TITLE}, section 5.17, rule Mn.a"
    assert metals["Metal3"]["minimum_spacing"]["source"] == f"{TITLE}, section 5.17, rule Mn.b"
    assert metals["Metal1"]["minimum_width"]["source"] == f"{TITLE}, section 5.16, rule M1.a"
    assert metals["TopMetal2"]["minimum_spacing"]["source"] == f"{TITLE}, section 5.25, rule TM2.b"


def test_reads_are_copies():
    path = layout_rules.default_layout_rules()
    first = layout_rules.read_layout_rules(path)
    first["metals"]["Metal1"]["minimum_width"]["value"] = 9.0
    assert layout_rules.read_layout_rules(path)["metals"]["Metal1"]["minimum_width"]["value"] == 0.16


# --- Missing and garbled documents ------------------------------------------

def test_rules_without_topmetal1_section_fail(tmp_path, without_page):
    path = without_page(layout_rules.default_layout_rules(), re.compile(r"^5\.22\s+TopMetal1$", re.M),
                        tmp_path / "no_522.pdf")
    with pytest.raises(LayoutRulesError, match=r"no_522.pdf: section TopMetal1 not found"):
        layout_rules.read_layout_rules(path)


def test_changed_file_is_read_again(tmp_path, without_page):
    path = tmp_path / "rules.pdf"
    shutil.copy(layout_rules.default_layout_rules(), path)
    assert layout_rules.read_layout_rules(path)["metals"]["TopMetal2"]["minimum_width"]["value"] == 2.0
    without_page(layout_rules.default_layout_rules(), re.compile(r"^5\.25\s+TopMetal2$", re.M), path)
    with pytest.raises(LayoutRulesError, match="section TopMetal2 not found"):
        layout_rules.read_layout_rules(path)


def test_missing_or_unreadable_file_fails(tmp_path):
    with pytest.raises(StackError, match="layout rules not found: .*nokit.pdf"):
        layout_rules.read_layout_rules(tmp_path / "nokit.pdf")
    path = tmp_path / "text.pdf"
    path.write_text("5.22 TopMetal1\nTM1.a Min. TopMetal1 width 1.64\n")
    with pytest.raises(LayoutRulesError, match="text.pdf: cannot read the PDF"):
        layout_rules.read_layout_rules(path)


@pytest.mark.parametrize("kept, blanks, message", [
    ([], 1, "no text in the PDF"),
    ([0], 0, "no page header with a title and revision"),
    ([41], 2, "no page header with a title and revision"),
], ids=["blank", "cover_only", "header_on_a_third"])
def test_document_without_page_header_fails(tmp_path, kept, blanks, message):
    reader = pypdf.PdfReader(layout_rules.default_layout_rules())
    writer = pypdf.PdfWriter()
    for number in kept:
        writer.add_page(reader.pages[number])
    for _ in range(blanks):
        writer.add_blank_page(width=595, height=842)
    path = tmp_path / "pages.pdf"
    with open(path, "wb") as stream:
        writer.write(stream)
    with pytest.raises(LayoutRulesError, match=f"pages.pdf: {message}"):
        layout_rules.read_layout_rules(path)


def test_other_document_fails():
    specification = layout_rules.default_layout_rules().with_name("SG13G2_os_process_spec.pdf")
    with pytest.raises(LayoutRulesError, match="page header 'SG13G2 Process Specification Rev. 1.2' does not name Layout Rules"):
        layout_rules.read_layout_rules(specification)


def test_missing_kit_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(StackError, match=rf"kit file missing: {re.escape(str(tmp_path))}/ihp-sg13g2/"):
        layout_rules.default_layout_rules()
    monkeypatch.delenv("PDK_ROOT")
    monkeypatch.setattr("ogwire.kit.PDK_ROOT_DEFAULT", str(tmp_path / "default"))
    with pytest.raises(StackError, match=rf"kit file missing: {re.escape(str(tmp_path))}/default/ihp-sg13g2/.* "
                                         r"\(PDK_ROOT not set, default "):
        layout_rules.default_layout_rules()


# --- Rule rows --------------------------------------------------------------

def test_text_rows_are_read_by_rule_name():
    metals = parse(TEXT)
    assert metals["TopMetal1"]["minimum_width"] == {
        "value": 1.64, "unit": "µm", "source": "Case, section 5.22, rule TM1.a"}
    assert metals["Metal5"]["minimum_spacing"] == {
        "value": 0.21, "unit": "µm", "source": "Case, section 5.17, rule Mn.b"}
    assert metals["Metal1"]["maximum_width_without_slits"]["source"] == "Case, section 7.3, rule Slt.c"


@pytest.mark.parametrize("old, new, expected", [
    # A rule whose name extends TM1.a is another rule
    ("TM1.b Min.", "TM1.a1 Min. TopMetal1 width 9.00\nTM1.b Min.", ("TopMetal1", "minimum_width", 1.64)),
    # A subsection stays in its section
    ("TM1.b Min.", "5.22.1 Notes\nTM1.b Min.", ("TopMetal1", "minimum_spacing", 1.64)),
    # A chapter heading ends the section before it
    ("6DeviceLayout Rules\n", "6DeviceLayout Rules\nTM2.b Min. TopMetal2 spaceor notch 9.00\n",
     ("TopMetal2", "minimum_spacing", 2.0)),
    # Just above zero
    ("TM2.a Min. TopMetal2 width 2.00", "TM2.a Min. TopMetal2 width 0.01", ("TopMetal2", "minimum_width", 0.01)),
], ids=["longer_name", "subsection", "chapter", "smallest_value"])
def test_rows_near_the_limits_are_read(old, new, expected):
    metal, field, value = expected
    assert parse(TEXT.replace(old, new))[metal][field]["value"] == value


@pytest.mark.parametrize("old, new, message", [
    ("TM1.a Min. TopMetal1 width 1.64\n", "",
     r"case.pdf: section 5.22, rule TM1.a not found"),
    ("TM1.b Min. TopMetal1 spaceor notch 1.64\n", "TM1.b Min. TopMetal1 spaceor notch 1.64\nTM1.b Min. TopMetal1 spaceor notch 1.70\n",
     r"case.pdf: section 5.22, rule TM1.b given twice"),
    ("TM1.a Min. TopMetal1 width 1.64", "TM1.a Min. TopMetal1 width 1,64",
     r"case.pdf: section 5.22, rule TM1.a: no number at the end"),
    ("TM1.a Min. TopMetal1 width 1.64", "TM1.a Min. TopMetal1 width",
     r"case.pdf: section 5.22, rule TM1.a: no number at the end"),
    ("Mn.b Min. Metal(n) spaceor notch 0.21", "Mn.b Min. Metal(n) spaceor notch nan",
     r"case.pdf: section 5.17, rule Mn.b: no number at the end"),
    ("TM1.a Min. TopMetal1 width 1.64", "TM1.a Min. TopMetal1 spaceor notch 1.64",
     r"case.pdf: section 5.22, rule TM1.a: 'Min. TopMetal1 spaceor notch' does not read 'Min. TopMetal1 width'"),
    ("Mn.b Min. Metal(n) spaceor notch 0.21", "Mn.b Min. Metal(n) width 0.21",
     r"case.pdf: section 5.17, rule Mn.b: .* does not read 'Min. Metal\(n\) space'"),
    ("Slt.c Max. Metal widthwithout", "Slt.c Min. Metal widthwithout",
     r"case.pdf: section 7.3, rule Slt.c: .* does not read 'Max. Metal width'"),
    ("TM2.a Min. TopMetal2 width 2.00", "TM2.a Min. TopMetal2 width 0.00",
     r"case.pdf: section 5.25, rule TM2.a: 0.00 must be above zero"),
    ("TM2.a Min. TopMetal2 width 2.00", "TM2.a Min. TopMetal2 width -2.00",
     r"case.pdf: section 5.25, rule TM2.a: -2.00 must be above zero"),
    ("7.3 MetalSlits\n", "",
     r"case.pdf: section Metal Slits not found"),
    ("7.4 PinLayerRules\n", "8.1 TopMetal1\n",
     r"case.pdf: section TopMetal1 given twice \(5.22, 8.1\)"),
], ids=["rule_missing", "rule_twice", "comma", "no_value", "nan", "width_as_space", "space_as_width",
        "slit_minimum", "zero", "negative", "section_missing", "section_twice"])
def test_garbled_rows_fail(old, new, message):
    assert old in TEXT
    with pytest.raises(LayoutRulesError, match=message):
        parse(TEXT.replace(old, new))


def test_rule_in_another_section_is_not_read():
    row = "TM1.a Min. TopMetal1 width 1.64\n"
    text = TEXT.replace(row, "").replace("TM2.b Min.", row + "TM2.b Min.")
    with pytest.raises(LayoutRulesError, match=r"case.pdf: section 5.22, rule TM1.a not found"):
        parse(text)
