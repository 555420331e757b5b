# ---------------------------------------------------------------------------
# tests/conftest.py
# Shared test helpers: kit documents with a page left out
# ---------------------------------------------------------------------------

import pypdf
import pytest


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
