# ---------------------------------------------------------------------------
# tests/test_ngspice.py
# ngspice runs: measurements, failures, missing tool, environment
# ---------------------------------------------------------------------------

import os
import stat
from pathlib import Path

import pytest

from ogwire.kit import kit_file
from ogwire.timing import ngspice

CASES = Path(__file__).parent / "cases"
DECK  = Path("build/timing/metal2_2mm_typ_N20/far_end.spice")
LOG   = DECK.with_suffix(".log")

FAR_END = ("far_rise", "far_fall", "near_rise", "near_fall", "far_end_rise", "far_end_fall")


def _parse(case, expected=FAR_END):
    return ngspice.parse((CASES / case).read_text(encoding="utf-8"), expected, DECK, LOG)


def _fake_ngspice(folder, script):
    """An ngspice on PATH that runs script in place of the simulator."""
    folder.mkdir(parents=True, exist_ok=True)
    tool = folder / "ngspice"
    tool.write_text("#!/bin/sh\n" + script, encoding="utf-8")
    tool.chmod(tool.stat().st_mode | stat.S_IXUSR)
    return folder


# --- Log parsing ------------------------------------------------------------

def test_measurements_read_from_a_log():
    values = _parse("ngspice_measured.log")
    assert values == {"far_rise": 2.406319e-10, "far_fall": 2.114846e-10, "near_rise": 1.649117e-10,
                      "near_fall": 1.388176e-10, "far_end_rise": 1.2, "far_end_fall": 7.059471e-08}


def test_only_expected_measurements_are_returned():
    assert _parse("ngspice_measured.log", ("far_fall",)) == {"far_fall": 2.114846e-10}


@pytest.mark.parametrize("case, message, line", [
    ("ngspice_no_measurement.log", "no measurement far_rise, far_fall, near_rise, near_fall",
     "Note: Simulation executed from .control section"),
    ("ngspice_failed_measurement.log", "measurement far_fall failed",
     "meas tran far_fall  trig v(in) val=0.6 td=2.502907e-09 cross=1 targ v(far)  val=0.6 "
     "td=2.502907e-09 cross=1 failed!"),
    ("ngspice_failed_value.log", "measurement far_fall failed", "far_fall            =  failed"),
    ("ngspice_garbled_value.log", "measurement far_rise is not a number",
     "far_rise            =  2.40631x-10 targ=  4.821319e-10 trig=  2.415000e-10"),
    ("ngspice_unknown_cell.log", "ngspice error",
     "Error: unknown subckt: xreceiver receiver_out far vdd 0 sg13g2_missing_1"),
])
def test_bad_log_fails_with_deck_and_line(case, message, line):
    with pytest.raises(ngspice.NgspiceError) as failure:
        _parse(case)
    text = str(failure.value)
    assert str(DECK) in text
    assert str(LOG) in text
    assert message in text
    assert line in text


def test_measurement_printed_twice_fails():
    text = (CASES / "ngspice_measured.log").read_text(encoding="utf-8")
    text += "far_rise            =  2.5e-10 targ=  4.9e-10 trig=  2.4e-10\n"
    with pytest.raises(ngspice.NgspiceError, match="measurement far_rise printed twice"):
        ngspice.parse(text, FAR_END, DECK, LOG)


def test_empty_log_fails():
    with pytest.raises(ngspice.NgspiceError, match=r"no measurement far_rise.*ends: \(empty log\)"):
        ngspice.parse("", FAR_END, DECK, LOG)


# --- Runs -------------------------------------------------------------------

def test_missing_ngspice_fails_with_deck_and_line(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    run = tmp_path / "run"
    with pytest.raises(ngspice.NgspiceError) as failure:
        ngspice.run("* deck\n.end\n", run, "far_end", expected=("far_rise",))
    text = str(failure.value)
    assert str(run / "far_end.spice") in text
    assert "ngspice not found on PATH" in text
    assert (run / "far_end.log").read_text(encoding="utf-8") == "ngspice not found on PATH\n"


def test_nonzero_exit_fails_with_the_error_line(tmp_path, monkeypatch):
    tools = _fake_ngspice(tmp_path / "tools", "echo 'Circuit: * deck'\n"
                                              "echo 'ERROR, library file cornerMOSlv.lib, section "
                                              "definition mos_xx not found'\nexit 1\n")
    monkeypatch.setenv("PATH", f"{tools}{os.pathsep}{os.environ['PATH']}")
    run = tmp_path / "run"
    with pytest.raises(ngspice.NgspiceError) as failure:
        ngspice.run("* deck\n.end\n", run, "far_end", expected=("far_rise",))
    text = str(failure.value)
    assert f"{run / 'far_end.spice'}: ngspice exited with 1" in text
    assert "section definition mos_xx not found" in text


def test_time_out_fails(tmp_path, monkeypatch):
    tools = _fake_ngspice(tmp_path / "tools", "exec sleep 60\n")
    monkeypatch.setenv("PATH", f"{tools}{os.pathsep}{os.environ['PATH']}")
    run = tmp_path / "run"
    with pytest.raises(ngspice.NgspiceError, match="ran too long.*stopped after the time-out of 0.5 s"):
        ngspice.run("* deck\n.end\n", run, "far_end", timeout_s=0.5, expected=("far_rise",))


def test_run_folder_deck_and_environment(tmp_path, monkeypatch):
    # The fake tool reports what the run gave it as measurements
    script = ('[ -f .spiceinit ] && cmp -s .spiceinit "$SPICEINIT" && echo "spiceinit = 1"\n'
              '[ "$PDK" = ihp-sg13g2 ] && echo "kit = 1"\n'
              'echo "threads = $OMP_NUM_THREADS"\n'
              '[ "$1" = -b ] && grep -q "^R1 a 0 1k$" "$2" && echo "deck = 1"\n')
    tools = _fake_ngspice(tmp_path / "tools", script)
    monkeypatch.setenv("PATH", f"{tools}{os.pathsep}{os.environ['PATH']}")
    monkeypatch.setenv("SPICEINIT", str(kit_file(ngspice.SPICEINIT)))
    monkeypatch.setenv("PDK", "ihp-sg13g2")
    monkeypatch.setenv("OMP_NUM_THREADS", "8")
    run = tmp_path / "run"
    values = ngspice.run("* deck\nR1 a 0 1k\n.end\n", run, "probe",
                         expected=("spiceinit", "kit", "threads", "deck"))
    assert values == {"spiceinit": 1.0, "kit": 1.0, "threads": 1.0, "deck": 1.0}
    assert (run / "probe.spice").is_file()
    assert "threads = 1" in (run / "probe.log").read_text(encoding="utf-8")


def test_run_needs_an_expected_measurement(tmp_path):
    with pytest.raises(ngspice.NgspiceError, match="no measurement expected"):
        ngspice.run("* deck\n.end\n", tmp_path, "far_end", expected=())


def test_real_run_prints_measurements(tmp_path):
    deck = ("* RC step\n"
            "V1 in 0 PWL(0 0 1n 0 1.001n 1)\n"
            "R1 in out 1k\n"
            "C1 out 0 1p\n"
            ".control\n"
            "set num_threads=1\n"
            "tran 1p 10n 0 1p\n"
            "meas tran delay trig v(in) val=0.5 rise=1 targ v(out) val=0.5 rise=1\n"
            ".endc\n"
            ".end\n")
    values = ngspice.run(deck, tmp_path, "step", expected=("delay",))
    # Step into one RC of 1 ns: ln 2 RC
    assert values["delay"] / 1e-9 == pytest.approx(0.693, rel=0.01)


def test_other_kit_is_refused(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK", "nokit")
    with pytest.raises(ngspice.NgspiceError, match=r"far_end.spice: PDK=nokit names a kit other than ihp-sg13g2"):
        ngspice.run("* deck\n.end\n", tmp_path, "far_end", expected=("far_rise",))
    assert not (tmp_path / "far_end.log").exists()
