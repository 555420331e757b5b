# ---------------------------------------------------------------------------
# ogwire/timing/follower.py
# Emitter follower driving the sample nets in ngspice
# ---------------------------------------------------------------------------

import dataclasses
import functools
import math
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

from ogwire import nets
from ogwire.field import pool
from ogwire.kit import StackError, kit_file, process_spec
from ogwire.models import sample
from ogwire.timing import cells, ladder, ngspice, timed

SETTINGS = nets.DECKS / "follower.toml"
DECK     = nets.DECKS / "follower.spice"
STAGE    = nets.DECKS / "follower_stage.spice"

HBT_LIBRARY = "libs.tech/ngspice/models/cornerHBT.lib"
KIT_HBT     = "npn13G2"            # the kit's four-terminal subcircuit: c b e bn
HBT_DEVICE  = "qnpn13g2"           # its VBIC instance
HBT_MODEL   = "npn13g2_nx_vbic"    # and model
EMITTERS    = (1, 10)              # the model's valid emitter counts
PORTS       = ("OUT", "IN", "VCC", "VEE")

# signoff's hbt key of [[corner]] to the section of cornerHBT.lib
SIGNOFF_HBT = {"typ": "hbt_typ", "wcs": "hbt_wcs", "bcs": "hbt_bcs"}

SETTINGS_KEYS = ("cell", "netlist", "swing", "rail", "slews_ns", "nets", "frequency")
HAND_KEYS     = ("net", "slew_ns")

SETTLED    = 0.01      # of the swing: the far end's distance from its level at the close of each edge
EDGES      = ("rise", "fall")
WIRE_FLOOR = 40e-12    # s; 5% of it is the 2 ps floor of the wire-model figure

RUN_MEASUREMENTS = ("out_low", "out_high", "out_low_end", "far_rise", "far_fall", "near_rise", "near_fall",
                    "ic_peak", "vce_peak", "far_over", "far_under", "near_over", "near_under")
STAGE_MEASUREMENTS = ("gm", "beta", "collector", "base_resistance", "out_low", "input_capacitance")

_NUMBER = re.compile(r"^[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?$")
_LIBRARY_LINE = re.compile(r"^\s*\.lib\s+\S*cornerHBT\.lib\s+(\S+)\s*$", re.M | re.I)
_SECTION = re.compile(r"^\s*\.lib\s+(\S+)\s*$", re.M | re.I)


class FollowerError(ValueError):
    """A follower cell, setting or run that cannot give a result."""


@dataclass(frozen=True)
class Settings:
    cell:      str
    netlist:   Path
    swing:     float     # V, of the input, below the supply
    rail:      float     # V, the tail's return
    slews_ns:  tuple     # input slews, 20% to 80%
    nets:      tuple     # names of the sample nets that the follower drives
    frequency: float     # Hz, of the input-capacitance run
    hand_net:  str       # the hand calculation's point
    hand_slew: float     # ns


@dataclass(frozen=True)
class Stage:
    name:       str
    path:       Path
    line:       str      # the .subckt line
    transistor: str      # instance name of the npn13G2
    emitters:   int      # Nx of the npn13G2
    tail:       float    # A


@dataclass(frozen=True)
class Bias:
    gm:                float    # S, at the low input
    beta:              float
    collector:         float    # A
    base_resistance:   float    # Ω, rbx + rbi of the corner's model card
    out_low:           float    # V
    input_capacitance: float    # F, at mid swing

    @property
    def output_resistance(self) -> float:
        """Ω, 1/gm plus the base resistance over β + 1."""
        return 1 / self.gm + self.base_resistance / (self.beta + 1)


@dataclass(frozen=True)
class Run:
    far_rise:   float    # s, input 50% to far end 50%, by input edge
    far_fall:   float
    near_rise:  float    # s, input 50% to driver output 50%
    near_fall:  float
    ic_peak:    float    # A
    vce_peak:   float    # V
    ringing:    float    # of the output swing, the greatest excursion past a settled level
    out_low:    float    # V
    out_high:   float    # V


@dataclass(frozen=True)
class Simulation:
    net:         str
    corner:      str
    slew_ns:     float
    convergence: ladder.Convergence    # model ladder; its delays are the Run of the converged count
    solver:      Run                   # solver-capacitance ladder at the converged count
    capacitance: float                 # F, model wire C
    solver_c:    float                 # F, solver wire C
    resistance:  float                 # Ω, wire R at the corner


# --- Settings and cell ------------------------------------------------------

def _number(value, what, where, low=None):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise FollowerError(f"{where}: {what} = {value!r} is not a number")
    if low is not None and not value > low:
        raise FollowerError(f"{where}: {what} = {value!r} is not above {low:g}")
    return float(value)


def read_settings(path=SETTINGS) -> Settings:
    """The follower's cell, levels, slews, nets and hand-calculation point."""
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text(encoding="utf-8"))
    except FileNotFoundError:
        raise FollowerError(f"{path}: not found") from None
    except (UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise FollowerError(f"{path}: not TOML ({error})") from None
    if sorted(data) != ["follower", "hand"] or not all(isinstance(data[key], dict) for key in data):
        raise FollowerError(f"{path}: holds a [follower] and a [hand] table and nothing else")
    for table, keys in (("follower", SETTINGS_KEYS), ("hand", HAND_KEYS)):
        missing = [key for key in keys if key not in data[table]]
        unknown = sorted(set(data[table]) - set(keys))
        if missing or unknown:
            raise FollowerError(f"{path}: [{table}] " + "; ".join(
                part for part in (missing and f"{', '.join(missing)} missing",
                                  unknown and f"unknown key {', '.join(unknown)}") if part))
    entry, hand = data["follower"], data["hand"]
    where = f"{path}: [follower]"

    names = {}
    for key in ("cell", "netlist"):
        value = entry[key]
        if not isinstance(value, str) or not value.strip():
            raise FollowerError(f"{where}: {key} = {value!r} is not a name")
        names[key] = value
    value = entry["nets"]
    if not isinstance(value, list) or not value or not all(isinstance(item, str) and item.strip() for item in value):
        raise FollowerError(f"{where}: nets = {value!r} is not a list of net names")
    names["nets"] = value
    if len(set(names["nets"])) != len(names["nets"]):
        raise FollowerError(f"{where}: nets = {names['nets']!r} names a net more than once")
    netlist = nets.DECKS / names["netlist"]
    if not netlist.is_file():
        raise FollowerError(f"{where}: netlist {netlist} is not a file")

    slews = entry["slews_ns"]
    if not isinstance(slews, list) or not slews:
        raise FollowerError(f"{where}: slews_ns = {slews!r} is not a list of slews")
    slews = tuple(_number(slew, "slews_ns entry", where, low=0) for slew in slews)
    if len(set(slews)) != len(slews):
        raise FollowerError(f"{where}: slews_ns = {list(slews)!r} names a slew more than once")
    swing = _number(entry["swing"], "swing", where, low=0)
    rail = _number(entry["rail"], "rail", where)
    if rail >= 0:
        raise FollowerError(f"{where}: rail = {rail:g} V is not a negative rail")
    frequency = _number(entry["frequency"], "frequency", where, low=0)

    hand_where = f"{path}: [hand]"
    hand_net = hand["net"]
    if hand_net not in names["nets"]:
        raise FollowerError(f"{hand_where}: net {hand_net!r} is not one of the follower's nets")
    hand_slew = _number(hand["slew_ns"], "slew_ns", hand_where, low=0)
    if hand_slew not in slews:
        raise FollowerError(f"{hand_where}: slew_ns = {hand_slew:g} is not one of the follower's slews")
    return Settings(names["cell"], netlist, swing, rail, slews, tuple(names["nets"]), frequency, hand_net,
                    hand_slew)


def _lines(path: Path) -> list[str]:
    try:
        return cells.netlist_lines(path)
    except cells.CellError as reason:
        raise FollowerError(str(reason)) from None


def _defining(path: Path, name: str, depth: int = ladder.INCLUDES) -> Path | None:
    """The file that defines subcircuit name, path itself or one it includes."""
    lines = _lines(path)
    if any(line.lower().startswith(".subckt") and line.split()[1:2] == [name] for line in lines):
        return path
    for line in lines:
        fields = line.split(None, 1)
        if fields[0].lower() != ".include" or len(fields) < 2:
            continue
        included = Path(fields[1].strip().strip("'\""))
        included = included if included.is_absolute() else path.parent / included
        if depth < 1:
            raise FollowerError(f"{path}: .include nested deeper than {ladder.INCLUDES}")
        if not included.is_file():
            raise FollowerError(f"{path}: included {included} is not a file")
        found = _defining(included, name, depth - 1)
        if found is not None:
            return found
    return None


def _parameters(fields, where) -> dict:
    values = {}
    for item in fields:
        name, _, value = item.partition("=")
        if not value:
            raise FollowerError(f"{where}: {item!r} is not a name=value parameter")
        values[name.lower()] = value
    return values


def read_stage(path, name: str) -> Stage:
    """The follower subcircuit name, in the netlist at path or a file it
    includes: ports OUT IN VCC VEE, one npn13G2 of nx emitters and one tail
    current source, each in its place."""
    path = Path(path)
    found = _defining(path, name)
    if found is None:
        raise FollowerError(f"{path}: no subcircuit {name}")
    lines = _lines(found)
    start = next(index for index, line in enumerate(lines)
                 if line.lower().startswith(".subckt") and line.split()[1:2] == [name])
    closing = next((index for index in range(start + 1, len(lines)) if lines[index].lower().startswith(".ends")),
                   None)
    if closing is None:
        raise FollowerError(f"{found}: subcircuit {name} has no .ends")
    opening = lines[start]
    fields = opening.split()[2:]
    ports = tuple(field for field in fields if "=" not in field)
    where = f"{found}: {opening!r}"
    if ports != PORTS:
        raise FollowerError(f"{where}: ports {' '.join(ports) or 'none'}; the follower has {' '.join(PORTS)}, "
                            "each once and in that order")
    parameters = _parameters([field for field in fields if "=" in field], where)
    if sorted(parameters) != ["nx", "tail"]:
        raise FollowerError(f"{where}: parameters {', '.join(sorted(parameters)) or 'none'}; the follower "
                            "takes nx and tail")
    for key, value in parameters.items():
        if not _NUMBER.match(value):
            raise FollowerError(f"{where}: {key}={value} is not a plain number")
    emitters, tail = float(parameters["nx"]), float(parameters["tail"])
    if emitters != int(emitters) or not EMITTERS[0] <= emitters <= EMITTERS[1]:
        raise FollowerError(f"{where}: nx={parameters['nx']} is not a whole count of {EMITTERS[0]} to "
                            f"{EMITTERS[1]} emitters, the model's valid range")
    if not tail > 0:
        raise FollowerError(f"{where}: tail={parameters['tail']} is not a positive current")

    transistors, sources = [], []
    for line in lines[start + 1:closing]:
        parts = line.split()
        kind = parts[0][0].upper()
        if kind == "X" and len(parts) >= 6 and parts[5] == KIT_HBT:
            transistors.append(parts)
        elif kind == "I":
            sources.append(parts)
        else:
            raise FollowerError(f"{found}: subcircuit {name}: {line!r} is neither the {KIT_HBT} nor the tail")
    if len(transistors) != 1 or len(sources) != 1:
        raise FollowerError(f"{found}: subcircuit {name} has {len(transistors)} {KIT_HBT} and {len(sources)} "
                            "current sources, not one of each")
    transistor, source = transistors[0], sources[0]
    if transistor[1:5] != ["VCC", "IN", "OUT", "VEE"]:
        raise FollowerError(f"{found}: {' '.join(transistor)!r}: collector, base, emitter and substrate must be "
                            "VCC IN OUT VEE")
    device = _parameters(transistor[6:], f"{found}: {transistor[0]}")
    if device != {"nx": "{nx}"}:
        raise FollowerError(f"{found}: {' '.join(transistor)!r}: the {KIT_HBT} takes Nx={{nx}} and nothing "
                            "else; repeat the instance for more")
    if source[1:] != ["OUT", "VEE", "{tail}"]:
        raise FollowerError(f"{found}: {' '.join(source)!r}: the tail runs from OUT to VEE at {{tail}}")
    return Stage(name, found, opening, transistor[0], int(emitters), tail)


# --- Limits of the process specification ------------------------------------

def device_limits(path=None) -> dict:
    """NPN13G2_BVCEO (V, its minimum) and NPN13G2_ICMAX (A per emitter) of
    the SG13G2 Process Specification, section 3.1, with the emitter area (µm) of each."""
    try:
        rows = process_spec.read_process_spec(path or process_spec.default_process_spec())["3.1"]
    except StackError as reason:
        raise FollowerError(str(reason)) from None
    bvceo, icmax = rows["NPN13G2_BVCEO"], rows["NPN13G2_ICMAX"]
    if bvceo["emitter_um"] != icmax["emitter_um"]:
        raise FollowerError(f"section 3.1 gives BVCEO for an emitter of {bvceo['emitter_um']} µm and ICMAX for "
                            f"one of {icmax['emitter_um']} µm")
    return {"bvceo": bvceo["min"]["value"], "icmax": icmax["max"]["value"] * 1e-3,
            "emitter_um": tuple(icmax["emitter_um"])}


# --- Devices ----------------------------------------------------------------

def hbt_sections(path=None) -> list[str]:
    """The section names of the kit's cornerHBT.lib, in lower case."""
    try:
        path = Path(path) if path else kit_file(HBT_LIBRARY)
        text = path.read_text(encoding="utf-8", errors="replace")
    except (StackError, OSError) as reason:
        raise FollowerError(f"HBT corner library: {reason}") from None
    return [name.lower() for name in _SECTION.findall(text)]


def check_corner(corner: nets.Corner, library=None) -> None:
    """The corner's HBT section is one of the kit's cornerHBT.lib."""
    sections = hbt_sections(library)
    if corner.hbt.lower() not in sections:
        raise FollowerError(f"corner {corner.name}: HBT section {corner.hbt} is not in the kit's cornerHBT.lib; "
                            f"its sections are {', '.join(sections)}")


def kit_devices(corner: nets.Corner, settings: Settings) -> ladder.Devices:
    """The corner's section of the kit's HBT library and the follower's netlist."""
    check_corner(corner)
    return ladder.Devices(f".lib {Path(HBT_LIBRARY).name} {corner.hbt}\n.temp {corner.temperature:g}",
                          f".include {settings.netlist.resolve()}")


def signoff_devices(header, netlist, corner: nets.Corner, hbt: str, cell: str) -> ladder.Devices:
    """signoff's corner header, which must load the corner's HBT section, and
    its cell netlist, which must define the follower."""
    header, netlist = Path(header), Path(netlist)
    for path, what in ((header, "corner header"), (netlist, "cell netlist")):
        if not path.is_file():
            raise FollowerError(f"signoff's {what} {path} is not a file")
    expected = SIGNOFF_HBT.get(hbt)
    if expected != corner.hbt:
        raise FollowerError(f"signoff's HBT corner {hbt!r} at {corner.name} is section {expected or 'none'}; "
                            f"{nets.CORNERS.name} gives {corner.hbt}")
    loaded = [name.lower() for name in _LIBRARY_LINE.findall(header.read_text(encoding="utf-8"))]
    if loaded != [corner.hbt]:
        raise FollowerError(f"signoff's corner header {header} loads HBT sections {', '.join(loaded) or 'none'}, "
                            f"not {corner.hbt} alone")
    read_stage(netlist, cell)
    return ladder.Devices(f".include {header.resolve()}", f".include {netlist.resolve()}")


# --- Like stage -------------------------------------------------------------

def _levels(corner: nets.Corner, settings: Settings) -> dict:
    high = corner.vdd
    low = high - settings.swing
    return {"vdd": f"{corner.vdd:g}", "rail": f"{settings.rail:g}", "high": f"{high:.6g}", "low": f"{low:.6g}",
            "half": f"{(high + low) / 2:.6g}"}


def _instance_parameters(emitters: int | None) -> str:
    return "" if emitters is None else f" nx={emitters}"


def stage_deck(stage: Stage, corner: nets.Corner, settings: Settings, devices: ladder.Devices,
               emitters: int | None = None) -> str:
    device = f"@q.xstage.{stage.transistor.lower()}.{HBT_DEVICE}"
    model = f"@xstage.{stage.transistor.lower()}:{HBT_MODEL}"
    return ladder.fill_template(STAGE, {
        "driver":            stage.name,
        "driver_parameters": _instance_parameters(emitters),
        "corner":            corner.name,
        "models":            devices.models,
        "cells":             devices.cells,
        "frequency":         f"{settings.frequency:g}",
        "device":            device,
        "model":             model,
        **_levels(corner, settings),
    })


def bias(stage: Stage, corner: nets.Corner, settings: Settings, devices: ladder.Devices, folder,
         emitters: int | None = None) -> Bias:
    """The like stage's operating point at the low input and its input capacitance at mid swing."""
    deck = Path(folder) / "stage.spice"
    values = ngspice.run(stage_deck(stage, corner, settings, devices, emitters), folder, "stage",
                         expected=STAGE_MEASUREMENTS)
    for key in ("gm", "beta", "collector", "base_resistance", "input_capacitance"):
        if not values[key] > 0:
            raise FollowerError(f"{deck}: {key} = {values[key]:.4g} is not above zero")
    return Bias(**values)


# --- Far-end run ------------------------------------------------------------

def _tau(resistance: float, capacitance: float, load: float, stage: Stage, settings: Settings) -> float:
    """The tail's slew time over the whole load, and the wire's own delay."""
    return (capacitance + load) * settings.swing / stage.tail + resistance * (capacitance / 2 + load)


def far_end_deck(chosen: nets.Ladder, slew_ns: float, stage: Stage, settings: Settings, load: float,
                 devices: ladder.Devices, emitters: int | None = None) -> str:
    """The follower's far-end deck of the ladder at its corner and one input slew,
    ending in a capacitor of load F."""
    ladder.check_slew(chosen.net.name, slew_ns)
    if isinstance(load, bool) or not isinstance(load, (int, float)) or not load > 0:
        raise FollowerError(f"net {chosen.net.name}: load {load!r} F is not a positive capacitance")
    times = ladder.edge_times(_tau(chosen.resistance, chosen.capacitance, load, stage, settings), slew_ns)
    return ladder.fill_template(DECK, {
        "net":               chosen.net.name,
        "corner":            chosen.corner.name,
        "slew_ns":           f"{slew_ns:g}",
        "sections":          str(chosen.sections),
        "models":            devices.models,
        "cells":             devices.cells,
        "ladder":            ladder.fill(chosen).strip(),
        "driver":            stage.name,
        "driver_parameters": _instance_parameters(emitters),
        "load":              f"{load:.9e}",
        **_levels(chosen.corner, settings),
        **ladder.ramp_values(times),
    })


def read_run(values: dict, swing: float, deck) -> Run:
    """A far-end run's figures from its measurements; an unsettled output fails."""
    low, high, low_end = values["out_low"], values["out_high"], values["out_low_end"]
    out_swing = high - low
    if not abs(out_swing / swing - 1) <= SETTLED or not abs(low_end - low) <= SETTLED * swing:
        raise FollowerError(f"{deck}: far end at {low:.4g} V, {high:.4g} V and {low_end:.4g} V at the start and "
                            f"the close of each edge; not settled within {SETTLED:.0%} of the input swing of "
                            f"{swing:g} V")
    for key in ("far_rise", "far_fall", "near_rise", "near_fall", "ic_peak", "vce_peak"):
        if not values[key] > 0:
            raise FollowerError(f"{deck}: {key} = {values[key]:.4g} is not above zero")
    excursions = (values["far_over"] - high, low_end - values["far_under"],
                  values["near_over"] - high, low_end - values["near_under"])
    return Run(values["far_rise"], values["far_fall"], values["near_rise"], values["near_fall"],
               values["ic_peak"], values["vce_peak"], max(excursions) / out_swing, low, high)


def far_end(chosen: nets.Ladder, slew_ns: float, folder, stage: Stage, settings: Settings, load: float,
            devices: ladder.Devices, emitters: int | None = None, name: str = "far_end") -> Run:
    """One run of the follower into the ladder."""
    deck = Path(folder) / f"{name}.spice"
    values = ngspice.run(far_end_deck(chosen, slew_ns, stage, settings, load, devices, emitters), folder, name,
                         expected=RUN_MEASUREMENTS)
    return read_run(values, settings.swing, deck)


# --- Nets -------------------------------------------------------------------

def run_folder(folder, net: nets.Net, corner: nets.Corner, slew_ns: float) -> Path:
    return Path(folder) / f"{net.name}_{corner.name}_s{slew_ns:g}".replace(".", "p")


def simulate(models: dict, net: nets.Net, corner: nets.Corner, slew_ns: float, solver_c: float, folder,
             stage: Stage, settings: Settings, load: float, devices: ladder.Devices) -> Simulation:
    """The model ladder to convergence and the solver ladder at that count, at one slew."""
    run = run_folder(folder, net, corner, slew_ns)
    measure = functools.partial(far_end, stage=stage, settings=settings, load=load, devices=devices)
    convergence = ladder.converge(models, net, corner, slew_ns, run, measure=measure)
    model_ladder = sample.ladder(models, net, corner, convergence.sections)
    solver_ladder = dataclasses.replace(model_ladder, capacitance=solver_c)
    solver = far_end(solver_ladder, slew_ns, run / "solver", stage, settings, load, devices)
    return Simulation(net.name, corner.name, slew_ns, convergence, solver, model_ladder.capacitance, solver_c,
                      model_ladder.resistance)


def simulate_all(models: dict, chosen: list, corner: nets.Corner, settings: Settings, solver_c: dict, folder,
                 stage: Stage, load: float, devices: ladder.Devices, workers: int | None = None) -> list:
    """simulate() for each net and slew, one process per pair, in the order given."""
    workers = pool.worker_count(workers, FollowerError)
    jobs = [(net, slew) for net in chosen for slew in settings.slews_ns]
    if not jobs:
        raise FollowerError("no net to time")
    calls = [(models, net, corner, slew, solver_c[net.name], str(folder), stage, settings, load, devices)
             for net, slew in jobs]
    labels = [f"net {net.name} driven by {stage.name} at {corner.name}, slew {slew:g} ns" for net, slew in jobs]
    return ladder.in_processes(simulate, calls, labels, workers, FollowerError)


def follower_nets(settings: Settings, sample_nets: list) -> list:
    """The sample nets of the follower, one per line of metal, in its order."""
    by_name = {net.name: net for net in nets.wires(sample_nets)}
    unknown = [name for name in settings.nets if name not in by_name]
    if unknown:
        raise FollowerError(f"follower nets {', '.join(unknown)} are not sample nets of {nets.NETS.name}")
    return [by_name[name] for name in settings.nets]


# --- Paths ------------------------------------------------------------------

@dataclass(frozen=True)
class Timing:
    net:         str
    corner:      str
    slew_ns:     float
    edge:        str      # of the input and of the output, since the follower does not invert
    sections:    int
    convergence: float    # last change of this edge's far-end delay, as a fraction
    path:        float    # s, input 50% to far end 50%, model ladder
    near:        float    # s, input 50% to driver output 50%
    solver_path: float    # s, as path with the solver's C
    ic_peak:     float    # A, over the run of both edges
    vce_peak:    float    # V
    ringing:     float    # of the output swing

    @property
    def wire_model_error(self) -> float:
        """Model ladder against solver ladder, over the greater of the delay and the floor."""
        return (self.path - self.solver_path) / max(self.solver_path, WIRE_FLOOR)


def timings(simulations: list) -> list[Timing]:
    """One Timing per simulation and edge, in the order given."""
    chosen = []
    for simulation in simulations:
        run, steps = simulation.convergence.delays, simulation.convergence.steps
        for edge in EDGES:
            chosen.append(Timing(simulation.net, simulation.corner, simulation.slew_ns, edge,
                                 simulation.convergence.sections, getattr(steps[-1], f"change_{edge}"),
                                 getattr(run, f"far_{edge}"), getattr(run, f"near_{edge}"),
                                 getattr(simulation.solver, f"far_{edge}"), run.ic_peak, run.vce_peak, run.ringing))
    return chosen


def worst(chosen: list, figure) -> tuple:
    """The timing with the greatest |figure(timing)|, and that value; the first of equals."""
    return timed.worst(chosen, figure, FollowerError)


# --- Hand calculation -------------------------------------------------------

@dataclass(frozen=True)
class Hand:
    net:         str
    slew_ns:     float
    output_resistance: float    # Ω, 1/gm + rb/(β + 1) at the low input
    capacitance: float          # F, wire C and the like stage's input
    wire:        float          # s, the wire's own Elmore delay R (C/2 + Cload)
    rise:        float          # s, hand-calculated path delay
    fall:        float
    simulated_rise: float       # s, ngspice path with the model ladder
    simulated_fall: float

    @property
    def rise_error(self) -> float:
        return self.simulated_rise / self.rise - 1

    @property
    def fall_error(self) -> float:
        return self.simulated_fall / self.fall - 1


def ramp_delay(tau: float, ramp: float) -> float:
    """From a linear ramp's 50% to the 50% of one pole of time constant tau
    that it drives, for a ramp of 0% to 100% in ramp (s)."""
    if not (tau > 0 and ramp > 0):
        raise FollowerError(f"ramp delay of tau {tau!r} s and ramp {ramp!r} s: both must be above zero")
    at_ramp_end = 1 - tau / ramp * (1 - math.exp(-ramp / tau))
    if at_ramp_end >= 0.5:
        # The output crosses 50% during the ramp; solve t - tau (1 - exp(-t/tau)) = ramp/2
        low, high = 0.0, ramp
        for _ in range(200):
            middle = (low + high) / 2
            if middle - tau * (1 - math.exp(-middle / tau)) < ramp / 2:
                low = middle
            else:
                high = middle
        return (low + high) / 2 - ramp / 2
    return ramp + tau * math.log((1 - at_ramp_end) / 0.5) - ramp / 2


def hand(simulation: Simulation, bias_point: Bias, stage: Stage, settings: Settings) -> Hand:
    """Both edges of one path by hand. The rising edge is one pole, the output
    resistance at the low input's operating point times the whole C, driven
    by the ramp. The falling edge is the tail current discharging the whole C
    by half the swing from the start of the ramp. The wire's Elmore delay adds
    to each."""
    load = bias_point.input_capacitance
    total = simulation.capacitance + load
    resistance = bias_point.output_resistance
    wire = simulation.resistance * (simulation.capacitance / 2 + load)
    ramp = simulation.slew_ns * 1e-9 / ladder.RAMP_FRACTION
    slewing = total * settings.swing / stage.tail
    if not slewing > ramp:
        raise FollowerError(f"net {simulation.net} at {simulation.slew_ns:g} ns: the tail discharges the net "
                            f"by the swing in {slewing * 1e12:.1f} ps, faster than the ramp falls in "
                            f"{ramp * 1e12:.1f} ps, so the falling edge is not slew-limited there")
    rise = ramp_delay(resistance * total, ramp) + wire
    fall = slewing / 2 - ramp / 2 + wire
    run = simulation.convergence.delays
    return Hand(simulation.net, simulation.slew_ns, resistance, total, wire, rise, fall, run.far_rise, run.far_fall)


# --- Corner -----------------------------------------------------------------

@dataclass(frozen=True)
class Corner:
    corner:      str
    stage:       Stage
    bias:        Bias
    simulations: tuple
    timings:     tuple
    hand:        Hand | None    # None where the hand calculation's net is not timed


def check_inputs(settings: Settings, stage: Stage, corner: nets.Corner, chosen: list) -> None:
    """Every input of timing the chosen nets at the corner, before any run."""
    if not chosen:
        raise FollowerError(f"no follower net to time at {corner.name}")
    check_corner(corner)
    if stage.name != settings.cell:
        raise FollowerError(f"stage {stage.name} is not the follower {settings.cell} of {SETTINGS.name}")


def time_corner(models: dict, chosen: list, corner: nets.Corner, settings: Settings, stage: Stage,
                solver_c: dict, devices: ladder.Devices, folder, workers: int | None = None) -> Corner:
    """The like stage's bias, then every chosen net at each slew, and the hand calculation."""
    check_inputs(settings, stage, corner, chosen)
    folder = Path(folder)
    bias_point = bias(stage, corner, settings, devices, folder / "stage")
    simulations = simulate_all(models, chosen, corner, settings, solver_c, folder, stage,
                               bias_point.input_capacitance, devices, workers)
    # Each run must rest where the like stage rests, since both start from the same input
    for simulation in simulations:
        for label, run in (("model", simulation.convergence.delays), ("solver", simulation.solver)):
            if not abs(run.out_low - bias_point.out_low) <= SETTLED * settings.swing:
                raise FollowerError(f"net {simulation.net} at {corner.name}, {simulation.slew_ns:g} ns, {label} "
                                    f"ladder: output low {run.out_low:.5g} V against the like stage's "
                                    f"{bias_point.out_low:.5g} V")
    # A hand calculation's net on a layer that is not written leaves its rows without a figure
    point = hand_point(simulations, settings)
    return Corner(corner.name, stage, bias_point, tuple(simulations), tuple(timings(simulations)),
                  None if point is None else hand(point, bias_point, stage, settings))


def hand_point(simulations, settings: Settings) -> Simulation | None:
    """The simulation of the hand calculation's net and slew, or None where that net was not timed."""
    return next((simulation for simulation in simulations
                 if simulation.net == settings.hand_net and simulation.slew_ns == settings.hand_slew), None)


def sizing(models: dict, net: nets.Net, corner: nets.Corner, settings: Settings, stage: Stage, sections: int,
           devices: ladder.Devices, folder) -> list:
    """(emitters, peak collector current A) of the hand calculation's path for
    each emitter count up to the stage's, each driving a like stage of its size."""
    results = []
    for emitters in range(EMITTERS[0], stage.emitters + 1):
        run = Path(folder) / f"nx{emitters}"
        load = bias(stage, corner, settings, devices, run / "stage", emitters).input_capacitance
        chosen = sample.ladder(models, net, corner, sections)
        result = far_end(chosen, settings.hand_slew, run, stage, settings, load, devices, emitters)
        results.append((emitters, result.ic_peak))
    return results


# --- Figures ----------------------------------------------------------------

def figures(result: Corner | None, settings: Settings) -> dict:
    """Bench figures of one corner: the worst wire-model error, convergence,
    peaks and ringing, the hand calculation's differences, and the paths and
    nets timed."""
    values = {}
    if result is not None:
        chosen = list(result.timings)
        values["wire_model_worst_pct"]         = 100 * abs(worst(chosen, lambda t: t.wire_model_error)[1])
        values["ladder_convergence_worst_pct"] = 100 * abs(worst(chosen, lambda t: t.convergence)[1])
        values["ic_peak_per_emitter_worst_ma"] = 1e3 * worst(chosen, lambda t: t.ic_peak)[1] / result.stage.emitters
        values["vce_peak_worst_v"]             = worst(chosen, lambda t: t.vce_peak)[1]
        values["ringing_worst_pct"]            = 100 * worst(chosen, lambda t: t.ringing)[1]
        if result.hand is not None:
            values["hand_rise_pct"] = 100 * abs(result.hand.rise_error)
            values["hand_fall_pct"] = 100 * abs(result.hand.fall_error)
    timed = {timing.net for timing in result.timings} if result is not None else set()
    values["paths"] = len(result.timings) if result is not None else 0
    values["timed_nets"] = len(timed)
    for name in settings.nets:
        values[f"timed_{name}"] = int(name in timed)
    return values
