# ---------------------------------------------------------------------------
# tests/test_conformal.py
# Thin strip over ground: conformal map against limits and solver
# ---------------------------------------------------------------------------

import math

import pytest
from scipy.integrate import quad

from ogwire.field import solver
from ogwire.field.conformal import mapping_parameters, thin_strip_capacitance
from ogwire.units import EPS0, UM, to_af_per_um

THIN = 1e-4    # t/h of the solver's strip; 1e-4 to 1e-5 moves C by about 0.015%


def _palmer(ratio):
    return ratio + 2 / math.pi * (1 + math.log(math.pi * ratio))


@pytest.mark.parametrize("m", [1e-3, 0.3, 0.9, 0.999])
def test_closed_form_lengths_match_the_mapping_integral(m):
    a, ratio = mapping_parameters(m, 1 - m)

    def integrand(t):
        return (t - a) / math.sqrt(abs(t * (t - m) * (t - 1)))

    top = -quad(integrand, 0, a, limit=200)[0]
    bottom = quad(integrand, a, m, limit=200)[0]
    height = quad(integrand, m, 1, limit=200)[0]
    assert top == pytest.approx(bottom, rel=1e-8)
    assert 2 * bottom / height == pytest.approx(ratio, rel=1e-8)


def test_narrow_strip_approaches_a_thin_wire():
    ratio = 1e-4
    wire = 2 * math.pi * EPS0 / math.log(8 / ratio)

    assert to_af_per_um(thin_strip_capacitance(ratio * UM, UM)) == pytest.approx(to_af_per_um(wire), rel=1e-6)


def test_wide_strip_approaches_plate_and_fringe():
    residual = {}
    for ratio in (100, 400):
        c = thin_strip_capacitance(ratio * UM, UM) / EPS0
        residual[ratio] = abs(c - _palmer(ratio)) / (c - ratio)
    plate = thin_strip_capacitance(400 * UM, UM) / (EPS0 * 400)

    assert residual[100] < 0.01
    assert residual[400] < residual[100]
    assert 1.0 < plate < 1.015


def test_permittivity_scales_the_value():
    assert to_af_per_um(thin_strip_capacitance(UM, UM, 3.9)) == pytest.approx(
        to_af_per_um(3.9 * thin_strip_capacitance(UM, UM)), rel=1e-12)


def test_solver_thin_strip_matches_conformal_value():
    exact = thin_strip_capacitance(UM, UM)

    thin = solver.capacitance(UM, THIN * UM, UM, 1.0)
    thickness_effect = solver.solve(UM, THIN * UM, UM, 1.0, level=1) / solver.solve(UM, THIN / 10 * UM, UM, 1.0, level=1) - 1

    assert abs(thin.c / exact - 1) < 0.005
    assert abs(thickness_effect) < 0.001


@pytest.mark.parametrize("w, h, er", [(0.0, UM, 1.0), (UM, -UM, 1.0), (math.nan, UM, 1.0), (UM, UM, 0.5), (1e4 * UM, UM, 1.0)])
def test_bad_input_fails(w, h, er):
    with pytest.raises(ValueError):
        thin_strip_capacitance(w, h, er)
