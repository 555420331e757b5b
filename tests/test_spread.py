# ---------------------------------------------------------------------------
# tests/test_spread.py
# Spread table of the stack questions
# ---------------------------------------------------------------------------

import json
import math

import pytest

from ogwire import solver, spread, stack
from ogwire.units import EPS0

QUESTIONS = ["ground_plane", "tild1", "topmetal2_cover", "tild0"]


def series_plate(w, t, h, dielectric, box_factor=30.0, limit=0.003):
    """Stub solver: the series plate under the line plus a fixed fringe."""
    bottom, gap = 0.0, 0.0
    for top, er in dielectric:
        gap += (min(top, h) - bottom) / er
        bottom = top
        if top >= h:
            break
    c = EPS0 * (w / gap + 2.0)
    return solver.Solution(c=c, error=1e-4, values=(c, c, c), levels=(0, 1, 2), order=math.nan, seconds=0.0)


@pytest.fixture(scope="module")
def real_rows():
    return spread.spread_table()


def test_table_with_a_stub_solver(monkeypatch):
    monkeypatch.setattr(solver, "capacitance", series_plate)
    rows = spread.spread_table()
    assert [row["question"] for row in rows] == QUESTIONS
    for row in rows:
        assert row["spread_pct"] == pytest.approx(100 * (row["process_spec"] / row["itf"] - 1))
    assert [row["itf_error_pct"] for row in rows[1:]] == pytest.approx([0.01] * 3)
    # Equal values on every mesh leave the plate's area term no error
    assert rows[0]["itf_error_pct"] == 0.0
    json.dumps(rows)

    # The stub's plate is the series plate: 1.438 µm of ITF stack against 1.038 µm
    ground = rows[0]
    assert ground["itf"] == pytest.approx(29.665, rel=1e-3)
    assert ground["process_spec"] == pytest.approx(34.959, rel=1e-3)
    assert ground["limits"]["name"] == "CAMET1SUB"


def test_spread_sign_both_ways(monkeypatch):
    # TILD1 puts Metal2 0.04 µm higher in the specification reading: a stub
    # rising with h gives a positive spread, one falling with h a negative one
    for slope, sign in ((1.0, 1.0), (-1.0, -1.0)):
        def fake(w, t, h, dielectric, box_factor=30.0, limit=0.003, slope=slope):
            c = EPS0 * (10.0 + slope * h / 1e-6)
            return solver.Solution(c=c, error=0.0, values=(c, c, c), levels=(0, 1, 2), order=math.nan, seconds=0.0)
        monkeypatch.setattr(solver, "capacitance", fake)
        row = next(r for r in spread.spread_table() if r["question"] == "tild1")
        assert math.copysign(1.0, row["spread_pct"]) == sign


def test_unknown_question_fails():
    with pytest.raises(stack.StackError, match="nokit"):
        spread._measure(stack.build_stack(), "nokit")


def test_real_table(real_rows):
    rows = {row["question"]: row for row in real_rows}
    assert list(rows) == QUESTIONS

    # Only the specification's ground plane meets CAMET1SUB
    ground = rows["ground_plane"]
    assert ground["itf"] < ground["limits"]["min"] <= ground["process_spec"] <= ground["limits"]["max"]

    # The nitride sits 1.5 µm higher, so the specification's cover adds capacitance
    assert rows["topmetal2_cover"]["spread_pct"] > 0

    for row in real_rows:
        assert math.isfinite(row["spread_pct"])
        assert max(row["itf_error_pct"], row["process_spec_error_pct"]) < 0.3


def test_report(real_rows):
    text = spread.format_report(real_rows, stack.build_stack())
    assert "| Question |" in text
    for question in QUESTIONS:
        assert f"| {question} |" in text
    assert "aF/µm²" in text and "aF/µm |" in text
    assert "the ITF reading (" in text and "lies outside that band" in text
    assert "Richardson" in text
