# ---------------------------------------------------------------------------
# tests/test_solver.py
# Accuracy and input checks of the reference solver
# ---------------------------------------------------------------------------

import math

import numpy as np
import pytest

from ogwire import bench, cli
from ogwire.field import solver
from ogwire.bench import solver as solver_bench
from ogwire.field.fem import fem_capacitance
from ogwire.field.solver import GeometryError, SolverAccuracyError
from ogwire.units import EPS0, UM, to_af_per_um

ADVANCED = (2.0 * UM, 1.3 * UM, 0.75 * UM, 3.9)
METAL1   = (0.16 * UM, 0.42 * UM, 1.08 * UM, [(0.40 * UM, 3.95), (0.44 * UM, 6.5), (math.inf, 4.1)])
TOPMETAL = (30.0 * UM, 3.0 * UM, 11.0 * UM,
            [(5.0 * UM, 4.1), (10.0 * UM, 4.0), (14.0 * UM, 4.1), (14.4 * UM, 6.6), (math.inf, 1.0)])
NARROW   = (0.05 * UM, 0.05 * UM, 1.0 * UM, 3.9)
WIDE     = (100.0 * UM, 1.0 * UM, 1.0 * UM, 3.9)
HIGH     = (0.5 * UM, 2.0 * UM, 10.0 * UM, 3.9)


# --- Richardson -----------------------------------------------------------------

@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_richardson_recovers_known_order(sign):
    exact, ratio = 2.0, 1.5
    values = [exact + sign * 0.1 * ratio ** (-2 * level) for level in range(3)]

    extrapolated, error, order = solver.richardson(values, ratio)

    assert order == pytest.approx(2.0, abs=1e-9)
    assert extrapolated == pytest.approx(exact, rel=1e-12)
    assert error == pytest.approx(abs(values[-1] - exact) / exact, rel=1e-9)


@pytest.mark.parametrize("values", [(1.00, 1.02, 1.01), (1.02, 1.00, 1.01)])
def test_richardson_opposite_signs_assume_first_order(values):
    extrapolated, error, order = solver.richardson(values)

    assert math.isnan(order)
    assert extrapolated == pytest.approx(1.01 + (values[2] - values[1]) / 0.5)
    assert error == pytest.approx(abs(values[2] - extrapolated) / extrapolated)


@pytest.mark.parametrize("order, accepted", [(3.9, True), (4.1, False), (0.55, True), (0.45, False)])
def test_richardson_order_band(order, accepted):
    values = [1.0 + 0.05 * 1.5 ** (-order * level) for level in range(3)]

    _, error, observed = solver.richardson(values)

    used = order if accepted else 1.0
    extrapolated = values[2] + (values[2] - values[1]) / (1.5 ** used - 1)
    assert math.isnan(observed) != accepted
    assert error == pytest.approx(abs(values[2] - extrapolated) / extrapolated, rel=1e-9)


def test_richardson_refuses_identical_values():
    with pytest.raises(SolverAccuracyError, match="no change between meshes"):
        solver.richardson([3.0, 3.0, 3.0])


# Spreads are powers of two, exact in doubles near 1, on each side of 1e-12
@pytest.mark.parametrize("spread, accepted", [(2.0 ** -39, True), (2.0 ** -40, False),
                                              (2.0 ** -36, True), (2.0 ** -43, False)])
@pytest.mark.parametrize("steps", [(2, 1, 0), (0, 1, 2), (0, 1, 0)], ids=["falling", "rising", "middle"])
def test_richardson_no_change_limit(spread, accepted, steps):
    values = [1.0 + spread * step / max(steps) for step in steps]

    if accepted:
        _, error, _ = solver.richardson(values)
        assert error > 0
    else:
        with pytest.raises(SolverAccuracyError, match="no change between meshes"):
            solver.richardson(values)


@pytest.mark.parametrize("bad", [math.nan, math.inf, 0.0, -1.0])
@pytest.mark.parametrize("position", [0, 2])
def test_richardson_refuses_a_value_not_finite_and_above_zero(bad, position):
    values = [1.02, 1.01, 1.005]
    values[position] = bad

    with pytest.raises(SolverAccuracyError, match=rf"include {bad!r}, not finite"):
        solver.richardson(values)


# Each case falls back to first order, so the extrapolation is fine + 2 (fine - middle)
@pytest.mark.parametrize("values, accepted", [
    ([2.0, 1.5, 1.0 + 2.0 ** -20], True),
    ([2.0, 1.5, 1.0],              False),
    ([3.0, 2.0, 0.5],              False),
    ([1.0e308, 1.3e308, 1.6e308],  False),
], ids=["just-above-zero", "zero", "negative", "overflow"])
def test_richardson_refuses_an_extrapolation_not_finite_and_above_zero(values, accepted):
    if accepted:
        extrapolated, _, _ = solver.richardson(values)
        assert extrapolated == 3 * 2.0 ** -20
    else:
        with pytest.raises(SolverAccuracyError, match="extrapolation"):
            solver.richardson(values)


# --- Refinement control ---------------------------------------------------------

def _fake_solve(monkeypatch, values):
    monkeypatch.setattr(solver, "solve", lambda w, t, h, dielectric, level, box_factor: values[level])


def _estimates(values):
    return solver.richardson(values[:3])[1], solver.richardson(values[1:4])[1]


def test_three_meshes_when_the_estimate_is_inside_the_limit(monkeypatch):
    values = [1.0 + 0.01 * 1.5 ** (-2 * level) for level in range(4)]
    _fake_solve(monkeypatch, values)
    three, _ = _estimates(values)

    result = solver.capacitance(1e-6, 1e-6, 1e-6, limit=three * 1.001)

    assert result.levels == (0, 1, 2)
    assert result.c == values[2]
    assert result.error == pytest.approx(three)


def test_fourth_mesh_when_the_estimate_is_just_past_the_limit(monkeypatch):
    values = [1.0 + 0.01 * 1.5 ** (-2 * level) for level in range(4)]
    _fake_solve(monkeypatch, values)
    three, four = _estimates(values)

    result = solver.capacitance(1e-6, 1e-6, 1e-6, limit=three * 0.999)

    assert result.levels == (0, 1, 2, 3)
    assert result.c == values[3]
    assert result.error == pytest.approx(four)


def test_accuracy_error_when_the_fourth_mesh_stays_past_the_limit(monkeypatch):
    values = [1.0 + 0.01 * 1.5 ** (-2 * level) for level in range(4)]
    _fake_solve(monkeypatch, values)
    _, four = _estimates(values)

    with pytest.raises(SolverAccuracyError, match="Richardson") as caught:
        solver.capacitance(1e-6, 1e-6, 1e-6, limit=four * 0.999)

    assert caught.value.solution.levels == (0, 1, 2, 3)


def test_constant_solve_is_refused(monkeypatch):
    _fake_solve(monkeypatch, [2e-10] * 4)

    with pytest.raises(SolverAccuracyError, match="no change between meshes"):
        solver.capacitance(1e-6, 1e-6, 1e-6)


@pytest.mark.parametrize("error, accepted", [(math.ulp(0.0), True), (0.0, False), (math.nan, False),
                                             (math.inf, False)])
def test_capacitance_refuses_an_estimate_not_finite_and_above_zero(monkeypatch, error, accepted):
    _fake_solve(monkeypatch, [1.02, 1.01, 1.005, 1.0025])
    monkeypatch.setattr(solver, "richardson", lambda values: (values[-1], error, 2.0))

    if accepted:
        assert solver.capacitance(1e-6, 1e-6, 1e-6).error == error
    else:
        with pytest.raises(SolverAccuracyError, match="Richardson estimate"):
            solver.capacitance(1e-6, 1e-6, 1e-6)


def test_capacitance_refuses_two_finest_meshes_alike(monkeypatch):
    _fake_solve(monkeypatch, [1.0 + 2.0 ** -20, 1.0, 1.0])

    with pytest.raises(SolverAccuracyError, match="Richardson estimate 0.0"):
        solver.capacitance(1e-6, 1e-6, 1e-6)


# --- Dead mesh values -----------------------------------------------------------

@pytest.mark.parametrize("value, accepted", [(5e-324, True), (0.0, False), (-1e-12, False), (math.nan, False),
                                             (math.inf, False)])
def test_solve_refuses_a_mesh_value_not_finite_and_above_zero(monkeypatch, value, accepted):
    monkeypatch.setattr(solver, "_solve_mesh", lambda mesh: value)

    if accepted:
        assert solver.solve(1e-6, 2e-6, 3e-6, level=2) == value
    else:
        with pytest.raises(SolverAccuracyError, match=r"w=1e-06 t=2e-06 h=3e-06 level 2: mesh value"):
            solver.solve(1e-6, 2e-6, 3e-6, level=2)
        with pytest.raises(SolverAccuracyError, match="level 0: mesh value"):
            solver.capacitance(1e-6, 2e-6, 3e-6)


def test_solve_command_fails_on_a_dead_mesh_value(monkeypatch, capsys):
    monkeypatch.setattr(solver, "_solve_mesh", lambda mesh: math.nan)

    assert cli.main(["solve", "1", "1", "1", "--er", "1"]) == 2
    captured = capsys.readouterr()
    assert "C " not in captured.out
    assert captured.err.startswith("ogwire solve: w=1e-06 t=1e-06 h=1e-06 level 0: mesh value nan")
    assert captured.err.count("\n") == 1


def test_solver_bench_fails_on_a_constant_solve(monkeypatch):
    monkeypatch.setattr(solver, "_solve_mesh", lambda mesh: 2e-10)

    with pytest.raises(SystemExit, match="no change between meshes"):
        bench.run(solver_bench.figures)


# --- Mesh -------------------------------------------------------------------------

def test_mesh_lines_on_the_line_and_interfaces():
    w, t, h, slabs = METAL1
    mesh = solver.build_mesh(w, t, h, slabs, level=1)

    assert mesh.x[mesh.edge_column] == pytest.approx(w / 2, rel=1e-12)
    assert mesh.y[mesh.bottom_row] == pytest.approx(h, rel=1e-12)
    assert mesh.y[mesh.top_row] == pytest.approx(h + t, rel=1e-12)
    for top, _ in slabs[:-1]:
        assert np.min(np.abs(mesh.y - top)) < 1e-12 * top

    centres = (mesh.y[:-1] + mesh.y[1:]) / 2
    assert np.all(mesh.permittivity[(centres > 0.40 * UM) & (centres < 0.44 * UM)] == 6.5)


@pytest.mark.parametrize("w, t, h", [(5.0, 1.0, 1.0), (1.0, 1.0, 5.0)])
def test_box_reaches_the_larger_of_width_and_height(w, t, h):
    mesh = solver.build_mesh(w * UM, t * UM, h * UM, level=0, box_factor=30.0)

    reach = 30.0 * max(w, h + t) * UM
    assert mesh.x[-1] == pytest.approx(reach, rel=1e-12)
    assert mesh.y[-1] == pytest.approx(reach, rel=1e-12)


@pytest.mark.parametrize("w, t, h", [(0.1, 1.0, 1.0), (1.0, 0.1, 1.0), (1.0, 1.0, 0.1)])
def test_finest_step_follows_the_least_dimension(w, t, h):
    mesh = solver.build_mesh(w * UM, t * UM, h * UM, level=0)

    finest = min(np.diff(mesh.x).min(), np.diff(mesh.y).min())
    assert 0.5 < finest / (solver.FIRST_STEP * 0.1 * UM) < 2.0


def test_levels_scale_every_step_by_the_refinement():
    w, t, h, er = ADVANCED
    coarse = solver.build_mesh(w, t, h, er, level=1)
    fine = solver.build_mesh(w, t, h, er, level=2)

    for axis in ("x", "y"):
        coarse_steps = np.diff(getattr(coarse, axis))
        fine_steps = np.diff(getattr(fine, axis))
        assert coarse_steps.min() / fine_steps.min() == pytest.approx(1.5, rel=0.1)
        assert len(fine_steps) / len(coarse_steps) == pytest.approx(1.5, rel=0.1)


def test_edge_conductances_by_hand():
    mesh = solver.Mesh(x=np.array([0.0, 1.0, 3.0]), y=np.array([0.0, 2.0, 2.5]),
                       permittivity=np.array([[4.0, 4.0], [7.0, 7.0]]),
                       edge_column=0, bottom_row=1, top_row=1)

    horizontal, vertical = solver._conductances(mesh)

    # Along the interface y = 2: area-weighted mean of the cells below and above
    assert horizontal[1, 0] == pytest.approx((4.0 * 2.0 + 7.0 * 0.5) / 2 / 1.0)
    assert horizontal[1, 1] == pytest.approx((4.0 * 2.0 + 7.0 * 0.5) / 2 / 2.0)
    assert horizontal[0, 1] == pytest.approx(4.0 * 2.0 / 2 / 2.0)

    # Across it each edge lies in one slab; the symmetry line keeps half a cell
    assert vertical[0, 0] == pytest.approx(4.0 * 1.0 / 2 / 2.0)
    assert vertical[1, 1] == pytest.approx(7.0 * (1.0 + 2.0) / 2 / 0.5)
    assert vertical[1, 2] == pytest.approx(7.0 * 2.0 / 2 / 0.5)


def test_growth_of_neighbouring_steps_is_bounded():
    w, t, h, slabs = TOPMETAL
    mesh = solver.build_mesh(w, t, h, slabs, level=0)

    for lines in (mesh.x, mesh.y):
        steps = np.diff(lines)
        growth = np.maximum(steps[1:] / steps[:-1], steps[:-1] / steps[1:])
        assert growth.max() < 1.3


# --- Accuracy -------------------------------------------------------------------------

@pytest.mark.parametrize("case", [ADVANCED, METAL1, TOPMETAL, NARROW, WIDE],
                         ids=["advanced", "metal1", "topmetal2", "narrow", "wide"])
def test_three_mesh_estimate_within_limit(case):
    result = solver.capacitance(*case)

    assert result.levels == (0, 1, 2)
    assert result.error <= 0.003
    assert 1.0 < result.order < 3.0


def test_advanced_case_value():
    w, t, h, er = ADVANCED
    middle = solver.solve(w, t, h, er, level=1)

    assert 210.0 < to_af_per_um(middle) < 220.0


@pytest.mark.parametrize("case", [WIDE, HIGH], ids=["wide", "high"])
def test_doubling_the_box_moves_c_less_than_a_tenth_percent(case):
    near = solver.capacitance(*case, box_factor=30.0)
    far = solver.capacitance(*case, box_factor=60.0)

    assert abs(far.c / near.c - 1) < 0.001


def test_parallel_plate_limit():
    h, t, er = 1.0 * UM, 1.0 * UM, 1.0
    fringe = {}
    for ratio in (500, 1000):
        c = solver.capacitance(ratio * h, t, h, er).c
        fringe[ratio] = c / (EPS0 * er) - ratio
        if ratio == 1000:
            assert abs(c / (EPS0 * er * ratio) - 1) < 0.01

    # The fringe of a line over an open ground plane keeps growing as
    # (2 eps / pi) ln(w / h), the wide-strip asymptote of the conformal map;
    # only the rest settles to a constant.
    settled = {ratio: value - 2 / math.pi * math.log(ratio) for ratio, value in fringe.items()}
    assert abs(settled[1000] / settled[500] - 1) < 0.01
    assert fringe[1000] - fringe[500] == pytest.approx(2 / math.pi * math.log(2), rel=0.03)


def test_slabs_merge_equal_neighbours_only():
    slabs = [(1.0, 4.1), (2.0, 4.1), (3.0, 3.9), (4.0, 4.1), (5.0, 6.5), (6.0, 6.5), (math.inf, 4.1)]

    assert solver._slabs(slabs) == ((2.0, 4.1), (3.0, 3.9), (4.0, 4.1), (6.0, 6.5), (math.inf, 4.1))


@pytest.mark.parametrize("slabs", [
    [(0.8 * UM, 1.0), (math.inf, 7.0)],
    [(0.5 * UM, 7.0), (2.0 * UM, 3.9), (math.inf, 1.0)],
], ids=["low-k-under-the-line", "interfaces-below-and-above"])
def test_interface_under_the_line_agrees_with_finite_elements(slabs):
    w, t, h = 1.0 * UM, 0.5 * UM, 1.0 * UM

    reference = solver.capacitance(w, t, h, slabs).c
    elements = fem_capacitance(w, t, h, slabs)

    assert abs(elements / reference - 1) < 0.005


def test_wide_line_slope_equals_series_plate():
    h, t = 1.0 * UM, 0.5 * UM
    slabs = [(0.4 * UM, 7.0), (math.inf, 3.9)]
    series = EPS0 / (0.4 * UM / 7.0 + 0.6 * UM / 3.9)

    narrow = solver.capacitance(500 * h, t, h, slabs).c
    wide = solver.capacitance(1000 * h, t, h, slabs).c
    slope = (wide - narrow) / (500 * h)

    assert slope == pytest.approx(series, rel=0.005)


def test_scale_and_permittivity_invariance():
    w, t, h, _ = ADVANCED
    base = solver.solve(w, t, h, 1.0, level=0)

    assert solver.solve(1e3 * w, 1e3 * t, 1e3 * h, 1.0, level=0) == pytest.approx(base, rel=1e-12, abs=0)
    assert solver.solve(w, t, h, 2.5, level=0) == pytest.approx(2.5 * base, rel=1e-12, abs=0)


# --- Plate -----------------------------------------------------------------------------

def test_area_term_ignores_offset_and_logarithm():
    widths = [50e-6, 100e-6, 200e-6]
    values = [2.5e-5 * w + 3e-11 + 1e-11 * math.log(w) for w in widths]
    assert solver._area_term(widths, values) == pytest.approx(2.5e-5, rel=1e-9)


PLATE_MESH = (1 + 2e-3, 1 + 1e-3, 1.0)    # stub factors on levels 0, 1, 2


def plate_stub(line):
    """Stub solver from C(w) at the finest mesh, 0.1% higher on each coarser level."""
    def capacitance(w, t, h, dielectric, box_factor=30.0, limit=0.003):
        c = line(w, h)
        return solver.Solution(c=c, error=2e-3 / (1 - 2e-3), values=tuple(c * factor for factor in PLATE_MESH),
                               levels=(0, 1, 2), order=math.nan, seconds=0.0)
    return capacitance


def test_area_capacitance_keeps_the_area_term(monkeypatch):
    monkeypatch.setattr(solver, "capacitance", plate_stub(lambda w, h: 2.5e-5 * w + 3e-11 + 1e-11 * math.log(w)))
    area, error, line_error = solver.area_capacitance(0.5 * UM, 1.0 * UM, 3.9)
    assert area == pytest.approx(2.5e-5, rel=1e-9)
    assert line_error == 2e-3 / (1 - 2e-3)

    # Area terms 2.5e-5 times 1.002, 1.001, 1 step evenly: order 0 lies outside
    # the band, so first order extrapolates to 2.5e-5 (1 - 2e-3)
    assert error == pytest.approx(2e-3 / (1 - 2e-3), rel=1e-6)


@pytest.mark.parametrize("errors", [(1e-4, 3e-4, 2e-4), (3e-4, 2e-4, 1e-4)])
def test_area_capacitance_takes_the_worst_line_estimate(monkeypatch, errors):
    def capacitance(w, t, h, dielectric, box_factor=30.0, limit=0.003):
        c = 2.5e-5 * w + 3e-11
        return solver.Solution(c=c, error=errors[round(math.log2(w / (50 * h)))],
                               values=tuple(c * factor for factor in PLATE_MESH),
                               levels=(0, 1, 2), order=math.nan, seconds=0.0)
    monkeypatch.setattr(solver, "capacitance", capacitance)
    assert solver.area_capacitance(0.5 * UM, 1.0 * UM, 3.9).line_error == 3e-4


@pytest.mark.parametrize("share, grows", [(1.1e-9, True), (0.9e-9, False)])
def test_area_capacitance_growth_limit(monkeypatch, share, grows):
    # a w at the widest plate (200 µm at h = 1 µm) is share of C there
    widest, offset = 200.0 * UM, 1e-10
    slope = share * offset / ((1 - share) * widest)
    monkeypatch.setattr(solver, "capacitance", plate_stub(lambda w, h: slope * w + offset))
    if grows:
        assert solver.area_capacitance(0.5 * UM, 1.0 * UM, 3.9)[0] == pytest.approx(slope, rel=1e-3, abs=0)
    else:
        with pytest.raises(SolverAccuracyError, match="does not grow with the width"):
            solver.area_capacitance(0.5 * UM, 1.0 * UM, 3.9)


@pytest.mark.parametrize("line", [
    lambda w, h: 1e-10,
    lambda w, h: 1e-9 - 1e-6 * w,
    lambda w, h: math.nan,
    lambda w, h: 1e306 if w < 75 * UM else 1e-10,
], ids=["width-independent", "falling", "nan", "overflow"])
def test_area_capacitance_refuses_a_garbled_plate(monkeypatch, line):
    monkeypatch.setattr(solver, "capacitance", plate_stub(line))
    with pytest.raises(SolverAccuracyError, match="does not grow with the width"):
        solver.area_capacitance(0.5 * UM, 1.0 * UM, 3.9)


def test_plate_bench_names_the_pair(monkeypatch):
    from ogwire.bench import run
    from ogwire.bench import stack as bench

    # Only CATOPMET2 (2.8 µm of oxide) loses its width dependence
    def line(w, h):
        return 1e-10 if h > 2.0 * UM else EPS0 * 4.1 * w / h + 1e-10
    monkeypatch.setattr(solver, "capacitance", plate_stub(line))
    with pytest.raises(SystemExit) as failure:
        run(bench.figures)
    assert "bench: SolverAccuracyError: section 2.17 CATOPMET2 (TopMetal2 over TopMetal1)" in str(failure.value.code)
    assert "does not grow with the width" in str(failure.value.code)


# --- Bad input --------------------------------------------------------------------------

@pytest.mark.parametrize("name", ["w", "t", "h"])
@pytest.mark.parametrize("bad", [0.0, -1e-6, math.nan, math.inf, "1e-6"])
def test_bad_lengths_fail(name, bad):
    lengths = {"w": 1e-6, "t": 1e-6, "h": 1e-6, name: bad}
    with pytest.raises(GeometryError, match=name):
        solver.solve(**lengths)


@pytest.mark.parametrize("slabs", [
    [],
    [(1e-6, 0.99), (math.inf, 4.1)],
    [(1e-6, 4.1), (math.inf, 0.5)],
    0.99,
    [(2e-6, 4.1), (1e-6, 3.9), (math.inf, 4.1)],
    [(1e-6, 4.1), (1e-6, 3.9), (math.inf, 4.1)],
    [(math.inf, 4.1), (math.inf, 3.9)],
    [(0.0, 4.1), (math.inf, 3.9)],
    [(math.nan, 4.1), (math.inf, 3.9)],
    [(1e-6, math.nan), (math.inf, 3.9)],
    [(1e-6, math.inf), (math.inf, 3.9)],
    math.nan,
    [(1e-6,), (math.inf, 3.9)],
    "4.1",
], ids=["empty", "er-below-1", "last-er-below-1", "float-below-1", "descending", "repeated-top",
        "two-infinite", "top-at-ground", "nan-top", "nan-er", "infinite-er", "nan-float", "short-slab", "text"])
def test_bad_dielectric_fails(slabs):
    with pytest.raises(GeometryError):
        solver.solve(1e-6, 1e-6, 1e-6, slabs)


def test_permittivity_of_one_is_accepted():
    assert solver.solve(1e-6, 1e-6, 1e-6, [(1e-6, 1.0), (math.inf, 3.9)], level=0) > 0


@pytest.mark.parametrize("level", [-1, 1.5, True])
def test_bad_level_fails(level):
    with pytest.raises(ValueError, match="level"):
        solver.solve(1e-6, 1e-6, 1e-6, level=level)
