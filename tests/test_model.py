# ---------------------------------------------------------------------------
# tests/test_model.py
# Layer model: evaluation, ranges, resistance, coefficient file
# ---------------------------------------------------------------------------

import copy
import json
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


def test_missing_and_unreadable_files_fail(tmp_path):
    with pytest.raises(model.ModelError, match="not found; run ogwire fit"):
        model.load_models(tmp_path / "layers.json")
    (tmp_path / "layers.json").write_text('{"generator": ')
    with pytest.raises(model.ModelError, match="not JSON"):
        model.load_models(tmp_path / "layers.json")
