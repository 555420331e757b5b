# ---------------------------------------------------------------------------
# tests/test_fem.py
# Finite elements against the finite-difference reference
# ---------------------------------------------------------------------------

import math

import pytest

from ogwire.field import solver
from ogwire.field.fem import fem_capacitance
from ogwire.field.solver import GeometryError
from ogwire.units import UM

ADVANCED = (2.0 * UM, 1.3 * UM, 0.75 * UM, 3.9)
METAL1   = (0.16 * UM, 0.42 * UM, 1.08 * UM, [(0.40 * UM, 3.95), (0.44 * UM, 6.5), (math.inf, 4.1)])


@pytest.mark.parametrize("case", [ADVANCED, METAL1], ids=["advanced", "metal1"])
def test_finite_elements_agree_with_the_reference(case):
    reference = solver.capacitance(*case).c
    elements = fem_capacitance(*case)

    assert abs(elements / reference - 1) < 0.005


def test_finite_elements_converge_under_refinement():
    coarse = fem_capacitance(*ADVANCED, refine=1.0)
    fine = fem_capacitance(*ADVANCED, refine=2.0)

    assert fine < coarse
    assert abs(fine / coarse - 1) < 0.002


@pytest.mark.parametrize("w, t, h, dielectric", [(0.0, UM, UM, 1.0), (UM, math.nan, UM, 1.0), (UM, UM, UM, []),
                                                 (UM, UM, UM, [(2 * UM, 4.1), (UM, 3.9)])])
def test_bad_geometry_fails(w, t, h, dielectric):
    with pytest.raises(GeometryError):
        fem_capacitance(w, t, h, dielectric)
