# ---------------------------------------------------------------------------
# tests/test_pending.py
# The pending-list guard on accuracy rows
# ---------------------------------------------------------------------------

from pathlib import Path

import pytest

from ogwire import pending

LIMITS = """
kind = "models"
[[spec]]
name   = "plate_camet1_2"
figure = "stack.plate_camet1_2"
about  = "accuracy gate: the plate check"
[[spec]]
name   = "richardson_max_pct"
figure = "solver.richardson_max_pct"
about  = "solver mesh error"
"""


@pytest.fixture
def limits(tmp_path):
    path = tmp_path / "x.limits.toml"
    path.write_text(LIMITS)
    return path


def _listed(tmp_path, limits, text):
    path = tmp_path / "pending"
    path.write_text(text)
    return pending.listed_accuracy_rows(path, limits)


@pytest.mark.parametrize("row", [
    "ogwire:spec:plate_camet1_2  not met yet",
    "ogwire:spec:plate_*  not met yet",
    "ogwire:spec  not met yet",
    "og*:spec:*  not met yet",
    "ogwire:spec:   plate checks open while the kit is read again",
    "ogwire:spec:*  plate checks open while the kit is read again",
    "ogwire:spec:\tplate checks open while the kit is read again",
    "ogwire-dense:spec:plate_camet1_2  not met yet",
    "ogwire-*:spec:plate_camet1_2  not met yet",
    "*dense:spec:plate_camet1_2  not met yet",
    "ogwire:spec:plate_camet1_2/schematic  not met yet",
    "ogwire:spec:plate_*/schematic  not met yet",
])
def test_accuracy_row_is_caught(tmp_path, limits, row):
    assert _listed(tmp_path, limits, row + "\n")


@pytest.mark.parametrize("key", [
    "ogwire:spec:richardson_max_pct",
    "unbuilt:study",
    "ogwire:faults",
    "other:spec:plate_camet1_2",
    "unbuilt:study:",
    "unbuilt:driver:sg13g2_buf_4:typ",
    "ogwire:spec:richardson_max_pct:plate_camet1_2",
    "ogwired:spec:plate_camet1_2",
])
def test_other_rows_pass(tmp_path, limits, key):
    assert _listed(tmp_path, limits, f"# comment\n\n{key}  not built yet\n") == []


def test_row_without_reason_fails(tmp_path, limits):
    with pytest.raises(pending.PendingError, match="no reason"):
        _listed(tmp_path, limits, "unbuilt:study\n")


def test_key_without_check_fails(tmp_path, limits):
    with pytest.raises(pending.PendingError, match="not NAME:CHECK"):
        _listed(tmp_path, limits, "study  not built yet\n")


def test_limits_without_accuracy_rows_fail(tmp_path):
    path = tmp_path / "x.limits.toml"
    path.write_text('kind = "models"\n')
    with pytest.raises(pending.PendingError, match="no \\[\\[spec\\]\\] row"):
        pending.accuracy_rows(path)


@pytest.mark.parametrize("text", [
    "[[spec]\n",
    '[[spec]]\nabout = "accuracy gate: the plate check"\n',
    '[[spec]]\nname = "plate_camet1_2"\nabout = 3\n',
])
def test_garbled_limits_fail(tmp_path, text):
    path = tmp_path / "x.limits.toml"
    path.write_text(text)
    with pytest.raises(pending.PendingError):
        pending.accuracy_rows(path)


def test_missing_pending_file_fails(tmp_path, limits):
    assert pending.main([str(tmp_path / "absent"), str(limits)]) == 1


# --- Keys read as signoff reads them ----------------------------------------

@pytest.mark.parametrize("key", [":spec:x", "ogwire::x", "ogwire:", ":spec"])
def test_empty_name_or_check_is_garbled(tmp_path, limits, key):
    with pytest.raises(pending.PendingError, match="pending:2: key .* is garbled"):
        _listed(tmp_path, limits, f"# head\n{key}  not met yet\n")


# --- Undecodable files ------------------------------------------------------

def test_undecodable_pending_file_fails(tmp_path, limits):
    path = tmp_path / "pending"
    path.write_bytes(b"unbuilt:study  not built \xff\xfe yet\n")
    with pytest.raises(pending.PendingError, match="pending: not UTF-8"):
        pending.listed_accuracy_rows(path, limits)
    assert pending.main([str(path), str(limits)]) == 1


def test_undecodable_limits_file_fails(tmp_path, limits):
    limits.write_bytes(LIMITS.encode().replace(b"the plate check", b"the plate \xe9 check"))
    path = tmp_path / "pending"
    path.write_text("unbuilt:study  not built yet\n")
    with pytest.raises(pending.PendingError, match="x.limits.toml: not UTF-8"):
        pending.accuracy_rows(limits)
    assert pending.main([str(path), str(limits)]) == 1


# --- End to end on the committed limits -------------------------------------

def test_empty_item_row_fails_on_committed_limits(tmp_path, capsys):
    limits = Path(__file__).resolve().parents[1] / "signoff" / "ogwire.limits.toml"
    path = tmp_path / "pending"
    path.write_text("unbuilt:study  not built yet\n"
                    "ogwire:spec:   plate checks open while the kit is read again\n")
    assert pending.main([str(path), str(limits)]) == 1
    assert f"{path}:2: ogwire:spec:" in capsys.readouterr().err


# --- Several limits files ---------------------------------------------------

PART = """
[[spec]]
name   = "spef_c_worst_pct"
figure = "outputs.spef_c_worst_pct"
about  = "accuracy gate: SPEF total C against the solver"
"""


def test_accuracy_row_of_a_part_file_is_caught(tmp_path, limits, capsys):
    part = tmp_path / "part.limits.toml"
    part.write_text(PART)
    path = tmp_path / "pending"
    path.write_text("ogwire:spec:spef_c_worst_pct  not met yet\n")
    assert pending.listed_accuracy_rows(path, [limits, part])
    assert not pending.listed_accuracy_rows(path, [limits])
    assert pending.main([str(path), str(limits), str(part)]) == 1
    assert "spef_c_worst_pct" in capsys.readouterr().err


def test_part_file_without_accuracy_rows_is_read(tmp_path, limits):
    part = tmp_path / "part.limits.toml"
    part.write_text('[[spec]]\nname = "spef_nets_written"\nabout = "count of nets written"\n')
    assert pending.accuracy_rows([limits, part]) == ["plate_camet1_2"]
    with pytest.raises(pending.PendingError, match="no .* row is marked"):
        pending.accuracy_rows([part])


def test_garbled_part_file_fails(tmp_path, limits):
    part = tmp_path / "part.limits.toml"
    part.write_text("[[spec]\nname = ")
    path = tmp_path / "pending"
    path.write_text("unbuilt:study  not built yet\n")
    assert pending.main([str(path), str(limits), str(part)]) == 1


def test_no_limits_file_is_a_usage_error(tmp_path):
    path = tmp_path / "pending"
    path.write_text("unbuilt:study  not built yet\n")
    assert pending.main([str(path)]) == 2
    with pytest.raises(pending.PendingError, match="no limits file"):
        pending.accuracy_rows([])
