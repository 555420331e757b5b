# ---------------------------------------------------------------------------
# ogwire/timing/opensta.py
# One net's SPEF read and timed by OpenSTA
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
TIMER   = SCRIPTS / "time_net.tcl"
LUMPED  = SCRIPTS / "time_lumped.tcl"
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


def _report_lines(output):
    """(line, stripped text) of every non-blank line that is not a warning or
    error, and the warning and error lines apart."""
    lines, messages = [], []
    for line in output.splitlines():
        text = line.strip()
        if not text:
            continue
        if _MESSAGE.match(text):
            messages.append(text)
        else:
            lines.append((line, text))
    return lines, messages


def parse(output: str, net: str, capacitance_unit: float, log: Path) -> StaRead:
    """The reading of sta/read_spef.tcl's output; capacitance_unit is F per Liberty unit."""
    found = {}
    lines, messages = _report_lines(output)
    for line, text in lines:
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


def run_script(script, environment, run_folder, purpose):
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
    output, log = run_script(READER, environment, run_folder, "read the SPEF")
    return parse(output, net, units.capacitance, log)


# --- Timing -----------------------------------------------------------------

EDGES       = ("rise", "fall")
PRINT_STEP  = 1e-6    # Liberty units, the last digit that -digits 6 prints
CALCULATORS = ("dmp_ceff_elmore", "arnoldi")    # the flow's default, then the reduced-order model

_MARKS   = {"^": "rise", "v": "fall"}
_NUMBER  = r"[-+]?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?"
_ORDER   = ("dcalc", "rise", "fall", "end")
_SECTION = re.compile(r"^section (?P<name>\S+)$")

_HEADER = {
    "capacitance_unit": _LINES["capacitance_unit"],
    "time_unit":        _LINES["time_unit"],
    "delay_calculator": re.compile(r"^delay_calculator (?P<name>\S+)$"),
    "pins":             re.compile(r"^pins (?P<input>driver/\S+) (?P<output>driver/\S+) (?P<end>\S+)$"),
}

_DCALC = {
    "library":   re.compile(r"^Library: \S+$"),
    "cell":      re.compile(r"^Cell: (?P<cell>\S+)$"),
    "sense":     re.compile(r"^Arc sense: (?P<sense>\S+)$"),
    "type":      re.compile(r"^Arc type: combinational$"),
    "arc":       re.compile(r"^(?P<input>\S+) (?P<input_mark>[\^v]) -> (?P<output>\S+) (?P<output_mark>[\^v])$"),
    "pi":        re.compile(rf"^Pi model C2={_NUMBER} Rpi={_NUMBER} C1={_NUMBER}, Ceff={_NUMBER}$"),
    "condition": re.compile(rf"^P = {_NUMBER} V = {_NUMBER} T = {_NUMBER}$"),
    "variable":  re.compile(rf"^(?:-------|\|) +\w+ = {_NUMBER}$"),
    "index":     re.compile(rf"^\|(?: +{_NUMBER})+$"),
    "axis":      re.compile(r"^v +-+$"),
    "row":       re.compile(rf"^{_NUMBER} \|(?: +{_NUMBER})+$"),
    "table":     re.compile(rf"^Table value = {_NUMBER}$"),
    "scale":     re.compile(rf"^PVT scale factor = {_NUMBER}$"),
    "delay":     re.compile(rf"^Delay = (?P<value>{_NUMBER})$"),
    "slew":      re.compile(rf"^Slew = (?P<value>{_NUMBER})$"),
    "waveform":  re.compile(rf"^Driver waveform slew = {_NUMBER}$"),
    "close":     re.compile(r"^\.+$"),
}

_PATH = {
    "start":   re.compile(r"^Startpoint: in \(input port clocked by virtual\)$"),
    "end":     re.compile(r"^Endpoint: out \(output port\)$"),
    "group":   re.compile(r"^Path Group: unconstrained$"),
    "type":    re.compile(r"^Path Type: max$"),
    "heading": re.compile(r"^Cap +Slew +Delay +Time +Description$"),
    "rule":    re.compile(r"^-+$"),
    "row":     re.compile(rf"^(?P<numbers>{_NUMBER}(?: +{_NUMBER}){{1,3}}) (?P<mark>[\^v]) "
                          r"(?:(?P<external>input external delay)|(?P<pin>\S+) \((?P<owner>[^()]+)\))$"),
    "arrival": re.compile(rf"^{_NUMBER} +data arrival time$"),
    "free":    re.compile(r"^\(Path is unconstrained\)$"),
    "none":    re.compile(r"^No paths found\.$"),
}
_RULES = 2    # dashed lines around the rows of one path


@dataclass(frozen=True)
class CellEdge:
    edge:        str      # "rise" or "fall" at the driver output
    table_delay: float    # s, report_dcalc of the cell arc: the table at the whole load (Arnoldi) or at Ceff
    table_slew:  float    # s, the same for the slew
    cell_delay:  float    # s, cell arc in the path
    driver_slew: float    # s, at the driver output pin
    driver_load: float    # F, on the driver output pin
    arrival:     float    # s, at the receiver pin, or at port out for a lumped load


@dataclass(frozen=True)
class NetEdge(CellEdge):
    net_delay:     float    # s, net arc from driver output to receiver pin
    receiver_slew: float    # s, at the receiver pin


@dataclass(frozen=True)
class NetTiming:
    net:        str
    corner:     str
    calculator: str
    slew:       float    # s, input ramp 20% to 80%
    rise:       NetEdge
    fall:       NetEdge
    messages:   tuple    # warning and error lines as sta printed them
    log:        Path


@dataclass(frozen=True)
class LumpedTiming:
    design:     str
    calculator: str
    load:       float    # F, on port out
    slew:       float    # s, input ramp 20% to 80%
    rise:       CellEdge
    fall:       CellEdge
    messages:   tuple    # warning and error lines as sta printed them
    log:        Path


def _sections(output, log):
    """Header lines, section lines by name, and message lines of a timing run."""
    header, sections = [], {}
    current = None
    lines, messages = _report_lines(output)
    for line, text in lines:
        match = _SECTION.match(text)
        if match:
            name = match["name"]
            if name not in _ORDER or (current and _ORDER.index(name) <= _ORDER.index(current)):
                raise StaError(f"{log}: section {name} out of place; the sections are {', '.join(_ORDER)} in order")
            current = name
            sections[name] = []
            continue
        (sections[current] if current else header).append(line)
    if not header and not sections:
        raise StaError(f"{log}: empty report")
    missing = [name for name in _ORDER if name not in sections]
    if missing:
        raise StaError(f"{log}: no section {' or '.join(missing)}")
    if sections["end"]:
        raise StaError(f"{log}: unparsed line {sections['end'][0]!r}")
    return header, sections, tuple(messages)


def match_header(lines, patterns: dict, log, failure=StaError) -> dict:
    """Each header line matched by the pattern of its first word, every pattern once."""
    found = {}
    for line in lines:
        text = line.strip()
        kind = text.split(" ", 1)[0]
        match = patterns[kind].match(text) if kind in patterns else None
        if not match or kind in found:
            raise failure(f"{log}: unparsed line {line!r}")
        found[kind] = match
    missing = [kind for kind in patterns if kind not in found]
    if missing:
        raise failure(f"{log}: no {' or '.join(missing)} line")
    return found


def _header(lines, log, lumped, calculator):
    found = match_header(lines, _HEADER, log)
    try:
        capacitance = _CAPACITANCE_UNITS[found["capacitance_unit"]["unit"]]
        time = _TIME_UNITS[found["time_unit"]["unit"]]
    except KeyError as unit:
        raise StaError(f"{log}: OpenSTA unit {unit} is not one the reader knows") from None
    if found["delay_calculator"]["name"] != calculator:
        raise StaError(f"{log}: delay calculator {found['delay_calculator']['name']}, not the {calculator} asked")
    pins = found["pins"]
    if (pins["end"] == "out") != lumped or not (lumped or pins["end"].startswith("receiver/")):
        raise StaError(f"{log}: the path ends at {pins['end']}, not at "
                       f"{'port out' if lumped else 'a receiver pin'}")
    return capacitance, time, pins


def _dcalc(lines, pins, log):
    """{edge: (input mark, delay, slew)} of the cell arc, in Liberty units, and the cell."""
    arcs, cells = {}, []
    sense = arc = None
    for line in lines:
        text = line.strip()
        kind = next((kind for kind, pattern in _DCALC.items() if pattern.match(text)), None)
        match = _DCALC[kind].match(text) if kind else None
        if kind == "cell":
            cells.append(match["cell"])
        elif kind == "sense":
            sense = match["sense"]
        elif kind == "arc":
            edge = _MARKS[match["output_mark"]]
            inverted = match["input_mark"] != match["output_mark"]
            if (match["input"], match["output"]) != (pins["input"].split("/")[-1], pins["output"].split("/")[-1]):
                raise StaError(f"{log}: report_dcalc arc {text!r} is not from {pins['input']} to {pins['output']}")
            if sense not in ("positive_unate", "negative_unate") or inverted != (sense == "negative_unate"):
                raise StaError(f"{log}: report_dcalc arc {text!r} under arc sense {sense}")
            if arc is not None or edge in arcs:
                raise StaError(f"{log}: report_dcalc arc {text!r} given twice or inside another")
            arc = arcs[edge] = {"mark": match["input_mark"]}
        elif kind in ("delay", "slew"):
            if arc is None or kind in arc:
                raise StaError(f"{log}: report_dcalc line {line!r} outside an arc or given twice")
            arc[kind] = float(match["value"])
        elif kind == "close":
            if arc is None or "delay" not in arc or "slew" not in arc:
                raise StaError(f"{log}: report_dcalc arc closes without both Delay and Slew")
            arc = None
        elif kind is None:
            raise StaError(f"{log}: unparsed line {line!r}")
    if len(cells) != 1:
        raise StaError(f"{log}: report_dcalc names {len(cells)} cells, not one")
    if arc is not None or sorted(arcs) != sorted(EDGES):
        raise StaError(f"{log}: report_dcalc gives the cell arc for {', '.join(arcs) or 'no'} driver output "
                       "edges, not both in full")
    return {edge: (arc["mark"], arc["delay"], arc["slew"]) for edge, arc in arcs.items()}, cells[0]


def _path(lines, edge, input_mark, pins, cell, log):
    """{row: numbers} of the path's named rows, each checked for its edge, columns and cell."""
    output_mark = next(mark for mark, name in _MARKS.items() if name == edge)
    expected = {                                # row, edge mark, columns
        "input external delay": (input_mark,  2),
        "in":                   (input_mark,  4),
        pins["input"]:          (input_mark,  3),
        pins["output"]:         (output_mark, 4),
        pins["end"]:            (output_mark, 3),
    }
    rows, counts = {}, dict.fromkeys(_PATH, 0)
    for line in lines:
        text = line.strip()
        kind = next((kind for kind, pattern in _PATH.items() if pattern.match(text)), None)
        if kind is None:
            raise StaError(f"{log}: unparsed line {line!r}")
        if kind == "none":
            raise StaError(f"{log}: no path {edge} through {pins['end']}")
        counts[kind] += 1
        if kind != "row":
            continue
        match = _PATH["row"].match(text)
        name = match["external"] or match["pin"]
        numbers = [float(value) for value in match["numbers"].split()]
        if name not in expected:
            continue
        mark, columns = expected[name]
        if name in rows:
            raise StaError(f"{log}: path {edge}: row {name} given twice")
        if name in (pins["input"], pins["output"]) and match["owner"] != cell:
            raise StaError(f"{log}: path {edge}: row {name} is of cell {match['owner']}, not {cell}")
        if match["mark"] != mark:
            raise StaError(f"{log}: path {edge}: row {name} is marked {match['mark']}, not {mark}")
        if len(numbers) != columns:
            raise StaError(f"{log}: path {edge}: row {name} has {len(numbers)} columns, not {columns}")
        rows[name] = numbers
    wrong = [kind for kind, count in counts.items()
             if kind not in ("row", "none") and count != (_RULES if kind == "rule" else 1)]
    missing = [name for name in expected if name not in rows]
    if wrong or missing:
        raise StaError(f"{log}: path {edge} lacks or repeats {', '.join(wrong + missing)}")
    return rows


def parse_timing(output: str, slew: float, log: Path, calculator: str,
                 load: float | None = None) -> tuple[dict, tuple]:
    """Edges and messages of sta/time_net.tcl's output, or of sta/time_lumped.tcl's with load given.

    slew is the input ramp in s and load the lumped load in F; the report
    must show both, and the delay calculator, as asked.
    """
    lumped = load is not None
    header, sections, messages = _sections(output, log)
    capacitance, time, pins = _header(header, log, lumped, calculator)
    arcs, cell = _dcalc(sections["dcalc"], pins, log)

    edges = {}
    for edge in EDGES:
        input_mark, table_delay, table_slew = arcs[edge]
        rows = _path(sections[edge], edge, input_mark, pins, cell, log)
        if abs(rows["in"][1] - slew / time) > PRINT_STEP:
            raise StaError(f"{log}: path {edge}: input slew {rows['in'][1]:g}, not the "
                           f"{slew / time:g} asked, in units of {time:g} s")
        driver_load, driver_slew, cell_delay, _ = rows[pins["output"]]
        if lumped and abs(driver_load - load / capacitance) > PRINT_STEP:
            raise StaError(f"{log}: path {edge}: load {driver_load:g}, not the {load / capacitance:g} asked, "
                           f"in units of {capacitance:g} F")
        end_slew, end_delay, arrival = rows[pins["end"]]
        figures = dict(edge=edge, table_delay=table_delay * time, table_slew=table_slew * time,
                       cell_delay=cell_delay * time, driver_slew=driver_slew * time,
                       driver_load=driver_load * capacitance, arrival=arrival * time)
        edges[edge] = (CellEdge(**figures) if lumped else
                       NetEdge(**figures, net_delay=end_delay * time, receiver_slew=end_slew * time))
    return edges, messages


def _module(verilog_path):
    path = Path(verilog_path)
    try:
        text = path.read_text(encoding="utf-8")
    except (FileNotFoundError, UnicodeDecodeError) as error:
        raise StaError(f"{path}: no Verilog netlist to read ({error})") from None
    modules = re.findall(r"^\s*module\s+(\w+)", text, re.M)
    if len(modules) != 1:
        raise StaError(f"{path}: {len(modules)} modules, not one")
    return modules[0]


def _check_liberty(liberty_path):
    if not Path(liberty_path).is_file():
        raise StaError(f"{liberty_path}: Liberty not found")


def _calculator(name):
    if name not in CALCULATORS:
        raise StaError(f"delay calculator {name!r} is not one of {', '.join(CALCULATORS)}")
    return name


def _positive(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise StaError(f"{what} {value!r} is not above zero")
    return float(value)


def check_net(spef_path, verilog_path, liberty_path, corner) -> str:
    """The net's name, once its SPEF, netlist and Liberty are found to belong
    together and to the corner."""
    try:
        net = spef.read_spef(spef_path, corner).name
    except spef.SpefError as error:
        raise StaError(str(error)) from None
    module = _module(verilog_path)
    if module != net:
        raise StaError(f"{verilog_path}: module {module} is not net {net} of {spef_path}")
    _check_liberty(liberty_path)
    if Path(liberty_path).name != Path(corner.liberty).name:
        raise StaError(f"{liberty_path}: not corner {corner.name}'s Liberty {Path(corner.liberty).name}")
    return net


def time_net(spef_path, verilog_path, liberty_path, slew_ns, corner, run_folder, *, calculator) -> NetTiming:
    """The net's cell arc, net arc and path at both edges by one delay
    calculator, driven by an input ramp of slew_ns."""
    _calculator(calculator)
    net = check_net(spef_path, verilog_path, liberty_path, corner)
    slew = _positive(slew_ns, "input slew (ns)") * 1e-9

    environment = {"OGWIRE_LIBERTY": str(Path(liberty_path).resolve()),
                   "OGWIRE_VERILOG": str(Path(verilog_path).resolve()),
                   "OGWIRE_SPEF": str(Path(spef_path).resolve()), "OGWIRE_NET": net,
                   "OGWIRE_SLEW": repr(slew), "OGWIRE_CALCULATOR": calculator}
    output, log = run_script(TIMER, environment, run_folder, "time the net")
    edges, messages = parse_timing(output, slew, log, calculator)
    return NetTiming(net, corner.name, calculator, slew, edges["rise"], edges["fall"], messages, log)


def time_lumped(verilog_path, liberty_path, load_farad, slew_ns, run_folder, *, calculator) -> LumpedTiming:
    """The driver's cell arc into a lumped load at both edges by one delay
    calculator, driven by an input ramp of slew_ns."""
    _calculator(calculator)
    design = _module(verilog_path)
    _check_liberty(liberty_path)
    slew = _positive(slew_ns, "input slew (ns)") * 1e-9
    load = _positive(load_farad, "load (F)")

    environment = {"OGWIRE_LIBERTY": str(Path(liberty_path).resolve()),
                   "OGWIRE_VERILOG": str(Path(verilog_path).resolve()), "OGWIRE_NET": design,
                   "OGWIRE_SLEW": repr(slew), "OGWIRE_LOAD": repr(load), "OGWIRE_CALCULATOR": calculator}
    output, log = run_script(LUMPED, environment, run_folder, "time the lumped load")
    edges, messages = parse_timing(output, slew, log, calculator, load)
    return LumpedTiming(design, calculator, load, slew, edges["rise"], edges["fall"], messages, log)
