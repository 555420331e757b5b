# ---------------------------------------------------------------------------
# tests/test_time_net.py
# Liberty arc tables
# ---------------------------------------------------------------------------

from pathlib import Path

import pytest

from ogwire.kit import kit_file
from ogwire.timing import liberty

CASES  = Path(__file__).parent / "cases"
DRIVER = "sg13g2_buf_4"


@pytest.fixture(scope="module")
def typical(typ):
    return kit_file(typ.liberty)


def _table(typical, table):
    return liberty.arc_table(typical, DRIVER, "A", "X", table)


# --- Liberty arc tables -----------------------------------------------------

ARC_LIBRARY = CASES / "arc_tables.lib"


def test_arc_table_in_seconds_and_farads():
    # The case Liberty gives ps and fF
    table = liberty.arc_table(ARC_LIBRARY, "buffer", "A", "X", "cell_rise")
    assert table.transitions == pytest.approx((10e-12, 20e-12), rel=1e-12)
    assert table.loads == pytest.approx((1e-15, 2e-15, 4e-15), rel=1e-12)
    assert table.values[0] == pytest.approx((11e-12, 12e-12, 14e-12), rel=1e-12)
    assert table.values[1] == pytest.approx((21e-12, 22e-12, 24e-12), rel=1e-12)


def test_arc_table_rows_follow_transition_whatever_the_template_order():
    table = liberty.arc_table(ARC_LIBRARY, "buffer", "A", "X", "cell_fall")
    assert table.transitions == pytest.approx((10e-12, 20e-12), rel=1e-12)
    assert table.loads == pytest.approx((1e-15, 2e-15, 4e-15), rel=1e-12)
    assert table.values[0] == pytest.approx((31e-12, 32e-12, 34e-12), rel=1e-12)
    assert table.values[1] == pytest.approx((41e-12, 42e-12, 44e-12), rel=1e-12)


def test_arc_table_own_index_overrides_the_template():
    table = liberty.arc_table(ARC_LIBRARY, "buffer", "A", "X", "rise_transition")
    assert table.transitions == pytest.approx((15e-12, 25e-12), rel=1e-12)
    assert table.values[1][2] == pytest.approx(10e-12, rel=1e-12)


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
