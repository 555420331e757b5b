# ---------------------------------------------------------------------------
# ogwire/models/fit.py
# Per-layer model fitted to solver runs in the real stack
# ---------------------------------------------------------------------------

import json
import math
import time
from collections import Counter
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from ogwire.field import cache, pool, solver
from ogwire.kit import stack
from ogwire.models import model
from ogwire.units import EPS0, UM

TRAINING_SEED  = 6101    # training draw
HELD_OUT_SEED  = 6202    # held-out draw, never used by the fit
TRAINING_COUNT = 64      # geometries per layer
HELD_OUT_COUNT = 32      # geometries per layer, fixed ones included
BAND           = 0.25    # t and h within this share of nominal
FOLDS          = 8       # cross-validation folds
DIGITS         = 5       # significant digits of a written coefficient
ERROR_DIGITS   = 4       # significant digits of a written error
MESH_LEVEL     = 1       # the one mesh of a training solve
CHECK_STRIDE   = 10      # every tenth training geometry also on three meshes

# Held-out (t, h) at each fixed width, as multiples of nominal
CORNERS = ((1.0, 1.0), (1 - BAND, 1 - BAND), (1 - BAND, 1 + BAND), (1 + BAND, 1 - BAND), (1 + BAND, 1 + BAND))

BUILD = Path("build")


class FitError(RuntimeError):
    """A training set, fit or coefficient file that cannot be used."""


@dataclass(frozen=True)
class Geometry:
    layer:  str
    w:      float    # m, effective width
    t:      float    # m
    h:      float    # m
    origin: str


# --- Layer bounds -----------------------------------------------------------

# Keys of the line's profile, read by stack.line_profile
CONDUCTOR_KEYS  = (("record",), ("bottom", "value"), ("bottom", "source"), ("thickness", "value"),
                   ("thickness", "source"))
DIELECTRIC_KEYS = (("record",), ("top", "value"), ("er", "value"))


def lookup(data: dict, layer: str | None, *keys):
    """data[keys[0]][keys[1]]...; a missing key fails naming it and the layer."""
    node = data
    for depth, key in enumerate(keys):
        try:
            node = node[key]
        except (KeyError, IndexError, TypeError):
            where = f"{layer}: " if layer else ""
            path = ".".join(str(k) for k in keys[:depth + 1])
            raise FitError(f"{where}the stack file has no key {path}; rerun ogwire stack") from None
    return node


def _value(data, layer, *keys):
    path = ("conductors", layer, *keys)
    return lookup(data, layer, *path, "value"), lookup(data, layer, *path, "source")


def _check_profile_keys(data, layer):
    for keys in CONDUCTOR_KEYS:
        lookup(data, layer, "conductors", layer, *keys)
    lookup(data, layer, "dielectrics", 0, "bottom", "source")
    for index in range(len(lookup(data, layer, "dielectrics"))):
        for keys in DIELECTRIC_KEYS:
            lookup(data, layer, "dielectrics", index, *keys)


def _round(value):
    return round(float(value), 9) + 0.0


def layer_entry(data: dict, layer: str) -> dict:
    """Nominal geometry, ranges, resistance and sources of one layer, in µm."""
    _check_profile_keys(data, layer)
    profile = stack.line_profile(data, layer)
    conductor = data["conductors"][layer]
    minimum, minimum_source = _value(data, layer, "minimum_width")
    maximum, maximum_source = _value(data, layer, "maximum_width")
    narrowest_delta, delta_min_source = _value(data, layer, "width_delta", "min")
    t, h = profile.t / UM, profile.h / UM
    narrowest = _round(minimum + narrowest_delta / 1000.0)
    if not 0 < narrowest < maximum:
        raise FitError(f"{layer}: narrowest effective width {narrowest:g} µm is not between 0 and {maximum:g} µm")

    sheet, sheet_source = _value(data, layer, "sheet_resistance", "target")
    delta, delta_source = _value(data, layer, "width_delta", "target")
    tc1, tc1_source = _value(data, layer, "tc1", "target")
    reference, reference_source = _value(data, layer, "tc1_reference")
    return {
        "nominal": {"t_um": _round(t), "h_um": _round(h)},
        "range": {
            "w_um": [narrowest, _round(maximum)],
            "t_um": [_round(t * (1 - BAND)), _round(t * (1 + BAND))],
            "h_um": [_round(h * (1 - BAND)), _round(h * (1 + BAND))],
        },
        "drawn": {"minimum_width_um": _round(minimum), "maximum_width_um": _round(maximum)},
        "resistance": {
            "sheet_mohm_per_square": sheet,
            "width_delta_nm":        delta,
            "tc1_ppm_per_kelvin":    tc1,
            "reference_kelvin":      reference,
        },
        "sources": {
            "t":                  conductor["thickness"]["source"],
            "h":                  conductor["bottom"]["source"],
            "ground_plane":       data["dielectrics"][0]["bottom"]["source"],
            "dielectrics":        list(profile.sources[2:]),
            "minimum_width":      minimum_source,
            "narrowest_delta":    delta_min_source,
            "maximum_width":      maximum_source,
            "sheet_resistance":   sheet_source,
            "width_delta":        delta_source,
            "tc1":                tc1_source,
            "tc1_reference":      reference_source,
        },
    }


def _spans(entry):
    return tuple(tuple(value * UM for value in entry["range"][key]) for key in ("w_um", "t_um", "h_um"))


# --- Draws ------------------------------------------------------------------

def _generator(seed, layer, layers):
    return np.random.default_rng([seed, layers.index(layer)])


def training_set(layer: str, entry: dict, layers, seed: int = TRAINING_SEED,
                 count: int = TRAINING_COUNT) -> list[Geometry]:
    """w log-uniform over the layer's range, t and h uniform within the band."""
    (w_low, w_high), (t_low, t_high), (h_low, h_high) = _spans(entry)
    generator = _generator(seed, layer, layers)
    widths = np.exp(generator.uniform(math.log(w_low), math.log(w_high), count))
    thicknesses = generator.uniform(t_low, t_high, count)
    heights = generator.uniform(h_low, h_high, count)
    return [Geometry(layer, float(w), float(t), float(h), "training")
            for w, t, h in zip(widths, thicknesses, heights)]


def held_out_set(layer: str, entry: dict, layers, seed: int = HELD_OUT_SEED,
                 count: int = HELD_OUT_COUNT) -> list[Geometry]:
    """Both width ends and the middle of the log-width range, each at nominal
    and at the four band corners, then one draw in each of the remaining
    equal log-width intervals."""
    (w_low, w_high), (t_low, t_high), (h_low, h_high) = _spans(entry)
    t_nominal, h_nominal = entry["nominal"]["t_um"] * UM, entry["nominal"]["h_um"] * UM
    band_t = {1.0: t_nominal, 1 - BAND: t_low, 1 + BAND: t_high}
    band_h = {1.0: h_nominal, 1 - BAND: h_low, 1 + BAND: h_high}
    widths = (("narrowest", w_low), ("middle", math.sqrt(w_low * w_high)), ("widest", w_high))

    fixed = [Geometry(layer, w, band_t[t], band_h[h], f"{name} width, t {t:g} and h {h:g} of nominal")
             for name, w in widths for t, h in CORNERS]
    drawn = count - len(fixed)
    if drawn < 2:
        raise FitError(f"held-out count {count} leaves fewer than two drawn geometries")
    generator = _generator(seed, layer, layers)
    edges = np.linspace(math.log(w_low), math.log(w_high), drawn + 1)
    widths = np.exp(generator.uniform(edges[:-1], edges[1:]))
    thicknesses = generator.uniform(t_low, t_high, drawn)
    heights = generator.uniform(h_low, h_high, drawn)
    return fixed + [Geometry(layer, float(w), float(t), float(h), f"width interval {k + 1} of {drawn}")
                    for k, (w, t, h) in enumerate(zip(widths, thicknesses, heights))]


# --- Solves -----------------------------------------------------------------

def _name(g):
    return f"{g.layer} w = {g.w / UM:.6g} µm, t = {g.t / UM:.6g} µm, h = {g.h / UM:.6g} µm ({g.origin})"


def jobs(data: dict, geometries, levels=None) -> list:
    """Pool jobs with each geometry's stack stretched to its t and h."""
    levels = [None] * len(geometries) if levels is None else list(levels)
    if len(levels) != len(geometries):
        raise FitError(f"{len(levels)} mesh levels for {len(geometries)} geometries")
    profiles = {}
    result = []
    for g, level in zip(geometries, levels):
        if g.layer not in profiles:
            profiles[g.layer] = stack.line_profile(data, g.layer)
        slabs = stack.stretch(profiles[g.layer], g.t, g.h).slabs
        result.append(pool.Job(g.w, g.t, g.h, slabs, _name(g), level))
    return result


def solve(data, geometries, workers, root=cache.CACHE, runs=BUILD / "models" / "workers", progress=True,
          tally=None, levels=None) -> list:
    """Solver results in the order of geometries.

    levels, if given, holds one mesh level per geometry, or None for meshes
    0 to 2 with a Richardson estimate; without it every geometry takes three.
    """
    results = pool.solve(jobs(data, geometries, levels), workers, root, runs, FitError, progress, tally)
    for g, r in zip(geometries, results):
        if r is None or not (math.isfinite(r.c) and r.c > 0):
            raise FitError(f"no solver result for {g.layer} w = {g.w / UM:.6g} µm ({g.origin})")
    return results


# --- Training mesh ----------------------------------------------------------

def checked(count: int) -> list[int]:
    """Training draws also solved on three meshes: every tenth from the first."""
    return list(range(0, count, CHECK_STRIDE))


def mesh_value(result, level: int = MESH_LEVEL) -> float:
    """C (F/m) on one mesh level, from a one-mesh or a three-mesh result."""
    if isinstance(result, cache.MeshSolution):
        if result.level != level:
            raise FitError(f"result on mesh level {result.level}, expected {level}")
        return result.c
    if level not in result.levels:
        raise FitError(f"result on mesh levels {list(result.levels)} lacks level {level}")
    return result.values[result.levels.index(level)]


def mesh_estimate(result, level: int = MESH_LEVEL) -> float:
    """Richardson estimate of the relative error of one mesh level's value.

    The extrapolation comes from the result's last three meshes, as in the
    solver's own estimate of its finest value.
    """
    if not isinstance(result, solver.Solution):
        raise FitError(f"{result!r} is not a three-mesh solver result")
    extrapolated, _, _ = solver.richardson(result.values[-3:])
    return abs(mesh_value(result, level) / extrapolated - 1.0)


def check_meshes(geometries, results, limit: float = pool.LIMIT) -> float:
    """Worst training-mesh estimate over three-mesh results; above limit fails."""
    if not geometries or len(geometries) != len(results):
        raise FitError(f"{len(results)} three-mesh results for {len(geometries)} geometries")
    estimates = [mesh_estimate(r) for r in results]
    position = int(np.argmax(estimates))
    if not estimates[position] <= limit:
        raise FitError(f"{_name(geometries[position])}: Richardson estimate {estimates[position]:.3%} of the "
                       f"mesh {MESH_LEVEL} value is above {limit:.1%}; the training mesh is too coarse")
    return estimates[position]


# --- Fit --------------------------------------------------------------------

def design(geometries) -> np.ndarray:
    """Rows of the form's four terms."""
    return np.array([model.terms(g.w / g.h, g.t / g.h) for g in geometries], dtype=float)


def least_squares(geometries, values) -> tuple:
    """Coefficients a, b, c, d minimising the relative error against values (F/m)."""
    import lmfit

    matrix = design(geometries)
    targets = np.asarray(values, dtype=float) / EPS0
    if len(targets) < len(model.COEFFICIENTS) or not np.all(np.isfinite(targets) & (targets > 0)):
        raise FitError(f"{len(targets)} values, or some not finite and above zero: cannot fit four coefficients")

    # Start from the plain linear solution; the exponents are held, so the
    # problem is linear and lmfit only polishes it to the same minimum
    start = np.linalg.lstsq(matrix / targets[:, None], np.ones(len(targets)), rcond=None)[0]
    parameters = lmfit.Parameters()
    for name, value in zip(model.COEFFICIENTS, start):
        parameters.add(name, value=float(value))

    def residual(p):
        coefficients = np.array([p[name].value for name in model.COEFFICIENTS])
        return matrix @ coefficients / targets - 1.0

    result = lmfit.minimize(residual, parameters, method="leastsq", ftol=1e-13, xtol=1e-13)
    if not result.success:
        raise FitError(f"lmfit did not converge: {result.message}")
    return tuple(float(result.params[name].value) for name in model.COEFFICIENTS)


def cross_validation(geometries, values, folds: int = FOLDS, seed: int = TRAINING_SEED) -> float:
    """Worst relative error on the left-out fold of each fit, as a fraction."""
    from sklearn.model_selection import KFold

    values = np.asarray(values, dtype=float)
    worst = 0.0
    for kept, left in KFold(n_splits=folds, shuffle=True, random_state=seed).split(values):
        coefficients = least_squares([geometries[i] for i in kept], values[kept])
        predicted = EPS0 * design([geometries[i] for i in left]) @ np.array(coefficients)
        worst = max(worst, float(np.max(np.abs(predicted / values[left] - 1.0))))
    return worst


def significant(value: float, digits: int) -> float:
    return float(f"{value:.{digits}g}")


def model_errors(layer_model, geometries, values) -> list[float]:
    """Model against values (F/m), through the writers' own evaluation, as fractions."""
    return [model.capacitance(layer_model, g.w, g.t, g.h) / value - 1.0 for g, value in zip(geometries, values)]


def relative_errors(layer_model, geometries, results) -> list[float]:
    """Model against each solver result's C."""
    return model_errors(layer_model, geometries, [r.c for r in results])


def worst(errors) -> float:
    """Greatest magnitude among errors; an empty or non-finite set fails."""
    errors = list(errors)
    if not errors or not all(math.isfinite(e) for e in errors):
        raise FitError(f"no finite errors to take the worst of: {errors}")
    return max(abs(e) for e in errors)


# --- Run --------------------------------------------------------------------

@dataclass
class LayerFit:
    name:             str
    entry:            dict     # the layer's entry in the coefficient file
    training:         list
    held_out:         list
    training_results: list
    held_out_results: list
    training_errors:  list
    held_out_errors:  list
    cross_validation: float
    mesh_check:       float    # worst training-mesh estimate of the three-mesh tenth


@dataclass
class Fit:
    layers:  list
    data:    dict      # the coefficient file
    workers: int
    tally:   Counter
    seconds: float

    @property
    def held_out_richardson(self):
        """Worst Richardson estimate of the held-out solves."""
        return max(r.error for f in self.layers for r in f.held_out_results)

    @property
    def mesh_check(self):
        """Worst training-mesh estimate over every layer's three-mesh tenth."""
        return max(f.mesh_check for f in self.layers)


def run(workers: int | None = None, stack_path: Path = BUILD / "stack.json", root: Path = cache.CACHE,
        runs: Path = BUILD / "models" / "workers", progress: bool = True) -> Fit:
    start = time.perf_counter()
    workers = pool.worker_count(workers, FitError)
    if not Path(stack_path).exists():
        raise FitError(f"{stack_path} is missing: run ogwire stack first")
    data = stack.load_stack(stack_path)
    layers = list(lookup(data, None, "routing_layers"))

    entries = {layer: layer_entry(data, layer) for layer in layers}
    training = {layer: training_set(layer, entries[layer], layers) for layer in layers}
    held_out = {layer: held_out_set(layer, entries[layer], layers) for layer in layers}

    # One pool run over every layer's training and held-out geometries, the
    # training set on one mesh but for its three-mesh tenth
    everything, levels = [], []
    for layer in layers:
        tenth = set(checked(len(training[layer])))
        everything += training[layer] + held_out[layer]
        levels += [None if k in tenth else MESH_LEVEL for k in range(len(training[layer]))]
        levels += [None] * len(held_out[layer])
    tally = Counter(cached=0, solved=0)
    results = iter(solve(data, everything, workers, root, runs, progress, tally, levels))

    fits, written = [], {}
    for layer in layers:
        training_results = [next(results) for _ in training[layer]]
        held_out_results = [next(results) for _ in held_out[layer]]
        tenth = checked(len(training[layer]))
        mesh_check = check_meshes([training[layer][k] for k in tenth], [training_results[k] for k in tenth])
        values = [mesh_value(r) for r in training_results]
        coefficients = least_squares(training[layer], values)
        entry = {"coefficients": {name: significant(value, DIGITS)
                                  for name, value in zip(model.COEFFICIENTS, coefficients)},
                 **entries[layer]}
        layer_model = model.layer_model(layer, entry, layer)
        training_errors = model_errors(layer_model, training[layer], values)
        held_out_errors = relative_errors(layer_model, held_out[layer], held_out_results)
        validation = cross_validation(training[layer], values)

        entry["training"] = {
            "seed":                          TRAINING_SEED,
            "count":                         len(training[layer]),
            "worst_pct":                     significant(100 * worst(training_errors), ERROR_DIGITS),
            "rms_pct":                       significant(100 * math.sqrt(np.mean(np.square(training_errors))),
                                                         ERROR_DIGITS),
            "cross_validation_folds":        FOLDS,
            "cross_validation_worst_pct":    significant(100 * validation, ERROR_DIGITS),
            "mesh_level":                    MESH_LEVEL,
            "three_mesh_count":              len(tenth),
            "three_mesh_estimate_worst_pct": significant(100 * mesh_check, ERROR_DIGITS),
        }
        entry["held_out"] = {
            "seed":      HELD_OUT_SEED,
            "count":     len(held_out[layer]),
            "worst_pct": significant(100 * worst(held_out_errors), ERROR_DIGITS),
        }
        written[layer] = entry
        fits.append(LayerFit(layer, entry, training[layer], held_out[layer], training_results, held_out_results,
                             training_errors, held_out_errors, validation, mesh_check))

    coefficient_file = {
        "generator": model.GENERATOR,
        "note":      "Generated file; rerun ogwire fit to renew it.",
        "form":      model.FORM,
        "units":     "coefficients are C / eps0, dimensionless; lengths in µm",
        "sources":   {name: {key: value for key, value in source.items() if key != "path"}
                      for name, source in data["sources"].items()},
        "readings":  data["readings"],
        "layers":    written,
    }
    return Fit(fits, coefficient_file, workers, tally, time.perf_counter() - start)


def write(data: dict, path: Path) -> Path:
    model.read_models(data, str(path))
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(data, indent=2, ensure_ascii=False) + "\n", encoding="utf-8")
    return path
