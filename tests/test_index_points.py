# ---------------------------------------------------------------------------
# tests/test_index_points.py
# Driver cell delay at the Liberty's grid points against ngspice
# ---------------------------------------------------------------------------

from pathlib import Path

import pytest

from ogwire import nets
from ogwire.kit import kit_file
from ogwire.timing import index_points, liberty, ngspice

DRIVER = index_points.DRIVER
NS     = 1e-9     # s; pytest.approx holds 1e-12 absolute unless told, so s and F go in the Liberty's ns and pF
PF     = 1e-12    # F


def _stub(monkeypatch, rise, fall, vdd=1.2):
    values = {"near_rise": rise, "near_fall": fall, "near_end_rise": vdd, "near_end_fall": 0.0}
    monkeypatch.setattr(ngspice, "run", lambda *arguments, **keywords: dict(values))


def _log_run(monkeypatch, log):
    def run(deck_text, folder, name, timeout_s=ngspice.TIMEOUT, *, expected):
        return ngspice.parse(log, expected, Path(folder) / f"{name}.spice", Path(folder) / f"{name}.log")
    monkeypatch.setattr(ngspice, "run", run)


def _point(error, **values):
    base = dict(corner="typ", cell="sg13g2_buf_4", slew_position=2, load_position=4, slew_ns=0.0966,
                load=0.2592e-12, edge="rise", table=(1 + error) * 300e-12, ngspice=300e-12)
    base.update(values)
    return index_points.Point(**base)


# --- Grid -------------------------------------------------------------------

@pytest.mark.parametrize("slews, loads, message", [
    ((8,), (4,), "has no slew position 8; its input transition index runs 1 to 7"),
    ((0,), (4,), "has no slew position 0"),
    ((2,), (8,), "has no load position 8; its total output net capacitance index runs 1 to 7"),
    ((2,), (0,), "has no load position 0"),
    ((2,), (2.0,), "has no load position 2.0"),
    ((), (4,), "no slew position given"),
    ((2,), (), "no load position given"),
])
def test_position_off_the_index_fails(typ, slews, loads, message):
    with pytest.raises(ValueError, match=message):
        index_points.grid(typ, DRIVER, slews, loads)


def test_grid_point_is_the_liberty_text(typ):
    # Typical Liberty, cell sg13g2_buf_4, cell_fall: index_1 entry 4 is 0.3294,
    # index_2 entry 5 is 0.432, and row 4 reads "0.159644, 0.231784, 0.267445,
    # 0.325087, 0.421314, 0.581694, 0.848629"
    point, = index_points.grid(typ, DRIVER, [4], [5])
    assert (point.slew_position, point.load_position) == (4, 5)
    assert point.slew_ns == pytest.approx(0.3294)
    assert point.load / PF == pytest.approx(0.432)
    assert point.delays["fall"] / NS == pytest.approx(0.421314)


def test_grid_order_is_slews_then_loads(typ):
    points = index_points.grid(typ, DRIVER, [2, 4], [2, 5])
    assert [(point.slew_position, point.load_position) for point in points] == [(2, 2), (2, 5), (4, 2), (4, 5)]
    assert [point.load / PF for point in points] == pytest.approx([0.0936, 0.432] * 2)


def test_timing_sense_of_the_driver(typ):
    assert liberty.timing_sense(kit_file(typ.liberty), "sg13g2_buf_4", "A", "X") == "positive_unate"
    assert liberty.timing_sense(kit_file(typ.liberty), "sg13g2_inv_4", "A", "Y") == "negative_unate"
    with pytest.raises(liberty.LibertyError, match="0 timing arcs from B to X"):
        liberty.timing_sense(kit_file(typ.liberty), "sg13g2_buf_4", "B", "X")


# --- Edges ------------------------------------------------------------------

def test_rise_pairs_with_cell_rise_and_fall_with_cell_fall(tmp_path, monkeypatch, typ):
    # Typical Liberty at 0.0966 ns and 0.2592 pF: cell_rise 0.305124 ns, cell_fall 0.258456 ns
    _stub(monkeypatch, rise=280e-12, fall=210e-12)
    rise, fall = index_points.measure_point(typ, DRIVER, 2, 4, tmp_path)
    assert (rise.edge, rise.ngspice, rise.table / NS) == ("rise", 280e-12, pytest.approx(0.305124))
    assert (fall.edge, fall.ngspice, fall.table / NS) == ("fall", 210e-12, pytest.approx(0.258456))
    assert rise.error == pytest.approx(305.124 / 280 - 1)
    assert rise.load / PF == pytest.approx(0.2592) and rise.slew_ns == pytest.approx(0.0966)


def test_inverting_driver_pairs_input_rise_with_cell_fall(tmp_path, monkeypatch, typ):
    # sg13g2_inv_4 at 0.0966 ns and 0.2592 pF: the input's rising edge gives the falling output
    inverter = nets.Cell("sg13g2_inv_4", "A", "Y")
    point, = index_points.grid(typ, inverter, [2], [4])
    _stub(monkeypatch, rise=150e-12, fall=190e-12)
    rise, fall = index_points.measure_point(typ, inverter, 2, 4, tmp_path)
    assert (rise.ngspice, rise.table) == (190e-12, point.delays["rise"])
    assert (fall.ngspice, fall.table) == (150e-12, point.delays["fall"])


# --- Failed runs ------------------------------------------------------------

def test_garbled_measurement_fails(tmp_path, monkeypatch, typ):
    _log_run(monkeypatch, "near_rise = 2.8e-10\nnear_fall = 2.1e-1O\nnear_end_rise = 1.2\nnear_end_fall = 0\n")
    with pytest.raises(ngspice.NgspiceError, match="measurement near_fall is not a number"):
        index_points.measure_point(typ, DRIVER, 2, 4, tmp_path)


def test_failed_measurement_fails(tmp_path, monkeypatch, typ):
    _log_run(monkeypatch, "near_rise = 2.8e-10\n"
                          "meas tran near_fall trig v(in) val=0.6 td=1e-9 cross=1 targ v(near) val=0.6 failed!\n")
    with pytest.raises(ngspice.NgspiceError, match="measurement near_fall failed"):
        index_points.measure_point(typ, DRIVER, 2, 4, tmp_path)


def test_unsettled_output_fails(tmp_path, monkeypatch, typ):
    _stub(monkeypatch, rise=280e-12, fall=210e-12, vdd=0.9)
    with pytest.raises(ValueError, match="not settled"):
        index_points.measure_point(typ, DRIVER, 2, 4, tmp_path)


# --- Worst ------------------------------------------------------------------

@pytest.mark.parametrize("small, large", [(0.05, -0.12), (-0.05, 0.12), (0.05, 0.12), (-0.05, -0.12)])
def test_worst_by_magnitude_in_both_orders(small, large):
    points = [_point(small), _point(large, load_position=5)]
    for order in (points, points[::-1]):
        chosen = index_points.worst(order)
        assert chosen.load_position == 5
        assert chosen.error == pytest.approx(large)


def test_worst_refuses_nothing_and_nan():
    with pytest.raises(index_points.IndexPointError, match="no grid point"):
        index_points.worst([])
    with pytest.raises(index_points.IndexPointError, match="is not a number"):
        index_points.worst([_point(0.1), _point(0.1, table=float("nan"))])


def test_figures_of_a_corner():
    points = [_point(0.05), _point(-0.12, edge="fall"), _point(0.10, load_position=5)]
    values = index_points.figures(points)
    assert values["index_error_worst_pct"] == pytest.approx(12)
    assert values["index_error_minimum_pct"] == pytest.approx(-12)
    assert values["index_error_maximum_pct"] == pytest.approx(10)
    assert values["index_excess_minimum_ps"] == pytest.approx(-36)
    assert values["index_excess_maximum_ps"] == pytest.approx(30)
    assert values["index_points"] == 3


# --- ngspice ----------------------------------------------------------------

def test_load_step_against_hand(tmp_path, typ):
    """Two runs at 0.3294 ns, into 0.001 pF and 0.2592 pF: the delay step on each
    edge within 25% of 0.69 Rdrv dC, Rdrv from the Liberty's slope (1.0 kΩ)."""
    points = index_points.measure(typ, tmp_path, slew_positions=[4], load_positions=[1, 4], workers=2)
    assert [(point.load_position, point.edge) for point in points] == [(1, "rise"), (1, "fall"),
                                                                        (4, "rise"), (4, "fall")]
    for point in points:
        assert (tmp_path / index_points.run_name(typ, 4, point.load_position) / "lumped.log").is_file()
        # The timed nets put the Liberty 8% to 14% slow into a lumped load
        assert abs(point.error) < 0.25

    drive = liberty.drive_resistance(kit_file(typ.liberty), "sg13g2_buf_4")
    hand = 0.69 * drive * (0.2592e-12 - 0.001e-12)
    step = {point.edge: point.ngspice for point in points[2:]}
    for point in points[:2]:
        step[point.edge] -= point.ngspice
    for edge in ("rise", "fall"):
        assert abs(step[edge] / hand - 1) < 0.25

    # Rdrv is the rising edge's; the falling edge is the stronger, by about 20%
    assert step["fall"] < step["rise"]
