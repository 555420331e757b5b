# ---------------------------------------------------------------------------
# ogwire/bench/formulas.py
# Bench: each formula at the advanced-design-rule case
# ---------------------------------------------------------------------------

from ogwire import formulas
from ogwire.bench import run
from ogwire.units import UM, to_af_per_um

# Fig. 1(b) of the reference paper, in its own dielectric
ADVANCED = dict(w=2.0 * UM, t=1.3 * UM, h=0.75 * UM, er=3.9)


def figures():
    return {f"{name}_advanced": to_af_per_um(function(**ADVANCED))
            for name, function in formulas.FORMULAS.items()}


if __name__ == "__main__":
    run(figures)
