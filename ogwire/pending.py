# ---------------------------------------------------------------------------
# ogwire/pending.py
# Guard: no accuracy row on the pending list
# ---------------------------------------------------------------------------

import fnmatch
import sys
import tomllib
from pathlib import Path
from typing import NamedTuple

ACCURACY = "accuracy gate"


class PendingError(ValueError):
    pass


class Row(NamedTuple):
    number: int
    key:    str
    name:   str
    check:  str
    item:   str
    reason: str


# --- Reading ----------------------------------------------------------------

def read_text(path):
    """A file's text as UTF-8; bytes that do not decode fail."""
    try:
        return Path(path).read_bytes().decode("utf-8")
    except UnicodeDecodeError as error:
        raise PendingError(f"{path}: not UTF-8 text (byte {error.start}: {error.reason})") from None


def parse_key(key):
    """NAME, CHECK and ITEM of a key, read as signoff reads it, or None if garbled.

    ITEM is everything after the second colon, so it may hold a colon or a
    slash. A missing or empty ITEM is read as '*'.
    """
    parts = key.split(":", 2)
    if len(parts) < 2 or not parts[0] or not parts[1]:
        return None
    item = parts[2] if len(parts) > 2 else ""
    return parts[0], parts[1], item or "*"


def read_rows(path):
    """Pending rows with their keys parsed; a row must give its reason."""
    rows = []
    for number, line in enumerate(read_text(path).splitlines(), 1):
        text = line.strip()
        if not text or text.startswith("#"):
            continue
        parts = text.split(None, 1)
        if len(parts) < 2:
            raise PendingError(f"{path}:{number}: row '{text}' has no reason")
        key = parts[0]
        if ":" not in key:
            raise PendingError(f"{path}:{number}: key '{key}' is not NAME:CHECK[:ITEM]")
        fields = parse_key(key)
        if fields is None:
            raise PendingError(f"{path}:{number}: key '{key}' is garbled, NAME and CHECK may not be empty")
        rows.append(Row(number, key, *fields, parts[1]))
    return rows


def _marked_rows(limits_path):
    try:
        limits = tomllib.loads(read_text(limits_path))
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise PendingError(f"{limits_path}: {error}") from None
    names = []
    for number, row in enumerate(limits.get("spec", []), 1):
        if not isinstance(row.get("name"), str) or not isinstance(row.get("about", ""), str):
            raise PendingError(f"{limits_path}: [[spec]] row {number} has no name, or an about that is not text")
        if row.get("about", "").startswith(ACCURACY):
            names.append(row["name"])
    return names


def accuracy_rows(limits_paths):
    """Names of the [[spec]] rows whose 'about' marks them as accuracy gates,
    over one limits file or a list of them."""
    paths = [limits_paths] if isinstance(limits_paths, (str, Path)) else list(limits_paths)
    if not paths:
        raise PendingError("no limits file given")
    names = [name for path in paths for name in _marked_rows(path)]
    if not names:
        raise PendingError(f"{', '.join(map(str, paths))}: no [[spec]] row is marked '{ACCURACY}'")
    return names


# --- Matching ---------------------------------------------------------------

def _tokens(pattern):
    """A glob pattern split into '*' and one-character patterns."""
    tokens = []
    i = 0
    while i < len(pattern):
        if pattern[i] == "[":
            j = i + 1
            if j < len(pattern) and pattern[j] == "!":
                j += 1
            if j < len(pattern) and pattern[j] == "]":
                j += 1
            j = pattern.find("]", j)
            if j >= 0:
                tokens.append(pattern[i:j + 1])
                i = j + 1
                continue
        tokens.append(pattern[i])
        i += 1
    return tokens


def could_extend(pattern, prefix):
    """True if the glob pattern matches some string that begins with prefix."""
    tokens = _tokens(pattern)

    def closure(states):
        states = set(states)
        for state in list(states):
            while state < len(tokens) and tokens[state] == "*":
                state += 1
                states.add(state)
        return states

    states = closure({0})
    for char in prefix:
        moved = set()
        for state in states:
            if state == len(tokens):
                continue
            if tokens[state] == "*":
                moved.add(state)
            elif fnmatch.fnmatchcase(char, tokens[state]):
                moved.add(state + 1)
        states = closure(moved)
        if not states:
            return False
    return True


def covers_name(pattern, name):
    """The file's name covers all its variants NAME-VARIANT."""
    return fnmatch.fnmatchcase(name, pattern) or could_extend(pattern, name + "-")


def covers_item(pattern, gate):
    """An item covers a row itself or one of its parts ROW/PART."""
    return fnmatch.fnmatchcase(gate, pattern) or could_extend(pattern, gate + "/")


def listed_accuracy_rows(pending_path, limits_paths, name="ogwire"):
    """Pending rows whose key would cover an accuracy row of the named configuration."""
    gates = accuracy_rows(limits_paths)
    found = []
    for row in read_rows(pending_path):
        if not covers_name(row.name, name):
            continue
        if not fnmatch.fnmatchcase("spec", row.check):
            continue
        covered = [gate for gate in gates if covers_item(row.item, gate)]
        if covered:
            found.append((row.number, row.key, covered))
    return found


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) < 2:
        print("usage: python -m ogwire.pending signoff/pending signoff/NAME.limits.toml...", file=sys.stderr)
        return 2
    try:
        found = listed_accuracy_rows(argv[0], argv[1:])
    except (OSError, PendingError) as error:
        print(f"pending: {error}", file=sys.stderr)
        return 1
    for number, key, covered in found:
        print(f"{argv[0]}:{number}: {key} stands for accuracy rows {', '.join(covered)}; "
              "an accuracy gate never stands pending", file=sys.stderr)
    return 1 if found else 0


if __name__ == "__main__":
    sys.exit(main())
