# ---------------------------------------------------------------------------
# ogwire/bench/__init__.py
# signoff bench commands: name = value lines
# ---------------------------------------------------------------------------

import math
import sys


def emit(figures, stream=None):
    """Print figures as signoff reads them; a missing or non-finite value fails."""
    stream = stream or sys.stdout
    bad = [name for name, value in figures.items()
           if not isinstance(value, (int, float)) or not math.isfinite(value)]
    if bad:
        raise SystemExit(f"bench: no finite value for {', '.join(bad)}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}", file=stream)


def worst(values):
    """Greatest of a bench's figures; an empty or non-finite set fails."""
    values = list(values)
    if not values:
        raise SystemExit("bench: no value to take the worst of")
    if not all(isinstance(v, (int, float)) and math.isfinite(v) for v in values):
        raise SystemExit(f"bench: non-finite value among {values}")
    return max(values)


def run(figures):
    """Bench entry: compute and print, or exit non-zero naming the failure."""
    try:
        values = figures()
    except (ValueError, RuntimeError) as error:
        raise SystemExit(f"bench: {type(error).__name__}: {error}") from None
    emit(values)
