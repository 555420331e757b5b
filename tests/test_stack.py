# ---------------------------------------------------------------------------
# tests/test_stack.py
# Stack assembly: readings, heights, stack file, profiles
# ---------------------------------------------------------------------------

import copy
import json
import math
import re
from pathlib import Path

import pytest

from ogwire.field import solver
import ogwire.kit
from ogwire.kit import itf, process_spec, resolution, stack
from ogwire.kit import StackError
from ogwire.units import EPS0, UM

CASES   = Path(__file__).parent / "cases"
ALL_ITF = {question: "itf" for question in ("ground_plane", "tild1", "topmetal2_cover", "ild0_nitride", "tild0")}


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
    with pytest.raises(StackError, match="ITF file not found"):
        itf.read_itf(tmp_path / "nokit.itf")
    with pytest.raises(StackError, match="process specification not found"):
        process_spec.read_process_spec(tmp_path / "nokit.pdf")


def test_missing_kit_file_names_its_path_and_variable(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    expected = (f"kit file missing: {tmp_path}/ihp-sg13g2/libs.tech/parasitics/itf/sg13g2_typ.itf "
                f"(PDK_ROOT={tmp_path}); set PDK_ROOT to the folder that holds ihp-sg13g2")
    with pytest.raises(StackError, match=re.escape(expected)):
        itf.default_itf()


@pytest.mark.parametrize("unset", ["delete", "empty"])
def test_pdk_root_unset_takes_the_default(tmp_path, monkeypatch, unset):
    if unset == "delete":
        monkeypatch.delenv("PDK_ROOT", raising=False)
    else:
        monkeypatch.setenv("PDK_ROOT", "")
    default = tmp_path / "pdk"
    monkeypatch.setattr(ogwire.kit, "PDK_ROOT_DEFAULT", str(default))
    expected = (f"kit file missing: {default}/ihp-sg13g2/libs.tech/parasitics/itf/sg13g2_typ.itf "
                f"(PDK_ROOT not set, default {default}); set PDK_ROOT")
    with pytest.raises(StackError, match=re.escape(expected)):
        itf.default_itf()

    path = default / "ihp-sg13g2" / itf.ITF_FILE
    path.parent.mkdir(parents=True)
    path.write_text("")
    assert itf.default_itf() == path


def test_pdk_root_default_is_the_makefiles():
    makefile = (Path(__file__).parent.parent / "Makefile").read_text()
    assert re.search(r"^export PDK_ROOT\s+\?= (\S+)$", makefile, re.M)[1] == ogwire.kit.PDK_ROOT_DEFAULT == "/opt/pdk"


# --- Kit named in PDK -------------------------------------------------------

def test_other_kit_is_refused(monkeypatch):
    monkeypatch.setenv("PDK", "nokit")
    expected = "PDK=nokit names a kit other than ihp-sg13g2, the only one read here; set PDK=ihp-sg13g2 or leave PDK unset"
    with pytest.raises(StackError, match=re.escape(expected)):
        itf.default_itf()
    with pytest.raises(StackError, match="PDK=nokit"):
        stack.build_stack()


@pytest.mark.parametrize("name", [None, "", "ihp-sg13g2"])
def test_our_kit_or_none_is_taken(monkeypatch, name):
    if name is None:
        monkeypatch.delenv("PDK", raising=False)
    else:
        monkeypatch.setenv("PDK", name)
    assert ogwire.kit.check_kit() == "ihp-sg13g2"
    assert itf.default_itf().as_posix().endswith("/ihp-sg13g2/" + itf.ITF_FILE)


def test_kit_name_is_matched_whole(monkeypatch):
    for name in ("ihp-sg13g2 ", "IHP-SG13G2", "ihp-sg13g2x"):
        monkeypatch.setenv("PDK", name)
        with pytest.raises(StackError, match=f"PDK={re.escape(name)} names a kit other than ihp-sg13g2"):
            ogwire.kit.check_kit()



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


# Section 2.13 of the SG13G2 Process Specification, read from the document:
# sheet resistance (mΩ/sq) and line width delta (nm) as min, target, max,
# and the first-order temperature coefficient (ppm/K)
SECTION_213 = {
    "Metal1":    ((85, 110, 135),   (-64, -24, 16),    3400),
    "Metal2":    ((73, 88, 103),    (-56, -16, 24),    3500),
    "Metal3":    ((73, 88, 103),    (-56, -16, 24),    3500),
    "Metal4":    ((73, 88, 103),    (-56, -16, 24),    3500),
    "Metal5":    ((73, 88, 103),    (-50, -20, 34),    3500),
    "TopMetal1": ((15, 18, 21),     (-300, -100, 100), 3700),
    "TopMetal2": ((7.5, 11, 14.5),  (-340, -140, 140), 3800),
}

# SG13G2 Layout Rules, read from the document: minimum width and spacing (µm)
# and the rule that gives them; the ITF's WMIN and SMIN beside them
LAYOUT_RULES = {
    "Metal1":    (0.16, 0.18, "section 5.16, rule M1",  0.16, 0.18),
    "Metal2":    (0.20, 0.21, "section 5.17, rule Mn",  0.2,  0.21),
    "Metal3":    (0.20, 0.21, "section 5.17, rule Mn",  0.2,  0.21),
    "Metal4":    (0.20, 0.21, "section 5.17, rule Mn",  0.2,  0.21),
    "Metal5":    (0.20, 0.21, "section 5.17, rule Mn",  0.2,  0.21),
    "TopMetal1": (1.64, 1.64, "section 5.22, rule TM1", 1.5,  1.5),
    "TopMetal2": (2.00, 2.00, "section 5.25, rule TM2", 2.0,  2.0),
}

COLUMNS = ("min", "target", "max")


@pytest.mark.parametrize("layer", sorted(SECTION_213))
def test_section_213_per_conductor(rule, layer):
    sheet, delta, tc1 = SECTION_213[layer]
    entry = rule["conductors"][layer]
    assert tuple(entry["sheet_resistance"][k]["value"] for k in COLUMNS) == sheet
    assert tuple(entry["width_delta"][k]["value"] for k in COLUMNS) == delta
    assert entry["tc1"]["target"]["value"] == tc1
    assert entry["sheet_resistance"]["target"]["unit"] == "mΩ/sq"
    assert entry["tc1"]["target"]["source"].startswith("SG13G2 Process Specification, section 2.13, TC1RS")
    assert entry["tc1_reference"]["value"] == 300.0
    assert entry["tc1_reference"]["source"] == "SG13G2 Process Specification, section 4, attachment A.af"


@pytest.mark.parametrize("layer", sorted(LAYOUT_RULES))
def test_widths_from_the_layout_rules(rule, layer):
    width, spacing, rule_name, itf_width, itf_spacing = LAYOUT_RULES[layer]
    entry = rule["conductors"][layer]
    assert entry["minimum_width"] == {"value": width, "unit": "µm",
                                      "source": f"SG13G2 Layout Rules, {rule_name}.a"}
    assert entry["minimum_spacing"] == {"value": spacing, "unit": "µm",
                                        "source": f"SG13G2 Layout Rules, {rule_name}.b"}
    assert entry["itf_minimum_width"]["value"] == itf_width
    assert entry["itf_minimum_spacing"]["value"] == itf_spacing
    assert entry["maximum_width"]["value"] == 30.0


# --- Resolved stack ---------------------------------------------------------

# Section 2.16 read from the document, in µm: TSTI 0.40, TMET1 0.42,
# TMET2 to TMET5 0.49, TTM1 2.0, TTM2 3.0, TILD0 0.64, TILD1 to TILD4 0.54,
# TILDTM1 0.85, TILTM2 2.8, TPASS1 1.5 and TPASS2 0.4; section 1.1 puts
# 50 nm of nitride at the bottom of ILD0. Activ sits level with the field
# oxide, so over the silicon surface:
#   Metal1     0.40 + 0.64                      =  1.04
#   Metal2     1.04 + 0.42 + 0.54               =  2.00
#   Metal3..5  each 0.49 + 0.54 higher          =  3.03, 4.06, 5.09
#   TopMetal1  5.09 + 0.49 + 0.85               =  6.43
#   TopMetal2  6.43 + 2.0 + 2.8                 = 11.23
THICKNESS = {"Metal1": 0.42, "Metal2": 0.49, "Metal3": 0.49, "Metal4": 0.49, "Metal5": 0.49,
             "TopMetal1": 2.0, "TopMetal2": 3.0}
BOTTOM    = {"Metal1": 1.04, "Metal2": 2.00, "Metal3": 3.03, "Metal4": 4.06, "Metal5": 5.09,
             "TopMetal1": 6.43, "TopMetal2": 11.23}

# Dielectric tops: field oxide, ILD0 nitride and oxide, the oxides to the
# TopMetal2 base, the two 1.5 µm oxide records, the 0.4 µm nitride, 5 µm air
TOPS = [("fox", 0.40), ("nitride", 0.45), ("dummyOx", 1.04), ("ox1", 2.00), ("ox2", 3.03),
        ("ox3", 4.06), ("ox4", 5.09), ("ox5", 6.43), ("oxTopMetal1", 11.23), ("oxTopMetal2", 12.73),
        ("oxTopMetal2", 15.73), ("nitTop", 16.13), ("air", 21.13)]


@pytest.mark.parametrize("layer", sorted(BOTTOM))
def test_conductors_by_hand(rule, layer):
    entry = rule["conductors"][layer]
    assert entry["thickness"]["value"] == pytest.approx(THICKNESS[layer], abs=1e-9)
    assert entry["bottom"]["value"] == pytest.approx(BOTTOM[layer], abs=1e-9)


def test_dielectric_tops_by_hand(rule):
    tops = [(d["name"], d["top"]["value"]) for d in rule["dielectrics"]]
    assert [name for name, _ in tops] == [name for name, _ in TOPS]
    assert [top for _, top in tops] == pytest.approx([top for _, top in TOPS], abs=1e-9)
    assert all(d["top"]["source"].startswith("sum of sg13g2_typ.itf records") for d in rule["dielectrics"])


def test_activ_and_ild0_from_section_11(rule):
    activ = rule["conductors"]["Activ"]
    assert activ["bottom"]["value"] == 0.0
    assert activ["thickness"]["value"] == pytest.approx(0.40, abs=1e-9)
    nitride = rule["dielectrics"][1]
    assert nitride["thickness"] == {"value": 0.05, "unit": "µm",
                                    "source": "SG13G2 Process Specification, section 1.1, ILD0 remark"}
    # The oxide over it is what TILD0 leaves: 0.64 - 0.05 = 0.59 µm
    assert rule["dielectrics"][2]["thickness"]["value"] == pytest.approx(0.59, abs=1e-9)


def test_metal2_height_by_hand_under_both_tild1_readings(rule):
    # TILD1 0.54 µm (section 2.16), or the ITF's 0.92 - 0.42 = 0.50 µm
    itf = stack.build_stack(readings={"tild1": "itf"})
    assert itf["conductors"]["Metal2"]["bottom"]["value"] == pytest.approx(0.40 + 0.64 + 0.42 + 0.50, abs=1e-9)
    assert itf["conductors"]["TopMetal2"]["bottom"]["value"] == pytest.approx(BOTTOM["TopMetal2"] - 0.04, abs=1e-9)


def test_ild0_nitride_under_the_itf_reading():
    # The ITF's 40 nm nitride leaves 0.60 µm of oxide under the same TILD0
    itf = stack.build_stack(readings={"ild0_nitride": "itf"})
    assert [d["thickness"]["value"] for d in itf["dielectrics"][1:3]] == pytest.approx([0.04, 0.60], abs=1e-9)
    assert itf["conductors"]["Metal1"]["bottom"]["value"] == pytest.approx(BOTTOM["Metal1"], abs=1e-9)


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
    assert list(rule["readings"]) == ["ground_plane", "tild1", "topmetal2_cover", "ild0_nitride", "tild0"]
    assert set(rule["readings"].values()) == {"process_spec"}
    raised = {c["parameter"]: c["question"] for c in rule["comparisons"] if c["question"]}
    assert raised == {"TILD0": "tild0", "TILD1": "tild1", "TPASS1": "topmetal2_cover", "TPASS2": "topmetal2_cover",
                      "ILD0 nitride": "ild0_nitride"}


@pytest.mark.parametrize("itf, raised", [(1.0199, False), (1.0201, True), (0.9801, False), (0.9799, True)])
def test_agreement_limit_both_ways(itf, raised):
    assert resolution.disagrees(1.0, itf) is raised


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


def test_missing_stack_file_says_how_to_make_it(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    expected = (f"stack file not found: {tmp_path}/build/stack.json; "
                "run `ogwire stack` from the project root to make it")
    with pytest.raises(StackError, match=re.escape(expected)):
        stack.load_stack(Path("build/stack.json"))


# --- Plates -----------------------------------------------------------------

def test_plate_metal2_over_metal1_by_hand(rule):
    profile = stack.plate_profile(rule, "Metal2", "Metal1")
    assert profile.h == pytest.approx(0.54 * UM, abs=1e-15)
    assert profile.t == pytest.approx(0.49 * UM, abs=1e-15)
    assert profile.slabs[0][0] >= profile.h and profile.slabs[0][1] == 4.1
    assert profile.slabs[-1] == (math.inf, 1.0)

    area, error, _ = solver.area_capacitance(profile.t, profile.h, profile.slabs)
    # The three-width fit reads 0.08% under the series plate, where a slope
    # between two widths reads 0.30% over it
    assert area == pytest.approx(EPS0 * 4.1 / (0.54 * UM), rel=0.0015)
    assert 0 <= error < 0.003


def test_metal1_over_substrate_by_hand(rule):
    # Field oxide 0.40 µm (er 3.95), ILD0 nitride 0.05 µm (6.5), then oxide (4.1)
    profile = stack.plate_profile(rule, "Metal1", "substrate")
    assert profile.h == pytest.approx(1.04 * UM, abs=1e-15)
    assert profile.t == pytest.approx(0.42 * UM, abs=1e-15)
    assert [top for top, _ in profile.slabs[:3]] == pytest.approx([0.40 * UM, 0.45 * UM, 1.04 * UM], abs=1e-15)
    assert [er for _, er in profile.slabs[:3]] == [3.95, 6.5, 4.1]


def test_plate_profile_checks_its_layers(rule):
    with pytest.raises(StackError, match="no conductor 'nokit'"):
        stack.plate_profile(rule, "nokit", "Metal1")
    with pytest.raises(StackError, match="is not above the plane"):
        stack.plate_profile(rule, "Metal1", "Metal2")


# --- Expected stack file ----------------------------------------------------

def _without_paths(data):
    data = copy.deepcopy(data)
    for source in data["sources"].values():
        del source["path"]
    return json.dumps(data, indent=2, ensure_ascii=False)


def test_stack_file_as_expected(rule, tmp_path):
    # The expected file is build/stack.json as `ogwire stack` wrote it, copied
    # to tests/cases; only the kit paths, which follow PDK_ROOT, are left out.
    # A change to any value or citation must renew it in the same commit.
    path = tmp_path / "stack.json"
    stack.write_stack(rule, path)
    expected = json.loads((CASES / "stack.expected.json").read_text())
    assert _without_paths(stack.load_stack(path)) == _without_paths(expected)


def test_ild0_that_does_not_add_up_to_tild0_fails(monkeypatch):
    real = process_spec.read_process_spec

    def thicker(path):
        spec = real(path)
        spec["1.1"]["ILD0"]["nitride"]["value"] = 51.0
        return spec

    monkeypatch.setattr(stack, "read_process_spec", thicker)
    with pytest.raises(StackError, match="do not add up to TILD0"):
        stack.build_stack()
