# ---------------------------------------------------------------------------
# ogwire/study.py
# Closed-form formulas against the solver, one dielectric
# ---------------------------------------------------------------------------

import math
import time
from collections import Counter
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from ogwire import formulas
from ogwire.field import cache, pool
from ogwire.kit import stack
from ogwire.units import UM, to_af_per_um

SEED            = 1981          # sample draw
COUNT           = 400           # sample geometries
WIDTH_SPAN      = (0.05, 100.0) # w/h of the sample
THICKNESS_SPAN  = (0.05, 30.0)  # t/h of the sample
HEIGHT          = 1.0 * UM
PERMITTIVITY    = 3.9
EDGE_POSITIONS  = 12            # grid points along each edge, on each side
EDGE_OFFSET     = 1.01          # ratio of an edge grid point to its boundary
CROSSING_RATIO  = 1.01          # bracket ratio at which a crossing search stops
LIMIT           = pool.LIMIT

# The paper's advanced-design-rule case, without its dielectric
ADVANCED = {length: formulas.ADVANCED[length] for length in ("w", "t", "h")}

BUILD = Path("build")


class StudyError(RuntimeError):
    """A study input or solver result that cannot be used."""


@dataclass(frozen=True)
class Point:
    width:     float    # w/h
    thickness: float    # t/h
    origin:    str      # "sample" or the edge's label and side


# --- Sample -----------------------------------------------------------------

def _check_count(name, value, least):
    if isinstance(value, bool) or not isinstance(value, (int, np.integer)) or value < least:
        raise StudyError(f"{name} = {value!r}: must be an integer of at least {least}")


def sample(seed: int = SEED, count: int = COUNT) -> list[Point]:
    """w/h and t/h drawn log-uniformly over the sample spans."""
    _check_count("seed", seed, 0)
    _check_count("count", count, 1)
    generator = np.random.default_rng(seed)
    logs = [generator.uniform(math.log(low), math.log(high), count) for low, high in (WIDTH_SPAN, THICKNESS_SPAN)]
    return [Point(float(math.exp(u)), float(math.exp(v)), "sample") for u, v in zip(*logs)]


# --- Range edges ------------------------------------------------------------

@dataclass(frozen=True)
class Edge:
    formula: str
    range:   int                  # index into formulas.STATED_RANGES[formula]
    axis:    str                  # "w": w/h fixed, "t": t/h fixed, "diagonal": w/h = value * t/h
    value:   float
    span:    tuple[float, float]  # of the free ratio
    inward:  int                  # +1 where the range lies above the boundary, -1 below

    @property
    def label(self):
        if self.axis == "diagonal":
            return f"w/h = {self.value:g} t/h"
        return f"{self.axis}/h = {self.value:g}"

    @property
    def free(self):
        return "w/h" if self.axis == "t" else "t/h"

    def point(self, free: float, side: int) -> Point:
        """The point at this free ratio, just inside (side +1) or just outside (-1)."""
        shift = EDGE_OFFSET ** (self.inward * side)
        origin = f"{self.formula} {self.label} {'inside' if side > 0 else 'outside'}"
        if self.axis == "w":
            return Point(self.value * shift, free, origin)
        if self.axis == "t":
            return Point(free, self.value * shift, origin)
        return Point(self.value * free * shift, free, origin)

    def positions(self, count: int = EDGE_POSITIONS) -> list[float]:
        """Log-spaced cell centres along the edge, clear of its corners."""
        low, high = self.span
        return [low * (high / low) ** ((k + 0.5) / count) for k in range(count)]


# Edges of each stated range; a range open towards a side of the sample is
# cut at the sample's span there.
EDGES = (
    Edge("yuan_trick",            0, "diagonal", 0.5,  (0.5, 2.0),    +1),
    Edge("yuan_trick",            0, "t",        0.5,  (0.25, 100.0), +1),
    Edge("yuan_trick",            0, "t",        2.0,  (1.0, 100.0),  -1),
    Edge("sakurai_tamaru",        0, "w",        0.3,  (0.3, 30.0),   +1),
    Edge("sakurai_tamaru",        0, "w",        30.0, (0.3, 30.0),   -1),
    Edge("sakurai_tamaru",        0, "t",        0.3,  (0.3, 30.0),   +1),
    Edge("sakurai_tamaru",        0, "t",        30.0, (0.3, 30.0),   -1),
    Edge("van_der_meijs_fokkema", 0, "w",        1.0,  (0.1, 4.0),    +1),
    Edge("van_der_meijs_fokkema", 0, "t",        0.1,  (1.0, 100.0),  +1),
    Edge("van_der_meijs_fokkema", 0, "t",        4.0,  (1.0, 100.0),  -1),
    Edge("van_der_meijs_fokkema", 1, "w",        0.3,  (0.05, 10.0),  +1),
    Edge("van_der_meijs_fokkema", 1, "t",        10.0, (0.3, 100.0),  -1),
)

# Ranges whose claim is traced along their edges
TRACED = (("sakurai_tamaru", 0), ("van_der_meijs_fokkema", 0), ("van_der_meijs_fokkema", 1))


def edge_grid(edges=EDGES, count: int = EDGE_POSITIONS) -> list[Point]:
    """Points just inside and just outside every range edge."""
    return [edge.point(free, side) for edge in edges for free in edge.positions(count) for side in (+1, -1)]


def geometries(seed: int = SEED, count: int = COUNT) -> list[Point]:
    return sample(seed, count) + edge_grid()


# --- Solves -----------------------------------------------------------------

def solve_points(points, workers: int, root: Path = cache.CACHE, runs: Path = BUILD / "study" / "workers",
                 progress: bool = True, tally: Counter | None = None) -> list:
    """Solver results in the order of points, each from the cache or a fresh solve.

    tally, if given, counts the results taken from the cache and those solved.
    """
    _check_count("workers", workers, 1)
    jobs = [pool.Job(p.width * HEIGHT, p.thickness * HEIGHT, HEIGHT, PERMITTIVITY,
                     f"w/h = {p.width:.6g}, t/h = {p.thickness:.6g} ({p.origin})") for p in points]
    return pool.solve(jobs, workers, root, runs, StudyError, progress, tally, LIMIT)


def check_results(points, results) -> None:
    """Every point has a solver result; a missing one fails, naming the geometry."""
    if len(results) != len(points):
        raise StudyError(f"{len(results)} solver results for {len(points)} geometries")
    for point, result in zip(points, results):
        if result is None or not (math.isfinite(result.c) and result.c > 0):
            raise StudyError(f"no solver result for w/h = {point.width:.6g}, t/h = {point.thickness:.6g} "
                             f"({point.origin})")


# --- Errors -----------------------------------------------------------------

def formula_errors(point: Point, reference: float) -> dict:
    """Signed error (%) of each formula against the reference C (F/m); None where undefined."""
    if not (math.isfinite(reference) and reference > 0):
        raise StudyError(f"reference C {reference!r} F/m is not finite and above zero")
    evaluations = formulas.evaluate(point.width * HEIGHT, point.thickness * HEIGHT, HEIGHT, PERMITTIVITY)
    return {name: None if result.value is None else 100.0 * (result.value - reference) / reference
            for name, result in evaluations.items()}


@dataclass(frozen=True)
class Statistics:
    count:         int
    worst:         float          # %, signed, the greatest magnitude
    median:        float          # %, of the magnitudes
    percentile_95: float          # %, of the magnitudes, linear between ranks
    within:        float | None   # share with magnitude at most the claim


def statistics(errors, claim: float | None = None) -> Statistics | None:
    """Error statistics of a set; None for an empty set."""
    errors = list(errors)
    if not errors:
        return None
    if not all(isinstance(e, (int, float)) and math.isfinite(e) for e in errors):
        raise StudyError(f"error set holds a value that is not a finite number: {errors!r}")
    magnitudes = np.abs(np.array(errors, dtype=float))

    # First of equal magnitudes wins, so a tie keeps its order of entry
    worst = errors[int(np.argmax(magnitudes))]
    within = None if claim is None else float(np.mean(magnitudes <= claim))
    return Statistics(len(errors), float(worst), float(np.median(magnitudes)),
                      float(np.percentile(magnitudes, 95)), within)


@dataclass(frozen=True)
class ClaimRow:
    formula:   str
    range:     object               # formulas.StatedRange, None for a formula with none
    slug:      str
    inside:    Statistics | None
    outside:   Statistics | None    # for a formula with no range, every defined point
    undefined: int                  # points where the formula is not defined

    @property
    def holds(self):
        if self.range is None or self.inside is None:
            return None
        return abs(self.inside.worst) <= self.range.claim_pct


def slug(formula: str, index: int | None) -> str:
    ranges = formulas.STATED_RANGES[formula]
    if index is None or len(ranges) == 1:
        return formula
    return f"{formula}_{ranges[index].claim_pct:g}pct"


def claim_rows(points, errors) -> list[ClaimRow]:
    """Statistics per formula and stated range, inside and outside."""
    rows = []
    for name in formulas.FORMULAS:
        defined = [(p, e[name]) for p, e in zip(points, errors) if e[name] is not None]
        undefined = len(points) - len(defined)
        ranges = formulas.STATED_RANGES[name]
        if not ranges:
            rows.append(ClaimRow(name, None, slug(name, None), None,
                                 statistics([e for _, e in defined]), undefined))
            continue
        for index, stated in enumerate(ranges):
            inside = [e for p, e in defined if stated.inside(p.width, p.thickness)]
            outside = [e for p, e in defined if not stated.inside(p.width, p.thickness)]
            rows.append(ClaimRow(name, stated, slug(name, index), statistics(inside, stated.claim_pct),
                                 statistics(outside, stated.claim_pct), undefined))
    return rows


# --- Crossings along the edges ----------------------------------------------

@dataclass(frozen=True)
class Crossing:
    edge:   Edge
    claim:  float
    misses: list      # [(low, high)] of the free ratio where the claim is missed
    worst:  float     # %, signed, over the edge's grid points


def miss_spans(magnitudes, claim):
    """Runs of grid points whose error magnitude exceeds the claim: [(first, last)] indices."""
    spans, start = [], None
    for index, magnitude in enumerate(magnitudes):
        if magnitude > claim and start is None:
            start = index
        if magnitude <= claim and start is not None:
            spans.append((start, index - 1))
            start = None
    if start is not None:
        spans.append((start, len(magnitudes) - 1))
    return spans


def bisect(brackets, missed, ratio: float = CROSSING_RATIO):
    """Narrow each (held, missed) pair of free ratios to a crossing.

    missed(list of free ratios) -> list of bool, evaluated for every open
    bracket at once so that the solves of one step run in parallel.
    """
    brackets = [list(pair) for pair in brackets]
    while True:
        open_brackets = [b for b in brackets if max(b) / min(b) > ratio]
        if not open_brackets:
            break
        middles = [math.sqrt(b[0] * b[1]) for b in open_brackets]
        for bracket, middle, miss in zip(open_brackets, middles, missed(middles)):
            bracket[1 if miss else 0] = middle
    return [math.sqrt(b[0] * b[1]) for b in brackets]


def trace_edges(error_at, edges=EDGES, traced=TRACED, count: int = EDGE_POSITIONS) -> list[Crossing]:
    """Where each traced range's claim is missed along its edges, just inside.

    error_at(edge, list of free ratios) -> list of signed errors (%).
    """
    results = []
    for edge in (e for e in edges if (e.formula, e.range) in traced):
        claim = formulas.STATED_RANGES[edge.formula][edge.range].claim_pct
        frees = edge.positions(count)
        errors = error_at(edge, frees)
        spans = miss_spans([abs(e) for e in errors], claim)

        # A span's ends are bisected between grid points; an end at the last
        # grid point stands for the edge's end
        def missed(values, edge=edge, claim=claim):
            return [abs(e) > claim for e in error_at(edge, values)]

        inner = [(frees[first - 1], frees[first]) for first, _ in spans if first > 0]
        outer = [(frees[last + 1], frees[last]) for _, last in spans if last < len(frees) - 1]
        starts = iter(bisect(inner, missed))
        stops = iter(bisect(outer, missed))
        misses = [(next(starts) if first > 0 else edge.span[0], next(stops) if last < len(frees) - 1 else edge.span[1])
                  for first, last in spans]
        worst = errors[int(np.argmax([abs(e) for e in errors]))]
        results.append(Crossing(edge, claim, misses, float(worst)))
    return results


def edge_errors(known: dict, solve):
    """error_at for trace_edges: errors known by (w/h, t/h), the rest solved.

    solve(points) -> solver results; each new result joins known.
    """
    def error_at(edge, frees):
        probes = [edge.point(free, +1) for free in frees]
        fresh = [p for p in probes if (p.width, p.thickness) not in known]
        if fresh:
            solved = solve(fresh)
            check_results(fresh, solved)
            known.update({(p.width, p.thickness): formula_errors(p, r.c) for p, r in zip(fresh, solved)})
        return [known[(p.width, p.thickness)][edge.formula] for p in probes]
    return error_at


# --- Advanced case ----------------------------------------------------------

def oxide_permittivity(data: dict) -> tuple[float, str]:
    """Permittivity of the oxide under Metal2 and the record it comes from."""
    bottom = data["conductors"]["Metal2"]["bottom"]["value"]
    for record in data["dielectrics"]:
        if math.isclose(record["top"]["value"], bottom, rel_tol=1e-9):
            return float(record["er"]["value"]), record["er"]["source"]
    raise StudyError(f"no dielectric record of the stack ends at the bottom of Metal2 ({bottom} µm)")


def advanced_case(permittivities, solve) -> list[dict]:
    """Solver and formulas at the advanced case for each permittivity; C in aF/µm."""
    rows = []
    for er, source in permittivities:
        solution = solve(ADVANCED["w"], ADVANCED["t"], ADVANCED["h"], er)
        values = {name: to_af_per_um(function(**ADVANCED, er=er)) for name, function in formulas.FORMULAS.items()}
        rows.append({"er": er, "source": source, "solver": to_af_per_um(solution.c),
                     "estimate": solution.error, "formulas": values})
    return rows


# --- Run --------------------------------------------------------------------

@dataclass
class Study:
    seed:       int
    count:      int
    workers:    int
    points:     list
    results:    list
    errors:     list
    claims:     list
    crossings:  list
    advanced:   list
    extra:      list     # solver results beyond the sample (crossings, advanced case)
    tally:      Counter  # results taken from the cache, and solved afresh
    seconds:    float

    @property
    def richardson_worst(self):
        return max(r.error for r in self.results + self.extra)


def run(seed: int = SEED, count: int = COUNT, workers: int | None = None, stack_path: Path = BUILD / "stack.json",
        root: Path = cache.CACHE, runs: Path = BUILD / "study" / "workers", progress: bool = True) -> Study:
    start = time.perf_counter()
    workers = pool.worker_count(workers, StudyError)
    points = geometries(seed, count)
    if not Path(stack_path).exists():
        raise StudyError(f"{stack_path} is missing: run ogwire stack first (the advanced case reads its oxide)")
    oxide = oxide_permittivity(stack.load_stack(stack_path))

    tally = Counter(cached=0, solved=0)
    results = solve_points(points, workers, root, runs, progress, tally)
    check_results(points, results)
    errors = [formula_errors(p, r.c) for p, r in zip(points, results)]
    extra = []

    def solve_fresh(fresh):
        solved = solve_points(fresh, workers, root, runs, progress=False, tally=tally)
        extra.extend(solved)
        return solved

    # The sweeps start on the grid's own inside points, whose errors are known
    known = {(p.width, p.thickness): e for p, e in zip(points, errors)}
    crossings = trace_edges(edge_errors(known, solve_fresh))

    def solve_one(w, t, h, er):
        solution, cached = cache.capacitance(w, t, h, er, limit=LIMIT, root=root)
        tally["cached" if cached else "solved"] += 1
        extra.append(solution)
        return solution

    advanced = advanced_case([(formulas.ADVANCED["er"], "the reference paper's oxide"), oxide], solve_one)
    return Study(seed, count, workers, points, results, errors, claim_rows(points, errors), crossings,
                 advanced, extra, tally, time.perf_counter() - start)
