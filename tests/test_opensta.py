# ---------------------------------------------------------------------------
# tests/test_opensta.py
# SPEF read by OpenSTA: capacitance, Elmore R, log parsing
# ---------------------------------------------------------------------------

import dataclasses
import subprocess
from pathlib import Path

import pytest

from ogwire import nets
from ogwire.kit import kit_file
from ogwire.models import model, sample, spef
from ogwire.timing import opensta

ROOT      = Path(__file__).parent.parent
COMMITTED = ROOT / "models" / "layers.json"
BUFFER    = "sg13g2_buf_4"
SAMPLES   = tuple((net.driver.cell, net.name) for net in nets.read_nets())
SECTIONS  = 20
FF        = 1e-15    # F; pytest.approx holds 1e-12 absolute unless told, so F goes in fF


@pytest.fixture(scope="module")
def spef_folder(tmp_path_factory):
    """The sample nets' SPEF at every corner and their netlists, a folder for each driver."""
    models = model.load_models(COMMITTED)
    ladders = [sample.ladder(models, net, corner, SECTIONS) for net in nets.read_nets() for corner in nets.read_corners()]
    folder = tmp_path_factory.mktemp("spef")
    spef.write(ladders, folder, "Written by tests/test_opensta.py")
    return folder


@pytest.fixture(scope="module")
def written(spef_folder):
    """The buffer's folder."""
    return spef_folder / BUFFER


@pytest.fixture(scope="module")
def typical():
    return kit_file(nets.corner(nets.read_corners(), "typ").liberty)


# --- Sample nets ------------------------------------------------------------

@pytest.mark.parametrize("driver, name", SAMPLES, ids=[f"{driver}-{name}" for driver, name in SAMPLES])
def test_opensta_reads_each_sample_net_as_written(tmp_path, spef_folder, typical, driver, name):
    path = spef_folder / driver / f"{name}_typ.spef"
    read = opensta.read(path, spef_folder / driver / f"{name}.v", typical, tmp_path / "sta")
    ours = spef.read_spef(path)
    assert read.messages == ()
    assert read.log == tmp_path / "sta" / "sta.log" and read.log.is_file()
    assert read.wire_capacitance / FF == pytest.approx(ours.total_capacitance / FF, rel=1e-5)
    assert 0 < read.pin_capacitance < 0.05 * read.wire_capacitance
    assert read.resistance == pytest.approx(ours.resistance, rel=1e-5)


def test_opensta_sees_the_slow_corner_resistance(tmp_path, written, typical):
    typ = opensta.read(written / "metal2_4mm_typ.spef", written / "metal2_4mm.v", typical, tmp_path / "typ")
    slow = opensta.read(written / "metal2_4mm_slow.spef", written / "metal2_4mm.v", typical, tmp_path / "slow")
    assert slow.resistance > typ.resistance
    assert slow.wire_capacitance == typ.wire_capacitance


def test_elmore_resistance_with_the_greater_pin_capacitance_falling(tmp_path, typical):
    # The typical Liberty gives sg13g2_buf_1's input its greatest capacitance
    # rising and sg13g2_inv_4's falling, so the two receivers take both edges
    models = model.load_models(COMMITTED)
    net = nets.read_nets(driver=BUFFER)[0]
    net = dataclasses.replace(net, receiver=nets.Cell("sg13g2_inv_4", "A", "Y"))
    ladder = sample.ladder(models, net, nets.corner(nets.read_corners(), "typ"), SECTIONS)
    path, netlist = spef.write([ladder], tmp_path, "Written by tests/test_opensta.py")
    read = opensta.read(path, netlist, typical, tmp_path / "sta")
    assert read.messages == ()
    assert read.resistance == pytest.approx(ladder.resistance, rel=1e-5)


def test_opensta_warnings_are_listed(tmp_path, written, typical):
    # The SPEF's receiver pin is on another net here, so OpenSTA warns twice
    netlist = (written / "metal2_2mm.v").read_text().replace(
        "  sg13g2_buf_1 receiver (.A(metal2_2mm), .X(out));",
        "  wire   other;\n  sg13g2_buf_1 receiver (.A(other), .X(out));\n"
        "  sg13g2_buf_1 third (.A(metal2_2mm), .X(other));")
    (tmp_path / "moved.v").write_text(netlist)
    read = opensta.read(written / "metal2_2mm_typ.spef", tmp_path / "moved.v", typical, tmp_path / "sta")
    assert len(read.messages) == 2
    assert all(message.startswith("Warning") and "receiver not connected to net metal2_2mm" in message
               for message in read.messages)


def test_opensta_error_fails(tmp_path, written, typical):
    netlist = (written / "metal2_2mm.v").read_text().replace("metal2_2mm;", "renamed;").replace(
        "(metal2_2mm)", "(renamed)")
    (tmp_path / "renamed.v").write_text(netlist)
    with pytest.raises(opensta.StaError, match=r"sta exited with 1; see .*sta\.log"):
        opensta.read(written / "metal2_2mm_typ.spef", tmp_path / "renamed.v", typical, tmp_path / "sta")
    assert "net metal2_2mm is not in the linked design" in (tmp_path / "sta" / "sta.log").read_text()


def test_net_with_two_loads_fails(tmp_path, written, typical):
    netlist = (written / "metal2_2mm.v").read_text().replace(
        "endmodule", "  sg13g2_buf_1 third (.A(metal2_2mm), .X());\nendmodule")
    (tmp_path / "two_loads.v").write_text(netlist)
    with pytest.raises(opensta.StaError, match="sta exited with 1"):
        opensta.read(written / "metal2_2mm_typ.spef", tmp_path / "two_loads.v", typical, tmp_path / "sta")
    assert "net metal2_2mm has 1 drivers and 2 loads" in (tmp_path / "sta" / "sta.log").read_text()


def test_missing_sta_fails(tmp_path, monkeypatch, written, typical):
    empty = tmp_path / "bin"
    empty.mkdir()
    monkeypatch.setenv("PATH", str(empty))
    with pytest.raises(opensta.StaError, match="sta is not on PATH"):
        opensta.read(written / "metal2_2mm_typ.spef", written / "metal2_2mm.v", typical, tmp_path / "run")


def test_sta_that_cannot_start_fails(tmp_path, monkeypatch, written, typical):
    folder = tmp_path / "bin"
    folder.mkdir()
    (folder / "sta").write_text("not a program\n")
    monkeypatch.setenv("PATH", str(folder))
    with pytest.raises(opensta.StaError, match="sta could not start"):
        opensta.read(written / "metal2_2mm_typ.spef", written / "metal2_2mm.v", typical, tmp_path / "run")


def test_garbled_spef_is_refused_before_opensta(tmp_path, written, typical):
    path = tmp_path / "garbled.spef"
    path.write_text((written / "metal2_2mm_typ.spef").read_text().replace("*C_UNIT 1 FF\n", ""))
    with pytest.raises(spef.SpefError, match=r"\*D_NET before any \*C_UNIT line"):
        opensta.read(path, written / "metal2_2mm.v", typical, tmp_path / "sta")


# --- Output parsing ---------------------------------------------------------

GOOD = ("capacitance_unit 1pF\n"
        "time_unit 1ns\n"
        "capacitance metal2_2mm wire 1.400000000e-01 total 1.450000000e-01\n"
        "elmore metal2_2mm 7.000000000e-02\n")


def test_output_in_liberty_units_against_hand():
    # 0.14 pF of wire and 0.005 pF of pin; Elmore 0.07 ns over
    # (0.07 + 0.005) pF is 933.33 Ω
    read = opensta.parse(GOOD, "metal2_2mm", 1e-12, Path("sta.log"))
    assert read.wire_capacitance == pytest.approx(0.14e-12, rel=1e-12, abs=0)
    assert read.total_capacitance == pytest.approx(0.145e-12, rel=1e-12, abs=0)
    assert read.elmore == pytest.approx(70e-12, rel=1e-12, abs=0)
    assert read.resistance == pytest.approx(933.333333, rel=1e-8)
    assert read.messages == ()


def test_warning_and_error_lines_are_listed():
    output = "Warning 1650: x.spef line 24, net nosuch not found.\n" + GOOD + "Error: 1670 x.spef line 3, syntax\n"
    read = opensta.parse(output, "metal2_2mm", 1e-12, Path("sta.log"))
    assert read.messages == ("Warning 1650: x.spef line 24, net nosuch not found.", "Error: 1670 x.spef line 3, syntax")


@pytest.mark.parametrize("output, message", [
    ("", "no capacitance_unit or time_unit or capacitance or elmore line for net metal2_2mm"),
    (GOOD.replace("capacitance metal2_2mm wire 1.400000000e-01 total 1.450000000e-01\n", ""),
     "no capacitance line for net metal2_2mm"),
    (GOOD.replace("time_unit 1ns\n", ""), "no time_unit line"),
    (GOOD + "Net metal2_2mm\n", "unparsed line 'Net metal2_2mm'"),
    (GOOD + "capacitance metal2_2mm wire 1.4e-01 total 1.45e-01\n", "unparsed line 'capacitance metal2_2mm wire"),
    (GOOD.replace("capacitance metal2_2mm", "capacitance metal2_4mm"), "unparsed line 'capacitance metal2_4mm"),
    (GOOD.replace("wire 1.400000000e-01", "wire nan"), "unparsed line 'capacitance metal2_2mm wire nan"),
    (GOOD.replace("elmore metal2_2mm 7.000000000e-02", "elmore metal2_2mm"), "unparsed line 'elmore metal2_2mm'"),
    (GOOD.replace("1pF", "1aF"), "unparsed line 'capacitance_unit 1aF'"),
    (GOOD.replace("1ns", "1us"), "unparsed line 'time_unit 1us'"),
    (GOOD.replace("1pF", "1fF"), "OpenSTA gives capacitance in units of 1e-15 F, the Liberty header in 1e-12 F"),
], ids=["empty", "no_capacitance", "no_time_unit", "report_line", "twice", "other_net", "not_a_number",
        "no_delay", "unknown_capacitance_unit", "unknown_time_unit", "unit_mismatch"])
def test_unusable_output_fails(output, message):
    with pytest.raises(opensta.StaError, match=message):
        opensta.parse(output, "metal2_2mm", 1e-12, Path("sta.log"))


def _sta_printing(monkeypatch, stdout, code=0):
    def run(command, **options):
        return subprocess.CompletedProcess(command, code, stdout, "")
    monkeypatch.setattr(opensta.subprocess, "run", run)


def test_empty_sta_output_fails(tmp_path, monkeypatch, written, typical):
    _sta_printing(monkeypatch, "")
    with pytest.raises(opensta.StaError, match=r"sta\.log: no capacitance_unit"):
        opensta.read(written / "metal2_2mm_typ.spef", written / "metal2_2mm.v", typical, tmp_path / "sta")


def test_sta_log_with_an_unparsed_line_fails(tmp_path, monkeypatch, written, typical):
    _sta_printing(monkeypatch, GOOD + " Wire capacitance: 0.144706-0.144706\n")
    with pytest.raises(opensta.StaError, match=r"sta\.log: unparsed line ' Wire capacitance"):
        opensta.read(written / "metal2_2mm_typ.spef", written / "metal2_2mm.v", typical, tmp_path / "sta")
    assert (tmp_path / "sta" / "sta.log").read_text().endswith("0.144706-0.144706\n")


def test_non_zero_exit_fails_despite_a_reading(tmp_path, monkeypatch, written, typical):
    _sta_printing(monkeypatch, GOOD, code=2)
    with pytest.raises(opensta.StaError, match="sta exited with 2"):
        opensta.read(written / "metal2_2mm_typ.spef", written / "metal2_2mm.v", typical, tmp_path / "sta")


def test_time_out_fails_and_keeps_the_partial_log(tmp_path, monkeypatch, written, typical):
    def run(command, **options):
        raise subprocess.TimeoutExpired(command, options["timeout"], output=b"capacitance_unit 1pF\n")
    monkeypatch.setattr(opensta.subprocess, "run", run)
    with pytest.raises(opensta.StaError, match=r"sta did not finish within 600 s; see .*sta\.log"):
        opensta.read(written / "metal2_2mm_typ.spef", written / "metal2_2mm.v", typical, tmp_path / "sta")
    assert (tmp_path / "sta" / "sta.log").read_text() == "capacitance_unit 1pF\n"
