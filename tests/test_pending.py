# ---------------------------------------------------------------------------
# tests/test_pending.py
# The pending-list guard on accuracy rows
# ---------------------------------------------------------------------------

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


@pytest.mark.parametrize("key", [
    "ogwire:spec:plate_camet1_2",
    "ogwire:spec:plate_*",
    "ogwire:spec",
    "og*:spec:*",
    "ogwire:spec:plate_camet1_2/schematic",
])
def test_accuracy_row_is_caught(tmp_path, limits, key):
    assert _listed(tmp_path, limits, f"{key}  not met yet\n")


@pytest.mark.parametrize("key", [
    "ogwire:spec:richardson_max_pct",
    "unbuilt:study",
    "ogwire:faults",
    "other:spec:plate_camet1_2",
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


def test_garbled_limits_fail(tmp_path):
    path = tmp_path / "x.limits.toml"
    path.write_text("[[spec]\n")
    with pytest.raises(pending.PendingError):
        pending.accuracy_rows(path)


def test_missing_pending_file_fails(tmp_path, limits):
    assert pending.main([str(tmp_path / "absent"), str(limits)]) == 1
