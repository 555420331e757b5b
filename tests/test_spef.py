# ---------------------------------------------------------------------------
# tests/test_spef.py
# SPEF writer and reader, two-cell netlist, hand values
# ---------------------------------------------------------------------------

import dataclasses
import re
from pathlib import Path

import pytest

from ogwire import nets
from ogwire.models import model, sample, spef
from ogwire.units import UM, to_af_per_um

ROOT      = Path(__file__).parent.parent
COMMITTED = ROOT / "models" / "layers.json"
NO_C_UNIT = ROOT / "tests" / "cases" / "spef_no_c_unit.spef"
SCALED    = ROOT / "tests" / "cases" / "spef_scaled_units.spef"
FF        = 1e-15    # F; pytest.approx holds 1e-12 absolute unless told, so values in F are compared in fF
CASE_ORIGIN = ("Test case: metal2_2mm at typ in 4 sections as spef.format_spef writes it, its capacitance "
               "unit line then removed by tests/test_spef.py, which renews it when run as a script")


def _ladder(models, sample_nets, corners, name="metal2_2mm", corner="typ", sections=4):
    return sample.ladder(models, sample_nets[name], corners[corner], sections)


def _written(tmp_path, text, name="case.spef"):
    path = tmp_path / name
    path.write_text(text, encoding="utf-8")
    return path


def _entries(text, section):
    """Values of the *CAP or *RES entries, in file order."""
    block = text.split(section + "\n", 1)[1].split("\n\n", 1)[0]
    return [float(line.split()[-1]) for line in block.splitlines()]


def _no_c_unit_case(models):
    ladder = _ladder(models, {net.name: net for net in nets.read_nets(driver="sg13g2_buf_4")},
                     {corner.name: corner for corner in nets.read_corners()})
    return spef.format_spef(ladder, CASE_ORIGIN).replace("*C_UNIT 1 FF\n", "")


def _without_date(text):
    return re.sub(r"^\*DATE .*$", "", text, flags=re.M)


# --- Hand values ------------------------------------------------------------

def test_metal2_2mm_typical_against_hand(tmp_path, models, sample_nets, corners):
    ladder = _ladder(models, sample_nets, corners, sections=20)
    path = spef.write([ladder], tmp_path, "test")[0]
    assert path == tmp_path / "sg13g2_buf_4" / "metal2_2mm_typ.spef"
    read = spef.read_spef(path)

    # R: RSMET2 0.088 Ω/sq with TC1 3500 ppm/K from T0 = 300 K (26.85 °C), at
    # 25 °C 0.088 x (1 - 0.0035 x 1.85) = 0.087430 Ω/sq; drawn 0.200 µm plus
    # dW -0.016 µm is 0.184 µm, so 2000 µm is 10 869.6 squares and 950.33 Ω
    hand_resistance = 0.088 * (1 + 3500e-6 * (25 - 26.85)) * 2000 / (0.200 - 0.016)
    assert hand_resistance == pytest.approx(950.33, rel=1e-5)
    assert read.resistance == pytest.approx(hand_resistance, rel=1e-6)

    # C: the Metal2 model at W + dW = 0.184 µm gives 72.353 aF/µm; over
    # 2000 µm that is 144 706 aF, or 144.706 fF
    per_length = to_af_per_um(model.capacitance(models["Metal2"], 0.184 * UM))
    assert per_length == pytest.approx(72.353, rel=1e-4)
    hand_femtofarads = per_length * 2000 / 1000
    assert read.capacitance / FF == pytest.approx(hand_femtofarads, rel=1e-6)
    assert read.total_capacitance / FF == pytest.approx(hand_femtofarads, rel=1e-6)

    # Ends carry C/2N, inner nodes C/N, each section R/N
    text = path.read_text()
    capacitances, resistances = _entries(text, "*CAP"), _entries(text, "*RES")
    assert capacitances[0] == capacitances[-1] == pytest.approx(hand_femtofarads / 40, rel=1e-9)
    assert capacitances[1:-1] == [pytest.approx(hand_femtofarads / 20, rel=1e-9)] * 19
    assert resistances == [pytest.approx(hand_resistance / 20, rel=1e-6)] * 20

    assert (read.name, read.corner, read.temperature) == ("metal2_2mm", "typ", 25.0)
    assert (read.nodes, read.sections) == (21, 20)
    assert read.units == {"T": 1e-9, "C": 1e-15, "R": 1.0, "L": 1.0}


# R is RS (1 + TC1 (T - 26.85 °C)) L / (W + dW), with RS, TC1 and dW of the
# SG13G2 Process Specification, section 2.13:
#   Metal1     110 mΩ/sq  3400 ppm/K   -24 nm  0.16 µm  ->  0.136 µm
#   Metal3     88 mΩ/sq   3500 ppm/K   -16 nm  0.20 µm  ->  0.184 µm
#   Metal4     88 mΩ/sq   3500 ppm/K   -16 nm  0.20 µm  ->  0.184 µm
#   Metal5     88 mΩ/sq   3500 ppm/K   -20 nm  0.20 µm  ->  0.180 µm
#   TopMetal1  18 mΩ/sq   3700 ppm/K  -100 nm  1.64 µm  ->  1.540 µm
# so Metal1 over 2000 µm is 0.110 x (1 - 0.0034 x 1.85) x 14 705.9 sq =
# 1607.47 Ω at 25 °C and 0.110 x (1 + 0.0034 x 98.15) x 14 705.9 = 2157.47 Ω
# at 125 °C. C is eps0 [a w/h + b + c (w/h)^0.25 + d (t/h)^0.5] with the
# committed coefficients, nominal t and h of each layer and w = W + dW, worked
# out apart from ogwire's code: Metal1 4.1262, 2.898, 3.9102, 5.6436 at
# w/h = 0.136/1.04 and t/h = 0.42/1.04 gives 83.012 aF/µm.
@pytest.mark.parametrize("name, typical_ohm, slow_ohm, per_length_af", [
    ("metal1_2mm",    1607.472, 2157.472, 83.012),
    ("metal3_2mm",    950.328,  1285.111, 64.338),
    ("metal4_2mm",    950.328,  1285.111, 59.339),
    ("metal5_2mm",    971.447,  1313.669, 55.751),
    ("topmetal1_2mm", 23.2166,  31.8660,  82.378),
])
def test_layer_net_against_hand(tmp_path, models, sample_nets, corners, name, typical_ohm, slow_ohm,
                                per_length_af):
    net = sample_nets[name]
    typical, slow = (spef.read_spef(spef.write([sample.ladder(models, net, corners[corner], 20)], tmp_path, "test")[0],
                                    corners[corner])
                     for corner in ("typ", "slow"))
    assert typical.resistance == pytest.approx(typical_ohm, rel=1e-5)
    assert slow.resistance == pytest.approx(slow_ohm, rel=1e-5)
    assert typical.capacitance / FF == pytest.approx(per_length_af * 2000 / 1000, rel=1e-4)
    assert slow.capacitance == typical.capacitance


def test_header_and_connections(models, sample_nets, corners):
    text = spef.format_spef(_ladder(models, sample_nets, corners), "Written by the test")
    for line in ['*SPEF "IEEE 1481-1998"', '*DESIGN "metal2_2mm"', '*VENDOR "ogwire"', '*DESIGN_FLOW "PIN_CAP NONE"',
                 "*DIVIDER /", "*DELIMITER :", "*BUS_DELIMITER [ ]", "*T_UNIT 1 NS", "*C_UNIT 1 FF", "*R_UNIT 1 OHM",
                 "*L_UNIT 1 HENRY", "// Written by the test", "// corner      typ", "// temperature 25 C",
                 "// layer       Metal2", "// width       0.2 um", "// length      2000 um", "// sections    4",
                 "*I driver:X O *D sg13g2_buf_4", "*I receiver:A I *D sg13g2_buf_1",
                 "1 driver:X metal2_2mm:1 ", "4 metal2_2mm:3 receiver:A "]:
        assert line in text
    assert re.search(r'^\*DATE "\w{3} \w{3} [ \d]\d \d\d:\d\d:\d\d \d{4}"$', text, re.M)


def test_single_section(tmp_path, models, sample_nets, corners):
    ladder = _ladder(models, sample_nets, corners, sections=1)
    text = spef.format_spef(ladder, "test")
    assert _entries(text, "*CAP") == [pytest.approx(ladder.capacitance / 2e-15, rel=1e-9)] * 2
    assert _entries(text, "*RES") == [pytest.approx(ladder.resistance, rel=1e-9)]
    read = spef.read_spef(_written(tmp_path, text))
    assert (read.nodes, read.sections) == (2, 1)


def test_origin_of_more_than_one_line_fails(models, sample_nets, corners):
    with pytest.raises(spef.SpefError, match="the origin must be one line"):
        spef.format_spef(_ladder(models, sample_nets, corners), "first\nsecond")


# --- Corners ----------------------------------------------------------------

def test_slow_r_above_typical_and_fast_below(tmp_path, models, sample_nets, corners):
    ladders = [sample.ladder(models, net, corner, 4) for net in sample_nets.values() for corner in corners.values()]
    spef.write(ladders, tmp_path, "test")
    # TC1 from 26.85 °C, of the SG13G2 Process Specification, section 2.13
    tc1 = {"Metal1": 3400e-6, "Metal2": 3500e-6, "Metal3": 3500e-6, "Metal4": 3500e-6, "Metal5": 3500e-6,
           "TopMetal1": 3700e-6, "TopMetal2": 3800e-6}
    for name, net in sample_nets.items():
        slow_over_typical = (1 + tc1[net.layer] * (125 - 26.85)) / (1 + tc1[net.layer] * (25 - 26.85))
        read = {corner: spef.read_spef(tmp_path / "sg13g2_buf_4" / f"{name}_{corner}.spef", corners[corner])
                for corner in corners}
        assert read["slow"].resistance > read["typ"].resistance > read["fast"].resistance
        assert read["slow"].resistance / read["typ"].resistance == pytest.approx(slow_over_typical, rel=1e-6)
        assert read["slow"].capacitance == read["typ"].capacitance == read["fast"].capacitance
        assert [read[corner].temperature for corner in ("typ", "slow", "fast")] == [25.0, 125.0, -40.0]


def test_spef_of_another_corner_is_refused(tmp_path, models, sample_nets, corners):
    path = spef.write([_ladder(models, sample_nets, corners, corner="slow")], tmp_path, "test")[0]
    with pytest.raises(spef.SpefError, match="written for corner slow, read for corner typ"):
        spef.read_spef(path, corners["typ"])
    hotter = dataclasses.replace(corners["slow"], temperature=126.0)
    with pytest.raises(spef.SpefError, match="R at 125 °C, but corner slow is at 126 °C"):
        spef.read_spef(path, hotter)
    assert spef.read_spef(path, corners["slow"]).corner == "slow"


# --- Units ------------------------------------------------------------------

def test_picofarad_numbers_under_femtofarad_unit_read_1000_times_low(tmp_path, monkeypatch, models, sample_nets,
                                                                     corners):
    ladder = _ladder(models, sample_nets, corners)
    monkeypatch.setattr(spef, "FF", 1e-12)
    read = spef.read_spef(_written(tmp_path, spef.format_spef(ladder, "test")))
    assert read.capacitance / FF == pytest.approx(ladder.capacitance / FF / 1000, rel=1e-9)
    assert read.resistance == pytest.approx(ladder.resistance, rel=1e-9)


def test_picofarad_and_kilohm_units_read_alike(tmp_path, models, sample_nets, corners):
    ladder = _ladder(models, sample_nets, corners)
    text = spef.format_spef(ladder, "test").replace("*C_UNIT 1 FF", "*C_UNIT 1 PF").replace("*R_UNIT 1 OHM",
                                                                                         "*R_UNIT 1 KOHM")
    section = None
    lines = []
    for line in text.splitlines():
        fields = line.split()
        if line.startswith("*"):
            section = fields[0]
            if section == "*D_NET":
                line = f"*D_NET {fields[1]} {float(fields[2]) / 1000:.15g}"
        elif section in ("*CAP", "*RES") and fields:
            line = " ".join(fields[:-1] + [f"{float(fields[-1]) / 1000:.15g}"])
        lines.append(line)
    read = spef.read_spef(_written(tmp_path, "\n".join(lines) + "\n"))
    assert read.capacitance / FF == pytest.approx(ladder.capacitance / FF, rel=1e-9)
    assert read.resistance == pytest.approx(ladder.resistance, rel=1e-9)
    assert (read.units["C"], read.units["R"]) == (1e-12, 1e3)


def test_unit_scales_other_than_one_against_hand():
    # *C_UNIT 10 FF: *CAP 1.5 + 3 + 3 + 3 + 1.5 is 12 units, 120 fF; *R_UNIT 2 OHM: 4 x 50 units is 400 Ω
    read = spef.read_spef(SCALED)
    assert read.capacitance / FF == pytest.approx(120.0, rel=1e-12)
    assert read.total_capacitance / FF == pytest.approx(120.0, rel=1e-12)
    assert read.resistance == pytest.approx(400.0, rel=1e-12)
    assert (read.units["C"] / FF, read.units["R"]) == (pytest.approx(10.0, rel=1e-12), 2.0)


def test_unit_scales_of_one_read_the_case_10_and_2_times_lower(tmp_path):
    text = SCALED.read_text(encoding="utf-8")
    read = spef.read_spef(_written(tmp_path, text.replace("*C_UNIT 10 FF", "*C_UNIT 1 FF")
                                            .replace("*R_UNIT 2 OHM", "*R_UNIT 1 OHM")))
    assert read.capacitance / FF == pytest.approx(12.0, rel=1e-12)
    assert read.resistance == pytest.approx(200.0, rel=1e-12)


def test_missing_c_unit_case_fails_naming_file_and_line():
    with pytest.raises(spef.SpefError, match=r"spef_no_c_unit\.spef:23: \*D_NET before any \*C_UNIT line"):
        spef.read_spef(NO_C_UNIT)


def test_missing_c_unit_case_is_the_writer_output_without_the_line(models):
    assert not re.search(r"^\*C_UNIT", NO_C_UNIT.read_text(), re.M)
    assert _without_date(NO_C_UNIT.read_text()) == _without_date(_no_c_unit_case(models)), \
        "renew the case with: .venv/bin/python tests/test_spef.py"


# --- Garbled files ----------------------------------------------------------

def _second_net(text):
    return text + text[text.index("*D_NET"):]


def _cut_before_net(text):
    return text[:text.index("*D_NET")]


def _swap_sections(text):
    head, rest = text.split("*CAP\n", 1)
    capacitances, rest = rest.split("\n\n", 1)
    resistances, tail = rest.split("\n\n", 1)
    return f"{head}{resistances}\n\n*CAP\n{capacitances}\n\n{tail}"


# The *CAP entry of the second inner node, not the *RES entry of the same index
CAP_ENTRY = r"^(3 metal2_2mm:2)(?= \S+$)"

GARBLED = [
    (lambda t: t.replace("*R_UNIT 1 OHM\n", ""), r":23: \*D_NET before any \*R_UNIT line"),
    (lambda t: t.replace("*T_UNIT 1 NS\n", ""), r":23: \*D_NET before any \*T_UNIT line"),
    (lambda t: t.replace("*T_UNIT 1 NS\n", "").replace("*R_UNIT 1 OHM\n", ""),
     r":22: \*D_NET before any \*R_UNIT or \*T_UNIT line"),
    (lambda t: t.replace("*C_UNIT 1 FF", "*C_UNIT 1 NF"),
     r":12: \*C_UNIT NF is not a unit the reader knows \(FF, PF\)"),
    (lambda t: t.replace("*R_UNIT 1 OHM", "*R_UNIT 1 MOHM"), r":13: \*R_UNIT MOHM is not a unit the reader knows"),
    (lambda t: t.replace("*T_UNIT 1 NS", "*T_UNIT 1 US"), r":11: \*T_UNIT US is not a unit the reader knows"),
    (lambda t: t.replace("*L_UNIT 1 HENRY", "*L_UNIT 1 NH"), r":14: \*L_UNIT NH is not a unit the reader knows"),
    (lambda t: t.replace("*C_UNIT 1 FF", "*C_UNIT 0 FF"), r":12: \*C_UNIT scale 0 is not above zero"),
    (lambda t: t.replace("*C_UNIT 1 FF", "*C_UNIT 1 FF\n*C_UNIT 1 PF"), r":13: \*C_UNIT given twice"),
    (lambda t: t.replace("*DIVIDER /", "*DIVIDER"), r":8: unparsed line '\*DIVIDER'"),
    (lambda t: re.sub(CAP_ENTRY, r"\1 x", t, flags=re.M), r":33: unparsed line '3 metal2_2mm:2 x"),
    (lambda t: t.replace("*CONN", "*CONNECTIONS"), r":26: unparsed line '\*CONNECTIONS'"),
    (lambda t: re.sub(r"^\*D_NET (\S+) (\S+)$", r"*D_NET \1", t, flags=re.M), r":24: unparsed line '\*D_NET"),
    (_second_net, r":44: more than one \*D_NET"),
    (_cut_before_net, r"case\.spef: no \*D_NET"),
    (lambda t: t.replace("*END\n", ""), r"case\.spef: \*D_NET metal2_2mm ends without \*END"),
    (_swap_sections, r":30: \*RES out of place"),
    (lambda t: t.replace("*END\n", "*END\n1 driver:X 1.0\n"), r":44: unparsed line '1 driver:X 1.0'"),
    (lambda t: re.sub(r"^(2 metal2_2mm:1 metal2_2mm:2) \S+$", r"2 metal2_2mm:1 metal2_2mm:9 1.0", t, flags=re.M),
     r"case\.spef: the \*RES chain does not join driver pin driver:X to receiver pin receiver:A"),
    (lambda t: re.sub(CAP_ENTRY, r"3 metal2_2mm:7", t, flags=re.M),
     r"case\.spef: \*CAP node metal2_2mm:7 is not joined to driver pin driver:X by \*RES"),
    (lambda t: re.sub(CAP_ENTRY, r"3 other:2", t, flags=re.M),
     r":33: node other:2 is neither a \*CONN pin nor a node of net metal2_2mm"),
    (lambda t: re.sub(CAP_ENTRY, r"4 metal2_2mm:2", t, flags=re.M), r":33: \*CAP entry 4 out of order"),
    (lambda t: re.sub(r"^2 (metal2_2mm:1 metal2_2mm:2) \S+$", r"2 \1 0", t, flags=re.M),
     r":39: \*RES 0 is not above zero"),
    (lambda t: re.sub(r"^2 (metal2_2mm:1) \S+$", r"2 \1 -1.0", t, flags=re.M), r":32: \*CAP -1.0 is not at or above"),
    (lambda t: t.replace('*DESIGN "metal2_2mm"', '*DESIGN "metal2_4mm"'),
     r'\*DESIGN "metal2_4mm" is not the net\'s name metal2_2mm'),
    (lambda t: t.replace("// corner      typ\n", ""), r"no // corner line, so the file's corner is unknown"),
    (lambda t: t.replace("// temperature 25 C", "// temperature hot"), r":18: // temperature 'hot' is not"),
    (lambda t: t.replace("// corner      typ", "// corner      typ\n// corner      slow"),
     r":18: // corner given twice"),
    (lambda t: t.replace("*I receiver:A I", "*I receiver:A O"), r"\*CONN holds 2 output and 0 input pins"),
    (lambda t: t.replace("*I receiver:A I", "*I driver:X I"), r":28: \*CONN pin driver:X given twice"),
]


@pytest.mark.parametrize("garble, message", GARBLED, ids=[
    "no_r_unit", "no_t_unit", "no_r_or_t_unit", "unknown_c_unit", "unknown_r_unit", "unknown_t_unit",
    "unknown_l_unit", "zero_scale", "c_unit_twice", "header_line", "cap_value", "keyword", "net_total",
    "two_nets", "no_net", "no_end", "sections_swapped", "entry_after_end", "broken_chain", "cap_off_chain",
    "unknown_node", "cap_index", "zero_res", "negative_cap", "design_name", "no_corner", "temperature",
    "corner_twice", "two_outputs", "pin_twice"])
def test_garbled_spef_fails(tmp_path, models, sample_nets, corners, garble, message):
    text = spef.format_spef(_ladder(models, sample_nets, corners), "test")
    garbled = garble(text)
    assert garbled != text
    with pytest.raises(spef.SpefError, match=message):
        spef.read_spef(_written(tmp_path, garbled))


@pytest.mark.parametrize("factor, passes", [(1 + 0.9e-6, True), (1 - 0.9e-6, True),
                                            (1 + 1.1e-6, False), (1 - 1.1e-6, False)])
def test_net_total_against_the_sum_of_cap(tmp_path, models, sample_nets, corners, factor, passes):
    ladder = _ladder(models, sample_nets, corners)
    total = ladder.capacitance / 1e-15
    printed = f"{total * factor:.12g}"
    text = spef.format_spef(ladder, "test").replace(f"*D_NET metal2_2mm {total:.12g}", f"*D_NET metal2_2mm {printed}")
    assert printed in text
    path = _written(tmp_path, text)
    if passes:
        # The file holds 12 digits, up to 3.5e-12 off at 144.7 fF: 144.705926520968 fF times
        # 1 + 0.9e-6 is 144.706056756302 fF, printed and read back as 144.706056756 (2.1e-12 low)
        assert spef.read_spef(path).total_capacitance / FF == pytest.approx(float(printed), rel=1e-12)
    else:
        with pytest.raises(spef.SpefError, match=r"\*D_NET total .* fF differs from the sum of \*CAP"):
            spef.read_spef(path)


def test_unreadable_files_fail(tmp_path):
    with pytest.raises(spef.SpefError, match="SPEF not found"):
        spef.read_spef(tmp_path / "none.spef")
    path = tmp_path / "binary.spef"
    path.write_bytes(b"*SPEF \xff\xfe\n")
    with pytest.raises(spef.SpefError, match="not UTF-8"):
        spef.read_spef(path)


# --- Netlist and files ------------------------------------------------------

def test_two_cell_netlist(sample_nets):
    assert spef.format_verilog(sample_nets["topmetal2_5mm"]) == (
        "// Written by ogwire (ogwire/models/spef.py)\n"
        "module topmetal2_5mm (in, out);\n"
        "  input  in;\n"
        "  output out;\n"
        "  wire   topmetal2_5mm;\n"
        "\n"
        "  sg13g2_buf_4 driver (.A(in), .X(topmetal2_5mm));\n"
        "  sg13g2_buf_1 receiver (.A(topmetal2_5mm), .X(out));\n"
        "endmodule\n")


def test_write_gives_one_spef_per_net_and_corner_and_one_netlist_per_net(tmp_path, models, sample_nets, corners):
    ladders = [sample.ladder(models, net, corner, 4) for net in sample_nets.values() for corner in corners.values()]
    paths = spef.write(ladders, tmp_path / "spef", "test")
    names = [path.name for path in paths]
    assert names == [f"{net}_{corner}.spef" for net in sample_nets for corner in corners] + \
                    [f"{net}.v" for net in sample_nets]
    assert all(path.parent == tmp_path / "spef" / "sg13g2_buf_4" and path.is_file() for path in paths)
    assert paths == [spef.spef_path(tmp_path / "spef", ladder) for ladder in ladders] + \
                    [spef.verilog_path(tmp_path / "spef", net) for net in sample_nets.values()]


def test_inverter_timed_as_its_liberty_cell(models, inverter_nets, corners):
    net = inverter_nets["metal2_2mm"]
    text = spef.format_spef(sample.ladder(models, net, corners["typ"], 4), "Written by the test")
    assert "*I driver:Y O *D sg13g2_inv_4" in text.splitlines()
    assert "*I receiver:A I *D sg13g2_buf_1" in text.splitlines()
    assert "1 driver:Y metal2_2mm:1 " in text
    assert "ogw_inv4" not in text

    verilog = spef.format_verilog(net)
    assert "  sg13g2_inv_4 driver (.A(in), .Y(metal2_2mm));" in verilog.splitlines()
    assert "ogw_inv4" not in verilog
    assert "  sg13g2_inv_4 driver (.A(in), .Y(out));" in spef.format_lumped_verilog(net).splitlines()


def test_each_driver_writes_to_its_own_folder(tmp_path, models, sample_nets, inverter_nets, corners):
    ladders = [sample.ladder(models, chosen["metal2_2mm"], corners["typ"], 4)
               for chosen in (sample_nets, inverter_nets)]
    paths = spef.write(ladders, tmp_path, "test")
    assert paths == [tmp_path / "sg13g2_buf_4" / "metal2_2mm_typ.spef", tmp_path / "ogw_inv4" / "metal2_2mm_typ.spef",
                     tmp_path / "sg13g2_buf_4" / "metal2_2mm.v", tmp_path / "ogw_inv4" / "metal2_2mm.v"]
    buffer, inverter = (spef.read_spef(path, corners["typ"]) for path in paths[:2])
    assert (buffer.name, inverter.name) == ("metal2_2mm", "metal2_2mm")
    assert "*D sg13g2_buf_4" in paths[0].read_text() and "*D sg13g2_inv_4" in paths[1].read_text()
    assert " sg13g2_buf_4 driver " in paths[2].read_text() and " sg13g2_inv_4 driver " in paths[3].read_text()


# --- Case -------------------------------------------------------------------

if __name__ == "__main__":
    NO_C_UNIT.write_text(_no_c_unit_case(model.load_models(COMMITTED)), encoding="utf-8")
    print(f"wrote {NO_C_UNIT}")
