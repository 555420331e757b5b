# ---------------------------------------------------------------------------
# ogwire/bench/outputs.py
# Bench: written Tcl and SPEF read back against the model
# ---------------------------------------------------------------------------

import os
from pathlib import Path

from ogwire import nets
from ogwire.kit import kit_file, stack
from ogwire.models import fit, model, sample, spef, write
from ogwire.bench import run, worst
from ogwire.timing import readback


def tcl_figures(models_path, listing_path, folder):
    """The Tcl written afresh, loaded in openroad after the technology LEF, the
    typical Liberty and an empty linked design, each layer, via and wire value
    read back against the model or section 2.14."""
    tcl = write.write_layer_rc(models_path, listing_path, folder / "layer_rc.tcl")
    models = model.load_models(models_path)
    listing = write.read_listing(listing_path)
    liberty = kit_file(listing.liberty)
    values = write.readback(tcl, liberty, folder / "openroad")
    errors = write.readback_errors(models, listing, write.liberty_units(liberty), write.via_resistances(), values)
    return {"tcl_readback_max_pct": 100 * worst(abs(e) for pair in errors.values() for e in pair)}


def spef_figures(models_path, listing_path, folder, sections_path=sample.SECTIONS,
                 stack_path=fit.BUILD / "stack.json", nets_path=nets.NETS, corners_path=nets.CORNERS,
                 workers=None, solve=sample.solver_capacitance):
    """SPEF of every written sample net at every corner, written afresh at the
    section counts of ogwire write, read by ogwire's reader and by OpenSTA, its
    C held to the solver's cross-section and its R, as each reader holds it, to
    the stack file's sheet resistance, TC1 and width delta at the corner's
    temperature."""
    models = model.load_models(models_path)
    listing = write.read_listing(listing_path)
    sample_nets = nets.read_nets(nets_path)
    corners = nets.read_corners(corners_path)
    written, _ = sample.written_nets(models, listing, sample_nets)

    values = {}
    if written:
        sections = sample.read_sections(sections_path, [net.name for net in written])
        ladders = sample.ladders(models, written, corners, sections)
        spef.write(ladders, folder / "spef", "Written by the outputs bench of signoff.")
        readbacks = readback.read_back(ladders, folder / "spef", folder / "opensta")
        data = stack.load_stack(stack_path)
        solved = solve(data, models, written, workers)

        c_errors = readback.c_errors(readbacks, solved)
        _, c_worst = readback.worst(c_errors)
        _, r_worst = readback.worst(readback.r_errors(readbacks, data))
        _, r_reader_worst = readback.worst(readback.r_errors(readbacks, data, reader="ogwire"))
        values["spef_c_worst_pct"] = 100 * abs(c_worst)
        for net in nets.wires(written):
            _, error = readback.worst({key: value for key, value in c_errors.items() if key[0] == net.name})
            values[f"spef_c_error_pct_{net.name}"] = 100 * error
        values["spef_r_worst_pct"] = 100 * abs(r_worst)
        values["spef_r_reader_worst_pct"] = 100 * abs(r_reader_worst)
        values["spef_richardson_max_pct"] = 100 * worst(result.error for result in solved.values())
        values["spef_sta_messages"] = sum(len(item.sta.messages) for item in readbacks)
    values["spef_nets_written"] = len(nets.wires(written))
    for net in nets.wires(sample_nets):
        values[f"spef_written_{net.name}"] = int(net.name in {item.name for item in written})
    return values


def figures(models_path=write.MODELS, listing_path=write.LISTING, folder=None):
    folder = Path(folder or os.environ.get("SIGNOFF_DIR", "build/outputs"))
    return {**tcl_figures(models_path, listing_path, folder), **spef_figures(models_path, listing_path, folder)}


if __name__ == "__main__":
    run(figures)
