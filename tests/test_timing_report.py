# ---------------------------------------------------------------------------
# tests/test_timing_report.py
# Timed-net report: both calculators side by side
# ---------------------------------------------------------------------------

import dataclasses

import pytest

from ogwire import nets
from ogwire.reports import timing as report
from ogwire.timing import arnoldi, follower, index_points, timed

PS = 1e-12

# The lumped load of every stand-in path, F, and the buffer's Arnoldi
# driver model on its arcs at 0.0966 ns there
LOAD     = 0.147e-12
BUFFER   = nets.Cell("sg13g2_buf_4", "A", "X")
BRANCHES = {"rise": "ceff", "fall": "fallback"}


def _timing(**values):
    base = dict(net="metal2_2mm", corner="typ", slew_ns=0.0966, edge="rise", calculator="dmp_ceff_elmore",
                sections=40, convergence=0.0001, ngspice_path=300e-12, ngspice_net=80e-12, solver_path=299e-12,
                ngspice_lumped=250e-12, sta_path=330e-12, sta_net=70e-12, sta_lumped=275e-12, sta_messages=0,
                load=LOAD)
    base.update(values)
    return timed.Timing(**base)


def _both(**values):
    default = _timing(**values)
    return [default, dataclasses.replace(default, calculator="arnoldi", sta_path=345e-12, sta_net=90e-12)]


@pytest.fixture
def typ(corners):
    return corners["typ"]


def _model(corner, edge):
    """The rslew/rdelay and branch cells of the buffer's arc at the stand-in load."""
    drive = arnoldi.arc_drive(corner, BUFFER, edge, 0.0966, LOAD)
    assert drive.branch == BRANCHES[edge]
    return [f"{drive.ratio:.4f}", drive.branch]


def test_paths_put_the_calculators_side_by_side(typ):
    text = report.paths_section(typ, _both() + _both(edge="fall", ngspice_path=280e-12), BUFFER)
    # The path table comes first, then the net arcs of the same paths
    rows = {edge: next([cell.strip() for cell in line.strip("|").split("|")] for line in text.splitlines()
                       if line.startswith(f"| metal2_2mm | 0.0966 | {edge} |")) for edge in ("rise", "fall")}
    # ngspice 300 ps; default 330 ps (+10%, less its 25 ps lumped excess +1.67%); Arnoldi 345 ps (+15%)
    assert rows["rise"][4:14] == ["300.00", "330.00", "+10.00", "+1.67", "345.00", "+15.00", "+6.67",
                                  *_model(typ, "rise"), "+0.334"]
    assert rows["fall"][11:13] == _model(typ, "fall")


def test_paths_without_a_load_fail(typ):
    timings = [dataclasses.replace(timing, load=None) for timing in _both()]
    with pytest.raises(timed.TimedError, match="metal2_2mm 0.0966 ns rise at typ: no load recorded"):
        report.paths_section(typ, timings, BUFFER)


def test_worst_section_takes_each_calculator_apart(corners):
    near = _both()
    far = [_timing(net="metal2_4mm", sta_path=264e-12),
           _timing(net="metal2_4mm", calculator="arnoldi", sta_path=306e-12)]
    for timings in (near + far, far + near):
        text = report.worst_section([corners["typ"]], {"typ": timings}, BUFFER)
        row = next(line for line in text.splitlines() if line.startswith("| typ | path error |"))
        # The default's worst is the faster metal2_4mm (-12%), Arnoldi's the slower metal2_2mm (+15%)
        assert "| -12.000 | metal2_4mm 0.0966 ns rise |" in row
        ratio, branch = _model(corners["typ"], "rise")
        assert row.rstrip().endswith(f"| +15.000 | metal2_2mm 0.0966 ns rise | {ratio} | {branch} |")
        lumped = next(line for line in text.splitlines() if line.startswith("| typ | lumped cell |"))
        assert lumped.rstrip().endswith("| – | – |")


def test_worst_by_net_takes_each_net_and_calculator_apart(corners, sample_nets):
    # Arnoldi's falling path, 340 ps, reads below its rising one, so both of its worst are the rise
    fall = _both(edge="fall", sta_path=318e-12, solver_path=302e-12)
    near = _both() + [fall[0], dataclasses.replace(fall[1], sta_path=340e-12)]
    far = [_timing(net="metal2_4mm", sta_path=264e-12, solver_path=297e-12),
           _timing(net="metal2_4mm", calculator="arnoldi", sta_path=306e-12, solver_path=297e-12)]
    written = [sample_nets["metal2_2mm"], sample_nets["metal2_4mm"]]
    for timings in (near + far, far[::-1] + near[::-1]):
        text = report.nets_section(written, [corners["typ"]], {"typ": timings})
        rows = {line.split("|")[1].strip(): [cell.strip() for cell in line.strip("|").split("|")]
                for line in text.splitlines() if line.startswith("| metal2_")}
        # metal2_2mm: default 330 ps rising and 318 ps falling against 300 ps, less the
        # 25 ps lumped excess +1.67% and -2.33%; Arnoldi 345 ps; wire model 300 ps
        # against the solver ladder's 299 ps rising and 302 ps falling, over the latter
        model = _model(corners["typ"], "rise")
        assert rows["metal2_2mm"] == ["metal2_2mm", "Metal2", "typ", "+10.00", "+15.00", *model, "-2.33", "+6.67",
                                      *model, "-0.662"]
        # metal2_4mm: default 264 ps (-12%, less cell -20.33%), Arnoldi 306 ps (+2%, less
        # cell -6.33%), wire model 3 ps over 297 ps
        assert rows["metal2_4mm"] == ["metal2_4mm", "Metal2", "typ", "-12.00", "+2.00", *model, "-20.33", "-6.33",
                                      *model, "+1.010"]


def test_worst_by_net_without_a_timing_fails(corners, sample_nets):
    with pytest.raises(timed.TimedError, match="net metal2_4mm at typ: no timing"):
        report.nets_section([sample_nets["metal2_2mm"], sample_nets["metal2_4mm"]], [corners["typ"]],
                            {"typ": _both()})


def test_a_path_timed_by_one_calculator_fails(typ):
    with pytest.raises(timed.TimedError, match="timed by dmp_ceff_elmore, not by each of"):
        report.paths_section(typ, [_timing()], BUFFER)
    with pytest.raises(timed.TimedError, match="timed by arnoldi, not by each of"):
        report.corner_lines(typ, "sg13g2_buf_4", _both()[1:])


def test_corner_lines_name_the_driver(typ):
    lines = report.corner_lines(typ, "ogw_inv4", _both() + _both(edge="fall")).splitlines()
    assert lines[0] == "typ: ogw_inv4, 2 paths"


def test_grid_points_in_picofarads_and_picoseconds(corners):
    point = index_points.Point(corner="typ", cell="sg13g2_buf_4", slew_position=2, load_position=2,
                               slew_ns=0.0966, load=0.0936e-12, edge="fall", table=165.06e-12, ngspice=146.94e-12)
    text = report.index_section([corners["typ"]], {"typ": [point]})
    assert "| typ | 0.0966 | 0.0936 | fall | 165.06 | 146.94 | +12.33 |" in text
    assert report.index_line(corners["typ"], [point]).endswith("worst +12.332% at 0.0966 ns, 0.0936 pF, fall")


# --- Against the kit cell ---------------------------------------------------

def _held(net, slew_ns, kit_path, edge="fall"):
    return _timing(net=net, slew_ns=slew_ns, edge=edge, kit_path=kit_path)


def _kit_rows(corners, timings):
    text = report.kit_cell_section([corners["typ"]], {"typ": timings})
    return {line.split("|")[2].strip(): [cell.strip() for cell in line.strip("|").split("|")]
            for line in text.splitlines() if line.startswith("| typ |")}


def test_kit_cell_row_names_the_path_that_gave_the_worst(corners):
    # 300 ps against 297 ps is +1.010%, against 306 ps -1.961%
    timings = [_held("metal2_2mm", 0.0966, 297e-12), _held("metal2_4mm", 0.3294, 306e-12),
               _held("metal2_2mm", 0.0966, 300e-12, edge="rise")]
    for order in (timings, timings[::-1]):
        rows = _kit_rows(corners, order)
        assert rows["fall"][2:] == ["300.00", "306.00", "-1.961", "metal2_4mm 0.3294 ns fall"]


def test_kit_cell_row_names_every_path_that_shares_the_worst(corners):
    rise = _held("metal2_2mm", 0.0966, 300e-12, edge="rise")
    equal = [_held("metal2_2mm", 0.0966, 300e-12), _held("metal2_4mm", 0.0966, 300e-12), rise]
    assert _kit_rows(corners, equal)["fall"][5] == "all 2 paths, first metal2_2mm 0.0966 ns fall"
    shared = [equal[0], _held("metal2_4mm", 0.0966, 297e-12), _held("topmetal2_1mm", 0.3294, 297e-12), rise]
    assert _kit_rows(corners, shared)["fall"][5] == "metal2_4mm 0.0966 ns fall; topmetal2_1mm 0.3294 ns fall"


# --- Emitter follower -------------------------------------------------------

LIMITS = {"bvceo": 1.4, "icmax": 3.5e-3, "emitter_um": (0.07, 0.9)}


def _follower(corner, hand_rise=14.4e-12, hand_fall=60.2e-12, ic_peak=5.3e-3):
    settings = follower.read_settings()
    stage = follower.read_stage(settings.netlist, settings.cell)
    bias = follower.Bias(gm=0.032, beta=731, collector=1e-3, base_resistance=55.9, out_low=0.0555,
                         input_capacitance=3.67e-15)
    timing = follower.Timing("topmetal2_5mm", corner.name, 0.0186, "rise", 40, 0.0001, 13.58e-12, 12.21e-12,
                             13.57e-12, ic_peak, 1.1449, 0.001)
    hand = follower.Hand("topmetal2_5mm", 0.0186, bias.output_resistance, 495.5e-15, 1.38e-12, hand_rise,
                         hand_fall, 13.58e-12, 63.12e-12)
    return settings, follower.Corner(corner.name, stage, bias, (), (timing,), hand)


def _sections(corner, settings, result, sizing):
    return "\n".join(report.follower_sections(4, [corner], settings, {corner.name: result},
                                              {corner.name: sizing}, LIMITS))


def test_follower_hand_row_gives_ngspice_over_hand(typ):
    settings, result = _follower(typ)
    text = _sections(typ, settings, result, [(2, 5.3e-3)])
    row = next(line for line in text.splitlines() if line.startswith("| typ | 31.33 |"))
    # 13.58 ps over 14.40 ps is -5.69%, 63.12 ps over 60.20 ps +4.85%
    assert row == ("| typ | 31.33 | 495.50 | 1.380 | 14.40 | 13.58 | -5.69 | 60.20 | 63.12 | +4.85 |")
    swapped = _sections(typ, settings, _follower(typ, 60.2e-12, 14.4e-12)[1], [(2, 5.3e-3)])
    assert "| typ | 31.33 | 495.50 | 1.380 | 60.20 | 13.58 | -77.44 | 14.40 | 63.12 | +338.33 |" in swapped


def test_follower_sizing_marks_a_count_just_past_icmax(typ):
    settings, result = _follower(typ)
    text = _sections(typ, settings, result, [(1, 3.5e-3), (2, 7.002e-3)])
    assert "| typ | 1 | 3.500 | 3.500 | yes |" in text
    assert "| typ | 2 | 7.002 | 3.501 | no |" in text


def test_follower_worst_current_is_given_per_emitter(typ):
    settings, result = _follower(typ, ic_peak=5.297e-3)
    text = _sections(typ, settings, result, [(2, 5.297e-3)])
    assert "| typ | peak collector current | 5.297 mA, 2.648 mA per emitter (at most 3.5) |" in text
    assert report.follower_line(typ, result, settings).startswith("typ: ogw_follower, 1 paths, worst wire model")
