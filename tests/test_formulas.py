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


def test_sidewall_term_carries_a_fifth_of_the_advanced_case():
    w, t, h, er = ADVANCED
    without = to_af_per_um(8.8541878128e-12 * er * (w / h + 0.77 + 1.06 * (w / h) ** 0.25))
    assert without / HAND_AF_PER_UM["van_der_meijs_fokkema"] - 1 == pytest.approx(-0.2256, abs=1e-3)


# --- Stated ranges ----------------------------------------------------------

def _inside(name, u, v):
    w, t, h = u * UM, v * UM, 1 * UM
    return [inside for _, inside in formulas.evaluate(w, t, h, 3.9)[name][1]]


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


def test_formulas_without_a_stated_range():
    assert _inside("parallel_plate", 1.0, 1.0) == []
    assert _inside("elmasry", 1.0, 1.0) == []


# --- Bad input --------------------------------------------------------------

@pytest.mark.parametrize("w, t, h, er", [
    (0.0,       1e-6,  1e-6,  3.9),
    (1e-6,      -1e-6, 1e-6,  3.9),
    (1e-6,      1e-6,  0.0,   3.9),
    (float("nan"), 1e-6, 1e-6, 3.9),
    (1e-6,      1e-6,  1e-6,  float("inf")),
    (1e-6,      1e-6,  1e-6,  "3.9"),
])
def test_bad_geometry_fails(w, t, h, er):
    with pytest.raises(formulas.FormulaError):
        formulas.evaluate(w, t, h, er)
