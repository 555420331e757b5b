# ---------------------------------------------------------------------------
# tests/test_tolerances.py
# pytest.approx on tiny literals states its absolute tolerance
# ---------------------------------------------------------------------------

import ast
import operator
from pathlib import Path

TESTS = Path(__file__).resolve().parent

# pytest.approx keeps 1e-12 absolute when only rel is given, so a literal in
# F, s or m (1e-15 F, 1e-12 s) passes almost anything unless abs is stated
SMALL = 1e-9

OPERATORS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul, ast.Div: operator.truediv,
             ast.Pow: operator.pow}


def _numbers(node):
    """The numbers of a constant expression: numbers, signs, arithmetic, tuples and lists."""
    if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)) and not isinstance(node.value, bool):
        return [node.value]
    if isinstance(node, ast.UnaryOp) and isinstance(node.op, (ast.USub, ast.UAdd)):
        return [-value if isinstance(node.op, ast.USub) else value for value in _numbers(node.operand)]
    if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
        left, right = _numbers(node.left), _numbers(node.right)
        if len(left) == 1 and len(right) == 1:
            return [OPERATORS[type(node.op)](left[0], right[0])]
        if isinstance(node.op, ast.Mult) and len(right) == 1 and isinstance(right[0], int):
            return left * right[0]
    if isinstance(node, (ast.Tuple, ast.List)):
        return [value for element in node.elts for value in _numbers(element)]
    raise ValueError(f"not a constant expression: {ast.dump(node)}")


def _is_approx(node):
    function = node.func
    if isinstance(function, ast.Attribute):
        return function.attr == "approx" and isinstance(function.value, ast.Name) and function.value.id == "pytest"
    return isinstance(function, ast.Name) and function.id == "approx"


def unbounded(source, name="<source>"):
    """Where source calls pytest.approx on a literal under SMALL with no abs."""
    found = []
    for node in ast.walk(ast.parse(source)):
        if not (isinstance(node, ast.Call) and _is_approx(node) and node.args):
            continue
        if any(keyword.arg == "abs" for keyword in node.keywords):
            continue
        try:
            values = _numbers(node.args[0])
        except ValueError:
            continue
        if any(0 < abs(value) < SMALL for value in values):
            found.append((name, node.lineno))
    return sorted(found)


# --- Tests ------------------------------------------------------------------

def test_no_tiny_literal_leans_on_the_default_floor():
    paths = sorted(TESTS.glob("test_*.py"))
    assert Path(__file__).resolve() in paths
    found = [place for path in paths for place in unbounded(path.read_text(encoding="utf-8"), path.name)]
    assert found == []


def test_planted_farad_and_second_literals_are_caught():
    planted = ("assert c == pytest.approx(2e-13, rel=1e-4)\n"
               "assert t == pytest.approx([0.0936e-12, 0.432e-12] * 2)\n"
               "assert t == pytest.approx(-0.161e-9, rel=1e-5)\n"
               "assert c == approx(3e-11 * (1 + 2.25e-3))\n")
    assert unbounded(planted) == [("<source>", 1), ("<source>", 2), ("<source>", 3), ("<source>", 4)]


def test_planted_checks_in_their_unit_or_with_abs_pass():
    planted = ("assert c / FF == pytest.approx(200, rel=1e-4)\n"
               "assert c == pytest.approx(2e-13, rel=1e-4, abs=0)\n"
               "assert c == pytest.approx(wire.capacitance, rel=1e-3)\n"
               "assert error == pytest.approx(0)\n"
               "assert ratio == pytest.approx(0.0966)\n")
    assert unbounded(planted) == []
