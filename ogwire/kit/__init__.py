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

# Defaults of the Makefile and .ci/run, for a command run outside make
PDK_ROOT_DEFAULT  = "/opt/pdk"
FLOW_HOME_DEFAULT = "/opt/orfs/flow"

_TITLE = re.compile(r"^(?P<title>.+?)\s+(?P<revision>Rev\.\s*\S+)$")


class StackError(ValueError):
    """A kit file or stack that cannot be read or does not hold together."""


# --- Environment ------------------------------------------------------------

def check_kit():
    """Refuse a kit other than ours named in PDK; unset or empty means ours."""
    name = os.environ.get("PDK") or KIT
    if name != KIT:
        raise StackError(f"PDK={name} names a kit other than {KIT}, the only one read here; "
                         f"set PDK={KIT} or leave PDK unset")
    return name


def environment_root(variable, default):
    """(folder, how it was chosen) from an environment variable or its default."""
    value = os.environ.get(variable)
    if value:
        return Path(value), f"{variable}={value}"
    return Path(default), f"{variable} not set, default {default}"


def kit_file(relative):
    check_kit()
    root, chosen = environment_root("PDK_ROOT", PDK_ROOT_DEFAULT)
    path = root / KIT / relative
    if not path.is_file():
        raise StackError(f"kit file missing: {path} ({chosen}); set PDK_ROOT to the folder that holds {KIT}")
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
