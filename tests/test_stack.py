# ---------------------------------------------------------------------------
# tests/test_stack.py
# Stack assembly: readings, heights, stack file, profiles
# ---------------------------------------------------------------------------

import copy
import json
import math

import pytest

from ogwire import itf, process_spec, resolution, solver, stack
from ogwire.bench.stack import section_216_difference
from ogwire.kit import StackError
from ogwire.units import EPS0, UM

ALL_ITF = {question: "itf" for question in ("ground_plane", "tild1", "topmetal2_cover", "tild0")}


@pytest.fixture(scope="module")
def rule():
    return stack.build_stack()


# --- Stack -----------------------------------------------------------------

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


# --- Missing kit files ------------------------------------------------------

def test_missing_kit_files_fail(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(StackError, match="kit file missing"):
        itf.default_itf()
    with pytest.raises(StackError, match="kit file missing"):
        process_spec.default_process_spec()
    with pytest.raises(StackError, match="kit file missing"):
        stack.build_stack()
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(StackError, match="PDK_ROOT is not set"):
        itf.default_itf()
    with pytest.raises(StackError, match="ITF file not found"):
        itf.read_itf(tmp_path / "nokit.itf")
    with pytest.raises(StackError, match="process specification not found"):
        process_spec.read_process_spec(tmp_path / "nokit.pdf")



# --- Process specification values -------------------------------------------

def test_plate_rows_of_section_217(rule):
    pairs = {p["name"]: p for p in stack.plate_pairs(rule)}
    assert list(pairs) == list(process_spec.PLATE_PARAMETERS)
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
    assert section_216_difference(rule) < 1e-9
    for comparison in rule["comparisons"]:
        if comparison["kind"] == "conductor":
            layer = comparison["layers"][0]
            assert rule["conductors"][layer]["thickness"]["value"] == comparison["process_spec"]["value"]
    # The ITF's cover has no oxide over TopMetal2, against TPASS1's 1.5 µm
    assert section_216_difference(stack.build_stack(readings=ALL_ITF)) == pytest.approx(1.0)


@pytest.mark.parametrize("first, second", [("Metal2", "Metal3"), ("Metal3", "Metal2")])
def test_section_216_difference_takes_the_worst(rule, first, second):
    data = copy.deepcopy(rule)
    data["conductors"][first]["thickness"]["value"] *= 1.01
    data["conductors"][second]["thickness"]["value"] *= 1.03
    assert section_216_difference(data) == pytest.approx(0.03)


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
    assert resolution.disagrees(1.0, itf) is raised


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

def test_plate_metal2_over_metal1_by_hand(rule):
    profile = stack.plate_profile(rule, "Metal2", "Metal1")
    assert profile.h == pytest.approx(0.54 * UM, abs=1e-15)
    assert profile.t == pytest.approx(0.49 * UM, abs=1e-15)
    assert profile.slabs[0][0] >= profile.h and profile.slabs[0][1] == 4.1
    assert profile.slabs[-1] == (math.inf, 1.0)

    area, error = solver.area_capacitance(profile.t, profile.h, profile.slabs)
    assert area == pytest.approx(EPS0 * 4.1 / (0.54 * UM), rel=0.005)
    assert 0 <= error < 0.003


def test_plate_profile_over_substrate_is_the_line_profile(rule):
    assert stack.plate_profile(rule, "Metal1", "substrate") == stack.line_profile(rule, "Metal1")
    with pytest.raises(StackError, match="no conductor 'nokit'"):
        stack.plate_profile(rule, "nokit", "Metal1")
    with pytest.raises(StackError, match="is not above the plane"):
        stack.plate_profile(rule, "Metal1", "Metal2")
