# ---------------------------------------------------------------------------
# tests/test_write.py
# set_layer_rc Tcl: listing, values, header, openroad readback, coverage
# ---------------------------------------------------------------------------

import json
import os
import re
import subprocess
import tomllib
from pathlib import Path

import pytest

from ogwire.field.solver import Solution
from ogwire.kit import stack
from ogwire.models import model, write
from ogwire.bench import layers as layers_bench
from ogwire.kit import kit_file
from ogwire.units import UM, to_af_per_um

ROOT      = Path(__file__).parent.parent
COMMITTED = ROOT / "models" / "layers.json"
LISTING   = ROOT / "models" / "layers.toml"
LIMITS    = ROOT / "signoff" / "ogwire.limits.toml"
AF        = 1e-18    # F; pytest.approx holds 1e-12 absolute unless told, so F goes in aF
LINE      = re.compile(r"^set_layer_rc -layer (\S+) -resistance (\S+) -capacitance (\S+)$", re.M)


@pytest.fixture(scope="module")
def models():
    return model.load_models(COMMITTED)


@pytest.fixture(scope="module")
def listing():
    return write.read_listing(LISTING)


@pytest.fixture(scope="module")
def units(listing):
    return write.liberty_units(kit_file(listing.liberty))


def _listing(tmp_path, text):
    path = tmp_path / "layers.toml"
    path.write_text(text)
    return path


BASE = ('write = ["Metal1", "Metal2", "TopMetal2"]\nrouting = ["Metal1", "Metal2"]\nliberty = "lib.lib"\n'
        '[write_width]\nTopMetal2 = 10.0\n')


# --- Listing ----------------------------------------------------------------

def test_committed_listing(listing):
    assert listing.write == ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2")
    assert listing.routing == ("Metal2", "Metal3", "Metal4", "Metal5")
    assert listing.set_widths == ()


def test_write_width_is_the_lef_width_unless_set(tmp_path):
    # Technology LEF: Metal1 WIDTH 0.16, Metal2 WIDTH 0.20, TopMetal2 WIDTH 2
    listing = write.read_listing(_listing(tmp_path, BASE))
    assert listing.widths["Metal1"] == pytest.approx(0.16 * UM)
    assert listing.widths["Metal2"] == pytest.approx(0.20 * UM)
    assert listing.widths["TopMetal2"] == pytest.approx(10 * UM)
    assert listing.set_widths == ("TopMetal2",)
    lef = write.read_listing(_listing(tmp_path, BASE.replace("TopMetal2 = 10.0\n", "")))
    assert lef.widths["TopMetal2"] == pytest.approx(2.0 * UM)


@pytest.mark.parametrize("text, message", [
    (BASE.replace('["Metal1", "Metal2", "TopMetal2"]', "[]"), "write must list at least one layer"),
    (BASE.replace('"Metal1", "Metal2", "TopMetal2"', '"Metal1", "Metal2", "Metal9"'), "unknown layer 'Metal9'"),
    (BASE.replace('"Metal1", "Metal2", "TopMetal2"', '"Metal1", "Metal2", "Metal1"'), "listed twice in write"),
    (BASE.replace('routing = ["Metal1", "Metal2"]\n', ""), "routing must list at least one layer"),
    (BASE.replace('routing = ["Metal1", "Metal2"]', 'routing = ["Metal1", "Metal3"]'),
     "routing names unknown layer 'Metal3'; it takes Metal1, Metal2, TopMetal2"),
    (BASE.replace('routing = ["Metal1", "Metal2"]', 'routing = ["Metal1", "TopMetal2"]'),
     "routing names no vertical layer"),
    (BASE.replace('routing = ["Metal1", "Metal2"]', 'routing = ["Metal2"]'), "routing names no horizontal layer"),
    (BASE.replace("TopMetal2 = 10.0", "TopMetal2 = -1.0"), r"write_width.TopMetal2 = -1.0: give a width in µm"),
    (BASE.replace("TopMetal2 = 10.0", 'TopMetal2 = "minimum"'), r"write_width.TopMetal2 = 'minimum'"),
    (BASE.replace("TopMetal2 = 10.0", "Metal3 = 0.2"), r"write_width.Metal3: not a layer on the write list"),
    (BASE.replace("TopMetal2 = 10.0", "TopMetall2 = 10.0"), r"write_width.TopMetall2: not a layer on the write"),
    (BASE.replace("[write_width]", "[write_widths]"), r"unknown key 'write_widths'; the listing holds write, "
                                                      "routing, liberty, write_width"),
    (BASE.replace('liberty = "lib.lib"', 'liberty = "lib.lib"\ncolour = "red"'), r"unknown key 'colour'"),
    (BASE.replace("[write_width]\nTopMetal2 = 10.0\n", "write_width = 10.0\n"), "write_width must be a table"),
    (BASE.replace('liberty = "lib.lib"\n', ""), "liberty"),
    ("write = [", "not TOML"),
], ids=["empty", "unknown_layer", "twice", "no_routing", "routing_not_written", "routing_no_vertical",
        "routing_no_horizontal", "negative", "keyword", "width_of_unlisted_layer", "misspelt_layer",
        "unknown_table", "unknown_key", "width_not_a_table", "no_liberty", "not_toml"])
def test_garbled_listing_fails(tmp_path, text, message):
    with pytest.raises(write.WriteError, match=message):
        write.read_listing(_listing(tmp_path, text))


def test_missing_listing_fails(tmp_path):
    with pytest.raises(write.WriteError, match="not found"):
        write.read_listing(tmp_path / "layers.toml")


def test_selection_names_each_reason(tmp_path, models):
    listing = write.read_listing(_listing(tmp_path, BASE))
    written, left_out = write.selection({k: v for k, v in models.items() if k != "TopMetal2"}, listing)
    assert written == ["Metal1", "Metal2"]
    assert left_out["TopMetal2"] == "listed, but the coefficient file has no model for it"
    assert left_out["Metal3"].startswith("not on the list in")


# --- Minimum width ----------------------------------------------------------

@pytest.mark.parametrize("width", ["0.13", "0.159"])
def test_write_width_below_the_minimum_fails(tmp_path, models, width):
    listing = write.read_listing(_listing(tmp_path, BASE.replace("TopMetal2 = 10.0", f"Metal1 = {width}")))
    with pytest.raises(write.WriteError, match=rf"write_width.Metal1 = {width} µm is below the minimum width of "
                                               r"Metal1, 0.16 µm"):
        write.write_width(models["Metal1"], listing)
    assert write.write_width(models["Metal2"], listing) == pytest.approx(0.2 * UM)


def test_write_width_at_the_minimum_passes(tmp_path, models):
    listing = write.read_listing(_listing(tmp_path, BASE.replace("TopMetal2 = 10.0", "Metal1 = 0.16")))
    assert write.write_width(models["Metal1"], listing) == pytest.approx(0.16 * UM)


def test_lef_width_below_the_minimum_fails(tmp_path, models):
    lef = tmp_path / "narrow.lef"
    lef.write_text(kit_file(write.LEF).read_text().replace("WIDTH\t\t0.16 ;", "WIDTH\t\t0.15 ;", 1))
    listing = write.read_listing(_listing(tmp_path, BASE), lef=lef)
    with pytest.raises(write.WriteError, match=r"the technology LEF's WIDTH of Metal1 = 0.15 µm is below the "
                                               r"minimum width of Metal1, 0.16 µm"):
        write.write_width(models["Metal1"], listing)


# --- Liberty units ----------------------------------------------------------

def test_typical_liberty_units(units):
    assert (units.capacitance, units.resistance, units.temperature) == (1e-12, 1e3, 25.0)


def test_garbled_liberty_fails(tmp_path):
    path = tmp_path / "case.lib"
    path.write_text('library (case) {\n  capacitive_load_unit (1,pf);\n  nom_temperature : 25;\n')
    with pytest.raises(write.WriteError, match="pulling_resistance_unit"):
        write.liberty_units(path)
    path.write_text('library (case) {\n  capacitive_load_unit (1,nf);\n  pulling_resistance_unit : "1kohm";\n'
                    "  nom_temperature : 25;\n")
    with pytest.raises(write.WriteError, match="not ones the writer knows"):
        write.liberty_units(path)
    with pytest.raises(write.WriteError, match="not found"):
        write.liberty_units(tmp_path / "nokit.lib")


# --- Tcl values and header --------------------------------------------------

@pytest.fixture(scope="module")
def vias():
    return write.via_resistances()


@pytest.fixture(scope="module")
def tcl(models, listing, units, vias):
    return write.format_tcl(models, listing, units, vias, "case")


def test_one_line_per_written_layer(tcl):
    assert [m[0] for m in LINE.findall(tcl)] == ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5",
                                                 "TopMetal1", "TopMetal2"]
    assert "# Left out: none." in tcl


def test_metal2_values_by_hand(tcl, models):
    # R at 25 °C: 0.088 Ω/sq * (1 + 0.0035 * (25 - 26.85)) / 0.184 µm = 0.475164 Ω/µm,
    # 4.75164e-4 kΩ/µm. C: F/m * 1e12 pF/F * 1e-6 m/µm
    values = {m[0]: (float(m[1]), float(m[2])) for m in LINE.findall(tcl)}
    assert values["Metal2"][0] == pytest.approx(4.75164e-4, rel=1e-5)
    c_per_metre = model.capacitance(models["Metal2"], 0.184 * UM)
    assert values["Metal2"][1] == pytest.approx(c_per_metre * 1e6, rel=1e-8)


def test_topmetal1_at_the_lef_width_by_hand(tcl, models):
    # LEF WIDTH 1.64 µm, W + dW = 1.54 µm. R at 25 °C: 0.018 Ω/sq * (1 + 0.0037 * (25 - 26.85))
    # / 1.54 µm = 0.0116083 Ω/µm, 1.16083e-5 kΩ/µm; at 10 µm it would be 6.6 times lower
    values = {m[0]: (float(m[1]), float(m[2])) for m in LINE.findall(tcl)}
    assert values["TopMetal1"][0] == pytest.approx(1.16083e-5, rel=1e-5)
    assert values["TopMetal1"][1] == pytest.approx(model.capacitance(models["TopMetal1"], 1.54 * UM) * 1e6, rel=1e-8)
    assert re.search(r"^# TopMetal1 +1\.64µm +\+0\.0 ", tcl, re.M)
    assert re.search(r"^# TopMetal2 +2µm +\+0\.0 ", tcl, re.M)


def test_header_table_by_hand(tcl):
    # Metal2 written at 0.2 µm drawn; at three times that, R is
    # (0.6 - 0.016) / (0.2 - 0.016) - 1 = +217.4% off
    row = next(line for line in tcl.splitlines() if line.startswith("# Metal2 "))
    assert row.split()[3] == "+0.0" and row.split()[4] == "+217.4"


def _prose(tcl):
    return " ".join(line[2:] for line in tcl.splitlines() if line.startswith("# "))


def test_header_says_what_c_leaves_out(tcl):
    header = _prose(tcl)
    assert ("C is the capacitance of an isolated line over the substrate, with no neighbour beside it and no "
            "metal above or below. A routed wire has both, so its total capacitance is higher than this "
            "value. The coupling tables of phase 2 are to give it.") in header
    assert "Write widths are the technology LEF's routing WIDTH, the width that the router draws." in header


def test_header_names_a_width_the_listing_sets(tmp_path, models, units, vias):
    listing = write.read_listing(_listing(tmp_path, BASE))
    text = write.format_tcl(models, listing, units, vias, "case")
    assert re.search(r"^# TopMetal2 +10µm ", text, re.M)
    assert f"except on TopMetal2, whose width {listing.path} sets" in _prose(text)


def test_left_out_layer_is_named(models, listing, units, vias):
    without = {k: v for k, v in models.items() if k != "TopMetal1"}
    text = write.format_tcl(without, listing, units, vias, "case")
    assert "# Left out, so this file sets no RC for these layers." in text
    assert re.search(r"^#   TopMetal1 +listed, but the coefficient file has no model for it$", text, re.M)
    assert "-layer TopMetal1 " not in text


def test_routing_layer_without_a_model_fails(models, listing, units, vias):
    without = {k: v for k, v in models.items() if k != "Metal3"}
    with pytest.raises(write.WriteError, match="routing layer Metal3 has no model"):
        write.format_tcl(without, listing, units, vias, "case")


# --- Vias and wire RC -------------------------------------------------------

VIA_LINE  = re.compile(r"^set_layer_rc -via (\S+) -resistance (\S+)$", re.M)
WIRE_LINE = re.compile(r"^set_wire_rc -(signal|clock) -layers \{([^}]*)\}$", re.M)


def test_via_lines_by_hand(tcl):
    # Section 2.14 targets: RVIA1 to RVIA4 9 Ω, RTV1 2.2 Ω, RTV2 1.1 Ω; the Liberty's unit is kΩ
    assert [(name, float(value)) for name, value in VIA_LINE.findall(tcl)] == [
        ("Via1", 9e-3), ("Via2", 9e-3), ("Via3", 9e-3), ("Via4", 9e-3), ("TopVia1", 2.2e-3), ("TopVia2", 1.1e-3)]
    assert re.search(r"^# TopVia2 +1\.1  SG13G2 Process Specification, section 2\.14, RTV2$", tcl, re.M)


def test_wire_lines_over_the_routing_layers(tcl):
    assert WIRE_LINE.findall(tcl) == [("signal", "Metal2 Metal3 Metal4 Metal5"),
                                      ("clock", "Metal2 Metal3 Metal4 Metal5")]
    # set_wire_rc averages the values set above it, so it must come after them
    assert tcl.index("\nset_wire_rc") > max(tcl.index(f"-layer {name} ") for name in ("Metal2", "Metal5"))


def test_wire_values_by_direction(models, listing, units):
    # Metal3 and Metal5 run horizontally, Metal2 and Metal4 vertically (LEF DIRECTION)
    wires = write.wire_values(models, listing, units.temperature)
    c = {name: write.layer_values(models[name], listing.widths[name], units.temperature)[1]
         for name in listing.routing}
    per_um = {name: to_af_per_um(value) for name, value in c.items()}
    assert to_af_per_um(wires["HORIZONTAL"][1]) == pytest.approx((per_um["Metal3"] + per_um["Metal5"]) / 2, rel=1e-12)
    assert to_af_per_um(wires["VERTICAL"][1]) == pytest.approx((per_um["Metal2"] + per_um["Metal4"]) / 2, rel=1e-12)
    assert wires["HORIZONTAL"][1] < 0.95 * wires["VERTICAL"][1]


def test_lef_without_a_via_fails(tmp_path):
    text = kit_file(write.LEF).read_text()
    block = text[text.index("LAYER Via2\n"):text.index("END Via2\n") + len("END Via2\n")]
    lef = tmp_path / "no_via2.lef"
    lef.write_text(text.replace(block, ""))
    with pytest.raises(write.WriteError, match="no cut layer between Metal2 and Metal3"):
        write.via_resistances(lef=lef)


# --- OpenROAD readback ------------------------------------------------------

def test_openroad_reads_every_value_back(tmp_path, models, listing, units, vias):
    tcl = write.write_layer_rc(COMMITTED, LISTING, tmp_path / "layer_rc.tcl")
    values = write.readback(tcl, kit_file(listing.liberty), tmp_path / "openroad")
    errors = write.readback_errors(models, listing, units, vias, values)
    assert sorted(errors) == sorted([*listing.write, *(via.name for via in vias), "signal wires", "clock wires"])
    assert max(abs(e) for pair in errors.values() for e in pair) < 1e-3

    # OpenROAD reports the mean of the horizontal and vertical wire values; with two
    # layers each way that is the mean of the four layers' own values
    mean_c = sum(values.layers[name][1] for name in listing.routing) / 4
    assert to_af_per_um(values.wires["signal"][1]) == pytest.approx(to_af_per_um(mean_c), rel=1e-6)
    assert values.vias["TopVia1"][0] == pytest.approx(2.2, rel=1e-6)


def test_left_out_layer_reads_zero_in_openroad(tmp_path, listing):
    # The header's claim: a layer the file does not set is zero to the estimator
    text = LISTING.read_text(encoding="utf-8").replace('write = ["Metal1", ', 'write = [')
    listing_path = _listing(tmp_path, text)
    tcl = write.write_layer_rc(COMMITTED, listing_path, tmp_path / "layer_rc.tcl")
    assert "-layer Metal1 " not in tcl.read_text(encoding="utf-8")
    values = write.readback(tcl, kit_file(listing.liberty), tmp_path / "openroad")
    assert values.layers["Metal1"] == (0.0, 0.0)
    assert values.layers["Metal2"][1] > 0


@pytest.mark.parametrize("drop, message", [
    ("Metal4", "no value for Metal4"), ("TopVia2", "no value for TopVia2"), ("clock", "no value for clock wires"),
])
def test_readback_with_a_value_missing_fails(models, listing, units, vias, drop, message):
    layers = {name: (1.0, 1.0) for name in listing.write if name != drop}
    cuts = {via.name: (1.0,) for via in vias if via.name != drop}
    wires = {kind: (1.0, 1.0) for kind in ("signal", "clock") if kind != drop}
    with pytest.raises(write.WriteError, match=message):
        write.readback_errors(models, listing, units, vias, write.Readback(layers, cuts, wires))


def test_readback_of_a_broken_file_fails(tmp_path, listing):
    broken = tmp_path / "layer_rc.tcl"
    broken.write_text("set_layer_rc -layer Metal1 -resistance\n")
    with pytest.raises(write.WriteError, match="openroad exited"):
        write.readback(broken, kit_file(listing.liberty), tmp_path / "openroad")


def _openroad_printing(monkeypatch, stdout):
    def run(command, **options):
        return write.subprocess.CompletedProcess(command, 0, stdout, "")
    monkeypatch.setattr(write.subprocess, "run", run)


GOOD = "layer_rc Metal1 8.0e+05 8.3e-11\nvia_rc Via1 9.0e+00\nwire_rc signal 4.7e+05 6.2e-11\n"


@pytest.mark.parametrize("stdout, message", [
    (GOOD + "layer_rc Metal2 4.7e+05\n", "unparsed readback line 'layer_rc Metal2 4.7e\\+05'"),
    (GOOD + "via_rc Via2 nine\n", "unparsed readback line 'via_rc Via2 nine'"),
    (GOOD + "wire_rc data 4.7e+05 6.2e-11\n", "unparsed readback line 'wire_rc data"),
    ("OpenROAD\n", "no layer_rc lines"),
    (GOOD.replace("via_rc Via1 9.0e+00\n", ""), "no via_rc lines"),
    (GOOD.replace("wire_rc signal 4.7e+05 6.2e-11\n", ""), "no wire_rc lines"),
], ids=["layer_short", "via_word", "wire_kind", "empty", "no_via", "no_wire"])
def test_unparsed_or_missing_readback_fails(tmp_path, monkeypatch, listing, stdout, message):
    _openroad_printing(monkeypatch, stdout)
    with pytest.raises(write.WriteError, match=message):
        write.readback(tmp_path / "layer_rc.tcl", kit_file(listing.liberty), tmp_path / "openroad")


# --- Placement estimate -----------------------------------------------------

DESIGN   = ROOT / "tests" / "cases" / "placed_chain.def"
ESTIMATE = ROOT / "sta" / "placement_estimate.tcl"
NETS     = ("clk", "in_a", "out_y", "n_inv", "n_across", "n_buf", "n_down", "n_reset")
WARNING  = re.compile(r"\[(WARNING|ERROR)|^(Warning|Error)\b", re.M)


def estimate(tcl, liberty, run):
    """Net wire C (F), pin positions (µm) and openroad's output for the placed case."""
    run.mkdir(parents=True, exist_ok=True)
    environment = {**os.environ, "OGWIRE_LEF": str(kit_file(write.LEF)),
                   "OGWIRE_CELL_LEF": str(kit_file(write.CELL_LEF)), "OGWIRE_LIBERTY": str(liberty),
                   "OGWIRE_DEF": str(DESIGN), "OGWIRE_LAYER_RC": str(Path(tcl).resolve())}
    result = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(ESTIMATE)], cwd=run,
                            env=environment, capture_output=True, text=True, encoding="utf-8")
    output = result.stdout + result.stderr
    assert result.returncode == 0, output

    wires, pins = {}, {}
    for line in result.stdout.splitlines():
        words = line.split()
        if words[:1] == ["net_wire"]:
            assert len(words) == 3, line
            wires[words[1]] = float(words[2])
        elif words[:1] == ["pin"]:
            assert len(words) == 5, line
            pins.setdefault(words[1], []).append((int(words[3]) / 1000, int(words[4]) / 1000))
    return wires, pins, output


@pytest.fixture(scope="module")
def placed(tmp_path_factory, listing):
    run = tmp_path_factory.mktemp("estimate")
    tcl = write.write_layer_rc(COMMITTED, LISTING, run / "layer_rc.tcl")
    return (tcl, *estimate(tcl, kit_file(listing.liberty), run / "openroad"))


def test_placement_estimate_gives_every_net_wire_capacitance(placed):
    _, wires, _, output = placed
    assert sorted(wires) == sorted(NETS)
    assert [net for net, c in wires.items() if not c > 0] == []
    assert WARNING.findall(output) == []


def test_placement_estimate_by_hand(placed, models, listing, units):
    # n_across runs from (51.783, 24.475) to (154.082, 24.775) µm: 102.299 µm
    # horizontal at (64.34 + 55.75) / 2 = 60.04 aF/µm and 0.300 µm vertical at
    # (72.35 + 59.34) / 2 = 65.85 aF/µm, 6162 aF. n_down is mostly vertical,
    # 0.788 µm and 30.158 µm, 2033 aF; with the directions swapped it is 1863 aF.
    _, wires, pins, _ = placed
    per_um = {direction: c * UM for direction, (_, c) in write.wire_values(models, listing, units.temperature).items()}
    for net in ("n_across", "n_down"):
        (x0, y0), (x1, y1) = pins[net]
        hand = abs(x1 - x0) * per_um["HORIZONTAL"] + abs(y1 - y0) * per_um["VERTICAL"]
        assert wires[net] / AF == pytest.approx(hand / AF, rel=1e-5)
    assert wires["n_across"] / AF == pytest.approx(6162, rel=1e-3)
    assert wires["n_down"] / AF == pytest.approx(2033, rel=1e-3)


def test_placement_estimate_without_wire_rc_fails_the_check(placed, tmp_path, listing):
    tcl, *_ = placed
    bare = tmp_path / "no_wire_rc.tcl"
    bare.write_text("".join(line for line in tcl.read_text().splitlines(keepends=True)
                            if not line.startswith("set_wire_rc")))
    wires, _, output = estimate(bare, kit_file(listing.liberty), tmp_path / "openroad")
    assert "[WARNING EST-0018]" in output
    assert wires["n_across"] == 0.0


# --- Coverage ---------------------------------------------------------------

def _row(name):
    limits = tomllib.loads(LIMITS.read_text())
    return next(row for row in limits["spec"] if row["name"] == name)


def test_model_file_with_a_layer_removed_fails_layers_written(tmp_path):
    data = json.loads(COMMITTED.read_text())
    del data["layers"]["TopMetal1"]
    path = tmp_path / "layers.json"
    path.write_text(json.dumps(data))
    stack_path = tmp_path / "stack.json"
    stack.write_stack(stack.build_stack(), stack_path)

    # The model's own C in place of the solver's, so that the count alone is judged
    models = model.load_models(path)

    def solve(data, geometries, workers, root, runs, progress=True):
        values = [model.capacitance(models[g.layer], g.w, g.t, g.h) for g in geometries]
        return [Solution(c=c, error=1e-3, values=(c,), levels=(2,), order=2.0, seconds=0.0) for c in values]

    figures = layers_bench.figures(path, LISTING, stack_path, runs=tmp_path / "runs", workers=1, solve=solve)
    row = _row("layers_written")
    assert figures["layers_written"] == 6 < row["min"]
    assert figures["written_topmetal1"] == 0 < _row("written_topmetal1")["min"]
    assert figures["written_topmetal2"] == 1


def test_garbled_model_file_fails_the_layers_bench(tmp_path):
    data = json.loads(COMMITTED.read_text())
    data["layers"]["Metal2"]["coefficients"]["a"] = "4.1"
    path = tmp_path / "layers.json"
    path.write_text(json.dumps(data))
    with pytest.raises(model.ModelError, match="Metal2.coefficients: a = '4.1'"):
        layers_bench.figures(path, LISTING, runs=tmp_path / "runs", workers=1)


# --- Header C columns -------------------------------------------------------

def _c_over_eps0(entry, drawn_um):
    # a (w/h) + b + c (w/h)^0.25 + d (t/h)^0.5 at W + dW, nominal t and h
    k = entry["coefficients"]
    w = drawn_um + entry["resistance"]["width_delta_nm"] / 1000
    u, v = w / entry["nominal"]["h_um"], entry["nominal"]["t_um"] / entry["nominal"]["h_um"]
    return k["a"] * u + k["b"] + k["c"] * u ** 0.25 + k["d"] * v ** 0.5


@pytest.mark.parametrize("layer, column", [("Metal2", "C 10x"), ("TopMetal2", "C wide")])
def test_header_c_columns_by_hand(tcl, listing, layer, column):
    entry = json.loads(COMMITTED.read_text(encoding="utf-8"))["layers"][layer]
    minimum, widest = entry["drawn"]["minimum_width_um"], entry["drawn"]["maximum_width_um"]
    written = minimum if listing.widths[layer] == "minimum" else listing.widths[layer] / UM
    other = widest if column == "C wide" else 10 * minimum
    expected = 100 * (_c_over_eps0(entry, written) / _c_over_eps0(entry, other) - 1)

    header = next(line for line in tcl.splitlines() if line.startswith("# Layer "))
    row = next(line for line in tcl.splitlines() if line.startswith(f"# {layer} "))
    columns = re.split(r"\s{2,}", header[2:].strip())
    assert column in columns
    printed = float(row.split()[1 + columns.index(column)])
    assert abs(printed - expected) <= 0.051
