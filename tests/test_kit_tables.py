# ---------------------------------------------------------------------------
# tests/test_kit_tables.py
# Kit capacitance tables: LEF, Magic and OpenRCX readers
# ---------------------------------------------------------------------------

import pytest

from ogwire.kit import kit_tables
from ogwire.kit import StackError, kit_file
from ogwire.kit.kit_tables import KitTableError

CONDUCTORS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2")


@pytest.fixture(scope="module")
def lef_text():
    return kit_file(kit_tables.LEF_FILE).read_text()


@pytest.fixture(scope="module")
def magic_text():
    return kit_file(kit_tables.MAGIC_FILE).read_text()


@pytest.fixture(scope="module")
def tech_text():
    return kit_file(kit_tables.MAGIC_TECH).read_text()


@pytest.fixture(scope="module")
def rcx_text():
    return kit_tables.flow_file(kit_tables.RCX_FILE).read_text()


def line_of(text, fragment):
    return text[:text.index(fragment)].count("\n") + 1


def garbled(tmp_path, name, text, old, new):
    """Write text with its first old replaced by new; return (path, line of old)."""
    assert old in text
    path = tmp_path / name
    path.write_text(text.replace(old, new, 1))
    return path, line_of(text, old)


def rcx_case(metal1_rows, before=""):
    """OpenRCX rules with one OVER 0 table per metal, Metal 1 holding metal1_rows."""
    tables = [before] if before else []
    for metal in range(1, 8):
        rows = metal1_rows if metal == 1 else ["1.0 0 1e-05 0.001"]
        tables.append(f"Metal {metal} OVER 0\nDIST count {len(rows)} width 0.5\n" + "".join(r + "\n" for r in rows)
                      + "END DIST\n")
    return "Extraction Rules for OpenRCX\n\nDensityModel 0\n\n" + "\n".join(tables) + "\nEND DensityModel 0\n"


# --- Kit files --------------------------------------------------------------

def test_lef_metal1_at_its_width():
    lines = kit_tables.technology_lef()
    assert tuple(lines) == CONDUCTORS
    metal1 = lines["Metal1"]
    assert metal1.width_um == 0.16
    assert metal1.capacitance(0.16) == pytest.approx(34.9 * 0.16 + 2 * 31.6)
    assert metal1.capacitance(1.0) == pytest.approx(34.9 * 1.0 + 2 * 31.6)
    assert metal1.citation == "sg13g2_tech.lef LAYER Metal1 CPERSQDIST EDGECAPACITANCE"


def test_magic_topmetal1_in_nominal_and_corner_variants():
    nominal = kit_tables.magic_extraction()
    assert tuple(nominal) == CONDUCTORS
    assert nominal["TopMetal1"].capacitance(1.64) == pytest.approx(5.649 * 1.64 + 2 * 37.383)
    assert nominal["TopMetal1"].citation == "ihp-sg13g2-extract.tech variants () metal6 defaultareacap defaultperimeter"
    assert nominal["Metal1"].capacitance(0.16) == pytest.approx(35.015 * 0.16 + 2 * 39.585)

    high = kit_tables.magic_extraction(variant="hrhc")
    assert high["TopMetal1"].capacitance(1.64) == pytest.approx(6.170 * 1.64 + 2 * 40.652)
    low = kit_tables.magic_extraction(variant="lrlc")
    assert low["TopMetal1"].capacitance(1.64) == pytest.approx(5.119 * 1.64 + 2 * 34.096)


def test_magic_layers_follow_the_lef_section_of_the_tech_file(tmp_path, tech_text):
    swapped = tech_text.replace("routing m6\tTopMetal1", "routing m6\tTopMetal2", 1)
    path, _ = garbled(tmp_path, "swapped.tech", swapped, "routing m7\tTopMetal2", "routing m7\tTopMetal1")
    lines = kit_tables.magic_extraction(tech_path=path)
    assert lines["TopMetal1"].capacitance(1.64) == pytest.approx(3.233 * 1.64 + 2 * 31.175)
    assert lines["TopMetal2"].capacitance(2.0) == pytest.approx(5.649 * 2.0 + 2 * 37.383)


def test_openrcx_metal1_widest_row():
    lines = kit_tables.openrcx_rules()
    assert tuple(lines) == CONDUCTORS
    metal1 = lines["Metal1"]
    assert metal1.width_um == 0.16
    assert metal1.capacitance(0.16) == pytest.approx(2 * 42.8488 + 0.0)
    assert metal1.citation == "IHP_rcx_patterns.rules Metal 1 OVER 0 width 0.16 row 2.16"
    assert lines["TopMetal1"].citation == "IHP_rcx_patterns.rules Metal 6 OVER 0 width 1.64 row 19.68"
    assert lines["TopMetal2"].capacitance(2) == pytest.approx(2 * 30.7541 + 0.0)


def test_lef_routing_widths_and_directions():
    layers = kit_tables.routing_layers()
    assert tuple(layers) == CONDUCTORS
    assert [(layer.width_um, layer.direction) for layer in layers.values()] == [
        (0.16, "HORIZONTAL"), (0.20, "VERTICAL"), (0.20, "HORIZONTAL"), (0.20, "VERTICAL"),
        (0.20, "HORIZONTAL"), (1.64, "VERTICAL"), (2.0, "HORIZONTAL")]
    assert layers["TopMetal1"].citation == "sg13g2_tech.lef LAYER TopMetal1 WIDTH"


def test_lef_cut_layers_between_routing_layers():
    # Cont lies between GatPoly and Metal1, so it is no via of the routing stack
    assert kit_tables.cut_layers() == {
        "Via1": ("Metal1", "Metal2"), "Via2": ("Metal2", "Metal3"), "Via3": ("Metal3", "Metal4"),
        "Via4": ("Metal4", "Metal5"), "TopVia1": ("Metal5", "TopMetal1"), "TopVia2": ("TopMetal1", "TopMetal2")}


@pytest.mark.parametrize("old, new, message", [
    ("  DIRECTION\tVERTICAL ;\n", "", r":113: LAYER Metal2 has no DIRECTION"),
    ("DIRECTION\tVERTICAL ;", "DIRECTION\tDIAGONAL ;", r":LINE: LAYER Metal2 DIRECTION DIAGONAL is neither"),
    ("WIDTH\t\t0.20 ;", "WIDTH\t\t0.2O ;", r":LINE: LAYER Metal2 WIDTH '0.2O' is not a number"),
    ("  WIDTH\t\t0.20 ;\n", "", r":113: LAYER Metal2 has no WIDTH"),
], ids=["no_direction", "diagonal", "non_numeric_width", "no_width"])
def test_garbled_lef_routing_fails(tmp_path, lef_text, old, new, message):
    path, line = garbled(tmp_path, "garbled.lef", lef_text, old, new)
    with pytest.raises(KitTableError, match="garbled.lef" + message.replace("LINE", str(line))):
        kit_tables.routing_layers(path)


def test_lef_cut_without_its_type_is_no_via(tmp_path, lef_text):
    path, _ = garbled(tmp_path, "untyped.lef", lef_text, "LAYER Via3\n  TYPE\tCUT ;", "LAYER Via3\n")
    assert "Via3" not in kit_tables.cut_layers(path)
    assert kit_tables.cut_layers(path)["Via4"] == ("Metal4", "Metal5")


# --- Widths -----------------------------------------------------------------

@pytest.mark.parametrize("width", [0.165, 0.155])
def test_openrcx_refuses_another_width(width):
    metal1 = kit_tables.openrcx_rules()["Metal1"]
    with pytest.raises(ValueError, match=r"only at its table width 0.16 µm"):
        metal1.capacitance(width)


@pytest.mark.parametrize("width", [0.0, -0.16, float("nan"), float("inf"), True])
def test_width_must_be_finite_and_above_zero(width):
    metal1 = kit_tables.technology_lef()["Metal1"]
    with pytest.raises(ValueError, match="must be finite and above zero"):
        metal1.capacitance(width)
    assert metal1.capacitance(1e-3) == pytest.approx(34.9 * 1e-3 + 2 * 31.6)


# --- Widest spacing ---------------------------------------------------------

@pytest.mark.parametrize("rows", [
    ["2.0 2e-06 3e-05 0.001", "0.5 1e-05 4e-05 0.001", "1.0 0 5e-05 0.001"],
    ["0.5 1e-05 4e-05 0.001", "1.0 0 5e-05 0.001", "2.0 2e-06 3e-05 0.001"],
], ids=["largest_first", "largest_last"])
def test_openrcx_takes_the_largest_separation(tmp_path, rows):
    path = tmp_path / "case.rules"
    path.write_text(rcx_case(rows))
    metal1 = kit_tables.openrcx_rules(path)["Metal1"]
    assert metal1.capacitance(0.5) == pytest.approx(2 * 30.0 + 2.0)
    assert metal1.citation == "case.rules Metal 1 OVER 0 width 0.5 row 2.0"


def test_openrcx_reads_only_the_table_with_nothing_above(tmp_path):
    others = ("Metal 1 RESOVER 0\nDIST count 1 width 0.5\n3.0 0 9e-05 0.001\nEND DIST\n\n"
              "Metal 1 OVER 0 UNDER 2\nDIST count 1 width 0.5\n3.0 0 8e-05 0.001\nEND DIST\n")
    path = tmp_path / "case.rules"
    path.write_text(rcx_case(["2.0 0 3e-05 0.001"], before=others))
    assert kit_tables.openrcx_rules(path)["Metal1"].capacitance(0.5) == pytest.approx(2 * 30.0)


def test_openrcx_refuses_a_repeated_largest_separation(tmp_path):
    path = tmp_path / "case.rules"
    path.write_text(rcx_case(["1.0 0 5e-05 0.001", "1.0 0 4e-05 0.001", "2.0 0 3e-05 0.001"]))
    assert kit_tables.openrcx_rules(path)["Metal1"].capacitance(0.5) == pytest.approx(2 * 30.0)

    path.write_text(rcx_case(["2.0 0 5e-05 0.001", "1.0 0 4e-05 0.001", "2.0 0 3e-05 0.001"]))
    with pytest.raises(KitTableError, match=r"case.rules:9: Metal 1 OVER 0 repeats its largest separation 2.0"):
        kit_tables.openrcx_rules(path)


def test_openrcx_refuses_an_empty_table(tmp_path):
    path = tmp_path / "case.rules"
    path.write_text(rcx_case([]))
    with pytest.raises(KitTableError, match=r"case.rules:6: Metal 1 OVER 0 has no rows"):
        kit_tables.openrcx_rules(path)


# --- Garbled technology LEF -------------------------------------------------

@pytest.mark.parametrize("old, new, message", [
    ("EDGECAPACITANCE  3.16E-05", "EDGECAPACITANCE  3.16E-O5",
     r":LINE: LAYER Metal1 EDGECAPACITANCE '3.16E-O5' is not a number"),
    ("EDGECAPACITANCE  3.16E-05", "EDGECAPACITANCE  -1E-09",
     r":LINE: LAYER Metal1 EDGECAPACITANCE -1E-09 must be finite and zero or more"),
    ("WIDTH\t\t0.16 ;", "WIDTH\t\t0 ;",
     r":LINE: LAYER Metal1 WIDTH 0 must be finite and above zero"),
    ("  CAPACITANCE  CPERSQDIST 1.20E-05 ;\n", "",
     r":155: LAYER Metal3 has no CAPACITANCE CPERSQDIST"),
    ("CAPACITANCE  CPERSQDIST 3.49E-05 ;", "CAPACITANCE  3.49E-05 ;",
     r":LINE: LAYER Metal1: cannot read 'CAPACITANCE 3.49E-05 ;'"),
    ("EDGECAPACITANCE  3.16E-05 ;", "EDGECAPACITANCE  3.16E-05 ;\n  EDGECAPACITANCE  3.16E-05 ;",
     r":96: LAYER Metal1: EDGECAPACITANCE given twice"),
    ("DCCURRENTDENSITY AVERAGE 1 ;", "DCCURRENTDENSITY AVERAGE 1",
     r":LINE: LAYER Metal1: statement not ended by ';'"),
    ("END Metal1\n", "",
     r":70: LAYER Metal1 is not closed by END Metal1"),
    ("LAYER Via1\n", "LAYER Metal2\n  TYPE ROUTING ;\nEND Metal2\n\nLAYER Via1\n",
     r":117: LAYER Metal2 given twice"),
    ("  TYPE\t\tROUTING ;\n  DIRECTION\tHORIZONTAL ;\n  PITCH\t\t4 ;", "  TYPE\t\tMASTERSLICE ;",
     r": no routing LAYER TopMetal2"),
], ids=["non_numeric", "negative", "zero_width", "missing_field", "unreadable", "twice", "unended",
        "unclosed", "layer_twice", "not_routing"])
def test_garbled_lef_fails(tmp_path, lef_text, old, new, message):
    path, line = garbled(tmp_path, "garbled.lef", lef_text, old, new)
    with pytest.raises(KitTableError, match="garbled.lef" + message.replace("LINE", str(line))):
        kit_tables.technology_lef(path)


def test_lef_edge_capacitance_of_zero_is_read(tmp_path, lef_text):
    path, _ = garbled(tmp_path, "zero.lef", lef_text, "EDGECAPACITANCE  3.16E-05", "EDGECAPACITANCE  0")
    assert kit_tables.technology_lef(path)["Metal1"].capacitance(0.16) == pytest.approx(34.9 * 0.16)


def test_lef_without_a_conductor_fails(tmp_path, lef_text):
    block = lef_text[lef_text.index("LAYER TopMetal2\n"):lef_text.index("END TopMetal2\n") + len("END TopMetal2\n")]
    path, _ = garbled(tmp_path, "missing.lef", lef_text, block, "")
    with pytest.raises(KitTableError, match=r"missing.lef: no routing LAYER TopMetal2"):
        kit_tables.technology_lef(path)
    with pytest.raises(KitTableError, match=r"missing.lef: no routing LAYER TopMetal2"):
        kit_tables.openrcx_rules(lef_path=path)


@pytest.mark.parametrize("end, message", [
    ("LAYER TopMetal1\n  TYPE\t\tROUTING ;\n", r"cut.lef:278: LAYER TopMetal1 is not closed by END TopMetal1"),
    ("END TopMetal2\n", r"cut.lef: no END LIBRARY; the file is cut short"),
], ids=["inside_a_layer", "before_end_library"])
def test_truncated_lef_fails(tmp_path, lef_text, end, message):
    path = tmp_path / "cut.lef"
    path.write_text(lef_text[:lef_text.index(end) + len(end)])
    with pytest.raises(KitTableError, match=message):
        kit_tables.technology_lef(path)


# --- Garbled Magic rules ----------------------------------------------------

@pytest.mark.parametrize("old, new, message", [
    (" defaultareacap     allm7 metal7 3.233\n", "",
     r"garbled.tech: no defaultareacap for metal7 \(TopMetal2\) in variant \(\)"),
    (" defaultperimeter   allm7 metal7 31.175\n", "",
     r"garbled.tech: no defaultperimeter for metal7 \(TopMetal2\) in variant \(\)"),
    ("allm1 metal1 35.015", "allm1 metal1 35.O15",
     r"garbled.tech:LINE: defaultareacap metal1 '35.O15' is not a number"),
    ("allm1 metal1 35.015", "allm1 metal1 35.015 2",
     r"garbled.tech:LINE: cannot read 'defaultareacap allm1 metal1 35.015 2'"),
    (" defaultperimeter   allm1 metal1 39.585\n", " defaultperimeter   allm1 metal1 39.585\n defaultperimeter m1 metal1 1\n",
     r"garbled.tech:215: defaultperimeter for metal1 given twice in variant \(\), first at line 214"),
    ("variants (hrhc),(lrhc)", "variants (hrhc),lrhc",
     r"garbled.tech:LINE: cannot read variant 'lrhc'"),
    (" cscale 1\n", "",
     r"garbled.tech:24: style ngspice has no 'cscale 1'"),
    (" cscale 1\n", " cscale 10\n",
     r"garbled.tech:LINE: 'cscale 10'; reads only 'cscale 1'"),
    ("units\tmicrons", "units\tlambda",
     r"garbled.tech:LINE: 'units lambda'; reads only 'units microns'"),
    (" cscale 1\n", " cscale 1\n style other\n",
     r"garbled.tech: 2 extraction styles; reads a file with exactly one"),
], ids=["no_area", "no_perimeter", "non_numeric", "unreadable", "twice", "variant_list", "no_cscale",
        "cscale", "units", "two_styles"])
def test_garbled_magic_fails(tmp_path, magic_text, old, new, message):
    path, line = garbled(tmp_path, "garbled.tech", magic_text, old, new)
    with pytest.raises(KitTableError, match=message.replace("LINE", str(line))):
        kit_tables.magic_extraction(path)


def test_truncated_magic_fails(tmp_path, magic_text):
    path = tmp_path / "cut.tech"
    path.write_text(magic_text[:magic_text.index("# Parasitic capacitance values for maximum corner")])
    with pytest.raises(KitTableError, match=r"cut.tech:23: section extract is not closed by end"):
        kit_tables.magic_extraction(path)


@pytest.mark.parametrize("variant, message", [
    ("typical", r"ihp-sg13g2-extract.tech:24: style ngspice has no variant \(typical\), only \(\), \(lvs\)"),
    ("lvs", r"ihp-sg13g2-extract.tech: no defaultareacap for metal1 \(Metal1\) in variant \(lvs\)"),
], ids=["unknown", "lvs"])
def test_magic_variant_without_metals_fails(variant, message):
    with pytest.raises(KitTableError, match=message):
        kit_tables.magic_extraction(variant=variant)


@pytest.mark.parametrize("old, new, message", [
    ("routing m7\tTopMetal2\n", "",
     r"garbled.tech: the lef section routes no type as TopMetal2"),
    ("routing m7\tTopMetal2", "routing m8\tTopMetal2",
     r"garbled.tech:LINE: routing type m8 is not in the types section"),
    ("routing m7\tTopMetal2", "routing m7\tTopMetal2\nrouting met6\tTopMetal2",
     r"garbled.tech:662: plane metal6 routes as TopMetal1 and TopMetal2"),
    ("  metal7 metal7,m7,met7", "  metal7 metal7, m7,met7",
     r"garbled.tech:LINE: cannot read type 'metal7 metal7, m7,met7'"),
    ("\nlef\n", "\nleft\n",
     r"garbled.tech: no lef section"),
], ids=["no_routing", "unknown_type", "two_names", "types_line", "no_lef_section"])
def test_garbled_magic_tech_fails(tmp_path, tech_text, old, new, message):
    path, line = garbled(tmp_path, "garbled.tech", tech_text, old, new)
    with pytest.raises(KitTableError, match=message.replace("LINE", str(line))):
        kit_tables.magic_extraction(tech_path=path)


# --- Garbled OpenRCX rules --------------------------------------------------

@pytest.mark.parametrize("old, new, message", [
    ("Metal 1 OVER 0\nDIST count 12", "Metal 1 OVER 0\nDIST count 11",
     r":76: DIST count 11 but 12 rows"),
    ("Metal 1 OVER 0\nDIST count 12", "Metal 1 OVER 0\nDIST count 13",
     r":76: DIST count 13 but 12 rows"),
    ("1.8 0 4.28488e-05 0.00034375", "1.8 0 4.28488e-05",
     r":LINE: row '1.8 0 4.28488e-05' is not 4 numbers"),
    ("1.8 0 4.28488e-05 0.00034375", "1.8 0 4.28488e-O5 0.00034375",
     r":LINE: fringe '4.28488e-O5' is not a number"),
    ("1.8 0 4.28488e-05 0.00034375", "1.8 -1e-09 4.28488e-05 0.00034375",
     r":LINE: coupling -1e-09 must be finite and zero or more"),
    ("1.8 0 4.28488e-05 0.00034375", "1.8 0 inf 0.00034375",
     r":LINE: fringe inf must be finite and zero or more"),
    ("Metal 7 OVER 0\n", "Metal 7 OVER 9\n",
     r": no 'Metal 7 OVER 0' table \(TopMetal2\)"),
    ("Metal 2 OVER 0\n", "Metal 1 OVER 0\n",
     r":339: Metal 1 OVER 0 given twice, first at line 76"),
    ("Metal 1 OVER 0\n", "",
     r":75: DIST table without a 'Metal N' context line before it"),
    ("DIST count 12 width 0.16", "DIST count twelve width 0.16",
     r":LINE: cannot read 'DIST count twelve width 0.16'"),
    ("Metal 1 OVER 0\nDIST count 12 width 0.16", "Metal 1 OVER 0\nDIST count 12 width 0",
     r":76: width 0 must be finite and above zero"),
    ("DensityModel 0\n", "Density 0\n",
     r":14: DIST table outside a DensityModel"),
], ids=["count_low", "count_high", "three_numbers", "non_numeric", "negative", "infinite", "no_over_0", "twice",
        "no_context", "dist_line", "zero_width", "no_model"])
def test_garbled_openrcx_fails(tmp_path, rcx_text, old, new, message):
    path, line = garbled(tmp_path, "garbled.rules", rcx_text, old, new)
    with pytest.raises(KitTableError, match="garbled.rules" + message.replace("LINE", str(line))):
        kit_tables.openrcx_rules(path)


@pytest.mark.parametrize("end, message", [
    ("Metal 7 OVER 0\nDIST count 12 width 2\n2 8.1604e-05 7.24629e-06 2.75e-06\n",
     r"cut.rules:2151: DIST table is not closed by END DIST"),
    ("Metal 7 DIAGUNDER\n", r"cut.rules:8: DensityModel is not closed by END DensityModel"),
], ids=["inside_a_table", "before_model_end"])
def test_truncated_openrcx_fails(tmp_path, rcx_text, end, message):
    path = tmp_path / "cut.rules"
    path.write_text(rcx_text[:rcx_text.index(end) + len(end)])
    with pytest.raises(KitTableError, match=message):
        kit_tables.openrcx_rules(path)


# --- Environment ------------------------------------------------------------

def test_flow_home_unset_or_wrong_fails(monkeypatch, tmp_path):
    monkeypatch.delenv("FLOW_HOME", raising=False)
    monkeypatch.setattr(kit_tables, "FLOW_HOME_DEFAULT", str(tmp_path / "flow"))
    with pytest.raises(StackError, match=rf"flow platform file missing: {tmp_path}/flow/platforms/ihp-sg13g2/"
                                         rf"IHP_rcx_patterns.rules \(FLOW_HOME not set, default {tmp_path}/flow\); "
                                         r"set FLOW_HOME"):
        kit_tables.openrcx_rules()
    monkeypatch.setenv("FLOW_HOME", str(tmp_path))
    with pytest.raises(StackError, match=rf"flow platform file missing: {tmp_path}/platforms/ihp-sg13g2/"
                                         rf"IHP_rcx_patterns.rules \(FLOW_HOME={tmp_path}\)"):
        kit_tables.openrcx_rules()


def test_pdk_root_unset_or_file_missing_fails(monkeypatch, tmp_path):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    monkeypatch.setattr("ogwire.kit.PDK_ROOT_DEFAULT", str(tmp_path))
    with pytest.raises(StackError, match=rf"kit file missing: {tmp_path}/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/"
                                         rf"sg13g2_tech.lef \(PDK_ROOT not set, default {tmp_path}\); set PDK_ROOT"):
        kit_tables.technology_lef()
    with pytest.raises(StackError, match=rf"kit file missing: {tmp_path}/ihp-sg13g2/libs.tech/magic"):
        kit_tables.magic_extraction()
    with pytest.raises(StackError, match=r"OpenRCX rules not found: .*nokit.rules"):
        kit_tables.openrcx_rules(tmp_path / "nokit.rules")


@pytest.mark.parametrize("unset", ["delete", "empty"])
def test_flow_home_unset_takes_the_default(monkeypatch, tmp_path, unset):
    if unset == "delete":
        monkeypatch.delenv("FLOW_HOME", raising=False)
    else:
        monkeypatch.setenv("FLOW_HOME", "")
    monkeypatch.setattr(kit_tables, "FLOW_HOME_DEFAULT", str(tmp_path))
    path = tmp_path / kit_tables.RCX_FILE
    path.parent.mkdir(parents=True)
    path.write_text("")
    assert kit_tables.flow_file(kit_tables.RCX_FILE) == path


def test_flow_home_default_is_the_makefiles():
    import re
    from pathlib import Path

    makefile = (Path(__file__).parent.parent / "Makefile").read_text()
    assert re.search(r"^export FLOW_HOME\s+\?= (\S+)$", makefile, re.M)[1] == kit_tables.FLOW_HOME_DEFAULT == "/opt/orfs/flow"


def test_other_kit_is_refused_for_kit_and_flow_files(monkeypatch):
    monkeypatch.setenv("PDK", "nokit")
    with pytest.raises(StackError, match="PDK=nokit names a kit other than ihp-sg13g2"):
        kit_tables.technology_lef()
    with pytest.raises(StackError, match="PDK=nokit names a kit other than ihp-sg13g2"):
        kit_tables.flow_file(kit_tables.RCX_FILE)
