# ---------------------------------------------------------------------------
# ogwire/timing/ngspice.py
# One ngspice batch run and its measurements
# ---------------------------------------------------------------------------

import math
import os
import re
import shutil
import subprocess
from pathlib import Path

from ogwire.kit import KIT, PDK_ROOT_DEFAULT, StackError, environment_root, kit_file

SPICEINIT = "libs.tech/ngspice/.spiceinit"
TIMEOUT   = 300    # s, far above any deck here

_MEASURE = re.compile(r"^\s*(?P<name>[A-Za-z_][A-Za-z0-9_]*)\s*=\s*(?P<value>\S+)(?:\s|$)")
_FAILED  = re.compile(r"^\s*meas(?:ure)?\s+\S+\s+(?P<name>\S+)\s.*\bfailed!?\s*$", re.I)
_ERROR   = re.compile(r"^\s*(?:error|fatal)\b|timestep too small|simulation\(s\) aborted|"
                      r"simulation interrupted", re.I)


class NgspiceError(RuntimeError):
    """An ngspice run that failed or did not give every measurement asked for."""


def environment() -> dict:
    """The process environment for ngspice: our kit, its root, one thread."""
    root, _ = environment_root("PDK_ROOT", PDK_ROOT_DEFAULT)
    return {**os.environ, "PDK": KIT, "PDK_ROOT": str(root), "OMP_NUM_THREADS": "1"}


def parse(log_text: str, expected, deck: Path, log: Path) -> dict[str, float]:
    """The expected measurements in a log; an error, failure or absence raises NgspiceError."""
    lines = [line.strip() for line in log_text.splitlines()]

    # Failures first, since ngspice prints an error line before each
    for line in lines:
        failed = _FAILED.match(line)
        if failed:
            raise NgspiceError(f"{deck}: measurement {failed['name']} failed; {log}: {line}")
    for line in lines:
        if _ERROR.search(line):
            raise NgspiceError(f"{deck}: ngspice error; {log}: {line}")

    values = {}
    for line in lines:
        match = _MEASURE.match(line)
        if not match or match["name"] not in expected:
            continue
        name = match["name"]
        if match["value"].lower() == "failed":
            raise NgspiceError(f"{deck}: measurement {name} failed; {log}: {line}")
        try:
            value = float(match["value"])
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise NgspiceError(f"{deck}: measurement {name} is not a number; {log}: {line}")
        if name in values:
            raise NgspiceError(f"{deck}: measurement {name} printed twice; {log}: {line}")
        values[name] = value

    missing = [name for name in expected if name not in values]
    if missing:
        last = next((line for line in reversed(lines) if line), "(empty log)")
        raise NgspiceError(f"{deck}: no measurement {', '.join(missing)}; {log} ends: {last}")
    return values


def run(deck_text: str, folder, name: str, timeout_s: float = TIMEOUT, *, expected) -> dict[str, float]:
    """Measurements named in expected from `ngspice -b NAME.spice` in its own folder."""
    expected = tuple(expected)
    if not expected:
        raise NgspiceError(f"{name}: no measurement expected; a run must be asked for at least one")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.spice"
    log = folder / f"{name}.log"
    try:
        shutil.copyfile(kit_file(SPICEINIT), folder / ".spiceinit")
    except StackError as reason:
        raise NgspiceError(f"{deck}: {reason}") from None
    deck.write_text(deck_text, encoding="utf-8")

    command = ["ngspice", "-b", deck.name]
    try:
        with open(log, "w", encoding="utf-8") as stream:
            result = subprocess.run(command, cwd=folder, env=environment(), stdout=stream,
                                    stderr=subprocess.STDOUT, timeout=timeout_s)
    except FileNotFoundError:
        line = "ngspice not found on PATH"
        log.write_text(line + "\n", encoding="utf-8")
        raise NgspiceError(f"{deck}: ngspice cannot run; {log}: {line}") from None
    except subprocess.TimeoutExpired:
        line = f"stopped after the time-out of {timeout_s:g} s"
        with open(log, "a", encoding="utf-8") as stream:
            stream.write(line + "\n")
        raise NgspiceError(f"{deck}: ngspice ran too long; {log}: {line}") from None

    text = log.read_text(encoding="utf-8", errors="replace")
    if result.returncode != 0:
        line = next((line.strip() for line in text.splitlines() if _ERROR.search(line)), None)
        if line is None:
            line = next((line.strip() for line in reversed(text.splitlines()) if line.strip()), "(empty log)")
        raise NgspiceError(f"{deck}: ngspice exited with {result.returncode}; {log}: {line}")
    return parse(text, expected, deck, log)
