# ---------------------------------------------------------------------------
# tests/conftest.py
# Shared test helpers: kit documents, models, sample nets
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
