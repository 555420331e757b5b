# ---------------------------------------------------------------------------
# ogwire/timing/timed.py
# Timed sample nets: ngspice paths against OpenSTA
# ---------------------------------------------------------------------------

import dataclasses
import math
from dataclasses import dataclass
from pathlib import Path

from ogwire import nets
from ogwire.field import pool
from ogwire.kit import StackError, kit_file
from ogwire.models import sample, spef
from ogwire.timing import ladder, liberty, opensta

SLEW_POSITIONS = (2, 4)    # entries of the driver's index_1, counted from 1
EDGES          = ("rise", "fall")

# Output edge given by each input edge, by the arc's timing_sense
OUTPUT_EDGE = {
    "positive_unate": {"rise": "rise", "fall": "fall"},
    "negative_unate": {"rise": "fall", "fall": "rise"},
}
WIRE_FLOOR     = 40e-12    # s; 5% of it is the 2 ps floor of the wire-model and net-arc figures
SPEF_TOLERANCE = 1e-6      # relative, SPEF totals against the ladder of the same corner


class TimedError(ValueError):
    """A timed net that cannot give a path delay on both sides."""


@dataclass(frozen=True)
class Simulation:
    net:         str
    corner:      str
    slew_ns:     float
    convergence: ladder.Convergence    # model ladder, doubled from 20 sections
    solver:      ladder.Delays         # solver-capacitance ladder at the converged count
    solver_c:    float                 # F, total
    load:        float                 # F, wire C and receiver pin, lumped
    lumped:      tuple                 # (rise, fall) s by input edge, driver into the lumped load
    kit_cell:    ladder.Delays | None  # model ladder at the converged count, driven by the kit's
                                       # netlist of the Liberty cell that times a driver of our own


@dataclass(frozen=True)
class Timing:
    net:            str
    corner:         str
    slew_ns:        float
    edge:           str      # at the driver output and the receiver pin; the input's for a non-inverting driver
    calculator:     str      # OpenSTA's delay calculator of the sta_ figures
    sections:       int
    convergence:    float    # last change of this edge's far-end delay, as a fraction
    ngspice_path:   float    # s, input 50% to receiver pin 50%, model ladder
    ngspice_net:    float    # s, driver output 50% to receiver pin 50%
    solver_path:    float    # s, as ngspice_path with the solver's C
    ngspice_lumped: float    # s, input 50% to driver output 50% into the lumped load
    sta_path:       float    # s, arrival at the receiver pin
    sta_net:        float    # s, net arc
    sta_lumped:     float    # s, cell arc into the lumped load
    sta_messages:   int      # warning and error lines of both OpenSTA runs at this slew and calculator
    kit_path:       float | None = None    # s, as ngspice_path with the kit's netlist of the Liberty cell
    load:           float | None = None    # F, the lumped load: wire C and the receiver's pin capacitance

    @property
    def path_error(self) -> float:
        return self.sta_path / self.ngspice_path - 1

    @property
    def net_error(self) -> float:
        """Net arc against ngspice, over the greater of the delay and the floor."""
        return (self.sta_net - self.ngspice_net) / max(self.ngspice_net, WIRE_FLOOR)

    @property
    def path_error_less_cell(self) -> float:
        """Path error with the Liberty's lumped cell-delay error taken out of OpenSTA's path."""
        cell_error = self.sta_lumped - self.ngspice_lumped
        return (self.sta_path - cell_error) / self.ngspice_path - 1

    @property
    def lumped_error(self) -> float:
        return self.sta_lumped / self.ngspice_lumped - 1

    @property
    def wire_model_error(self) -> float:
        """Model ladder against solver ladder, over the greater of the delay and the floor."""
        return (self.ngspice_path - self.solver_path) / max(self.solver_path, WIRE_FLOOR)

    @property
    def kit_cell_error(self) -> float:
        """The driver of our own against the kit's netlist of its Liberty cell, path against path."""
        if self.kit_path is None:
            raise TimedError(f"{self.net} {self.corner} {self.slew_ns:g} ns {self.edge}: no kit-cell run")
        return self.ngspice_path / self.kit_path - 1


# --- Slews ------------------------------------------------------------------

def slews(corner: nets.Corner, cell: str) -> tuple[float, ...]:
    """The driver's input slews (ns) of the corner's Liberty at SLEW_POSITIONS."""
    return tuple(liberty.slews(_liberty(corner), cell, list(SLEW_POSITIONS)))


def output_edges(corner: nets.Corner, driver: nets.Cell) -> dict:
    """Input edge to the driver's output edge, by its Liberty arc's timing_sense."""
    sense = liberty.timing_sense(_liberty(corner), driver.timed_as, driver.input, driver.output)
    if sense not in OUTPUT_EDGE:
        raise TimedError(f"cell {driver.timed_as} arc {driver.input} to {driver.output} is {sense}; only "
                         f"{' and '.join(OUTPUT_EDGE)} arcs have one output edge per input edge")
    return OUTPUT_EDGE[sense]


def kit_cell(driver: nets.Cell) -> nets.Cell | None:
    """The kit's netlist of the Liberty cell that times a driver of our own, with
    the same pins; None for a kit cell, which is its own reference."""
    if driver.netlist is None:
        return None
    return nets.Cell(driver.timed_as, driver.input, driver.output)


def _liberty(corner):
    try:
        return kit_file(corner.liberty)
    except StackError as reason:
        raise TimedError(str(reason)) from None


def slew_tag(slew_ns: float) -> str:
    return f"s{slew_ns:g}".replace(".", "p")


# --- ngspice ----------------------------------------------------------------

def simulate(models: dict, net: nets.Net, corner: nets.Corner, slew_ns: float, solver_c: float, folder,
             devices: ladder.Devices | None = None) -> Simulation:
    """Model ladder to convergence, the solver ladder at that count, the lumped load
    and, for a driver of our own, the kit cell's run on the model ladder, at one slew."""
    run = run_folder(folder, net, corner, slew_ns)
    convergence = ladder.converge(models, net, corner, slew_ns, run, devices=devices)

    model_ladder = sample.ladder(models, net, corner, convergence.sections)
    solver_ladder = dataclasses.replace(model_ladder, capacitance=solver_c)
    solver = ladder.far_end_delays(solver_ladder, slew_ns, run / "solver", devices=devices)

    receiver = liberty.pin_capacitance(_liberty(corner), net.receiver.timed_as, net.receiver.input)
    load = model_ladder.capacitance + receiver
    lumped = ladder.lumped_delays(net.driver, f"net {net.name}", corner, load, slew_ns, run / "lumped",
                                  devices=devices)

    reference = None
    kit = kit_cell(net.driver)
    if kit is not None:
        kit_ladder = dataclasses.replace(model_ladder, net=dataclasses.replace(net, driver=kit))
        reference = ladder.far_end_delays(kit_ladder, slew_ns, run / "kit_cell", devices=devices)
    return Simulation(net.name, corner.name, slew_ns, convergence, solver, solver_c, load, lumped, reference)


def run_folder(folder, net: nets.Net, corner: nets.Corner, slew_ns: float) -> Path:
    """folder/DRIVER/NET_CORNER_SLEW, the runs of one net, driver and slew."""
    return Path(folder) / net.driver.cell / f"{net.name}_{corner.name}_{slew_tag(slew_ns)}"


def simulate_all(models: dict, chosen: list, corner: nets.Corner, slews_ns: dict, solver_c: dict, folder,
                 devices: ladder.Devices | None = None, workers: int | None = None) -> list[Simulation]:
    """simulate() for each net and each of its slews, one process per pair, nets in the order given.

    slews_ns and solver_c map a net's name to its slews (ns) and its solver total C (F).
    """
    workers = pool.worker_count(workers, TimedError)
    jobs = [(net, slew) for net in chosen for slew in slews_ns[net.name]]
    if not jobs:
        raise TimedError("no net to time")

    calls = [(models, net, corner, slew, solver_c[net.name], str(folder), devices) for net, slew in jobs]
    labels = [f"net {net.name} driven by {net.driver.cell} at {corner.name}, slew {slew:g} ns" for net, slew in jobs]
    return ladder.in_processes(simulate, calls, labels, workers, TimedError)


# --- OpenSTA ----------------------------------------------------------------

def _spef(ladder_at_corner: nets.Ladder, spef_folder) -> Path:
    """The net's written SPEF at the corner, its totals held to the ladder's."""
    path = spef.spef_path(spef_folder, ladder_at_corner)
    written = spef.read_spef(path, ladder_at_corner.corner)
    for what, value, expected in (("R", written.resistance, ladder_at_corner.resistance),
                                  ("C", written.total_capacitance, ladder_at_corner.capacitance)):
        if not abs(value / expected - 1) <= SPEF_TOLERANCE:
            raise TimedError(f"{path}: total {what} {value:.6g} against {expected:.6g} of the layer model at "
                             f"{ladder_at_corner.corner.name}; run ogwire write to renew the SPEF")
    return path


def _sta_net(timing) -> dict:
    """Edge to (path arrival, net arc) in s."""
    return {edge: (getattr(timing, edge).arrival, getattr(timing, edge).net_delay) for edge in EDGES}


def _sta_lumped(timing) -> dict:
    """Edge to the cell arc (s) into the lumped load."""
    return {edge: getattr(timing, edge).cell_delay for edge in EDGES}


def time_simulation(models: dict, net: nets.Net, corner: nets.Corner, simulation: Simulation, spef_folder,
                    folder, calculators=opensta.CALCULATORS) -> list[Timing]:
    """OpenSTA's path, net arc and lumped cell arc beside the simulation's, one
    Timing per delay calculator and edge."""
    run = run_folder(folder, net, corner, simulation.slew_ns)
    library = _liberty(corner)
    edges = output_edges(corner, net.driver)
    spef_path = _spef(sample.ladder(models, net, corner, simulation.convergence.sections), spef_folder)
    verilog = spef.verilog_path(spef_folder, net)
    lumped_verilog = spef.write_lumped_verilog(net, run / "sta_lumped")

    steps = simulation.convergence.steps
    delays = simulation.convergence.delays
    timings = []
    for calculator in calculators:
        net_timing = opensta.time_net(spef_path, verilog, library, simulation.slew_ns, corner,
                                      run / f"sta_{calculator}", calculator=calculator)
        lumped_timing = opensta.time_lumped(lumped_verilog, library, simulation.load, simulation.slew_ns,
                                            run / f"sta_lumped_{calculator}", calculator=calculator)
        sta_net, sta_lumped = _sta_net(net_timing), _sta_lumped(lumped_timing)
        messages = len(net_timing.messages) + len(lumped_timing.messages)
        # ngspice gives each delay by input edge, OpenSTA by output edge
        by_output = sorted(EDGES, key=lambda input_edge: EDGES.index(edges[input_edge]))
        for input_edge in by_output:
            edge = edges[input_edge]
            path = getattr(delays, f"far_{input_edge}")
            kit_path = None
            if simulation.kit_cell is not None:
                kit_path = getattr(simulation.kit_cell, f"far_{input_edge}")
            timings.append(Timing(
                net.name, corner.name, simulation.slew_ns, edge, calculator, simulation.convergence.sections,
                getattr(steps[-1], f"change_{input_edge}"),
                path, path - getattr(delays, f"near_{input_edge}"), getattr(simulation.solver, f"far_{input_edge}"),
                simulation.lumped[EDGES.index(input_edge)], *sta_net[edge], sta_lumped[edge], messages, kit_path,
                simulation.load))
    return timings


# --- Inputs -----------------------------------------------------------------

def _check_liberty_pins(library, cell: nets.Cell) -> None:
    """The cell's netlist holds the pins of its Liberty cell and both supplies, each once."""
    expected = sorted([*liberty.pins(library, cell.timed_as), *ladder.POWER])
    pins = ladder.cell_pins(cell)
    if sorted(pins) != expected:
        raise TimedError(f"cell {cell.cell}: netlist pins {' '.join(pins)} against the pins of Liberty cell "
                         f"{cell.timed_as} in {library} and supplies {' '.join(ladder.POWER)}, each once")


def check_inputs(models: dict, chosen: list, corners: list, spef_folder) -> None:
    """Read and check every Liberty, kit cell, SPEF and netlist that timing the
    chosen nets at the corners will use, so that a bad one fails before the
    first ngspice run."""
    if not chosen:
        raise TimedError("no net to time")
    names = [corner.name for corner in corners]
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated or not corners:
        raise TimedError(f"corners {', '.join(names) or 'none'}: each corner is timed once")
    for corner in corners:
        library = _liberty(corner)
        try:
            liberty.check_thresholds(library)
        except liberty.LibertyError as reason:
            raise TimedError(f"corner {corner.name}: {reason}") from None
        for net in chosen:
            try:
                slews(corner, net.driver.timed_as)
                output_edges(corner, net.driver)
                liberty.drive_resistance(library, net.driver.timed_as)
                liberty.pin_capacitance(library, net.receiver.timed_as, net.receiver.input)
                for cell, role in ((kit_cell(net.driver), "kit cell"), (net.driver, "driver"),
                                   (net.receiver, "receiver")):
                    if cell is not None:
                        ladder.pin_nodes(cell, "in", "out", role)
                        _check_liberty_pins(library, cell)
                spef_path = _spef(sample.ladder(models, net, corner, 1), spef_folder)
                opensta.check_net(spef_path, spef.verilog_path(spef_folder, net), library, corner)
            except (ValueError, RuntimeError) as reason:
                raise TimedError(f"net {net.name} at {corner.name}: {reason}") from None


# --- Corner -----------------------------------------------------------------

def check_calculators(calculators) -> tuple:
    chosen = tuple(calculators)
    unknown = [name for name in chosen if name not in opensta.CALCULATORS]
    if not chosen or unknown or len(set(chosen)) != len(chosen):
        raise TimedError(f"delay calculators {', '.join(chosen) or 'none'}: each must be one of "
                         f"{', '.join(opensta.CALCULATORS)}, given once")
    return chosen


def time_corner(models: dict, chosen: list, corner: nets.Corner, solver_c: dict, spef_folder, folder,
                devices: ladder.Devices | None = None, workers: int | None = None,
                calculators=opensta.CALCULATORS) -> list[Timing]:
    """Every chosen net at both slews of its driver and both edges, ngspice and
    OpenSTA by each of calculators, after its inputs are checked."""
    calculators = check_calculators(calculators)
    if not chosen:
        raise TimedError(f"no net to time at {corner.name}")
    drivers = sorted({net.driver.cell for net in chosen})
    if len(drivers) != 1:
        raise TimedError(f"nets driven by {', '.join(drivers)}: a corner is timed one driver at a time")
    check_inputs(models, chosen, [corner], spef_folder)
    slews_ns = {net.name: slews(corner, net.driver.timed_as) for net in chosen}
    simulations = simulate_all(models, chosen, corner, slews_ns, solver_c, folder, devices, workers)
    by_name = {net.name: net for net in chosen}
    timings = []
    for simulation in simulations:
        timings += time_simulation(models, by_name[simulation.net], corner, simulation, spef_folder, folder,
                                   calculators)
    return timings


# --- Figures ----------------------------------------------------------------

# Short names of the delay calculators in figure names
CALCULATOR_LABELS = {"dmp_ceff_elmore": "dmp", "arnoldi": "arnoldi"}

STA_FIGURES = {
    "path_error":     lambda timing: timing.path_error,
    "net_arc_error":  lambda timing: timing.net_error,
    "lumped_error":   lambda timing: timing.lumped_error,
    "path_less_cell": lambda timing: timing.path_error_less_cell,
}


def worst(timings: list, error, failure=TimedError) -> tuple[Timing, float]:
    """The timing with the greatest |error(timing)|, and that error; the first of equals.
    An empty list or a value that is not a number raises failure."""
    if not timings:
        raise failure("no timing to take the worst of")
    chosen, value = None, None
    for timing in timings:
        error_value = error(timing)
        if not math.isfinite(error_value):
            raise failure(f"{timing.net} {timing.corner} {timing.slew_ns:g} ns {timing.edge}: "
                          f"error {error_value!r} is not a number")
        if value is None or abs(error_value) > abs(value):
            chosen, value = timing, error_value
    return chosen, value


def figures(timings: list, sample_nets: list) -> dict:
    """Bench figures of one corner: worst errors in %, those of OpenSTA per
    delay calculator that timed a path, convergence, and the paths and nets timed."""
    values = {}
    if timings:
        values["wire_model_worst_pct"]         = 100 * abs(worst(timings, lambda t: t.wire_model_error)[1])
        values["ladder_convergence_worst_pct"] = 100 * abs(worst(timings, lambda t: t.convergence)[1])
        for calculator, label in CALCULATOR_LABELS.items():
            chosen = [timing for timing in timings if timing.calculator == calculator]
            if not chosen:
                continue
            for figure, error in STA_FIGURES.items():
                values[f"{figure}_{label}_worst_pct"] = 100 * abs(worst(chosen, error)[1])
        values["sta_messages"]                 = max(timing.sta_messages for timing in timings)
        held = [timing for timing in timings if timing.kit_path is not None]
        if held and len(held) != len(timings):
            raise TimedError("some timings have a kit-cell run and some have none")
        if held:
            for edge in EDGES:
                chosen = [timing for timing in held if timing.edge == edge]
                values[f"kit_cell_{edge}_worst_pct"] = 100 * abs(worst(chosen, lambda t: t.kit_cell_error)[1])
    for calculator, label in CALCULATOR_LABELS.items():
        values[f"paths_{label}"] = sum(timing.calculator == calculator for timing in timings)
    timed = {timing.net for timing in timings}
    values["timed_nets"] = len(timed)
    for net in sample_nets:
        values[f"timed_{net.name}"] = int(net.name in timed)
    return values
