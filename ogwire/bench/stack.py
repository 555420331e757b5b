# ---------------------------------------------------------------------------
# ogwire/bench/stack.py
# Bench: plate check of section 2.17
# ---------------------------------------------------------------------------

from ogwire.field import solver
from ogwire.kit import stack
from ogwire.bench import run, worst
from ogwire.units import to_af_per_um2


def plate_key(parameter):
    """Figure name of a section 2.17 parameter: CAMET1/2 -> plate_camet1_2."""
    return "plate_" + parameter.lower().replace("/", "_")


def figures():
    data = stack.build_stack()
    values = {}
    errors = []
    for pair in stack.plate_pairs(data):
        profile = stack.plate_profile(data, pair["upper"], pair["lower"])
        try:
            area, error, _ = solver.area_capacitance(profile.t, profile.h, profile.slabs)
        except solver.SolverAccuracyError as failure:
            raise solver.SolverAccuracyError(
                f"section 2.17 {pair['name']} ({pair['upper']} over {pair['lower']}): {failure}",
                failure.solution) from None
        values[plate_key(pair["name"])] = to_af_per_um2(area)
        errors.append(error)

    values["plate_richardson_max_pct"] = 100 * worst(errors)
    return values


if __name__ == "__main__":
    run(figures)
