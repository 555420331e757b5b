# ---------------------------------------------------------------------------
# tests/test_layers_bench.py
# Layers bench figures on a stub solver with known errors
# ---------------------------------------------------------------------------

import math
import re
from pathlib import Path

import pytest

from ogwire.bench import layers as layers_bench
from ogwire.field.solver import Solution
from ogwire.kit import stack
from ogwire.models import fit, model, write

ROOT      = Path(__file__).parent.parent
COMMITTED = ROOT / "models" / "layers.json"
LISTING   = ROOT / "models" / "layers.toml"
WRITTEN   = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2")


@pytest.fixture(scope="module")
def stack_path(tmp_path_factory):
    path = tmp_path_factory.mktemp("stack") / "stack.json"
    stack.write_stack(stack.build_stack(), path)
    return path


class StubSolver:
    """C of the layer model over (1 + the layer's error), so that the model
    stands off the stub by exactly that error; records what it was asked."""

    def __init__(self, models, errors, richardson=None):
        self.models = models
        self.errors = errors
        self.richardson = richardson or {}
        self.asked = []

    def __call__(self, data, geometries, workers, root, runs, progress=True, tally=None):
        self.asked = list(geometries)
        results = []
        for g in geometries:
            c = model.capacitance(self.models[g.layer], g.w, g.t, g.h) / (1.0 + self.errors[g.layer])
            error = self.richardson.get(g.layer, 1e-3)
            results.append(Solution(c=c, error=error, values=(c,), levels=(2,), order=2.0, seconds=0.0))
        return results


def _figures(models, stack_path, errors, listing=LISTING, richardson=None):
    solver = StubSolver(models, errors, richardson)
    values = layers_bench.figures(COMMITTED, listing, stack_path, runs=Path("unused"), workers=1, solve=solver)
    return values, solver


def _listing(tmp_path, layers):
    text = LISTING.read_text(encoding="utf-8")
    names = ", ".join(f'"{name}"' for name in layers)
    text, count = re.subn(r"^write = \[.*\]$", f"write = [{names}]", text, flags=re.M)
    assert count == 1
    path = tmp_path / "layers.toml"
    path.write_text(text, encoding="utf-8")
    return path


# --- Worst over written layers ----------------------------------------------

# Per-layer errors (fractions) bottom to top, the worst first, last and inside
ERRORS = {
    "worst last":             (0.004, 0.008, 0.012, 0.016, 0.020, 0.024, 0.031),
    "worst first":            (0.031, 0.024, 0.020, 0.016, 0.012, 0.008, 0.004),
    "worst first, negative":  (-0.042, 0.024, -0.020, 0.016, 0.012, -0.008, 0.004),
    "worst inside, negative": (0.004, 0.008, 0.012, -0.037, 0.020, 0.024, 0.031),
}


@pytest.mark.parametrize("case", ERRORS)
def test_worst_over_every_written_layer(models, stack_path, case):
    errors = dict(zip(WRITTEN, ERRORS[case]))
    values, _ = _figures(models, stack_path, errors)
    assert values["heldout_worst_pct"] == pytest.approx(100 * max(abs(e) for e in ERRORS[case]), rel=1e-9)
    assert values["layers_written"] == len(WRITTEN)
    assert all(values[f"written_{name.lower()}"] == 1 for name in WRITTEN)


def test_worst_by_hand(models, stack_path):
    # The stub's C is the model's over 1.025 on TopMetal2, so the model stands
    # 2.5% above it there; every other layer 1% below
    errors = dict.fromkeys(WRITTEN, -0.01) | {"TopMetal2": 0.025}
    values, _ = _figures(models, stack_path, errors)
    assert values["heldout_worst_pct"] == pytest.approx(2.5, rel=1e-9)


@pytest.mark.parametrize("richardson", [(4e-4, 2e-3, 1e-3), (2e-3, 4e-4, 1e-3), (1e-3, 4e-4, 2e-3)])
def test_richardson_worst_in_any_order(models, stack_path, richardson):
    errors = dict.fromkeys(WRITTEN, 0.01)
    values, _ = _figures(models, stack_path, errors, richardson=dict(zip(("Metal1", "Metal4", "TopMetal2"),
                                                                          richardson)))
    assert values["richardson_max_pct"] == pytest.approx(0.2, rel=1e-9)


def test_a_layer_just_past_the_gate(models, stack_path):
    errors = dict.fromkeys(WRITTEN, 0.01) | {"Metal3": -0.0501}
    values, _ = _figures(models, stack_path, errors)
    assert values["heldout_worst_pct"] > 5


# --- Geometries -------------------------------------------------------------

def test_bench_solves_the_held_out_draw(models, stack_path):
    _, solver = _figures(models, stack_path, dict.fromkeys(WRITTEN, 0.01))
    data = stack.load_stack(stack_path)
    layers = list(data["routing_layers"])
    held_out = [g for name in WRITTEN for g in fit.held_out_set(name, fit.layer_entry(data, name), layers)]
    training = [g for name in WRITTEN for g in fit.training_set(name, fit.layer_entry(data, name), layers)]
    assert solver.asked == held_out

    def shapes(geometries):
        return {(g.layer, g.w, g.t, g.h) for g in geometries}

    assert not shapes(solver.asked) & shapes(training)


# --- Listing ----------------------------------------------------------------

@pytest.mark.parametrize("dropped", ["Metal1", "TopMetal1", "TopMetal2"])
def test_a_layer_off_the_list_leaves_the_figure(tmp_path, models, stack_path, dropped):
    # The dropped layer carries the worst error; the figure falls to the next
    errors = dict(zip(WRITTEN, (0.010, 0.012, 0.014, 0.016, 0.018, 0.020, 0.022))) | {dropped: 0.045}
    kept = [name for name in WRITTEN if name != dropped]
    values, solver = _figures(models, stack_path, errors, listing=_listing(tmp_path, kept))
    assert values["heldout_worst_pct"] == pytest.approx(100 * max(errors[name] for name in kept), rel=1e-9)
    assert values["layers_written"] == len(kept)
    assert values[f"written_{dropped.lower()}"] == 0
    assert {g.layer for g in solver.asked} == set(kept)


def test_empty_list_fails(tmp_path, models, stack_path):
    path = _listing(tmp_path, [])
    with pytest.raises(write.WriteError, match="at least one layer"):
        _figures(models, stack_path, dict.fromkeys(WRITTEN, 0.01), listing=path)


# --- Garbled solves ---------------------------------------------------------

def test_a_missing_result_fails(models, stack_path):
    solver = StubSolver(models, dict.fromkeys(WRITTEN, 0.01))

    def short(*arguments, **options):
        return solver(*arguments, **options)[:-1]

    with pytest.raises(fit.FitError, match="solver results for"):
        layers_bench.figures(COMMITTED, LISTING, stack_path, runs=Path("unused"), workers=1, solve=short)


def test_a_non_finite_result_fails(models, stack_path):
    with pytest.raises(fit.FitError, match="no finite errors"):
        _figures(models, stack_path, dict.fromkeys(WRITTEN, 0.01) | {"Metal5": math.nan})
