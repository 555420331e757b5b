# ---------------------------------------------------------------------------
# ogwire/revision.py
# Commit and command line, for report headers
# ---------------------------------------------------------------------------

import shlex
import subprocess
import sys


def commit():
    try:
        head = subprocess.run(["git", "rev-parse", "--short=12", "HEAD"],
                              capture_output=True, text=True, encoding="utf-8", check=True).stdout.strip()
        # Reports under runs/ are left out, so that one report renewed before
        # another in the same make run does not mark the tree as changed
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no", "--", ".", ":!runs"],
                               capture_output=True, text=True, encoding="utf-8", check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "unknown (no git checkout)"
    return head + (" with uncommitted changes" if dirty else "")


def command_line(module, argv=None):
    """The command as it was given: python -m MODULE and its arguments."""
    argv = sys.argv[1:] if argv is None else argv
    return shlex.join(["python", "-m", module, *argv])
