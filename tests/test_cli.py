# ---------------------------------------------------------------------------
# tests/test_cli.py
# Command line and bench output
# ---------------------------------------------------------------------------

import io
import math
import os
import subprocess
import sys
from pathlib import Path

import pytest

from ogwire import cli
from ogwire.bench import emit
from ogwire.bench import formulas as formula_bench
from ogwire.bench import stack as stack_bench


def test_formulas_command_prints_each_formula(capsys):
    assert cli.main(["formulas", "2", "1.3", "0.75", "--er", "3.9"]) == 0
    out = capsys.readouterr().out
    assert "213.6378 aF/µm" in out
    assert "inside 0.3 < w/h < 30, 0.3 < t/h < 30" in out
    assert out.count("no stated range") == 2


def test_formulas_command_outside_a_range(capsys):
    assert cli.main(["formulas", "0.2", "1.3", "0.75", "--er", "3.9"]) == 0
    assert "outside 0.3 < w/h < 30" in capsys.readouterr().out


def test_formulas_command_refuses_zero_width(capsys):
    assert cli.main(["formulas", "0", "1.3", "0.75", "--er", "3.9"]) == 2
    assert "must be positive" in capsys.readouterr().err


def test_formulas_command_refuses_zero_height(capsys):
    assert cli.main(["formulas", "1", "1", "0", "--er", "3.9"]) == 2
    captured = capsys.readouterr()
    assert captured.out == ""
    assert captured.err == "ogwire formulas: h = 0.0 m must be positive\n"


def test_formulas_command_on_a_tall_narrow_line(capsys):
    assert cli.main(["formulas", "1", "1e6", "1", "--er", "3.9"]) == 0
    rows = capsys.readouterr().out.splitlines()[1:]
    assert len(rows) == 5
    assert rows[2].startswith("Yuan and Trick (2)              not defined: w < t/2")
    assert "aF/µm" not in rows[2]
    assert all("aF/µm" in row for row in rows[:2] + rows[3:])


# --- Relative permittivity --------------------------------------------------

GEOMETRY = ["2", "1.3", "0.75"]


@pytest.mark.parametrize("er", ["0.5", "0.999"])
def test_both_commands_refuse_er_below_one_alike(er, capsys):
    expected = f"relative permittivity er = {float(er)!r}: must be a finite real number of at least 1\n"
    for command in ("formulas", "solve"):
        assert cli.main([command, *GEOMETRY, "--er", er]) == 2
        assert capsys.readouterr().err == f"ogwire {command}: {expected}"


def test_both_commands_accept_er_of_one(capsys):
    assert cli.main(["formulas", *GEOMETRY, "--er", "1.0"]) == 0
    # Parallel plate by hand: 8.85419 * 2.66667 -> 23.6112
    out = capsys.readouterr().out
    assert "er = 1\n" in out
    plate = out.splitlines()[1]
    assert plate.startswith("parallel plate")
    assert float(plate.split()[2]) == pytest.approx(23.6112, rel=2e-5)

    assert cli.main(["solve", *GEOMETRY, "--er", "1.0"]) == 0
    out = capsys.readouterr().out
    assert "(er = 1)" in out
    assert float(out.split("C                    = ")[1].split()[0]) == pytest.approx(215 / 3.9, rel=0.02)


def test_solve_command_needs_er_or_layer(capsys):
    with pytest.raises(SystemExit) as raised:
        cli.main(["solve", *GEOMETRY])
    assert raised.value.code == 2
    assert "one of the arguments --er --layer is required" in capsys.readouterr().err


def test_solve_command_refuses_er_with_layer(capsys):
    with pytest.raises(SystemExit) as raised:
        cli.main(["solve", *GEOMETRY, "--er", "3.9", "--layer", "Metal1"])
    assert raised.value.code == 2
    assert "not allowed with argument --er" in capsys.readouterr().err


def test_solve_command_refuses_negative_height(capsys):
    assert cli.main(["solve", "1", "1", "-1", "--er", "3.9"]) == 2
    assert "h = " in capsys.readouterr().err


def test_solve_command_prints_estimate(capsys):
    assert cli.main(["solve", "2", "1.3", "0.75", "--er", "3.9"]) == 0
    out = capsys.readouterr().out
    value = float(out.split("C                    = ")[1].split()[0])
    assert value == pytest.approx(215, rel=0.02)
    assert "Richardson estimate" in out


def test_formula_bench_names_every_formula():
    names = set(formula_bench.figures())
    assert names == {f"{n}_advanced" for n in ("parallel_plate", "elmasry", "yuan_trick",
                                               "sakurai_tamaru", "van_der_meijs_fokkema")}


def test_emit_prints_name_value_lines():
    stream = io.StringIO()
    emit({"a": 1.5, "b": 2}, stream)
    assert stream.getvalue() == "a = 1.5\nb = 2\n"


@pytest.mark.parametrize("bad", [math.nan, math.inf, None, "1.0"])
def test_emit_refuses_a_missing_value(bad):
    with pytest.raises(SystemExit, match="no finite value for b"):
        emit({"a": 1.0, "b": bad}, io.StringIO())


def test_plate_key_follows_the_parameter_name():
    assert stack_bench.plate_key("CAMET1/2") == "plate_camet1_2"
    assert stack_bench.plate_key("CATOPMET2") == "plate_catopmet2"


def test_solve_command_on_a_layer_of_the_stack(tmp_path, monkeypatch, capsys):
    from ogwire.kit import stack

    stack.write_stack(stack.build_stack(), tmp_path / "stack.json")
    monkeypatch.setattr(cli, "BUILD", tmp_path)
    assert cli.main(["solve", "0.16", "nom", "nom", "--layer", "Metal1"]) == 0
    out = capsys.readouterr().out
    assert "t = 0.42 µm" in out
    assert float(out.split("C                    = ")[1].split()[0]) == pytest.approx(84.8, rel=0.01)


def test_solve_command_without_a_stack_file(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(cli, "BUILD", tmp_path)
    assert cli.main(["solve", "0.16", "nom", "nom", "--layer", "Metal1"]) == 2
    assert "stack.json" in capsys.readouterr().err


def test_report_header_gives_the_command_line():
    from ogwire.revision import command_line

    assert command_line("ogwire", ["stack", "--report", "runs/stack.md"]) == "python -m ogwire stack --report runs/stack.md"
    assert command_line("ogwire.report", ["runs/method report.md"]) == "python -m ogwire.report 'runs/method report.md'"


# --- Locale -----------------------------------------------------------------

ASCII_LOCALE = {"LC_ALL": "C", "PYTHONUTF8": "0", "PYTHONCOERCECLOCALE": "0"}


def _ascii_run(arguments):
    environment = {**os.environ, **ASCII_LOCALE}
    return subprocess.run([sys.executable, *arguments], cwd=Path(__file__).parent.parent, env=environment,
                          capture_output=True)


def test_write_reads_and_writes_utf8_under_the_c_locale(tmp_path):
    out = tmp_path / "layer_rc.tcl"
    code = ("from ogwire.models import write; "
            f"write.write_layer_rc('models/layers.json', 'models/layers.toml', {str(out)!r})")
    result = _ascii_run(["-c", code])
    assert result.returncode == 0, result.stderr.decode("utf-8", "replace")
    assert "°C" in out.read_text(encoding="utf-8")


def test_command_prints_utf8_under_the_c_locale():
    result = _ascii_run(["-m", "ogwire", "formulas", "2", "1.3", "0.75", "--er", "3.9"])
    assert result.returncode == 0, result.stderr.decode("utf-8", "replace")
    assert "213.6378 aF/µm" in result.stdout.decode("utf-8")
