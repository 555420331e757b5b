# ---------------------------------------------------------------------------
# tests/test_timed.py
# Timed nets: lumped deck, hand delay, figures, bench corner
# ---------------------------------------------------------------------------

import dataclasses
import math
import re
from pathlib import Path
from types import SimpleNamespace

import pytest

from ogwire import nets
from ogwire.bench import timed as timed_bench
from ogwire.kit import kit_file
from ogwire.models import sample, spef
from ogwire.timing import ladder, liberty, ngspice, opensta, timed

SIGNOFF   = Path(__file__).parent / "fixtures" / "signoff"
COMMITTED = Path(__file__).parents[1] / "models" / "layers.json"
HEADER    = SIGNOFF / "header_slow.spice"
CELLS     = SIGNOFF / "cells_sg13g2_buf_4.spice"
SLOWER    = 0.3294    # ns, fourth of the typical Liberty's index_1 for sg13g2_buf_4
BUFFER    = "sg13g2_buf_4"
FF        = 1e-15     # F; pytest.approx holds 1e-12 absolute unless told, so F goes in fF
PS        = 1e-12     # s, for the same reason


# --- Slews ------------------------------------------------------------------

def test_slews_are_the_second_and_fourth_index(typ):
    assert timed.slews(typ, "sg13g2_buf_4") == (0.0966, SLOWER)


def test_slew_tag_names_a_folder():
    assert timed.slew_tag(0.0966) == "s0p0966"
    assert timed.slew_tag(SLOWER) == "s0p3294"


# --- Lumped deck ------------------------------------------------------------

def test_lumped_deck_lines(sample_nets, typ):
    deck = ladder.lumped_deck(sample_nets["metal2_2mm"].driver, "net metal2_2mm", typ, 146.97e-15, SLOWER)
    lines = deck.splitlines()
    assert lines[0] == "* Driver sg13g2_buf_4 for net metal2_2mm at corner typ, input slew 0.3294 ns, load 146.97 fF"
    for line in (".lib cornerMOSlv.lib mos_tt", ".temp 25", ".include sg13g2_stdcell.spice",
                 "Xdriver near in vdd 0 sg13g2_buf_4", "Cload   near 0 1.469700000e-13", "set num_threads=1"):
        assert line in lines
    assert tuple(re.findall(r"^meas tran (\w+) ", deck, re.M)) == ladder.LUMPED_MEASUREMENTS
    assert "Xreceiver" not in deck and "$" not in deck


def _lumped(sample_nets, typ, folder):
    """The 2 mm Metal2 net's driver into 147 fF at the slower slew."""
    return ladder.lumped_delays(sample_nets["metal2_2mm"].driver, "net metal2_2mm", typ, 147e-15, SLOWER, folder)


@pytest.mark.parametrize("load", [0, -1e-15, math.nan, True])
def test_lumped_deck_refuses_a_bad_load(sample_nets, typ, load):
    with pytest.raises(ladder.LadderError, match="is not a positive capacitance"):
        ladder.lumped_deck(sample_nets["metal2_2mm"].driver, "net metal2_2mm", typ, load, SLOWER)


def test_lumped_output_must_settle(tmp_path, monkeypatch, sample_nets, typ):
    values = {"near_rise": 2.8e-10, "near_fall": 2.4e-10, "near_end_rise": 1.1879, "near_end_fall": 0.0}
    monkeypatch.setattr(ngspice, "run", lambda *arguments, **keywords: dict(values))
    with pytest.raises(ladder.LadderError, match="driver output at 1.188 V and 0 V"):
        _lumped(sample_nets, typ, tmp_path)
    values["near_end_rise"] = 1.1881
    assert _lumped(sample_nets, typ, tmp_path) == (2.8e-10, 2.4e-10)


def test_lumped_run_with_a_failed_measurement_fails(tmp_path, monkeypatch, sample_nets, typ):
    log = ("near_rise           =  2.828356e-10 targ=  4.474419e-10 trig=  1.645000e-10\n"
           "meas tran near_fall trig v(in) val=0.6 td=1e-9 cross=1 targ v(near) val=0.6 td=1e-9 cross=1 failed!\n")

    def run(deck_text, folder, name, timeout_s=ngspice.TIMEOUT, *, expected):
        deck = Path(folder) / f"{name}.spice"
        return ngspice.parse(log, expected, deck, Path(folder) / f"{name}.log")

    monkeypatch.setattr(ngspice, "run", run)
    with pytest.raises(ngspice.NgspiceError, match="measurement near_fall failed"):
        _lumped(sample_nets, typ, tmp_path)


def test_lumped_run_without_a_measurement_fails(tmp_path, monkeypatch, sample_nets, typ):
    log = "near_rise           =  2.828356e-10 targ=  4.474419e-10 trig=  1.645000e-10\n"

    def run(deck_text, folder, name, timeout_s=ngspice.TIMEOUT, *, expected):
        return ngspice.parse(log, expected, Path(folder) / f"{name}.spice", Path(folder) / f"{name}.log")

    monkeypatch.setattr(ngspice, "run", run)
    with pytest.raises(ngspice.NgspiceError, match="no measurement near_fall, near_end_rise, near_end_fall"):
        _lumped(sample_nets, typ, tmp_path)


# --- Runs in processes ------------------------------------------------------

def test_simulate_all_keeps_order_with_real_runs(tmp_path, models, sample_nets, typ):
    chosen = [sample_nets["topmetal2_5mm"], sample_nets["topmetal2_1mm"]]
    slews = {net.name: (0.0966,) for net in chosen}
    solver_c = {"topmetal2_5mm": 490.8e-15, "topmetal2_1mm": 98.17e-15}
    results = timed.simulate_all(models, chosen, typ, slews, solver_c, tmp_path, workers=2)
    assert [result.net for result in results] == ["topmetal2_5mm", "topmetal2_1mm"]
    for result in results:
        wire = sample.ladder(models, sample_nets[result.net], typ, result.convergence.sections)
        assert result.solver_c == solver_c[result.net]
        assert result.load / FF == pytest.approx(wire.capacitance / FF + 2.26339, rel=1e-4)

        # A few ohms of TopMetal2: the far end follows the driver, and the lumped
        # load gives the same delay within 1%
        assert result.convergence.delays.far_rise == pytest.approx(result.lumped[0], rel=0.01)
        assert result.convergence.delays.far_fall == pytest.approx(result.lumped[1], rel=0.01)
        run = tmp_path / BUFFER / f"{result.net}_typ_s0p0966"
        assert run == timed.run_folder(tmp_path, sample_nets[result.net], typ, 0.0966)
        assert (run / "solver" / "far_end.log").is_file() and (run / "lumped" / "lumped.log").is_file()

        # A kit driver is its own reference, so no kit-cell run
        assert result.kit_cell is None and not (run / "kit_cell").exists()

    # Five times the length, five times the C, well over twice the delay
    assert results[0].lumped[0] > 2 * results[1].lumped[0]


def test_simulate_all_fails_naming_net_corner_and_slew(tmp_path, models, sample_nets, typ):
    without = {name: value for name, value in models.items() if name != "TopMetal2"}
    net = sample_nets["topmetal2_1mm"]
    with pytest.raises(timed.TimedError, match="net topmetal2_1mm driven by sg13g2_buf_4 at typ, slew 0.0966 ns: "
                                               "NetError: .*has no model"):
        timed.simulate_all(without, [net], typ, {net.name: (0.0966,)}, {net.name: 98e-15}, tmp_path, workers=1)


def test_simulate_all_needs_a_net(tmp_path, models, typ):
    with pytest.raises(timed.TimedError, match="no net to time"):
        timed.simulate_all(models, [], typ, {}, {}, tmp_path, workers=1)


# --- Hand calculation -------------------------------------------------------

def test_path_delay_against_hand_calculation(tmp_path, models, sample_nets, typ):
    """t0 + 0.69 Rdrv (Cw + Cin) + 0.38 Rw Cw + 0.69 Rw Cin against the ngspice path,
    2 mm Metal2, typical corner, slower slew, each edge from its own lumped runs."""
    net = sample_nets["metal2_2mm"]
    wire = sample.ladder(models, net, typ, 40)
    c_in = liberty.pin_capacitance(kit_file(typ.liberty), "sg13g2_buf_1", "A")
    once = ladder.lumped_delays(net.driver, "net metal2_2mm", typ, wire.capacitance, SLOWER, tmp_path / "once")
    twice = ladder.lumped_delays(net.driver, "net metal2_2mm", typ, 2 * wire.capacitance, SLOWER, tmp_path / "twice")
    path = ladder.far_end_delays(wire, SLOWER, tmp_path / "path")

    hand = {}
    for index, edge in enumerate(timed.EDGES):
        drive = (twice[index] - once[index]) / (0.69 * wire.capacitance)
        intrinsic = once[index] - 0.69 * drive * wire.capacitance
        hand[edge] = (intrinsic + 0.69 * drive * (wire.capacitance + c_in)
                      + 0.38 * wire.resistance * wire.capacitance + 0.69 * wire.resistance * c_in)

        # Drive resistance of the same order as the Liberty's slope, 1 kΩ rising and 0.8 kΩ falling
        assert 600 < drive < 1400
    simulated = {"rise": path.far_rise, "fall": path.far_fall}
    for edge in timed.EDGES:
        assert abs(hand[edge] / simulated[edge] - 1) < 0.15

    # Rising is the slower edge by about 40 ps in both; a swapped edge turns the sign
    assert 0.5 < (hand["rise"] - hand["fall"]) / (simulated["rise"] - simulated["fall"]) < 2


# --- Timing figures ---------------------------------------------------------

def _timing(**values):
    base = dict(net="metal2_2mm", corner="typ", slew_ns=SLOWER, edge="rise", calculator="dmp_ceff_elmore",
                sections=40, convergence=0.0001,
                ngspice_path=300e-12, ngspice_net=80e-12, solver_path=300e-12, ngspice_lumped=250e-12,
                sta_path=330e-12, sta_net=88e-12, sta_lumped=275e-12, sta_messages=0)
    base.update(values)
    return timed.Timing(**base)


def test_errors_by_hand():
    timing = _timing(solver_path=298e-12)
    # 330 ps less the 25 ps that the Liberty adds into the lumped load, against 300 ps
    assert timing.path_error_less_cell == pytest.approx(5 / 300)
    assert timing.path_error == pytest.approx(0.10)
    assert timing.net_error == pytest.approx(8 / 80)
    assert timing.lumped_error == pytest.approx(0.10)
    assert timing.wire_model_error == pytest.approx(2 / 298)
    # A faster OpenSTA reads negative
    assert _timing(sta_path=270e-12).path_error == pytest.approx(-0.10)


@pytest.mark.parametrize("solver, model, within", [
    (30e-12, 31.99e-12, True),      # 1.99 ps under the 40 ps floor is 4.975%
    (30e-12, 32.01e-12, False),     # 2.01 ps is 5.025%
    (100e-12, 104.99e-12, True),    # above the floor, 4.99%
    (100e-12, 105.01e-12, False),   # 5.01%
    (100e-12, 94.99e-12, False),    # faster, 5.01%
])
def test_wire_model_row_is_five_percent_or_two_ps(solver, model, within):
    error = _timing(ngspice_path=model, solver_path=solver).wire_model_error
    assert (abs(100 * error) <= 5) is within


def test_net_arc_of_a_short_net_is_taken_against_40_ps():
    # A TopMetal2 net arc of 0.06 ps that OpenSTA reads as zero is 0.15% of 40 ps, not -100%
    assert _timing(ngspice_net=0.06e-12, sta_net=0.0).net_error == pytest.approx(-0.0015)
    assert _timing(ngspice_net=39e-12, sta_net=41e-12).net_error == pytest.approx(0.05)


def test_worst_in_both_orders():
    small, large = _timing(sta_path=310e-12), _timing(net="metal2_4mm", sta_path=270e-12)
    for order in ([small, large], [large, small]):
        timing, value = timed.worst(order, lambda item: item.path_error)
        assert timing is large
        assert value == pytest.approx(-0.10)


def test_worst_refuses_nothing_and_nan():
    with pytest.raises(timed.TimedError, match="no timing"):
        timed.worst([], lambda item: item.path_error)
    with pytest.raises(timed.TimedError, match="is not a number"):
        timed.worst([_timing(), _timing(sta_path=math.nan)], lambda item: item.path_error)


def test_figures_take_the_worst_of_each(sample_nets):
    default = [_timing(), _timing(net="metal2_4mm", edge="fall", sta_net=60e-12, convergence=0.0019,
                                  sta_messages=1),
               _timing(net="topmetal2_1mm", solver_path=290e-12, sta_lumped=240e-12)]
    arnoldi = [dataclasses.replace(timing, calculator="arnoldi", sta_path=312e-12, sta_net=84e-12,
                                   sta_lumped=lumped, sta_messages=0)
               for timing, lumped in zip(default, (262.5e-12, 262.5e-12, 240e-12))]
    for timings in (default + arnoldi, arnoldi + default):
        values = timed.figures(timings, list(sample_nets.values()))
        assert values["path_error_dmp_worst_pct"] == pytest.approx(10)
        assert values["net_arc_error_dmp_worst_pct"] == pytest.approx(25)
        assert values["lumped_error_dmp_worst_pct"] == pytest.approx(10)
        # topmetal2_1mm: 330 ps less the 10 ps under ngspice into the lumped load, against 300 ps
        assert values["path_less_cell_dmp_worst_pct"] == pytest.approx(100 * 40 / 300)
        assert values["path_error_arnoldi_worst_pct"] == pytest.approx(4)
        assert values["net_arc_error_arnoldi_worst_pct"] == pytest.approx(5)
        assert values["lumped_error_arnoldi_worst_pct"] == pytest.approx(5)
        # topmetal2_1mm: 312 ps and the 10 ps under ngspice into the lumped load, against 300 ps
        assert values["path_less_cell_arnoldi_worst_pct"] == pytest.approx(100 * 22 / 300)
        assert values["wire_model_worst_pct"] == pytest.approx(100 * 10 / 290)
        assert values["ladder_convergence_worst_pct"] == pytest.approx(0.19)
        assert values["sta_messages"] == 1
        assert (values["paths_dmp"], values["paths_arnoldi"]) == (3, 3)
        assert values["timed_nets"] == 3
        assert [values[f"timed_{name}"] for name in sample_nets] == [0, 1, 1, 0, 0, 0, 0, 1, 0]


@pytest.mark.parametrize("noisy", ["dmp_ceff_elmore", "arnoldi"])
def test_messages_of_either_calculator_reach_the_figure(sample_nets, noisy):
    timings = [_timing(calculator=calculator, sta_messages=2 if calculator == noisy else 0)
               for calculator in opensta.CALCULATORS]
    for order in (timings, timings[::-1]):
        assert timed.figures(order, list(sample_nets.values()))["sta_messages"] == 2


def test_figures_count_the_paths_of_each_calculator(sample_nets):
    # A calculator that timed no path gives no error rows, only its path count of 0
    values = timed.figures([_timing(), _timing(edge="fall")], list(sample_nets.values()))
    assert (values["paths_dmp"], values["paths_arnoldi"]) == (2, 0)
    assert values["path_error_dmp_worst_pct"] == pytest.approx(10)
    assert not [name for name in values if "arnoldi" in name and name != "paths_arnoldi"]


def test_calculator_labels_follow_opensta():
    assert tuple(timed.CALCULATOR_LABELS) == opensta.CALCULATORS


def test_figures_without_timings_keep_the_coverage_rows(sample_nets):
    values = timed.figures([], list(sample_nets.values()))
    assert values == {"paths_dmp": 0, "paths_arnoldi": 0, "timed_nets": 0,
                      **{f"timed_{name}": 0 for name in sample_nets}}


# --- SPEF of the corner -----------------------------------------------------

@pytest.fixture(scope="module")
def written(tmp_path_factory, models, sample_nets, corners):
    """metal2_2mm's SPEF at every corner and its netlist, under the buffer's folder."""
    folder = tmp_path_factory.mktemp("spef")
    spef.write([sample.ladder(models, sample_nets["metal2_2mm"], corner, 40) for corner in corners.values()],
               folder, "Written by tests/test_timed.py.")
    return folder


def test_spef_of_the_corner_is_taken(written, models, sample_nets, corners):
    wire = sample.ladder(models, sample_nets["metal2_2mm"], corners["slow"], 40)
    assert timed._spef(wire, written) == spef.spef_path(written, wire)


def test_spef_of_another_corner_fails(tmp_path, written, models, sample_nets, corners):
    typical = spef.spef_path(written, sample.ladder(models, sample_nets["metal2_2mm"], corners["typ"], 40))
    wire = sample.ladder(models, sample_nets["metal2_2mm"], corners["slow"], 40)
    (tmp_path / BUFFER).mkdir()
    spef.spef_path(tmp_path, wire).write_text(typical.read_text(encoding="utf-8"), encoding="utf-8")
    with pytest.raises(spef.SpefError, match="written for corner typ, read for corner slow"):
        timed._spef(wire, tmp_path)


def test_stale_spef_fails(written, models, sample_nets, corners):
    wire = sample.ladder(models, sample_nets["metal2_2mm"], corners["typ"], 40)
    stale = dataclasses.replace(wire, capacitance=wire.capacitance * (1 + 1.1e-6))
    with pytest.raises(timed.TimedError, match="run ogwire write"):
        timed._spef(stale, written)
    assert timed._spef(dataclasses.replace(wire, capacitance=wire.capacitance * (1 + 0.9e-6)), written)


# --- Inputs before any run --------------------------------------------------

def _no_runs(monkeypatch):
    def started(*arguments, **keywords):
        raise AssertionError("a run started")
    monkeypatch.setattr(ngspice, "run", started)
    monkeypatch.setattr(opensta, "run_script", started)


def test_inputs_of_every_corner_pass(written, models, sample_nets, corners, monkeypatch):
    _no_runs(monkeypatch)
    timed.check_inputs(models, [sample_nets["metal2_2mm"]], list(corners.values()), written)


def test_missing_spef_of_the_last_corner_fails_before_any_run(tmp_path, written, models, sample_nets, corners,
                                                              monkeypatch):
    _no_runs(monkeypatch)
    (tmp_path / BUFFER).mkdir()
    for path in (written / BUFFER).iterdir():
        if path.name != "metal2_2mm_fast.spef":
            (tmp_path / BUFFER / path.name).write_bytes(path.read_bytes())
    with pytest.raises(timed.TimedError, match="net metal2_2mm at fast: .*metal2_2mm_fast.spef: SPEF not found"):
        timed.check_inputs(models, [sample_nets["metal2_2mm"]], list(corners.values()), tmp_path)


def test_netlist_of_another_net_fails_before_any_run(tmp_path, written, models, sample_nets, corners, monkeypatch):
    _no_runs(monkeypatch)
    (tmp_path / BUFFER).mkdir()
    for path in (written / BUFFER).iterdir():
        (tmp_path / BUFFER / path.name).write_bytes(path.read_bytes())
    netlist = tmp_path / BUFFER / "metal2_2mm.v"
    netlist.write_text(netlist.read_text(encoding="utf-8").replace("module metal2_2mm ", "module other "),
                       encoding="utf-8")
    with pytest.raises(timed.TimedError, match="net metal2_2mm at typ: .*module other is not net metal2_2mm"):
        timed.check_inputs(models, [sample_nets["metal2_2mm"]], [corners["typ"]], tmp_path)


def test_liberty_with_other_delay_thresholds_fails_before_any_run(tmp_path, written, models, sample_nets, typ,
                                                                  monkeypatch):
    _no_runs(monkeypatch)
    text = kit_file(typ.liberty).read_text(encoding="utf-8")
    assert "output_threshold_pct_rise : 50;" in text
    (tmp_path / "libs.ref" / "sg13g2_stdcell" / "lib").mkdir(parents=True)
    shifted = tmp_path / typ.liberty
    shifted.write_text(text.replace("output_threshold_pct_rise : 50;", "output_threshold_pct_rise : 40;"),
                       encoding="utf-8")
    monkeypatch.setattr(timed, "kit_file", lambda relative: tmp_path / relative)
    with pytest.raises(timed.TimedError, match="corner typ: .*output_threshold_pct_rise is 40"):
        timed.check_inputs(models, [sample_nets["metal2_2mm"]], [typ], written)


def test_driver_missing_from_the_kit_netlist_fails_before_any_run(written, models, sample_nets, typ, monkeypatch):
    _no_runs(monkeypatch)
    net = dataclasses.replace(sample_nets["metal2_2mm"], receiver=nets.Cell("sg13g2_nocell_1", "A", "X"))
    with pytest.raises(timed.TimedError, match="net metal2_2mm at typ: .*no cell sg13g2_nocell_1"):
        timed.check_inputs(models, [net], [typ], written)


def _liberty_copy(tmp_path, corner, monkeypatch, cell, old, new):
    """The corner's Liberty with old replaced by new once inside one cell, read in place of the kit's."""
    text = kit_file(corner.liberty).read_text(encoding="utf-8")
    start = text.index(f"cell ({cell})")
    at = text.index(old, start)
    assert at < text.index("cell (", start + 1)
    (tmp_path / corner.liberty).parent.mkdir(parents=True)
    (tmp_path / corner.liberty).write_text(text[:at] + new + text[at + len(old):], encoding="utf-8")
    monkeypatch.setattr(timed, "kit_file", lambda relative: tmp_path / relative)


def test_driver_arc_of_no_single_sense_fails_before_any_run(tmp_path, written, models, sample_nets, typ,
                                                            monkeypatch):
    _no_runs(monkeypatch)
    _liberty_copy(tmp_path, typ, monkeypatch, BUFFER, "timing_sense : positive_unate;", "timing_sense : non_unate;")
    with pytest.raises(timed.TimedError, match="net metal2_2mm at typ: cell sg13g2_buf_4 arc A to X is non_unate"):
        timed.check_inputs(models, [sample_nets["metal2_2mm"]], [typ], written)


def test_kit_cell_without_a_supply_fails_before_any_run(tmp_path, models, inverter_nets, typ, monkeypatch):
    _no_runs(monkeypatch)
    path, text = ladder._kit_netlist()
    assert ".subckt sg13g2_inv_4 Y A VDD VSS\n" in text
    monkeypatch.setattr(ladder, "_kit_netlist", lambda: (path, text.replace(".subckt sg13g2_inv_4 Y A VDD VSS\n",
                                                                            ".subckt sg13g2_inv_4 Y A VDD\n")))
    with pytest.raises(timed.TimedError, match=re.escape("'.subckt sg13g2_inv_4 Y A VDD': kit cell sg13g2_inv_4 "
                                                         "has pins Y A VDD against input A, output Y")):
        timed.check_inputs(models, [inverter_nets["metal2_2mm"]], [typ], tmp_path)


def test_netlist_without_a_pin_of_its_liberty_cell_fails_before_any_run(tmp_path, models, inverter_nets, typ,
                                                                        monkeypatch):
    _no_runs(monkeypatch)
    _liberty_copy(tmp_path, typ, monkeypatch, "sg13g2_inv_4", "pin (A) {", "pin (B) {")
    with pytest.raises(timed.TimedError, match="cell sg13g2_inv_4: netlist pins Y A VDD VSS against the pins of "
                                               "Liberty cell sg13g2_inv_4"):
        timed.check_inputs(models, [inverter_nets["metal2_2mm"]], [typ], tmp_path)


def test_liberty_pins_in_the_order_of_their_groups(typ):
    assert liberty.pins(kit_file(typ.liberty), "sg13g2_inv_4") == ["Y", "A"]
    assert liberty.pins(kit_file(typ.liberty), "sg13g2_buf_4") == ["X", "A"]


@pytest.mark.parametrize("old, new, message", [
    ("pin (A) {", "pin () {", r"cell sg13g2_inv_4 has pins \['Y', ''\], not one name each"),
    ("cell (sg13g2_inv_4) {", "cell (sg13g2_inv_5) {", "no cell sg13g2_inv_4"),
])
def test_garbled_liberty_pins_fail(tmp_path, monkeypatch, typ, old, new, message):
    _liberty_copy(tmp_path, typ, monkeypatch, "sg13g2_inv_4", old, new)
    with pytest.raises(liberty.LibertyError, match=message):
        liberty.pins(timed.kit_file(typ.liberty), "sg13g2_inv_4")


def test_repeated_or_no_corner_is_refused(written, models, sample_nets, typ, monkeypatch):
    _no_runs(monkeypatch)
    with pytest.raises(timed.TimedError, match="corners typ, typ: each corner is timed once"):
        timed.check_inputs(models, [sample_nets["metal2_2mm"]], [typ, typ], written)
    with pytest.raises(timed.TimedError, match="corners none"):
        timed.check_inputs(models, [sample_nets["metal2_2mm"]], [], written)
    with pytest.raises(timed.TimedError, match="no net to time"):
        timed.check_inputs(models, [], [typ], written)


def test_time_corner_checks_before_it_simulates(tmp_path, models, sample_nets, typ, monkeypatch):
    _no_runs(monkeypatch)
    with pytest.raises(timed.TimedError, match="sg13g2_buf_4/metal2_2mm_typ.spef: SPEF not found"):
        timed.time_corner(models, [sample_nets["metal2_2mm"]], typ, {"metal2_2mm": 145e-15}, tmp_path,
                          tmp_path / "runs", workers=1)


def test_time_corner_refuses_nets_of_two_drivers(tmp_path, written, models, sample_nets, inverter_nets, typ,
                                                 monkeypatch):
    _no_runs(monkeypatch)
    chosen = [sample_nets["metal2_2mm"], inverter_nets["metal2_2mm"]]
    with pytest.raises(timed.TimedError, match="nets driven by ogw_inv4, sg13g2_buf_4: a corner is timed one "
                                               "driver at a time"):
        timed.time_corner(models, chosen, typ, {"metal2_2mm": 145e-15}, written, tmp_path / "runs", workers=1)


# --- Devices from signoff ---------------------------------------------------

def test_signoff_devices_take_the_header_and_netlist():
    devices = ladder.signoff_devices(HEADER, CELLS, ["sg13g2_buf_4"], ["sg13g2_buf_1", "sg13g2_buf_4"])
    assert devices.models == f".include {HEADER.resolve()}"
    lines = devices.cells.splitlines()
    assert lines[0] == f".include {CELLS.resolve()}"
    assert lines[1].startswith(".subckt sg13g2_buf_1 X A VDD VSS")
    assert lines[-1].lower().startswith(".ends")
    assert sum(line.lower().startswith(".subckt") for line in lines) == 1


def test_signoff_netlist_without_the_driver_fails(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(CELLS.read_text(encoding="utf-8").replace("sg13g2_buf_4", "sg13g2_buf_8"),
                       encoding="utf-8")
    with pytest.raises(ladder.LadderError, match="does not define sg13g2_buf_4"):
        ladder.signoff_devices(HEADER, netlist, ["sg13g2_buf_4"], ["sg13g2_buf_1"])


def test_signoff_files_missing_fail(tmp_path):
    with pytest.raises(ladder.LadderError, match="corner header"):
        ladder.signoff_devices(tmp_path / "header.spice", CELLS, ["sg13g2_buf_4"], [])
    with pytest.raises(ladder.LadderError, match="cell netlist"):
        ladder.signoff_devices(HEADER, tmp_path / "cells.spice", ["sg13g2_buf_4"], [])
    empty = tmp_path / "empty.spice"
    empty.write_text("* nothing\n", encoding="utf-8")
    with pytest.raises(ladder.LadderError, match="does not define sg13g2_buf_4"):
        ladder.signoff_devices(HEADER, empty, ["sg13g2_buf_4"], [])


def test_signoff_devices_give_the_kit_delays(tmp_path, models, sample_nets, corners):
    """The slow header and netlist against the kit's slow library and netlist, one far-end run each."""
    wire = sample.ladder(models, sample_nets["metal2_4mm"], corners["slow"], 20)
    devices = ladder.signoff_devices(HEADER, CELLS, ["sg13g2_buf_4"], ["sg13g2_buf_1"])
    deck = ladder.far_end_deck(wire, 0.0966, devices)
    assert ".lib cornerMOSlv.lib" not in deck and ".temp" not in deck
    through_signoff = ladder.far_end_delays(wire, 0.0966, tmp_path / "signoff", devices=devices)
    through_kit = ladder.far_end_delays(wire, 0.0966, tmp_path / "kit")
    for field in dataclasses.fields(through_kit):
        delay = getattr(through_kit, field.name) / PS
        assert getattr(through_signoff, field.name) / PS == pytest.approx(delay, rel=1e-6)


# --- Bench corner -----------------------------------------------------------

def _environment(tmp_path, **changes):
    environment = {"SIGNOFF_CORNER": "slow", "SIGNOFF_PROCESS": "ss", "SIGNOFF_VDD": "1.08",
                   "SIGNOFF_TEMP": "125", "SIGNOFF_HEADER": str(HEADER), "SIGNOFF_NETLIST": str(CELLS),
                   "SIGNOFF_DIR": str(tmp_path)}
    environment.update(changes)
    return {key: value for key, value in environment.items() if value is not None}


def test_bench_corner_from_signoff(tmp_path, corners):
    assert timed_bench.corner_of(_environment(tmp_path)) == corners["slow"]


@pytest.mark.parametrize("changes, message", [
    ({"SIGNOFF_VDD": "1.2"}, "mos_ss at 1.2 V and 125 °C"),
    ({"SIGNOFF_TEMP": "25"}, "mos_ss at 1.08 V and 25 °C"),
    ({"SIGNOFF_PROCESS": "tt"}, "mos_tt at 1.08 V"),
    ({"SIGNOFF_VDD": "1.08V"}, "is not a number"),
    ({"SIGNOFF_CORNER": "nocorner"}, "no corner 'nocorner'"),
    ({"SIGNOFF_HEADER": None}, "signoff did not set SIGNOFF_HEADER"),
])
def test_bench_corner_that_differs_fails(tmp_path, changes, message):
    with pytest.raises(ValueError, match=re.escape(message)):
        timed_bench.corner_of(_environment(tmp_path, **changes))


def test_bench_for_a_cell_that_is_no_driver_fails(tmp_path):
    with pytest.raises(nets.NetError, match="no driver sg13g2_inv_4; the drivers are sg13g2_buf_4, ogw_inv4"):
        timed_bench.figures("sg13g2_inv_4", _environment(tmp_path), models_path=COMMITTED)


def test_bench_for_a_driver_of_no_net_fails(tmp_path):
    text = nets.NETS.read_text(encoding="utf-8").replace('drivers   = ["sg13g2_buf_4", "ogw_inv4"]',
                                                         'drivers   = ["sg13g2_buf_4"]')
    assert '"ogw_inv4"]' not in text
    listed = tmp_path / "nets.toml"
    listed.write_text(text, encoding="utf-8")
    with pytest.raises(nets.NetError, match="no net is driven by ogw_inv4"):
        timed_bench.figures("ogw_inv4", _environment(tmp_path), models_path=COMMITTED, nets_path=listed)


# --- Bench plumbing ---------------------------------------------------------

@dataclasses.dataclass
class BenchCalls:
    """What the timed bench hands to the devices, the timing and the grid points."""
    devices:  list = dataclasses.field(default_factory=list)
    timed:    list = dataclasses.field(default_factory=list)
    measured: list = dataclasses.field(default_factory=list)

    def signoff_devices(self, header, netlist, provided, added):
        self.devices.append((list(provided), list(added)))
        return ladder.Devices("* models", "* cells")

    def solve(self, data, models, written, workers, runs=None):
        return {net.name: SimpleNamespace(c=70e-12) for net in written}

    def time_corner(self, models, chosen, corner, solver_c, spef_folder, folder, devices, workers, calculators):
        self.timed.append((sorted({net.driver.cell for net in chosen}), devices))
        return []

    def measure(self, corner, folder, driver, devices=None, workers=None):
        self.measured.append((driver, devices))
        return []


@pytest.mark.parametrize("driver, kit_cell", [("sg13g2_buf_4", None), ("ogw_inv4", "sg13g2_inv_4")])
def test_bench_hands_each_driver_its_own_cells(tmp_path, monkeypatch, driver, kit_cell):
    calls = BenchCalls()
    monkeypatch.setattr(ladder, "signoff_devices", calls.signoff_devices)
    monkeypatch.setattr(timed, "time_corner", calls.time_corner)
    monkeypatch.setattr(timed_bench.index_points, "measure", calls.measure)
    monkeypatch.setattr(timed_bench.stack, "load_stack", lambda path: {})
    timed_bench.figures(driver, _environment(tmp_path), models_path=COMMITTED, solve=calls.solve)

    # The driver's own netlist from signoff, the receiver and any kit cell it is held to from the kit
    (provided, added), = calls.devices
    assert provided == [driver]
    assert set(added) == {"sg13g2_buf_1"} | ({kit_cell} if kit_cell else set())

    # Timing and grid points both take that driver and those devices
    (timed_drivers, timed_devices), = calls.timed
    (measured_driver, measured_devices), = calls.measured
    assert timed_drivers == [driver]
    assert measured_driver == nets.read_drivers()[driver]
    assert timed_devices is measured_devices
