# ---------------------------------------------------------------------------
# tests/test_cells.py
# Driver netlists of our own: pins, devices and refused files
# ---------------------------------------------------------------------------

import re

import pytest

from ogwire import nets
from ogwire.timing import cells, ladder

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
    assert cell.pins == ("A", "Y", "VDD", "VSS")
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
