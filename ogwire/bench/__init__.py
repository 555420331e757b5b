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
