# ---------------------------------------------------------------------------
# tests/test_process_spec.py
# Process specification reader: sections and rows
# ---------------------------------------------------------------------------

import re

import pytest

from ogwire.kit import process_spec
from ogwire.kit import StackError


def test_specification_without_section_217_fails(tmp_path, without_page):
    heading = re.compile(r"^2\.17\s+[A-Z][^.]*$", re.M)
    path = without_page(process_spec.default_process_spec(), heading, tmp_path / "no_217.pdf")
    with pytest.raises(StackError, match="section 2.17 not found"):
        process_spec.read_process_spec(path)


def test_missing_or_garbled_rows_fail():
    text = ("Metal1 - Metal2\nArea Capacitance CAMET1/2 aF/µm² 54 68 82 A.aq\n"
            "Metal2 - Metal3\nArea Capacitance CAMET2/3 aF/µm² 54 68 A.aq\n"
            "Metal1 Layer Thickness TMET1 nm 420 A.ag\n")
    spec = {"path": "case.pdf", "2.17": process_spec._rows(text, "2.17", "Case", "case.pdf")}
    row = process_spec.spec_row(spec, "2.17", "CAMET1/2", "aF/µm²", ("min", "target", "max"))
    assert row["max"] == {"value": 82.0, "unit": "aF/µm²", "source": "Case, section 2.17, CAMET1/2"}
    with pytest.raises(StackError, match="cannot tell the columns"):
        process_spec.spec_row(spec, "2.17", "CAMET2/3", "aF/µm²")
    with pytest.raises(StackError, match="CAMET3/4 not found"):
        process_spec.spec_row(spec, "2.17", "CAMET3/4", "aF/µm²")
    with pytest.raises(StackError, match="is in nm, expected µm"):
        process_spec.spec_row(spec, "2.17", "TMET1", "µm")


def test_two_names_on_one_row():
    rows = process_spec._rows("Passivation Layers\nTPASS1\nTPASS2 nm 1500 400 A.ag Oxide layer SiN layer",
                       "2.16", "Case", "case.pdf")
    assert rows["TPASS1"]["target"]["value"] == 1500.0
    assert rows["TPASS2"]["target"]["value"] == 400.0



# --- Section 1.1 ------------------------------------------------------------

def test_ild0_remark_of_section_11():
    spec = process_spec.read_process_spec(process_spec.default_process_spec())
    assert spec["1.1"]["ILD0"] == {
        "oxide":   {"value": 590.0, "unit": "nm", "source": "SG13G2 Process Specification, section 1.1, ILD0 remark"},
        "nitride": {"value": 50.0,  "unit": "nm", "source": "SG13G2 Process Specification, section 1.1, ILD0 remark"},
    }


@pytest.mark.parametrize("text, message", [
    ("Remark:\nILDO is oxide only.", "gives no ILD0 oxide and nitride"),
    ("ILDO consists of oxide (590nm) and nitride (0nm).", "nitride 0 nm is not above zero"),
])
def test_garbled_ild0_remark_fails(text, message):
    with pytest.raises(StackError, match=message):
        process_spec._ild0(text, "Case", "case.pdf")


# --- Attachment A.af --------------------------------------------------------

def test_temperature_reference_from_attachment_af():
    spec = process_spec.read_process_spec(process_spec.default_process_spec())
    assert spec["4"]["T0"] == {"value": 300.0, "unit": "K",
                               "source": "SG13G2 Process Specification, section 4, attachment A.af"}


def test_specification_without_attachment_af_fails(tmp_path, without_page):
    heading = re.compile(r"^A\.af\s+Resistor Temperature Coefficients", re.M)
    path = without_page(process_spec.default_process_spec(), heading, tmp_path / "no_af.pdf")
    with pytest.raises(StackError, match="no attachment A.af"):
        process_spec.read_process_spec(path)


def test_attachment_af_without_its_law_fails():
    text = ["A.af Resistor Temperature Coefficients", "Temperature coefficients TC1 and TC2; T0 = 300K",
            "A.ag SEM Cross Section Analysis"]
    with pytest.raises(StackError, match="no T0 in K or no law"):
        process_spec._temperature_reference(text, "Case", "case.pdf")
    text[1] += "\nR(T) = R(T0) * [1 + TC1 * (T - T0) + TC2 * (T - T0)2]"
    assert process_spec._temperature_reference(text, "Case", "case.pdf")["value"] == 300.0


# --- Section 2.14 -----------------------------------------------------------

def test_via_resistances_of_section_214():
    # Read by hand from the document's table: min, target and max in Ω per via
    spec = process_spec.read_process_spec(process_spec.default_process_spec())
    hand = {"RVIA1": ("Metal2", "Metal1", 5, 9, 20), "RVIA2": ("Metal3", "Metal2", 5, 9, 20),
            "RVIA3": ("Metal4", "Metal3", 5, 9, 20), "RVIA4": ("Metal5", "Metal4", 5, 9, 20),
            "RTV1": ("TopMetal1", "Metal5", 1, 2.2, 4), "RTV2": ("TopMetal2", "TopMetal1", 0.5, 1.1, 2.2)}
    for name, (upper, lower, *values) in hand.items():
        row = spec["2.14"][name]
        assert row["layers"] == [upper, lower]
        assert [row[column]["value"] for column in ("min", "target", "max")] == values
        assert row["target"]["unit"] == "Ω/VIA"
        assert row["target"]["source"] == f"SG13G2 Process Specification, section 2.14, {name}"
    assert process_spec.via_rows(spec)[frozenset(("TopMetal1", "TopMetal2"))]["name"] == "RTV2"


def test_specification_without_section_214_fails(tmp_path, without_page):
    heading = re.compile(r"^2\.14\s+Contact & Via Resistances$", re.M)
    path = without_page(process_spec.default_process_spec(), heading, tmp_path / "no_214.pdf")
    with pytest.raises(StackError, match="section 2.14 not found"):
        process_spec.read_process_spec(path)


VIA_TEXT = ("2.14 Contact & Via Resistances\n"
            "Metal2 – Metal1 RVIA1 W/VIA 5 9 20 V = 1 V 103840 contact chain\n"
            "Metal3 – Metal2 RVIA2 W/VIA 5 9 20 V = 1 V 103840 contact chain\n"
            "Metal4 – Metal3 RVIA3 W/VIA 5 9 20 V = 1 V 103840 contact chain\n"
            "Metal5 – Metal4 RVIA4 W/VIA 5 9 20 V = 1 V 103840 contact chain\n"
            "TopMetal1 – Metal5 RTV1 W/VIA 1 2.2 4 V = 1 V 3276 contact chain\n"
            "TopMetal2 – TopMe-\ntal1 RTV2 W/VIA 0.5 1.1 2.2 V = 1 V 1140 contact chain\n")


def test_via_section_as_the_document_sets_it():
    rows = process_spec._vias(VIA_TEXT, "Case", "case.pdf")
    assert rows["RTV2"]["layers"] == ["TopMetal2", "TopMetal1"]
    assert rows["RVIA3"]["target"] == {"value": 9.0, "unit": "Ω/VIA", "source": "Case, section 2.14, RVIA3"}


@pytest.mark.parametrize("old, new, message", [
    ("RVIA2 W/VIA 5 9 20", "RVIA2 W/VIA 5 9", "section 2.14 RVIA2: cannot tell the columns"),
    ("TopMetal1 – Metal5 RTV1 W/VIA 1 2.2 4 V = 1 V 3276 contact chain\n", "", "section 2.14 RTV1 not found"),
    ("Metal2 – Metal1 RVIA1", "RVIA1", "section 2.14 RVIA1 names no pair of metals"),
    ("RVIA3 W/VIA", "RVIA3 W/CNT", "section 2.14 RVIA3 is in Ω/CNT, expected Ω/VIA"),
], ids=["two_values", "missing_row", "no_metals", "contact_unit"])
def test_garbled_via_section_fails(old, new, message):
    assert old in VIA_TEXT
    with pytest.raises(StackError, match=message):
        process_spec._vias(VIA_TEXT.replace(old, new), "Case", "case.pdf")


def test_two_vias_joining_one_pair_fail():
    rows = process_spec._vias(VIA_TEXT.replace("Metal3 – Metal2 RVIA2", "Metal2 – Metal1 RVIA2"), "Case", "case.pdf")
    with pytest.raises(StackError, match="section 2.14 RVIA2 joins Metal2 and Metal1, not two metals of its own"):
        process_spec.via_rows({"path": "case.pdf", "2.14": rows})
