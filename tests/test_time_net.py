# ---------------------------------------------------------------------------
# tests/test_time_net.py
# OpenSTA timing of a sample net and a lumped load
# ---------------------------------------------------------------------------

import dataclasses
import math
import subprocess
from pathlib import Path

import pytest

from ogwire import nets
from ogwire.kit import kit_file
from ogwire.models import sample, spef
from ogwire.timing import liberty, opensta

CASES    = Path(__file__).parent / "cases"
SECTIONS = 20
NET      = "metal2_2mm"
DRIVER   = "sg13g2_buf_4"
RECEIVER = "sg13g2_buf_1"

# sta.log of time_net for metal2_2mm at typ with a 0.0966 ns input slew, and
# of time_lumped for its driver into 0.156 pF at the same slew; both copied
# from runs of sta/time_net.tcl and sta/time_lumped.tcl with Arnoldi
NET_REPORT    = (CASES / "sta_time_net.log").read_text(encoding="utf-8")
LUMPED_REPORT = (CASES / "sta_time_lumped.log").read_text(encoding="utf-8")

# The same net and slew by the default calculator, whose report_dcalc adds
# the driver's pi model and effective capacitance
DEFAULT_REPORT = (CASES / "sta_time_net_dmp.log").read_text(encoding="utf-8")
REPORT_SLEW       = 0.0966e-9     # s
REPORT_LOAD       = 0.156e-12     # F
REPORT_CALCULATOR = "arnoldi"

# The flow's delay calculator, for the runs of sta itself
CALCULATOR = "dmp_ceff_elmore"

PRINTED = 1e-15    # s, one step of -digits 6 in ns
FF      = 1e-15    # F; pytest.approx holds 1e-12 absolute unless told, so F goes in fF


@pytest.fixture(scope="module")
def written(tmp_path_factory, models, sample_nets, typ):
    """metal2_2mm's SPEF at typ and its netlists, in the buffer's folder."""
    net = sample_nets[NET]
    folder = tmp_path_factory.mktemp("spef")
    spef.write([sample.ladder(models, net, typ, SECTIONS)], folder, "Written by tests/test_time_net.py")
    spef.write_lumped_verilog(net, folder / DRIVER)
    return folder / DRIVER


@pytest.fixture(scope="module")
def typical(typ):
    return kit_file(typ.liberty)


@pytest.fixture(scope="module")
def slews(typical):
    """The two input slews of the sample net, in ns."""
    return liberty.slews(typical, DRIVER, [2, 4])


@pytest.fixture(scope="module")
def timed(tmp_path_factory, written, typical, typ, slews):
    """time_net of metal2_2mm at typ for each slew."""
    folder = tmp_path_factory.mktemp("timed")
    return [opensta.time_net(written / f"{NET}_typ.spef", written / f"{NET}.v", typical, slew, typ,
                             folder / f"slew{number}", calculator=CALCULATOR) for number, slew in enumerate(slews)]


@pytest.fixture(scope="module")
def timed_arnoldi(tmp_path_factory, written, typical, typ, slews):
    """time_net of metal2_2mm at typ and the faster slew, by Arnoldi."""
    folder = tmp_path_factory.mktemp("arnoldi")
    return opensta.time_net(written / f"{NET}_typ.spef", written / f"{NET}.v", typical, slews[0], typ,
                            folder / "slew0", calculator="arnoldi")


def _edges(timing):
    return (timing.rise, timing.fall)


# --- Sample net -------------------------------------------------------------

def test_both_edges_are_timed(timed, slews):
    for timing, slew in zip(timed, slews):
        assert timing.messages == ()
        assert timing.log.is_file() and timing.log.name == "sta.log"
        assert (timing.net, timing.corner) == (NET, "typ")
        assert timing.slew == pytest.approx(slew * 1e-9, rel=1e-12, abs=0)
        assert [edge.edge for edge in _edges(timing)] == ["rise", "fall"]
        for edge in _edges(timing):
            figures = dataclasses.asdict(edge)
            figures.pop("edge")
            assert all(math.isfinite(value) and value > 0 for value in figures.values()), figures


def test_arrival_is_cell_arc_plus_net_arc(timed):
    for timing in timed:
        for edge in _edges(timing):
            assert abs(edge.arrival - (edge.cell_delay + edge.net_delay)) <= 1e-12


def test_each_calculator_reaches_sta(timed, timed_arnoldi):
    # On 2 mm of Metal2 Arnoldi's net arc reads about a quarter above the
    # default calculator's, so a script that dropped the calculator would
    # give the two runs one value
    assert timed[0].calculator == CALCULATOR and timed_arnoldi.calculator == "arnoldi"
    assert timed_arnoldi.messages == ()
    for default, arnoldi in zip(_edges(timed[0]), _edges(timed_arnoldi)):
        assert arnoldi.net_delay > 1.1 * default.net_delay
        assert arnoldi.driver_load / FF == pytest.approx(default.driver_load / FF, rel=1e-6)


@pytest.mark.parametrize("calculator", ["prima", "", None])
def test_unknown_calculator_fails_before_sta(tmp_path, monkeypatch, written, typical, typ, calculator):
    _sta_never_runs(monkeypatch)
    with pytest.raises(opensta.StaError, match="is not one of dmp_ceff_elmore, arnoldi"):
        opensta.time_net(written / f"{NET}_typ.spef", written / f"{NET}.v", typical, 0.0966, typ,
                         tmp_path / "sta", calculator=calculator)
    with pytest.raises(opensta.StaError, match="is not one of dmp_ceff_elmore, arnoldi"):
        opensta.time_lumped(written / f"{NET}_lumped.v", typical, REPORT_LOAD, 0.0966, tmp_path / "lumped",
                            calculator=calculator)


def test_slower_slew_gives_the_larger_cell_delay(timed):
    fast, slow = timed
    for quick, late in zip(_edges(fast), _edges(slow)):
        assert late.cell_delay > quick.cell_delay
        assert late.table_delay > quick.table_delay


def test_driver_load_against_the_spef_and_pin(timed, written, typical):
    # The receiver pin's capacitance differs a little by edge; 1% holds both
    total = spef.read_spef(written / f"{NET}_typ.spef").total_capacitance
    load = total + liberty.pin_capacitance(typical, RECEIVER, "A")
    for edge in _edges(timed[0]):
        assert edge.driver_load / FF == pytest.approx(load / FF, rel=0.01)


def test_net_arc_and_receiver_slew_against_hand(timed, written, typical):
    # Elmore delay R (C/2 + Cpin) of the ladder. The net arc starts at the
    # driver pin, whose waveform the near end of the wire shapes, so it may
    # exceed Elmore; the band still catches a factor of 2 either way. The
    # receiver slew follows a single pole, ln 4 Elmore, added in quadrature
    # to the driver slew.
    ours = spef.read_spef(written / f"{NET}_typ.spef")
    elmore = ours.resistance * (ours.capacitance / 2 + liberty.pin_capacitance(typical, RECEIVER, "A"))
    for edge in _edges(timed[0]):
        assert 0.75 * elmore < edge.net_delay < 1.5 * elmore
        hand = math.hypot(edge.driver_slew, math.log(4) * elmore)
        assert 0.8 * hand < edge.receiver_slew < 1.25 * hand
        assert edge.receiver_slew > edge.driver_slew


def test_inverting_driver_takes_the_opposite_input_edge(tmp_path, models, sample_nets, typ, typical, slews):
    net = dataclasses.replace(sample_nets[NET], driver=nets.Cell("sg13g2_inv_4", "A", "Y"))
    paths = spef.write([sample.ladder(models, net, typ, SECTIONS)], tmp_path, "Written by tests/test_time_net.py")
    timing = opensta.time_net(paths[0], paths[1], typical, slews[0], typ, tmp_path / "sta",
                              calculator=CALCULATOR)
    assert timing.messages == ()
    for edge in _edges(timing):
        assert edge.cell_delay > 0 and edge.net_delay > 0
    assert " v in (in)" in timing.log.read_text().split("section fall")[0].split("section rise")[1]


# --- Lumped load ------------------------------------------------------------

def test_lumped_netlist_holds_the_driver_alone(tmp_path, sample_nets):
    path = spef.write_lumped_verilog(sample_nets[NET], tmp_path / "run")
    assert path == tmp_path / "run" / f"{NET}_lumped.v"
    text = path.read_text()
    assert f"module {NET}_lumped (in, out);" in text
    assert "  sg13g2_buf_4 driver (.A(in), .X(out));" in text
    assert text.count("(.") == 1 and "receiver" not in text


def _table(typical, table):
    return liberty.arc_table(typical, DRIVER, "A", "X", table)


@pytest.mark.parametrize("calculator", opensta.CALCULATORS)
def test_lumped_table_delay_on_the_grid_against_the_liberty(tmp_path, written, typical, calculator):
    # Slew at index_1 position 2, load at index_2 position 3: report_dcalc
    # must give the table entry itself
    tables = {name: _table(typical, name) for name in liberty.ARC_TABLES}
    slew, load = tables["cell_rise"].transitions[1], tables["cell_rise"].loads[2]
    timing = opensta.time_lumped(written / f"{NET}_lumped.v", typical, load, slew * 1e9, tmp_path / "sta",
                                 calculator=calculator)
    assert timing.messages == () and timing.calculator == calculator
    assert (timing.design, timing.load) == (f"{NET}_lumped", load)
    for edge, delay, transition in ((timing.rise, "cell_rise", "rise_transition"),
                                    (timing.fall, "cell_fall", "fall_transition")):
        assert abs(edge.table_delay - tables[delay].values[1][2]) <= PRINTED
        assert abs(edge.table_slew - tables[transition].values[1][2]) <= PRINTED
        assert abs(edge.cell_delay - edge.table_delay) <= PRINTED
        assert abs(edge.driver_slew - edge.table_slew) <= PRINTED
        assert abs(edge.arrival - edge.cell_delay) <= PRINTED
        assert abs(edge.driver_load - load) <= 1e-18
    assert abs(timing.rise.table_delay - timing.fall.table_delay) > 100 * PRINTED
    assert abs(timing.rise.table_slew - timing.fall.table_slew) > 100 * PRINTED


def test_lumped_table_delay_off_the_grid_lies_between_its_neighbours(tmp_path, written, typical):
    rise, fall = _table(typical, "cell_rise"), _table(typical, "cell_fall")
    slew = 0.4 * rise.transitions[1] + 0.6 * rise.transitions[2]
    load = 0.7 * rise.loads[2] + 0.3 * rise.loads[3]
    timing = opensta.time_lumped(written / f"{NET}_lumped.v", typical, load, slew * 1e9, tmp_path / "sta",
                                 calculator=CALCULATOR)
    across = (slew - rise.transitions[1]) / (rise.transitions[2] - rise.transitions[1])
    down = (load - rise.loads[2]) / (rise.loads[3] - rise.loads[2])
    for edge, table in ((timing.rise, rise), (timing.fall, fall)):
        neighbours = [table.values[row][column] for row in (1, 2) for column in (2, 3)]
        assert min(neighbours) + PRINTED < edge.table_delay < max(neighbours) - PRINTED

        # Bilinear between the four by hand
        near, far = table.values[1], table.values[2]
        hand = ((1 - across) * ((1 - down) * near[2] + down * near[3])
                + across * ((1 - down) * far[2] + down * far[3]))
        assert abs(edge.table_delay - hand) <= PRINTED


# --- Liberty arc tables -----------------------------------------------------

ARC_LIBRARY = CASES / "arc_tables.lib"


def test_arc_table_in_seconds_and_farads():
    # The case Liberty gives ps and fF
    table = liberty.arc_table(ARC_LIBRARY, "buffer", "A", "X", "cell_rise")
    assert table.transitions == pytest.approx((10e-12, 20e-12), rel=1e-12, abs=0)
    assert table.loads == pytest.approx((1e-15, 2e-15, 4e-15), rel=1e-12, abs=0)
    assert table.values[0] == pytest.approx((11e-12, 12e-12, 14e-12), rel=1e-12, abs=0)
    assert table.values[1] == pytest.approx((21e-12, 22e-12, 24e-12), rel=1e-12, abs=0)


def test_arc_table_rows_follow_transition_whatever_the_template_order():
    table = liberty.arc_table(ARC_LIBRARY, "buffer", "A", "X", "cell_fall")
    assert table.transitions == pytest.approx((10e-12, 20e-12), rel=1e-12, abs=0)
    assert table.loads == pytest.approx((1e-15, 2e-15, 4e-15), rel=1e-12, abs=0)
    assert table.values[0] == pytest.approx((31e-12, 32e-12, 34e-12), rel=1e-12, abs=0)
    assert table.values[1] == pytest.approx((41e-12, 42e-12, 44e-12), rel=1e-12, abs=0)


def test_arc_table_own_index_overrides_the_template():
    table = liberty.arc_table(ARC_LIBRARY, "buffer", "A", "X", "rise_transition")
    assert table.transitions == pytest.approx((15e-12, 25e-12), rel=1e-12, abs=0)
    assert table.values[1][2] == pytest.approx(10e-12, rel=1e-12, abs=0)


def test_shipped_arc_table_index_is_the_slew_index(typical):
    table = _table(typical, "cell_rise")
    assert [value * 1e9 for value in table.transitions] == pytest.approx(
        liberty.slews(typical, DRIVER, range(1, len(table.transitions) + 1)), rel=1e-12)
    assert len(table.values) == len(table.transitions)
    assert all(len(row) == len(table.loads) for row in table.values)


@pytest.mark.parametrize("cell, related, pin, table, message", [
    ("buffer", "A", "X", "cell_delay", "'cell_delay' is not one of cell_rise"),
    ("nocell", "A", "X", "cell_rise", "no cell nocell"),
    ("buffer", "A", "Y", "cell_rise", "cell buffer has no pin Y"),
    ("buffer", "A", "X", "fall_transition", "has 0 fall_transition tables from A to X, not one"),
    ("buffer", "B", "X", "cell_rise", "has 2 cell_rise tables from B to X, not one"),
], ids=["unknown_table", "no_cell", "no_pin", "no_table", "two_tables"])
def test_arc_table_that_is_not_there_fails(cell, related, pin, table, message):
    with pytest.raises(liberty.LibertyError, match=message):
        liberty.arc_table(ARC_LIBRARY, cell, related, pin, table)


@pytest.mark.parametrize("old, new, message", [
    ('values ("31, 41", "32, 42", "34, 44")', 'values ("31, 41", "32, 42")', r"values do not span 3 by 2"),
    ('values ("11, 12, 14", "21, 22, 24");\n        }\n        cell_fall',
     'values ("11, 12", "21, 22");\n        }\n        cell_fall', r"values do not span 2 by 3"),
    ('"31, 41"', '"31, nan"', r"is not a list of numbers"),
    ("variable_1 : total_output_net_capacitance;", "variable_1 : output_net_length;",
     "template load_first has no variable total_output_net_capacitance"),
], ids=["short", "ragged", "not_a_number", "no_load_variable"])
def test_garbled_arc_table_fails(tmp_path, old, new, message):
    text = ARC_LIBRARY.read_text()
    assert old in text
    path = tmp_path / "garbled.lib"
    path.write_text(text.replace(old, new))
    table = "cell_rise" if "12, 14" in old else "cell_fall"
    with pytest.raises(liberty.LibertyError, match=message):
        liberty.arc_table(path, "buffer", "A", "X", table)


# --- Report parsing ---------------------------------------------------------

ARNOLDI_COLUMNS = {
    ("rise", "table_delay"): 0.226940e-9, ("rise", "table_slew"): 0.160623e-9,
    ("rise", "driver_load"): 0.147156e-12, ("rise", "driver_slew"): 0.192320e-9,
    ("rise", "cell_delay"): 0.184990e-9, ("rise", "receiver_slew"): 0.222465e-9,
    ("rise", "net_delay"): 0.080314e-9, ("rise", "arrival"): 0.265304e-9,
    ("fall", "table_delay"): 0.195562e-9, ("fall", "cell_delay"): 0.167581e-9,
    ("fall", "net_delay"): 0.083633e-9,
}

# The default calculator's table delay is taken at Ceff, and is the cell arc
DEFAULT_COLUMNS = {
    ("rise", "table_delay"): 0.192919e-9, ("rise", "cell_delay"): 0.192919e-9,
    ("rise", "driver_load"): 0.147156e-12, ("rise", "net_delay"): 0.064965e-9,
    ("rise", "arrival"): 0.257884e-9, ("fall", "cell_delay"): 0.160375e-9,
    ("fall", "net_delay"): 0.065176e-9, ("fall", "receiver_slew"): 0.175101e-9,
}


@pytest.mark.parametrize("report, calculator, columns", [
    (NET_REPORT, REPORT_CALCULATOR, ARNOLDI_COLUMNS),
    (DEFAULT_REPORT, CALCULATOR, DEFAULT_COLUMNS),
], ids=["arnoldi", "default"])
def test_net_report_against_its_columns(report, calculator, columns):
    edges, messages = opensta.parse_timing(report, REPORT_SLEW, Path("sta.log"), calculator)
    assert messages == ()
    assert (edges["rise"].edge, edges["fall"].edge) == ("rise", "fall")
    for (edge, column), value in columns.items():
        assert getattr(edges[edge], column) == pytest.approx(value, rel=1e-12, abs=0), (edge, column)


def test_default_calculator_report_with_a_garbled_pi_model_fails():
    garbled = DEFAULT_REPORT.replace("Rpi=0.464729", "Rpi=x", 1)
    with pytest.raises(opensta.StaError, match="unparsed line 'Pi model"):
        opensta.parse_timing(garbled, REPORT_SLEW, Path("sta.log"), CALCULATOR)


def test_lumped_report_against_its_columns():
    edges, _ = opensta.parse_timing(LUMPED_REPORT, REPORT_SLEW, Path("sta.log"), REPORT_CALCULATOR, REPORT_LOAD)
    rise, fall = edges["rise"], edges["fall"]
    assert not hasattr(rise, "net_delay")
    assert rise.table_delay == rise.cell_delay == rise.arrival == pytest.approx(0.233147e-9, rel=1e-12, abs=0)
    assert fall.table_delay == fall.cell_delay == fall.arrival == pytest.approx(0.200625e-9, rel=1e-12, abs=0)
    assert rise.driver_load == fall.driver_load == pytest.approx(REPORT_LOAD, rel=1e-12, abs=0)


def test_report_warning_lines_are_listed():
    warning = "Warning: metal2_2mm_typ.spef line 24, pin receiver/Z not found.\n"
    edges, messages = opensta.parse_timing(warning + NET_REPORT.replace("section rise\n", "section rise\n" + warning),
                                           REPORT_SLEW, Path("sta.log"), REPORT_CALCULATOR)
    assert messages == (warning.strip(), warning.strip())


def _rise_path(report):
    return report.split("section rise\n")[1].split("section fall\n")[0]


def _mutations():
    rise = _rise_path(NET_REPORT)
    yield "empty", "", "empty report"
    yield "no_path_section", NET_REPORT.split("section fall\n")[0] + "section end\n", "no section fall"
    yield "truncated", NET_REPORT.replace("section end\n", ""), "no section end"
    yield "out_of_order", NET_REPORT.replace("section rise", "section swap").replace(
        "section fall", "section rise").replace("section swap", "section fall"), "section rise out of place"
    yield "after_end", NET_REPORT + "Net metal2_2mm\n", "unparsed line 'Net metal2_2mm'"
    yield "unparsed_dcalc", NET_REPORT.replace("Arc type: combinational\n", "Arc type: combinational\nNet x\n"), \
        "unparsed line 'Net x'"
    yield "unparsed_path", NET_REPORT.replace("Path Type: max\n", "Path Type: max\nSlack 0\n", 1), \
        "unparsed line 'Slack 0'"
    yield "swapped_receiver_mark", NET_REPORT.replace("0.265304 ^ receiver/A", "0.265304 v receiver/A"), \
        r"path rise: row receiver/A is marked v, not \^"
    yield "swapped_driver_mark", NET_REPORT.replace("0.167581 v driver/X", "0.167581 ^ driver/X"), \
        r"path fall: row driver/X is marked \^, not v"
    yield "swapped_input_mark", NET_REPORT.replace("^ driver/A (sg13g2_buf_4)", "v driver/A (sg13g2_buf_4)"), \
        r"path rise: row driver/A is marked v, not \^"
    yield "swapped_arc", NET_REPORT.replace("A ^ -> X ^", "A ^ -> X v"), "under arc sense positive_unate"
    yield "arc_twice", NET_REPORT.replace("A v -> X v", "A ^ -> X ^"), "given twice"
    yield "no_paths", NET_REPORT.replace(rise, "No paths found.\n\n"), "no path rise through receiver/A"
    yield "row_twice", NET_REPORT.replace(
        "   0.147156    0.192320    0.184990    0.184990 ^ driver/X (sg13g2_buf_4)\n",
        "   0.147156    0.192320    0.184990    0.184990 ^ driver/X (sg13g2_buf_4)\n" * 2), \
        "path rise: row driver/X given twice"
    yield "no_receiver_row", NET_REPORT.replace(
        "               0.194909    0.083633    0.251213 v receiver/A (sg13g2_buf_1)\n", ""), \
        "path fall lacks or repeats receiver/A"
    yield "no_arrival", NET_REPORT.replace("0.375144   data arrival time", ""), "path rise lacks or repeats arrival"
    yield "not_a_number", NET_REPORT.replace("0.192320    0.184990", "nan    0.184990"), "unparsed line"
    yield "columns", NET_REPORT.replace("   0.147156    0.192320    0.184990", "   0.192320    0.184990"), \
        "path rise: row driver/X has 3 columns, not 4"
    yield "no_delay", NET_REPORT.replace("Delay = 0.226940\n", "", 1), "closes without both Delay and Slew"
    yield "one_arc", NET_REPORT.split("A v -> X v")[0] + "section rise" + NET_REPORT.split("section rise")[1], \
        "cell arc for rise driver output edges, not both in full"
    yield "other_endpoint", NET_REPORT.replace("Endpoint: out (output port)", "Endpoint: receiver/X (pin)", 1), \
        r"unparsed line 'Endpoint: receiver/X \(pin\)'"
    yield "other_cell", NET_REPORT.replace("0.184990 ^ driver/X (sg13g2_buf_4)", "0.184990 ^ driver/X (sg13g2_buf_8)"), \
        "path rise: row driver/X is of cell sg13g2_buf_8, not sg13g2_buf_4"
    yield "no_pins", NET_REPORT.replace("pins driver/A driver/X receiver/A\n", ""), "no pins line"
    yield "no_time_unit", NET_REPORT.replace("time_unit 1ns\n", ""), "no time_unit line"
    yield "unknown_unit", NET_REPORT.replace("time_unit 1ns", "time_unit 1us"), "unit 'us' is not one"
    yield "no_calculator", NET_REPORT.replace("delay_calculator arnoldi\n", ""), "no delay_calculator line"
    yield "other_calculator", NET_REPORT.replace("delay_calculator arnoldi", "delay_calculator dmp_ceff_elmore"), \
        "delay calculator dmp_ceff_elmore, not the arnoldi asked"
    yield "lumped_report", LUMPED_REPORT, "the path ends at out, not at a receiver pin"


@pytest.mark.parametrize("output, message", [case[1:] for case in _mutations()],
                         ids=[case[0] for case in _mutations()])
def test_unusable_report_fails(output, message):
    with pytest.raises(opensta.StaError, match=message):
        opensta.parse_timing(output, REPORT_SLEW, Path("sta.log"), REPORT_CALCULATOR)


def test_report_of_another_slew_fails():
    with pytest.raises(opensta.StaError, match=r"input slew 0\.0966, not the 0\.174 asked"):
        opensta.parse_timing(NET_REPORT, 0.174e-9, Path("sta.log"), REPORT_CALCULATOR)


def test_lumped_report_of_another_load_fails():
    with pytest.raises(opensta.StaError, match=r"path rise: load 0\.156, not the 0\.157 asked"):
        opensta.parse_timing(LUMPED_REPORT, REPORT_SLEW, Path("sta.log"), REPORT_CALCULATOR, 0.157e-12)


def test_net_report_read_as_lumped_fails():
    with pytest.raises(opensta.StaError, match="the path ends at receiver/A, not at port out"):
        opensta.parse_timing(NET_REPORT, REPORT_SLEW, Path("sta.log"), REPORT_CALCULATOR, REPORT_LOAD)


# --- Runs -------------------------------------------------------------------

def _sta_printing(monkeypatch, stdout, code=0):
    def run(command, **options):
        return subprocess.CompletedProcess(command, code, stdout, "")
    monkeypatch.setattr(opensta.subprocess, "run", run)


def _sta_never_runs(monkeypatch):
    def run(command, **options):
        raise AssertionError("sta started")
    monkeypatch.setattr(opensta.subprocess, "run", run)


def _time(written, typical, corner, run, **changes):
    arguments = dict(spef_path=written / f"{NET}_typ.spef", verilog_path=written / f"{NET}.v",
                     liberty_path=typical, slew_ns=REPORT_SLEW * 1e9, corner=corner, run_folder=run)
    return opensta.time_net(**{**arguments, **changes}, calculator=REPORT_CALCULATOR)


def test_canned_report_through_time_net(tmp_path, monkeypatch, written, typical, typ):
    _sta_printing(monkeypatch, NET_REPORT)
    timing = _time(written, typical, typ, tmp_path / "sta")
    assert timing.rise.net_delay == pytest.approx(0.080314e-9, rel=1e-12, abs=0)
    assert timing.log.read_text() == NET_REPORT


@pytest.mark.parametrize("output, message", [
    ("", r"sta\.log: empty report"),
    (NET_REPORT.split("section rise\n")[0] + "section end\n", r"sta\.log: no section rise or fall"),
    (NET_REPORT.replace("Path Group: unconstrained", "Path Group: clocked", 1), "unparsed line 'Path Group"),
    (NET_REPORT.replace("0.080314    0.265304 ^", "0.080314    0.265304 v"), "row receiver/A is marked v"),
], ids=["empty", "no_path_section", "unparsed_line", "swapped_edge"])
def test_unusable_sta_output_fails(tmp_path, monkeypatch, written, typical, typ, output, message):
    _sta_printing(monkeypatch, output)
    with pytest.raises(opensta.StaError, match=message):
        _time(written, typical, typ, tmp_path / "sta")


def test_non_zero_exit_fails_despite_a_report(tmp_path, monkeypatch, written, typical, typ):
    _sta_printing(monkeypatch, NET_REPORT, code=1)
    with pytest.raises(opensta.StaError, match=r"sta exited with 1; see .*sta\.log"):
        _time(written, typical, typ, tmp_path / "sta")
    _sta_printing(monkeypatch, LUMPED_REPORT, code=3)
    with pytest.raises(opensta.StaError, match="sta exited with 3"):
        opensta.time_lumped(written / f"{NET}_lumped.v", typical, REPORT_LOAD, 0.0966, tmp_path / "lumped",
                            calculator=REPORT_CALCULATOR)


def test_time_out_fails_and_keeps_the_partial_log(tmp_path, monkeypatch, written, typical, typ):
    def run(command, **options):
        raise subprocess.TimeoutExpired(command, options["timeout"], output=b"section dcalc\n")
    monkeypatch.setattr(opensta.subprocess, "run", run)
    with pytest.raises(opensta.StaError, match=rf"sta did not finish within {opensta.TIMEOUT} s"):
        _time(written, typical, typ, tmp_path / "sta")
    assert (tmp_path / "sta" / "sta.log").read_text() == "section dcalc\n"


def test_missing_sta_fails(tmp_path, monkeypatch, written, typical, typ):
    empty = tmp_path / "bin"
    empty.mkdir()
    monkeypatch.setenv("PATH", str(empty))
    with pytest.raises(opensta.StaError, match="sta is not on PATH; OpenSTA cannot time the net"):
        _time(written, typical, typ, tmp_path / "sta")
    with pytest.raises(opensta.StaError, match="sta is not on PATH; OpenSTA cannot time the lumped load"):
        opensta.time_lumped(written / f"{NET}_lumped.v", typical, REPORT_LOAD, 0.0966, tmp_path / "lumped",
                            calculator=REPORT_CALCULATOR)


def test_missing_liberty_fails_before_sta(tmp_path, monkeypatch, written, typ):
    _sta_never_runs(monkeypatch)
    missing = tmp_path / "sg13g2_stdcell_typ_1p20V_25C.lib"
    with pytest.raises(opensta.StaError, match=rf"{missing}: Liberty not found"):
        _time(written, missing, typ, tmp_path / "sta")
    with pytest.raises(opensta.StaError, match=rf"{missing}: Liberty not found"):
        opensta.time_lumped(written / f"{NET}_lumped.v", missing, REPORT_LOAD, 0.0966, tmp_path / "lumped",
                            calculator=REPORT_CALCULATOR)


def test_spef_of_another_corner_fails(tmp_path, monkeypatch, written, corners):
    _sta_never_runs(monkeypatch)
    slow = corners["slow"]
    with pytest.raises(opensta.StaError, match="written for corner typ, read for corner slow"):
        _time(written, kit_file(slow.liberty), slow, tmp_path / "sta")


def test_liberty_of_another_corner_fails(tmp_path, monkeypatch, written, corners, typ):
    _sta_never_runs(monkeypatch)
    with pytest.raises(opensta.StaError, match="not corner typ's Liberty"):
        _time(written, kit_file(corners["slow"].liberty), typ, tmp_path / "sta")


def test_netlist_of_another_net_fails(tmp_path, monkeypatch, written, typical, typ):
    _sta_never_runs(monkeypatch)
    (tmp_path / "other.v").write_text((written / f"{NET}.v").read_text().replace(f"module {NET} ", "module other "))
    with pytest.raises(opensta.StaError, match=f"module other is not net {NET}"):
        _time(written, typical, typ, tmp_path / "sta", verilog_path=tmp_path / "other.v")
    with pytest.raises(opensta.StaError, match="no Verilog netlist"):
        _time(written, typical, typ, tmp_path / "sta", verilog_path=tmp_path / "nosuch.v")


@pytest.mark.parametrize("slew", [0.0, -0.1, float("nan"), float("inf"), True])
def test_unusable_slew_fails(tmp_path, monkeypatch, written, typical, typ, slew):
    _sta_never_runs(monkeypatch)
    with pytest.raises(opensta.StaError, match=r"input slew \(ns\) .* is not above zero"):
        _time(written, typical, typ, tmp_path / "sta", slew_ns=slew)


@pytest.mark.parametrize("load", [0.0, -1e-13, float("nan"), None])
def test_unusable_load_fails(tmp_path, monkeypatch, written, typical, load):
    _sta_never_runs(monkeypatch)
    with pytest.raises(opensta.StaError, match=r"load \(F\) .* is not above zero"):
        opensta.time_lumped(written / f"{NET}_lumped.v", typical, load, 0.0966, tmp_path / "sta",
                            calculator=CALCULATOR)
