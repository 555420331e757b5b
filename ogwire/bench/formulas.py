# ---------------------------------------------------------------------------
# ogwire/bench/formulas.py
# Bench: each formula at the advanced-design-rule case
# ---------------------------------------------------------------------------

from ogwire import formulas
from ogwire.bench import run
from ogwire.units import to_af_per_um


def figures():
    return {f"{name}_advanced": to_af_per_um(function(**formulas.ADVANCED))
            for name, function in formulas.FORMULAS.items()}


if __name__ == "__main__":
    run(figures)
