# ---------------------------------------------------------------------------
# tests/test_formulas.py
# Closed-form formulas against hand-calculated values
# ---------------------------------------------------------------------------

import math

import pytest

from ogwire import formulas
from ogwire.units import UM, to_af_per_um

# --- Advanced-design-rule case ----------------------------------------------

# w = 2 µm, t = 1.3 µm, h = 0.75 µm, er = 3.9, so eps = 34.5313 aF/µm per
# unit ratio, w/h = 2.66667 and t/h = 1.73333. Worked by hand:
#   parallel plate  2.66667                                     ->  92.084
#   Elmasry         2.66667 + 2 ln 2.73333 + 3.46667 ln 1.48780 -> 209.088
#   Yuan and Trick  1.8 + 2 pi / ln(1 + 1.15385 + 1.90763)      -> 216.962
#   Sakurai/Tamaru  3.06667 + 2.8 * 1.73333^0.222               -> 215.141
#   vdM and F       2.66667 + 0.77 + 1.06*1.27791 + 1.06*1.31656 -> 213.638
ADVANCED = (2.0 * UM, 1.3 * UM, 0.75 * UM, 3.9)
HAND_AF_PER_UM = {
    "parallel_plate":         92.084,
    "elmasry":               209.088,
    "yuan_trick":            216.962,
    "sakurai_tamaru":        215.141,
    "van_der_meijs_fokkema": 213.638,
}


@pytest.mark.parametrize("name", sorted(HAND_AF_PER_UM))
def test_advanced_case_against_hand_value(name):
    value = to_af_per_um(formulas.FORMULAS[name](*ADVANCED))
    assert value == pytest.approx(HAND_AF_PER_UM[name], rel=2e-5)


def test_yuan_trick_log_takes_whole_sum():
    w, t, h, er = ADVANCED
    k = 2 * h / t
    log_of_first_terms = 8.8541878128e-12 * er * (
        (w - t / 2) / h + 2 * math.pi / (math.log(1 + k) + math.sqrt(k * (k + 2))))
    assert abs(formulas.yuan_trick(w, t, h, er) / log_of_first_terms - 1) > 0.05


def test_sidewall_term_by_hand():
    # Fourfold t leaves every other term of equation (4) and doubles the
    # sidewall term 1.06 (t/h)^0.5, so the difference is that term once:
    #   34.5313 * 1.06 * 1.73333^0.5 = 34.5313 * 1.06 * 1.31656 -> 48.190
    w, t, h, er = ADVANCED
    thick = formulas.van_der_meijs_fokkema(w, 4 * t, h, er)
    thin = formulas.van_der_meijs_fokkema(w, t, h, er)
    assert to_af_per_um(thick - thin) == pytest.approx(48.190, rel=2e-5)


# --- Domain of Yuan and Trick -----------------------------------------------

# w = 0.5 µm, t = 1 µm, h = 1 µm, er = 3.9 puts the plate term at zero and
# k = 2, leaving the cylinder: 34.5313 * 2 pi / ln(3 + 8^0.5)
#   = 34.5313 * 2 pi / 1.76275 -> 123.08
def test_yuan_trick_at_w_equal_to_half_t():
    value = formulas.yuan_trick(0.5 * UM, 1.0 * UM, 1.0 * UM, 3.9)
    assert to_af_per_um(value) == pytest.approx(123.08, rel=5e-5)


@pytest.mark.parametrize("w, t", [
    (math.nextafter(0.5 * UM, 0.0), 1.0 * UM),
    (1.0 * UM,                      1e6 * UM),
], ids=["just-below-half-t", "far-below-half-t"])
def test_yuan_trick_undefined_below_half_t(w, t):
    with pytest.raises(formulas.UndefinedGeometry, match="w < t/2"):
        formulas.yuan_trick(w, t, 1.0 * UM, 3.9)


@pytest.mark.parametrize("name", sorted(formulas.FORMULAS))
def test_result_without_a_finite_value_is_undefined(name):
    # w/h overflows to infinity
    with pytest.raises(formulas.UndefinedGeometry, match="not finite and positive"):
        formulas.FORMULAS[name](1e300, 1e-300, 1e-300, 3.9)


def test_evaluate_names_the_undefined_formula():
    geometry = (0.4 * UM, 1.0 * UM, 1.0 * UM, 3.9)
    results = formulas.evaluate(*geometry)

    assert results["yuan_trick"].value is None
    assert results["yuan_trick"].undefined == "w < t/2"
    assert [inside for _, inside in results["yuan_trick"].ranges] == [False]
    for name in ("parallel_plate", "elmasry", "sakurai_tamaru", "van_der_meijs_fokkema"):
        assert results[name].value == formulas.FORMULAS[name](*geometry)
        assert results[name].value > 0
        assert results[name].undefined is None


# --- Stated ranges ----------------------------------------------------------

def _inside(name, u, v):
    w, t, h = u * UM, v * UM, 1 * UM
    return [inside for _, inside in formulas.evaluate(w, t, h, 3.9)[name].ranges]


@pytest.mark.parametrize("u, v, expected", [
    (0.301, 1.0,   [True]),
    (0.299, 1.0,   [False]),
    (29.9,  1.0,   [True]),
    (30.1,  1.0,   [False]),
    (1.0,   0.301, [True]),
    (1.0,   0.299, [False]),
    (1.0,   29.9,  [True]),
    (1.0,   30.1,  [False]),
])
def test_sakurai_tamaru_range(u, v, expected):
    assert _inside("sakurai_tamaru", u, v) == expected


@pytest.mark.parametrize("u, v, expected", [
    (1.001, 4.0,   [True,  True]),
    (0.999, 4.0,   [False, True]),
    (2.0,   0.101, [True,  True]),
    (2.0,   0.099, [False, True]),
    (2.0,   4.01,  [False, True]),
    (0.301, 10.0,  [False, True]),
    (0.299, 1.0,   [False, False]),
    (2.0,   10.01, [False, False]),
])
def test_van_der_meijs_fokkema_ranges(u, v, expected):
    assert _inside("van_der_meijs_fokkema", u, v) == expected


@pytest.mark.parametrize("u, v, expected", [
    (1.0,   0.5,  [True]),
    (1.0,   0.49, [False]),
    (1.0,   2.0,  [True]),
    (1.0,   2.01, [False]),
    (0.76,  1.5,  [True]),
    (0.74,  1.5,  [False]),
])
def test_yuan_trick_band(u, v, expected):
    assert _inside("yuan_trick", u, v) == expected


@pytest.mark.parametrize("name", ["parallel_plate", "elmasry"])
def test_evaluate_without_a_stated_range(name):
    result = formulas.evaluate(*ADVANCED)[name]
    assert to_af_per_um(result.value) == pytest.approx(HAND_AF_PER_UM[name], rel=2e-5)
    assert result.ranges == []


# --- Bad input --------------------------------------------------------------

@pytest.mark.parametrize("w, t, h, er", [
    (0.0,       1e-6,  1e-6,  3.9),
    (1e-6,      -1e-6, 1e-6,  3.9),
    (1e-6,      1e-6,  0.0,   3.9),
    (float("nan"), 1e-6, 1e-6, 3.9),
    (1e-6,      1e-6,  1e-6,  float("inf")),
    (1e-6,      1e-6,  1e-6,  "3.9"),
    (1e-6,      1e-6,  1e-6,  0.999),
    (1e-6,      1e-6,  1e-6,  True),
    (True,      1e-6,  1e-6,  3.9),
    (1e-6,      True,  1e-6,  3.9),
    (1e-6,      1e-6,  True,  3.9),
])
def test_bad_geometry_fails(w, t, h, er):
    with pytest.raises(formulas.FormulaError):
        formulas.evaluate(w, t, h, er)
