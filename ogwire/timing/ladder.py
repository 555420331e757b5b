# ---------------------------------------------------------------------------
# ogwire/timing/ladder.py
# RC ladder decks, far-end runs and section convergence
# ---------------------------------------------------------------------------

import functools
import multiprocessing
import re
import string
from collections import Counter
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from ogwire import nets
from ogwire.field import pool
from ogwire.kit import StackError, kit_file
from ogwire.models import sample
from ogwire.timing import cells, liberty, ngspice
from ogwire.units import UM

LADDER   = nets.DECKS / "ladder.spice"
FAR_END  = nets.DECKS / "far_end.spice"
LUMPED   = nets.DECKS / "lumped.spice"
STDCELLS = "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
MOS_LIBRARY = "cornerMOSlv.lib"

START     = 20       # sections of the first run
LIMIT     = 0.002    # change of either edge's far-end delay that stops the doubling
DOUBLINGS = 5

RAMP_FRACTION  = 0.6     # of the 0% to 100% ramp taken by the 20% to 80% slew
STEPS_PER_EDGE = 200     # time steps in the shorter of ramp and tau
EDGE_TAUS      = 10      # RC estimates given to each edge after its ramp
SETTLED        = 0.01    # of vdd, from a rail, at the close of each edge

POWER = {"VDD": "vdd", "VSS": "0"}

MEASUREMENTS        = ("far_rise", "far_fall", "near_rise", "near_fall", "far_end_rise", "far_end_fall")
LUMPED_MEASUREMENTS = ("near_rise", "near_fall", "near_end_rise", "near_end_fall")

_BANNER = re.compile(r"\A\* -{20,}\n\* \S+\n\*[^\n]*\n\* -{20,}\n")
_PARAM  = re.compile(r"^\.param\s+(.*)$", re.I)
_ASSIGN = re.compile(r"(\w+)\s*=\s*(\{[^}]*\}|\S+)")
_NUMBER = re.compile(r"^[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?$")

# The template's .param forms of the section values, the only ones totals() evaluates
R_SECTION = "{r_total/sections}"
C_HALF    = "{c_total/(2*sections)}"


class LadderError(ValueError):
    """A ladder deck, far-end run or convergence that cannot give a result."""


@dataclass(frozen=True)
class Delays:
    far_rise:  float    # s, input 50% to far end 50%, by input edge
    far_fall:  float
    near_rise: float    # s, input 50% to driver output 50%
    near_fall: float


@dataclass(frozen=True)
class Devices:
    models: str    # deck lines for the corner's device models and temperature
    cells:  str    # deck lines that define the driver and receiver subcircuits


@dataclass(frozen=True)
class Step:
    sections:    int
    far_rise:    float          # s
    far_fall:    float          # s
    change_rise: float | None   # against the step before, as a fraction; None on the first
    change_fall: float | None


@dataclass(frozen=True)
class Convergence:
    net:      str
    corner:   str
    slew_ns:  float
    sections: int      # the finer of the last pair
    steps:    tuple    # Step per run, coarsest first
    delays:   Delays   # of the run at sections


# --- Templates --------------------------------------------------------------

def _template(path) -> string.Template:
    """A deck template without its file banner."""
    text = Path(path).read_text(encoding="utf-8")
    body = _BANNER.sub("", text, count=1)
    if body == text:
        raise LadderError(f"{path}: no file banner at the top")
    return string.Template(body)


def fill_template(path, values) -> str:
    """A deck template under decks/ filled with values, without its file banner."""
    try:
        return _template(path).substitute(values)
    except (KeyError, ValueError) as reason:
        raise LadderError(f"{path}: template value {reason} not filled") from None


# --- Ladder subcircuit ------------------------------------------------------

def _section_lines(net_name, sections):
    nodes = ["near"] + [f"{net_name}_{index}" for index in range(1, sections)] + ["far"]
    width = max(len(node) for node in nodes)
    lines = []
    for index in range(1, sections + 1):
        left, right = nodes[index - 1], nodes[index]
        for element, first, second, value in ((f"R{index}", left, right, "{r_section}"),
                                              (f"C{index}a", left, "0", "{c_half}"),
                                              (f"C{index}b", right, "0", "{c_half}")):
            lines.append(f"{element:<7} {first:<{width}} {second:<{width}} {value}")
    return "\n".join(lines)


def fill(ladder: nets.Ladder) -> str:
    """The ladder_NET subcircuit of N π sections between near and far."""
    net, corner = ladder.net, ladder.corner
    return fill_template(LADDER, {
        "net":           net.name,
        "layer":         net.layer,
        "width_um":      f"{net.width / UM:g}",
        "length_um":     f"{net.length / UM:g}",
        "corner":        corner.name,
        "temperature":   f"{corner.temperature:g}",
        "r_total":       f"{ladder.resistance:.9e}",
        "c_total":       f"{ladder.capacitance:.9e}",
        "sections":      str(ladder.sections),
        "section_lines": _section_lines(net.name, ladder.sections),
    })


def _parameters(lines, where):
    values = {}
    for line in lines:
        match = _PARAM.match(line)
        if not match:
            continue
        rest = match[1]
        for name, value in _ASSIGN.findall(rest):
            values[name.lower()] = value
        if _ASSIGN.sub("", rest).strip():
            raise LadderError(f"{where}: unparsed .param line {line!r}")
    return values


def totals(text: str) -> tuple[float, float]:
    """(R Ω, C F) of a filled ladder subcircuit, from its .param values and element lines."""
    lines = [line.strip() for line in text.splitlines()]
    lines = [line for line in lines if line and not line.startswith("*")]
    openings = [line for line in lines if line.lower().startswith(".subckt")]
    if len(openings) != 1 or not lines[-1].lower().startswith(".ends"):
        raise LadderError("ladder text: not one .subckt ... .ends")
    opening = openings[0].split()
    if len(opening) != 4 or opening[2:] != ["near", "far"]:
        raise LadderError(f"ladder text: {openings[0]!r} is not .subckt NAME near far")
    where = f"ladder {opening[1]}"

    values = _parameters(lines, where)
    if values.get("r_section") != R_SECTION or values.get("c_half") != C_HALF:
        raise LadderError(f"{where}: r_section and c_half must be {R_SECTION} and {C_HALF}")
    numbers = {}
    for name in ("r_total", "c_total", "sections"):
        if name not in values or not _NUMBER.match(values[name]):
            raise LadderError(f"{where}: .param {name} = {values.get(name)!r} is not a plain number")
        numbers[name] = float(values[name])
    sections = numbers["sections"]
    if sections != int(sections) or sections < 1:
        raise LadderError(f"{where}: sections = {values['sections']} is not a whole count")

    resistors, capacitors = [], []
    for line in lines:
        if line.startswith("."):
            if not line.lower().startswith((".param", ".subckt", ".ends")):
                raise LadderError(f"{where}: unexpected line {line!r}")
            continue
        fields = line.split()
        if len(fields) != 4:
            raise LadderError(f"{where}: unparsed element line {line!r}")
        kind = fields[0][0].upper()
        if kind == "R" and fields[3] == "{r_section}":
            resistors.append((fields[1], fields[2]))
        elif kind == "C" and fields[3] == "{c_half}" and "0" in fields[1:3]:
            capacitors.append(fields[1] if fields[2] == "0" else fields[2])
        else:
            raise LadderError(f"{where}: element line {line!r} is not a section resistor or capacitor")

    # One chain of resistors from near to far
    node, path = "near", []
    remaining = list(resistors)
    while node != "far":
        joined = [pair for pair in remaining if node in pair]
        if len(joined) != 1:
            raise LadderError(f"{where}: node {node} joins {len(joined)} further resistors; not one chain")
        pair = joined[0]
        remaining.remove(pair)
        path.append(pair)
        node = pair[1] if pair[0] == node else pair[0]
    if remaining or len(path) != sections:
        raise LadderError(f"{where}: {len(resistors)} resistors, {len(path)} in the chain, for {sections:g} sections")
    chain = {"near", "far"} | {end for pair in path for end in pair}
    stray = sorted(set(capacitors) - chain)
    if stray or len(capacitors) != 2 * sections:
        raise LadderError(f"{where}: {len(capacitors)} capacitors for {sections:g} sections"
                          + (f", off the chain at {', '.join(stray)}" if stray else ""))

    r_section = numbers["r_total"] / sections
    c_half = numbers["c_total"] / (2 * sections)
    return len(path) * r_section, len(capacitors) * c_half


# --- Far-end deck -----------------------------------------------------------

@functools.lru_cache(maxsize=2)
def _netlist(path: Path) -> str:
    return path.read_text(encoding="utf-8").replace("\n+", " ")


def _kit_netlist():
    try:
        path = kit_file(STDCELLS)
    except StackError as reason:
        raise LadderError(str(reason)) from None
    return path, _netlist(path)


def subcircuit(cell: str) -> str:
    """The cell's subcircuit text in the kit's standard-cell netlist."""
    path, text = _kit_netlist()
    match = re.search(rf"^\.subckt\s+{re.escape(cell)}\s[^\n]*\n(?:.*\n)*?\.ends\b[^\n]*$", text, re.M | re.I)
    if not match:
        raise LadderError(f"{path}: no subcircuit {cell}")
    return match[0]


_INCLUDE  = re.compile(r"^\s*\.include\s+(?:\"([^\"]+)\"|'([^']+)'|(\S+))", re.M | re.I)
INCLUDES = 4    # depth of .include followed in a cell netlist


def _defined(path: Path, depth: int = INCLUDES) -> set[str]:
    """Subcircuit names that a netlist defines, itself or through its .include lines."""
    text = path.read_text(encoding="utf-8", errors="replace")
    names = {name.lower() for name in re.findall(r"^\s*\.subckt\s+(\S+)", text, re.M | re.I)}
    for match in _INCLUDE.finditer(text):
        included = Path(next(group for group in match.groups() if group))
        included = included if included.is_absolute() else path.parent / included
        if depth < 1:
            raise LadderError(f"{path}: .include nested deeper than {INCLUDES}")
        if not included.is_file():
            raise LadderError(f"{path}: included {included} is not a file")
        names |= _defined(included, depth - 1)
    return names


def kit_devices(corner: nets.Corner, chosen=()) -> Devices:
    """The corner's MOS section of the kit library, the kit's whole standard-cell
    netlist and the netlist of each chosen cell of our own."""
    own = [f".include {cell.netlist.resolve()}" for cell in dict.fromkeys(chosen) if cell.netlist]
    return Devices(f".lib {MOS_LIBRARY} {corner.mos}\n.temp {corner.temperature:g}",
                   "\n".join([f".include {Path(STDCELLS).name}", *own]))


def signoff_devices(header, netlist, provided, added) -> Devices:
    """signoff's corner header and cell netlist, which must define each cell of
    provided, with each cell of added that it lacks taken from the kit's
    standard-cell netlist. The header sets the temperature and every corner
    library itself."""
    header, netlist = Path(header), Path(netlist)
    for path, what in ((header, "corner header"), (netlist, "cell netlist")):
        if not path.is_file():
            raise LadderError(f"signoff's {what} {path} is not a file")
    defined = _defined(netlist)
    absent = [cell for cell in provided if cell.lower() not in defined]
    if absent:
        raise LadderError(f"signoff's cell netlist {netlist} does not define {', '.join(absent)}")
    kit_cells = [subcircuit(cell) for cell in dict.fromkeys(added) if cell.lower() not in defined]
    return Devices(f".include {header.resolve()}",
                   "\n".join([f".include {netlist.resolve()}", *kit_cells]))


def _kit_subcircuit(cell: str) -> tuple[Path, str, list[str]]:
    """The kit netlist's path, the cell's .subckt line and its ports."""
    path, text = _kit_netlist()
    match = re.search(rf"^\.subckt\s+{re.escape(cell)}\s+[^\n]*$", text, re.M | re.I)
    if not match:
        raise LadderError(f"{path}: no subcircuit {cell}")
    line = match[0].strip()
    return path, line, [pin for pin in line.split()[2:] if "=" not in pin]


def _subcircuit(cell: nets.Cell) -> tuple[Path, str, list[str]]:
    """The netlist's path, the cell's .subckt line and its ports. A cell of our
    own must have the ports of the kit's netlist of its Liberty cell, in order."""
    if not cell.netlist:
        return _kit_subcircuit(cell.cell)
    kit_path, _, kit_ports = _kit_subcircuit(cell.timed_as)
    try:
        own = cells.read_cell(cell.netlist, cell.cell)
        cells.check_ports(own, kit_ports, f"the kit's {cell.timed_as} in {kit_path}")
    except cells.CellError as reason:
        raise LadderError(str(reason)) from None
    return own.path, own.line, list(own.pins)


def cell_pins(cell: nets.Cell) -> list[str]:
    """The cell's pins in the order of its subcircuit, in its own netlist or the kit's standard-cell netlist."""
    return _subcircuit(cell)[2]


def pin_nodes(cell: nets.Cell, input_node, output_node, role) -> str:
    """The cell's pins in subcircuit order given as deck nodes, its supplies on vdd and 0.

    The deck connects the input, the output and both supplies, so a cell with
    a pin more, a pin less or a pin twice fails here, before any run, where it
    would otherwise leave a node floating inside the subcircuit.
    """
    nodes = {cell.input: input_node, cell.output: output_node, **POWER}
    path, line, pins = _subcircuit(cell)
    if Counter(pins) != Counter((cell.input, cell.output, *POWER)):
        raise LadderError(f"{path}: {line!r}: {role} {cell.cell} has pins {' '.join(pins)} against input "
                          f"{cell.input}, output {cell.output} and supplies {' '.join(POWER)}, each once")
    return " ".join(nodes[pin] for pin in pins)


def _liberty(corner: nets.Corner):
    try:
        return kit_file(corner.liberty)
    except StackError as reason:
        raise LadderError(str(reason)) from None


def edge_times(tau: float, slew_ns: float) -> dict:
    """Ramp, edge starts, stop time and time step (s) for a settling time tau and an input slew."""
    ramp = slew_ns * 1e-9 / RAMP_FRACTION
    edge = ramp + EDGE_TAUS * tau
    rise_start = ramp
    fall_start = rise_start + edge
    fall_close = fall_start + edge
    return {"ramp": ramp, "tau": tau, "rise_start": rise_start, "fall_start": fall_start,
            "fall_close": fall_close, "stop": fall_close + ramp, "step": min(ramp, tau) / STEPS_PER_EDGE}


def timing(ladder: nets.Ladder, slew_ns: float) -> dict:
    """Ramp, edge starts, time step and stop time (s) for the net at its corner."""
    net = ladder.net
    path = _liberty(ladder.corner)
    drive = liberty.drive_resistance(path, net.driver.timed_as)
    receiver = liberty.pin_capacitance(path, net.receiver.timed_as, net.receiver.input)
    tau = (drive * (ladder.capacitance + receiver)
           + ladder.resistance * (ladder.capacitance / 2 + receiver))
    return edge_times(tau, slew_ns)


def check_slew(name, slew_ns):
    if isinstance(slew_ns, bool) or not isinstance(slew_ns, (int, float)) or not slew_ns > 0:
        raise LadderError(f"net {name}: slew {slew_ns!r} ns is not a positive time")


def ramp_values(times: dict) -> dict:
    """The deck template's values of edge_times(), as text."""
    return {"rise_start": f"{times['rise_start']:.6e}",
            "rise_end":   f"{times['rise_start'] + times['ramp']:.6e}",
            "fall_start": f"{times['fall_start']:.6e}",
            "fall_end":   f"{times['fall_start'] + times['ramp']:.6e}",
            "fall_close": f"{times['fall_close']:.6e}",
            "stop":       f"{times['stop']:.6e}",
            "step":       f"{times['step']:.6e}"}


def far_end_deck(ladder: nets.Ladder, slew_ns: float, devices: Devices | None = None) -> str:
    """The far-end bench deck of the ladder's net at its corner and one input slew,
    with the kit's corner library and netlist unless devices are given."""
    check_slew(ladder.net.name, slew_ns)
    net, corner = ladder.net, ladder.corner
    devices = devices or kit_devices(corner, (net.driver, net.receiver))
    driver_pins = pin_nodes(net.driver, "in", "near", "driver")
    receiver_pins = pin_nodes(net.receiver, "far", "receiver_out", "receiver")
    times = timing(ladder, slew_ns)
    return fill_template(FAR_END, {
        "net":            net.name,
        "corner":         corner.name,
        "slew_ns":        f"{slew_ns:g}",
        "sections":       str(ladder.sections),
        "models":         devices.models,
        "cells":          devices.cells,
        "ladder":         fill(ladder).strip(),
        "vdd":            f"{corner.vdd:g}",
        "half":           f"{corner.vdd / 2:g}",
        **ramp_values(times),
        "driver":         net.driver.cell,
        "driver_pins":    driver_pins,
        "receiver":       net.receiver.cell,
        "receiver_input": net.receiver.input,
        "receiver_pins":  receiver_pins,
    })


def _settled(values, keys, vdd, deck, what):
    ends = [values[key] for key in keys]
    rails = [min(abs(value), abs(vdd - value)) for value in ends]
    if max(rails) > SETTLED * vdd or abs(ends[0] - ends[1]) < vdd / 2:
        raise LadderError(f"{deck}: {what} at {ends[0]:.4g} V and {ends[1]:.4g} V at the close of the edges; "
                          f"not settled within {SETTLED:.0%} of opposite rails")


def _positive(values, keys, deck):
    for key in keys:
        if not values[key] > 0:
            raise LadderError(f"{deck}: {key} = {values[key]:.4g} s is not a positive delay")


def far_end_delays(ladder: nets.Ladder, slew_ns: float, folder, name: str = "far_end",
                   devices: Devices | None = None) -> Delays:
    """Far-end and driver-output delays of both input edges from one ngspice run."""
    deck = Path(folder) / f"{name}.spice"
    values = ngspice.run(far_end_deck(ladder, slew_ns, devices), folder, name, expected=MEASUREMENTS)
    _settled(values, ("far_end_rise", "far_end_fall"), ladder.corner.vdd, deck, "far end")
    _positive(values, ("far_rise", "far_fall", "near_rise", "near_fall"), deck)
    return Delays(values["far_rise"], values["far_fall"], values["near_rise"], values["near_fall"])


# --- Lumped load ------------------------------------------------------------

def lumped_deck(driver: nets.Cell, label: str, corner: nets.Corner, load: float, slew_ns: float,
                devices: Devices | None = None) -> str:
    """The deck of a driver cell into one capacitor of load F, no wire and no
    receiver; label names the run in the deck and in errors."""
    check_slew(label, slew_ns)
    if isinstance(load, bool) or not isinstance(load, (int, float)) or not load > 0:
        raise LadderError(f"{label}: load {load!r} F is not a positive capacitance")
    devices = devices or kit_devices(corner, (driver,))
    drive = liberty.drive_resistance(_liberty(corner), driver.timed_as)
    times = edge_times(drive * load, slew_ns)
    return fill_template(LUMPED, {
        "label":       label,
        "corner":      corner.name,
        "slew_ns":     f"{slew_ns:g}",
        "load_ff":     f"{load / 1e-15:.6g}",
        "models":      devices.models,
        "cells":       devices.cells,
        "vdd":         f"{corner.vdd:g}",
        "half":        f"{corner.vdd / 2:g}",
        **ramp_values(times),
        "driver":      driver.cell,
        "driver_pins": pin_nodes(driver, "in", "near", "driver"),
        "load":        f"{load:.9e}",
    })


def lumped_delays(driver: nets.Cell, label: str, corner: nets.Corner, load: float, slew_ns: float, folder,
                  name: str = "lumped", devices: Devices | None = None) -> tuple[float, float]:
    """(rise, fall) delay (s) from input 50% to driver output 50% into the lumped load."""
    deck = Path(folder) / f"{name}.spice"
    values = ngspice.run(lumped_deck(driver, label, corner, load, slew_ns, devices), folder, name,
                         expected=LUMPED_MEASUREMENTS)
    _settled(values, ("near_end_rise", "near_end_fall"), corner.vdd, deck, "driver output")
    _positive(values, ("near_rise", "near_fall"), deck)
    return values["near_rise"], values["near_fall"]


# --- Convergence ------------------------------------------------------------

def converge(models: dict, net: nets.Net, corner: nets.Corner, slew_ns: float, folder,
             start: int = START, limit: float = LIMIT, doublings: int = DOUBLINGS,
             devices: Devices | None = None, measure=None) -> Convergence:
    """Double the sections from start until both edges' far-end delays move less than limit.

    measure(ladder, slew_ns, folder) gives the run's far_rise and far_fall,
    far_end_delays() with devices unless another driver's run is given.
    """
    for name, value, low in (("start", start, 1), ("doublings", doublings, 1)):
        if isinstance(value, bool) or not isinstance(value, int) or value < low:
            raise LadderError(f"net {net.name}: {name} = {value!r} is not a whole number of at least {low}")
    if isinstance(limit, bool) or not isinstance(limit, (int, float)) or not 0 < limit < 1:
        raise LadderError(f"net {net.name}: limit = {limit!r} is not a fraction between 0 and 1")

    steps = []
    sections = start
    for _ in range(doublings + 1):
        run = Path(folder) / f"{net.name}_{corner.name}_N{sections}"
        chosen = sample.ladder(models, net, corner, sections)
        if measure is None:
            delays = far_end_delays(chosen, slew_ns, run, devices=devices)
        else:
            delays = measure(chosen, slew_ns, run)
        if steps:
            before = steps[-1]
            step = Step(sections, delays.far_rise, delays.far_fall,
                        abs(delays.far_rise / before.far_rise - 1), abs(delays.far_fall / before.far_fall - 1))
        else:
            step = Step(sections, delays.far_rise, delays.far_fall, None, None)
        steps.append(step)
        if step.change_rise is not None and max(step.change_rise, step.change_fall) < limit:
            return Convergence(net.name, corner.name, slew_ns, sections, tuple(steps), delays)
        sections *= 2

    last = steps[-1]
    raise LadderError(f"net {net.name} at {corner.name}: far-end delay still changed by rise "
                      f"{last.change_rise:.3%}, fall {last.change_fall:.3%} from {last.sections // 2} to "
                      f"{last.sections} sections, after {doublings} doublings; the limit is {limit:.2%}")


def in_processes(function, calls, labels, workers: int, failure=LadderError) -> list:
    """function(*arguments) for each of calls, one process each up to workers, results in
    the order given; the first failure raises failure named by its label."""
    # Workers come from a fork server, as in the solver's pool
    context = multiprocessing.get_context("forkserver")
    context.set_forkserver_preload([function.__module__])
    results = []
    with ProcessPoolExecutor(max_workers=min(workers, len(calls)), mp_context=context) as executor:
        futures = [executor.submit(function, *arguments) for arguments in calls]
        for label, future in zip(labels, futures):
            try:
                results.append(future.result())
            except (ValueError, RuntimeError) as reason:
                raise failure(f"{label}: {type(reason).__name__}: {reason}") from None
    return results


def converge_all(models: dict, nets: list, corner: nets.Corner, slew_ns: float, folder,
                 workers: int | None = None, devices: Devices | None = None) -> list[Convergence]:
    """converge() for each net, one process per net, in the order given."""
    chosen = list(nets)
    workers = pool.worker_count(workers, LadderError)
    if not chosen:
        raise LadderError("no nets to converge")
    calls = [(models, net, corner, slew_ns, str(folder), START, LIMIT, DOUBLINGS, devices) for net in chosen]
    return in_processes(converge, calls, [f"net {net.name}" for net in chosen], workers)
