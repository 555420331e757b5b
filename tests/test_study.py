# ---------------------------------------------------------------------------
# tests/test_study.py
# Formula study: sample, statistics, edges, solves and files
# ---------------------------------------------------------------------------

import json
import math
import re
import subprocess
import sys
import tomllib
from collections import Counter
from pathlib import Path

import pytest

from ogwire import formulas, study
from ogwire.reports import study as study_report
from ogwire.field import cache, pool, solver
from ogwire.bench import study as study_bench
from ogwire.cli import main
from ogwire.field.solver import Solution
from ogwire.units import EPS0, UM

ROOT = Path(__file__).resolve().parents[1]


def _solution(c, error=1e-3):
    return Solution(c=c, error=error, values=(c * 0.99, c * 0.995, c), levels=(0, 1, 2), order=2.0, seconds=0.1)


# --- Sample -----------------------------------------------------------------

def test_same_seed_same_sample():
    assert study.sample(5, 40) == study.sample(5, 40)


def test_other_seed_other_sample():
    first, second = study.sample(5, 40), study.sample(6, 40)
    assert all(a != b for a, b in zip(first, second))


def test_sample_spans_and_count():
    points = study.sample(study.SEED, 400)
    assert len(points) == 400
    assert all(study.WIDTH_SPAN[0] <= p.width <= study.WIDTH_SPAN[1] for p in points)
    assert all(study.THICKNESS_SPAN[0] <= p.thickness <= study.THICKNESS_SPAN[1] for p in points)

    # Log-uniform: about half the draws below the geometric middle of each span
    middle = math.sqrt(study.WIDTH_SPAN[0] * study.WIDTH_SPAN[1])
    assert 160 < sum(p.width < middle for p in points) < 240


@pytest.mark.parametrize("seed, count", [(-1, 10), (1, 0), (True, 10), (1, 2.5), ("1", 10)])
def test_garbled_seed_or_count_fails(seed, count):
    with pytest.raises(study.StudyError, match="must be an integer"):
        study.sample(seed, count)


def test_solved_count_row_matches_the_sample():
    limits = tomllib.loads((ROOT / "signoff/ogwire.limits.toml").read_text())
    row = next(r for r in limits["spec"] if r["name"] == "study_solved_count")
    assert row["min"] == row["max"] == len(study.geometries()) == study.COUNT + 12 * 2 * study.EDGE_POSITIONS


# --- Range edges ------------------------------------------------------------

def _edge(formula, axis, value):
    return next(e for e in study.EDGES if e.formula == formula and e.axis == axis and e.value == value)


# Each stated boundary, one point just inside and one just outside
BOUNDARY_CASES = [
    ("sakurai_tamaru",        "w",        0.3,  1.0,  (0.303, 1.0),    (0.297, 1.0)),
    ("sakurai_tamaru",        "w",        30.0, 1.0,  (29.703, 1.0),   (30.3, 1.0)),
    ("sakurai_tamaru",        "t",        0.3,  1.0,  (1.0, 0.303),    (1.0, 0.297)),
    ("sakurai_tamaru",        "t",        30.0, 1.0,  (1.0, 29.703),   (1.0, 30.3)),
    ("van_der_meijs_fokkema", "w",        1.0,  1.0,  (1.01, 1.0),     (0.990, 1.0)),
    ("van_der_meijs_fokkema", "t",        0.1,  2.0,  (2.0, 0.101),    (2.0, 0.099)),
    ("van_der_meijs_fokkema", "t",        4.0,  2.0,  (2.0, 3.960),    (2.0, 4.04)),
    ("van_der_meijs_fokkema", "w",        0.3,  1.0,  (0.303, 1.0),    (0.297, 1.0)),
    ("van_der_meijs_fokkema", "t",        10.0, 1.0,  (1.0, 9.901),    (1.0, 10.1)),
    ("yuan_trick",            "diagonal", 0.5,  1.0,  (0.505, 1.0),    (0.495, 1.0)),
    ("yuan_trick",            "t",        0.5,  2.0,  (2.0, 0.505),    (2.0, 0.495)),
    ("yuan_trick",            "t",        2.0,  2.0,  (2.0, 1.980),    (2.0, 2.02)),
]


@pytest.mark.parametrize("formula, axis, value, free, inside, outside", BOUNDARY_CASES)
def test_boundary_points_classed(formula, axis, value, free, inside, outside):
    edge = _edge(formula, axis, value)
    stated = formulas.STATED_RANGES[formula][edge.range]
    just_in, just_out = edge.point(free, +1), edge.point(free, -1)
    assert (just_in.width, just_in.thickness) == pytest.approx(inside, rel=1e-3)
    assert (just_out.width, just_out.thickness) == pytest.approx(outside, rel=1e-3)
    assert stated.inside(just_in.width, just_in.thickness)
    assert not stated.inside(just_out.width, just_out.thickness)


def test_every_grid_point_on_its_side():
    for edge in study.EDGES:
        stated = formulas.STATED_RANGES[edge.formula][edge.range]
        for free in edge.positions():
            assert stated.inside(*_ratios(edge.point(free, +1)))
            assert not stated.inside(*_ratios(edge.point(free, -1)))


def _ratios(point):
    return point.width, point.thickness


def test_edge_positions_clear_of_the_corners():
    edge = _edge("sakurai_tamaru", "w", 0.3)
    positions = edge.positions(4)
    assert positions == pytest.approx([0.3 * 100 ** (k / 8) for k in (1, 3, 5, 7)])


# --- Statistics -------------------------------------------------------------

FIVE = [1.0, -7.0, 3.0, 2.0, -4.0]


@pytest.mark.parametrize("errors", [FIVE, FIVE[::-1]])
def test_statistics_by_hand(errors):
    # Magnitudes sorted 1, 2, 3, 4, 7. The 95th percentile lies at rank
    # 0.95 * 4 = 3.8, so 4 + 0.8 * (7 - 4) = 6.4.
    result = study.statistics(errors, claim=6.0)
    assert result.count == 5
    assert result.worst == -7.0
    assert result.median == 3.0
    assert result.percentile_95 == pytest.approx(6.4)
    assert result.within == 0.8


@pytest.mark.parametrize("errors", [[5.0, -2.0, 1.0, 0.5, -3.0], [-3.0, 0.5, 1.0, -2.0, 5.0]])
def test_worst_keeps_a_positive_sign(errors):
    assert study.statistics(errors).worst == 5.0


def test_claim_just_past():
    assert study.statistics([6.0], 6.0).within == 1.0
    assert study.statistics([-6.01], 6.0).within == 0.0


def test_empty_set_has_no_statistics():
    assert study.statistics([], 6.0) is None


@pytest.mark.parametrize("errors", [[1.0, math.nan], [math.inf], [1.0, None], ["2"]])
def test_garbled_error_set_fails(errors):
    with pytest.raises(study.StudyError, match="not a finite number"):
        study.statistics(errors)


# --- Formula errors ---------------------------------------------------------

def test_formula_error_by_hand():
    # At w/h = t/h = 1, van der Meijs and Fokkema give eps (1 + 0.77 + 1.06 + 1.06)
    # = 3.89 eps, Sakurai and Tamaru 3.95 eps, the parallel plate eps. A
    # reference of 3.89 eps / 1.25 puts them at +25%, +26.93% and -67.87%.
    eps = EPS0 * study.PERMITTIVITY
    reference = eps * 3.89 / 1.25
    errors = study.formula_errors(study.Point(1.0, 1.0, "hand"), reference)
    assert errors["van_der_meijs_fokkema"] == pytest.approx(25.0, rel=1e-9)
    assert errors["sakurai_tamaru"] == pytest.approx(100 * (3.95 * 1.25 / 3.89 - 1), rel=1e-9)
    assert errors["parallel_plate"] == pytest.approx(100 * (1.25 / 3.89 - 1), rel=1e-9)


def test_formula_undefined_is_none():
    errors = study.formula_errors(study.Point(0.2, 1.0, "hand"), EPS0 * 10)
    assert errors["yuan_trick"] is None
    assert errors["sakurai_tamaru"] is not None


@pytest.mark.parametrize("reference", [0.0, -1e-11, math.nan])
def test_unfit_reference_fails(reference):
    with pytest.raises(study.StudyError, match="reference C"):
        study.formula_errors(study.Point(1.0, 1.0, "hand"), reference)


# --- Claims -----------------------------------------------------------------

def _claims(errors_by_point):
    points = [study.Point(u, v, "hand") for (u, v), _ in errors_by_point]
    errors = [{name: error for name in formulas.FORMULAS} for _, error in errors_by_point]
    return {row.slug: row for row in study.claim_rows(points, errors)}


def test_claim_rows_split_inside_and_outside():
    rows = _claims([((1.0, 1.0), 6.0), ((2.0, 2.0), -1.0), ((50.0, 1.0), 20.0), ((0.1, 0.1), -30.0)])
    sakurai = rows["sakurai_tamaru"]
    assert (sakurai.inside.count, sakurai.inside.worst) == (2, 6.0)
    assert (sakurai.outside.count, sakurai.outside.worst) == (2, -30.0)
    assert sakurai.holds is True
    assert rows["elmasry"].range is None and rows["elmasry"].outside.count == 4
    assert rows["van_der_meijs_fokkema_2pct"].holds is False


def test_claim_missed_just_past():
    assert _claims([((1.0, 1.0), -6.01)])["sakurai_tamaru"].holds is False
    assert _claims([((1.0, 1.0), -6.0)])["sakurai_tamaru"].holds is True


def test_undefined_points_are_counted():
    points = [study.Point(0.2, 1.0, "hand"), study.Point(1.0, 1.0, "hand")]
    errors = [dict.fromkeys(formulas.FORMULAS, 1.0) for _ in points]
    errors[0]["yuan_trick"] = None
    row = {r.slug: r for r in study.claim_rows(points, errors)}["yuan_trick"]
    assert row.undefined == 1
    assert row.inside.count == 1 and row.outside is None


# --- Crossings along the edges ----------------------------------------------

SAKURAI_WIDE = _edge("sakurai_tamaru", "w", 30.0)


def _position(free):
    return math.log(free / 0.3) / math.log(100)


@pytest.mark.parametrize("shape, expected", [
    # rises through 6% at t/h = 3, missed to the edge's end
    (lambda x: 12 * x,                       [(3.0, 30.0)]),
    # falls through 6% at t/h = 0.3 * 100 ** (1/6), missed from the edge's start
    (lambda x: 8 - 12 * x,                   [(0.3, 0.3 * 100 ** (1 / 6))]),
    # a missed span inside the edge
    (lambda x: 10 - 20 * abs(x - 0.5),       [(0.3 * 100 ** 0.3, 0.3 * 100 ** 0.7)]),
    # held everywhere
    (lambda x: -5.9,                         []),
])
def test_trace_bisects_each_crossing(shape, expected):
    def error_at(edge, frees):
        return [shape(_position(free)) for free in frees]

    crossings = study.trace_edges(error_at, edges=(SAKURAI_WIDE,))
    assert len(crossings) == 1
    misses = crossings[0].misses
    assert len(misses) == len(expected)
    for (low, high), (want_low, want_high) in zip(misses, expected):
        assert low == pytest.approx(want_low, rel=study.CROSSING_RATIO - 1)
        assert high == pytest.approx(want_high, rel=study.CROSSING_RATIO - 1)


@pytest.mark.parametrize("sign", [+1, -1])
def test_trace_worst_keeps_the_sign(sign):
    def error_at(edge, frees):
        return [sign * (1 + _position(free)) for free in frees]

    crossings = study.trace_edges(error_at, edges=(SAKURAI_WIDE,))
    assert crossings[0].worst == pytest.approx(sign * (1 + _position(SAKURAI_WIDE.positions()[-1])))


def test_untraced_edges_are_left_out():
    def error_at(edge, frees):
        return [0.0 for _ in frees]

    traced = study.trace_edges(error_at)
    assert {(c.edge.formula, c.edge.range) for c in traced} == set(study.TRACED)
    assert all(c.edge.formula != "yuan_trick" for c in traced)


def test_edge_errors_solve_only_new_points():
    edge = SAKURAI_WIDE
    grid = [edge.point(free, +1) for free in edge.positions()]
    known = {(p.width, p.thickness): {"sakurai_tamaru": 1.5} for p in grid}
    asked = []

    def solve(points):
        asked.extend(points)
        return [_solution(EPS0 * study.PERMITTIVITY * 1.15 * p.width) for p in points]

    error_at = study.edge_errors(known, solve)
    assert error_at(edge, edge.positions()) == [1.5] * len(grid)
    assert asked == []

    # Sakurai and Tamaru against 1.15 w/h alone: 2.80 (t/h)^0.222 over 1.15 w/h
    errors = error_at(edge, [2.0, edge.positions()[0]])
    width = 30.0 / study.EDGE_OFFSET
    assert errors[0] == pytest.approx(100 * 2.80 * 2.0 ** 0.222 / (1.15 * width), rel=1e-9)
    assert errors[1] == 1.5
    assert len(asked) == 1 and (asked[0].width, asked[0].thickness) == pytest.approx((width, 2.0))
    assert error_at(edge, [2.0]) == [errors[0]] and len(asked) == 1


def test_edge_errors_fail_on_a_missing_result():
    error_at = study.edge_errors({}, lambda points: [None for _ in points])
    with pytest.raises(study.StudyError, match="no solver result"):
        error_at(SAKURAI_WIDE, [2.0])


# --- Solver cache -----------------------------------------------------------

def test_cache_round_trip(tmp_path):
    first, cached = cache.capacitance(UM, UM, UM, 3.9, root=tmp_path)
    again, hit = cache.capacitance(UM, UM, UM, 3.9, root=tmp_path)
    assert (cached, hit) == (False, True)
    assert again == first


def test_cache_key_follows_solver_source(tmp_path):
    for name in cache.SOURCES:
        (tmp_path / name).parent.mkdir(parents=True, exist_ok=True)
        (tmp_path / name).write_bytes((Path(cache.__file__).parent.parent / name).read_bytes())
    before = cache.source_hash(tmp_path)
    assert before == cache.source_hash()
    for name in cache.SOURCES:
        with open(tmp_path / name, "a") as stream:
            stream.write("\n# changed\n")
        changed = cache.source_hash(tmp_path)
        assert changed != before
        before = changed


def test_cache_key_covers_each_input():
    base = dict(w=UM, t=UM, h=UM, dielectric=3.9, box_factor=30.0, limit=0.003, source="one")
    keys = {cache.key(cache.inputs(**base))}
    for name, value in [("w", 2 * UM), ("t", 2 * UM), ("h", 2 * UM), ("dielectric", ((UM, 3.9), (2 * UM, 4.1))),
                        ("box_factor", 60.0), ("limit", 0.001), ("source", "two")]:
        keys.add(cache.key(cache.inputs(**dict(base, **{name: value}))))
    assert len(keys) == 8


def _entry(tmp_path):
    entry_inputs = cache.inputs(UM, UM, UM, 3.9, 30.0, 0.003)
    path = cache.path_of(cache.key(entry_inputs), tmp_path)
    cache.store(path, entry_inputs, _solution(3e-11))
    return path, entry_inputs


@pytest.mark.parametrize("garble", [
    lambda record: "{not json",
    lambda record: json.dumps(dict(record, solution={"c": 1e-11})),
    lambda record: json.dumps(dict(record, inputs=dict(record["inputs"], w="2e-06"))),
    lambda record: json.dumps(dict(record, solution=dict(record["solution"], c=-1.0))),
    lambda record: json.dumps(dict(record, solution=dict(record["solution"], error="x"))),
])
def test_garbled_cache_entry_fails(tmp_path, garble):
    path, entry_inputs = _entry(tmp_path)
    path.write_text(garble(json.loads(path.read_text())))
    with pytest.raises(cache.CacheError, match="garbled cache entry") as failure:
        cache.capacitance(UM, UM, UM, 3.9, root=tmp_path)
    assert str(path) in str(failure.value)


def test_missing_cache_entry_is_none(tmp_path):
    entry_inputs = cache.inputs(UM, UM, UM, 3.9, 30.0, 0.003)
    assert cache.load(cache.path_of(cache.key(entry_inputs), tmp_path), entry_inputs) is None


# --- One-mesh cache ---------------------------------------------------------

def test_one_mesh_round_trip_meets_the_solver(tmp_path):
    first, cached = cache.mesh(UM, UM, UM, 3.9, 1, root=tmp_path)
    again, hit = cache.mesh(UM, UM, UM, 3.9, 1, root=tmp_path)
    assert (cached, hit) == (False, True)
    assert again == first and first.level == 1
    assert first.c == solver.solve(UM, UM, UM, 3.9, level=1)


def test_one_mesh_key_follows_the_level(tmp_path):
    base = dict(w=UM, t=UM, h=UM, dielectric=3.9, box_factor=30.0, source="one")
    keys = {cache.key(cache.mesh_inputs(**base, level=level)) for level in (0, 1, 2)}
    keys.add(cache.key(cache.inputs(**base, limit=0.003)))
    assert len(keys) == 4

    one, _ = cache.mesh(UM, UM, UM, 3.9, 1, root=tmp_path)
    two, cached = cache.mesh(UM, UM, UM, 3.9, 2, root=tmp_path)
    assert not cached and two.level == 2 and two.c != one.c
    three, cached = cache.capacitance(UM, UM, UM, 3.9, root=tmp_path)
    assert not cached and three.values[1:3] == (one.c, two.c)


@pytest.mark.parametrize("level", [-1, 1.0, True, "1"])
def test_one_mesh_refuses_a_garbled_level(tmp_path, level):
    with pytest.raises(ValueError, match="must be an integer of 0 or more"):
        cache.mesh(UM, UM, UM, 3.9, level, root=tmp_path)


@pytest.mark.parametrize("garble", [
    lambda record: "{not json",
    lambda record: json.dumps(dict(record, solution=dict(record["solution"], level=2))),
    lambda record: json.dumps(dict(record, solution=dict(record["solution"], level="1"))),
    lambda record: json.dumps(dict(record, solution=dict(record["solution"], c=0.0))),
    lambda record: json.dumps(dict(record, solution=_solution(3e-11).__dict__ | {"values": [], "levels": []})),
    lambda record: json.dumps(dict(record, inputs=dict(record["inputs"], level=2))),
])
def test_garbled_one_mesh_entry_fails(tmp_path, garble):
    entry_inputs = cache.mesh_inputs(UM, UM, UM, 3.9, 30.0, 1)
    path = cache.path_of(cache.key(entry_inputs), tmp_path)
    cache.store(path, entry_inputs, cache.MeshSolution(3e-11, 1, 0.1))
    assert cache.mesh(UM, UM, UM, 3.9, 1, root=tmp_path) == (cache.MeshSolution(3e-11, 1, 0.1), True)
    path.write_text(garble(json.loads(path.read_text())))
    with pytest.raises(cache.CacheError, match="garbled cache entry") as failure:
        cache.mesh(UM, UM, UM, 3.9, 1, root=tmp_path)
    assert str(path) in str(failure.value)


# --- Solves in the pool -----------------------------------------------------

def test_pool_keeps_order_and_worker_folders(tmp_path):
    points = [study.Point(1.0, 1.0, "a"), study.Point(3.0, 3.0, "b"), study.Point(2.0, 0.5, "c")]
    runs = tmp_path / "runs"
    tally = Counter()
    results = study.solve_points(points, 2, tmp_path / "cache", runs, progress=False, tally=tally)
    assert tally == Counter(solved=3)
    study.solve_points(points, 2, tmp_path / "cache", runs, progress=False, tally=tally)
    assert tally == Counter(solved=3, cached=3)
    for point, result in zip(points, results):
        direct, hit = cache.capacitance(point.width * study.HEIGHT, point.thickness * study.HEIGHT,
                                        study.HEIGHT, study.PERMITTIVITY, root=tmp_path / "cache")
        assert hit and direct == result
    folders = sorted(p.name for p in runs.iterdir())
    assert folders and set(folders) <= {"worker0", "worker1"}
    logged = sum(len((runs / f / "solves.txt").read_text().splitlines()) for f in folders)
    assert logged == 6


def test_pool_runs_one_mesh_jobs_in_the_worker_folders(tmp_path):
    jobs = [pool.Job(UM, UM, UM, 3.9, "one", 1), pool.Job(2 * UM, UM, UM, 3.9, "two", 1),
            pool.Job(UM, UM, UM, 3.9, "three meshes")]
    runs = tmp_path / "runs"
    tally = Counter()
    results = pool.solve(jobs, 2, tmp_path / "cache", runs, progress=False, tally=tally)
    assert [type(r) for r in results] == [cache.MeshSolution, cache.MeshSolution, Solution]
    assert results[0].c == results[2].values[1] and results[1].c > results[0].c
    pool.solve(jobs, 2, tmp_path / "cache", runs, progress=False, tally=tally)
    assert tally == Counter(solved=3, cached=3)
    folders = sorted(p.name for p in runs.iterdir())
    assert folders and set(folders) <= {"worker0", "worker1"}
    lines = [line for f in folders for line in (runs / f / "solves.txt").read_text().splitlines()]
    assert sum(" one C=" in line and " level=1 " in line for line in lines) == 2
    assert sum(" three meshes C=" in line and " levels=[0, 1, 2] " in line for line in lines) == 2


def test_pool_size_follows_the_affinity_mask():
    # Held to one CPU, the pool takes one worker whatever the machine's count
    code = ("import os; from ogwire.field import pool; "
            "os.sched_setaffinity(0, {min(os.sched_getaffinity(0))}); print(pool.workers_available())")
    result = subprocess.run([sys.executable, "-c", code], cwd=ROOT, capture_output=True, text=True, check=True)
    assert result.stdout.strip() == "1"


def test_failed_solve_fails_naming_the_geometry(tmp_path):
    points = [study.Point(1.0, 1.0, "a"), study.Point(1.0, 0.0, "flat")]
    with pytest.raises(study.StudyError, match=r"t/h = 0 \(flat\)"):
        study.solve_points(points, 2, tmp_path / "cache", tmp_path / "runs", progress=False)


def test_missing_solver_result_fails():
    points = [study.Point(1.0, 1.0, "a"), study.Point(2.0, 1.0, "b")]
    with pytest.raises(study.StudyError, match=r"no solver result for w/h = 2, t/h = 1 \(b\)"):
        study.check_results(points, [_solution(3e-11), None])
    with pytest.raises(study.StudyError, match="1 solver results for 2 geometries"):
        study.check_results(points, [_solution(3e-11)])


def test_missing_stack_fails_before_solving(tmp_path):
    with pytest.raises(study.StudyError, match="run ogwire stack first"):
        study.run(count=3, stack_path=tmp_path / "stack.json", root=tmp_path / "cache", progress=False)
    assert not (tmp_path / "cache").exists()


# --- Workers ----------------------------------------------------------------

@pytest.mark.parametrize("workers", [0, -1])
def test_study_refuses_workers_below_one(tmp_path, workers):
    with pytest.raises(study.StudyError, match=rf"^workers = {workers}: must be an integer of at least 1$"):
        study.run(count=3, workers=workers, stack_path=tmp_path / "stack.json", root=tmp_path / "cache",
                  progress=False)


def test_study_takes_one_worker(tmp_path):
    # Past the worker check, the missing stack is the next failure
    with pytest.raises(study.StudyError, match="run ogwire stack first"):
        study.run(count=3, workers=1, stack_path=tmp_path / "stack.json", root=tmp_path / "cache", progress=False)


@pytest.mark.parametrize("workers, allowed", [(None, None), (1, 1), (3, 3), (0, ValueError), (-1, ValueError),
                                              (True, ValueError), (2.0, ValueError), ("2", ValueError)])
def test_worker_count(workers, allowed):
    if allowed is ValueError:
        with pytest.raises(ValueError, match=rf"^workers = {workers!r}: must be an integer of at least 1$"):
            pool.worker_count(workers)
    else:
        assert pool.worker_count(workers) == (allowed or pool.workers_available())


def test_pool_refuses_workers_below_one(tmp_path):
    with pytest.raises(study.StudyError, match=r"^workers = 0: must be an integer of at least 1$"):
        pool.solve([pool.Job(UM, UM, UM, 3.9, "a")], 0, tmp_path / "cache", tmp_path / "runs", study.StudyError,
                   progress=False)


# --- Advanced case ----------------------------------------------------------

def _stack(tops, permittivities, metal2_bottom=2.0):
    return {
        "conductors":  {"Metal2": {"bottom": {"value": metal2_bottom}}},
        "dielectrics": [{"top": {"value": top}, "er": {"value": er, "source": f"record {index}"}}
                        for index, (top, er) in enumerate(zip(tops, permittivities))],
    }


def test_oxide_under_metal2():
    assert study.oxide_permittivity(_stack([1.04, 2.0, 3.03], [4.0, 4.1, 4.2])) == (4.1, "record 1")


def test_oxide_of_the_kit_stack():
    data = json.loads((ROOT / "tests/cases/stack.expected.json").read_text())
    er, source = study.oxide_permittivity(data)
    assert er == 4.1 and "ox1" in source


def test_no_oxide_under_metal2_fails():
    with pytest.raises(study.StudyError, match="bottom of Metal2"):
        study.oxide_permittivity(_stack([1.04, 2.1], [4.0, 4.1]))


def test_advanced_case_values():
    def solve(w, t, h, er):
        return _solution(EPS0 * er * 5.0)

    rows = study.advanced_case([(3.9, "paper"), (4.1, "stack")], solve)
    # Hand values at er = 3.9 as in the formulas bench rows
    assert rows[0]["formulas"]["van_der_meijs_fokkema"] == pytest.approx(213.638, rel=1e-5)
    assert rows[0]["formulas"]["sakurai_tamaru"] == pytest.approx(215.141, rel=1e-5)
    assert rows[1]["formulas"]["van_der_meijs_fokkema"] == pytest.approx(213.638 * 4.1 / 3.9, rel=1e-5)
    assert rows[1]["solver"] == pytest.approx(EPS0 * 4.1 * 5.0 / 1e-12)


# --- Report, files and bench ------------------------------------------------

def _study(tmp_path):
    points = [study.Point(1.0, 1.0, "sample"), study.Point(50.0, 1.0, "sample"), study.Point(0.2, 1.0, "sample"),
              study.Point(2.0, 2.0, "sample")]
    results = [_solution(EPS0 * study.PERMITTIVITY * c, error) for c, error in
               [(3.5, 1e-4), (53.0, 2e-4), (2.4, 9e-4), (5.4, 3e-4)]]
    errors = [study.formula_errors(p, r.c) for p, r in zip(points, results)]

    def solve(w, t, h, er):
        return _solution(EPS0 * er * 5.0, 5e-4)

    advanced = study.advanced_case([(3.9, "the reference paper's oxide"), (4.1, "record 16 ox1")], solve)
    crossings = study.trace_edges(lambda edge, frees: [12 * _position(f) for f in frees], edges=(SAKURAI_WIDE,))
    return study.Study(1, 4, 1, points, results, errors, study.claim_rows(points, errors), crossings,
                       advanced, [_solution(1e-11, 1.5e-3)], Counter(cached=2, solved=5), 1.0)


def test_report_sections(tmp_path):
    text = study_report.format_report(_study(tmp_path), "# Formula study")
    for heading in ("## 1. Run", "## 2. Claims", "## 3. Findings", "## 4. Outside", "## 5. Along", "## 6. Advanced"):
        assert heading in text
    assert "t ≈ h taken as 0.5 <= t/h <= 2" in text
    assert "| worst Richardson estimate | 0.1500% |" in text
    assert "| solves taken from the cache | 2 of 7 |" in text
    assert "record 16 ox1" in text
    assert re.search(r"\| t/h (2\.9[89]|3|3\.0[0-3]) to 30 \|", text)


def test_written_files(tmp_path):
    paths = study_report.write(_study(tmp_path), tmp_path / "study")
    names = sorted(p.name for p in paths)
    assert names == sorted(["points.csv", "summary.json", "parallel_plate.png", "elmasry.png", "yuan_trick.png",
                            "sakurai_tamaru.png", "van_der_meijs_fokkema_2pct.png", "van_der_meijs_fokkema_6pct.png"])
    assert len((tmp_path / "study/points.csv").read_text().splitlines()) == 5
    assert all(p.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n" for p in paths if p.suffix == ".png")


def test_bench_figures(tmp_path):
    result = _study(tmp_path)
    figures = study_bench.figures(result)
    rows = {row.slug: row for row in result.claims}
    assert figures["richardson_max_pct"] == pytest.approx(0.15)
    assert figures["solved_count"] == 4
    assert figures["sakurai_tamaru_worst_pct"] == abs(rows["sakurai_tamaru"].inside.worst)
    assert figures["van_der_meijs_fokkema_6pct_median_pct"] == rows["van_der_meijs_fokkema_6pct"].inside.median
    assert {name for name in figures if name.endswith("_worst_pct")} == {
        "yuan_trick_worst_pct", "sakurai_tamaru_worst_pct",
        "van_der_meijs_fokkema_2pct_worst_pct", "van_der_meijs_fokkema_6pct_worst_pct"}


@pytest.mark.parametrize("points", [3, 5])
def test_solved_count_follows_the_results(tmp_path, monkeypatch, points):
    # A count mismatch fails the check first, so the check is lifted to
    # see which list the figure counts
    result = _study(tmp_path)
    result.points = (result.points + [study.Point(4.0, 1.0, "sample")])[:points]
    with pytest.raises(study.StudyError, match=f"4 solver results for {points} geometries"):
        study_bench.figures(result)
    monkeypatch.setattr(study, "check_results", lambda points, results: None)
    assert study_bench.figures(result)["solved_count"] == len(result.results) == 4


def test_bench_fails_on_a_missing_result(tmp_path):
    result = _study(tmp_path)
    result.results[1] = None
    with pytest.raises(study.StudyError, match="no solver result"):
        study_bench.figures(result)


def test_bench_fails_with_no_point_inside_a_range(tmp_path):
    result = _study(tmp_path)
    keep = [i for i, p in enumerate(result.points) if p.width > 10]
    result.points = [result.points[i] for i in keep]
    result.results = [result.results[i] for i in keep]
    result.claims = study.claim_rows(result.points, [result.errors[i] for i in keep])
    with pytest.raises(study.StudyError, match="no geometry of the study lies inside"):
        study_bench.figures(result)


# --- Command line -----------------------------------------------------------

def test_cli_refuses_a_zero_count(capsys):
    assert main(["study", "--count", "0"]) == 2
    assert "count = 0" in capsys.readouterr().err


@pytest.mark.parametrize("value", ["0", "-1"])
def test_cli_refuses_workers_below_one(capsys, value):
    with pytest.raises(SystemExit) as stop:
        main(["study", "--workers", value])
    assert stop.value.code == 2
    assert f"argument --workers: workers = {value}: must be an integer of at least 1" in capsys.readouterr().err
