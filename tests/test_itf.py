# ---------------------------------------------------------------------------
# tests/test_itf.py
# ITF reader: records by position, garbled files
# ---------------------------------------------------------------------------

from pathlib import Path

import pytest

from ogwire.kit import itf
from ogwire.kit import StackError

CASES = Path(__file__).parent / "cases"


@pytest.fixture(scope="module")
def kit_text():
    return itf.default_itf().read_text()


def line_of(text, fragment):
    return text[:text.index(fragment)].count("\n") + 1


# --- Records ----------------------------------------------------------------

def test_kit_itf_keeps_every_record_in_order():
    records = itf.read_itf(itf.default_itf())
    assert len(records) == 31
    assert [r.index for r in records] == list(range(1, 32))
    assert [r.kind for r in records].count("DIELECTRIC") == 14
    assert [r.kind for r in records].count("CONDUCTOR") == 9
    assert [r.name for r in records[:6]] == ["air", "nitTop", "oxTopMetal2", "oxTopMetal2", "TopMetal2", "oxTopMetal1"]
    assert records[22].name == "Trench"

    covers = [r for r in records if r.name == "oxTopMetal2"]
    assert [(r.index, r.line_number) for r in covers] == [(3, 22), (4, 24)]
    assert [r.params["THICKNESS"] for r in covers] == [1.5, 1.5]
    assert itf.cite(covers[0], "sg13g2_typ.itf") == "sg13g2_typ.itf record 3 oxTopMetal2"
    assert itf.cite(covers[1], "sg13g2_typ.itf") == "sg13g2_typ.itf record 4 oxTopMetal2"


def test_repeated_names_are_kept_by_position():
    records = itf.read_itf(CASES / "repeated_names.itf")
    assert [(r.index, r.kind, r.name) for r in records] == [
        (1, "DIELECTRIC", "air"), (2, "DIELECTRIC", "oxCap"), (3, "DIELECTRIC", "oxCap"),
        (4, "CONDUCTOR", "Wire"), (5, "DIELECTRIC", "oxBase")]
    assert [r.line_number for r in records] == [5, 6, 7, 8, 10]
    assert records[3].params == {"THICKNESS": 1.0, "WMIN": 1.0, "SMIN": 1.0, "RPSQ": 0.02}


# --- Garbled input ----------------------------------------------------------

@pytest.mark.parametrize("keep", [30, 9])
def test_truncated_itf_fails_naming_the_line(tmp_path, kit_text, keep):
    start = kit_text.index("CONDUCTOR Metal5")
    path = tmp_path / "truncated.itf"
    path.write_text(kit_text[:start + keep])
    with pytest.raises(StackError, match=rf"truncated.itf:{line_of(kit_text, 'CONDUCTOR Metal5')}:"):
        itf.read_itf(path)


def test_non_numeric_thickness_fails_naming_the_line(tmp_path, kit_text):
    line = next(text for text in kit_text.splitlines() if text.startswith("CONDUCTOR Metal3"))
    path = tmp_path / "garbled.itf"
    path.write_text(kit_text.replace(line, line.replace("THICKNESS=0.490", "THICKNESS=0.49O")))
    with pytest.raises(StackError, match=rf"garbled.itf:{line_of(kit_text, line)}: THICKNESS=0.49O is not a number"):
        itf.read_itf(path)


@pytest.mark.parametrize("params, message", [
    ("THICKNESS=0.5 ER=0.99", "ER=0.99 is below 1"),
    ("THICKNESS=0 ER=4.1", "THICKNESS=0 must be above zero"),
    ("THICKNESS=nan ER=4.1", "THICKNESS=nan is not finite"),
    ("ER=4.1", "has no THICKNESS"),
    ("THICKNESS=0.5 ER=4.1 ER=3.9", "ER given twice"),
    ("THICKNESS=0.5 ER=4.1 {", "nested"),
])
def test_bad_record_fails(tmp_path, params, message):
    path = tmp_path / "bad.itf"
    path.write_text(f"DIELECTRIC air {{THICKNESS=1 ER=1.0}}\nDIELECTRIC ox {{{params}}}\n")
    with pytest.raises(StackError, match=message):
        itf.read_itf(path)


def test_lowest_permittivity_is_accepted(tmp_path):
    path = tmp_path / "air.itf"
    path.write_text("DIELECTRIC air {THICKNESS=1e-3 ER=1.0}\n")
    assert itf.read_itf(path)[0].params == {"THICKNESS": 1e-3, "ER": 1.0}


def test_unknown_record_kind_fails(tmp_path):
    path = tmp_path / "kind.itf"
    path.write_text("DIELECTRIC air {THICKNESS=1 ER=1.0}\nLAYER ox {THICKNESS=1}\n")
    with pytest.raises(StackError, match="kind.itf:2: unknown record kind LAYER"):
        itf.read_itf(path)

