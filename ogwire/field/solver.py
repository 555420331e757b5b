# ---------------------------------------------------------------------------
# ogwire/field/solver.py
# Reference 2D finite-difference line-to-ground capacitance
# ---------------------------------------------------------------------------

import bisect
import math
import numbers
import time
from collections.abc import Sequence
from dataclasses import dataclass
from typing import NamedTuple

import numpy as np
import scipy.sparse as sparse
import scipy.sparse.linalg as sparse_linalg

from ogwire.units import EPS0, check_permittivity

Dielectric = float | Sequence[tuple[float, float]]

REFINEMENT     = 1.5     # step ratio between mesh levels
FIRST_STEP     = 0.02    # finest step at level 0, fraction of min(w, t, h)
GROWTH         = 0.2     # step growth per unit distance at level 0
ORDER_BAND     = (0.5, 4.0)
FALLBACK_ORDER = 1.0
NO_CHANGE      = 1e-12   # spread of three meshes taken as no change, fraction of the finest


class GeometryError(ValueError):
    """A line or dielectric that cannot be solved."""


class SolverAccuracyError(RuntimeError):
    """A mesh value or Richardson estimate unfit for use, or one above the limit after refinement."""

    def __init__(self, message, solution=None):
        super().__init__(message)
        self.solution = solution


@dataclass(frozen=True)
class Solution:
    c:       float    # F/m, finest mesh
    error:   float    # Richardson estimate of the relative error of c
    values:  tuple    # F/m on each mesh solved, coarse to fine
    levels:  tuple    # mesh level of each value
    order:   float    # observed convergence order, nan if not determinable
    seconds: float    # wall time of all solves


@dataclass(frozen=True)
class Mesh:
    x:            np.ndarray    # m, mesh lines from the symmetry line outward
    y:            np.ndarray    # m, mesh lines from the ground plane upward
    permittivity: np.ndarray    # relative, per cell, shape (len(y) - 1, len(x) - 1)
    edge_column:  int           # index of x = w/2
    bottom_row:   int           # index of y = h
    top_row:      int           # index of y = h + t


# --- Input checks -----------------------------------------------------------

def _real(value):
    return isinstance(value, numbers.Real) and not isinstance(value, bool)


def _check_lengths(w, t, h):
    for name, value in (("w", w), ("t", t), ("h", h)):
        if not _real(value) or not math.isfinite(value) or value <= 0:
            raise GeometryError(f"{name} = {value!r}: must be a finite length above zero (m)")


def _slabs(dielectric):
    """Validated slabs (z_top, er), neighbours of equal er merged."""
    if _real(dielectric):
        check_permittivity(dielectric, GeometryError)
        return ((math.inf, float(dielectric)),)

    if isinstance(dielectric, (str, bytes)) or not isinstance(dielectric, Sequence):
        raise GeometryError(f"dielectric {dielectric!r}: expected a permittivity or a sequence of (z_top, er)")
    if len(dielectric) == 0:
        raise GeometryError("dielectric: empty slab list")

    slabs = []
    below = 0.0
    for index, slab in enumerate(dielectric):
        if isinstance(slab, (str, bytes)) or not isinstance(slab, Sequence) or len(slab) != 2:
            raise GeometryError(f"slab {index} {slab!r}: expected (z_top, er)")
        top, er = slab
        if not _real(top) or math.isnan(top) or top <= below:
            raise GeometryError(f"slab {index} z_top {top!r}: must lie above {below!r} (ascending from the ground plane)")
        if not _real(er) or not math.isfinite(er) or er < 1.0:
            raise GeometryError(f"slab {index} er {er!r}: must be finite and at least 1")
        # Equal neighbours form no interface and get no mesh line
        if slabs and slabs[-1][1] == er:
            slabs[-1] = (float(top), float(er))
        else:
            slabs.append((float(top), float(er)))
        below = top
    return tuple(slabs)


# --- Richardson ---------------------------------------------------------------

def richardson(values, ratio: float = REFINEMENT) -> tuple[float, float, float]:
    """Extrapolate three values on meshes refined by ratio; (value, error, order)."""
    coarse, middle, fine = (float(value) for value in values[-3:])
    for value in (coarse, middle, fine):
        if not math.isfinite(value) or value <= 0:
            raise SolverAccuracyError(
                f"Richardson values {values[-3:]!r} include {value!r}, not finite and above zero")

    # Refuse meshes that agree to round-off. A real discretisation always
    # moves between meshes, so no change means a dead solve.
    spread = max(coarse, middle, fine) - min(coarse, middle, fine)
    if spread <= NO_CHANGE * fine:
        raise SolverAccuracyError(
            f"no change between meshes in {values[-3:]!r}: spread {spread!r} "
            f"within {NO_CHANGE:g} of the finest value")

    first = middle - coarse
    second = fine - middle
    order = math.nan
    if first * second > 0.0:
        observed = math.log(first / second) / math.log(ratio)
        if ORDER_BAND[0] <= observed <= ORDER_BAND[1]:
            order = observed

    # Take first order where the differences change sign or the observed
    # order is implausible; that overstates the error of a second-order scheme.
    used = order if math.isfinite(order) else FALLBACK_ORDER
    extrapolated = fine + second / (ratio ** used - 1.0)
    if not math.isfinite(extrapolated) or extrapolated <= 0:
        raise SolverAccuracyError(
            f"Richardson values {values[-3:]!r}: extrapolation {extrapolated!r} is not finite and above zero")
    error = abs(fine - extrapolated) / extrapolated
    return extrapolated, error, order


# --- Mesh ---------------------------------------------------------------------

class _Grading:
    """Step density first + growth * distance to the nearest graded point."""

    def __init__(self, graded, start, stop, first, growth):
        self.first = first
        self.growth = growth
        graded = sorted(graded)
        middles = [(low + high) / 2 for low, high in zip(graded, graded[1:])]
        breaks = sorted({start, stop, *graded, *middles})
        self.breaks = [point for point in breaks if start <= point <= stop]
        self.nearest = []
        for low, high in zip(self.breaks, self.breaks[1:]):
            centre = (low + high) / 2
            self.nearest.append(min(graded, key=lambda point: abs(point - centre)))
        self.stretched = [0.0]
        for piece, (low, high) in enumerate(zip(self.breaks, self.breaks[1:])):
            self.stretched.append(self.stretched[-1] + self._span(piece, low, high))

    def _step(self, distance):
        return self.first + self.growth * distance

    def _span(self, piece, low, high):
        point = self.nearest[piece]
        return abs(math.log(self._step(abs(high - point)) / self._step(abs(low - point)))) / self.growth

    def stretch(self, position):
        piece = min(bisect.bisect_right(self.breaks, position) - 1, len(self.breaks) - 2)
        return self.stretched[piece] + self._span(piece, self.breaks[piece], position)

    def position(self, stretched):
        piece = min(bisect.bisect_right(self.stretched, stretched) - 1, len(self.breaks) - 2)
        low = self.breaks[piece]
        point = self.nearest[piece]
        rest = self.growth * (stretched - self.stretched[piece])
        if low >= point:
            return point + (self._step(low - point) * math.exp(rest) - self.first) / self.growth
        return point - (self._step(point - low) * math.exp(-rest) - self.first) / self.growth


def _lines(fixed, graded, first, growth):
    """Mesh lines through every fixed position, evenly spaced in stretched length."""
    grading = _Grading(graded, fixed[0], fixed[-1], first, growth)
    lines = [fixed[0]]
    for low, high in zip(fixed, fixed[1:]):
        begin, end = grading.stretch(low), grading.stretch(high)
        cells = max(1, math.ceil(end - begin - 1e-9))
        for cell in range(1, cells):
            lines.append(grading.position(begin + (end - begin) * cell / cells))
        lines.append(high)
    return np.array(lines)


def _merge(positions, tolerance):
    merged = []
    for position in sorted(positions):
        if not merged or position - merged[-1] > tolerance:
            merged.append(position)
    return merged


def build_mesh(w: float, t: float, h: float, dielectric: Dielectric = 1.0, level: int = 1,
               box_factor: float = 30.0) -> Mesh:
    """Graded tensor mesh of the half cross-section x >= 0."""
    _check_lengths(w, t, h)
    slabs = _slabs(dielectric)
    if isinstance(level, bool) or not isinstance(level, numbers.Integral) or level < 0:
        raise ValueError(f"level {level!r}: must be an integer of 0 or more")
    if not _real(box_factor) or not math.isfinite(box_factor) or box_factor < 2.0:
        raise ValueError(f"box_factor {box_factor!r}: must be finite and at least 2")

    # Lengths in units of h
    width, thickness = w / h, t / h
    box = box_factor * max(width, 1.0 + thickness)
    first = FIRST_STEP * min(width, thickness, 1.0) / REFINEMENT ** level
    growth = GROWTH / REFINEMENT ** level
    tolerance = 1e-9 * min(width, thickness, 1.0)

    # Lines
    x = _lines([0.0, width / 2, box], [width / 2], first, growth)
    interfaces = [top / h for top, _ in slabs[:-1] if top / h < box - tolerance]
    graded = _merge([1.0, 1.0 + thickness, *interfaces], tolerance)
    fixed = _merge([0.0, *graded, box], tolerance)
    y = _lines(fixed, graded, first, growth)

    # Permittivity per cell
    tops = np.array([top / h for top, _ in slabs[:-1]] + [math.inf])
    relative = np.array([er for _, er in slabs])
    centres = (y[:-1] + y[1:]) / 2
    rows = relative[np.searchsorted(tops, centres)]
    permittivity = np.repeat(rows[:, None], len(x) - 1, axis=1)

    return Mesh(
        x=x * h,
        y=y * h,
        permittivity=permittivity,
        edge_column=int(np.argmin(abs(x - width / 2))),
        bottom_row=int(np.argmin(abs(y - 1.0))),
        top_row=int(np.argmin(abs(y - 1.0 - thickness))),
    )


# --- Solve --------------------------------------------------------------------

def _conductances(mesh):
    """Edge conductances (relative, per unit eps0) of the half cross-section."""
    dx = np.diff(mesh.x)
    dy = np.diff(mesh.y)
    eps = mesh.permittivity

    # Interfaces are mesh lines, so an edge along one takes the area-weighted
    # (parallel) mean of the cells on both sides, and an edge across one lies in
    # a single slab, where its series mean is that slab's value; the normal flux
    # stays continuous. The symmetry line keeps only its inner half-cells.
    padded_rows = np.pad(eps * dy[:, None], ((1, 1), (0, 0)))
    horizontal = (padded_rows[:-1] + padded_rows[1:]) / (2 * dx[None, :])
    padded_columns = np.pad(eps * dx[None, :], ((0, 0), (1, 1)))
    vertical = (padded_columns[:, :-1] + padded_columns[:, 1:]) / (2 * dy[:, None])
    return horizontal, vertical


def _solve_mesh(mesh):
    rows, columns = len(mesh.y), len(mesh.x)
    node = np.arange(rows * columns).reshape(rows, columns)
    horizontal, vertical = _conductances(mesh)

    # Edges
    first = np.concatenate([node[:, :-1].ravel(), node[:-1, :].ravel()])
    second = np.concatenate([node[:, 1:].ravel(), node[1:, :].ravel()])
    conductance = np.concatenate([horizontal.ravel(), vertical.ravel()])

    # Fixed nodes
    potential = np.zeros((rows, columns))
    potential[mesh.bottom_row:mesh.top_row + 1, :mesh.edge_column + 1] = 1.0
    fixed = np.zeros((rows, columns), dtype=bool)
    fixed[mesh.bottom_row:mesh.top_row + 1, :mesh.edge_column + 1] = True
    fixed[0, :] = fixed[-1, :] = fixed[:, -1] = True
    potential, fixed = potential.ravel(), fixed.ravel()

    # Laplacian
    count = rows * columns
    laplacian = sparse.coo_matrix(
        (np.concatenate([conductance, conductance, -conductance, -conductance]),
         (np.concatenate([first, second, first, second]),
          np.concatenate([first, second, second, first]))),
        shape=(count, count)).tocsr()
    free = np.flatnonzero(~fixed)
    reduced = laplacian[free][:, free].tocsc()
    load = -(laplacian[free] @ potential)

    factor = sparse_linalg.splu(reduced, permc_spec="MMD_AT_PLUS_A")
    potential[free] = factor.solve(load)

    # Energy of both halves
    drop = potential[first] - potential[second]
    return 2.0 * EPS0 * float(np.sum(conductance * drop * drop))


def solve(w: float, t: float, h: float, dielectric: Dielectric = 1.0, level: int = 1,
          box_factor: float = 30.0) -> float:
    """Capacitance per unit length (F/m) of the line at 1 V on one mesh level."""
    value = _solve_mesh(build_mesh(w, t, h, dielectric, level, box_factor))
    if not math.isfinite(value) or value <= 0:
        raise SolverAccuracyError(
            f"w={w!r} t={t!r} h={h!r} level {level}: mesh value {value!r} F/m is not finite and above zero")
    return value


def _estimate(values, w, t, h, levels):
    _, error, order = richardson(values)
    if not math.isfinite(error) or error <= 0:
        raise SolverAccuracyError(
            f"w={w!r} t={t!r} h={h!r}: Richardson estimate {error!r} on levels {levels[-3:]} "
            "is not finite and above zero")
    return error, order


def capacitance(w: float, t: float, h: float, dielectric: Dielectric = 1.0, box_factor: float = 30.0,
                limit: float = 0.003) -> Solution:
    """Capacitance (F/m) from meshes 0, 1, 2 with a Richardson error estimate.

    An estimate above limit adds mesh 3 and takes the estimate from 1, 2, 3;
    values and levels keep every mesh solved.
    """
    if not _real(limit) or not limit > 0:
        raise ValueError(f"limit {limit!r}: must be a positive fraction")
    start = time.perf_counter()
    levels = [0, 1, 2]
    values = [solve(w, t, h, dielectric, level, box_factor) for level in levels]
    error, order = _estimate(values, w, t, h, levels)

    if error > limit:
        levels.append(3)
        values.append(solve(w, t, h, dielectric, 3, box_factor))
        error, order = _estimate(values, w, t, h, levels)

    solution = Solution(
        c=values[-1],
        error=error,
        values=tuple(values),
        levels=tuple(levels),
        order=order,
        seconds=time.perf_counter() - start,
    )
    if error > limit:
        raise SolverAccuracyError(
            f"w={w!r} t={t!r} h={h!r} dielectric={dielectric!r}: Richardson estimate "
            f"{error:.3%} above {limit:.3%} on levels {levels[-3:]}", solution)
    return solution


# --- Plate --------------------------------------------------------------------

PLATE_WIDTHS = (50.0, 100.0, 200.0)    # plate line widths, in gaps
PLATE_GROWTH = 1e-9                    # least a * w against C at the widest plate


def _area_term(widths, values):
    # Fit C = a w + b + c ln w on three widths and keep a. A wide line's
    # fringe still grows as ln w, so a two-width slope keeps part of it
    # (about +0.3% at 50 and 100 gaps on Metal2 over Metal1).
    system = np.array([[w, 1.0, math.log(w)] for w in widths])
    return float(np.linalg.solve(system, np.array(values, dtype=float))[0])


class Plate(NamedTuple):
    area:       float    # F/m², area term on the finest mesh
    error:      float    # Richardson estimate of the area term
    line_error: float    # worst Richardson estimate of the line solves


def area_capacitance(t: float, h: float, dielectric: Dielectric) -> Plate:
    """Area capacitance (F/m²) of a wide line at height h, with its Richardson estimates."""
    widths = [factor * h for factor in PLATE_WIDTHS]
    solutions = [capacitance(w, t, h, dielectric) for w in widths]
    levels = sorted(set().union(*(s.levels for s in solutions)))
    areas = []
    for mesh in levels:
        values = [s.values[s.levels.index(mesh)] if mesh in s.levels
                  else solve(w, t, h, dielectric, level=mesh)
                  for s, w in zip(solutions, widths)]
        area = _area_term(widths, values)

        # Refuse an area term lost in the round-off of C
        widest = values[-1]
        grows = math.isfinite(area) and area * widths[-1] > PLATE_GROWTH * abs(widest)
        if not grows:
            raise SolverAccuracyError(
                f"t={t!r} h={h!r} dielectric={dielectric!r}: the capacitance does not grow with the width "
                f"on level {mesh}: area term {area:.3g} F/m² from C = {widest:.6g} F/m at w = {widths[-1]:.4g} m")
        areas.append(area)
    _, error, _ = richardson(areas[-3:])
    return Plate(areas[-1], error, max(s.error for s in solutions))
