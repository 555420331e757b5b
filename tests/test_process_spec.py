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
