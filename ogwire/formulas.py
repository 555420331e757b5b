# ---------------------------------------------------------------------------
# ogwire/formulas.py
# Closed-form line-to-ground capacitance formulas
# ---------------------------------------------------------------------------
#
# Equations (1) to (4) and the parallel plate of Line-to-Ground Capacitance
# Calculation for VLSI: A Comparison (E. Barke), section II. Each function
# takes w, t, h in metres and a relative permittivity and returns F/m.

import functools
import math
from dataclasses import dataclass
from typing import Callable

from ogwire.units import EPS0, UM, check_permittivity


class FormulaError(ValueError):
    pass


class UndefinedGeometry(FormulaError):
    """A geometry outside the domain where the formula's expression holds."""


def _ratios(w, t, h, er):
    for name, value in (("w", w), ("t", t), ("h", h)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise FormulaError(f"{name} = {value!r} m is not a finite number")
        if value <= 0:
            raise FormulaError(f"{name} = {value!r} m must be positive")
    check_permittivity(er, FormulaError)
    return w / h, t / h, EPS0 * er


def _defined(formula):
    """Raise UndefinedGeometry for a result that is not a finite positive capacitance."""
    @functools.wraps(formula)
    def checked(w, t, h, er):
        value = formula(w, t, h, er)
        if not math.isfinite(value) or value <= 0:
            raise UndefinedGeometry(f"result {value!r} F/m is not finite and positive")
        return value
    return checked


# --- Formulas ---------------------------------------------------------------

def parallel_plate(w, t, h, er):
    u, _, eps = _ratios(w, t, h, er)
    return eps * u


def elmasry(w, t, h, er):
    u, v, eps = _ratios(w, t, h, er)
    return eps * (u + 2 * math.log(1 + v) + 2 * v * math.log(1 + (w / 2) / (t + h)))


def yuan_trick(w, t, h, er):
    # The logarithm takes the whole sum as its argument; the scanned copy of
    # the paper lost the parentheses of equation (2).
    u, v, eps = _ratios(w, t, h, er)

    # Plate of width w - t/2 needs w >= t/2
    if w < t / 2:
        raise UndefinedGeometry("w < t/2")

    k = 2 * h / t
    return eps * ((w - t / 2) / h + 2 * math.pi / math.log(1 + k + math.sqrt(k * (k + 2))))


def sakurai_tamaru(w, t, h, er):
    u, v, eps = _ratios(w, t, h, er)
    return eps * (1.15 * u + 2.80 * v ** 0.222)


def van_der_meijs_fokkema(w, t, h, er):
    u, v, eps = _ratios(w, t, h, er)
    return eps * (u + 0.77 + 1.06 * u ** 0.25 + 1.06 * v ** 0.5)


# --- Stated ranges ----------------------------------------------------------

@dataclass(frozen=True)
class StatedRange:
    """A range of validity as its authors state it, with the claimed accuracy."""
    label:     str
    claim_pct: float
    inside:    Callable[[float, float], bool]     # (w/h, t/h) -> bool
    note:      str = ""


# Yuan and Trick ask for t ≈ h; the band 0.5 <= t/h <= 2 stands for it.
YUAN_TRICK_BAND = (0.5, 2.0)

STATED_RANGES = {
    "parallel_plate": (),
    "elmasry": (),
    "yuan_trick": (
        StatedRange("w >= t/2, 0.5 <= t/h <= 2", 10.0,
                    lambda u, v: u >= v / 2 and YUAN_TRICK_BAND[0] <= v <= YUAN_TRICK_BAND[1],
                    "t ≈ h taken as 0.5 <= t/h <= 2"),
    ),
    "sakurai_tamaru": (
        StatedRange("0.3 < w/h < 30, 0.3 < t/h < 30", 6.0,
                    lambda u, v: 0.3 < u < 30 and 0.3 < v < 30),
    ),
    "van_der_meijs_fokkema": (
        StatedRange("w/h >= 1, 0.1 <= t/h <= 4", 2.0,
                    lambda u, v: u >= 1 and 0.1 <= v <= 4),
        StatedRange("w/h >= 0.3, t/h <= 10", 6.0,
                    lambda u, v: u >= 0.3 and v <= 10),
    ),
}


# --- Guarded formulas -------------------------------------------------------

# Wrapped here rather than by decorator so that the fault patches in
# tests/faults keep their context lines.
parallel_plate        = _defined(parallel_plate)
elmasry               = _defined(elmasry)
yuan_trick            = _defined(yuan_trick)
sakurai_tamaru        = _defined(sakurai_tamaru)
van_der_meijs_fokkema = _defined(van_der_meijs_fokkema)

FORMULAS = {
    "parallel_plate":        parallel_plate,
    "elmasry":               elmasry,
    "yuan_trick":            yuan_trick,
    "sakurai_tamaru":        sakurai_tamaru,
    "van_der_meijs_fokkema": van_der_meijs_fokkema,
}

TITLES = {
    "parallel_plate":        "parallel plate",
    "elmasry":               "Elmasry (1)",
    "yuan_trick":            "Yuan and Trick (2)",
    "sakurai_tamaru":        "Sakurai and Tamaru (3)",
    "van_der_meijs_fokkema": "van der Meijs and Fokkema (4)",
}

# The advanced-design-rule case of the reference paper, Fig. 1(b), in its own
# dielectric
ADVANCED = dict(w=2.0 * UM, t=1.3 * UM, h=0.75 * UM, er=3.9)


# --- All formulas at one geometry -------------------------------------------

@dataclass(frozen=True)
class Evaluation:
    value:     float | None     # F/m, None where the formula is undefined
    ranges:    list             # [(StatedRange, inside), ...]
    undefined: str | None       # condition that leaves the formula undefined


def evaluate(w, t, h, er):
    """Every formula at one geometry: name -> Evaluation."""
    u, v, _ = _ratios(w, t, h, er)
    results = {}
    for name, function in FORMULAS.items():
        ranges = [(r, r.inside(u, v)) for r in STATED_RANGES[name]]
        try:
            results[name] = Evaluation(function(w, t, h, er), ranges, None)
        except UndefinedGeometry as reason:
            results[name] = Evaluation(None, ranges, str(reason))
    return results
