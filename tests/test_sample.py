# ---------------------------------------------------------------------------
# tests/test_sample.py
# Sample-net section counts, SPEF readback errors and their worst
# ---------------------------------------------------------------------------

import copy
import json
import os
import shutil
import subprocess
import sys
from dataclasses import replace
from pathlib import Path
from types import SimpleNamespace

import pytest

from ogwire import nets
from ogwire.bench import outputs
from ogwire.models import model, sample, write
from ogwire.timing import readback

ROOT    = Path(__file__).resolve().parents[1]
MODELS  = model.load_models(ROOT / "models" / "layers.json")
NETS    = nets.read_nets(driver="sg13g2_buf_4")
CORNERS = nets.read_corners()
STACK   = json.loads((ROOT / "tests" / "cases" / "stack.expected.json").read_text(encoding="utf-8"))
FF      = 1e-15    # F; pytest.approx holds 1e-12 absolute unless told, so F goes in fF


def _net(name):
    return next(net for net in NETS if net.name == name)


def _readback(name, corner, sta_c, sta_r=None, sections=20):
    ladder = sample.ladder(MODELS, _net(name), nets.corner(CORNERS, corner), sections)
    read = SimpleNamespace(wire_capacitance=sta_c, resistance=ladder.resistance if sta_r is None else sta_r,
                           messages=())
    return readback.Readback(ladder, None, read)


# --- Nets written -----------------------------------------------------------

def test_nets_on_a_layer_taken_off_are_not_written():
    listing = write.read_listing(ROOT / "models" / "layers.toml")
    written, left = sample.written_nets(MODELS, listing, NETS)
    assert [net.name for net in written] == ["metal1_2mm", "metal2_2mm", "metal2_4mm", "metal3_2mm", "metal4_2mm",
                                             "metal5_2mm", "topmetal1_2mm", "topmetal2_1mm", "topmetal2_5mm"]
    assert left == []

    listing = replace(listing, write=tuple(name for name in listing.write if name != "TopMetal2"))
    written, left = sample.written_nets(MODELS, listing, NETS)
    assert [net.name for net in left] == ["topmetal2_1mm", "topmetal2_5mm"]

    models = {name: value for name, value in MODELS.items() if name != "Metal2"}
    written, left = sample.written_nets(models, write.read_listing(ROOT / "models" / "layers.toml"), NETS)
    assert [net.name for net in written] == ["metal1_2mm", "metal3_2mm", "metal4_2mm", "metal5_2mm", "topmetal1_2mm",
                                             "topmetal2_1mm", "topmetal2_5mm"]
    assert [net.name for net in left] == ["metal2_2mm", "metal2_4mm"]


# --- Ladders of the written nets -------------------------------------------

def test_one_ladder_per_net_and_corner_at_its_section_count():
    chosen = [_net("metal2_4mm"), _net("topmetal2_1mm")]
    ladders = sample.ladders(MODELS, chosen, CORNERS, {"metal2_4mm": 40, "topmetal2_1mm": 20})
    assert [(item.net.name, item.corner.name, item.sections) for item in ladders] == [
        ("metal2_4mm", "typ", 40), ("metal2_4mm", "slow", 40), ("metal2_4mm", "fast", 40),
        ("topmetal2_1mm", "typ", 20), ("topmetal2_1mm", "slow", 20), ("topmetal2_1mm", "fast", 20)]
    # 4 mm of 0.2 um Metal2 is 1900.66 ohm at 25 C and 2570.22 ohm at 125 C
    assert ladders[0].resistance == pytest.approx(1900.66, rel=1e-5)
    assert ladders[1].resistance == pytest.approx(2570.22, rel=1e-5)
    assert ladders[0].capacitance == ladders[1].capacitance == ladders[2].capacitance
    assert ladders[1] == sample.ladder(MODELS, chosen[0], nets.corner(CORNERS, "slow"), 40)


# --- Section counts ---------------------------------------------------------

def _step(sections, rise, fall, change_rise, change_fall):
    return SimpleNamespace(sections=sections, far_rise=rise, far_fall=fall, change_rise=change_rise,
                           change_fall=change_fall)


def test_sections_round_trip(tmp_path):
    convergences = [SimpleNamespace(net="metal2_2mm", sections=40,
                                    steps=[_step(20, 2.4e-10, 2.1e-10, None, None),
                                           _step(40, 2.401e-10, 2.1e-10, 4e-4, 1e-5)])]
    path = sample.write_sections(convergences, nets.corner(CORNERS, "typ"), 0.0966, tmp_path / "s.json")
    assert sample.read_sections(path, ["metal2_2mm"]) == {"metal2_2mm": 40}
    step = json.loads(path.read_text())["nets"]["metal2_2mm"]["steps"][1]
    assert (step["change_rise_pct"], step["far_rise_ps"]) == (pytest.approx(0.04), pytest.approx(240.1))
    with pytest.raises(sample.SampleError, match="no section count for net metal2_4mm"):
        sample.read_sections(path, ["metal2_2mm", "metal2_4mm"])


@pytest.mark.parametrize("text, message", [
    (None, "not found; run ogwire write"),
    ("{", "not JSON"),
    ('{"generator": "other", "nets": {}}', "not a section file"),
    (json.dumps({"generator": sample.GENERATOR, "nets": {"metal2_2mm": {"sections": 0}}}), "no section count"),
    (json.dumps({"generator": sample.GENERATOR, "nets": {"metal2_2mm": {"sections": "40"}}}), "no section count"),
])
def test_garbled_sections_fail(tmp_path, text, message):
    path = tmp_path / "s.json"
    if text is not None:
        path.write_text(text)
    with pytest.raises(sample.SampleError, match=message):
        sample.read_sections(path, ["metal2_2mm"])


# --- Errors -----------------------------------------------------------------

def test_c_error_by_hand():
    # 2 mm at 72.0 aF/µm is 144.0 fF; OpenSTA holding 151.2 fF is 5% high
    solved = {"metal2_2mm": SimpleNamespace(c=72.0e-12)}
    errors = readback.c_errors([_readback("metal2_2mm", "typ", 151.2e-15)], solved)
    assert errors == {("metal2_2mm", "sg13g2_buf_4", "typ"): pytest.approx(0.05, rel=1e-9)}


def test_errors_of_one_net_are_kept_apart_for_each_driver():
    # The buffer's file read 5% high and the inverter's 5% low against 144.0 fF
    inverter = next(net for net in nets.read_nets(driver="ogw_inv4") if net.name == "metal2_2mm")
    ladder = sample.ladder(MODELS, inverter, nets.corner(CORNERS, "typ"), 20)
    held = readback.Readback(ladder, None, SimpleNamespace(wire_capacitance=136.8e-15, resistance=ladder.resistance,
                                                           messages=()))
    readbacks = [_readback("metal2_2mm", "typ", 151.2e-15), held]
    errors = readback.c_errors(readbacks, {"metal2_2mm": SimpleNamespace(c=72.0e-12)})
    assert errors == {("metal2_2mm", "sg13g2_buf_4", "typ"): pytest.approx(0.05, rel=1e-9),
                      ("metal2_2mm", "ogw_inv4", "typ"): pytest.approx(-0.05, rel=1e-9)}
    assert sorted(readback.r_errors(readbacks, STACK)) == [("metal2_2mm", "ogw_inv4", "typ"),
                                                           ("metal2_2mm", "sg13g2_buf_4", "typ")]


def test_c_error_without_a_solve_or_a_value_fails():
    with pytest.raises(readback.ReadbackError, match="no solver result for net metal2_2mm"):
        readback.c_errors([_readback("metal2_2mm", "typ", 1e-13)], {})
    with pytest.raises(readback.ReadbackError, match="OpenSTA holds wire C 0.0 F"):
        readback.c_errors([_readback("metal2_2mm", "typ", 0.0)], {"metal2_2mm": SimpleNamespace(c=7e-11)})


def test_r_error_against_the_stack_by_hand():
    # The typ value held in the slow file: 1900.66 Ω against 2570.22 Ω
    item = _readback("metal2_4mm", "slow", 0.0, sta_r=1900.66)
    errors = readback.r_errors([item], STACK)
    assert errors[("metal2_4mm", "sg13g2_buf_4", "slow")] == pytest.approx(1900.66 / 2570.22 - 1, rel=1e-5)


@pytest.mark.parametrize("corner", ["typ", "slow", "fast"])
def test_r_error_of_a_file_at_the_reference_temperature_fails(corner):
    at = nets.corner(CORNERS, corner)
    reference = replace(at, temperature=MODELS["Metal2"].reference_temperature)
    wrong = sample.ladder(MODELS, _net("metal2_4mm"), reference, 20).resistance
    errors = readback.r_errors([_readback("metal2_4mm", corner, 0.0, sta_r=wrong)], STACK)
    # The row's bound is 0.1%; typ lies 1.85 K from T0, 0.65% in R
    assert abs(errors[("metal2_4mm", "sg13g2_buf_4", corner)]) > 0.001

    errors = readback.r_errors([_readback("metal2_4mm", corner, 0.0)], STACK)
    assert abs(errors[("metal2_4mm", "sg13g2_buf_4", corner)]) < 1e-9


@pytest.mark.parametrize("resistance", [0.0, float("nan")])
def test_r_error_without_a_resistance_fails(resistance):
    with pytest.raises(readback.ReadbackError, match="Elmore delay implies R"):
        readback.r_errors([_readback("metal2_2mm", "typ", 1e-13, sta_r=resistance)], STACK)


def test_reader_r_error_against_the_stack_by_hand():
    # ogwire's reader summing the typ value from the slow file, OpenSTA holding the slow one
    item = _readback("metal2_4mm", "slow", 0.0)
    item = replace(item, spef=SimpleNamespace(resistance=1900.66))
    errors = readback.r_errors([item], STACK, reader="ogwire")
    assert errors[("metal2_4mm", "sg13g2_buf_4", "slow")] == pytest.approx(1900.66 / 2570.22 - 1, rel=1e-5)
    assert abs(readback.r_errors([item], STACK)[("metal2_4mm", "sg13g2_buf_4", "slow")]) < 1e-9


@pytest.mark.parametrize("resistance", [0.0, float("nan")])
def test_reader_r_error_without_a_resistance_fails(resistance):
    item = replace(_readback("metal2_2mm", "typ", 1e-13), spef=SimpleNamespace(resistance=resistance))
    with pytest.raises(readback.ReadbackError, match=r"ogwire's SPEF reader sums \*RES to R"):
        readback.r_errors([item], STACK, reader="ogwire")


def test_unknown_reader_fails():
    with pytest.raises(readback.ReadbackError, match="reader 'magic' is not one of opensta, ogwire"):
        readback.r_errors([_readback("metal2_2mm", "typ", 1e-13)], STACK, reader="magic")


# --- Resistance afresh ------------------------------------------------------

@pytest.mark.parametrize("corner, hand", [("slow", 2570.22), ("typ", 1900.66), ("fast", 1465.44)])
def test_wire_resistance_by_hand(corner, hand):
    # 88 mΩ/sq at T0 = 300 K (26.85 °C) with TC1 3500 ppm/K, 4 mm drawn 0.20 µm
    # less 16 nm: 0.088 × (1 + 0.0035 × (T − 26.85)) × 4000 / 0.184
    resistance = readback.wire_resistance(STACK, _net("metal2_4mm"), nets.corner(CORNERS, corner))
    assert resistance == pytest.approx(hand, abs=0.005)


def test_wire_resistance_of_topmetal2_by_hand():
    # 11 mΩ/sq, TC1 3800 ppm/K, 5 mm drawn 10 µm less 140 nm, at 125 °C
    hand = 0.011 * (1 + 0.0038 * (125 - 26.85)) * 5000 / 9.86
    slow = nets.corner(CORNERS, "slow")
    assert readback.wire_resistance(STACK, _net("topmetal2_5mm"), slow) == pytest.approx(hand, rel=1e-9)


def test_stack_values_in_si():
    values = readback.wire_values(STACK, "Metal2")
    assert values["sheet_resistance"] == pytest.approx(0.088, rel=1e-12)
    assert values["tc1"] == pytest.approx(3500e-6, rel=1e-12)
    assert values["tc1_reference"] == pytest.approx(26.85, rel=1e-12)
    assert values["width_delta"] / 1e-9 == pytest.approx(-16, rel=1e-12)


def _garbled(change):
    data = copy.deepcopy(STACK)
    change(data["conductors"])
    return data


@pytest.mark.parametrize("change, message", [
    (lambda c: c["Metal2"]["sheet_resistance"]["target"].update(unit="Ω/sq"),
     r"sheet_resistance.target: unit 'Ω/sq' is not mΩ/sq"),
    (lambda c: c["Metal2"]["tc1_reference"].update(unit="°C"), r"tc1_reference: unit '°C' is not K"),
    (lambda c: c["Metal2"]["tc1"]["target"].update(value="3500"), r"tc1.target: value '3500' is not a finite"),
    (lambda c: c["Metal2"]["width_delta"]["target"].update(value=float("nan")), r"value nan is not a finite"),
    (lambda c: c["Metal2"].update(tc1=3500.0), r"tc1.target: 3500.0 is not a value with its unit"),
    (lambda c: c.pop("Metal2"), r"the stack file has no conductor Metal2"),
    (lambda c: c["Metal2"].pop("tc1"), r"stack conductor Metal2 tc1.target: not in the stack file"),
    (lambda c: c["Metal2"]["width_delta"].pop("target"), r"Metal2 width_delta.target: not in the stack file"),
    (lambda c: c["Metal2"]["sheet_resistance"]["target"].update(value=-88.0), r"is not a resistance above zero"),
])
def test_garbled_stack_value_fails(change, message):
    slow = nets.corner(CORNERS, "slow")
    with pytest.raises(readback.ReadbackError, match=message):
        readback.wire_resistance(_garbled(change), _net("metal2_4mm"), slow)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_takes_the_greatest_magnitude_in_either_order(order):
    errors = [(("metal2_2mm", "typ"), 0.012), (("topmetal2_5mm", "typ"), -0.031),
              (("metal2_4mm", "typ"), 0.004), (("topmetal2_1mm", "typ"), 0.029)]
    assert readback.worst(dict(errors[::order])) == (("topmetal2_5mm", "typ"), -0.031)


def test_worst_of_nothing_or_a_nan_fails():
    with pytest.raises(readback.ReadbackError, match="no net"):
        readback.worst({})
    with pytest.raises(readback.ReadbackError, match="non-finite error for metal2_2mm/typ"):
        readback.worst({("metal2_2mm", "typ"): float("nan"), ("metal2_4mm", "typ"): 0.01})


# --- Outputs bench ----------------------------------------------------------

def _spef_figures(tmp_path, stack_path):
    """The bench's SPEF part with real OpenSTA reads and the model's C in place of the solver's."""
    convergences = [SimpleNamespace(net=net.name, sections=20, steps=[]) for net in NETS]
    sections = sample.write_sections(convergences, nets.corner(CORNERS, "typ"), 0.0966, tmp_path / "sections.json")

    def solve(data, models, chosen, workers):
        return {net.name: SimpleNamespace(c=sample.wire_rc(models, net, 25.0)[1] / net.length, error=0.001)
                for net in chosen}

    return outputs.spef_figures(ROOT / "models" / "layers.json", ROOT / "models" / "layers.toml", tmp_path,
                                sections_path=sections, stack_path=stack_path, workers=1, solve=solve)


def test_outputs_bench_holds_each_file_to_the_stack(tmp_path, capsys):
    values = _spef_figures(tmp_path, ROOT / "tests" / "cases" / "stack.expected.json")
    assert values["spef_nets_written"] == 9
    assert values["spef_r_worst_pct"] <= 0.1
    assert values["spef_r_reader_worst_pct"] <= 0.1
    assert values["spef_c_worst_pct"] <= 0.1
    assert values["spef_sta_messages"] == 0
    assert capsys.readouterr().err == ""


@pytest.mark.parametrize("reader, field, figure, other", [
    ("spef", "resistance", "spef_r_reader_worst_pct", "spef_r_worst_pct"),
    ("sta",  "elmore",     "spef_r_worst_pct",        "spef_r_reader_worst_pct"),
])
def test_outputs_bench_holds_each_reader_apart(tmp_path, monkeypatch, reader, field, figure, other):
    # One reader holds metal2_4mm's slow file 0.2% high, the other reads it as written
    read_back = readback.read_back

    def shifted(ladders, folder, runs):
        items = read_back(ladders, folder, runs)
        for index, item in enumerate(items):
            if (item.ladder.net.name, item.ladder.corner.name) == ("metal2_4mm", "slow"):
                held = getattr(item, reader)
                items[index] = replace(item, **{reader: replace(held, **{field: getattr(held, field) * 1.002})})
        return items

    monkeypatch.setattr(readback, "read_back", shifted)
    values = _spef_figures(tmp_path, ROOT / "tests" / "cases" / "stack.expected.json")
    assert values[figure] == pytest.approx(0.2, rel=1e-3)
    assert values[other] < 0.01


def test_outputs_bench_without_a_stack_value_fails(tmp_path):
    data = copy.deepcopy(STACK)
    del data["conductors"]["TopMetal2"]["tc1"]
    stack_path = tmp_path / "stack.json"
    stack_path.write_text(json.dumps(data), encoding="utf-8")
    with pytest.raises(readback.ReadbackError, match="TopMetal2 tc1.target: not in the stack file"):
        _spef_figures(tmp_path, stack_path)


# --- Planted fault ----------------------------------------------------------

def test_units_fault_still_applies_and_reads_a_thousand_times_low(tmp_path):
    copy = tmp_path / "project"
    shutil.copytree(ROOT / "ogwire", copy / "ogwire", ignore=shutil.ignore_patterns("__pycache__"))
    shutil.copytree(ROOT / "decks", copy / "decks")
    fault = ROOT / "tests" / "faults" / "spef_units_ff_pf.patch"
    result = subprocess.run(["patch", "-p1", "-i", str(fault)], cwd=copy, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr

    script = ("import sys\n"
              "from ogwire import nets\n"
              "from ogwire.models import model, sample, spef\n"
              "models = model.load_models(sys.argv[1])\n"
              "net = nets.read_nets()[0]\n"
              "ladder = sample.ladder(models, net, nets.read_corners()[0], 20)\n"
              "path = spef.write([ladder], sys.argv[2], 'fault test')[0]\n"
              "print(spef.read_spef(path).capacitance / ladder.capacitance)\n")
    result = subprocess.run([sys.executable, "-c", script, str(ROOT / "models" / "layers.json"), str(tmp_path)],
                            cwd=copy, env={**os.environ, "PYTHONPATH": str(copy)}, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert float(result.stdout) == pytest.approx(1e-3, rel=1e-6)


# --- Deck against SPEF ------------------------------------------------------

@pytest.mark.parametrize("net", [net.name for net in NETS])
def test_deck_totals_equal_the_spef_totals(tmp_path, net):
    from ogwire.models import spef
    from ogwire.timing import ladder

    item = sample.ladder(MODELS, _net(net), nets.corner(CORNERS, "slow"), 40)
    deck_r, deck_c = ladder.totals(ladder.fill(item))
    read = spef.read_spef(spef.write([item], tmp_path, "deck test")[0])
    assert deck_r == pytest.approx(read.resistance, rel=1e-3)
    assert deck_c / FF == pytest.approx(read.capacitance / FF, rel=1e-3)
    assert read.sections == 40 and read.nodes == 41
