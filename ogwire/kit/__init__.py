# ---------------------------------------------------------------------------
# ogwire/kit/__init__.py
# Kit file paths, hashes and the stack error
# ---------------------------------------------------------------------------

import hashlib
import os
import re
from collections import Counter
from pathlib import Path

import pypdf

KIT = "ihp-sg13g2"

_TITLE = re.compile(r"^(?P<title>.+?)\s+(?P<revision>Rev\.\s*\S+)$")


class StackError(ValueError):
    """A kit file or stack that cannot be read or does not hold together."""


def kit_file(relative):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise StackError(f"PDK_ROOT is not set; cannot find {KIT}/{relative}")
    path = Path(root) / KIT / relative
    if not path.is_file():
        raise StackError(f"kit file missing: {path} (PDK_ROOT={root})")
    return path


def existing(path, what):
    path = Path(path)
    if not path.is_file():
        raise StackError(f"{what} not found: {path}")
    return path


def sha256(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def pdf_pages(path, error=StackError):
    """(page header, title, revision, page texts) of a kit document."""
    try:
        reader = pypdf.PdfReader(path)
        pages = [page.extract_text() or "" for page in reader.pages]
    except (OSError, pypdf.errors.PyPdfError) as failure:
        raise error(f"{path}: cannot read the PDF: {failure}") from None

    firsts = [page.strip().splitlines()[0].strip() for page in pages if page.strip()]
    if not firsts:
        raise error(f"{path}: no text in the PDF")
    header, count = Counter(firsts).most_common(1)[0]
    match = _TITLE.match(header)
    if count < len(pages) / 2 or not match:
        raise error(f"{path}: no page header with a title and revision")
    return header, match["title"], match["revision"], pages
