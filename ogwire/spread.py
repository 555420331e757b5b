# ---------------------------------------------------------------------------
# ogwire/spread.py
# Each stack question solved both ways, and its spread
# ---------------------------------------------------------------------------

import math
import time

from ogwire.field import solver
from ogwire.kit import stack
from ogwire.units import UM, to_af_per_um, to_af_per_um2


# --- Measures ---------------------------------------------------------------

def _plate_measure(data):
    layer = data["routing_layers"][0]
    limits = next((p for p in stack.plate_pairs(data) if p["upper"] == layer and p["lower"] == stack.SUBSTRATE), None)
    if limits is None:
        raise stack.StackError(f"section 2.17 has no {layer} over {stack.SUBSTRATE} row for the ground-plane question")

    def measure(resolved):
        profile = stack.plate_profile(resolved, layer, stack.SUBSTRATE)
        area, error, _ = solver.area_capacitance(profile.t, profile.h, profile.slabs)
        return to_af_per_um2(area), error

    return f"{layer} plate over {stack.SUBSTRATE} ({limits['name']})", "aF/µm²", measure, limits


def _line_measure(data, question):
    layers = {c["affects"] for c in data["comparisons"] if c["question"] == question}
    if len(layers) != 1:
        raise stack.StackError(f"question {question}: expected one layer to probe, found {sorted(layers)}")
    layer = layers.pop()
    width = data["conductors"][layer]["minimum_width"]["value"]

    def measure(resolved):
        profile = stack.line_profile(resolved, layer)
        result = solver.capacitance(width * UM, profile.t, profile.h, profile.slabs)
        return to_af_per_um(result.c), result.error

    return f"{layer} line, w = {width:g} µm (minimum width)", "aF/µm", measure, None


def _measure(data, question):
    if question == "ground_plane":
        return _plate_measure(data)
    return _line_measure(data, question)


def _reading(question, label, unit, measure, data, reading):
    """One measure on one reading; a solver failure or a value not above zero names the question."""
    try:
        value, error = measure(data)
    except solver.SolverAccuracyError as failure:
        raise stack.StackError(f"{question}: {label}: {reading} reading: {failure}") from None
    if not (math.isfinite(value) and value > 0):
        raise stack.StackError(f"{question}: {label}: {reading} reading gives {value!r} {unit}, "
                               "not a finite value above zero")
    return value, error


# --- Table ------------------------------------------------------------------

def spread_table(itf_path=None, spec_path=None) -> list[dict]:
    """Per question: ITF reading, specification reading and spread (%)."""
    rule = stack.build_stack(itf_path, spec_path)
    rows = []
    for question in rule["readings"]:
        start = time.perf_counter()
        label, unit, measure, limits = _measure(rule, question)
        other = stack.build_stack(itf_path, spec_path, readings={question: "itf"})
        itf_value, itf_error = _reading(question, label, unit, measure, other, "ITF")
        spec_value, spec_error = _reading(question, label, unit, measure, rule, "specification")
        row = {
            "question":               question,
            "parameters":             rule["questions"][question]["parameters"],
            "measure":                label,
            "unit":                   unit,
            "itf":                    itf_value,
            "process_spec":           spec_value,
            "spread_pct":             100.0 * (spec_value / itf_value - 1.0),
            "itf_error_pct":          100.0 * itf_error,
            "process_spec_error_pct": 100.0 * spec_error,
            "seconds":                time.perf_counter() - start,
        }
        if limits:
            row["limits"] = {key: limits[key] for key in ("name", "min", "target", "max", "source")}
        rows.append(row)
    return rows


# --- Report -----------------------------------------------------------------

def format_report(rows, stack_data) -> str:
    """Markdown: a sentence, the spread table, the plate band."""
    source = stack_data["sources"]["process_spec"]
    itf = stack_data["sources"]["itf"]["title"]
    lines = [
        f"Every question on which {itf} and the {source['title']} ({source['revision']}) disagree "
        "by more than 2% is solved both ways, with the other questions at the specification's reading. "
        "The spread is the specification reading against the ITF reading; values are from the solver "
        "on three meshes.",
        "",
        "| Question | ITF against the specification | Measure | ITF reading | Specification reading | Spread |",
        "|---|---|---|---|---|---|",
    ]
    for row in rows:
        summary = stack_data["questions"][row["question"]]["summary"]
        lines.append(f"| {row['question']} | {summary} | {row['measure']} | "
                     f"{row['itf']:.2f} {row['unit']} | {row['process_spec']:.2f} {row['unit']} | "
                     f"{row['spread_pct']:+.1f}% |")

    for row in rows:
        limits = row.get("limits")
        if not limits:
            continue
        inside = {reading: limits["min"] <= row[reading] <= limits["max"] for reading in ("itf", "process_spec")}
        verdict = {True: "inside", False: "outside"}
        lines += ["", f"Section 2.17 gives {limits['name']} as {limits['min']:g} to {limits['max']:g} {row['unit']}: "
                      f"the ITF reading ({row['itf']:.2f}) lies {verdict[inside['itf']]} that band and the "
                      f"specification reading ({row['process_spec']:.2f}) {verdict[inside['process_spec']]}."]

    worst = max(max(row["itf_error_pct"], row["process_spec_error_pct"]) for row in rows)
    seconds = sum(row["seconds"] for row in rows)
    lines += ["", f"The worst Richardson estimate is {worst:.3f}%, and the solves took {seconds:.1f} s."]
    return "\n".join(lines) + "\n"
