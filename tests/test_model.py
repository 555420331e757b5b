# ---------------------------------------------------------------------------
# tests/test_model.py
# Layer model: evaluation, ranges, resistance, coefficient file
# ---------------------------------------------------------------------------

import copy
import dataclasses
import importlib.util
import json
import math
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from ogwire.models import model
from ogwire.units import AF_PER_UM, UM

ROOT      = Path(__file__).parent.parent
COMMITTED = ROOT / "models" / "layers.json"


def _entry(**changes):
    entry = {
        "coefficients": {"a": 4.0, "b": 3.0, "c": 2.0, "d": 5.0},
        "nominal":      {"t_um": 0.5, "h_um": 1.0},
        "range":        {"w_um": [0.1, 30.0], "t_um": [0.375, 0.625], "h_um": [0.75, 1.25]},
        "drawn":        {"minimum_width_um": 0.2, "maximum_width_um": 30.0},
        "resistance":   {"sheet_mohm_per_square": 88.0, "width_delta_nm": -16.0,
                         "tc1_ppm_per_kelvin": 3500.0, "reference_kelvin": 300.0},
    }
    entry.update(changes)
    return entry


@pytest.fixture
def case():
    return model.layer_model("Metal2", _entry(), "case")


@pytest.fixture
def committed():
    return json.loads(COMMITTED.read_text())


# --- Capacitance ------------------------------------------------------------

def test_capacitance_by_hand(case):
    # u = 16, v = 0.5: 4 * 16 + 3 + 2 * 16^0.25 + 5 * 0.5^0.5, times eps0 in aF/µm
    expected = (64 + 3 + 4 + 5 * 0.7071067812) * 8.8541878128
    assert model.capacitance(case, 16 * UM, 0.5 * UM, 1.0 * UM) / AF_PER_UM == pytest.approx(expected, rel=1e-9)


def test_width_and_thickness_are_not_exchangeable(case):
    # A line where w and t differ must move when they swap
    wide = model.capacitance(case, 0.6 * UM, 0.4 * UM, 0.75 * UM)
    swapped = model.capacitance(case, 0.4 * UM, 0.6 * UM, 0.75 * UM)
    assert abs(swapped / wide - 1) > 0.02


def test_nominal_thickness_and_height_by_default(case):
    assert model.capacitance(case, 2 * UM) == model.capacitance(case, 2 * UM, 0.5 * UM, 1.0 * UM)


@pytest.mark.parametrize("name, low, high", [("w", 0.1, 30.0), ("t", 0.375, 0.625), ("h", 0.75, 1.25)])
def test_just_past_each_end_is_refused(case, name, low, high):
    geometry = {"w": 2 * UM, "t": 0.5 * UM, "h": 1.0 * UM}
    for end in (low, high):
        geometry[name] = end * UM
        assert model.capacitance(case, **geometry) > 0
    for past in (low * (1 - 1e-6), high * (1 + 1e-6)):
        geometry[name] = past * UM
        with pytest.raises(model.ModelError, match=f"{name} = .* outside the fitted range"):
            model.capacitance(case, **geometry)


def test_non_numeric_geometry_is_refused(case):
    with pytest.raises(model.ModelError, match="not a finite length"):
        model.capacitance(case, float("nan"))
    with pytest.raises(model.ModelError, match="not a finite length"):
        model.capacitance(case, "2e-6")


def test_negated_coefficients_are_refused(committed):
    metal2 = committed["layers"]["Metal2"]["coefficients"]
    for key in metal2:
        metal2[key] = -metal2[key]
    negated = model.read_models(committed)["Metal2"]
    first = re.escape(f"{metal2['a']:g}")
    with pytest.raises(model.ModelError, match=r"Metal2: C = -\d.* aF/µm at w = 0\.184 µm, t = 0\.49 µm, "
                                               r"h = .* µm is not finite and above zero; coefficients a, b, c, d = " + first):
        model.capacitance(negated, 0.184 * UM)


def test_capacitance_just_either_side_of_zero(case):
    # Only b left: C = eps0 b, so b = 1e-9 gives 8.854e-21 F/m
    for b, refused in ((1e-9, False), (0.0, True), (-1e-9, True)):
        constant = dataclasses.replace(case, coefficients=(0.0, b, 0.0, 0.0))
        if refused:
            with pytest.raises(model.ModelError, match="is not finite and above zero"):
                model.capacitance(constant, 2 * UM)
        else:
            assert model.capacitance(constant, 2 * UM) == pytest.approx(8.8541878128e-21, rel=1e-9, abs=0)


def test_single_negative_coefficient_with_positive_c_is_served(case):
    # b = -1: (64 - 1 + 4 + 5 * 0.7071067812) eps0 at u = 16, v = 0.5
    shifted = dataclasses.replace(case, coefficients=(4.0, -1.0, 2.0, 5.0))
    expected = (64 - 1 + 4 + 5 * 0.7071067812) * 8.8541878128
    assert model.capacitance(shifted, 16 * UM, 0.5 * UM, 1.0 * UM) / AF_PER_UM == pytest.approx(expected, rel=1e-9)


@pytest.mark.parametrize("bad", [math.nan, math.inf])
def test_non_finite_coefficient_is_refused_by_model_and_loader(case, committed, bad):
    with pytest.raises(model.ModelError, match=r"Metal2: C = (nan|inf) aF/µm at w = 2 µm"):
        model.capacitance(dataclasses.replace(case, coefficients=(4.0, bad, 2.0, 5.0)), 2 * UM)

    # Python's json reads NaN and Infinity
    committed["layers"]["Metal2"]["coefficients"]["b"] = bad
    text = json.dumps(committed)
    with pytest.raises(model.ModelError, match=r"Metal2\.coefficients: b = (nan|inf) is not a finite number"):
        model.read_models(json.loads(text))


def test_width_thickness_fault_still_applies_and_moves_c(tmp_path, committed):
    # The planted fault's context lines follow capacitance(); the patched copy
    # must still serve a 30 x 3 µm TopMetal2 line, at a different C
    fault = ROOT / "tests" / "faults" / "width_thickness_exchanged.patch"
    target = tmp_path / "ogwire" / "models" / "model.py"
    target.parent.mkdir(parents=True)
    shutil.copy(ROOT / "ogwire" / "models" / "model.py", target)
    result = subprocess.run(["patch", "-p1", "-i", str(fault)], cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    specification = importlib.util.spec_from_file_location("patched_model", target)
    patched = importlib.util.module_from_spec(specification)
    specification.loader.exec_module(patched)

    wide = 30 * UM - 0.14 * UM
    good = model.capacitance(model.read_models(committed)["TopMetal2"], wide, 3 * UM)
    bad = patched.capacitance(patched.read_models(committed)["TopMetal2"], wide, 3 * UM)
    assert bad / good - 1 < -0.05


# --- Resistance -------------------------------------------------------------

def test_resistance_by_hand(committed):
    # Metal2, drawn 0.2 µm at 125 °C: 88 mΩ/sq, dW -16 nm, TC1 3500 ppm/K from
    # T0 = 300 K; 0.088 * (1 + 0.0035 * 98.15) / 0.184 = 0.642555 Ω/µm, so
    # 4 mm is 2.570 kΩ
    metal2 = model.read_models(committed)["Metal2"]
    assert model.resistance(metal2, 0.2 * UM, 125.0) * UM == pytest.approx(0.642555, rel=1e-5)


def test_resistance_follows_temperature_both_ways(case):
    cold, reference, hot = (model.resistance(case, 0.2 * UM, t) for t in (-40.0, 26.85, 125.0))
    assert cold < reference < hot
    assert reference * UM == pytest.approx(0.088 / 0.184, rel=1e-9)


def test_resistance_of_a_width_lost_to_the_delta_fails(case):
    with pytest.raises(model.ModelError, match="effective width"):
        model.resistance(case, 0.016 * UM, 25.0)


def test_temperature_just_past_absolute_zero_fails(case):
    flat = dataclasses.replace(case, tc1=0.0)
    assert model.resistance(flat, 0.2 * UM, -273.15 + 1e-9) * UM == pytest.approx(0.088 / 0.184, rel=1e-9)
    for temperature in (-273.15, -273.15 - 1e-9, math.nan, math.inf):
        with pytest.raises(model.ModelError, match="°C is not finite and above 0 K"):
            model.resistance(flat, 0.2 * UM, temperature)


def test_negative_tc1_until_the_sheet_resistance_reaches_zero(case):
    # TC1 -3500 ppm/K from 26.85 °C reaches zero 285.714 K higher
    falling = dataclasses.replace(case, tc1=-3500e-6)
    zero = 26.85 + 1 / 3500e-6
    assert model.resistance(falling, 0.2 * UM, 125.0) < model.resistance(falling, 0.2 * UM, 25.0)
    assert model.resistance(falling, 0.2 * UM, zero - 1e-3) > 0
    for temperature in (zero + 1e-3, zero + 100):
        with pytest.raises(model.ModelError, match=r"Metal2: sheet resistance -.* mΩ/sq at .* °C \(TC1 -3500 ppm/K\) "
                                                   "is not finite and above zero"):
            model.resistance(falling, 0.2 * UM, temperature)


# --- Coefficient file -------------------------------------------------------

def test_committed_file_reads(committed):
    models = model.read_models(committed, "models/layers.json")
    assert list(models) == ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
    assert models["TopMetal1"].minimum_width == pytest.approx(1.64 * UM)


def test_missing_coefficient_fails(committed):
    del committed["layers"]["Metal3"]["coefficients"]["c"]
    with pytest.raises(model.ModelError, match=r"Metal3\.coefficients: c is missing"):
        model.read_models(committed)


def test_non_numeric_coefficient_fails(committed):
    committed["layers"]["Metal4"]["coefficients"]["d"] = "5.7"
    with pytest.raises(model.ModelError, match=r"Metal4\.coefficients: d = '5.7' is not a finite number"):
        model.read_models(committed)


def test_unknown_layer_fails(committed):
    committed["layers"]["Metal9"] = copy.deepcopy(committed["layers"]["Metal5"])
    with pytest.raises(model.ModelError, match="unknown layer Metal9"):
        model.read_models(committed)


def test_unknown_coefficient_fails(committed):
    committed["layers"]["Metal1"]["coefficients"]["e"] = 1.0
    with pytest.raises(model.ModelError, match="unknown coefficient e"):
        model.read_models(committed)


def test_garbled_range_and_form_fail(committed):
    changed = copy.deepcopy(committed)
    changed["layers"]["Metal1"]["range"]["w_um"] = [30.0, 0.1]
    with pytest.raises(model.ModelError, match="needs 0 < low < high"):
        model.read_models(changed)
    changed = copy.deepcopy(committed)
    changed["form"] = "C = eps0 [a (w/h) + b]"
    with pytest.raises(model.ModelError, match="form"):
        model.read_models(changed)


# --- Resistance inputs ------------------------------------------------------

def _resistance_entry(**changes):
    entry = _entry()
    entry["resistance"].update(changes)
    return entry


@pytest.mark.parametrize("kelvin", [0.0, -1e-9, -300.0])
def test_reference_temperature_at_or_below_zero_kelvin_fails(kelvin):
    with pytest.raises(model.ModelError, match=rf"case\.resistance: reference_kelvin = {kelvin:g} is not above 0 K"):
        model.layer_model("Metal2", _resistance_entry(reference_kelvin=kelvin), "case")


def test_reference_temperature_just_above_zero_kelvin_reads():
    layer = model.layer_model("Metal2", _resistance_entry(reference_kelvin=1e-9), "case")
    assert layer.reference_temperature == pytest.approx(-273.15, abs=1e-6)


@pytest.mark.parametrize("sheet", [0.0, -1e-9, -88.0])
def test_sheet_resistance_at_or_below_zero_fails(sheet):
    with pytest.raises(model.ModelError, match=rf"case\.resistance: sheet_mohm_per_square = {sheet:g} is not above zero"):
        model.layer_model("Metal2", _resistance_entry(sheet_mohm_per_square=sheet), "case")


def test_sheet_resistance_just_above_zero_reads():
    layer = model.layer_model("Metal2", _resistance_entry(sheet_mohm_per_square=1e-9), "case")
    assert layer.sheet_resistance == pytest.approx(1e-12, rel=1e-12, abs=0)


@pytest.mark.parametrize("key", ["sheet_mohm_per_square", "reference_kelvin", "tc1_ppm_per_kelvin", "width_delta_nm"])
@pytest.mark.parametrize("bad", [math.nan, math.inf, -math.inf, "88", None])
def test_resistance_input_not_a_finite_number_fails(key, bad):
    with pytest.raises(model.ModelError, match=rf"case\.resistance: {key} = .* is not a finite number"):
        model.layer_model("Metal2", _resistance_entry(**{key: bad}), "case")


def test_resistance_input_missing_fails():
    entry = _entry()
    del entry["resistance"]["reference_kelvin"]
    with pytest.raises(model.ModelError, match=r"case\.resistance: reference_kelvin is missing"):
        model.layer_model("Metal2", entry, "case")


def test_width_delta_of_either_sign_reads_until_it_takes_the_whole_width():
    # Minimum drawn width 0.2 µm: a delta of -200 nm leaves nothing
    for delta in (16.0, -199.999):
        layer = model.layer_model("Metal2", _resistance_entry(width_delta_nm=delta), "case")
        assert model.effective_width(layer, 0.2 * UM) == pytest.approx(0.2 * UM + delta * 1e-9, rel=1e-9, abs=0)
    for delta in (-200.001, -500.0):
        with pytest.raises(model.ModelError, match=rf"case\.resistance: width_delta_nm = {delta:g} leaves the minimum "
                                                   r"drawn width 0\.2 µm no effective width"):
            model.layer_model("Metal2", _resistance_entry(width_delta_nm=delta), "case")


def test_tc1_of_either_sign_reads():
    for tc1 in (3500.0, -3500.0, 0.0):
        assert model.layer_model("Metal2", _resistance_entry(tc1_ppm_per_kelvin=tc1), "case").tc1 == tc1 * 1e-6


def test_zero_reference_temperature_in_the_committed_file_fails(committed):
    committed["layers"]["Metal5"]["resistance"]["reference_kelvin"] = 0
    with pytest.raises(model.ModelError, match=r"Metal5\.resistance: reference_kelvin = 0 is not above 0 K"):
        model.read_models(committed)


def test_missing_and_unreadable_files_fail(tmp_path):
    with pytest.raises(model.ModelError, match="not found; run ogwire fit"):
        model.load_models(tmp_path / "layers.json")
    (tmp_path / "layers.json").write_text('{"generator": ')
    with pytest.raises(model.ModelError, match="not JSON"):
        model.load_models(tmp_path / "layers.json")
