# ---------------------------------------------------------------------------
# tests/test_timed_inverter.py
# Inverting driver: edges, kit-cell runs, calculators
# ---------------------------------------------------------------------------

import dataclasses
from pathlib import Path
from types import SimpleNamespace

import pytest

from ogwire import nets
from ogwire.models import sample, spef
from ogwire.timing import ladder, timed

PS       = 1e-12    # s; pytest.approx holds 1e-12 absolute unless told, so s goes in ps
SECTIONS = 40
ORIGIN   = "Written by tests/test_timed_inverter.py."

# Stand-in delays, each edge and run its own value so that a swap shows
FAR_RISE    = 300 * PS    # input rise to far end, so output fall for the inverter
FAR_FALL    = 350 * PS    # input fall, so output rise
NEAR        = 0.6         # driver-output delay over far-end
KIT_RISE    = 1.04        # kit cell's far delay over the own cell's, input rise
KIT_FALL    = 0.99        # the same, input fall
STA_RISE    = 360 * PS    # OpenSTA arrival of the output rise
STA_FALL    = 310 * PS    # OpenSTA arrival of the output fall
LUMPED_RISE = 200 * PS    # ngspice lumped delay, input rise
LUMPED_FALL = 240 * PS    # input fall


# --- Stand-in runs ----------------------------------------------------------

@dataclasses.dataclass
class StandIn:
    """ngspice and OpenSTA in place of the runs, with the kit cell's far-end
    delays off the own cell's by KIT_RISE and KIT_FALL."""
    drivers:     list = dataclasses.field(default_factory=list)    # driver cell of each far-end run
    calculators: list = dataclasses.field(default_factory=list)

    def far_end_delays(self, wire, slew_ns, folder, *arguments, **keywords):
        self.drivers.append(wire.net.driver.cell)
        rise, fall = (FAR_RISE * KIT_RISE, FAR_FALL * KIT_FALL) if wire.net.driver.netlist is None else (
            FAR_RISE, FAR_FALL)
        return ladder.Delays(rise, fall, NEAR * rise, NEAR * fall)

    def lumped_delays(self, driver, label, corner, load, slew_ns, folder, *arguments, **keywords):
        return LUMPED_RISE, LUMPED_FALL

    def time_net(self, spef_path, verilog_path, liberty_path, slew_ns, corner, folder, *, calculator):
        self.calculators.append(calculator)
        return SimpleNamespace(rise=SimpleNamespace(arrival=STA_RISE, net_delay=0.5 * STA_RISE),
                               fall=SimpleNamespace(arrival=STA_FALL, net_delay=0.5 * STA_FALL), messages=())

    def time_lumped(self, verilog_path, liberty_path, load, slew_ns, folder, *, calculator):
        return SimpleNamespace(rise=SimpleNamespace(cell_delay=1.1 * LUMPED_FALL),
                               fall=SimpleNamespace(cell_delay=1.1 * LUMPED_RISE), messages=())


@pytest.fixture
def stand_in(stand_in_runs):
    return stand_in_runs(StandIn())


def _time_corner(folder, models, chosen, corner, **keywords):
    spef_folder = folder / "spef"
    wires = [sample.ladder(models, net, corner, SECTIONS) for net in chosen]
    spef.write(wires, spef_folder, ORIGIN)
    solver_c = {wire.net.name: wire.capacitance for wire in wires}
    return timed.time_corner(models, chosen, corner, solver_c, spef_folder, folder / "runs", workers=1, **keywords)


# --- Edges ------------------------------------------------------------------

def test_output_edges_follow_the_arc_sense(typ):
    drivers = nets.read_drivers()
    assert timed.output_edges(typ, drivers["ogw_inv4"]) == {"rise": "fall", "fall": "rise"}
    assert timed.output_edges(typ, drivers["sg13g2_buf_4"]) == {"rise": "rise", "fall": "fall"}


def test_inverter_timings_pair_ngspice_and_opensta_by_output_edge(tmp_path, stand_in, models, inverter_nets, typ):
    timings = _time_corner(tmp_path, models, [inverter_nets["metal2_2mm"]], typ)
    by_edge = {timing.edge: timing for timing in timings
               if timing.calculator == "dmp_ceff_elmore" and timing.slew_ns == timings[0].slew_ns}

    # The output fall comes from the input rise, in ngspice and in the lumped run
    fall, rise = by_edge["fall"], by_edge["rise"]
    assert fall.ngspice_path / PS == pytest.approx(FAR_RISE / PS)
    assert fall.ngspice_net / PS == pytest.approx((1 - NEAR) * FAR_RISE / PS)
    assert fall.ngspice_lumped / PS == pytest.approx(LUMPED_RISE / PS)
    assert fall.sta_path / PS == pytest.approx(STA_FALL / PS)
    assert fall.sta_lumped / PS == pytest.approx(1.1 * LUMPED_RISE / PS)
    assert rise.ngspice_path / PS == pytest.approx(FAR_FALL / PS)
    assert rise.sta_path / PS == pytest.approx(STA_RISE / PS)

    # Both paths by hand: 310 ps against 300 ps and 360 ps against 350 ps
    assert fall.path_error == pytest.approx(10 / 300)
    assert rise.path_error == pytest.approx(10 / 350)


# --- Kit cell ---------------------------------------------------------------

def test_kit_cell_of_each_driver():
    drivers = nets.read_drivers()
    assert timed.kit_cell(drivers["ogw_inv4"]) == nets.Cell("sg13g2_inv_4", "A", "Y")
    assert timed.kit_cell(drivers["sg13g2_buf_4"]) is None


def test_inverter_is_held_to_the_kit_cell_on_the_same_ladder(tmp_path, stand_in, models, inverter_nets, typ):
    timings = _time_corner(tmp_path, models, [inverter_nets["metal2_2mm"]], typ)

    # Two slews, each with the kit cell's run after the own cell's
    assert stand_in.drivers.count("sg13g2_inv_4") == 2
    for timing in timings:
        factor = KIT_RISE if timing.edge == "fall" else KIT_FALL
        assert timing.kit_cell_error == pytest.approx(1 / factor - 1)

    values = timed.figures(timings, [inverter_nets["metal2_2mm"]])
    assert values["kit_cell_fall_worst_pct"] == pytest.approx(100 * (1 - 1 / KIT_RISE))
    assert values["kit_cell_rise_worst_pct"] == pytest.approx(100 * (1 / KIT_FALL - 1))


def test_buffer_has_no_kit_cell_run(tmp_path, stand_in, models, sample_nets, typ):
    timings = _time_corner(tmp_path, models, [sample_nets["metal2_2mm"]], typ)
    assert set(stand_in.drivers) == {"sg13g2_buf_4"}
    assert all(timing.kit_path is None for timing in timings)
    assert not any(name.startswith("kit_cell") for name in timed.figures(timings, [sample_nets["metal2_2mm"]]))
    with pytest.raises(timed.TimedError, match="no kit-cell run"):
        timings[0].kit_cell_error


def _held(edge, kit_path, net="metal2_2mm"):
    return timed.Timing(net=net, corner="typ", slew_ns=0.0966, edge=edge, calculator="dmp_ceff_elmore",
                        sections=40, convergence=0.0001, ngspice_path=300 * PS, ngspice_net=80 * PS,
                        solver_path=300 * PS, ngspice_lumped=250 * PS, sta_path=300 * PS, sta_net=80 * PS,
                        sta_lumped=250 * PS, sta_messages=0, kit_path=kit_path)


@pytest.mark.parametrize("first, second", [(297 * PS, 306 * PS), (306 * PS, 297 * PS)])
def test_kit_cell_figure_is_the_worst_of_each_edge_in_either_order(first, second):
    timings = [_held("fall", first), _held("fall", second, net="metal2_4mm"), _held("rise", 300 * PS)]
    values = timed.figures(timings, [])
    # 300 ps against 297 ps is +1.010%, against 306 ps -1.961%
    assert values["kit_cell_fall_worst_pct"] == pytest.approx(100 * 6 / 306)
    assert values["kit_cell_rise_worst_pct"] == pytest.approx(0)


def test_timings_with_and_without_kit_runs_fail():
    with pytest.raises(timed.TimedError, match="some timings have a kit-cell run and some have none"):
        timed.figures([_held("fall", 300 * PS), _held("rise", None)], [])


# --- Calculators ------------------------------------------------------------

def test_one_calculator_leaves_the_other_out(tmp_path, stand_in, models, inverter_nets, typ):
    chosen = [inverter_nets["metal2_2mm"]]
    timings = _time_corner(tmp_path, models, chosen, typ, calculators=("dmp_ceff_elmore",))
    assert set(stand_in.calculators) == {"dmp_ceff_elmore"}
    values = timed.figures(timings, chosen)
    assert values["paths_dmp"] == 4 and values["paths_arnoldi"] == 0
    assert "path_error_dmp_worst_pct" in values
    assert not any("arnoldi_worst" in name for name in values)


@pytest.mark.parametrize("calculators", [(), ("elmore",), ("arnoldi", "arnoldi")])
def test_unusable_calculators_fail(calculators):
    with pytest.raises(timed.TimedError, match="each must be one of dmp_ceff_elmore, arnoldi, given once"):
        timed.check_calculators(calculators)


# --- Signoff netlist --------------------------------------------------------

def _wrapper(folder, included, quote='"'):
    """A cell netlist as signoff writes it, an .include of the configured one."""
    path = Path(folder) / "cells.spice"
    path.write_text(f"* The cells of bench timed_inv\n.include {quote}{included}{quote}\n", encoding="utf-8")
    return path


@pytest.mark.parametrize("quote", ['"', "'", ""])
def test_signoff_netlist_that_includes_the_own_cell(tmp_path, quote):
    header = tmp_path / "header.spice"
    header.write_text("* typ\n", encoding="utf-8")
    netlist = _wrapper(tmp_path, nets.read_drivers()["ogw_inv4"].netlist.resolve(), quote)
    devices = ladder.signoff_devices(header, netlist, ["ogw_inv4"], ["sg13g2_buf_1", "sg13g2_inv_4"])
    assert f".include {netlist.resolve()}" in devices.cells
    assert ".subckt sg13g2_inv_4 " in devices.cells and ".subckt sg13g2_buf_1 " in devices.cells
    assert ".subckt ogw_inv4" not in devices.cells


def test_signoff_netlist_including_a_missing_file_fails(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* typ\n", encoding="utf-8")
    netlist = _wrapper(tmp_path, tmp_path / "absent.spice")
    with pytest.raises(ladder.LadderError, match="absent.spice is not a file"):
        ladder.signoff_devices(header, netlist, ["ogw_inv4"], [])


def test_signoff_netlist_including_itself_fails(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* typ\n", encoding="utf-8")
    netlist = _wrapper(tmp_path, tmp_path / "cells.spice")
    with pytest.raises(ladder.LadderError, match=f"nested deeper than {ladder.INCLUDES}"):
        ladder.signoff_devices(header, netlist, ["ogw_inv4"], [])


def test_signoff_netlist_whose_include_lacks_the_driver_fails(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* typ\n", encoding="utf-8")
    other = tmp_path / "other.spice"
    other.write_text(".subckt ogw_other A Y VDD VSS\n.ends\n", encoding="utf-8")
    with pytest.raises(ladder.LadderError, match="does not define ogw_inv4"):
        ladder.signoff_devices(header, _wrapper(tmp_path, other), ["ogw_inv4"], [])
