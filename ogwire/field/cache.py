# ---------------------------------------------------------------------------
# ogwire/field/cache.py
# Solver results kept under build/cache
# ---------------------------------------------------------------------------

import hashlib
import json
import math
import os
import tempfile
from pathlib import Path

from ogwire.field import solver

CACHE = Path("build/cache")

# The key covers every source file whose change moves a solver value.
SOURCES = ("field/solver.py", "units.py")    # relative to the package


class CacheError(RuntimeError):
    """A cache entry that cannot be read back as a solver result."""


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


def inputs(w, t, h, dielectric, box_factor, limit, source=None) -> dict:
    """Everything a solve depends on, floats spelled exactly."""
    return {
        "w":          repr(float(w)),
        "t":          repr(float(t)),
        "h":          repr(float(h)),
        "dielectric": _dielectric(dielectric),
        "box_factor": repr(float(box_factor)),
        "limit":      repr(float(limit)),
        "solver":     source or source_hash(),
    }


def key(entry_inputs: dict) -> str:
    return hashlib.sha256(json.dumps(entry_inputs, sort_keys=True).encode()).hexdigest()


def path_of(digest: str, root: Path = CACHE) -> Path:
    return Path(root) / digest[:2] / f"{digest}.json"


# --- Entries ----------------------------------------------------------------

FIELDS = ("c", "error", "values", "levels", "order", "seconds")


def _solution(record, path, entry_inputs):
    if not isinstance(record, dict) or record.get("inputs") != entry_inputs:
        raise CacheError(f"{path}: garbled cache entry, its inputs do not match its key; delete it to solve again")
    fields = record.get("solution")
    if not isinstance(fields, dict) or set(fields) != set(FIELDS):
        raise CacheError(f"{path}: garbled cache entry, expected solution fields {', '.join(FIELDS)}")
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
    record = {
        "inputs":   entry_inputs,
        "solution": {
            "c":       solution.c,
            "error":   solution.error,
            "values":  list(solution.values),
            "levels":  list(solution.levels),
            "order":   solution.order if math.isfinite(solution.order) else "nan",
            "seconds": solution.seconds,
        },
    }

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
