# ---------------------------------------------------------------------------
# ogwire/pending.py
# Guard: no accuracy row on the pending list
# ---------------------------------------------------------------------------

import fnmatch
import sys
import tomllib
from pathlib import Path

ACCURACY = "accuracy gate"


class PendingError(ValueError):
    pass


def read_rows(path):
    """Pending rows as (line number, key, reason); a row must give its reason."""
    rows = []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        text = line.strip()
        if not text or text.startswith("#"):
            continue
        parts = text.split(None, 1)
        if len(parts) < 2:
            raise PendingError(f"{path}:{number}: row '{text}' has no reason")
        if ":" not in parts[0]:
            raise PendingError(f"{path}:{number}: key '{parts[0]}' is not NAME:CHECK[:ITEM]")
        rows.append((number, parts[0], parts[1]))
    return rows


def accuracy_rows(limits_path):
    """Names of the [[spec]] rows whose 'about' marks them as accuracy gates."""
    try:
        limits = tomllib.loads(Path(limits_path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise PendingError(f"{limits_path}: {error}") from None
    names = [row["name"] for row in limits.get("spec", [])
             if row.get("about", "").startswith(ACCURACY)]
    if not names:
        raise PendingError(f"{limits_path}: no [[spec]] row is marked '{ACCURACY}'")
    return names


def listed_accuracy_rows(pending_path, limits_path, name="ogwire"):
    """Pending rows whose key would cover an accuracy row of the named configuration."""
    gates = accuracy_rows(limits_path)
    found = []
    for number, key, reason in read_rows(pending_path):
        parts = key.split(":")
        if not fnmatch.fnmatchcase(name, parts[0]):
            continue
        check = parts[1]
        item = parts[2] if len(parts) > 2 else "*"
        if check != "spec" and not fnmatch.fnmatchcase("spec", check):
            continue
        covered = [g for g in gates if fnmatch.fnmatchcase(g, item) or item.startswith(g + "/")]
        if covered:
            found.append((number, key, covered))
    return found


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print("usage: python -m ogwire.pending signoff/pending signoff/ogwire.limits.toml", file=sys.stderr)
        return 2
    try:
        found = listed_accuracy_rows(*argv)
    except (OSError, PendingError) as error:
        print(f"pending: {error}", file=sys.stderr)
        return 1
    for number, key, covered in found:
        print(f"{argv[0]}:{number}: {key} stands for accuracy rows {', '.join(covered)}; "
              "an accuracy gate never stands pending", file=sys.stderr)
    return 1 if found else 0


if __name__ == "__main__":
    sys.exit(main())
