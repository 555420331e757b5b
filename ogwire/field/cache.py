# ---------------------------------------------------------------------------
# ogwire/field/cache.py
# Solver results kept under build/cache
# ---------------------------------------------------------------------------

import hashlib
import json
import math
import numbers
import os
import tempfile
import time
from dataclasses import dataclass
from pathlib import Path

from ogwire.field import solver

CACHE = Path("build/cache")

# The key covers every source file whose change moves a solver value.
SOURCES = ("field/solver.py", "units.py")    # relative to the package


class CacheError(RuntimeError):
    """A cache entry that cannot be read back as a solver result."""


@dataclass(frozen=True)
class MeshSolution:
    c:       float    # F/m on the one mesh
    level:   int      # mesh level
    seconds: float    # wall time of the solve


def source_hash(package: Path = Path(__file__).parent.parent) -> str:
    """SHA-256 over the solver's source files."""
    digest = hashlib.sha256()
    for name in SOURCES:
        digest.update(name.encode())
        digest.update((package / name).read_bytes())
    return digest.hexdigest()


def _dielectric(dielectric):
    if isinstance(dielectric, (int, float)):
        return repr(float(dielectric))
    return [[repr(float(top)), repr(float(er))] for top, er in dielectric]


def _geometry(w, t, h, dielectric, box_factor) -> dict:
    return {
        "w":          repr(float(w)),
        "t":          repr(float(t)),
        "h":          repr(float(h)),
        "dielectric": _dielectric(dielectric),
        "box_factor": repr(float(box_factor)),
    }


def inputs(w, t, h, dielectric, box_factor, limit, source=None) -> dict:
    """Everything a solve depends on, floats spelled exactly."""
    return {**_geometry(w, t, h, dielectric, box_factor), "limit": repr(float(limit)),
            "solver": source or source_hash()}


def mesh_inputs(w, t, h, dielectric, box_factor, level, source=None) -> dict:
    """Everything a one-mesh solve depends on; no limit, since none applies."""
    return {**_geometry(w, t, h, dielectric, box_factor), "level": int(level), "solver": source or source_hash()}


def key(entry_inputs: dict) -> str:
    return hashlib.sha256(json.dumps(entry_inputs, sort_keys=True).encode()).hexdigest()


def path_of(digest: str, root: Path = CACHE) -> Path:
    return Path(root) / digest[:2] / f"{digest}.json"


# --- Entries ----------------------------------------------------------------

FIELDS      = ("c", "error", "values", "levels", "order", "seconds")
MESH_FIELDS = ("c", "level", "seconds")


def _fields(record, path, entry_inputs, names):
    if not isinstance(record, dict) or record.get("inputs") != entry_inputs:
        raise CacheError(f"{path}: garbled cache entry, its inputs do not match its key; delete it to solve again")
    fields = record.get("solution")
    if not isinstance(fields, dict) or set(fields) != set(names):
        raise CacheError(f"{path}: garbled cache entry, expected solution fields {', '.join(names)}")
    return fields


def _mesh_solution(record, path, entry_inputs):
    fields = _fields(record, path, entry_inputs, MESH_FIELDS)
    try:
        solution = MeshSolution(c=float(fields["c"]), level=fields["level"], seconds=float(fields["seconds"]))
    except (TypeError, ValueError) as reason:
        raise CacheError(f"{path}: garbled cache entry ({reason})") from None
    if not (math.isfinite(solution.c) and solution.c > 0 and solution.level == entry_inputs["level"]
            and type(solution.level) is int):
        raise CacheError(f"{path}: garbled cache entry, C {solution.c!r} or level {solution.level!r} unfit")
    return solution


def _solution(record, path, entry_inputs):
    if "level" in entry_inputs:
        return _mesh_solution(record, path, entry_inputs)
    fields = _fields(record, path, entry_inputs, FIELDS)
    try:
        solution = solver.Solution(
            c=float(fields["c"]),
            error=float(fields["error"]),
            values=tuple(float(value) for value in fields["values"]),
            levels=tuple(int(level) for level in fields["levels"]),
            order=float(fields["order"]),
            seconds=float(fields["seconds"]),
        )
    except (TypeError, ValueError) as reason:
        raise CacheError(f"{path}: garbled cache entry ({reason})") from None
    if not (math.isfinite(solution.c) and solution.c > 0 and math.isfinite(solution.error)
            and solution.error > 0 and len(solution.values) == len(solution.levels) >= 3):
        raise CacheError(f"{path}: garbled cache entry, C {solution.c!r} or estimate {solution.error!r} unfit")
    return solution


def load(path: Path, entry_inputs: dict):
    """The cached solution at path, None if there is none; a garbled entry fails."""
    try:
        text = Path(path).read_text(encoding="utf-8")
    except FileNotFoundError:
        return None
    try:
        record = json.loads(text)
    except json.JSONDecodeError as reason:
        raise CacheError(f"{path}: garbled cache entry, not JSON ({reason}); delete it to solve again") from None
    return _solution(record, path, entry_inputs)


def store(path: Path, entry_inputs: dict, solution) -> None:
    if isinstance(solution, MeshSolution):
        fields = {"c": solution.c, "level": solution.level, "seconds": solution.seconds}
    else:
        fields = {
            "c":       solution.c,
            "error":   solution.error,
            "values":  list(solution.values),
            "levels":  list(solution.levels),
            "order":   solution.order if math.isfinite(solution.order) else "nan",
            "seconds": solution.seconds,
        }
    record = {"inputs": entry_inputs, "solution": fields}

    # Write beside the entry and rename, so that a worker never reads half a file
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    handle, temporary = tempfile.mkstemp(dir=path.parent, suffix=".part")
    with os.fdopen(handle, "w", encoding="utf-8") as stream:
        json.dump(record, stream)
    os.replace(temporary, path)


# --- Cached solve -----------------------------------------------------------

def capacitance(w, t, h, dielectric=1.0, box_factor=30.0, limit=0.003, root: Path = CACHE, source=None):
    """solver.capacitance through the cache; returns (solution, cached)."""
    entry_inputs = inputs(w, t, h, dielectric, box_factor, limit, source)
    path = path_of(key(entry_inputs), root)
    solution = load(path, entry_inputs)
    if solution is not None:
        return solution, True
    solution = solver.capacitance(w, t, h, dielectric, box_factor=box_factor, limit=limit)
    store(path, entry_inputs, solution)
    return solution, False


def mesh(w, t, h, dielectric=1.0, level=1, box_factor=30.0, root: Path = CACHE, source=None):
    """solver.solve on one mesh level through the cache; returns (MeshSolution, cached)."""
    if isinstance(level, bool) or not isinstance(level, numbers.Integral) or level < 0:
        raise ValueError(f"level {level!r}: must be an integer of 0 or more")
    entry_inputs = mesh_inputs(w, t, h, dielectric, box_factor, level, source)
    path = path_of(key(entry_inputs), root)
    solution = load(path, entry_inputs)
    if solution is not None:
        return solution, True
    start = time.perf_counter()
    value = solver.solve(w, t, h, dielectric, int(level), box_factor=box_factor)
    solution = MeshSolution(c=value, level=int(level), seconds=time.perf_counter() - start)
    store(path, entry_inputs, solution)
    return solution, False
