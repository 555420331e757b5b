# ---------------------------------------------------------------------------
# ogwire/reports/method.py
# Method report: solver, formulas, plate check, timings
# ---------------------------------------------------------------------------

import math
import sys
import time
from pathlib import Path

from ogwire import formulas
from ogwire.field import solver
from ogwire.kit import stack
from ogwire.bench import formulas as formula_bench
from ogwire.bench import solver as solver_bench
from ogwire.reports import table
from ogwire.revision import command_line, commit
from ogwire.units import EPS0, to_af_per_um, to_af_per_um2

MEASURED_AF_PER_UM = 200.0     # the paper's measured 0.2 pF/mm


def timed(function, *args, **options):
    start = time.perf_counter()
    value = function(*args, **options)
    return value, time.perf_counter() - start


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
    rows, area_errors, line_errors = [], [], []
    for pair in stack.plate_pairs(data):
        profile = stack.plate_profile(data, pair["upper"], pair["lower"])
        plate = solver.area_capacitance(profile.t, profile.h, profile.slabs)
        area_errors.append(plate.error)
        line_errors.append(plate.line_error)
        rows.append((pair["name"], f"{pair['upper']} over {pair['lower']}", f"{to_af_per_um2(plate.area):.2f}",
                     f"{pair['min']:g}", f"{pair['target']:g}", f"{pair['max']:g}"))
    return ("The solver's wide-line area capacitance of each pair of SG13G2 Process Specification "
            "section 2.17 lies against that table's minimum and maximum as below (aF/µm²). "
            "Each value is the area term of a fit over three line widths. The worst Richardson "
            f"estimate of that area term is {100 * max(area_errors):.2g}%, and the worst over the "
            f"line solves it is fitted to is {100 * max(line_errors):.2g}%.\n\n"
            + table(("Parameter", "Pair", "Solver", "Min", "Target", "Max"), rows))


def corrections_section():
    wide = solver.capacitance(**solver_bench.PLATE_1000)
    less = solver.capacitance(**solver_bench.PLATE_500)
    raw = [s.c - EPS0 * g["w"] / g["h"] for s, g in ((less, solver_bench.PLATE_500),
                                                       (wide, solver_bench.PLATE_1000))]
    rise = raw[1] - raw[0]
    predicted = 2 * EPS0 / math.pi * math.log(2)

    data = stack.build_stack()
    profile = stack.plate_profile(data, "Metal2", "Metal1")
    series = EPS0 / sum((top - bottom) / er for bottom, top, er in _slab_spans(profile))
    widths = [50 * profile.h, 100 * profile.h]
    values = [solver.capacitance(w, profile.t, profile.h, profile.slabs).c for w in widths]
    slope = (values[1] - values[0]) / (widths[1] - widths[0])
    fitted = solver.area_capacitance(profile.t, profile.h, profile.slabs).area

    rows = [("C - eps w/h, w/h = 500 to 1000 (t = 0.1 h)", f"{rise / raw[0]:+.2%}",
             f"rise {rise / EPS0:.3f} eps against (2/pi) ln 2 = {predicted / EPS0:.3f} eps"),
            ("Metal2 over Metal1, slope of 50 and 100 gaps", f"{slope / series - 1:+.2%}",
             f"against the series plate {to_af_per_um2(series):.2f} aF/µm²"),
            ("Metal2 over Metal1, three-width fit", f"{fitted / series - 1:+.2%}",
             "the method the plate rows use")]
    return ("The fringe of a line over an open ground plane keeps growing as (2 eps / pi) ln(w/h), "
            "so C - eps w/h does not settle as w grows, and a plate value taken as the slope "
            "between two wide lines keeps part of it. The figures below, from this run, show "
            "the size of that term.\n\n"
            + table(("Figure", "Value", "Note"), rows))


def _slab_spans(profile):
    bottom = 0.0
    for top, er in profile.slabs:
        if bottom >= profile.h:
            break
        yield bottom, min(top, profile.h), er
        bottom = top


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
                ("Fringe growth", corrections_section),
                ("Solve times", timing_section))
    parts = [f"# Method report\n\nMade by `{command_line('ogwire.reports.method', argv)}` at commit {commit()}. "
             "Generated file; rerun the command to renew it."]
    for number, (title, section) in enumerate(sections, 1):
        parts.append(f"## {number}. {title}\n\n{section()}")
    text = "\n\n".join(parts) + "\n"
    if argv:
        Path(argv[0]).write_text(text, encoding="utf-8")
    else:
        print(text)


if __name__ == "__main__":
    main()
