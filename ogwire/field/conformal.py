# ---------------------------------------------------------------------------
# ogwire/field/conformal.py
# Exact thin strip over ground by conformal mapping
# ---------------------------------------------------------------------------

import math

from scipy.optimize import brentq
from scipy.special import ellipe, ellipkm1, elliprd, elliprf, expit

from ogwire.units import EPS0

LOGIT_RANGE = 700.0    # modulus search span in logit(m), keeps m and 1 - m above underflow


def mapping_parameters(m, complement):
    """Prevertex a and the ratio w/h for the parameter m; complement is 1 - m.

    Take both m and 1 - m, since 1 - m underflows at the wide-strip end long
    before m rounds to 1. The differences are written in Carlson's forms so
    that neither end loses more than about a digit.
    """
    big_k = ellipkm1(complement)
    big_e = ellipe(m)
    deficit = elliprd(0.0, complement, 1.0) / 3.0    # (K - E) / m

    # Equal strip halves fix the tip
    a = m * deficit / big_k
    sine2 = deficit / big_k
    cosine2 = 1.0 - sine2 if m < 0.5 else (big_e - complement * big_k) / (m * big_k)
    delta2 = big_e / big_k

    # Strip half-width and height as mapped lengths
    sine = math.sqrt(sine2)
    first_kind = sine * elliprf(cosine2, delta2, 1.0)
    sine_part = sine ** 3 / 3.0 * elliprd(cosine2, delta2, 1.0)
    half_width = 2.0 * (a * first_kind - m * sine_part)
    height = 2.0 * (delta2 * ellipkm1(m) - complement * elliprd(0.0, m, 1.0) / 3.0)
    return a, 2.0 * half_width / height


def thin_strip_capacitance(w, h, er=1.0):
    """Capacitance (F/m) of a zero-thickness strip of width w at height h over ground.

    Exact for a homogeneous dielectric. The quarter domain x > 0, y > 0 less the
    half strip (0..w/2 at y = h) is mapped from the upper half t-plane by

        dz/dt = A (t - a) / sqrt(t (t - m) (t - 1)),

    with prevertices 0 (strip top at the symmetry line), a (strip tip), m
    (strip bottom at the symmetry line) and 1 (ground under the symmetry line),
    0 < a < m < 1. Equal top and bottom strip lengths give a = 1 - E(m)/K(m);
    the mapped lengths are then

        w/2 = 2A [E(theta|m) - (1 - a) F(theta|m)],   theta = asin(sqrt(a/m)),
        h   = 2A [E(1 - m) - a K(1 - m)],

    with K, E complete and F, E(.|.) incomplete elliptic integrals of parameter
    m. The map s(t) = integral dt / sqrt(t (t - m) (t - 1)) takes the strip
    (t in 0..m) and the ground (t > 1) to opposite sides of a rectangle whose
    other two sides carry no flux, so the full strip has

        C = 2 eps0 er K(m) / K(1 - m),

    and m is solved from w/h by brentq. The narrow end gives m -> 2 w/h and
    C -> 2 pi eps / ln(8 h / w); the wide end approaches
    C = eps (w/h) + (2 eps / pi)(1 + ln(pi w / h)), a fringe that keeps growing
    with the logarithm of w.
    """
    for name, value in (("w", w), ("h", h)):
        if not math.isfinite(value) or value <= 0:
            raise ValueError(f"{name} = {value!r}: must be a finite length above zero (m)")
    if not math.isfinite(er) or er < 1.0:
        raise ValueError(f"er = {er!r}: must be finite and at least 1")
    ratio = w / h

    def mismatch(logit):
        return math.log(mapping_parameters(expit(logit), expit(-logit))[1] / ratio)

    low, high = mismatch(-LOGIT_RANGE), mismatch(LOGIT_RANGE)
    if low > 0 or high < 0:
        raise ValueError(f"w/h = {ratio:.6g}: outside the representable range of the mapping")
    logit = brentq(mismatch, -LOGIT_RANGE, LOGIT_RANGE, xtol=1e-13, rtol=1e-15, maxiter=200)

    m, complement = expit(logit), expit(-logit)
    return 2.0 * EPS0 * er * ellipkm1(complement) / ellipkm1(m)
