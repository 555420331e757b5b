# ---------------------------------------------------------------------------
# ogwire/bench/timed.py
# Bench: sample nets timed by ngspice and OpenSTA
# ---------------------------------------------------------------------------

import argparse
import math
import os
from pathlib import Path

from ogwire import nets
from ogwire.bench import run
from ogwire.kit import stack
from ogwire.models import fit, model, sample, write
from ogwire.timing import index_points, ladder, timed

ENVIRONMENT = ("SIGNOFF_CORNER", "SIGNOFF_PROCESS", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_HEADER",
               "SIGNOFF_NETLIST", "SIGNOFF_DIR")


def corner_of(environment, corners_path=nets.CORNERS) -> nets.Corner:
    """The timing corner that signoff names, its supply, temperature and MOS section held to ours."""
    missing = [name for name in ENVIRONMENT if not environment.get(name)]
    if missing:
        raise timed.TimedError(f"signoff did not set {', '.join(missing)}; the bench runs under signoff, "
                               "and ogwire time runs it outside")
    corner = nets.corner(nets.read_corners(corners_path), environment["SIGNOFF_CORNER"])
    try:
        vdd, temperature = float(environment["SIGNOFF_VDD"]), float(environment["SIGNOFF_TEMP"])
    except ValueError:
        raise timed.TimedError(f"SIGNOFF_VDD {environment['SIGNOFF_VDD']!r} or SIGNOFF_TEMP "
                               f"{environment['SIGNOFF_TEMP']!r} is not a number") from None
    mos = f"mos_{environment['SIGNOFF_PROCESS']}"
    if not (math.isclose(vdd, corner.vdd, abs_tol=1e-9) and math.isclose(temperature, corner.temperature,
                                                                          abs_tol=1e-9) and mos == corner.mos):
        raise timed.TimedError(f"signoff's corner {corner.name} is {mos} at {vdd:g} V and {temperature:g} °C, "
                               f"{nets.CORNERS.name if corners_path == nets.CORNERS else corners_path} "
                               f"gives {corner.mos} at {corner.vdd:g} V and {corner.temperature:g} °C")
    return corner


def figures(driver, environment=os.environ, models_path=write.MODELS, listing_path=write.LISTING,
            nets_path=nets.NETS, corners_path=nets.CORNERS, stack_path=fit.BUILD / "stack.json",
            spef_folder=sample.FOLDER, workers=None, solve=sample.solver_capacitance):
    """The written sample nets of one driver cell at signoff's corner."""
    corner = corner_of(environment, corners_path)
    folder = Path(environment["SIGNOFF_DIR"])
    models = model.load_models(models_path)
    listing = write.read_listing(listing_path)
    sample_nets = [net for net in nets.read_nets(nets_path) if net.driver.cell == driver]
    if not sample_nets:
        raise timed.TimedError(f"{nets_path}: no net is driven by {driver}")
    written, _ = sample.written_nets(models, listing, sample_nets)

    timings, points = [], []
    if written:
        receivers = [net.receiver.cell for net in written]
        devices = ladder.signoff_devices(environment["SIGNOFF_HEADER"], environment["SIGNOFF_NETLIST"],
                                         [driver], receivers)
        solved = solve(stack.load_stack(stack_path), models, written, workers, runs=folder / "solver")
        solver_c = {net.name: solved[net.name].c * net.length for net in written}
        timings = timed.time_corner(models, written, corner, solver_c, spef_folder, folder, devices, workers)
        points = index_points.measure(corner, folder / "index_points", written[0].driver, devices=devices,
                                      workers=workers)
    values = timed.figures(timings, sample_nets)
    if points:
        values.update(index_points.figures(points))
    return values


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ogwire.bench.timed")
    parser.add_argument("driver", help="kit cell that drives the timed nets, as decks/nets.toml names it")
    args = parser.parse_args(argv)
    run(lambda: figures(args.driver))


if __name__ == "__main__":
    main()
