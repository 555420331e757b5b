# ---------------------------------------------------------------------------
# tests/drive.py
# Driver on-currents and effective resistance for hand calculations
# ---------------------------------------------------------------------------

import math
from dataclasses import dataclass
from pathlib import Path

from ogwire import nets
from ogwire.kit import StackError, kit_file
from ogwire.timing import ladder, liberty, ngspice

ON_CURRENT   = Path(__file__).parent / "cases" / "on_current.spice"
MEASUREMENTS = ("on_nmos", "on_pmos")

# Mean of V/Ion over an output swing from vdd to vdd/2 with the device in
# saturation, as the switching resistance of a first-order delay 0.69 Reff C
REFF_FRACTION = 0.75


class DriveError(ValueError):
    """An on-current run or effective resistance that cannot give a result."""


@dataclass(frozen=True)
class OnCurrents:
    nmos: float    # A, pull-down on with the output held at vdd
    pmos: float    # A, pull-up on with the output held at 0


# --- Deck -------------------------------------------------------------------

def _liberty(corner: nets.Corner) -> Path:
    try:
        return kit_file(corner.liberty)
    except StackError as reason:
        raise DriveError(str(reason)) from None


def _inputs(driver: nets.Cell, corner: nets.Corner) -> tuple[float, float]:
    """(input that turns the pull-down on, input that turns the pull-up on) in V,
    by the timing_sense of the driver's arc in the corner's Liberty."""
    sense = liberty.timing_sense(_liberty(corner), driver.timed_as, driver.input, driver.output)
    if sense == "negative_unate":
        return corner.vdd, 0.0
    if sense == "positive_unate":
        return 0.0, corner.vdd
    raise DriveError(f"cell {driver.timed_as} arc {driver.input} to {driver.output} is {sense}; only "
                     "negative_unate and positive_unate arcs set one output rail per input level")


def on_current_deck(driver: nets.Cell, corner: nets.Corner, devices: ladder.Devices | None = None) -> str:
    """The DC deck of two instances of the driver, one with its pull-down on and
    its output held at vdd, one with its pull-up on and its output held at 0,
    with the kit's corner library and netlist unless devices are given."""
    devices = devices or ladder.kit_devices(corner, (driver,))
    nmos_input, pmos_input = _inputs(driver, corner)
    return ladder.fill_template(ON_CURRENT, {
        "driver":     driver.cell,
        "corner":     corner.name,
        "models":     devices.models,
        "cells":      devices.cells,
        "vdd":        f"{corner.vdd:g}",
        "nmos_input": f"{nmos_input:g}",
        "pmos_input": f"{pmos_input:g}",
        "nmos_pins":  ladder.pin_nodes(driver, "in_nmos", "out_nmos", "driver"),
        "pmos_pins":  ladder.pin_nodes(driver, "in_pmos", "out_pmos", "driver"),
    })


# --- Currents ---------------------------------------------------------------

def on_currents(driver: nets.Cell, corner: nets.Corner, folder, name: str = "on_current",
                devices: ladder.Devices | None = None) -> OnCurrents:
    """The driver's NMOS and PMOS on-currents (A) at the corner from one ngspice run."""
    deck = Path(folder) / f"{name}.spice"
    values = ngspice.run(on_current_deck(driver, corner, devices), folder, name, expected=MEASUREMENTS)
    for key in MEASUREMENTS:
        if not values[key] > 0:
            raise DriveError(f"{deck}: {key} = {values[key]:.4g} A is not above zero")
    return OnCurrents(values["on_nmos"], values["on_pmos"])


def effective_resistance(vdd: float, current: float) -> float:
    """Reff = 0.75 vdd / Ion in Ω, vdd in V and Ion in A."""
    for name, value in (("vdd", vdd), ("on-current", current)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not 0 < value < math.inf:
            raise DriveError(f"{name} = {value!r} is not a positive number")
    return REFF_FRACTION * vdd / current
