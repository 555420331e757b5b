# ---------------------------------------------------------------------------
# ogwire/kit.py
# Kit file paths, hashes and the stack error
# ---------------------------------------------------------------------------

import hashlib
import os
from pathlib import Path

KIT = "ihp-sg13g2"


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
