# ---------------------------------------------------------------------------
# ogwire/timing/index_points.py
# Driver cell delay at the Liberty's own grid points
# ---------------------------------------------------------------------------

import math
from dataclasses import dataclass
from pathlib import Path

from ogwire import nets
from ogwire.field import pool
from ogwire.kit import StackError, kit_file
from ogwire.timing import ladder, liberty

DRIVER         = nets.Cell("sg13g2_buf_4", "A", "X")
SLEW_POSITIONS = (2, 4)          # entries of index_1, counted from 1: the timed nets' slews

# Entries of the arc table's own index_2, 0.0936, 0.156, 0.2592 and 0.432 pF at
# the three corners: the one nearest each sample net's lumped load (0.10, 0.15,
# 0.29 and 0.49 pF). The table's index_2 overrides its template's (0.001 to
# 0.3 pF), so entries 5 to 7 are 0.432, 0.72 and 1.2 pF, not 0.108 to 0.3 pF.
LOAD_POSITIONS = (2, 3, 4, 5)

EDGES = ("rise", "fall")

# Output edge given by each input edge, by the arc's timing_sense
OUTPUT_EDGE = {
    "positive_unate": {"rise": "rise", "fall": "fall"},
    "negative_unate": {"rise": "fall", "fall": "rise"},
}


class IndexPointError(ValueError):
    """A grid point that cannot be read or simulated."""


@dataclass(frozen=True)
class GridPoint:
    slew_position: int      # in index_1, from 1
    load_position: int      # in index_2, from 1
    slew_ns:       float
    load:          float    # F
    delays:        dict     # output edge to the delay table's value, s


@dataclass(frozen=True)
class Point:
    corner:        str
    cell:          str
    slew_position: int      # in index_1, from 1
    load_position: int      # in index_2, from 1
    slew_ns:       float    # input transition, 20% to 80%
    load:          float    # F, the lumped capacitor
    edge:          str      # output edge, of cell_rise or cell_fall
    table:         float    # s, the Liberty value at the grid point
    ngspice:       float    # s, input 50% to output 50%

    @property
    def error(self) -> float:
        return self.table / self.ngspice - 1

    @property
    def excess(self) -> float:
        """Table less ngspice, in s."""
        return self.table - self.ngspice


# --- Liberty ----------------------------------------------------------------

def _liberty(corner: nets.Corner) -> Path:
    try:
        return kit_file(corner.liberty)
    except StackError as reason:
        raise IndexPointError(str(reason)) from None


def _tables(path, driver: nets.Cell) -> dict:
    """Output edge to the arc's delay table, the two tables on one grid."""
    tables = {edge: liberty.arc_table(path, driver.timed_as, driver.input, driver.output, f"cell_{edge}")
              for edge in EDGES}
    if tables["rise"].transitions != tables["fall"].transitions or tables["rise"].loads != tables["fall"].loads:
        raise IndexPointError(f"{path}: cell {driver.timed_as}'s cell_rise and cell_fall lie on different grids; "
                              f"{tables['rise'].where}; {tables['fall'].where}")
    return tables


def _load_positions(path, driver: nets.Cell, loads: tuple, positions) -> list[int]:
    chosen = list(positions)
    if not chosen:
        raise IndexPointError(f"{path}: no load position given for cell {driver.timed_as}")
    for position in chosen:
        if isinstance(position, bool) or not isinstance(position, int) or not 1 <= position <= len(loads):
            raise IndexPointError(f"{path}: cell {driver.timed_as} has no load position {position!r}; its total "
                                  f"output net capacitance index runs 1 to {len(loads)}")
    return chosen


def grid(corner: nets.Corner, driver: nets.Cell, slew_positions, load_positions) -> list[GridPoint]:
    """Each grid point of the driver's delay tables at the positions, slews first, read
    from the corner's Liberty with no interpolation."""
    path = _liberty(corner)
    slew_positions = list(slew_positions)
    if not slew_positions:
        raise IndexPointError(f"{path}: no slew position given for cell {driver.timed_as}")
    slews_ns = liberty.slews(path, driver.timed_as, slew_positions)
    tables = _tables(path, driver)
    transitions, loads = tables["rise"].transitions, tables["rise"].loads
    chosen_loads = _load_positions(path, driver, loads, load_positions)

    # liberty.slews reads the pin's cell_rise index; the arc's own must agree
    for position, slew_ns in zip(slew_positions, slews_ns):
        if not math.isclose(transitions[position - 1], slew_ns * 1e-9, rel_tol=1e-9):
            raise IndexPointError(f"{tables['rise'].where}: index_1 entry {position} is "
                                  f"{transitions[position - 1] * 1e9:g} ns, the pin's is {slew_ns:g} ns")

    points = []
    for slew_position, slew_ns in zip(slew_positions, slews_ns):
        for load_position in chosen_loads:
            values = {edge: table.values[slew_position - 1][load_position - 1] for edge, table in tables.items()}
            points.append(GridPoint(slew_position, load_position, slew_ns, loads[load_position - 1], values))
    return points


# --- ngspice ----------------------------------------------------------------

def run_name(corner: nets.Corner, slew_position: int, load_position: int) -> str:
    return f"{corner.name}_slew{slew_position}_load{load_position}"


def measure_point(corner: nets.Corner, driver: nets.Cell, slew_position: int, load_position: int, folder,
                  devices: ladder.Devices | None = None) -> list[Point]:
    """The driver into the index load in one ngspice run, one Point per output edge."""
    point, = grid(corner, driver, [slew_position], [load_position])
    sense = liberty.timing_sense(_liberty(corner), driver.timed_as, driver.input, driver.output)
    if sense not in OUTPUT_EDGE:
        raise IndexPointError(f"cell {driver.timed_as} arc {driver.input} to {driver.output} is {sense}; "
                              f"only {' and '.join(OUTPUT_EDGE)} arcs have one output edge per input edge")

    name = run_name(corner, slew_position, load_position)
    simulated = ladder.lumped_delays(driver, f"grid point {name}", corner, point.load, point.slew_ns,
                                     Path(folder) / name, devices=devices)
    records = []
    for input_edge, delay in zip(EDGES, simulated):
        edge = OUTPUT_EDGE[sense][input_edge]
        records.append(Point(corner.name, driver.cell, slew_position, load_position, point.slew_ns, point.load,
                             edge, point.delays[edge], delay))
    return sorted(records, key=lambda record: EDGES.index(record.edge))


def measure(corner: nets.Corner, folder, driver: nets.Cell = DRIVER, slew_positions=SLEW_POSITIONS,
            load_positions=LOAD_POSITIONS, devices: ladder.Devices | None = None,
            workers: int | None = None) -> list[Point]:
    """measure_point() at each slew and load position, one process and run folder per point,
    slews first and rise before fall."""
    workers = pool.worker_count(workers, IndexPointError)
    chosen = [(point.slew_position, point.load_position)
              for point in grid(corner, driver, slew_positions, load_positions)]
    calls = [(corner, driver, slew, load, str(folder), devices) for slew, load in chosen]
    labels = [f"{driver.cell} at {corner.name}, slew position {slew}, load position {load}"
              for slew, load in chosen]
    results = ladder.in_processes(measure_point, calls, labels, workers, IndexPointError)
    return [point for points in results for point in points]


# --- Figures ----------------------------------------------------------------

def worst(points: list) -> Point:
    """The point with the greatest |error|; the first of equals."""
    if not points:
        raise IndexPointError("no grid point to take the worst of")
    chosen = None
    for point in points:
        if not math.isfinite(point.error):
            raise IndexPointError(f"{point.cell} {point.corner} slew position {point.slew_position} load "
                                  f"position {point.load_position} {point.edge}: error {point.error!r} "
                                  "is not a number")
        if chosen is None or abs(point.error) > abs(chosen.error):
            chosen = point
    return chosen


def figures(points: list) -> dict:
    """Bench figures of one corner: worst |error| and the signed span, in % and ps."""
    chosen = worst(points)
    errors = [100 * point.error for point in points]
    excesses = [1e12 * point.excess for point in points]
    return {
        "index_error_worst_pct":   100 * abs(chosen.error),
        "index_error_minimum_pct": min(errors),
        "index_error_maximum_pct": max(errors),
        "index_excess_minimum_ps": min(excesses),
        "index_excess_maximum_ps": max(excesses),
        "index_points":            len(points),
    }
