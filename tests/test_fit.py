# ---------------------------------------------------------------------------
# tests/test_fit.py
# Layer fit: stretched stack, draws, least squares, worst error
# ---------------------------------------------------------------------------

import copy
import math
from collections import Counter

import numpy as np
import pytest

from ogwire.reports import models as models_report
from ogwire.cli import parser
from ogwire.field import cache, pool, solver
from ogwire.kit import stack
from ogwire.models import fit, model
from ogwire.kit import StackError
from ogwire.units import EPS0, UM, to_af_per_um

KNOWN = (4.1, 2.7, 3.9, 5.6)


@pytest.fixture(scope="module")
def data():
    return stack.build_stack()


@pytest.fixture(scope="module")
def layers(data):
    return list(data["routing_layers"])


def _exact(geometries, coefficients=KNOWN):
    return [EPS0 * sum(k * x for k, x in zip(coefficients, model.terms(g.w / g.h, g.t / g.h))) for g in geometries]


# --- Stretched stack --------------------------------------------------------

def test_stretch_by_hand():
    profile = stack.Profile(h=1.0, t=0.5, slabs=((0.4, 3.9), (1.2, 4.1), (2.0, 4.2), (math.inf, 1.0)), sources=())
    stretched = stack.stretch(profile, t=0.25, h=1.5)
    # Below the line by h, beside it by t, above it moved with the top (1.5 to 1.75)
    assert [z for z, _ in stretched.slabs] == pytest.approx([0.6, 1.6, 2.25, math.inf])
    assert [er for _, er in stretched.slabs] == [3.9, 4.1, 4.2, 1.0]
    assert (stretched.h, stretched.t) == (1.5, 0.25)


def test_stretch_refuses_a_flat_line():
    profile = stack.Profile(h=1.0, t=0.5, slabs=((math.inf, 3.9),), sources=())
    with pytest.raises(StackError, match="t = 0"):
        stack.stretch(profile, t=0.0, h=1.0)


# --- Layer entry ------------------------------------------------------------

def test_layer_entry_ranges(data):
    entry = fit.layer_entry(data, "Metal1")
    assert entry["range"]["w_um"] == [0.096, 30.0]
    assert entry["range"]["t_um"] == pytest.approx([0.315, 0.525])
    assert entry["range"]["h_um"] == pytest.approx([0.78, 1.3])
    assert entry["sources"]["narrowest_delta"] == "SG13G2 Process Specification, section 2.13, DWMET1"


def test_topmetal1_from_rule_tm1a(data):
    entry = fit.layer_entry(data, "TopMetal1")
    assert entry["drawn"]["minimum_width_um"] == 1.64
    assert entry["range"]["w_um"][0] == pytest.approx(1.34)
    assert entry["sources"]["minimum_width"] == "SG13G2 Layout Rules, section 5.22, rule TM1.a"


# --- Draws ------------------------------------------------------------------

def test_training_set_is_fixed_by_its_seed(data, layers):
    entry = fit.layer_entry(data, "Metal2")
    first = fit.training_set("Metal2", entry, layers)
    assert first == fit.training_set("Metal2", entry, layers)
    assert first != fit.training_set("Metal2", entry, layers, seed=fit.TRAINING_SEED + 1)
    assert len(first) == fit.TRAINING_COUNT
    (w_low, w_high), (t_low, t_high), (h_low, h_high) = fit._spans(entry)
    assert all(w_low <= g.w <= w_high and t_low <= g.t <= t_high and h_low <= g.h <= h_high for g in first)


def test_layers_draw_apart(data, layers):
    metal3, metal4 = (fit.training_set(n, fit.layer_entry(data, n), layers) for n in ("Metal3", "Metal4"))
    assert [g.w for g in metal3] != [g.w for g in metal4]


@pytest.mark.parametrize("layer", ["Metal1", "TopMetal1", "TopMetal2"])
def test_held_out_holds_the_fixed_points_and_every_interval(data, layers, layer):
    entry = fit.layer_entry(data, layer)
    held = fit.held_out_set(layer, entry, layers)
    assert len(held) == fit.HELD_OUT_COUNT == 32
    (w_low, w_high), (t_low, t_high), (h_low, h_high) = fit._spans(entry)
    t_nominal, h_nominal = entry["nominal"]["t_um"] * UM, entry["nominal"]["h_um"] * UM

    # Both width ends and the geometric middle, each at nominal and the four corners
    middle = math.sqrt(w_low * w_high)
    expected = [(w, t, h) for w in (w_low, middle, w_high)
                for t, h in ((t_nominal, h_nominal), (t_low, h_low), (t_low, h_high), (t_high, h_low),
                             (t_high, h_high))]
    assert [(g.w, g.t, g.h) for g in held[:15]] == expected
    assert held[5].origin == "middle width, t 1 and h 1 of nominal"
    assert held[9].origin == "middle width, t 1.25 and h 1.25 of nominal"

    # One drawn width in each of the 17 equal log intervals
    edges = np.linspace(math.log(w_low), math.log(w_high), 17 + 1)
    drawn = [math.log(g.w) for g in held[15:]]
    assert len(drawn) == 17
    assert all(low <= w <= high for w, low, high in zip(drawn, edges[:-1], edges[1:]))
    assert not {(g.w, g.t, g.h) for g in held} & {(g.w, g.t, g.h) for g in fit.training_set(layer, entry, layers)}


def _unit_draws(geometries, entry):
    # Each t and h as its place in the band, 0 to 1
    _, (t_low, t_high), (h_low, h_high) = fit._spans(entry)
    return [x for g in geometries for x in ((g.t - t_low) / (t_high - t_low), (g.h - h_low) / (h_high - h_low))]


def test_held_out_draw_shares_no_stream_with_training(data, layers):
    # With one seed for both, the held-out t and h would repeat the
    # training widths' unit draws, so no draw may recur in the other set
    for name in layers:
        entry = fit.layer_entry(data, name)
        (w_low, w_high), _, _ = fit._spans(entry)
        training = fit.training_set(name, entry, layers)
        held = _unit_draws(fit.held_out_set(name, entry, layers), entry)
        units = np.array(_unit_draws(training, entry)
                         + [math.log(g.w / w_low) / math.log(w_high / w_low) for g in training])
        assert all(np.min(np.abs(units - x)) > 1e-9 for x in held), name
    assert fit.HELD_OUT_SEED != fit.TRAINING_SEED


def test_held_out_middle_width_by_hand(data, layers):
    # TopMetal2 runs from 2 µm less 0.34 µm, 1.66 µm, to 30 µm: sqrt(1.66 * 30) = 7.0569 µm
    held = fit.held_out_set("TopMetal2", fit.layer_entry(data, "TopMetal2"), layers)
    assert held[5].w / UM == pytest.approx(7.0569, rel=1e-4)


def test_held_out_count_just_past_the_fixed_points(data, layers):
    entry = fit.layer_entry(data, "Metal1")
    assert len(fit.held_out_set("Metal1", entry, layers, count=17)) == 17
    with pytest.raises(fit.FitError, match="fewer than two drawn"):
        fit.held_out_set("Metal1", entry, layers, count=16)


# --- Least squares ----------------------------------------------------------

def _geometries():
    return [fit.Geometry("Metal2", w * UM, t * UM, h * UM, "case")
            for w, t, h in ((0.2, 0.45, 2.0), (1.0, 0.5, 1.8), (5.0, 0.55, 2.2), (30.0, 0.4, 1.6),
                            (0.5, 0.6, 2.4), (12.0, 0.45, 1.5))]


def test_least_squares_recovers_known_coefficients():
    geometries = _geometries()
    assert fit.least_squares(geometries, _exact(geometries)) == pytest.approx(KNOWN, rel=1e-9)


def test_least_squares_weighs_relative_error():
    # Against plain numpy on the rows scaled by each value
    geometries = _geometries()
    values = np.array(_exact(geometries)) * np.array([1.02, 0.97, 1.01, 0.99, 1.03, 0.98])
    matrix = fit.design(geometries) / (values / EPS0)[:, None]
    expected = np.linalg.lstsq(matrix, np.ones(len(values)), rcond=None)[0]
    assert fit.least_squares(geometries, values) == pytest.approx(expected, rel=1e-8)


def test_least_squares_refuses_bad_values():
    geometries = _geometries()
    with pytest.raises(fit.FitError, match="cannot fit"):
        fit.least_squares(geometries[:3], _exact(geometries[:3]))
    values = _exact(geometries)
    values[2] = float("nan")
    with pytest.raises(fit.FitError, match="cannot fit"):
        fit.least_squares(geometries, values)


def test_cross_validation_sees_scatter():
    geometries = _geometries() * 3
    exact = _exact(geometries)
    assert fit.cross_validation(geometries, exact, folds=3) < 1e-9
    scattered = [v * (1 + 0.02 * (-1) ** i) for i, v in enumerate(exact)]
    assert fit.cross_validation(geometries, scattered, folds=3) > 0.01


@pytest.mark.parametrize("position", [0, 4])
def test_cross_validation_takes_the_worst_fold(position):
    # Leave one out of five: each fit passes exactly through its four
    # points. Only the 30 µm line stands 10% above the form, so the fold
    # that leaves it out recovers the known coefficients and misses it by
    # 1 - 1 / 1.1 = 9.09%, while the others miss by under 1%
    lines = _geometries()[:5]
    wide = lines.pop(3)
    lines.insert(position, wide)
    values = _exact(lines)
    values[position] *= 1.1

    folds = []
    matrix = fit.design(lines)
    for left in range(5):
        kept = [i for i in range(5) if i != left]
        coefficients = np.linalg.solve(matrix[kept], np.array(values)[kept] / EPS0)
        folds.append(abs(EPS0 * matrix[left] @ coefficients / values[left] - 1))
    assert folds[position] == pytest.approx(1 / 11, rel=1e-6)
    assert max(f for i, f in enumerate(folds) if i != position) < 0.01

    assert fit.cross_validation(lines, values, folds=5) == pytest.approx(1 / 11, rel=1e-6)


# --- Errors -----------------------------------------------------------------

@pytest.mark.parametrize("errors", [[0.01, -0.03, 0.02], [-0.03, 0.02, 0.01], [0.02, 0.01, -0.03]])
def test_worst_takes_the_greatest_magnitude_in_any_order(errors):
    assert fit.worst(errors) == 0.03


def test_worst_of_nothing_or_nan_fails():
    with pytest.raises(fit.FitError):
        fit.worst([])
    with pytest.raises(fit.FitError):
        fit.worst([0.01, float("nan")])


def test_significant_digits():
    assert fit.significant(4.126549, 5) == 4.1265
    assert fit.significant(0.000123456, 5) == 0.00012346


def test_relative_errors_go_through_the_model(data):
    entry = {"coefficients": dict(zip(model.COEFFICIENTS, KNOWN)), **fit.layer_entry(data, "Metal2")}
    layer_model = model.layer_model("Metal2", entry, "case")
    geometries = [fit.Geometry("Metal2", 1.0 * UM, 0.49 * UM, 2.0 * UM, "case")]
    value = _exact(geometries)[0]

    class Result:
        c = value / 1.05

    assert fit.relative_errors(layer_model, geometries, [Result()]) == pytest.approx([0.05])


# --- Solves -----------------------------------------------------------------

def test_pool_solves_the_stretched_stack(tmp_path, data):
    geometries = [fit.Geometry("Metal5", 1.0 * UM, 0.4 * UM, 5.5 * UM, "case"),
                  fit.Geometry("Metal5", 3.0 * UM, 0.55 * UM, 4.5 * UM, "case")]
    tally = Counter()
    results = fit.solve(data, geometries, 2, tmp_path / "cache", tmp_path / "runs", progress=False, tally=tally)
    assert tally == Counter(solved=2)
    for g, job, result in zip(geometries, fit.jobs(data, geometries), results):
        direct, hit = cache.capacitance(g.w, g.t, g.h, job.dielectric, root=tmp_path / "cache")
        assert hit and direct == result
    assert results[0].c != results[1].c


def test_failed_solve_names_the_geometry(tmp_path, data):
    geometries = [fit.Geometry("Metal5", 0.0, 0.49 * UM, 5.09 * UM, "flat")]
    with pytest.raises(fit.FitError, match=r"Metal5 w = 0 µm.*\(flat\)"):
        fit.solve(data, geometries, 1, tmp_path / "cache", tmp_path / "runs", progress=False)


def test_missing_stack_fails_before_solving(tmp_path):
    with pytest.raises(fit.FitError, match="run ogwire stack first"):
        fit.run(stack_path=tmp_path / "stack.json", root=tmp_path / "cache", progress=False)
    assert not (tmp_path / "cache").exists()


def test_pool_solves_one_mesh_as_the_three_mesh_run_does(tmp_path, data):
    # The same geometry on mesh 1 alone and on meshes 0 to 2 meets the same mesh 1
    g = fit.Geometry("Metal5", 1.0 * UM, 0.4 * UM, 5.5 * UM, "case")
    tally = Counter()
    one, three = fit.solve(data, [g, g], 2, tmp_path / "cache", tmp_path / "runs", progress=False, tally=tally,
                           levels=[1, None])
    assert isinstance(one, cache.MeshSolution) and isinstance(three, solver.Solution)
    assert one.level == 1 and one.c == three.values[three.levels.index(1)]
    again, hit = cache.mesh(g.w, g.t, g.h, fit.jobs(data, [g])[0].dielectric, 1, root=tmp_path / "cache")
    assert hit and again == one
    assert tally == Counter(solved=2)


def test_levels_must_match_the_geometries(data):
    g = fit.Geometry("Metal5", 1.0 * UM, 0.4 * UM, 5.5 * UM, "case")
    with pytest.raises(fit.FitError, match="1 mesh levels for 2 geometries"):
        fit.jobs(data, [g, g], [1])


# --- Training mesh ----------------------------------------------------------

RATIO = solver.REFINEMENT


def _three_meshes(c, fine_error):
    """Second-order values on meshes 0 to 2 that extrapolate to c exactly."""
    values = tuple(c * (1 + fine_error * RATIO ** (2 * k)) for k in (2, 1, 0))
    _, error, order = solver.richardson(values)
    return solver.Solution(c=values[-1], error=error, values=values, levels=(0, 1, 2), order=order, seconds=0.0)


def test_every_tenth_from_the_first():
    assert fit.checked(64) == [0, 10, 20, 30, 40, 50, 60]
    assert fit.checked(10) == [0]
    assert fit.checked(11) == [0, 10]


def test_mesh_estimate_by_hand():
    # Mesh 1 lies 1.5^2 times as far from the extrapolation as mesh 2
    result = _three_meshes(3e-11, 1e-3)
    assert result.error == pytest.approx(1e-3, rel=1e-6)
    assert fit.mesh_estimate(result) == pytest.approx(2.25e-3, rel=1e-6)
    assert fit.mesh_estimate(result, level=0) == pytest.approx(2.25 ** 2 * 1e-3, rel=1e-6)


def test_mesh_estimate_after_refinement_takes_meshes_1_to_3():
    values = tuple(3e-11 * (1 + 1e-3 * RATIO ** (2 * k)) for k in (3, 2, 1, 0))
    result = solver.Solution(c=values[-1], error=1e-3, values=values, levels=(0, 1, 2, 3), order=2.0, seconds=0.0)
    assert fit.mesh_value(result) == values[1]
    assert fit.mesh_estimate(result) == pytest.approx(2.25 ** 2 * 1e-3, rel=1e-6)


def test_mesh_value_of_either_result():
    assert fit.mesh_value(cache.MeshSolution(2e-11, 1, 0.1)) == 2e-11
    assert to_af_per_um(fit.mesh_value(_three_meshes(3e-11, 1e-3))) == pytest.approx(30 * (1 + 2.25e-3))
    with pytest.raises(fit.FitError, match="level 2, expected 1"):
        fit.mesh_value(cache.MeshSolution(2e-11, 2, 0.1))
    with pytest.raises(fit.FitError, match="lacks level 1"):
        fit.mesh_value(solver.Solution(3e-11, 1e-3, (1e-11, 2e-11, 3e-11), (2, 3, 4), 2.0, 0.0))


def _checked_geometries(count):
    return [fit.Geometry("Metal2", (1.0 + k) * UM, 0.49 * UM, 2.0 * UM, "training") for k in range(count)]


@pytest.mark.parametrize("order", [1, -1])
def test_check_meshes_takes_the_worst_in_either_order(order):
    results = [_three_meshes(3e-11, e / 2.25) for e in (0.001, 0.0025, 0.0015)][::order]
    assert fit.check_meshes(_checked_geometries(3), results) == pytest.approx(0.0025, rel=1e-6)


def test_check_meshes_just_past_the_limit():
    geometries = _checked_geometries(2)
    within = [_three_meshes(3e-11, 1e-4), _three_meshes(3e-11, 0.00299 / 2.25)]
    assert fit.check_meshes(geometries, within) == pytest.approx(0.00299, rel=1e-6)
    past = [_three_meshes(3e-11, 1e-4), _three_meshes(3e-11, 0.00301 / 2.25)]
    with pytest.raises(fit.FitError, match=r"w = 2 µm.*\(training\): Richardson estimate 0\.301% of the mesh 1 "
                                           r"value is above 0\.3%"):
        fit.check_meshes(geometries, past)


def test_check_meshes_refuses_missing_or_garbled_results():
    geometries = _checked_geometries(2)
    with pytest.raises(fit.FitError, match="1 three-mesh results for 2 geometries"):
        fit.check_meshes(geometries, [_three_meshes(3e-11, 1e-4)])
    with pytest.raises(fit.FitError, match="0 three-mesh results for 0 geometries"):
        fit.check_meshes([], [])
    with pytest.raises(fit.FitError, match="not a three-mesh solver result"):
        fit.check_meshes(geometries, [_three_meshes(3e-11, 1e-4), cache.MeshSolution(3e-11, 1, 0.1)])
    with pytest.raises(solver.SolverAccuracyError):
        fit.check_meshes(geometries[:1], [solver.Solution(3e-11, 1e-3, (3e-11, math.nan, 3e-11), (0, 1, 2), 2.0, 0.0)])


# --- Run on stubbed solves --------------------------------------------------

MESH_ONE = 1e-3    # stub mesh 1 error, relative


class StubSolves:
    """fit.solve in place of the pool: the known form's values, mesh 1 off by MESH_ONE."""

    def __init__(self, coarse=None):
        self.calls = []
        self.coarse = coarse or {}    # origin and index of a three-mesh result whose mesh 1 is this far off

    def __call__(self, data, geometries, workers, root, runs, progress, tally, levels=None):
        self.calls.append((list(geometries), list(levels), workers))
        results = []
        for k, (g, level) in enumerate(zip(geometries, levels)):
            c = _exact([g])[0]
            if level is None:
                results.append(_three_meshes(c, self.coarse.get(k, MESH_ONE) / 2.25))
            else:
                results.append(cache.MeshSolution(c * (1 + MESH_ONE), level, 0.0))
        return results


@pytest.fixture(scope="module")
def stack_file(data, tmp_path_factory):
    path = tmp_path_factory.mktemp("stack") / "stack.json"
    stack.write_stack(data, path)
    return path


def test_training_set_on_one_mesh_with_a_tenth_on_three(monkeypatch, stack_file, tmp_path, layers):
    stub = StubSolves()
    monkeypatch.setattr(fit, "solve", stub)
    result = fit.run(workers=1, stack_path=stack_file, root=tmp_path / "cache", progress=False)

    # One pool run: per layer 64 training draws, every tenth on three meshes, then 32 held out on three
    (geometries, levels, workers), = stub.calls
    assert workers == 1 and result.workers == 1
    assert len(geometries) == len(layers) * 96
    for index, layer in enumerate(layers):
        block = levels[96 * index:96 * (index + 1)]
        assert [k for k, level in enumerate(block[:64]) if level is None] == [0, 10, 20, 30, 40, 50, 60]
        assert set(block[:64]) == {None, 1} and block[64:] == [None] * 32
        assert {g.layer for g in geometries[96 * index:96 * (index + 1)]} == {layer}

    # Every training value is mesh 1, so the fit is the known form scaled by 1 + MESH_ONE
    for layer_fit in result.layers:
        training = layer_fit.entry["training"]
        assert (training["mesh_level"], training["three_mesh_count"]) == (1, 7)
        assert training["three_mesh_estimate_worst_pct"] == pytest.approx(100 * MESH_ONE)
        assert training["worst_pct"] < 1e-3
        coefficients = layer_fit.entry["coefficients"]
        assert [coefficients[k] for k in model.COEFFICIENTS] == pytest.approx(
            [k * (1 + MESH_ONE) for k in KNOWN], rel=1e-4)
        # Held out against mesh 2, which lies 1/2.25 of MESH_ONE off
        assert layer_fit.entry["held_out"]["worst_pct"] == pytest.approx(100 * MESH_ONE * (1 - 1 / 2.25), rel=1e-3)
    assert result.mesh_check == pytest.approx(MESH_ONE)
    assert result.held_out_richardson == pytest.approx(MESH_ONE / 2.25, rel=1e-6)


def test_coarse_training_mesh_fails_the_fit(monkeypatch, stack_file, tmp_path, layers):
    # Metal3's training draw 20, on three meshes, with mesh 1 0.31% off
    stub = StubSolves(coarse={96 * layers.index("Metal3") + 20: 0.0031})
    monkeypatch.setattr(fit, "solve", stub)
    with pytest.raises(fit.FitError, match=r"Metal3 w = .*\(training\): Richardson estimate 0\.310% of the mesh 1"):
        fit.run(workers=1, stack_path=stack_file, root=tmp_path / "cache", progress=False)


def test_report_gives_the_tenth_and_its_estimate(monkeypatch, stack_file, tmp_path):
    monkeypatch.setattr(fit, "solve", StubSolves())
    result = fit.run(workers=1, stack_path=stack_file, root=tmp_path / "cache", progress=False)
    text = models_report.fit_section(result)
    assert "on mesh 1 alone. Every tenth of them, from the first of the draw (49 in all)" in text
    assert "worst Richardson estimate of its mesh 1 value, 0.100%, is held within 0.3%" in text
    assert "(224 solves, worst Richardson estimate 0.044%)" in text
    assert "| Mesh 1 estimate worst % | Held-out worst % |" in text
    assert text.count(" | 0.100 | ") == 7


# --- Stack keys -------------------------------------------------------------

@pytest.mark.parametrize("keys, named", [
    (("conductors", "Metal3", "width_delta"),                     "conductors.Metal3.width_delta"),
    (("conductors", "Metal3", "width_delta", "min"),              "conductors.Metal3.width_delta.min"),
    (("conductors", "Metal3", "width_delta", "target", "source"), "conductors.Metal3.width_delta.target.source"),
    (("conductors", "Metal3", "minimum_width", "value"),          "conductors.Metal3.minimum_width.value"),
    (("conductors", "Metal3", "tc1_reference"),                   "conductors.Metal3.tc1_reference"),
    (("conductors", "Metal3", "thickness", "value"),              "conductors.Metal3.thickness.value"),
    (("conductors", "Metal3", "bottom"),                          "conductors.Metal3.bottom"),
    (("conductors", "Metal3", "record"),                          "conductors.Metal3.record"),
])
def test_missing_stack_key_names_it_and_the_layer(data, keys, named):
    broken = copy.deepcopy(data)
    node = broken
    for key in keys[:-1]:
        node = node[key]
    del node[keys[-1]]
    with pytest.raises(fit.FitError, match=rf"^Metal3: the stack file has no key {named};"):
        fit.layer_entry(broken, "Metal3")


def test_missing_dielectric_key_names_it(data):
    broken = copy.deepcopy(data)
    del broken["dielectrics"][4]["er"]
    with pytest.raises(fit.FitError, match=r"^Metal1: the stack file has no key dielectrics\.4\.er;"):
        fit.layer_entry(broken, "Metal1")
    broken["dielectrics"] = []
    with pytest.raises(fit.FitError, match=r"^Metal1: the stack file has no key dielectrics\.0;"):
        fit.layer_entry(broken, "Metal1")


@pytest.mark.parametrize("missing", ["width_delta", "sheet_resistance"])
def test_run_on_a_stack_without_a_key_fails_before_solving(data, tmp_path, missing):
    broken = copy.deepcopy(data)
    del broken["conductors"]["TopMetal1"][missing]
    path = tmp_path / "stack.json"
    stack.write_stack(broken, path)
    with pytest.raises(fit.FitError, match=f"TopMetal1: the stack file has no key conductors.TopMetal1.{missing}"):
        fit.run(workers=1, stack_path=path, root=tmp_path / "cache", progress=False)
    assert not (tmp_path / "cache").exists()


def test_run_on_a_stack_without_routing_layers_fails(data, tmp_path):
    broken = copy.deepcopy(data)
    del broken["routing_layers"]
    path = tmp_path / "stack.json"
    stack.write_stack(broken, path)
    with pytest.raises(fit.FitError, match="^the stack file has no key routing_layers;"):
        fit.run(workers=1, stack_path=path, root=tmp_path / "cache", progress=False)


# --- Workers ----------------------------------------------------------------

@pytest.mark.parametrize("workers", [0, -1, True, 1.5, "2"])
def test_fit_refuses_workers_below_one(tmp_path, workers):
    with pytest.raises(fit.FitError, match=rf"^workers = {workers!r}: must be an integer of at least 1$".replace(
            ".", r"\.")):
        fit.run(workers=workers, stack_path=tmp_path / "stack.json", root=tmp_path / "cache", progress=False)


def test_fit_takes_one_worker(tmp_path):
    # Past the worker check, the missing stack is the next failure
    with pytest.raises(fit.FitError, match="run ogwire stack first"):
        fit.run(workers=1, stack_path=tmp_path / "stack.json", root=tmp_path / "cache", progress=False)


@pytest.mark.parametrize("value", ["0", "-1", "two"])
def test_fit_command_refuses_workers_below_one(capsys, value):
    with pytest.raises(SystemExit) as stop:
        parser().parse_args(["fit", "--workers", value])
    assert stop.value.code == 2
    shown = repr(int(value)) if value.lstrip("-").isdigit() else repr(value)
    assert f"argument --workers: workers = {shown}: must be an integer of at least 1" in capsys.readouterr().err


def test_fit_command_workers_default_and_one():
    assert parser().parse_args(["fit", "--workers", "1"]).workers == 1
    assert parser().parse_args(["fit"]).workers is None
    assert pool.worker_count(None) == pool.workers_available()
