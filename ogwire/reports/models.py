# ---------------------------------------------------------------------------
# ogwire/reports/models.py
# Layer model report: fit, write widths, kit tables, speed
# ---------------------------------------------------------------------------

import time

from ogwire.field import cache, pool, solver
from ogwire.kit import kit_tables, stack
from ogwire.models import fit, model, write
from ogwire.kit import kit_file
from ogwire.reports import table
from ogwire.units import UM, to_af_per_um

EVALUATIONS = 20000    # model calls timed for the evaluation rate

# The fit before its training set moved to one mesh, timed from an empty
# cache with ogwire fit --workers 2 under taskset -c 4,5
THREE_MESH_FIT = {
    "seconds": 93.0,
    "commit":  "b6091dc",
    "solves":  672,
}


# --- Fit --------------------------------------------------------------------

def fit_section(result):
    rows = []
    for layer in result.layers:
        entry = layer.entry
        coefficients = entry["coefficients"]
        rows.append((layer.name, *(f"{coefficients[k]:.5g}" for k in model.COEFFICIENTS),
                     f"{entry['range']['w_um'][0]:g} to {entry['range']['w_um'][1]:g}",
                     f"{entry['training']['worst_pct']:.2f}", f"{entry['training']['rms_pct']:.2f}",
                     f"{entry['training']['cross_validation_worst_pct']:.2f}",
                     f"{entry['training']['three_mesh_estimate_worst_pct']:.3f}",
                     f"{entry['held_out']['worst_pct']:.2f}"))
    worst = max(layer.entry["held_out"]["worst_pct"] for layer in result.layers)
    first = result.layers[0].entry["training"]
    three = sum(layer.entry["training"]["three_mesh_count"] for layer in result.layers)
    held = sum(len(layer.held_out) for layer in result.layers)
    text = (f"Each layer was fitted to {first['count']} training geometries solved in the stretched stack on "
            f"mesh {first['mesh_level']} alone. Every tenth of them, from the first of the draw ({three} in all), "
            "was also solved on meshes 0 to 2, and the worst Richardson estimate of its mesh "
            f"{first['mesh_level']} value, {100 * result.mesh_check:.3f}%, is held within {100 * pool.LIMIT:.1f}%. "
            f"Each layer was evaluated on {len(result.layers[0].held_out)} held-out geometries on three meshes "
            f"({held} solves, worst Richardson estimate {100 * result.held_out_richardson:.3f}%). "
            "Errors are the model, through the writers' evaluation with the five-digit coefficients, against the "
            f"solver, on mesh {first['mesh_level']} for the training set. The worst held-out error over all layers "
            f"is {worst:.2f}%, against the bound of 5%.\n\n")
    return text + table(("Layer", "a", "b", "c", "d", "W + dW (µm)", "Training worst %", "Training rms %",
                         f"{first['cross_validation_folds']}-fold worst %",
                         f"Mesh {first['mesh_level']} estimate worst %", "Held-out worst %"), rows)


# --- Write widths -----------------------------------------------------------

def width_section(models, listing, units):
    written, left_out = write.selection(models, listing)
    rows = []
    for name in written:
        drawn = write.write_width(models[name], listing)
        errors = write.width_errors(models[name], drawn, units.temperature)
        rows.append((name, f"{drawn / UM:g}", *(f"{r:+.1f}" for _, r, _ in errors),
                     *(f"{c:+.1f}" for _, _, c in errors)))
    text = (f"layer_rc.tcl holds one R and one C per layer, taken at the write width, with R at "
            f"{units.temperature:g} °C. The table gives that single value's error against the model at 1, 3 and "
            "10 times the minimum drawn width and at 30 µm, in percent. Left out: "
            f"{', '.join(left_out) if left_out else 'none'}.\n\n")
    return text + table(("Layer", "Write W (µm)", "R 1x", "R 3x", "R 10x", "R 30 µm",
                         "C 1x", "C 3x", "C 10x", "C 30 µm"), rows)


# --- Kit tables -------------------------------------------------------------

def kit_rows(data, models, root=cache.CACHE):
    """Solver C at each table width beside the LEF, Magic and OpenRCX values."""
    sources = (("LEF", kit_tables.technology_lef()), ("Magic", kit_tables.magic_extraction()),
               ("OpenRCX", kit_tables.openrcx_rules()))
    rows = []
    for name, layer_model in models.items():
        profile = stack.line_profile(data, name)
        for label, drawn in write.table_widths(layer_model):
            width = model.effective_width(layer_model, drawn)
            solution, _ = cache.capacitance(width, profile.t, profile.h, profile.slabs, root=root)
            reference = to_af_per_um(solution.c)
            cells = []
            for _, lines in sources:
                line = lines[name]
                if line.fixed_width and abs(drawn / UM - line.width_um) > 1e-9 * line.width_um:
                    cells.append("")
                    continue
                value = line.capacitance(drawn / UM)
                cells.append(f"{value:.1f} ({value / reference - 1:+.1%})")
            rows.append((name, label, f"{drawn / UM:g}", f"{reference:.1f}", *cells))
    return rows


def kit_section(data, models):
    text = ("The kit's own line-to-ground tables are set beside the solver at the same drawn widths below, in "
            "aF/µm with each table's error against the solver. The solver takes W + dW at nominal thickness "
            "and height in the resolved stack, and the tables take the drawn width. The LEF gives CPERSQDIST W + "
            "2 EDGECAPACITANCE, the Magic rules (nominal variant) area W + 2 perimeter to substrate, and the "
            "OpenRCX rules (Metal N OVER 0, widest spacing) twice the fringe column plus the coupling, at minimum "
            "width only. This is a finding, not a gate.\n\n")
    return text + table(("Layer", "Width", "W (µm)", "Solver", "LEF", "Magic", "OpenRCX"), kit_rows(data, models))


# --- Speed ------------------------------------------------------------------

def speed_section(result, models, data):
    metal2 = models["Metal2"]
    start = time.perf_counter()
    for _ in range(EVALUATIONS):
        model.capacitance(metal2, 1.0 * UM)
    rate = EVALUATIONS / (time.perf_counter() - start)

    # One solve of each kind with no cache, as the fit's workers run them
    profile = stack.line_profile(data, "Metal2")
    solve = solver.capacitance(1.0 * UM, profile.t, profile.h, profile.slabs)
    start = time.perf_counter()
    solver.solve(1.0 * UM, profile.t, profile.h, profile.slabs, level=fit.MESH_LEVEL)
    one_mesh = time.perf_counter() - start

    single = sum(layer.entry["training"]["count"] - layer.entry["training"]["three_mesh_count"]
                 for layer in result.layers)
    rows = [
        ("fit and held-out, all layers", f"{result.seconds:.1f} s",
         f"{result.workers} workers, {result.tally['solved']} solved and {result.tally['cached']} from the cache, "
         f"{single} of them on mesh {fit.MESH_LEVEL} alone"),
        (f"the same at commit {THREE_MESH_FIT['commit']}", f"{THREE_MESH_FIT['seconds']:.1f} s",
         f"2 workers, {THREE_MESH_FIT['solves']} solved on three meshes and 0 from the cache"),
        ("model evaluation", f"{rate:,.0f} per second", f"Metal2 at 1 µm, one thread, {EVALUATIONS} calls"),
        ("one solver solve", f"{solve.seconds:.3f} s", "Metal2 at 1 µm, three meshes, no cache"),
        (f"one mesh {fit.MESH_LEVEL} solve", f"{one_mesh:.3f} s", "Metal2 at 1 µm, no cache"),
        ("model against solver", f"{rate * solve.seconds:,.0f} times faster", "three meshes"),
    ]
    return "The run's own timings on this machine are these.\n\n" + table(("Item", "Time or rate", "Conditions"), rows)


# --- Report -----------------------------------------------------------------

def format_report(result, header):
    models = model.read_models(result.data)
    listing = write.read_listing()
    units = write.liberty_units(kit_file(listing.liberty))
    data = stack.load_stack("build/stack.json")
    sections = [
        ("Fit", fit_section(result)),
        ("Single value per layer", width_section(models, listing, units)),
        ("Kit tables against the solver", kit_section(data, models)),
        ("Speed", speed_section(result, models, data)),
    ]
    body = "\n\n".join(f"## {number}. {title}\n\n{text}" for number, (title, text) in enumerate(sections, 1))
    return f"{header}\n\n{body}\n"
