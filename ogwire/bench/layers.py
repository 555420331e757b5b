# ---------------------------------------------------------------------------
# ogwire/bench/layers.py
# Bench: held-out worst error and written layers
# ---------------------------------------------------------------------------

import os
from pathlib import Path

from ogwire.field import pool
from ogwire.kit import stack
from ogwire.models import fit, model, write
from ogwire.bench import run, worst


def figures(models_path=write.MODELS, listing_path=write.LISTING, stack_path=fit.BUILD / "stack.json",
            root=None, runs=None, workers=None, solve=fit.solve):
    """Held-out errors of the written layers, through the writers' evaluation
    on the coefficient file that the writers read; no refit."""
    models = model.load_models(models_path)
    listing = write.read_listing(listing_path)
    written, _ = write.selection(models, listing)
    data = stack.load_stack(stack_path)
    layers = list(data["routing_layers"])

    # Held-out geometries drawn afresh from the stack, solved or read from the cache
    sets = {name: fit.held_out_set(name, fit.layer_entry(data, name), layers) for name in written}
    everything = [g for name in written for g in sets[name]]
    runs = runs or Path(os.environ.get("SIGNOFF_DIR", "build/models")) / "workers"
    results = solve(data, everything, pool.worker_count(workers, fit.FitError), root or fit.cache.CACHE, runs,
                    progress=False)
    if len(results) != len(everything):
        raise fit.FitError(f"{len(results)} solver results for {len(everything)} held-out geometries")
    solved = dict(zip(everything, results))

    values = {}
    errors = []
    for name in written:
        errors += fit.relative_errors(models[name], sets[name], [solved[g] for g in sets[name]])
    values["heldout_worst_pct"] = 100 * fit.worst(errors)
    values["richardson_max_pct"] = 100 * worst(r.error for r in results)
    values["layers_written"] = len(written)
    for name in stack.CONDUCTORS:
        values[f"written_{name.lower()}"] = int(name in written)
    return values


if __name__ == "__main__":
    run(figures)
