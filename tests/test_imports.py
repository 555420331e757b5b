# ---------------------------------------------------------------------------
# tests/test_imports.py
# Package imports run one way, stage by stage
# ---------------------------------------------------------------------------

import ast
from pathlib import Path

PACKAGE = Path(__file__).resolve().parents[1] / "ogwire"

# Each group may import itself and the groups above it, never one below
ORDER = (
    "ogwire.units",
    "ogwire.revision",
    "ogwire.pending",
    "ogwire.kit",
    "ogwire.nets",
    "ogwire.formulas",
    "ogwire.field",
    "ogwire.study",
    "ogwire.spread",
    "ogwire.models",
    "ogwire.timing",
    "ogwire.bench",
    "ogwire.reports",
    "ogwire.cli",
    "ogwire.__main__",
)


def _group(module):
    found = [group for group in ORDER if module == group or module.startswith(group + ".")]
    assert len(found) == 1, f"{module} belongs to no group of ORDER"
    return found[0]


def _imports(path):
    """The ogwire modules one source file imports, at any depth in the file."""
    tree = ast.parse(path.read_text(encoding="utf-8"))
    found = set()
    for node in ast.walk(tree):
        if isinstance(node, ast.ImportFrom) and node.module and node.module.startswith("ogwire"):
            found |= {f"{node.module}.{alias.name}" for alias in node.names}
        elif isinstance(node, ast.Import):
            found |= {alias.name for alias in node.names if alias.name.startswith("ogwire")}
    return found


def graph():
    """Module name to the ogwire names it imports, for every module but the
    package's own __init__, which holds its banner alone."""
    modules = {}
    for path in sorted(PACKAGE.rglob("*.py")):
        parts = path.relative_to(PACKAGE.parent).with_suffix("").parts
        name = ".".join(parts[:-1] if parts[-1] == "__init__" else parts)
        if name != "ogwire":
            modules[name] = _imports(path)
    return modules


def violations(modules):
    """(module, imported) pairs that import from a later group."""
    found = []
    for name, imported in modules.items():
        rank = ORDER.index(_group(name))
        for target in sorted(imported):
            if ORDER.index(_group(target)) > rank:
                found.append((name, target))
    return found


# --- Tests ------------------------------------------------------------------

def test_every_import_runs_one_way():
    assert violations(graph()) == []


def test_every_module_has_a_group():
    for name in graph():
        _group(name)


def test_a_model_module_importing_timing_is_caught():
    planted = {"ogwire.models.spef": {"ogwire.timing.nets"}, "ogwire.timing.ladder": {"ogwire.models.sample"}}
    assert violations(planted) == [("ogwire.models.spef", "ogwire.timing.nets")]


def test_imports_inside_functions_are_seen(tmp_path):
    source = tmp_path / "late.py"
    source.write_text("def run():\n    from ogwire.reports import timing\n", encoding="utf-8")
    assert _imports(source) == {"ogwire.reports.timing"}
