# ---------------------------------------------------------------------------
# tests/test_nets.py
# Sample nets, timing corners and their wire RC
# ---------------------------------------------------------------------------

import tomllib
from pathlib import Path

import pytest

from ogwire import nets
from ogwire.kit import kit_tables, layout_rules, stack
from ogwire.models import fit, model, sample
from ogwire.units import UM

ROOT   = Path(__file__).resolve().parents[1]
MODELS = model.load_models(ROOT / "models" / "layers.json")

BUFFER   = "sg13g2_buf_4"
INVERTER = "ogw_inv4"

DRIVERS = """
[[driver]]
cell    = "sg13g2_buf_4"
input   = "A"
output  = "X"

[[driver]]
cell    = "ogw_inv4"
input   = "A"
output  = "Y"
netlist = "cells/ogw_inv4.spice"
liberty = "sg13g2_inv_4"
"""

NET = """
[[net]]
name      = "metal2_2mm"
layer     = "Metal2"
width_um  = 0.20
length_um = 2000
drivers   = ["sg13g2_buf_4"]
receiver  = { cell = "sg13g2_buf_1", input = "A", output = "X" }
"""


def _nets(tmp_path, text, driver=None):
    path = tmp_path / "nets.toml"
    path.write_text(text, encoding="utf-8")
    return nets.read_nets(path, driver)


# --- Committed descriptions -------------------------------------------------

def test_sample_nets():
    found = {net.name: (net.layer, round(net.width / UM, 9), round(net.length / UM, 9))
             for net in nets.read_nets(driver=BUFFER)}
    assert found == {
        "metal1_2mm":    ("Metal1",    0.16, 2000),
        "metal2_2mm":    ("Metal2",    0.20, 2000),
        "metal2_4mm":    ("Metal2",    0.20, 4000),
        "metal3_2mm":    ("Metal3",    0.20, 2000),
        "metal4_2mm":    ("Metal4",    0.20, 2000),
        "metal5_2mm":    ("Metal5",    0.20, 2000),
        "topmetal1_2mm": ("TopMetal1", 1.64, 2000),
        "topmetal2_1mm": ("TopMetal2", 10,   1000),
        "topmetal2_5mm": ("TopMetal2", 10,   5000),
    }
    for net in nets.read_nets(driver=BUFFER):
        assert (net.driver.cell, net.driver.input, net.driver.output) == ("sg13g2_buf_4", "A", "X")
        assert (net.driver.netlist, net.driver.timed_as) == (None, "sg13g2_buf_4")
        assert (net.receiver.cell, net.receiver.input, net.receiver.output) == ("sg13g2_buf_1", "A", "X")


def test_each_sample_net_once_for_each_driver_in_file_order():
    found = nets.read_nets()
    names = ["metal1_2mm", "metal2_2mm", "metal2_4mm", "metal3_2mm", "metal4_2mm", "metal5_2mm", "topmetal1_2mm",
             "topmetal2_1mm", "topmetal2_5mm"]
    assert [(net.name, net.driver.cell) for net in found] == [(name, cell) for name in names
                                                              for cell in (BUFFER, INVERTER)]
    inverter = found[1].driver
    assert (inverter.cell, inverter.input, inverter.output) == ("ogw_inv4", "A", "Y")
    assert inverter.netlist == nets.DECKS / "cells" / "ogw_inv4.spice"
    assert inverter.timed_as == "sg13g2_inv_4"
    assert list(nets.read_drivers()) == [BUFFER, INVERTER]
    assert nets.wires(found) == nets.read_nets(driver=BUFFER)
    assert [net for net in found if net.driver.cell == INVERTER] == nets.read_nets(driver=INVERTER)


def test_metal2_nets_at_the_layout_rules_minimum():
    rules = layout_rules.read_layout_rules(layout_rules.default_layout_rules())
    minimum = rules["metals"]["Metal2"]["minimum_width"]["value"]
    for net in nets.read_nets():
        if net.layer == "Metal2":
            assert net.width / UM == pytest.approx(minimum, rel=1e-9)


def test_every_written_layer_has_a_net_at_its_routing_width():
    listing = tomllib.loads((ROOT / "models" / "layers.toml").read_text(encoding="utf-8"))
    routing = kit_tables.routing_layers()
    by_layer = {}
    for net in nets.wires(nets.read_nets()):
        by_layer.setdefault(net.layer, []).append(net)
    assert sorted(by_layer) == sorted(listing["write"])
    for layer in ("Metal1", "Metal3", "Metal4", "Metal5", "TopMetal1"):
        (net,) = by_layer[layer]
        assert net.width / UM == pytest.approx(routing[layer].width_um, rel=1e-9)
        assert net.length / UM == pytest.approx(2000, rel=1e-9)


def test_corners_match_the_signoff_corners():
    limits = tomllib.loads((ROOT / "signoff" / "ogwire.limits.toml").read_text(encoding="utf-8"))
    signoff = {row["name"]: (row["vdd"], row["temp"]) for row in limits["corner"]}
    ours = {c.name: (c.vdd, c.temperature) for c in nets.read_corners()}
    assert ours == signoff
    assert {c.name: c.mos for c in nets.read_corners()} == {"typ": "mos_tt", "slow": "mos_ss", "fast": "mos_ff"}


def test_corners_pair_the_hbt_sections_as_signoff_does():
    limits = tomllib.loads((ROOT / "signoff" / "ogwire.limits.toml").read_text(encoding="utf-8"))
    # signoff's [[corner]] takes the typical HBT section where hbt is not given
    signoff = {row["name"]: f"hbt_{row.get('hbt', 'typ')}" for row in limits["corner"]}
    assert {c.name: c.hbt for c in nets.read_corners()} == signoff == {"typ": "hbt_typ", "slow": "hbt_wcs",
                                                                        "fast": "hbt_bcs"}


def test_corner_without_an_hbt_section_fails(tmp_path):
    path = tmp_path / "corners.toml"
    path.write_text('[[corner]]\nname = "typ"\nmos = "mos_tt"\nvdd = 1.2\ntemperature = 25\n'
                    'liberty = "x.lib"\n', encoding="utf-8")
    with pytest.raises(nets.NetError, match="corner 1: hbt missing"):
        nets.read_corners(path)


def test_corner_liberty_names_its_supply_and_temperature():
    for c in nets.read_corners():
        stem = Path(c.liberty).stem
        assert stem.startswith(f"sg13g2_stdcell_{c.name}_")
        assert f"{c.vdd:.2f}".replace(".", "p") + "V" in stem
        assert (f"m{-c.temperature:g}C" if c.temperature < 0 else f"{c.temperature:g}C") in stem


# --- Garbled descriptions ---------------------------------------------------

def test_non_numeric_length_fails(tmp_path):
    with pytest.raises(nets.NetError, match=r"net metal2_2mm: length_um = '2 mm' is not a number"):
        _nets(tmp_path, DRIVERS + NET.replace("length_um = 2000", 'length_um = "2 mm"'))


@pytest.mark.parametrize("old, new, message", [
    ("length_um = 2000", "length_um = 0", "length_um = 0 is not above 0"),
    ("width_um  = 0.20", "width_um  = nan", "width_um = nan is not a number"),
    ('layer     = "Metal2"', 'layer     = "Metal9"', "layer 'Metal9' is not a conductor"),
    ('name      = "metal2_2mm"', 'name      = "Metal2 2mm"', "must be lower-case"),
    ('drivers   = ["sg13g2_buf_4"]\n', "", "drivers missing"),
    ('receiver  = { cell = "sg13g2_buf_1", input = "A", output = "X" }\n', "", "receiver missing"),
    ("length_um = 2000", "length_um = 2000\nlength = 3", "unknown key length"),
])
def test_garbled_net_fails(tmp_path, old, new, message):
    assert old in NET
    with pytest.raises(nets.NetError, match=message):
        _nets(tmp_path, DRIVERS + NET.replace(old, new))


def test_repeated_net_fails(tmp_path):
    with pytest.raises(nets.NetError, match="net metal2_2mm given more than once"):
        _nets(tmp_path, DRIVERS + NET + NET)


def test_repeated_net_fails_when_read_for_a_driver_it_lacks(tmp_path):
    # The first entry lists the buffer alone, so reading for the inverter keeps only the second
    both = NET.replace('["sg13g2_buf_4"]', '["sg13g2_buf_4", "ogw_inv4"]')
    assert both != NET
    path = tmp_path / "nets.toml"
    path.write_text(DRIVERS + NET + both, encoding="utf-8")
    with pytest.raises(nets.NetError, match="net metal2_2mm given more than once"):
        nets.read_nets(path, driver=INVERTER)


@pytest.mark.parametrize("text", ["", "[[net]\n", "nets = 3\n", DRIVERS + NET + "slew = 1\n"])
def test_unreadable_file_fails(tmp_path, text):
    with pytest.raises(nets.NetError):
        _nets(tmp_path, text)


# --- Garbled drivers --------------------------------------------------------

@pytest.mark.parametrize("new, message", [
    ('["sg13g2_buf_8"]', r"net metal2_2mm: driver sg13g2_buf_8 is not a \[\[driver\]\] of the file"),
    ('"sg13g2_buf_4"', "net metal2_2mm: drivers = 'sg13g2_buf_4' is not a list of driver names, each once"),
    ("[]", r"net metal2_2mm: drivers = \[\] is not a list of driver names, each once"),
    ('["sg13g2_buf_4", "ogw_inv4", "sg13g2_buf_4"]', "net metal2_2mm: drivers = .* is not a list of driver "
                                                     "names, each once"),
])
def test_garbled_driver_list_fails(tmp_path, new, message):
    with pytest.raises(nets.NetError, match=message):
        _nets(tmp_path, DRIVERS + NET.replace('["sg13g2_buf_4"]', new))


@pytest.mark.parametrize("old, new, message", [
    ('output  = "Y"\n', "", "driver 2: output missing"),
    ('netlist = "cells/ogw_inv4.spice"', 'netlist = "cells/ogw_nocell.spice"',
     r"driver 2: netlist .*cells/ogw_nocell.spice is not a file"),
    ('netlist = "cells/ogw_inv4.spice"', 'netlist = "cells"', r"driver 2: netlist .*cells is not a file"),
])
def test_garbled_driver_fails(tmp_path, old, new, message):
    assert old in DRIVERS
    with pytest.raises(nets.NetError, match=message):
        _nets(tmp_path, DRIVERS.replace(old, new) + NET)


def test_repeated_driver_fails(tmp_path):
    with pytest.raises(nets.NetError, match="driver sg13g2_buf_4 given more than once"):
        _nets(tmp_path, DRIVERS + DRIVERS + NET)


@pytest.mark.parametrize("text", [NET, "slew = 1\n" + DRIVERS + NET])
def test_file_of_other_tables_fails(tmp_path, text):
    with pytest.raises(nets.NetError, match=r"holds \[\[driver\]\] and \[\[net\]\] tables and nothing else"):
        _nets(tmp_path, text)


def test_file_with_an_empty_driver_list_fails(tmp_path):
    with pytest.raises(nets.NetError, match="nets.toml: no driver$"):
        _nets(tmp_path, "driver = []\n" + NET)


def test_unknown_driver_asked_for_fails(tmp_path):
    with pytest.raises(nets.NetError, match="no driver ogw_nocell; the drivers are sg13g2_buf_4, ogw_inv4"):
        nets.read_nets(driver="ogw_nocell")
    with pytest.raises(nets.NetError, match="no net is driven by ogw_inv4"):
        _nets(tmp_path, DRIVERS + NET, INVERTER)


def test_missing_file_fails(tmp_path):
    with pytest.raises(nets.NetError, match="not found"):
        nets.read_nets(tmp_path / "absent.toml")


def test_corner_below_absolute_zero_fails(tmp_path):
    path = tmp_path / "corners.toml"
    path.write_text('[[corner]]\nname = "cold"\nmos = "mos_ff"\nhbt = "hbt_bcs"\nvdd = 1.32\ntemperature = -300\n'
                    'liberty = "x.lib"\n', encoding="utf-8")
    with pytest.raises(nets.NetError, match="temperature = -300 is not above -273.15"):
        nets.read_corners(path)
    with pytest.raises(nets.NetError, match="no corner 'typ'"):
        nets.corner(nets.read_corners(), "typ") and nets.corner([], "typ")


# --- Wire values ------------------------------------------------------------

def _net(name):
    return next(net for net in nets.read_nets(driver=BUFFER) if net.name == name)


def test_metal2_4mm_resistance_by_hand():
    # 88 mΩ/sq at 300 K with TC1 3500 ppm/K, drawn 0.20 µm less 16 nm:
    # 0.088 × (1 + 0.0035 × (25 − 26.85)) × 4000 / 0.184 = 1900.66 Ω at 25 °C,
    # and × (1 + 0.0035 × 98.15) / (1 − 0.0035 × 1.85) = 2570.2 Ω at 125 °C.
    typ, slow, fast = (nets.corner(nets.read_corners(), name) for name in ("typ", "slow", "fast"))
    net = _net("metal2_4mm")
    assert sample.wire_rc(MODELS, net, typ.temperature)[0] == pytest.approx(1900.66, rel=1e-4)
    assert sample.wire_rc(MODELS, net, slow.temperature)[0] == pytest.approx(2570.2, rel=1e-4)
    assert sample.wire_rc(MODELS, net, fast.temperature)[0] < sample.wire_rc(MODELS, net, typ.temperature)[0]


def test_capacitance_is_the_model_at_the_effective_width_times_the_length():
    net = _net("topmetal2_5mm")
    per_length = model.capacitance(MODELS["TopMetal2"], 10 * UM - 140e-9)
    assert sample.wire_rc(MODELS, net, 25)[1] == pytest.approx(per_length * 5000 * UM, rel=1e-12, abs=0)
    assert sample.wire_rc(MODELS, net, 125)[1] == sample.wire_rc(MODELS, net, -40)[1]


def test_ladder_at_a_corner():
    typ = nets.corner(nets.read_corners(), "typ")
    ladder = sample.ladder(MODELS, _net("metal2_2mm"), typ, 20)
    assert (ladder.sections, ladder.corner.name) == (20, "typ")
    assert ladder.resistance == pytest.approx(950.33, rel=1e-4)
    for sections in (0, 2.0, True):
        with pytest.raises(nets.NetError, match="sections"):
            sample.ladder(MODELS, _net("metal2_2mm"), typ, sections)


def test_net_without_a_model_fails():
    models = {name: value for name, value in MODELS.items() if name != "TopMetal2"}
    with pytest.raises(nets.NetError, match="layer TopMetal2 has no model"):
        sample.wire_rc(models, _net("topmetal2_1mm"), 25)


def test_width_off_the_layer_fails(tmp_path):
    net, = _nets(tmp_path, DRIVERS + NET.replace("width_um  = 0.20", "width_um  = 0.19"))
    with pytest.raises(nets.NetError, match="drawn width 0.19 µm lies outside Metal2's 0.2 to 30 µm"):
        sample.wire_rc(MODELS, net, 25)


# --- Solver cross-section ---------------------------------------------------

@pytest.fixture(scope="module")
def stack_data():
    return stack.build_stack()


def test_solver_cross_section_of_each_net(stack_data, monkeypatch):
    seen = []

    def solve(data, geometries, workers, root, runs, progress):
        seen.extend(geometries)
        return [type("Result", (), {"c": 1e-10 * (k + 1)})() for k in range(len(geometries))]

    monkeypatch.setattr(fit, "solve", solve)
    found = sample.solver_capacitance(stack_data, MODELS, nets.read_nets(), workers=1)
    names = ["metal1_2mm", "metal2_2mm", "metal2_4mm", "metal3_2mm", "metal4_2mm", "metal5_2mm", "topmetal1_2mm",
             "topmetal2_1mm", "topmetal2_5mm"]
    assert {name: result.c for name, result in found.items()} == {name: 1e-10 * (k + 1) for k, name in enumerate(names)}
    assert [round(g.w / UM, 6) for g in seen] == [0.136, 0.184, 0.184, 0.184, 0.184, 0.18, 1.54, 9.86, 9.86]
    assert [round(g.t / UM, 6) for g in seen] == [0.42, 0.49, 0.49, 0.49, 0.49, 0.49, 2.0, 3.0, 3.0]
    assert [round(g.h / UM, 6) for g in seen] == [1.04, 2.0, 2.0, 3.03, 4.06, 5.09, 6.43, 11.23, 11.23]


def test_solver_cross_section_needs_the_model(stack_data):
    models = {name: value for name, value in MODELS.items() if name != "Metal2"}
    with pytest.raises(nets.NetError, match="layer Metal2 has no model"):
        sample.solver_capacitance(stack_data, models, nets.read_nets(), workers=1)
