# ---------------------------------------------------------------------------
# tests/test_ladder.py
# Ladder decks, far-end runs, convergence and Liberty slews
# ---------------------------------------------------------------------------

import dataclasses
import json
import math
import re
from pathlib import Path

import pytest

from ogwire import nets
from ogwire.kit import kit_file
from ogwire.models import sample
from ogwire.timing import ladder, liberty, ngspice
from ogwire.units import EPS0, UM

ROOT      = Path(__file__).parent.parent
COMMITTED = ROOT / "models" / "layers.json"
TYPICAL   = "libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"
SLEW      = 0.0966    # ns, position 2 of the typical Liberty's input transitions
FF        = 1e-15     # F; pytest.approx holds 1e-12 absolute unless told, so F and s go in fF and ps
PS        = 1e-12     # s


# --- Ladder subcircuit ------------------------------------------------------

@pytest.mark.parametrize("name", [net.name for net in nets.read_nets()])
@pytest.mark.parametrize("sections", [1, 7, 20])
def test_filled_totals_match_the_ladder(models, sample_nets, typ, name, sections):
    wire = sample.ladder(models, sample_nets[name], typ, sections)
    resistance, capacitance = ladder.totals(ladder.fill(wire))
    assert resistance == pytest.approx(wire.resistance, rel=1e-3)
    assert capacitance / FF == pytest.approx(wire.capacitance / FF, rel=1e-3)


def test_filled_section_by_hand(models, sample_nets, typ):
    wire = sample.ladder(models, sample_nets["metal2_2mm"], typ, 20)
    text = ladder.fill(wire)

    # R: 88 mΩ/sq over 2000 µm / (0.20 − 0.016) µm, TC1 3500 ppm/K from 300 K to 25 °C
    r_section = 0.088 * 2000 / 0.184 * (1 + 3500e-6 * (25 - 26.85)) / 20
    assert r_section == pytest.approx(47.5164, abs=1e-4)

    # C: the form eps0 [a u + b + c u^0.25 + d v^0.5] at u = 0.184/h, v = t/h, over 2 mm
    entry = json.loads(COMMITTED.read_text(encoding="utf-8"))["layers"]["Metal2"]
    a, b, c, d = (entry["coefficients"][key] for key in "abcd")
    u = 0.184 / entry["nominal"]["h_um"]
    v = entry["nominal"]["t_um"] / entry["nominal"]["h_um"]
    c_half = EPS0 * (a * u + b + c * u ** 0.25 + d * v ** 0.5) * 2000 * UM / 40

    values = dict(re.findall(r"(\w+)=(\S+)", text.split(".param", 1)[1].split("\n", 1)[0]))
    sections = int(values["sections"])
    assert sections == 20
    assert float(values["r_total"]) / sections == pytest.approx(r_section, rel=1e-4)
    assert float(values["c_total"]) / (2 * sections) / FF == pytest.approx(c_half / FF, rel=1e-4)
    assert len(re.findall(r"^R\d+ .*\{r_section\}$", text, re.M)) == 20
    assert len(re.findall(r"^C\d+[ab] .* 0 +\{c_half\}$", text, re.M)) == 40


def test_filled_ladder_layout(models, sample_nets, typ):
    text = ladder.fill(sample.ladder(models, sample_nets["metal2_2mm"], typ, 3))
    lines = text.strip().splitlines()
    assert lines[0] == "* Net metal2_2mm: Metal2, 0.2 um wide, 2000 um long"
    assert lines[1] == "* Corner typ at 25 degC: R at that temperature, C nominal"
    assert lines[2] == ".subckt ladder_metal2_2mm near far"
    assert lines[-1] == ".ends ladder_metal2_2mm"
    elements = [line.split() for line in lines if line[0] in "RC"]
    assert [fields[:3] for fields in elements] == [
        ["R1", "near", "metal2_2mm_1"], ["C1a", "near", "0"], ["C1b", "metal2_2mm_1", "0"],
        ["R2", "metal2_2mm_1", "metal2_2mm_2"], ["C2a", "metal2_2mm_1", "0"], ["C2b", "metal2_2mm_2", "0"],
        ["R3", "metal2_2mm_2", "far"], ["C3a", "metal2_2mm_2", "0"], ["C3b", "far", "0"]]


def test_ngspice_reads_the_same_totals(tmp_path, models, sample_nets, typ):
    wire = sample.ladder(models, sample_nets["metal2_4mm"], typ, 20)
    deck = ("* ladder totals\n"
            f"{ladder.fill(wire)}\n"
            "Xdc near far ladder_metal2_4mm\n"
            "Idc 0 near dc 1m\n"
            "Vfar far 0 0\n"
            "Xac near_ac far_ac ladder_metal2_4mm\n"
            "Vac near_ac 0 dc 0 ac 1\n"
            ".control\n"
            "set num_threads=1\n"
            "op\n"
            "let r_total = v(near)/1e-3\n"
            "print r_total\n"
            "ac lin 1 1e3 1e3\n"
            "let c_total = imag(-i(vac))/(2*pi*1e3)\n"
            "print c_total\n"
            ".endc\n"
            ".end\n")
    values = ngspice.run(deck, tmp_path, "totals", expected=("r_total", "c_total"))
    assert values["r_total"] == pytest.approx(wire.resistance, rel=1e-3)
    assert values["c_total"] / FF == pytest.approx(wire.capacitance / FF, rel=1e-3)


def _garble(text, old, new):
    assert old in text
    return text.replace(old, new, 1)


@pytest.mark.parametrize("old, new, message", [
    ("{c_total/(2*sections)}", "{c_total/sections}", "r_section and c_half must be"),
    ("sections=3", "sections=3.5", "not a whole count"),
    ("r_total=", "r_total=x", "r_total = 'x"),
    ("R2      metal2_2mm_1 metal2_2mm_2", "R2      metal2_2mm_1 metal2_2mm_9", "not one chain"),
    ("C3b     far          0            {c_half}\n", "", "5 capacitors for 3 sections"),
    ("C2b     metal2_2mm_2 0", "C2b     metal2_2mm_7 0", "off the chain at metal2_2mm_7"),
    ("C1a     near         0            {c_half}", "C1a     near         0            1f", "is not a section"),
    ("C1a     near         0            {c_half}", "L1a near 0 1n", "is not a section"),
    ("C1a     near         0            {c_half}", "C1a near 0 {c_half} m=2", "unparsed element line"),
    (".ends ladder_metal2_2mm", "", "not one .subckt"),
    (".param r_section", ".option x=1\n.param r_section", "unexpected line"),
])
def test_garbled_ladder_is_refused(models, sample_nets, typ, old, new, message):
    text = ladder.fill(sample.ladder(models, sample_nets["metal2_2mm"], typ, 3))
    with pytest.raises(ladder.LadderError, match=re.escape(message)):
        ladder.totals(_garble(text, old, new))


# --- Far-end deck -----------------------------------------------------------

def _times(deck):
    pwl = re.search(r"^Vin in +0 PWL\(([^)]*)\)", deck, re.M)[1].split()
    tran = re.search(r"^tran (\S+) (\S+) 0 (\S+)$", deck, re.M)
    return [float(value) for value in pwl], float(tran[1]), float(tran[2])


def test_far_end_deck_lines(models, sample_nets, typ):
    deck = ladder.far_end_deck(sample.ladder(models, sample_nets["metal2_2mm"], typ, 20), SLEW)
    lines = deck.splitlines()
    assert lines[0] == "* Net metal2_2mm at corner typ, input slew 0.0966 ns, 20 sections"
    for line in (".lib cornerMOSlv.lib mos_tt", ".include sg13g2_stdcell.spice", ".temp 25",
                 "Vdd vdd 0 1.2", "set num_threads=1", ".subckt ladder_metal2_2mm near far",
                 "Xwire     near far ladder_metal2_2mm",
                 # Kit pin order of both buffers: X A VDD VSS
                 "Xdriver   near in vdd 0 sg13g2_buf_4",
                 "Xreceiver receiver_out far vdd 0 sg13g2_buf_1"):
        assert line in lines
    measured = re.findall(r"^meas tran (\w+) ", deck, re.M)
    assert tuple(measured) == ladder.MEASUREMENTS
    assert "$" not in deck


def test_far_end_ramp_is_the_slew(models, sample_nets, typ):
    deck = ladder.far_end_deck(sample.ladder(models, sample_nets["metal2_2mm"], typ, 20), SLEW)
    pwl, step, stop = _times(deck)
    times, volts = pwl[0::2], pwl[1::2]
    assert volts == [0, 0, 1.2, 1.2, 0]
    # 20% to 80% of a linear ramp is 0.6 of it: 0.0966 ns / 0.6 = 0.161 ns
    assert (times[2] - times[1]) / PS == pytest.approx(161, rel=1e-5)
    assert (times[4] - times[3]) / PS == pytest.approx(161, rel=1e-5)
    assert times[1] < times[2] < times[3] < times[4] < stop


def test_far_end_time_follows_the_net(models, sample_nets, typ):
    decks = {name: _times(ladder.far_end_deck(sample.ladder(models, sample_nets[name], typ, 20), SLEW))
             for name in ("metal2_2mm", "topmetal2_5mm")}
    assert decks["topmetal2_5mm"][2] > decks["metal2_2mm"][2]

    # tau of metal2_2mm: Rdrv (C + Cin) + Rw (C/2 + Cin), 1001 Ω, 144.7 fF, 2.26 fF, 950 Ω
    tau = 1001.4 * (144.7e-15 + 2.26e-15) + 950.3 * (72.35e-15 + 2.26e-15)
    times = ladder.timing(sample.ladder(models, sample_nets["metal2_2mm"], typ, 20), SLEW)
    assert times["tau"] / PS == pytest.approx(tau / PS, rel=0.01)
    assert decks["metal2_2mm"][1] / PS == pytest.approx(min(0.161e-9, tau) / 200 / PS, rel=0.01)


@pytest.mark.parametrize("cell, message", [
    (nets.Cell("sg13g2_missing_1", "A", "X"), "no subcircuit sg13g2_missing_1"),
    (nets.Cell("sg13g2_and2_1", "A", "X"), "'.subckt sg13g2_and2_1 X A B VDD VSS': driver sg13g2_and2_1 has pins "
                                           "X A B VDD VSS against input A, output X and supplies VDD VSS, each once"),
    (nets.Cell("sg13g2_buf_4", "A", "Y"), "driver sg13g2_buf_4 has pins X A VDD VSS against input A, output Y"),
])
def test_far_end_refuses_a_cell_it_cannot_wire(models, sample_nets, typ, cell, message):
    net = dataclasses.replace(sample_nets["metal2_2mm"], driver=cell)
    with pytest.raises(ladder.LadderError, match=re.escape(message)):
        ladder.far_end_deck(sample.ladder(models, net, typ, 20), SLEW)


@pytest.mark.parametrize("slew", [0, -0.1, math.nan, True])
def test_far_end_refuses_a_bad_slew(models, sample_nets, typ, slew):
    with pytest.raises(ladder.LadderError, match="is not a positive time"):
        ladder.far_end_deck(sample.ladder(models, sample_nets["metal2_2mm"], typ, 20), slew)


def test_far_end_delay_against_hand_estimate(tmp_path, models, sample_nets, typ):
    wire = sample.ladder(models, sample_nets["metal2_2mm"], typ, 20)
    delays = ladder.far_end_delays(wire, SLEW, tmp_path / "run")
    assert (tmp_path / "run" / "far_end.spice").is_file()

    # Rdrv is the slope of the typical Liberty's sg13g2_buf_4 cell_rise (cell_fall) row at
    # 0.0966 ns between its two greatest loads, 0.72 and 1.2 pF, over ln 2. The intrinsic
    # delay is the same row at its least load, 0.001 pF. Cin is sg13g2_buf_1 pin A.
    r_rise = (0.958699 - 0.625319) * 1e-9 / 0.48e-12 / math.log(2)     # 1002 Ω
    r_fall = (0.782426 - 0.515315) * 1e-9 / 0.48e-12 / math.log(2)     # 803 Ω
    c_in = 2.26339e-15
    r_wire, c_wire = wire.resistance, wire.capacitance
    wire_part = 0.38 * r_wire * c_wire + 0.69 * r_wire * c_in
    rise = 0.112562e-9 + 0.69 * r_rise * (c_wire + c_in) + wire_part
    fall = 0.0998451e-9 + 0.69 * r_fall * (c_wire + c_in) + wire_part
    assert 0.75 < delays.far_rise / rise < 1.33
    assert 0.75 < delays.far_fall / fall < 1.33

    # The rising edge is the slower by about 33 ps in the hand estimate; an edge swap turns the sign
    assert 0.5 < (delays.far_rise - delays.far_fall) / (rise - fall) < 2

    # The wire's own part, far end less driver output, against its Elmore delay
    elmore = r_wire * (c_wire / 2 + c_in)
    assert 0.75 < (delays.far_rise - delays.near_rise) / elmore < 1.33
    assert 0.75 < (delays.far_fall - delays.near_fall) / elmore < 1.33


def test_unsettled_far_end_fails(tmp_path, monkeypatch, models, sample_nets, typ):
    values = {"far_rise": 2.4e-10, "far_fall": 2.1e-10, "near_rise": 1.6e-10, "near_fall": 1.4e-10,
              "far_end_rise": 1.1879, "far_end_fall": 1e-7}
    monkeypatch.setattr(ngspice, "run", lambda *arguments, **keywords: dict(values))
    wire = sample.ladder(models, sample_nets["metal2_2mm"], typ, 20)
    # 1% of 1.2 V is 12 mV from the rail
    with pytest.raises(ladder.LadderError, match="far end at 1.188 V and 1e-07 V"):
        ladder.far_end_delays(wire, SLEW, tmp_path)
    values["far_end_rise"] = 1.1881
    assert ladder.far_end_delays(wire, SLEW, tmp_path).far_rise == 2.4e-10
    values["far_end_fall"] = 1.1881
    with pytest.raises(ladder.LadderError, match="opposite rails"):
        ladder.far_end_delays(wire, SLEW, tmp_path)


# --- Convergence ------------------------------------------------------------

def _stub(monkeypatch, table):
    """far_end_delays from table: sections to (far rise, far fall) in ps; records the run folders."""
    folders = []

    def delays(wire, slew_ns, folder, devices=None):
        folders.append(Path(folder))
        rise, fall = table[wire.sections]
        return ladder.Delays(rise * 1e-12, fall * 1e-12, 100e-12, 90e-12)

    monkeypatch.setattr(ladder, "far_end_delays", delays)
    return folders


def test_converges_at_the_first_doubling(tmp_path, monkeypatch, models, sample_nets, typ):
    folders = _stub(monkeypatch, {20: (240.0, 211.0), 40: (240.1, 211.1)})
    result = ladder.converge(models, sample_nets["metal2_2mm"], typ, SLEW, tmp_path)
    assert result.sections == 40
    assert [step.sections for step in result.steps] == [20, 40]
    assert result.steps[0].change_rise is None
    assert result.steps[1].change_rise == pytest.approx(0.1 / 240.0)
    assert result.steps[1].far_fall / PS == pytest.approx(211.1)
    assert folders == [tmp_path / "metal2_2mm_typ_N20", tmp_path / "metal2_2mm_typ_N40"]


def test_just_past_the_limit_doubles_again(tmp_path, monkeypatch, models, sample_nets, typ):
    # 200.402/200 is 0.201%, 200.398/200 is 0.199%
    _stub(monkeypatch, {20: (200.0, 200.0), 40: (200.402, 200.0), 80: (200.402, 200.0)})
    assert ladder.converge(models, sample_nets["metal2_2mm"], typ, SLEW, tmp_path).sections == 80
    _stub(monkeypatch, {20: (200.0, 200.0), 40: (200.398, 200.0)})
    assert ladder.converge(models, sample_nets["metal2_2mm"], typ, SLEW, tmp_path).sections == 40


@pytest.mark.parametrize("second", [(200.6, 200.2), (200.2, 200.6)])
def test_worse_edge_decides(tmp_path, monkeypatch, models, sample_nets, typ, second):
    _stub(monkeypatch, {20: (200.0, 200.0), 40: second, 80: second})
    result = ladder.converge(models, sample_nets["metal2_2mm"], typ, SLEW, tmp_path)
    assert result.sections == 80
    assert max(result.steps[1].change_rise, result.steps[1].change_fall) == pytest.approx(0.003)


@pytest.mark.parametrize("edge", [0, 1])
def test_a_large_fall_doubles_again(tmp_path, monkeypatch, models, sample_nets, typ, edge):
    # 200 ps to 190 ps on one edge is a 5% change, then 190 ps to 189.99 ps is 0.005%
    def delays(value):
        pair = [200.0, 200.0]
        pair[edge] = value
        return tuple(pair)

    _stub(monkeypatch, {20: delays(200.0), 40: delays(190.0), 80: delays(189.99)})
    result = ladder.converge(models, sample_nets["metal2_2mm"], typ, SLEW, tmp_path)
    assert result.sections == 80
    changes = (result.steps[1].change_rise, result.steps[1].change_fall)
    assert changes[edge] == pytest.approx(0.05)
    assert changes[1 - edge] == pytest.approx(0.0, abs=1e-9)


def test_never_converging_fails_naming_net_and_change(tmp_path, monkeypatch, models, sample_nets, typ):
    table = {20 * 2 ** index: (200.0 * 1.01 ** index, 200.0) for index in range(6)}
    folders = _stub(monkeypatch, table)
    with pytest.raises(ladder.LadderError, match=r"net metal2_2mm at typ: .* rise 1\.000%, fall 0\.000% "
                                                 r"from 320 to 640 sections, after 5 doublings"):
        ladder.converge(models, sample_nets["metal2_2mm"], typ, SLEW, tmp_path)
    assert len(folders) == 6


def test_converges_on_the_last_doubling(tmp_path, monkeypatch, models, sample_nets, typ):
    table = {20 * 2 ** index: (200.0 * 1.01 ** index, 200.0) for index in range(5)}
    table[640] = (table[320][0] * 1.001, 200.0)
    folders = _stub(monkeypatch, table)
    assert ladder.converge(models, sample_nets["metal2_2mm"], typ, SLEW, tmp_path).sections == 640
    assert len(folders) == 6


@pytest.mark.parametrize("keywords, message", [
    ({"start": 0}, "start = 0"), ({"doublings": 0}, "doublings = 0"), ({"limit": 0}, "limit = 0"),
    ({"start": 20.0}, "start = 20.0"),
])
def test_convergence_arguments_are_checked(tmp_path, models, sample_nets, typ, keywords, message):
    with pytest.raises(ladder.LadderError, match=re.escape(message)):
        ladder.converge(models, sample_nets["metal2_2mm"], typ, SLEW, tmp_path, **keywords)


def test_converge_all_keeps_order_with_real_runs(tmp_path, models, sample_nets, typ):
    chosen = [sample_nets["topmetal2_1mm"], sample_nets["metal2_2mm"]]
    results = ladder.converge_all(models, chosen, typ, SLEW, tmp_path, workers=2)
    assert [result.net for result in results] == ["topmetal2_1mm", "metal2_2mm"]
    for result in results:
        assert result.corner == "typ"
        assert result.sections == result.steps[-1].sections
        last = result.steps[-1]
        assert max(last.change_rise, last.change_fall) < ladder.LIMIT
        for step in result.steps:
            assert (tmp_path / f"{result.net}_typ_N{step.sections}" / "far_end.log").is_file()


def test_converge_all_fails_naming_the_net(tmp_path, models, sample_nets, typ):
    without = {name: value for name, value in models.items() if name != "TopMetal2"}
    with pytest.raises(ladder.LadderError, match="net topmetal2_1mm: .*has no model"):
        ladder.converge_all(without, [sample_nets["topmetal2_1mm"]], typ, SLEW, tmp_path, workers=1)


@pytest.mark.parametrize("workers", [0, -1, 1.5])
def test_converge_all_refuses_bad_workers(tmp_path, models, sample_nets, typ, workers):
    with pytest.raises(ladder.LadderError, match="workers"):
        ladder.converge_all(models, [sample_nets["metal2_2mm"]], typ, SLEW, tmp_path, workers=workers)


# --- Liberty ----------------------------------------------------------------

def test_slews_of_the_typical_liberty():
    assert liberty.slews(kit_file(TYPICAL), "sg13g2_buf_4", [2, 4]) == [0.0966, 0.3294]
    assert liberty.slews(kit_file(TYPICAL), "sg13g2_buf_4", [1, 7]) == [0.0186, 2.5074]


def test_drive_and_pin_of_the_typical_liberty():
    # cell_rise of sg13g2_buf_4 at 0.0186 ns: 0.582578 ns at 0.72 pF, 0.915767 ns at 1.2 pF
    hand = (0.915767 - 0.582578) * 1e-9 / 0.48e-12 / math.log(2)
    assert liberty.drive_resistance(kit_file(TYPICAL), "sg13g2_buf_4") == pytest.approx(hand, rel=1e-9)
    assert liberty.pin_capacitance(kit_file(TYPICAL), "sg13g2_buf_1", "A") / FF == pytest.approx(2.26339)


@pytest.mark.parametrize("cell, positions, message", [
    ("sg13g2_missing_1", [2], "no cell sg13g2_missing_1"),
    ("sg13g2_buf_4", [0], "no slew position 0; its input transition index runs 1 to 7"),
    ("sg13g2_buf_4", [2, 8], "no slew position 8"),
    ("sg13g2_buf_4", [2.0], "no slew position 2.0"),
])
def test_slews_fail_naming_what_is_missing(cell, positions, message):
    with pytest.raises(liberty.LibertyError, match=re.escape(message)):
        liberty.slews(kit_file(TYPICAL), cell, positions)


SMALL = """library (small) {
  time_unit : "1ns";
  capacitive_load_unit (1,pf);
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  lu_table_template (delay_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.1");
    index_2 ("0.1, 0.2");
  }
  lu_table_template (swapped_2x2) {
    variable_1 : total_output_net_capacitance;
    variable_2 : input_net_transition;
    index_1 ("0.1, 0.2");
    index_2 ("0.02, 0.3");
  }
  cell (own_index) {
    pin (Y) {
      direction : "output";
      timing () {
        cell_rise (delay_2x2) {
          index_1 ("0.05, 0.5");
          values ("1.0, 1.5", "1.1, 1.6");
        }
        cell_fall (delay_2x2) {
          values ("1.0, 1.2", "1.1, 1.3");
        }
      }
    }
    pin (A) { direction : "input"; capacitance : 0.004; }
  }
  cell (template_index) {
    pin (Y) {
      direction : "output";
      timing () {
        cell_rise (delay_2x2) { values ("1.0, 1.2", "1.1, 1.3"); }
        cell_fall (delay_2x2) { values ("1.0, 1.5", "1.1, 1.6"); }
      }
    }
  }
  cell (swapped) {
    pin (Y) {
      direction : "output";
      timing () {
        cell_rise (swapped_2x2) { values ("1.0, 1.1", "1.3, 1.4"); }
        cell_fall (swapped_2x2) { values ("1.0, 1.1", "1.2, 1.3"); }
      }
    }
  }
  cell (no_template) {
    pin (Y) {
      direction : "output";
      timing () { cell_rise (delay_9x9) { values ("1.0"); } }
    }
  }
}
"""


def _small(tmp_path, text=SMALL):
    path = tmp_path / "small.lib"
    path.write_text(text, encoding="utf-8")
    return path


def test_table_index_before_template(tmp_path):
    path = _small(tmp_path)
    assert liberty.slews(path, "own_index", [1, 2]) == [0.05, 0.5]
    assert liberty.slews(path, "template_index", [1, 2]) == [0.01, 0.1]
    assert liberty.slews(path, "swapped", [1, 2]) == [0.02, 0.3]


def test_drive_takes_the_slower_edge_in_either_order(tmp_path):
    path = _small(tmp_path)
    # Slopes 0.5 ns over 0.1 pF (rise of own_index, fall of template_index) against 0.2 ns
    hand = 0.5e-9 / 0.1e-12 / math.log(2)
    assert liberty.drive_resistance(path, "own_index") == pytest.approx(hand)
    assert liberty.drive_resistance(path, "template_index") == pytest.approx(hand)
    # Rows of the swapped template are loads: 0.3 ns over 0.1 pF at the least transition
    assert liberty.drive_resistance(path, "swapped") == pytest.approx(0.3e-9 / 0.1e-12 / math.log(2))
    assert liberty.pin_capacitance(path, "own_index", "A") / FF == pytest.approx(4)


@pytest.mark.parametrize("old, new, message", [
    (None, None, "no lu_table_template 'delay_9x9'"),
    ("slew_upper_threshold_pct_rise : 80;", "slew_upper_threshold_pct_rise : 80.1;",
     "slew_upper_threshold_pct_rise is 80.1"),
    ("slew_derate_from_library : 1;", "slew_derate_from_library : 0.6;", "slew_derate_from_library is 0.6"),
    ("output_threshold_pct_fall : 50;", "output_threshold_pct_fall : 50.1;",
     "output_threshold_pct_fall is 50.1; the decks take delays from 50% to 50% of the swing"),
    ("input_threshold_pct_rise : 50;", "input_threshold_pct_rise : 49.9;", "input_threshold_pct_rise is 49.9"),
    ("input_threshold_pct_fall : 50;", "", "no input_threshold_pct_fall"),
    ('time_unit : "1ns";', "", "no time_unit"),
    ('time_unit : "1ns";', 'time_unit : "1s";', "time_unit '1s' is not one of"),
    ('capacitance : 0.004; }', 'capacitance : 0.004; } }', "text after the library group"),
    ('index_1 ("0.05, 0.5");', 'index_1 ("0.05, x");', "is not a list of numbers"),
])
def test_garbled_liberty_fails(tmp_path, old, new, message):
    text = SMALL if old is None else _garble(SMALL, old, new)
    cell = "no_template" if old is None else "own_index"
    with pytest.raises(liberty.LibertyError, match=re.escape(message)):
        liberty.slews(_small(tmp_path, text), cell, [1])


def test_thresholds_checked_alone(tmp_path):
    liberty.check_thresholds(_small(tmp_path))
    liberty.check_thresholds(kit_file(TYPICAL))
    garbled = _garble(SMALL, "output_threshold_pct_rise : 50;", "output_threshold_pct_rise : 30;")
    with pytest.raises(liberty.LibertyError, match="output_threshold_pct_rise is 30"):
        liberty.check_thresholds(_small(tmp_path, garbled))


def test_missing_and_truncated_liberty_fail(tmp_path):
    with pytest.raises(liberty.LibertyError, match="Liberty file not found"):
        liberty.slews(tmp_path / "none.lib", "own_index", [1])
    with pytest.raises(liberty.LibertyError, match=r"group \w+ opened on line \d+ is not closed"):
        liberty.slews(_small(tmp_path, SMALL[:SMALL.index("  cell (template_index)")]), "own_index", [1])
    with pytest.raises(liberty.LibertyError, match="unreadable text"):
        liberty.slews(_small(tmp_path, SMALL[:SMALL.index("1.1, 1.6")]), "own_index", [1])
