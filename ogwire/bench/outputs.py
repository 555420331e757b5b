# ---------------------------------------------------------------------------
# ogwire/bench/outputs.py
# Bench: written Tcl read back by openroad against the model
# ---------------------------------------------------------------------------

import os
from pathlib import Path

from ogwire.models import model, write
from ogwire.bench import run, worst
from ogwire.kit import kit_file


def figures(models_path=write.MODELS, listing_path=write.LISTING, folder=None):
    """The Tcl written afresh, loaded in openroad after the technology LEF, the
    typical Liberty and an empty linked design, each layer, via and wire value
    read back against the model or section 2.14."""
    folder = Path(folder or os.environ.get("SIGNOFF_DIR", "build/outputs"))
    tcl = write.write_layer_rc(models_path, listing_path, folder / "layer_rc.tcl")
    models = model.load_models(models_path)
    listing = write.read_listing(listing_path)
    liberty = kit_file(listing.liberty)
    values = write.readback(tcl, liberty, folder / "openroad")
    errors = write.readback_errors(models, listing, write.liberty_units(liberty), write.via_resistances(), values)
    return {"tcl_readback_max_pct": 100 * worst(abs(e) for pair in errors.values() for e in pair)}


if __name__ == "__main__":
    run(figures)
