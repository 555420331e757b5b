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
from ogwire.timing import index_points, ladder, opensta, timed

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
            spef_folder=sample.FOLDER, workers=None, solve=sample.solver_capacitance,
            calculators=opensta.CALCULATORS):
    """The written sample nets of one driver cell at signoff's corner, timed by
    OpenSTA with each of calculators."""
    calculators = timed.check_calculators(calculators)
    corner = corner_of(environment, corners_path)
    folder = Path(environment["SIGNOFF_DIR"])
    models = model.load_models(models_path)
    listing = write.read_listing(listing_path)
    sample_nets = nets.read_nets(nets_path, driver)
    written, _ = sample.written_nets(models, listing, sample_nets)

    timings, points = [], []
    if written:
        # The receivers, and the kit cell that a driver of our own is held to, come from the kit
        added = [net.receiver.cell for net in written]
        added += [cell.cell for cell in (timed.kit_cell(written[0].driver),) if cell is not None]
        devices = ladder.signoff_devices(environment["SIGNOFF_HEADER"], environment["SIGNOFF_NETLIST"],
                                         [driver], added)
        solved = solve(stack.load_stack(stack_path), models, written, workers, runs=folder / "solver")
        solver_c = {net.name: solved[net.name].c * net.length for net in written}
        timings = timed.time_corner(models, written, corner, solver_c, spef_folder, folder, devices, workers,
                                    calculators)
        points = index_points.measure(corner, folder / "index_points", written[0].driver, devices=devices,
                                      workers=workers)
    values = timed.figures(timings, sample_nets)
    if points:
        values.update(index_points.figures(points))
    return values


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ogwire.bench.timed")
    parser.add_argument("driver", help="cell that drives the timed nets, as a [[driver]] of decks/nets.toml")
    parser.add_argument("--calculator", action="append", choices=opensta.CALCULATORS,
                        help="OpenSTA delay calculator to time with, once for each; all of them if none is given")
    args = parser.parse_args(argv)
    run(lambda: figures(args.driver, calculators=args.calculator or opensta.CALCULATORS))


if __name__ == "__main__":
    main()
