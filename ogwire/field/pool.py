# ---------------------------------------------------------------------------
# ogwire/field/pool.py
# Solver process pool with one run folder per worker
# ---------------------------------------------------------------------------

import multiprocessing
import numbers
import os
import time
from collections import Counter
from concurrent.futures import ProcessPoolExecutor, as_completed
from dataclasses import dataclass
from pathlib import Path

from ogwire.field import cache

LIMIT = 0.003    # Richardson estimate allowed after refinement


@dataclass(frozen=True)
class Job:
    w:          float    # m
    t:          float    # m
    h:          float    # m
    dielectric: object   # er, or slabs (z_top m, er) from the ground plane up
    label:      str      # names the geometry in logs and errors
    level:      int | None = None    # one mesh level; None for meshes 0 to 2 with Richardson


# --- Worker count -----------------------------------------------------------

def workers_available() -> int:
    """CPUs this process may run on, not the machine's count."""
    return len(os.sched_getaffinity(0))


def check_workers(workers, failure=ValueError) -> int:
    """workers itself if it is an integer of at least 1; anything else fails."""
    if isinstance(workers, bool) or not isinstance(workers, numbers.Integral) or workers < 1:
        raise failure(f"workers = {workers!r}: must be an integer of at least 1")
    return int(workers)


def worker_count(workers=None, failure=ValueError) -> int:
    """The CPUs this process may use when workers is None, else workers checked."""
    if workers is None:
        return workers_available()
    return check_workers(workers, failure)


# --- Workers ----------------------------------------------------------------

_worker_folder = None


def _start_worker(counter, runs):
    global _worker_folder
    with counter.get_lock():
        index = counter.value
        counter.value += 1
    _worker_folder = Path(runs) / f"worker{index}"
    _worker_folder.mkdir(parents=True, exist_ok=True)


def _solve(index, job, root, limit):
    start = time.perf_counter()
    if job.level is None:
        solution, cached = cache.capacitance(job.w, job.t, job.h, job.dielectric, limit=limit, root=root)
        meshes = f"estimate={solution.error!r} levels={list(solution.levels)}"
    else:
        solution, cached = cache.mesh(job.w, job.t, job.h, job.dielectric, job.level, root=root)
        meshes = f"level={solution.level}"
    if _worker_folder is not None:
        with open(_worker_folder / "solves.txt", "a", encoding="utf-8") as log:
            log.write(f"{index} {job.label} C={solution.c!r} {meshes} "
                      f"cached={cached} seconds={time.perf_counter() - start:.3f}\n")
    return index, solution, cached


# --- Pool -------------------------------------------------------------------

def solve(jobs, workers: int, root: Path, runs: Path, failure=RuntimeError, progress: bool = True,
          tally: Counter | None = None, limit: float = LIMIT) -> list:
    """Solver results in the order of jobs, each from the cache or a fresh solve.

    A job with a mesh level gives a cache.MeshSolution, any other a
    solver.Solution. A failed solve raises failure naming the job's label.
    tally, if given, counts the results taken from the cache and those solved.
    """
    from tqdm import tqdm

    workers = check_workers(workers, failure)
    results = [None] * len(jobs)
    bar = tqdm(total=len(jobs), desc="solves", unit="geometry", disable=not progress, mininterval=5)

    # Start workers from a fork server, not by forking this process, which
    # runs the progress bar's monitor thread and may hold a lock at fork time
    context = multiprocessing.get_context("forkserver")
    context.set_forkserver_preload(["ogwire.field.pool"])
    counter = context.Value("i", 0)
    with ProcessPoolExecutor(max_workers=min(workers, max(1, len(jobs))), mp_context=context,
                             initializer=_start_worker, initargs=(counter, str(runs))) as pool:
        futures = {pool.submit(_solve, index, job, str(root), limit): job for index, job in enumerate(jobs)}
        for future in as_completed(futures):
            job = futures[future]
            try:
                index, solution, cached = future.result()
            except (ValueError, RuntimeError) as reason:
                raise failure(f"{job.label}: {type(reason).__name__}: {reason}") from None
            results[index] = solution
            if tally is not None:
                tally["cached" if cached else "solved"] += 1
            bar.update()
    bar.close()
    return results
