# ---------------------------------------------------------------------------
# ogwire/units.py
# Physical constants, unit conversions and the permittivity rule
# ---------------------------------------------------------------------------

import math
import numbers

EPS0 = 8.8541878128e-12       # F/m, CODATA 2018

UM          = 1e-6            # m per µm
AF_PER_UM   = 1e-18 / 1e-6    # F/m per aF/µm
AF_PER_UM2  = 1e-18 / 1e-12   # F/m² per aF/µm²
KELVIN      = 273.15          # K at 0 °C


def to_af_per_um(c_per_m):
    """F/m to aF/µm."""
    return c_per_m / AF_PER_UM


def to_af_per_um2(c_per_m2):
    """F/m² to aF/µm²."""
    return c_per_m2 / AF_PER_UM2


# --- Relative permittivity --------------------------------------------------

def check_permittivity(er, error=ValueError):
    """Raise error unless er is a real number, finite and at least 1."""
    real = isinstance(er, numbers.Real) and not isinstance(er, bool)
    if not real or not math.isfinite(er) or er < 1.0:
        raise error(f"relative permittivity er = {er!r}: must be a finite real number of at least 1")
