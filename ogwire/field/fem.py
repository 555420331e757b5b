# ---------------------------------------------------------------------------
# ogwire/field/fem.py
# Finite-element cross-check of the reference solver
# ---------------------------------------------------------------------------

import math

import numpy as np
import scipy.sparse.linalg as sparse_linalg
from skfem import Basis, BilinearForm, ElementTriP2, MeshTri
from skfem.helpers import dot, grad

from ogwire.field.solver import Dielectric, _check_lengths, _slabs
from ogwire.units import EPS0

FIRST_STEP = 0.05    # finest step at refine 1, fraction of min(w, t, h)
RATIO      = 1.3     # growth of neighbouring steps at refine 1


# --- Mesh ---------------------------------------------------------------------

def _graded_half(length, first, ratio):
    """Steps growing geometrically from one end, stretched to fill length."""
    steps = [min(first, length)]
    while sum(steps) < length:
        steps.append(steps[-1] * ratio)
    steps = np.array(steps)
    if len(steps) > 1 and steps[-1] < steps[-2]:
        steps = steps[:-1]
    return np.cumsum(steps) * length / steps.sum()


def _axis(fixed, graded, first, ratio):
    """Lines through every fixed position, graded away from graded positions."""
    lines = [fixed[0]]
    for low, high in zip(fixed, fixed[1:]):
        from_low, from_high = low in graded, high in graded
        length = high - low
        if from_low and from_high:
            half = _graded_half(length / 2, first, ratio)
            inner = [low + offset for offset in half] + [high - offset for offset in half[-2::-1]] + [high]
        elif from_high:
            inner = [high - offset for offset in _graded_half(length, first, ratio)[-2::-1]] + [high]
        else:
            inner = [low + offset for offset in _graded_half(length, first, ratio)]
        lines.extend(inner[:-1])
        lines.append(high)
    return np.array(lines)


def _triangulation(x, y):
    """Tensor grid split into triangles, diagonals alternating in a checkerboard."""
    columns = len(x)
    grid_x, grid_y = np.meshgrid(x, y)
    points = np.vstack([grid_x.ravel(), grid_y.ravel()])

    row, column = np.meshgrid(np.arange(len(y) - 1), np.arange(columns - 1), indexing="ij")
    row, column = row.ravel(), column.ravel()
    lower_left = row * columns + column
    lower_right = lower_left + 1
    upper_left = lower_left + columns
    upper_right = upper_left + 1

    # Alternate the diagonals to avoid a preferred direction
    flip = (row + column) % 2 == 1
    first = np.where(flip, [lower_left, lower_right, upper_left], [lower_left, lower_right, upper_right])
    second = np.where(flip, [lower_right, upper_right, upper_left], [lower_left, upper_right, upper_left])
    return points, np.hstack([first, second])


# --- Solve --------------------------------------------------------------------

@BilinearForm
def _energy_form(u, v, w):
    return w["permittivity"] * dot(grad(u), grad(v))


def fem_capacitance(w: float, t: float, h: float, dielectric: Dielectric = 1.0, box_factor: float = 30.0,
                    refine: float = 2.0) -> float:
    """Capacitance per unit length (F/m) by P2 finite elements on the half cross-section."""
    _check_lengths(w, t, h)
    slabs = _slabs(dielectric)
    if not math.isfinite(refine) or refine <= 0:
        raise ValueError(f"refine {refine!r}: must be a positive factor")
    if not math.isfinite(box_factor) or box_factor < 2.0:
        raise ValueError(f"box_factor {box_factor!r}: must be finite and at least 2")

    # Lengths in units of h
    width, thickness = w / h, t / h
    box = box_factor * max(width, 1.0 + thickness)
    first = FIRST_STEP * min(width, thickness, 1.0) / refine
    ratio = 1.0 + (RATIO - 1.0) / refine
    interfaces = sorted({round(top / h, 12) for top, _ in slabs[:-1] if top / h < box})

    # Lines and triangles
    x = _axis([0.0, width / 2, box], {width / 2}, first, ratio)
    graded = {1.0, round(1.0 + thickness, 12), *interfaces}
    y = _axis(sorted({0.0, box, *graded}), graded, first, ratio)
    points, triangles = _triangulation(x, y)
    basis = Basis(MeshTri(points, triangles), ElementTriP2())

    # Permittivity at the quadrature points, which never lie on an interface
    tops = np.array([top / h for top, _ in slabs[:-1]] + [math.inf])
    relative = np.array([er for _, er in slabs])
    quadrature_y = basis.mapping.F(basis.X)[1]
    matrix = _energy_form.assemble(basis, permittivity=relative[np.searchsorted(tops, quadrature_y)])

    # Conductor at 1 V, ground and box at 0 V
    dof_x, dof_y = basis.doflocs
    tolerance = 1e-9 * min(width, thickness, 1.0)
    conductor = (dof_x <= width / 2 + tolerance) & (dof_y >= 1.0 - tolerance) & (dof_y <= 1.0 + thickness + tolerance)
    outer = (dof_y <= tolerance) | (dof_y >= y[-1] - tolerance) | (dof_x >= x[-1] - tolerance)
    potential = np.where(conductor, 1.0, 0.0)
    free = np.flatnonzero(~(conductor | outer))

    matrix = matrix.tocsr()
    reduced = matrix[free][:, free].tocsc()
    load = -(matrix[free] @ potential)
    potential[free] = sparse_linalg.splu(reduced, permc_spec="MMD_AT_PLUS_A").solve(load)

    # Energy of both halves
    return 2.0 * EPS0 * float(potential @ (matrix @ potential))
