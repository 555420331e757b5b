# ---------------------------------------------------------------------------
# tests/test_write.py
# set_layer_rc Tcl: listing, values, header, openroad readback, coverage
# ---------------------------------------------------------------------------

import json
import re
import tomllib
from pathlib import Path

import pytest

from ogwire.kit import stack
from ogwire.models import model, write
from ogwire.bench import layers as layers_bench
from ogwire.kit import kit_file
from ogwire.units import UM

ROOT      = Path(__file__).parent.parent
COMMITTED = ROOT / "models" / "layers.json"
LISTING   = ROOT / "models" / "layers.toml"
LIMITS    = ROOT / "signoff" / "ogwire.limits.toml"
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


BASE = ('write = ["Metal1", "TopMetal2"]\nliberty = "lib.lib"\n'
        '[write_width]\nMetal1 = "minimum"\nTopMetal2 = 10.0\n')


# --- Listing ----------------------------------------------------------------

def test_committed_listing(listing):
    assert listing.write == ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2")
    assert listing.widths["Metal1"] == "minimum"
    assert listing.widths["TopMetal2"] == pytest.approx(10 * UM)


@pytest.mark.parametrize("text, message", [
    (BASE.replace('["Metal1", "TopMetal2"]', "[]"), "at least one layer"),
    (BASE.replace('"Metal1", "TopMetal2"', '"Metal1", "Metal9"'), "unknown layer 'Metal9'"),
    (BASE.replace('"Metal1", "TopMetal2"', '"Metal1", "Metal1"'), "listed twice"),
    (BASE.replace("TopMetal2 = 10.0\n", ""), r"write_width.TopMetal2 = None"),
    (BASE.replace("TopMetal2 = 10.0", "TopMetal2 = -1.0"), r"write_width.TopMetal2 = -1.0"),
    (BASE.replace("TopMetal2 = 10.0", 'TopMetal2 = "wide"'), r"write_width.TopMetal2 = 'wide'"),
    (BASE.replace('liberty = "lib.lib"\n', ""), "liberty"),
    ("write = [", "not TOML"),
])
def test_garbled_listing_fails(tmp_path, text, message):
    with pytest.raises(write.WriteError, match=message):
        write.read_listing(_listing(tmp_path, text))


def test_missing_listing_fails(tmp_path):
    with pytest.raises(write.WriteError, match="not found"):
        write.read_listing(tmp_path / "layers.toml")


def test_selection_names_each_reason(tmp_path, models):
    listing = write.read_listing(_listing(tmp_path, BASE))
    written, left_out = write.selection({k: v for k, v in models.items() if k != "TopMetal2"}, listing)
    assert written == ["Metal1"]
    assert left_out["TopMetal2"] == "listed, but the coefficient file has no model for it"
    assert left_out["Metal3"].startswith("not on the list in")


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
def tcl(models, listing, units):
    return write.format_tcl(models, listing, units, "case")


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


def test_header_table_by_hand(tcl):
    # Metal2 written at 0.2 µm drawn; at three times that, R is
    # (0.6 - 0.016) / (0.2 - 0.016) - 1 = +217.4% off
    row = next(line for line in tcl.splitlines() if line.startswith("# Metal2 "))
    assert row.split()[3] == "+0.0" and row.split()[4] == "+217.4"


def test_left_out_layer_is_named(models, listing, units):
    without = {k: v for k, v in models.items() if k != "TopMetal1"}
    text = write.format_tcl(without, listing, units, "case")
    assert "# Left out, so OpenROAD takes these layers' RC from the technology LEF:" in text
    assert re.search(r"^#   TopMetal1 +listed, but the coefficient file has no model for it$", text, re.M)
    assert "-layer TopMetal1 " not in text


# --- OpenROAD readback ------------------------------------------------------

def test_openroad_reads_every_value_back(tmp_path, models, listing, units):
    tcl = write.write_layer_rc(COMMITTED, LISTING, tmp_path / "layer_rc.tcl")
    values = write.readback(tcl, kit_file(listing.liberty), tmp_path / "openroad")
    errors = write.readback_errors(models, listing, units, values)
    assert sorted(errors) == sorted(listing.write)
    assert max(abs(e) for pair in errors.values() for e in pair) < 1e-3


def test_readback_with_a_layer_missing_fails(models, listing, units):
    values = {name: (1.0, 1.0) for name in listing.write if name != "Metal4"}
    with pytest.raises(write.WriteError, match="no value for Metal4"):
        write.readback_errors(models, listing, units, values)


def test_readback_of_a_broken_file_fails(tmp_path, listing):
    broken = tmp_path / "layer_rc.tcl"
    broken.write_text("set_layer_rc -layer Metal1 -resistance\n")
    with pytest.raises(write.WriteError, match="openroad exited"):
        write.readback(broken, kit_file(listing.liberty), tmp_path / "openroad")


def _openroad_printing(monkeypatch, stdout):
    def run(command, **options):
        return write.subprocess.CompletedProcess(command, 0, stdout, "")
    monkeypatch.setattr(write.subprocess, "run", run)


def test_unparsed_readback_line_fails(tmp_path, monkeypatch, listing):
    _openroad_printing(monkeypatch, "layer_rc Metal1 8.0e+05 8.3e-11\nlayer_rc Metal2 4.7e+05\n")
    with pytest.raises(write.WriteError, match="unparsed readback line 'layer_rc Metal2 4.7e\\+05'"):
        write.readback(tmp_path / "layer_rc.tcl", kit_file(listing.liberty), tmp_path / "openroad")


def test_empty_readback_fails(tmp_path, monkeypatch, listing):
    _openroad_printing(monkeypatch, "OpenROAD\n")
    with pytest.raises(write.WriteError, match="no layer_rc lines"):
        write.readback(tmp_path / "layer_rc.tcl", kit_file(listing.liberty), tmp_path / "openroad")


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

    # Held-out solves go through build/cache, as the bench's own do
    figures = layers_bench.figures(path, LISTING, stack_path, runs=tmp_path / "runs", workers=2)
    row = _row("layers_written")
    assert figures["layers_written"] == 6 < row["min"]
    assert figures["written_topmetal1"] == 0 < _row("written_topmetal1")["min"]
    assert figures["heldout_worst_pct"] <= _row("heldout_worst_pct")["max"]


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
