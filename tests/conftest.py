# ---------------------------------------------------------------------------
# tests/conftest.py
# Shared test helpers: kit documents, models, nets, stand-ins
# ---------------------------------------------------------------------------

from pathlib import Path

import pypdf
import pytest

from ogwire import nets
from ogwire.models import model

COMMITTED = Path(__file__).resolve().parents[1] / "models" / "layers.json"


@pytest.fixture
def without_page():
    """Write a copy of a PDF without the one page whose text matches heading."""
    def write(source, heading, path):
        reader = pypdf.PdfReader(source)
        writer = pypdf.PdfWriter()
        dropped = 0
        for page in reader.pages:
            if heading.search(page.extract_text()):
                dropped += 1
            else:
                writer.add_page(page)
        assert dropped == 1
        with open(path, "wb") as stream:
            writer.write(stream)
        return path
    return write


# --- Models and sample nets -------------------------------------------------

@pytest.fixture(scope="module")
def models():
    """Layer models of the committed coefficient file."""
    return model.load_models(COMMITTED)


BUFFER   = "sg13g2_buf_4"
INVERTER = "ogw_inv4"


@pytest.fixture(scope="module")
def sample_nets():
    """The sample nets driven by the kit's buffer, by name."""
    return {net.name: net for net in nets.read_nets(driver=BUFFER)}


@pytest.fixture(scope="module")
def inverter_nets():
    """The sample nets driven by the inverter of our own, by name."""
    return {net.name: net for net in nets.read_nets(driver=INVERTER)}


@pytest.fixture(scope="module")
def corners():
    return {corner.name: corner for corner in nets.read_corners()}


@pytest.fixture(scope="module")
def typ(corners):
    return corners["typ"]


# --- Stand-in runs ----------------------------------------------------------

def _in_order(function, calls, labels, workers, failure=None):
    """ladder.in_processes in this process, so that the stand-ins hold."""
    return [function(*arguments) for arguments in calls]


@pytest.fixture
def stand_in_runs(monkeypatch):
    """Put the far-end, lumped and OpenSTA methods of a stand-in object in
    place of the real runs, all in this process, and return the object."""
    from ogwire.timing import ladder, opensta

    def install(runs):
        monkeypatch.setattr(ladder, "far_end_delays", runs.far_end_delays)
        monkeypatch.setattr(ladder, "lumped_delays", runs.lumped_delays)
        monkeypatch.setattr(ladder, "in_processes", _in_order)
        monkeypatch.setattr(opensta, "time_net", runs.time_net)
        monkeypatch.setattr(opensta, "time_lumped", runs.time_lumped)
        return runs
    return install
