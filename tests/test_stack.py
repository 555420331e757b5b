# ---------------------------------------------------------------------------
# tests/test_stack.py
# Stack reader: kit files, readings, stack file, plates
# ---------------------------------------------------------------------------

import copy
import json
import math
import re
from pathlib import Path

import pypdf
import pytest

from ogwire import stack
from ogwire.stack import StackError
from ogwire.units import EPS0, UM

CASES = Path(__file__).parent / "cases"
ALL_ITF = {question: "itf" for question in ("ground_plane", "tild1", "topmetal2_cover", "tild0")}


@pytest.fixture(scope="module")
def rule():
    return stack.build_stack()


@pytest.fixture(scope="module")
def kit_text():
    return stack.default_itf().read_text()


def line_of(text, fragment):
    return text[:text.index(fragment)].count("\n") + 1


# --- ITF records ------------------------------------------------------------

def test_kit_itf_keeps_every_record_in_order():
    records = stack.read_itf(stack.default_itf())
    assert len(records) == 31
    assert [r.index for r in records] == list(range(1, 32))
    assert [r.kind for r in records].count("DIELECTRIC") == 14
    assert [r.kind for r in records].count("CONDUCTOR") == 9
    assert [r.name for r in records[:6]] == ["air", "nitTop", "oxTopMetal2", "oxTopMetal2", "TopMetal2", "oxTopMetal1"]
    assert records[22].name == "Trench"

    covers = [r for r in records if r.name == "oxTopMetal2"]
    assert [(r.index, r.line_number) for r in covers] == [(3, 22), (4, 24)]
    assert [r.params["THICKNESS"] for r in covers] == [1.5, 1.5]
    assert stack.cite(covers[0], "sg13g2_typ.itf") == "sg13g2_typ.itf record 3 oxTopMetal2"
    assert stack.cite(covers[1], "sg13g2_typ.itf") == "sg13g2_typ.itf record 4 oxTopMetal2"


def test_repeated_names_are_kept_by_position():
    records = stack.read_itf(CASES / "repeated_names.itf")
    assert [(r.index, r.kind, r.name) for r in records] == [
        (1, "DIELECTRIC", "air"), (2, "DIELECTRIC", "oxCap"), (3, "DIELECTRIC", "oxCap"),
        (4, "CONDUCTOR", "Wire"), (5, "DIELECTRIC", "oxBase")]
    assert [r.line_number for r in records] == [5, 6, 7, 8, 10]
    assert records[3].params == {"THICKNESS": 1.0, "WMIN": 1.0, "SMIN": 1.0, "RPSQ": 0.02}


def test_topmetal2_is_wrapped_by_both_oxide_records():
    # A reader keyed on names keeps one 1.5 µm record and puts the nitride
    # halfway up the 3 µm line.
    profile = stack.line_profile(stack.build_stack(readings=ALL_ITF), "TopMetal2")
    bottoms = [0.0] + [top for top, _ in profile.slabs[:-1]]
    nitride = [bottom for bottom, (_, er) in zip(bottoms, profile.slabs) if er == 6.6]
    assert nitride == [pytest.approx(profile.h + profile.t, abs=1e-12)]
    assert profile.t == pytest.approx(3.0 * UM)


def test_conductors_come_from_the_itf():
    assert stack.CONDUCTORS == ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2")


# --- Garbled and missing inputs ---------------------------------------------

@pytest.mark.parametrize("keep", [30, 9])
def test_truncated_itf_fails_naming_the_line(tmp_path, kit_text, keep):
    start = kit_text.index("CONDUCTOR Metal5")
    path = tmp_path / "truncated.itf"
    path.write_text(kit_text[:start + keep])
    with pytest.raises(StackError, match=rf"truncated.itf:{line_of(kit_text, 'CONDUCTOR Metal5')}:"):
        stack.read_itf(path)


def test_non_numeric_thickness_fails_naming_the_line(tmp_path, kit_text):
    line = next(text for text in kit_text.splitlines() if text.startswith("CONDUCTOR Metal3"))
    path = tmp_path / "garbled.itf"
    path.write_text(kit_text.replace(line, line.replace("THICKNESS=0.490", "THICKNESS=0.49O")))
    with pytest.raises(StackError, match=rf"garbled.itf:{line_of(kit_text, line)}: THICKNESS=0.49O is not a number"):
        stack.read_itf(path)


@pytest.mark.parametrize("params, message", [
    ("THICKNESS=0.5 ER=0.99", "ER=0.99 is below 1"),
    ("THICKNESS=0 ER=4.1", "THICKNESS=0 must be above zero"),
    ("THICKNESS=nan ER=4.1", "THICKNESS=nan is not finite"),
    ("ER=4.1", "has no THICKNESS"),
    ("THICKNESS=0.5 ER=4.1 ER=3.9", "ER given twice"),
    ("THICKNESS=0.5 ER=4.1 {", "nested"),
])
def test_bad_record_fails(tmp_path, params, message):
    path = tmp_path / "bad.itf"
    path.write_text(f"DIELECTRIC air {{THICKNESS=1 ER=1.0}}\nDIELECTRIC ox {{{params}}}\n")
    with pytest.raises(StackError, match=message):
        stack.read_itf(path)


def test_lowest_permittivity_is_accepted(tmp_path):
    path = tmp_path / "air.itf"
    path.write_text("DIELECTRIC air {THICKNESS=1e-3 ER=1.0}\n")
    assert stack.read_itf(path)[0].params == {"THICKNESS": 1e-3, "ER": 1.0}


def test_unknown_record_kind_fails(tmp_path):
    path = tmp_path / "kind.itf"
    path.write_text("DIELECTRIC air {THICKNESS=1 ER=1.0}\nLAYER ox {THICKNESS=1}\n")
    with pytest.raises(StackError, match="kind.itf:2: unknown record kind LAYER"):
        stack.read_itf(path)


def test_missing_kit_files_fail(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(StackError, match="kit file missing"):
        stack.default_itf()
    with pytest.raises(StackError, match="kit file missing"):
        stack.default_process_spec()
    with pytest.raises(StackError, match="kit file missing"):
        stack.build_stack()
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(StackError, match="PDK_ROOT is not set"):
        stack.default_itf()
    with pytest.raises(StackError, match="ITF file not found"):
        stack.read_itf(tmp_path / "nokit.itf")
    with pytest.raises(StackError, match="process specification not found"):
        stack.read_process_spec(tmp_path / "nokit.pdf")


def test_specification_without_section_217_fails(tmp_path):
    reader = pypdf.PdfReader(stack.default_process_spec())
    heading = re.compile(r"^2\.17\s+[A-Z][^.]*$", re.M)
    writer = pypdf.PdfWriter()
    dropped = 0
    for page in reader.pages:
        if heading.search(page.extract_text()):
            dropped += 1
        else:
            writer.add_page(page)
    assert dropped == 1
    path = tmp_path / "no_217.pdf"
    with open(path, "wb") as stream:
        writer.write(stream)
    with pytest.raises(StackError, match="section 2.17 not found"):
        stack.read_process_spec(path)


def test_missing_or_garbled_rows_fail():
    text = ("Metal1 - Metal2\nArea Capacitance CAMET1/2 aF/µm² 54 68 82 A.aq\n"
            "Metal2 - Metal3\nArea Capacitance CAMET2/3 aF/µm² 54 68 A.aq\n"
            "Metal1 Layer Thickness TMET1 nm 420 A.ag\n")
    spec = {"path": "case.pdf", "2.17": stack._rows(text, "2.17", "Case", "case.pdf")}
    row = stack._spec_row(spec, "2.17", "CAMET1/2", "aF/µm²", ("min", "target", "max"))
    assert row["max"] == {"value": 82.0, "unit": "aF/µm²", "source": "Case, section 2.17, CAMET1/2"}
    with pytest.raises(StackError, match="cannot tell the columns"):
        stack._spec_row(spec, "2.17", "CAMET2/3", "aF/µm²")
    with pytest.raises(StackError, match="CAMET3/4 not found"):
        stack._spec_row(spec, "2.17", "CAMET3/4", "aF/µm²")
    with pytest.raises(StackError, match="is in nm, expected µm"):
        stack._spec_row(spec, "2.17", "TMET1", "µm")


def test_two_names_on_one_row():
    rows = stack._rows("Passivation Layers\nTPASS1\nTPASS2 nm 1500 400 A.ag Oxide layer SiN layer",
                       "2.16", "Case", "case.pdf")
    assert rows["TPASS1"]["target"]["value"] == 1500.0
    assert rows["TPASS2"]["target"]["value"] == 400.0


# --- Process specification values -------------------------------------------

def test_plate_rows_of_section_217(rule):
    pairs = {p["name"]: p for p in stack.plate_pairs(rule)}
    assert list(pairs) == list(stack.PLATE_PARAMETERS)
    assert (pairs["CAMET1SUB"]["upper"], pairs["CAMET1SUB"]["lower"]) == ("Metal1", "substrate")
    assert (pairs["CAMET1ACT"]["upper"], pairs["CAMET1ACT"]["lower"]) == ("Metal1", "Activ")
    # Listed lower layer first, then upper layer first
    assert (pairs["CAMET1/2"]["upper"], pairs["CAMET1/2"]["lower"]) == ("Metal2", "Metal1")
    assert (pairs["CATOPMET1"]["upper"], pairs["CATOPMET1"]["lower"]) == ("TopMetal1", "Metal5")
    assert [pairs["CAMET1SUB"][k] for k in ("min", "target", "max")] == [31, 37, 43]
    assert [pairs["CATOPMET2"][k] for k in ("min", "target", "max")] == [10, 13, 16]
    assert pairs["CAMET1/2"]["source"] == "SG13G2 Process Specification, section 2.17, CAMET1/2"


def test_section_213_per_conductor(rule):
    metal1 = rule["conductors"]["Metal1"]
    assert [metal1["sheet_resistance"][k]["value"] for k in ("min", "target", "max")] == [85, 110, 135]
    assert metal1["sheet_resistance"]["target"]["unit"] == "mΩ/sq"
    assert [metal1["width_delta"][k]["value"] for k in ("min", "target", "max")] == [-64, -24, 16]
    assert metal1["tc1"]["target"]["value"] == 3400
    # A page break splits TC1RSMET2's row; TC1RSTM2's name wraps over three lines
    assert rule["conductors"]["Metal2"]["tc1"]["target"]["value"] == 3500
    top = rule["conductors"]["TopMetal2"]
    assert top["tc1"]["target"] == {"value": 3800, "unit": "ppm/K",
                                    "source": "SG13G2 Process Specification, section 2.13, TC1RSTM2"}
    assert top["width_delta"]["target"]["value"] == -140
    assert top["minimum_width"]["value"] == 2.0


# --- Resolved stack ---------------------------------------------------------

def test_resolved_stack_matches_section_216(rule):
    assert stack.section_216_difference(rule) < 1e-9
    for comparison in rule["comparisons"]:
        if comparison["kind"] == "conductor":
            layer = comparison["layers"][0]
            assert rule["conductors"][layer]["thickness"]["value"] == comparison["process_spec"]["value"]
    # The ITF's cover has no oxide over TopMetal2, against TPASS1's 1.5 µm
    assert stack.section_216_difference(stack.build_stack(readings=ALL_ITF)) == pytest.approx(1.0)


@pytest.mark.parametrize("first, second", [("Metal2", "Metal3"), ("Metal3", "Metal2")])
def test_section_216_difference_takes_the_worst(rule, first, second):
    data = copy.deepcopy(rule)
    data["conductors"][first]["thickness"]["value"] *= 1.01
    data["conductors"][second]["thickness"]["value"] *= 1.03
    assert stack.section_216_difference(data) == pytest.approx(0.03)


def test_metal2_height_by_hand_under_both_tild1_readings(rule):
    # Activ 0.398 µm on the silicon surface, then TILD0 0.64, TMET1 0.42 and
    # TILD1 0.54 µm (section 2.16), or the ITF's 0.92 - 0.42 = 0.50 µm
    assert rule["conductors"]["Metal2"]["bottom"]["value"] == pytest.approx(0.398 + 0.64 + 0.42 + 0.54)
    itf = stack.build_stack(readings={"tild1": "itf"})
    assert itf["conductors"]["Metal2"]["bottom"]["value"] == pytest.approx(0.398 + 0.64 + 0.42 + 0.50)
    assert itf["conductors"]["TopMetal2"]["bottom"]["value"] == pytest.approx(
        rule["conductors"]["TopMetal2"]["bottom"]["value"] - 0.04)


def test_ground_plane_reading_moves_by_the_trench(rule):
    itf = stack.build_stack(readings={"ground_plane": "itf"})
    trench = itf["dielectrics"][0]
    assert trench["name"] == "Trench" and rule["dielectrics"][0]["name"] == "fox"
    assert trench["record"] == "sg13g2_typ.itf record 23 Trench"
    shift = trench["thickness"]["value"]
    assert shift == 0.4
    for layer in stack.CONDUCTORS:
        assert (itf["conductors"][layer]["bottom"]["value"]
                == pytest.approx(rule["conductors"][layer]["bottom"]["value"] + shift))


def test_readings_are_checked():
    with pytest.raises(StackError, match="unknown question 'nokit'"):
        stack.build_stack(readings={"nokit": "itf"})
    with pytest.raises(StackError, match="reading 'layout' is not one of"):
        stack.build_stack(readings={"tild1": "layout"})


def test_questions_found(rule):
    assert list(rule["readings"]) == ["ground_plane", "tild1", "topmetal2_cover", "tild0"]
    assert set(rule["readings"].values()) == {"process_spec"}
    raised = {c["parameter"]: c["question"] for c in rule["comparisons"] if c["question"]}
    assert raised == {"TILD0": "tild0", "TILD1": "tild1", "TPASS1": "topmetal2_cover", "TPASS2": "topmetal2_cover"}


@pytest.mark.parametrize("itf, raised", [(1.0199, False), (1.0201, True), (0.9801, False), (0.9799, True)])
def test_agreement_limit_both_ways(itf, raised):
    assert stack.disagrees(1.0, itf) is raised


def test_heights_are_continuous_and_cited(rule):
    below = 0.0
    for dielectric in rule["dielectrics"]:
        assert dielectric["bottom"]["value"] == pytest.approx(below)
        assert dielectric["top"]["value"] == pytest.approx(below + dielectric["thickness"]["value"])
        assert dielectric["top"]["source"].startswith("sum of sg13g2_typ.itf records")
        below = dielectric["top"]["value"]
    assert rule["dielectrics"][-1]["name"] == "air"


# --- Stack file -------------------------------------------------------------

def test_stack_file_round_trip(rule, tmp_path):
    path = tmp_path / "stack.json"
    stack.write_stack(rule, path)
    assert stack.load_stack(path) == json.loads(json.dumps(rule))


def test_value_without_source_fails(rule, tmp_path):
    data = copy.deepcopy(rule)
    del data["conductors"]["Metal2"]["thickness"]["source"]
    path = tmp_path / "stack.json"
    path.write_text(json.dumps(data))
    with pytest.raises(StackError, match=r"stack\.conductors\.Metal2\.thickness: value needs"):
        stack.load_stack(path)


def test_bare_number_fails(rule, tmp_path):
    data = copy.deepcopy(rule)
    data["dielectrics"][2]["er"] = 4.1
    path = tmp_path / "stack.json"
    path.write_text(json.dumps(data))
    with pytest.raises(StackError, match=r"stack\.dielectrics\[2\]\.er: number 4.1 without unit and source"):
        stack.load_stack(path)


def test_garbled_stack_file_fails(tmp_path):
    path = tmp_path / "stack.json"
    path.write_text('{"generator": "ogwire stack", ')
    with pytest.raises(StackError, match="not JSON"):
        stack.load_stack(path)


# --- Plates -----------------------------------------------------------------

def test_area_term_ignores_offset_and_logarithm():
    widths = [50e-6, 100e-6, 200e-6]
    values = [2.5e-5 * w + 3e-11 + 1e-11 * math.log(w) for w in widths]
    assert stack._area_term(widths, values) == pytest.approx(2.5e-5, rel=1e-9)


def test_plate_metal2_over_metal1_by_hand(rule):
    profile = stack.plate_profile(rule, "Metal2", "Metal1")
    assert profile.h == pytest.approx(0.54 * UM, abs=1e-15)
    assert profile.t == pytest.approx(0.49 * UM, abs=1e-15)
    assert profile.slabs[0][0] >= profile.h and profile.slabs[0][1] == 4.1
    assert profile.slabs[-1] == (math.inf, 1.0)

    area, error = stack.plate_capacitance(rule, "Metal2", "Metal1")
    assert area == pytest.approx(EPS0 * 4.1 / (0.54 * UM), rel=0.005)
    assert 0 <= error < 0.003


def test_plate_profile_over_substrate_is_the_line_profile(rule):
    assert stack.plate_profile(rule, "Metal1", "substrate") == stack.line_profile(rule, "Metal1")
    with pytest.raises(StackError, match="no conductor 'nokit'"):
        stack.plate_profile(rule, "nokit", "Metal1")
    with pytest.raises(StackError, match="is not above the plane"):
        stack.plate_profile(rule, "Metal1", "Metal2")
