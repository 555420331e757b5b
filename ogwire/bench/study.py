# ---------------------------------------------------------------------------
# ogwire/bench/study.py
# Bench: formula claims and study solver accuracy
# ---------------------------------------------------------------------------

import os
from pathlib import Path

from ogwire import study
from ogwire.bench import run


def figures(result=None):
    if result is None:
        runs = Path(os.environ.get("SIGNOFF_DIR", "build/study")) / "workers"
        result = study.run(runs=runs, progress=False)
    study.check_results(result.points, result.results)

    values = {
        "richardson_max_pct": 100 * result.richardson_worst,
        "solved_count":       len(result.results),
    }

    # Claims, as stretch rows
    for row in result.claims:
        if row.range is None:
            continue
        if row.inside is None:
            raise study.StudyError(f"{row.slug}: no geometry of the study lies inside {row.range.label}")
        values[f"{row.slug}_worst_pct"] = abs(row.inside.worst)
        values[f"{row.slug}_median_pct"] = row.inside.median
    return values


if __name__ == "__main__":
    run(figures)
