# ---------------------------------------------------------------------------
# ogwire/timing/arnoldi.py
# Driver model of OpenSTA's Arnoldi calculator, per arc
# ---------------------------------------------------------------------------

import bisect
import math
import re
from dataclasses import dataclass
from pathlib import Path

from ogwire import nets
from ogwire.kit import StackError, kit_file
from ogwire.timing import liberty, opensta

# Branches of Arnoldi's driver model. Where the slew resistance lies below
# the delay resistance, OpenSTA flags the arc bad, drives the net through the
# slew resistance and takes Ceff = Ctot with no iteration. Otherwise it
# drives through the delay resistance and iterates Ceff three times.
FALLBACK   = "fallback"
CEFF       = "ceff"
ITERATIONS = 3

# Upper end of the drive resistances OpenSTA accepts, Ω. Outside 0 to this
# it takes 1 kΩ.
RESISTANCE_LIMIT = 100e3

EDGES = ("rise", "fall")

SCRIPT = opensta.SCRIPTS / "arnoldi_debug.tcl"


class ArnoldiError(ValueError):
    """An arc whose Arnoldi drive cannot be computed or read."""


# --- Table lookup -----------------------------------------------------------

def _interval(index, value, where):
    """Position of the index interval that holds value, the first or last
    where value lies outside, as OpenSTA's TableAxis picks it."""
    if len(index) < 2 or any(upper <= lower for lower, upper in zip(index, index[1:])):
        raise ArnoldiError(f"{where}: index {', '.join(f'{value:g}' for value in index)} does not rise through "
                           "two entries or more")
    if value <= index[0]:
        return 0
    if value >= index[-1]:
        return len(index) - 2
    return bisect.bisect_right(index, value) - 1


def lookup(table: liberty.ArcTable, slew: float, load: float) -> float:
    """The table's value at an input slew (s) and load (F), by bilinear
    interpolation; outside the index the first or last interval is extended."""
    row = _interval(table.transitions, slew, f"{table.where} input transition")
    column = _interval(table.loads, load, f"{table.where} load")
    along_slew = (slew - table.transitions[row]) / (table.transitions[row + 1] - table.transitions[row])
    along_load = (load - table.loads[column]) / (table.loads[column + 1] - table.loads[column])
    values = table.values
    return ((1 - along_slew) * (1 - along_load) * values[row][column]
            + along_slew * (1 - along_load) * values[row + 1][column]
            + along_slew * along_load * values[row + 1][column + 1]
            + (1 - along_slew) * along_load * values[row][column + 1])


# --- Drive ------------------------------------------------------------------

def _ramp_factor(upper):
    """x with (1 - e^-x) / x = upper, by bisection. A ramp of x r Ctot ends as
    the output through r into Ctot first crosses a slew threshold, so that
    any shorter ramp leaves its slew at r Ctot ln(upper/lower)."""
    low, high = 0.0, 1.0
    while (1 - math.exp(-high)) / high > upper:
        high *= 2
    for _ in range(200):
        middle = (low + high) / 2
        if (1 - math.exp(-middle)) / middle > upper:
            low = middle
        else:
            high = middle
    return (low + high) / 2


@dataclass(frozen=True)
class Drive:
    cell:       str
    edge:       str      # output edge
    slew:       float    # s, input transition
    load:       float    # F, Ctot: wire C and pin loads
    rdelay:     float    # Ω, delay slope between Ctot/2 and Ctot
    rslew:      float    # Ω, table slew at Ctot over ln(upper/lower) Ctot
    table_slew: float    # s, at Ctot
    upper:      float    # slew thresholds of the output edge, as fractions
    lower:      float

    @property
    def ratio(self) -> float:
        return self.rslew / self.rdelay

    @property
    def branch(self) -> str:
        return FALLBACK if self.rslew < self.rdelay else CEFF

    @property
    def resistance(self) -> float:
        """The r that Arnoldi drives the reduced net through."""
        return min(self.rslew, self.rdelay)

    @property
    def minimum_ramp(self) -> float:
        """s, OpenSTA's smin, the longest input ramp, 0 to 100%, whose output
        through r into Ctot still takes r Ctot ln(upper/lower) between the
        slew thresholds. The fallback drives with it, or with a ramp a little
        longer where float rounding sends OpenSTA to its ramp search."""
        return _ramp_factor(self.upper) * self.resistance * self.load


def _positive(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise ArnoldiError(f"{what} {value!r} is not above zero")
    return float(value)


def drive(liberty_path, cell: str, related_pin: str, pin: str, edge: str, slew: float, load: float) -> Drive:
    """The delay and slew resistances that Arnoldi takes for one arc, its
    output edge, at an input slew (s) and a total load Ctot (F)."""
    if edge not in EDGES:
        raise ArnoldiError(f"edge {edge!r} is not one of {', '.join(EDGES)}")
    slew = _positive(slew, "input slew (s)")
    load = _positive(load, "load Ctot (F)")
    where = f"{liberty_path}: cell {cell} arc {related_pin} to {pin} {edge}"

    liberty.check_thresholds(liberty_path)
    scaled = [name for name in liberty.read(liberty_path).attributes
              if re.match(r"k_(process|temp|volt)_", name) and any(table in name for table in liberty.ARC_TABLES)]
    if scaled:
        raise ArnoldiError(f"{liberty_path}: scales its arc tables by {', '.join(sorted(scaled))}, which this "
                           "lookup does not apply")
    delays = liberty.arc_table(liberty_path, cell, related_pin, pin, f"cell_{edge}")
    slews = liberty.arc_table(liberty_path, cell, related_pin, pin, f"{edge}_transition")
    lower = liberty.SLEW_THRESHOLDS[f"slew_lower_threshold_pct_{edge}"] / 100
    upper = liberty.SLEW_THRESHOLDS[f"slew_upper_threshold_pct_{edge}"] / 100
    derate = liberty.SLEW_THRESHOLDS["slew_derate_from_library"]

    # Delay slope from half the load to the whole
    growth = lookup(delays, slew, load) - lookup(delays, slew, load / 2)
    if not growth > 0:
        raise ArnoldiError(f"{where}: delay does not grow from {load / 2:.6g} F to {load:.6g} F; OpenSTA would "
                           "take 1 kΩ in place of the delay resistance")
    rdelay = growth / (load / 2)

    # Slew of one pole r Ctot
    table_slew = lookup(slews, slew, load)
    rslew = derate * table_slew / (math.log(upper / lower) * load)
    for name, value in (("delay", rdelay), ("slew", rslew)):
        if not 0 < value < RESISTANCE_LIMIT:
            raise ArnoldiError(f"{where}: {name} resistance {value:.6g} Ω lies outside OpenSTA's 0 to "
                               f"{RESISTANCE_LIMIT:g} Ω")
    return Drive(cell, edge, slew, load, rdelay, rslew, table_slew, upper, lower)


def _liberty(corner):
    try:
        return kit_file(corner.liberty)
    except StackError as reason:
        raise ArnoldiError(str(reason)) from None


def arc_drive(corner: nets.Corner, driver: nets.Cell, edge: str, slew_ns: float, load: float) -> Drive:
    """drive() of a driver's Liberty arc at the corner, slew in ns."""
    return drive(_liberty(corner), driver.timed_as, driver.input, driver.output, edge,
                 _positive(slew_ns, "input slew (ns)") * 1e-9, load)


# --- OpenSTA's debug print --------------------------------------------------

# OpenSTA's unit names in F, s and Ω
_UNITS = {
    "capacitance_unit": {"fF": 1e-15, "pF": 1e-12},
    "time_unit":        {"ps": 1e-12, "ns": 1e-9},
    "resistance_unit":  {"ohm": 1.0, "kohm": 1e3},
}
_NUMBER  = r"[-+]?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?"
_MESSAGE = re.compile(r"^(?:Warning|Error)\b")

_HEADER = {
    "capacitance_unit": re.compile(r"^capacitance_unit 1(?P<unit>\w+)$"),
    "time_unit":        re.compile(r"^time_unit 1(?P<unit>\w+)$"),
    "resistance_unit":  re.compile(r"^resistance_unit 1(?P<unit>\w+)$"),
    "delay_calculator": re.compile(r"^delay_calculator (?P<name>\S+)$"),
}

# Lines of the reduction, which the drive does not need
_REDUCTION = [re.compile(pattern) for pattern in (
    r"^arnoldi: T\d+ P\d+ c=\S+$",
    r"^arnoldi: +term \d+$",
    r"^arnoldi: +from T\d+ P\d+ r=\S+$",
    r"^arnoldi: outV\[\d+\] = T\d+$",
    rf"^arnoldi: ctot = {_NUMBER}$",
    r"^tridiagonal reduced matrix, drvr pin \S+$",
    r"^order \d+ n \d+$",
    rf"^d\[\d+\] {_NUMBER}(?: +e\[\d+\] {_NUMBER})?$",
    rf"^U\[\d+\](?: {_NUMBER})+$",
)]

# Lines of one arc's drive, in order. The iteration line comes three times or not at all.
_DRIVE = {
    "ctot":  re.compile(rf"^arnoldi: ctot=(?P<ctot>{_NUMBER})$"),
    "start": re.compile(rf"^arnoldi: at r=(?P<r>{_NUMBER}) s=(?P<s>{_NUMBER})$"),
    "table": re.compile(rf"^arnoldi: table slew \(in_slew (?P<in_slew>{_NUMBER}) ctot (?P<ctot>{_NUMBER})\) "
                        rf"= (?P<slew>{_NUMBER})$"),
    "tlohi": re.compile(rf"^arnoldi: tlohi {_NUMBER} {_NUMBER}$"),
    "step":  re.compile(rf"^arnoldi: new mvs +s = (?P<s>{_NUMBER})$"),
    "end":   re.compile(rf"^arnoldi: r (?P<r>{_NUMBER}) s (?P<s>{_NUMBER}) ceff_time (?P<time>{_NUMBER}) "
                        rf"ceff (?P<ceff>{_NUMBER})$"),
}
_NEXT = {None: ("ctot",), "ctot": ("start",), "start": ("table",), "table": ("tlohi",),
         "tlohi": ("step", "end"), "step": ("step", "end")}


@dataclass(frozen=True)
class Printed:
    load:       float    # F, Ctot of the reduced net
    slew:       float    # s, input transition of the arc
    table_slew: float    # s, the table's slew at Ctot
    resistance: float    # Ω, r of the drive
    ramp:       float    # s, input ramp of the drive, at the end
    ceff_time:  float    # s, 0 where no iteration ran
    ceff:       float    # F
    iterations: int

    @property
    def branch(self) -> str:
        return CEFF if self.iterations else FALLBACK


def _header(lines, log):
    found = opensta.match_header(lines, _HEADER, log, ArnoldiError)
    if found["delay_calculator"]["name"] != "arnoldi":
        raise ArnoldiError(f"{log}: delay calculator {found['delay_calculator']['name']}, not arnoldi")
    scales = []
    for kind, units in _UNITS.items():
        unit = found[kind]["unit"]
        if unit not in units:
            raise ArnoldiError(f"{log}: OpenSTA unit {unit} is not one the reader knows")
        scales.append(units[unit])
    return scales


def parse_debug(output: str, log) -> tuple[list, tuple]:
    """The drives of sta/arnoldi_debug.tcl's output, in the order printed, and
    its warning and error lines."""
    lines = [(line, line.strip()) for line in output.splitlines() if line.strip()]
    messages = tuple(text for _, text in lines if _MESSAGE.match(text))
    lines = [(line, text) for line, text in lines if not _MESSAGE.match(text)]
    marks = [position for position, (_, text) in enumerate(lines) if text.startswith("section ")]
    if [lines[position][1] for position in marks] != ["section debug", "section end"] or marks[1] != len(lines) - 1:
        raise ArnoldiError(f"{log}: no section debug closed by section end at the last line")
    capacitance, time, resistance = _header([line for line, _ in lines[:marks[0]]], log)

    drives, values, last = [], {}, None
    for line, text in lines[marks[0] + 1:marks[1]]:
        if any(pattern.match(text) for pattern in _REDUCTION):
            continue
        kind = next((kind for kind, pattern in _DRIVE.items() if pattern.match(text)), None)
        if kind is None:
            raise ArnoldiError(f"{log}: unparsed line {line!r}")
        if kind not in _NEXT.get(last, ()):
            raise ArnoldiError(f"{log}: line {line!r} out of place after {last or 'no drive line'}")
        match = _DRIVE[kind].match(text)
        values.setdefault(kind, []).append({key: float(value) for key, value in match.groupdict().items()})
        last = kind
        if kind != "end":
            continue

        steps = len(values.get("step", []))
        load, table, end = values["ctot"][0]["ctot"], values["table"][0], values["end"][0]
        if steps not in (0, ITERATIONS) or table["ctot"] != load:
            raise ArnoldiError(f"{log}: drive at Ctot {load:g} has {steps} iteration lines or a table slew at "
                               f"another Ctot")
        drives.append(Printed(load * capacitance, table["in_slew"] * time, table["slew"] * time,
                              end["r"] * resistance, end["s"] * time, end["time"] * time, end["ceff"] * capacitance,
                              steps))
        values, last = {}, None
    if last is not None:
        raise ArnoldiError(f"{log}: a drive's lines stop after {last}")
    if not drives:
        raise ArnoldiError(f"{log}: no drive printed")
    return drives, messages


def opensta_drives(spef_path, verilog_path, liberty_path, slew_ns, corner, run_folder) -> tuple[list, tuple]:
    """Arnoldi's drives of one net as OpenSTA prints them, and its warning and
    error lines, with the net driven by an input ramp of slew_ns."""
    net = opensta.check_net(spef_path, verilog_path, liberty_path, corner)
    slew = _positive(slew_ns, "input slew (ns)") * 1e-9
    environment = {"OGWIRE_LIBERTY": str(Path(liberty_path).resolve()),
                   "OGWIRE_VERILOG": str(Path(verilog_path).resolve()),
                   "OGWIRE_SPEF": str(Path(spef_path).resolve()), "OGWIRE_NET": net,
                   "OGWIRE_SLEW": repr(slew), "OGWIRE_CALCULATOR": "arnoldi"}
    output, log = opensta.run_script(SCRIPT, environment, run_folder, "print Arnoldi's drive")
    return parse_debug(output, log)
