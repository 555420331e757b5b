# ---------------------------------------------------------------------------
# ogwire/report.py
# Method report: solver, formulas, plate check, timings
# ---------------------------------------------------------------------------

import sys
import time
from pathlib import Path

from ogwire import formulas, solver, stack
from ogwire.bench import formulas as formula_bench
from ogwire.bench import solver as solver_bench
from ogwire.bench import stack as stack_bench
from ogwire.cli import commit
from ogwire.units import to_af_per_um

MEASURED_AF_PER_UM = 200.0     # the paper's measured 0.2 pF/mm


def timed(function, *args, **options):
    start = time.perf_counter()
    value = function(*args, **options)
    return value, time.perf_counter() - start


def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return "\n".join(lines)


def advanced_section():
    geometry = solver_bench.ADVANCED
    result = solver.capacitance(**geometry)
    reference = to_af_per_um(result.c)
    rows = [("solver (three meshes)", f"{reference:.2f}", "", f"{to_af_per_um(result.c) / MEASURED_AF_PER_UM - 1:+.1%}")]
    for name, value in formula_bench.figures().items():
        key = name.removesuffix("_advanced")
        rows.append((formulas.TITLES[key], f"{value:.2f}", f"{value / reference - 1:+.2%}",
                     f"{value / MEASURED_AF_PER_UM - 1:+.1%}"))
    text = ("The paper's advanced-design-rule case (w = 2 µm, t = 1.3 µm, h = 0.75 µm) in a "
            "homogeneous dielectric of er = 3.9 gives the values below. The solver's Richardson "
            f"estimate is {100 * result.error:.3f}%. The measured value is the paper's 0.2 pF/mm, "
            "a comparison only.\n\n")
    return text + table(("Source", "C (aF/µm)", "against solver", "against 0.2 pF/mm"), rows)


def solver_section():
    figures = solver_bench.figures()
    rows = [(name, f"{value:.4g}") for name, value in figures.items()]
    return ("The solver bench gives the accuracy figures below, each held by a signoff row.\n\n"
            + table(("Figure", "Value"), rows))


def plate_section():
    data = stack.build_stack()
    figures = stack_bench.figures()
    rows = []
    for pair in stack.plate_pairs(data):
        value = figures[stack_bench.plate_key(pair["name"])]
        rows.append((pair["name"], f"{pair['upper']} over {pair['lower']}", f"{value:.2f}",
                     f"{pair['min']:g}", f"{pair['target']:g}", f"{pair['max']:g}"))
    return ("The solver's wide-line area capacitance of each pair of SG13G2 Process Specification "
            "section 2.17 lies against that table's minimum and maximum as below (aF/µm²). "
            f"The worst Richardson estimate over these solves is {figures['plate_richardson_max_pct']:.3f}%.\n\n"
            + table(("Parameter", "Pair", "Solver", "Min", "Target", "Max"), rows))


def timing_section():
    metal1 = solver_bench.metal1_minimum_width()
    rows = []
    for label, geometry in (("advanced case, er 3.9", solver_bench.ADVANCED),
                            ("Metal1 minimum width, SG13G2 stack", metal1)):
        _, one = timed(solver.solve, **geometry, level=1)
        three = solver.capacitance(**geometry)
        rows.append((label, f"{one:.3f}", f"{three.seconds:.3f}"))
    return ("Solve times on this machine, one thread, in the same run, are below (seconds).\n\n"
            + table(("Geometry", "Middle mesh", "Three meshes"), rows))


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    sections = (("Advanced-design-rule case", advanced_section),
                ("Solver accuracy", solver_section),
                ("Plate check", plate_section),
                ("Solve times", timing_section))
    parts = [f"# Method report\n\nMade by `python -m ogwire.report` at commit {commit()}. "
             "Generated file; rerun the command to renew it."]
    for number, (title, section) in enumerate(sections, 1):
        parts.append(f"## {number}. {title}\n\n{section()}")
    text = "\n\n".join(parts) + "\n"
    if argv:
        Path(argv[0]).write_text(text)
    else:
        print(text)


if __name__ == "__main__":
    main()
