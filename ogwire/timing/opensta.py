# ---------------------------------------------------------------------------
# ogwire/timing/opensta.py
# One net's SPEF read by OpenSTA
# ---------------------------------------------------------------------------

import math
import os
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

from ogwire.models import spef, write

SCRIPTS = Path(__file__).parents[2] / "sta"
READER  = SCRIPTS / "read_spef.tcl"
TIMEOUT = 600    # s

# OpenSTA's unit names in F and s
_CAPACITANCE_UNITS = {"fF": 1e-15, "pF": 1e-12}
_TIME_UNITS        = {"ps": 1e-12, "ns": 1e-9}

_LINES = {
    "capacitance_unit": re.compile(r"^capacitance_unit 1(?P<unit>\w+)$"),
    "time_unit":        re.compile(r"^time_unit 1(?P<unit>\w+)$"),
    "capacitance":      re.compile(r"^capacitance (?P<net>\S+) wire (?P<wire>\S+) total (?P<total>\S+)$"),
    "elmore":           re.compile(r"^elmore (?P<net>\S+) (?P<delay>\S+)$"),
}
_MESSAGE = re.compile(r"^(?:Warning|Error)\b")


class StaError(RuntimeError):
    """An OpenSTA run that gave no usable reading."""


@dataclass(frozen=True)
class StaRead:
    wire_capacitance:  float    # F
    total_capacitance: float    # F, wire and load pin
    elmore:            float    # s, driver pin to load pin, the greater of rise and fall at max
    messages:          tuple    # warning and error lines as sta printed them
    log:               Path

    @property
    def pin_capacitance(self) -> float:
        return self.total_capacitance - self.wire_capacitance

    @property
    def resistance(self) -> float:
        """Total wire R (Ω) that the Elmore delay implies.

        Along a ladder of equal π sections, the Elmore delay to the far end
        is R (C/2 + Cpin) for any number of sections. The greater of the two
        edges goes with the greater pin capacitance, which is the one that
        the total at max holds.
        """
        return self.elmore / (self.wire_capacitance / 2 + self.pin_capacitance)


def _float(text):
    value = float(text)
    if not math.isfinite(value):
        raise ValueError(text)
    return value


def parse(output: str, net: str, capacitance_unit: float, log: Path) -> StaRead:
    """The reading of sta/read_spef.tcl's output; capacitance_unit is F per Liberty unit."""
    found, messages = {}, []
    for line in output.splitlines():
        text = line.strip()
        if not text:
            continue
        if _MESSAGE.match(text):
            messages.append(text)
            continue
        kind = text.split(" ", 1)[0]
        match = _LINES[kind].match(text) if kind in _LINES else None
        try:
            if not match or kind in found or match.groupdict().get("net", net) != net:
                raise ValueError(text)
            if kind.endswith("_unit"):
                units = _CAPACITANCE_UNITS if kind == "capacitance_unit" else _TIME_UNITS
                found[kind] = units[match["unit"]]
            else:
                found[kind] = tuple(_float(value) for key, value in match.groupdict().items() if key != "net")
        except (ValueError, KeyError):
            raise StaError(f"{log}: unparsed line {line!r}") from None

    missing = [kind for kind in _LINES if kind not in found]
    if missing:
        raise StaError(f"{log}: no {' or '.join(missing)} line for net {net}")
    if abs(found["capacitance_unit"] / capacitance_unit - 1) > 1e-9:
        raise StaError(f"{log}: OpenSTA gives capacitance in units of {found['capacitance_unit']:g} F, the "
                       f"Liberty header in {capacitance_unit:g} F")
    wire, total = (value * capacitance_unit for value in found["capacitance"])
    return StaRead(wire, total, found["elmore"][0] * found["time_unit"], tuple(messages), log)


def _run(script, environment, run_folder, purpose):
    """sta's output of one script run in run_folder, its log written there."""
    run = Path(run_folder)
    run.mkdir(parents=True, exist_ok=True)
    log = run / "sta.log"
    command = ["sta", "-no_init", "-no_splash", "-exit", str(script)]
    try:
        result = subprocess.run(command, cwd=run, env={**os.environ, **environment}, capture_output=True,
                                text=True, encoding="utf-8", timeout=TIMEOUT)
    except FileNotFoundError:
        raise StaError(f"sta is not on PATH; OpenSTA cannot {purpose}") from None
    except OSError as error:
        raise StaError(f"sta could not start ({error})") from None
    except subprocess.TimeoutExpired as expired:
        # The partial output comes back as bytes, whatever text= says
        partial = b"".join(part for part in (expired.stdout, expired.stderr) if part)
        log.write_text(partial.decode("utf-8", errors="replace"), encoding="utf-8")
        raise StaError(f"sta did not finish within {TIMEOUT} s; see {log}") from None
    log.write_text(result.stdout + result.stderr, encoding="utf-8")
    if result.returncode != 0:
        raise StaError(f"sta exited with {result.returncode}; see {log}")
    return result.stdout + result.stderr, log


def read(spef_path, verilog_path, liberty_path, run_folder) -> StaRead:
    """The net's wire and total capacitance as OpenSTA holds them after reading the SPEF."""
    net = spef.read_spef(spef_path).name
    units = write.liberty_units(liberty_path)
    environment = {"OGWIRE_LIBERTY": str(Path(liberty_path).resolve()),
                   "OGWIRE_VERILOG": str(Path(verilog_path).resolve()),
                   "OGWIRE_SPEF": str(Path(spef_path).resolve()), "OGWIRE_NET": net}
    output, log = _run(READER, environment, run_folder, "read the SPEF")
    return parse(output, net, units.capacitance, log)
