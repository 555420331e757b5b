# ---------------------------------------------------------------------------
# tests/test_spread.py
# Spread table of the stack questions
# ---------------------------------------------------------------------------

import json
import math

import pytest

from ogwire import spread
from ogwire.field import solver
from ogwire.kit import stack
from ogwire.units import EPS0, UM

QUESTIONS = ["ground_plane", "tild1", "topmetal2_cover", "ild0_nitride", "tild0"]


# --- Stub solver ------------------------------------------------------------

MESH = (1 + 2e-3, 1 + 1e-3, 1.0)    # stub factors on levels 0, 1, 2

# Equal steps from level to level give an observed order of 0, outside the
# band, so Richardson takes first order: c (1 - 2e-3) and an estimate of
# 2e-3 / 0.998 = 0.2004%
STUB_ERROR_PCT = 100 * 2e-3 / (1 - 2e-3)


def _solution(c):
    return solver.Solution(c=c, error=STUB_ERROR_PCT / 100, values=tuple(c * factor for factor in MESH),
                           levels=(0, 1, 2), order=math.nan, seconds=0.0)


def series_plate(w, t, h, dielectric, box_factor=30.0, limit=0.003):
    """Stub solver: the series plate under the line plus a fixed fringe."""
    bottom, gap = 0.0, 0.0
    for top, er in dielectric:
        gap += (min(top, h) - bottom) / er
        bottom = top
        if top >= h:
            break
    return _solution(EPS0 * (w / gap + 2.0))


def test_table_with_a_stub_solver(monkeypatch):
    monkeypatch.setattr(solver, "capacitance", series_plate)
    table = spread.spread_table()
    json.dumps(table)
    rows = {row["question"]: row for row in table}
    assert list(rows) == QUESTIONS

    # The stub's plate is the series plate under Metal1, in µm of vacuum
    # 0.4 / 3.95 + 0.05 / 6.5 + 0.59 / 4.1 = 0.25286 for field oxide,
    # ILD0 nitride and oxide, plus 0.4 / 8.85 of trench in the ITF reading
    ground = rows["ground_plane"]
    assert ground["itf"] == pytest.approx(29.706, rel=1e-3)
    assert ground["process_spec"] == pytest.approx(35.016, rel=1e-3)
    assert ground["spread_pct"] == pytest.approx(17.875, abs=1e-2)
    assert ground["limits"]["name"] == "CAMET1SUB"

    # Metal2 at w = 0.2 µm, gap 0.4 / 3.95 + 0.05 / 6.5 + (h - 0.45) / 4.1
    # specification h = 2.000  gap 0.48701  C / eps0 = 0.2 / 0.48701 + 2 = 2.41067
    # ITF           h = 1.960  gap 0.47725  C / eps0 = 0.2 / 0.47725 + 2 = 2.41907
    # spread 2.41067 / 2.41907 - 1 = -0.347%
    assert rows["tild1"]["spread_pct"] == pytest.approx(-0.347, abs=1e-3)

    # Metal1 at w = 0.16 µm, the same gap
    # specification h = 1.040  gap 0.25286  C / eps0 = 2.63276
    # ITF           h = 1.082  gap 0.26310  C / eps0 = 2.60812
    # spread +0.945%
    assert rows["tild0"]["spread_pct"] == pytest.approx(0.945, abs=1e-3)

    # Metal1 again, 50 nm of nitride under 590 nm of oxide, or 40 under 600
    # gap 0.25286 against 0.25376, C / eps0 2.63276 against 2.63051: +0.085%
    assert rows["ild0_nitride"]["spread_pct"] == pytest.approx(0.085, abs=1e-3)

    # The stub reads no dielectric above the line, where the cover lies
    assert rows["topmetal2_cover"]["spread_pct"] == pytest.approx(0.0, abs=1e-9)

    for row in table:
        assert row["itf_error_pct"] == pytest.approx(STUB_ERROR_PCT, rel=1e-6)
        assert row["process_spec_error_pct"] == pytest.approx(STUB_ERROR_PCT, rel=1e-6)


def test_spread_sign_both_ways(monkeypatch):
    # TILD1 puts Metal2 0.04 µm higher in the specification reading: a stub
    # rising with h gives a positive spread, one falling with h a negative one
    for slope, sign in ((1.0, 1.0), (-1.0, -1.0)):
        def fake(w, t, h, dielectric, box_factor=30.0, limit=0.003, slope=slope):
            return _solution(EPS0 * (w / UM + 10.0 + slope * h / UM))
        monkeypatch.setattr(solver, "capacitance", fake)
        row = next(r for r in spread.spread_table() if r["question"] == "tild1")
        assert math.copysign(1.0, row["spread_pct"]) == sign


# --- Garbled measures -------------------------------------------------------

def test_width_independent_solver_fails(monkeypatch):
    monkeypatch.setattr(solver, "capacitance", lambda w, t, h, dielectric, **_: _solution(EPS0 * 10.0))
    with pytest.raises(stack.StackError) as failure:
        spread.spread_table()
    message = str(failure.value)
    assert message.startswith("ground_plane: Metal1 plate over substrate (CAMET1SUB): ITF reading: ")
    assert "does not grow with the width" in message


@pytest.mark.parametrize("bad", [math.nan, 0.0, -1e-3, math.inf])
@pytest.mark.parametrize("reading", ["ITF", "specification"])
def test_garbled_plate_fails(monkeypatch, bad, reading):
    # Metal1 sits 1.44 µm over the ITF ground plane and 1.04 µm over the specification's
    def area(t, h, dielectric):
        garbled = h > 1.2 * UM if reading == "ITF" else h < 1.2 * UM
        return solver.Plate(bad if garbled else 3.0e-5, 1e-4, 1e-4)
    monkeypatch.setattr(solver, "area_capacitance", area)
    label = rf"ground_plane: Metal1 plate over substrate \(CAMET1SUB\): {reading} reading gives"
    with pytest.raises(stack.StackError, match=label):
        spread.spread_table()


def test_nan_line_fails(monkeypatch):
    # Only the tild1 probe, Metal2 at its 0.2 µm minimum width, gives nan
    def line(w, t, h, dielectric, **_):
        return _solution(math.nan) if w == pytest.approx(0.2 * UM) else series_plate(w, t, h, dielectric)
    monkeypatch.setattr(solver, "capacitance", line)
    label = r"tild1: Metal2 line, w = 0.2 µm \(minimum width\): ITF reading gives nan aF/µm"
    with pytest.raises(stack.StackError, match=label):
        spread.spread_table()


def test_unknown_question_fails():
    with pytest.raises(stack.StackError, match="nokit"):
        spread._measure(stack.build_stack(), "nokit")


# --- Kit stack --------------------------------------------------------------

@pytest.fixture(scope="module")
def real_rows():
    return spread.spread_table()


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
