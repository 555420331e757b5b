# ---------------------------------------------------------------------------
# ogwire/bench/follower.py
# Bench: sample nets driven by the emitter follower
# ---------------------------------------------------------------------------

import os
from pathlib import Path

from ogwire import nets
from ogwire.bench import run
from ogwire.bench.timed import corner_of
from ogwire.kit import stack
from ogwire.models import fit, model, sample, write
from ogwire.timing import follower


def figures(environment=os.environ, settings_path=follower.SETTINGS, models_path=write.MODELS,
            listing_path=write.LISTING, nets_path=nets.NETS, corners_path=nets.CORNERS,
            stack_path=fit.BUILD / "stack.json", workers=None, solve=sample.solver_capacitance):
    """The follower's written sample nets at signoff's corner."""
    corner = corner_of(environment, corners_path)
    if not environment.get("SIGNOFF_HBT"):
        raise follower.FollowerError("signoff did not set SIGNOFF_HBT; the follower's bench runs under signoff, "
                                     "and ogwire time runs it outside")
    settings = follower.read_settings(settings_path)
    devices = follower.signoff_devices(environment["SIGNOFF_HEADER"], environment["SIGNOFF_NETLIST"], corner,
                                       environment["SIGNOFF_HBT"], settings.cell)
    stage = follower.read_stage(environment["SIGNOFF_NETLIST"], settings.cell)
    models = model.load_models(models_path)
    chosen = follower.follower_nets(settings, nets.read_nets(nets_path))
    written, _ = sample.written_nets(models, write.read_listing(listing_path), chosen)

    result = None
    if written:
        folder = Path(environment["SIGNOFF_DIR"])
        solved = solve(stack.load_stack(stack_path), models, written, workers, runs=folder / "solver")
        solver_c = {net.name: solved[net.name].c * net.length for net in written}
        result = follower.time_corner(models, written, corner, settings, stage, solver_c, devices, folder, workers)
    return follower.figures(result, settings)


def main(argv=None):
    run(figures)


if __name__ == "__main__":
    main()
