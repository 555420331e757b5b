# ---------------------------------------------------------------------------
# ogwire/reports/study.py
# Formula study tables, histograms and bulk files
# ---------------------------------------------------------------------------

import csv
import json
from pathlib import Path

from ogwire import formulas
from ogwire.reports import table
from ogwire.reports.method import MEASURED_AF_PER_UM
from ogwire.study import CROSSING_RATIO, PERMITTIVITY
from ogwire.units import to_af_per_um


def _range_label(row):
    if row.range is None:
        return "no stated range"
    label = row.range.label
    return f"{label} ({row.range.note})" if row.range.note else label


def _percent(value, signed=False):
    return "" if value is None else (f"{value:+.2f}" if signed else f"{value:.2f}")


def _share(statistics):
    if statistics is None or statistics.within is None:
        return ""
    return f"{100 * statistics.within:.1f}%"


def _stats_cells(statistics):
    if statistics is None:
        return ("0", "", "", "")
    return (str(statistics.count), _percent(statistics.worst, True), _percent(statistics.median),
            _percent(statistics.percentile_95))


# --- Tables -----------------------------------------------------------------

def claims_table(result):
    rows = []
    for row in result.claims:
        if row.range is None:
            continue
        verdict = "holds" if row.holds else ("missed" if row.holds is False else "no point inside")
        rows.append((formulas.TITLES[row.formula], _range_label(row), f"{row.range.claim_pct:g}%",
                     *_stats_cells(row.inside), _share(row.inside), verdict))
    return table(("Formula", "Stated range", "Claim", "Points inside", "Worst %", "Median |e| %",
                  "95th pct |e| %", "Within claim", "Claim"), rows)


def outside_table(result):
    rows = []
    for row in result.claims:
        label = _range_label(row)
        place = "all defined points" if row.range is None else "outside"
        rows.append((formulas.TITLES[row.formula], label, place, *_stats_cells(row.outside),
                     _share(row.outside), row.undefined))
    return table(("Formula", "Stated range", "Set", "Points", "Worst %", "Median |e| %", "95th pct |e| %",
                  "Within claim", "Not defined"), rows)


def crossings_table(result):
    rows = []
    for crossing in result.crossings:
        edge = crossing.edge
        stated = formulas.STATED_RANGES[edge.formula][edge.range]
        low, high = edge.span
        if crossing.misses:
            spans = "; ".join(f"{edge.free} {a:.3g} to {b:.3g}" for a, b in crossing.misses)
        else:
            spans = "none"
        rows.append((formulas.TITLES[edge.formula], stated.label, f"{crossing.claim:g}%", edge.label,
                     f"{edge.free} {low:g} to {high:g}", _percent(crossing.worst, True), spans))
    return table(("Formula", "Stated range", "Claim", "Edge", "Swept", "Worst %", "Claim missed for"), rows)


def advanced_table(result):
    rows = []
    for case in result.advanced:
        label = f"er = {case['er']:g}"
        rows.append(("solver", label, f"{case['solver'] / 1000:.4f}", "",
                     f"{case['solver'] / MEASURED_AF_PER_UM - 1:+.1%}"))
        for name, value in case["formulas"].items():
            rows.append((formulas.TITLES[name], label, f"{value / 1000:.4f}",
                         f"{value / case['solver'] - 1:+.2%}", f"{value / MEASURED_AF_PER_UM - 1:+.1%}"))
    return table(("Source", "Dielectric", "C (pF/mm)", "Against solver", "Against 0.2 pF/mm"), rows)


def findings(result):
    lines = []
    for row in result.claims:
        if row.holds is False:
            lines.append(f"- {formulas.TITLES[row.formula]} misses its {row.range.claim_pct:g}% claim inside "
                         f"{row.range.label}: worst {row.inside.worst:+.2f}%, "
                         f"{100 * row.inside.within:.1f}% of {row.inside.count} points within the claim.")
    return "\n".join(lines) if lines else "- Every claim held over the points inside its range."


def format_report(result, header=""):
    sources = {case["source"] for case in result.advanced}
    sample = sum(1 for p in result.points if p.origin == "sample")
    return "\n\n".join([
        header.rstrip(),
        "## 1. Run",
        table(("Item", "Value"), [
            ("seed", result.seed),
            ("sample geometries, log-uniform", sample),
            ("edge grid geometries", len(result.points) - sample),
            ("geometries solved", len(result.results)),
            ("further solves (crossings, advanced case)", len(result.extra)),
            ("dielectric", f"homogeneous, er = {PERMITTIVITY:g}"),
            ("worst Richardson estimate", f"{100 * result.richardson_worst:.4f}%"),
            ("solves taken from the cache", f"{result.tally['cached']} of {sum(result.tally.values())}"),
            ("workers", result.workers),
            ("time", f"{result.seconds:.1f} s"),
        ]),
        "## 2. Claims",
        "Each stated range's points give the error statistics below, signed as formula less solver.",
        claims_table(result),
        "## 3. Findings",
        findings(result),
        "## 4. Outside the stated ranges",
        outside_table(result),
        "## 5. Along the range edges",
        ("Each edge is swept just inside its range, and the ends of every missed span are bisected "
         f"to a bracket of {100 * (CROSSING_RATIO - 1):g}%. An end at the sweep's limit stands "
         "for the edge's end."),
        crossings_table(result),
        "## 6. Advanced-design-rule case",
        (f"The advanced case (w = 2 µm, t = 1.3 µm, h = 0.75 µm) is solved for each dielectric below. "
         f"The stack's oxide is taken from {', '.join(sorted(s for s in sources if 'paper' not in s))}. "
         "The measured 0.2 pF/mm is a comparison only."),
        advanced_table(result),
    ]) + "\n"


# --- Files under build/study ------------------------------------------------

def write_points(result, path):
    names = list(formulas.FORMULAS)
    with open(path, "w", newline="", encoding="utf-8") as stream:
        writer = csv.writer(stream)
        writer.writerow(["w_over_h", "t_over_h", "origin", "c_af_per_um", "estimate", "levels",
                         *[f"{name}_pct" for name in names]])
        for point, result, errors in zip(result.points, result.results, result.errors):
            writer.writerow([f"{point.width:.6g}", f"{point.thickness:.6g}", point.origin,
                             f"{to_af_per_um(result.c):.6g}", f"{result.error:.3g}", len(result.levels),
                             *["" if errors[n] is None else f"{errors[n]:.4f}" for n in names]])


def write_histograms(result, folder):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot

    written = []
    for row in result.claims:
        inside = [e for e in _errors(result, row, True)]
        outside = [e for e in _errors(result, row, False)]
        figure, axes = pyplot.subplots(figsize=(6.4, 4.0))
        if row.range is None:
            axes.hist(outside, bins=40, color="tab:gray", label=f"all defined points ({len(outside)})")
        else:
            axes.hist(outside, bins=40, alpha=0.6, color="tab:gray", label=f"outside ({len(outside)})")
            axes.hist(inside, bins=40, alpha=0.8, color="tab:blue", label=f"inside ({len(inside)})")
            for sign in (-1, 1):
                axes.axvline(sign * row.range.claim_pct, color="tab:red", linestyle="--", linewidth=1)
        axes.set_xlabel("error against solver (%)")
        axes.set_ylabel("geometries")
        axes.set_title(f"{formulas.TITLES[row.formula]}: {_range_label(row)}", fontsize=9)
        axes.legend(fontsize=8)
        figure.tight_layout()
        path = Path(folder) / f"{row.slug}.png"
        figure.savefig(path, dpi=100)
        pyplot.close(figure)
        written.append(path)
    return written


def _errors(result, row, inside):
    for point, errors in zip(result.points, result.errors):
        error = errors[row.formula]
        if error is None:
            continue
        if row.range is None or row.range.inside(point.width, point.thickness) == inside:
            yield error


def write(result, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    write_points(result, folder / "points.csv")
    summary = {
        "seed":          result.seed,
        "count":         result.count,
        "geometries":    len(result.points),
        "richardson":    result.richardson_worst,
        "claims":        [{"slug": r.slug, "holds": r.holds,
                           "inside": None if r.inside is None else vars(r.inside),
                           "outside": None if r.outside is None else vars(r.outside)} for r in result.claims],
        "advanced":      result.advanced,
    }
    (folder / "summary.json").write_text(json.dumps(summary, indent=2) + "\n", encoding="utf-8")
    return [folder / "points.csv", folder / "summary.json", *write_histograms(result, folder)]
