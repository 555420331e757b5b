# ---------------------------------------------------------------------------
# tests/test_cli.py
# Command line and bench output
# ---------------------------------------------------------------------------

import io
import json
import math
import os
import shutil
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


def test_solve_command_outside_the_project_root(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(tmp_path)
    assert cli.main(["solve", "0.16", "nom", "nom", "--layer", "Metal1"]) == 2
    assert capsys.readouterr().err == (f"ogwire solve: stack file not found: {tmp_path}/build/stack.json; "
                                       "run `ogwire stack` from the project root to make it\n")


# --- Lengths given to solve -------------------------------------------------

@pytest.mark.parametrize("arguments, message", [
    (["-1", "0.5", "1"], "w = -1 µm must be a finite length above zero"),
    (["1", "0", "1"],    "t = 0 µm must be a finite length above zero"),
    (["1", "0.5", "-0"], "h = -0 µm must be a finite length above zero"),
    (["nan", "0.5", "1"], "w = nan µm must be a finite length above zero"),
    (["1", "inf", "1"],  "t = inf µm must be a finite length above zero"),
    (["1", "nom", "nom"], "t = nom needs --layer, which gives the layer's nominal t; with --er give t in µm"),
    (["1", "0.5", "nom"], "h = nom needs --layer, which gives the layer's nominal h; with --er give h in µm"),
    (["nom", "0.5", "1"], "w = 'nom' is not a length in µm"),
    (["1", "0.5um", "1"], "t = '0.5um' is not a length in µm or nom"),
], ids=["negative_w", "zero_t", "negative_zero_h", "nan_w", "infinite_t", "nom_t", "nom_h", "nom_w", "unit_t"])
def test_solve_command_refuses_a_bad_length_in_um(arguments, message, capsys):
    assert cli.main(["solve", *arguments, "--er", "4.1"]) == 2
    captured = capsys.readouterr()
    assert captured.out == ""
    assert captured.err == f"ogwire solve: {message}\n"


def test_solve_command_refuses_a_bad_length_with_a_layer(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(cli, "BUILD", tmp_path)
    assert cli.main(["solve", "0", "nom", "nom", "--layer", "Metal1"]) == 2
    assert capsys.readouterr().err == "ogwire solve: w = 0 µm must be a finite length above zero\n"
    shutil.copy(Path(__file__).parent / "cases" / "stack.expected.json", tmp_path / "stack.json")
    assert cli.main(["solve", "0.16", "thick", "nom", "--layer", "Metal1"]) == 2
    assert capsys.readouterr().err == "ogwire solve: t = 'thick' is not a length in µm or nom\n"


def test_length_just_above_zero_is_taken():
    assert cli._length("w", "1e-300") == pytest.approx(1e-306, rel=1e-12, abs=0)
    assert cli._length("h", "0.75") == pytest.approx(0.75e-6, rel=1e-12, abs=0)
    assert cli._length("t", "nom", 4.2e-7) == 4.2e-7


# --- Kit named in PDK -------------------------------------------------------

NOKIT = "PDK=nokit names a kit other than ihp-sg13g2, the only one read here; set PDK=ihp-sg13g2 or leave PDK unset"


@pytest.mark.parametrize("command", [["stack"], ["study"], ["fit"], ["write"], ["all"],
                                     ["solve", "0.16", "nom", "nom", "--layer", "Metal1"]],
                         ids=["stack", "study", "fit", "write", "all", "solve_layer"])
def test_every_stage_refuses_another_kit(command, tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PDK", "nokit")
    monkeypatch.setattr(cli, "BUILD", tmp_path)
    assert cli.main(command) == 2
    captured = capsys.readouterr()
    assert captured.out == ""
    assert captured.err == f"ogwire {command[0]}: {NOKIT}\n"
    assert list(tmp_path.iterdir()) == []


def test_stack_command_refuses_another_kit_in_a_fresh_process(tmp_path):
    environment = {**os.environ, "PDK": "nokit"}
    result = subprocess.run([sys.executable, "-m", "ogwire", "stack"], cwd=tmp_path, env=environment,
                            capture_output=True, text=True, encoding="utf-8")
    assert result.returncode == 2
    assert result.stderr == f"ogwire stack: {NOKIT}\n"
    assert not (tmp_path / "build").exists()


def test_kit_free_tools_run_under_another_kit(monkeypatch, capsys):
    monkeypatch.setenv("PDK", "nokit")
    assert cli.main(["formulas", *GEOMETRY, "--er", "3.9"]) == 0
    assert "213.6378 aF/µm" in capsys.readouterr().out


# --- Kit folder -------------------------------------------------------------

def test_stack_command_takes_the_default_pdk_root(tmp_path, monkeypatch, capsys):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    monkeypatch.setattr("ogwire.kit.PDK_ROOT_DEFAULT", str(tmp_path / "pdk"))
    monkeypatch.setattr(cli, "BUILD", tmp_path / "build")
    assert cli.main(["stack"]) == 2
    assert capsys.readouterr().err == (
        f"ogwire stack: kit file missing: {tmp_path}/pdk/ihp-sg13g2/libs.tech/parasitics/itf/sg13g2_typ.itf "
        f"(PDK_ROOT not set, default {tmp_path}/pdk); set PDK_ROOT to the folder that holds ihp-sg13g2\n")


# --- Write on a bad model ---------------------------------------------------

def test_write_command_refuses_negated_coefficients(tmp_path, monkeypatch, capsys):
    root = Path(__file__).parent.parent
    data = json.loads((root / "models" / "layers.json").read_text(encoding="utf-8"))
    metal2 = data["layers"]["Metal2"]["coefficients"]
    for key in metal2:
        metal2[key] = -metal2[key]
    (tmp_path / "build" / "models").mkdir(parents=True)
    (tmp_path / "build" / "models" / "layers.json").write_text(json.dumps(data), encoding="utf-8")
    (tmp_path / "models").mkdir()
    shutil.copy(root / "models" / "layers.toml", tmp_path / "models" / "layers.toml")
    monkeypatch.chdir(tmp_path)

    assert cli.main(["write"]) == 2
    err = capsys.readouterr().err
    assert err.startswith("ogwire write: Metal2: C = -")
    assert "aF/µm at w = 0.184 µm, t = 0.49 µm, h = " in err
    negated = ", ".join(f"{metal2[key]:g}" for key in ("a", "b", "c", "d"))
    assert f"is not finite and above zero; coefficients a, b, c, d = {negated}" in err
    assert not (tmp_path / "build" / "models" / "layer_rc.tcl").exists()


def test_report_header_gives_the_command_line():
    from ogwire.revision import command_line

    assert command_line("ogwire", ["stack", "--report", "runs/stack.md"]) == "python -m ogwire stack --report runs/stack.md"
    assert command_line("ogwire.reports.method", ["runs/method report.md"]) == "python -m ogwire.reports.method 'runs/method report.md'"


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


# --- Write with the sample nets' layers left out ----------------------------

def test_write_leaves_out_nets_whose_layer_is_not_written(tmp_path, monkeypatch, capsys):
    from ogwire import nets

    # Both drivers, on nets on Metal2 and TopMetal2 only
    root = Path(__file__).parent.parent
    drivers, *blocks = (root / "decks" / "nets.toml").read_text(encoding="utf-8").split("[[net]]")
    kept = [block for block in blocks if 'layer     = "Metal2"' in block or 'layer     = "TopMetal2"' in block]
    assert len(kept) == 4 and drivers.count("[[driver]]") == 2
    listed = tmp_path / "nets.toml"
    listed.write_text(drivers + "".join("[[net]]" + block for block in kept), encoding="utf-8")
    read_nets = nets.read_nets
    monkeypatch.setattr(nets, "read_nets", lambda: read_nets(listed))

    (tmp_path / "build" / "models").mkdir(parents=True)
    shutil.copy(root / "models" / "layers.json", tmp_path / "build" / "models" / "layers.json")
    (tmp_path / "models").mkdir()
    listing = (root / "models" / "layers.toml").read_text(encoding="utf-8")
    for old, new in (('write = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]',
                      'write = ["Metal1", "Metal3", "Metal4", "Metal5", "TopMetal1"]'),
                     ('routing = ["Metal2", "Metal3", "Metal4", "Metal5"]', 'routing = ["Metal3", "Metal4"]')):
        assert old in listing
        listing = listing.replace(old, new)
    (tmp_path / "models" / "layers.toml").write_text(listing, encoding="utf-8")
    # Stale files of the flat layout and of each driver's folder
    for folder in ("", "sg13g2_buf_4", "ogw_inv4"):
        (tmp_path / "build" / "spef" / folder).mkdir(parents=True, exist_ok=True)
        (tmp_path / "build" / "spef" / folder / "metal2_2mm_typ.spef").write_text("*SPEF\n", encoding="utf-8")
        (tmp_path / "build" / "spef" / folder / "metal2_2mm.v").write_text("module metal2_2mm;\n", encoding="utf-8")
    monkeypatch.chdir(tmp_path)

    assert cli.main(["write"]) == 0
    out = capsys.readouterr().out
    for folder in ("build/spef", "build/spef/sg13g2_buf_4", "build/spef/ogw_inv4"):
        assert f"removed {folder}/metal2_2mm.v" in out and f"removed {folder}/metal2_2mm_typ.spef" in out
    for net, layer in (("metal2_2mm", "Metal2"), ("metal2_4mm", "Metal2"), ("topmetal2_1mm", "TopMetal2"),
                       ("topmetal2_5mm", "TopMetal2")):
        assert out.count(f"left out {net}: {layer} is not written") == 1
    assert "no sample net is on a written layer; no SPEF written" in out
    assert [path for path in (tmp_path / "build" / "spef").rglob("*") if path.is_file()] == []


# --- Time: inputs before any run --------------------------------------------

def test_time_refuses_a_repeated_corner(capsys):
    assert cli.main(["time", "--corner", "slow", "--corner", "typ", "--corner", "slow"]) == 2
    assert capsys.readouterr().err == "ogwire time: --corner slow given more than once\n"


def test_time_refuses_a_repeated_driver(capsys):
    assert cli.main(["time", "--driver", "ogw_inv4", "--driver", "ogw_inv4"]) == 2
    assert capsys.readouterr().err == "ogwire time: --driver ogw_inv4 given more than once\n"


def test_time_refuses_a_driver_that_nets_toml_lacks(capsys):
    assert cli.main(["time", "--driver", "sg13g2_inv_4"]) == 2
    assert capsys.readouterr().err.startswith("ogwire time: --driver sg13g2_inv_4 is not a [[driver]] of ")


def test_time_checks_every_corner_before_the_first_run(tmp_path, monkeypatch, capsys):
    from ogwire import nets
    from ogwire.models import model, sample, spef
    from ogwire.timing import ngspice, opensta

    root = Path(__file__).parent.parent
    (tmp_path / "build" / "models").mkdir(parents=True)
    shutil.copy(root / "models" / "layers.json", tmp_path / "build" / "models" / "layers.json")
    (tmp_path / "models").mkdir()
    shutil.copy(root / "models" / "layers.toml", tmp_path / "models" / "layers.toml")
    models = model.load_models(root / "models" / "layers.json")
    corners = [corner for corner in nets.read_corners() if corner.name != "fast"]
    ladders = [sample.ladder(models, net, corner, 20) for net in nets.read_nets() for corner in corners]
    spef.write(ladders, tmp_path / "build" / "spef", "Written by tests/test_cli.py")

    def started(*arguments, **keywords):
        raise AssertionError("a run or solve started")
    for owner, name in ((ngspice, "run"), (opensta, "run_script"), (sample, "solver_capacitance")):
        monkeypatch.setattr(owner, name, started)
    monkeypatch.chdir(tmp_path)

    assert cli.main(["time"]) == 2
    err = capsys.readouterr().err
    assert err.startswith("ogwire time: net metal1_2mm at fast: ")
    assert err.rstrip().endswith("build/spef/sg13g2_buf_4/metal1_2mm_fast.spef: SPEF not found")


def test_time_names_the_follower_among_the_drivers(capsys):
    assert cli.main(["time", "--driver", "ogw_followers"]) == 2
    err = capsys.readouterr().err
    assert "--driver ogw_followers is not a [[driver]] of " in err
    assert err.rstrip().endswith("the drivers are sg13g2_buf_4, ogw_inv4, ogw_follower")


def _follower_project(tmp_path, monkeypatch, listing=None):
    """The committed models and listing, or listing in its place, in tmp_path as the working
    folder, with every ngspice run and solve stopped."""
    from ogwire.models import sample
    from ogwire.timing import ngspice

    root = Path(__file__).parent.parent
    (tmp_path / "build" / "models").mkdir(parents=True)
    shutil.copy(root / "models" / "layers.json", tmp_path / "build" / "models" / "layers.json")
    (tmp_path / "models").mkdir()
    text = (root / "models" / "layers.toml").read_text(encoding="utf-8") if listing is None else listing
    (tmp_path / "models" / "layers.toml").write_text(text, encoding="utf-8")
    monkeypatch.chdir(tmp_path)

    def started(*arguments, **keywords):
        raise AssertionError("a run or solve started")
    for owner, name in ((ngspice, "run"), (sample, "solver_capacitance")):
        monkeypatch.setattr(owner, name, started)


def test_time_checks_the_follower_at_every_corner_before_the_first_run(tmp_path, monkeypatch, capsys):
    from ogwire.timing import follower

    _follower_project(tmp_path, monkeypatch)
    monkeypatch.setattr(follower, "hbt_sections", lambda path=None: ["hbt_typ", "hbt_wcs"])

    assert cli.main(["time", "--driver", "ogw_follower"]) == 2
    assert capsys.readouterr().err.startswith("ogwire time: corner fast: HBT section hbt_bcs is not in the kit's "
                                              "cornerHBT.lib")


def test_time_without_the_hand_calculations_net_fails_before_the_first_run(tmp_path, monkeypatch, capsys):
    listing = (Path(__file__).parent.parent / "models" / "layers.toml").read_text(encoding="utf-8")
    assert listing.count(', "TopMetal2"]') == 1
    _follower_project(tmp_path, monkeypatch, listing.replace(', "TopMetal2"]', "]"))

    assert cli.main(["time", "--driver", "ogw_follower"]) == 2
    assert capsys.readouterr().err.startswith("ogwire time: the hand calculation's net topmetal2_5mm is not "
                                              "written")
