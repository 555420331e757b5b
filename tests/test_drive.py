# ---------------------------------------------------------------------------
# tests/test_drive.py
# Driver on-currents, effective resistance and garbled driver netlists
# ---------------------------------------------------------------------------

import re
from pathlib import Path

import pytest

from ogwire import nets
from ogwire.timing import cells, ladder, ngspice

import drive

CASES   = Path(__file__).parent / "cases"
NO_NMOS = CASES / "ogw_inv4_no_nmos.spice"
STUCK   = CASES / "ogw_inv4_stuck.spice"
SLEW    = 0.0966      # ns, 20% to 80%, position 2 of the typical Liberty's input transitions
LOAD    = 0.432e-12   # F, index_2 entry 5 of sg13g2_inv_4 in the typical Liberty
BAND    = 0.30        # of the hand estimate
PS      = 1e-12       # s; pytest.approx holds 1e-12 absolute unless told, so s goes in ps


def _inverter(netlist=None):
    driver = nets.read_drivers()["ogw_inv4"]
    return driver if netlist is None else nets.Cell(driver.cell, driver.input, driver.output, netlist, driver.liberty)


def _log_run(monkeypatch, log):
    def run(deck_text, folder, name, timeout_s=ngspice.TIMEOUT, *, expected):
        return ngspice.parse(log, expected, Path(folder) / f"{name}.spice", Path(folder) / f"{name}.log")
    monkeypatch.setattr(ngspice, "run", run)


def _no_run(monkeypatch):
    """Replace ngspice.run with a stub that records each call."""
    calls = []
    monkeypatch.setattr(ngspice, "run", lambda *arguments, **keywords: calls.append(arguments))
    return calls


# --- Hand calculation -------------------------------------------------------

@pytest.fixture(scope="module")
def measured(tmp_path_factory, typ):
    """ogw_inv4 at typ: on-currents from one DC run, delays into LOAD from one lumped run."""
    folder = tmp_path_factory.mktemp("drive")
    currents = drive.on_currents(_inverter(), typ, folder / "on_current")
    input_rise, input_fall = ladder.lumped_delays(_inverter(), "ogw_inv4 hand calculation", typ, LOAD, SLEW,
                                                  folder / "lumped")
    return currents, input_rise, input_fall


def _misses(delay, estimate):
    return abs(delay - estimate) > BAND * estimate


def test_delays_by_hand_from_the_on_currents(measured, typ):
    currents, input_rise, input_fall = measured
    pull_down = 0.69 * drive.effective_resistance(typ.vdd, currents.nmos) * LOAD
    pull_up = 0.69 * drive.effective_resistance(typ.vdd, currents.pmos) * LOAD

    # Input rise gives the output fall through the NMOS, input fall the rise through the PMOS
    assert input_rise / PS == pytest.approx(pull_down / PS, rel=BAND)
    assert input_fall / PS == pytest.approx(pull_up / PS, rel=BAND)

    # The swapped pairing must miss the band, or a swapped edge would pass
    assert _misses(input_rise, pull_up) or _misses(input_fall, pull_down)


def test_effective_resistance_by_hand():
    assert drive.effective_resistance(1.2, 1e-3) == pytest.approx(900)


@pytest.mark.parametrize("vdd, current", [(1.2, 0.0), (1.2, -1e-3), (1.2, float("nan")), (0.0, 1e-3),
                                          (1.2, True)])
def test_effective_resistance_refuses_a_current_not_above_zero(vdd, current):
    with pytest.raises(drive.DriveError, match="is not a positive number"):
        drive.effective_resistance(vdd, current)


# --- Deck -------------------------------------------------------------------

def _deck_lines(driver, typ):
    deck = drive.on_current_deck(driver, typ)
    assert re.findall(r"^print (\w+)$", deck, re.M) == list(drive.MEASUREMENTS)
    assert "m=" not in deck
    assert "$" not in deck
    return deck.splitlines()


def test_on_current_deck_of_the_inverter_forces_both_rails(typ):
    lines = _deck_lines(_inverter(), typ)
    assert lines[0] == "* Driver ogw_inv4 at corner typ, vdd 1.2 V"
    for line in (".lib cornerMOSlv.lib mos_tt", ".temp 25", "Vdd vdd 0 1.2", "set num_threads=1", "op",
                 # Pull-down on: input at vdd, output held at vdd
                 "Vin_nmos  in_nmos  0 1.2",
                 "Vout_nmos out_nmos 0 1.2",
                 "Xnmos     out_nmos in_nmos vdd 0 ogw_inv4",
                 # Pull-up on: input at 0, output held at 0
                 "Vin_pmos  in_pmos  0 0",
                 "Vout_pmos out_pmos 0 0",
                 "Xpmos     out_pmos in_pmos vdd 0 ogw_inv4",
                 "let on_nmos = -i(vout_nmos)",
                 "let on_pmos = i(vout_pmos)"):
        assert line in lines
    assert f".include {_inverter().netlist.resolve()}" in lines


def test_on_current_deck_of_the_buffer_takes_the_other_levels(typ):
    # A positive-unate arc pulls down with its input at 0 and up with it at vdd
    lines = _deck_lines(nets.read_drivers()["sg13g2_buf_4"], typ)
    for line in ("Vin_nmos  in_nmos  0 0",
                 "Vout_nmos out_nmos 0 1.2",
                 "Xnmos     out_nmos in_nmos vdd 0 sg13g2_buf_4",
                 "Vin_pmos  in_pmos  0 1.2",
                 "Vout_pmos out_pmos 0 0",
                 "Xpmos     out_pmos in_pmos vdd 0 sg13g2_buf_4"):
        assert line in lines


# --- Garbled inputs ---------------------------------------------------------

def test_netlist_with_no_nmos_is_refused():
    with pytest.raises(cells.CellError, match="no NMOS"):
        cells.read_cell(NO_NMOS, "ogw_inv4")


def test_lumped_run_with_no_nmos_fails_before_ngspice(tmp_path, monkeypatch, typ):
    calls = _no_run(monkeypatch)
    with pytest.raises(ladder.LadderError, match="no NMOS"):
        ladder.lumped_delays(_inverter(NO_NMOS), "no NMOS", typ, LOAD, SLEW, tmp_path)
    assert calls == []


def test_on_current_run_with_no_nmos_fails_before_ngspice(tmp_path, monkeypatch, typ):
    calls = _no_run(monkeypatch)
    with pytest.raises(ladder.LadderError, match="no NMOS"):
        drive.on_currents(_inverter(NO_NMOS), typ, tmp_path)
    assert calls == []


def test_output_that_cannot_fall_fails_its_measurement(tmp_path, typ):
    # Both edges fail their measurement, and the error names the first in the log
    with pytest.raises(ngspice.NgspiceError, match="measurement near_rise failed"):
        ladder.lumped_delays(_inverter(STUCK), "stuck output", typ, LOAD, SLEW, tmp_path)
    log = (tmp_path / "lumped.log").read_text(encoding="utf-8")
    assert re.findall(r"^\s*meas tran (\w+) .* failed!$", log, re.M) == ["near_rise", "near_fall"]


@pytest.mark.parametrize("log, error, message", [
    ("on_nmos = 1.159891e-03\n", ngspice.NgspiceError, "no measurement on_pmos"),
    ("on_nmos = 1.159891e-03\non_pmos = 9.46854x-04\n", ngspice.NgspiceError, "measurement on_pmos is not a number"),
    ("on_nmos = nan\non_pmos = 9.468548e-04\n", ngspice.NgspiceError, "measurement on_nmos is not a number"),
    ("on_nmos = 0.000000e+00\non_pmos = 9.468548e-04\n", drive.DriveError, "on_nmos = 0 A is not above zero"),
    ("on_nmos = 1.159891e-03\non_pmos = -9.468548e-04\n", drive.DriveError, "on_pmos = -0.0009469 A is not above"),
])
def test_bad_on_current_log_fails(tmp_path, monkeypatch, typ, log, error, message):
    _log_run(monkeypatch, log)
    with pytest.raises(error, match=re.escape(message)):
        drive.on_currents(_inverter(), typ, tmp_path)


def test_on_currents_read_from_a_log(tmp_path, monkeypatch, typ):
    _log_run(monkeypatch, "on_nmos = 1.159891e-03\non_pmos = 9.468548e-04\n")
    assert drive.on_currents(_inverter(), typ, tmp_path) == drive.OnCurrents(1.159891e-03, 9.468548e-04)
