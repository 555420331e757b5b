# ---------------------------------------------------------------------------
# ogwire/bench/stack.py
# Bench: plate check and stack against section 2.16
# ---------------------------------------------------------------------------

from ogwire import solver, stack
from ogwire.bench import run, worst
from ogwire.units import to_af_per_um2


def plate_key(parameter):
    """Figure name of a section 2.17 parameter: CAMET1/2 -> plate_camet1_2."""
    return "plate_" + parameter.lower().replace("/", "_")


def section_216_difference(data) -> float:
    """Largest relative difference of the stack from section 2.16, recomputed from its heights."""
    conductors_ = data["conductors"]
    dielectrics = data["dielectrics"]

    def top(layer):
        return conductors_[layer]["bottom"]["value"] + conductors_[layer]["thickness"]["value"]

    def holding(height):
        # Lowest dielectric whose top is at or above height
        return next(d for d in dielectrics if d["top"]["value"] >= height - 1e-9)

    worst = 0.0
    for comparison in data["comparisons"]:
        kind, layers = comparison["kind"], comparison["layers"]
        if kind == "conductor":
            value = conductors_[layers[0]]["thickness"]["value"]
        elif kind == "between":
            value = conductors_[layers[1]]["bottom"]["value"] - top(layers[0])
        elif kind == "over":
            value = holding(top(layers[0]))["top"]["value"] - top(layers[0])
        else:
            matches = [d for d in dielectrics if d["record"] == comparison["record"]]
            if not matches:
                raise stack.StackError(f"stack: {comparison['parameter']} names {comparison['record']}, not in the stack")
            value = matches[0]["thickness"]["value"]
        spec = comparison["process_spec"]["value"]
        worst = max(worst, abs(value - spec) / spec)
    return worst


def figures():
    data = stack.build_stack()
    values = {}
    errors = []
    for pair in stack.plate_pairs(data):
        profile = stack.plate_profile(data, pair["upper"], pair["lower"])
        try:
            area, error = solver.area_capacitance(profile.t, profile.h, profile.slabs)
        except solver.SolverAccuracyError as failure:
            raise solver.SolverAccuracyError(
                f"section 2.17 {pair['name']} ({pair['upper']} over {pair['lower']}): {failure}",
                failure.solution) from None
        values[plate_key(pair["name"])] = to_af_per_um2(area)
        errors.append(error)

    values["plate_richardson_max_pct"] = 100 * worst(errors)
    values["thickness_difference_max_pct"] = 100 * section_216_difference(data)
    return values


if __name__ == "__main__":
    run(figures)
