# ---------------------------------------------------------------------------
# ogwire/bench/solver.py
# Bench: accuracy of the reference solver
# ---------------------------------------------------------------------------

import math

from ogwire.field import conformal, fem, solver
from ogwire.kit import stack
from ogwire.bench import run, worst
from ogwire.units import EPS0, UM

H = 1.0 * UM

# --- Geometries -------------------------------------------------------------

# Thin lines keep the plate limit clear of the sidewall fringe.
PLATE_1000   = dict(w=1000 * H, t=0.1 * H, h=H, dielectric=1.0)
PLATE_500    = dict(w=500 * H,  t=0.1 * H, h=H, dielectric=1.0)
WIDEST       = dict(w=100 * H,  t=H,       h=H, dielectric=1.0)
HIGHEST      = dict(w=H,        t=H,       h=20 * H, dielectric=1.0)
ADVANCED     = dict(w=2.0 * UM, t=1.3 * UM, h=0.75 * UM, dielectric=3.9)

# The conformal value is for zero thickness; at 1/10000 of h the strip's
# own thickness adds about 0.01%, where 1/1000 would add 0.13%.
THIN_STRIP   = dict(w=H, t=1e-4 * H, h=H, dielectric=1.0)


def metal1_minimum_width():
    """A minimum-width Metal1 line in the SG13G2 stack as the rule reads it."""
    data = stack.build_stack()
    profile = stack.line_profile(data, "Metal1")
    width = data["conductors"]["Metal1"]["minimum_width"]["value"] * UM
    return dict(w=width, t=profile.t, h=profile.h, dielectric=profile.slabs)


def settled_fringe(c, geometry):
    """C - eps w/h less the logarithmic growth (2 eps / pi) ln(w/h).

    Over an open ground plane the fringe of a wide line keeps growing with
    ln(w/h); only what is left after that term settles to a constant.
    """
    ratio = geometry["w"] / geometry["h"]
    eps = EPS0 * geometry["dielectric"]
    return c - eps * ratio - 2 * eps / math.pi * math.log(ratio)


def relative(a, b):
    return abs(a - b) / abs(b)


def figures():
    solutions = []

    def solve(geometry, **options):
        result = solver.capacitance(**geometry, **options)
        solutions.append(result)
        return result

    # parallel-plate limit
    wide = solve(PLATE_1000)
    less = solve(PLATE_500)
    ratio = wide.c / (EPS0 * PLATE_1000["w"] / PLATE_1000["h"])
    fringe_wide = settled_fringe(wide.c, PLATE_1000)
    fringe_less = settled_fringe(less.c, PLATE_500)

    # box doubling
    box_changes = [relative(solve(g, box_factor=60.0).c, solve(g, box_factor=30.0).c)
                   for g in (WIDEST, HIGHEST)]

    # finite elements, one homogeneous and one layered geometry
    layered = metal1_minimum_width()
    fem_differences = [relative(fem.fem_capacitance(**g), solve(g).c) for g in (ADVANCED, layered)]

    # conformal mapping
    strip = solve(THIN_STRIP)
    exact = conformal.thin_strip_capacitance(THIN_STRIP["w"], THIN_STRIP["h"], THIN_STRIP["dielectric"])

    return {
        "plate_ratio_w1000":         ratio,
        "fringe_change_pct":         100 * relative(fringe_less, fringe_wide),
        "richardson_max_pct":        100 * worst(s.error for s in solutions),
        "box_change_max_pct":        100 * worst(box_changes),
        "fem_difference_max_pct":    100 * worst(fem_differences),
        "thin_strip_difference_pct": 100 * relative(strip.c, exact),
    }


if __name__ == "__main__":
    run(figures)
