# ---------------------------------------------------------------------------
# tests/test_cells.py
# Driver netlists of our own: pins, devices and refused files
# ---------------------------------------------------------------------------

import dataclasses
import re

import pytest

from ogwire import nets
from ogwire.models import sample
from ogwire.timing import cells, ladder, ngspice, timed

INVERTER = nets.DECKS / "cells" / "ogw_inv4.spice"
SIZES    = ("w", "l", "ng", "ad", "as", "pd", "ps")
SCALE    = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}


def _value(text):
    """A SPICE number with an optional scale letter."""
    match = re.fullmatch(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)([fpnumk]?)", text.lower())
    assert match, f"{text!r} is not a SPICE number"
    return float(match[1]) * SCALE.get(match[2], 1.0)


def _sizes(parameters):
    return {name: _value(parameters[name]) for name in SIZES}


def _kit_devices(cell):
    """(terminals, model, sizes) of each device line of the kit's subcircuit, by model."""
    devices = {}
    for line in ladder.subcircuit(cell).splitlines()[1:-1]:
        name, drain, gate, source, bulk, model, *rest = line.split()
        parameters = dict(item.split("=", 1) for item in rest)
        devices.setdefault(model, []).append(((drain, gate, source, bulk), _sizes(parameters)))
    return devices


# --- Committed inverter -----------------------------------------------------

def test_inverter_pins_and_devices():
    cell = cells.read_cell(INVERTER, "ogw_inv4")
    assert cell.pins == ("Y", "A", "VDD", "VSS")
    assert cell.line == ".subckt ogw_inv4 Y A VDD VSS"
    (nmos,), (pmos,) = cell.of_kind("nmos"), cell.of_kind("pmos")
    assert (nmos.model, pmos.model) == ("sg13_lv_nmos", "sg13_lv_pmos")
    assert (nmos.parameters["w"], pmos.parameters["w"]) == ("2.96u", "4.48u")
    for device in (nmos, pmos):
        assert (device.parameters["l"], device.parameters["ng"]) == ("0.13u", "4")
        assert "m" not in device.parameters


def test_inverter_matches_the_kit_inverter():
    cell = cells.read_cell(INVERTER, "ogw_inv4")
    kit = _kit_devices("sg13g2_inv_4")
    ours = {}
    for device in cell.devices:
        terminals = (device.drain, device.gate, device.source, device.bulk)
        ours.setdefault(device.model, []).append((terminals, _sizes(device.parameters)))
    assert sorted(ours) == sorted(kit) == ["sg13_lv_nmos", "sg13_lv_pmos"]
    for model in kit:
        assert len(ours[model]) == len(kit[model]) == 1
        (our_terminals, our_sizes), = ours[model]
        (kit_terminals, kit_sizes), = kit[model]
        assert our_terminals == kit_terminals
        assert our_sizes == pytest.approx(kit_sizes, rel=1e-9, abs=0)


# --- Refused netlists -------------------------------------------------------

PULL_UP   = "Xpull_up   Y A VDD VDD sg13_lv_pmos"


def _garble(old, new):
    text = INVERTER.read_text(encoding="utf-8")
    assert old in text
    return text.replace(old, new, 1)


def _without_line(start):
    text = INVERTER.read_text(encoding="utf-8")
    kept = [line for line in text.splitlines(keepends=True) if not line.startswith(start)]
    assert len(kept) == len(text.splitlines()) - 1
    return "".join(kept)


@pytest.mark.parametrize("text, message", [
    (_without_line(PULL_UP), "no PMOS"),
    (_garble("ng=4 ad=5.624e-13", "ng=4 m=2 ad=5.624e-13"), "device Xpull_down sets m=2"),
    (_garble("VSS VSS sg13_lv_nmos", "VSS VSS sg13_hv_nmos"), "device Xpull_down is a sg13_hv_nmos, not one of"),
    (_without_line(".ends"), "subcircuit ogw_inv4 has no .ends"),
    (_garble(".subckt ogw_inv4 ", ".subckt ogw_inv8 "), "0 subcircuits ogw_inv4, not one"),
    (_garble("Y A VDD VSS\n", "Y A VDD VDD\n"), "'.subckt ogw_inv4 Y A VDD VDD': subcircuit ogw_inv4 pins Y A "
                                                 "VDD VDD are not distinct names"),
    (INVERTER.read_text(encoding="utf-8") * 2, "2 subcircuits ogw_inv4, not one"),
    ("* stray continuation\n+ w=4.48u l=0.13u\n", "with no line before it"),
])
def test_garbled_netlist_is_refused(tmp_path, text, message):
    path = tmp_path / "ogw_inv4.spice"
    path.write_text(text, encoding="utf-8")
    with pytest.raises(cells.CellError, match=re.escape(message)):
        cells.read_cell(path, "ogw_inv4")


def test_missing_netlist_is_refused(tmp_path):
    with pytest.raises(cells.CellError, match="no netlist to read"):
        cells.read_cell(tmp_path / "absent.spice", "ogw_inv4")


# --- Ports against the deck -------------------------------------------------

# Each subcircuit line that a deck cannot use, and what the refusal names
PORTS = {
    "Y A VDD":         "VSS missing",
    "Y A VSS":         "VDD missing",
    "Y A A VDD VSS":   "are not distinct names",
    "Y A VDD VSS VNW": "VNW extra",
    "A Y VDD VSS":     "in another order",
}


class CountedRuns:
    """ngspice in place of the real runs, counting the calls and running none."""

    def __init__(self):
        self.calls = 0

    def run(self, *arguments, **keywords):
        self.calls += 1
        raise AssertionError("an ngspice run started")


@pytest.fixture
def counted(monkeypatch):
    runs = CountedRuns()
    monkeypatch.setattr(ngspice, "run", runs.run)
    return runs


def _driver_with_ports(folder, ports):
    path = folder / "ogw_inv4.spice"
    path.write_text(_garble(".subckt ogw_inv4 Y A VDD VSS", f".subckt ogw_inv4 {ports}"), encoding="utf-8")
    driver = nets.read_drivers()["ogw_inv4"]
    return dataclasses.replace(driver, netlist=path), path


@pytest.mark.parametrize("ports", PORTS)
def test_unusable_ports_fail_before_any_run(tmp_path, counted, models, inverter_nets, typ, ports):
    driver, path = _driver_with_ports(tmp_path, ports)
    net = dataclasses.replace(inverter_nets["metal2_2mm"], driver=driver)
    named = re.escape(f"{path}: '.subckt ogw_inv4 {ports}': ") + ".*" + re.escape(PORTS[ports])

    with pytest.raises(timed.TimedError, match=named):
        timed.time_corner(models, [net], typ, {net.name: 150e-15}, tmp_path / "spef", tmp_path / "runs",
                          workers=1)
    with pytest.raises(ladder.LadderError, match=named):
        ladder.lumped_delays(driver, "ports", typ, 0.432e-12, 0.0966, tmp_path / "lumped")
    with pytest.raises(ladder.LadderError, match=named):
        ladder.far_end_delays(sample.ladder(models, net, typ, 20), 0.0966, tmp_path / "far_end")
    assert counted.calls == 0


def test_committed_ports_are_the_kit_cells_in_order():
    driver = nets.read_drivers()["ogw_inv4"]
    assert ladder.cell_pins(driver) == ladder.cell_pins(timed.kit_cell(driver)) == ["Y", "A", "VDD", "VSS"]
    assert ladder.pin_nodes(driver, "in", "near", "driver") == "near in vdd 0"


def test_port_check_names_what_differs():
    cell = cells.read_cell(INVERTER, "ogw_inv4")
    cells.check_ports(cell, ("Y", "A", "VDD", "VSS"), "the kit's sg13g2_inv_4")
    with pytest.raises(cells.CellError, match="ports Y A VDD VSS, B missing, VSS extra; .* Y A VDD B, each once"):
        cells.check_ports(cell, ("Y", "A", "VDD", "B"), "a cell of three inputs")
