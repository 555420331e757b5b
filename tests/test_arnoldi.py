# ---------------------------------------------------------------------------
# tests/test_arnoldi.py
# Arnoldi's driver model: table lookup, resistances, branch, OpenSTA
# ---------------------------------------------------------------------------

import math
from pathlib import Path

import pytest

from ogwire.kit import kit_file
from ogwire.models import sample, spef, write
from ogwire.timing import arnoldi, liberty

CASES  = Path(__file__).parent / "cases"
TABLES = CASES / "arnoldi_tables.lib"

PS = 1e-12
FF = 1e-15

# The test Liberty's point: 20 ps into 6 fF, half of it 3 fF on the grid
SLEW  = 20 * PS
LOAD  = 6 * FF

# The OpenSTA run: metal2_2mm at typ and the faster slew of the timed nets
NET      = "metal2_2mm"
SLEW_NS  = 0.0966
SECTIONS = 20
RECEIVER = "sg13g2_buf_1"

# Branches of the two drivers' arcs there, output edge to branch, as the
# debug print of OpenSTA 3.1.0 gave them
BRANCHES = {
    "ogw_inv4":     {"rise": arnoldi.FALLBACK, "fall": arnoldi.FALLBACK},
    "sg13g2_buf_4": {"rise": arnoldi.CEFF,     "fall": arnoldi.FALLBACK},
}


def _table(name, cell="driver"):
    return liberty.arc_table(TABLES, cell, "A", "Y", name)


# --- Table lookup -----------------------------------------------------------

def test_lookup_on_the_grid_gives_the_entry():
    assert arnoldi.lookup(_table("cell_rise"), 20 * PS, 3 * FF) / PS == pytest.approx(31, rel=1e-12)
    assert arnoldi.lookup(_table("cell_rise"), 40 * PS, 7 * FF) / PS == pytest.approx(50, rel=1e-12)


def test_lookup_between_the_grid_in_both_axes():
    # Halfway in the first interval of each axis: the mean of 20, 24, 26 and 31
    assert arnoldi.lookup(_table("cell_rise"), 15 * PS, 2 * FF) / PS == pytest.approx(25.25, rel=1e-12)

    # Last interval of each axis, halfway in slew and three quarters in load:
    # 0.5 (0.25 * 31 + 0.75 * 41) + 0.5 (0.25 * 38 + 0.75 * 50)
    assert arnoldi.lookup(_table("cell_rise"), 30 * PS, 6 * FF) / PS == pytest.approx(42.75, rel=1e-12)


def test_lookup_outside_the_index_extends_the_end_interval():
    # 9 fF lies 1.5 of the last load interval past 3 fF: -0.5 * 38 + 1.5 * 50
    assert arnoldi.lookup(_table("cell_rise"), 40 * PS, 9 * FF) / PS == pytest.approx(56, rel=1e-12)
    # 5 ps lies half of the first slew interval before 10 ps: 1.5 * 20 - 0.5 * 24
    assert arnoldi.lookup(_table("cell_rise"), 5 * PS, 1 * FF) / PS == pytest.approx(18, rel=1e-12)


# --- Drive ------------------------------------------------------------------

def test_resistances_by_hand():
    drive = arnoldi.drive(TABLES, "driver", "A", "Y", "rise", SLEW, LOAD)

    # Delay 0.25 * 31 + 0.75 * 41 = 38.5 ps at 6 fF against 31 ps at 3 fF
    assert drive.rdelay == pytest.approx((38.5 - 31) / 3 * 1e3, rel=1e-9)

    # Slew 0.25 * 17 + 0.75 * 22.03 = 20.7725 ps at 6 fF, over ln(0.8 / 0.2) 6 fF
    assert drive.table_slew / PS == pytest.approx(20.7725, rel=1e-9)
    assert drive.rslew == pytest.approx(20.7725 / (math.log(4) * 6) * 1e3, rel=1e-9)
    assert drive.ratio == pytest.approx(20.7725 / (math.log(4) * 6) / 2.5, rel=1e-9)
    assert drive.resistance == drive.rslew


def test_minimum_ramp_ends_where_the_output_crosses_the_upper_threshold():
    drive = arnoldi.drive(TABLES, "driver", "A", "Y", "rise", SLEW, LOAD)
    factor = drive.minimum_ramp / (drive.resistance * drive.load)
    assert (1 - math.exp(-factor)) / factor == pytest.approx(0.8, rel=1e-12)


@pytest.mark.parametrize("cell, edge, branch", [
    ("driver",  "rise", arnoldi.FALLBACK),    # rslew 0.1% below rdelay
    ("driver",  "fall", arnoldi.CEFF),        # rslew 0.1% above
    ("swapped", "rise", arnoldi.CEFF),
    ("swapped", "fall", arnoldi.FALLBACK),
])
def test_branch_with_rslew_just_below_and_just_above_rdelay(cell, edge, branch):
    drive = arnoldi.drive(TABLES, cell, "A", "Y", edge, SLEW, LOAD)
    below = branch == arnoldi.FALLBACK
    slew = 0.25 * 17 + 0.75 * (22.03 if below else 22.09)
    assert drive.ratio == pytest.approx(slew / (math.log(4) * 6) / 2.5, rel=1e-9)
    assert (drive.ratio < 1) == below and abs(drive.ratio - 1) < 0.002
    assert drive.branch == branch
    assert drive.resistance == (drive.rslew if below else drive.rdelay)


@pytest.mark.parametrize("path, cell, related_pin, message", [
    (CASES / "no_such.lib", "driver", "A", "Liberty file not found"),
    (TABLES, "driver", "B", "has 0 cell_rise tables from B to Y, not one"),
    (TABLES, "no_cell", "A", "no cell no_cell"),
    (TABLES, "short_row", "A", "values do not span 3 by 3 indexes"),
    (TABLES, "repeated_load", "A", "index 1e-15, 3e-15, 3e-15 does not rise"),
    (TABLES, "falling_delay", "A", "delay does not grow"),
])
def test_unusable_liberty_or_arc_fails(path, cell, related_pin, message):
    with pytest.raises(ValueError, match=message):
        arnoldi.drive(path, cell, related_pin, "Y", "rise", SLEW, LOAD)


def test_scaled_tables_and_other_thresholds_fail(tmp_path):
    text = TABLES.read_text(encoding="utf-8")
    scaled = tmp_path / "scaled.lib"
    scaled.write_text(text.replace("  time_unit", "  k_process_cell_rise : 1.1;\n  time_unit"), encoding="utf-8")
    with pytest.raises(arnoldi.ArnoldiError, match="scales its arc tables by k_process_cell_rise"):
        arnoldi.drive(scaled, "driver", "A", "Y", "rise", SLEW, LOAD)

    other = tmp_path / "other.lib"
    other.write_text(text.replace("slew_upper_threshold_pct_rise : 80", "slew_upper_threshold_pct_rise : 90"),
                     encoding="utf-8")
    with pytest.raises(liberty.LibertyError, match="slew_upper_threshold_pct_rise is 90"):
        arnoldi.drive(other, "driver", "A", "Y", "rise", SLEW, LOAD)


@pytest.mark.parametrize("edge, slew, load", [("up", SLEW, LOAD), ("rise", 0.0, LOAD), ("rise", SLEW, -LOAD)])
def test_bad_edge_slew_or_load_fails(edge, slew, load):
    with pytest.raises(arnoldi.ArnoldiError):
        arnoldi.drive(TABLES, "driver", "A", "Y", edge, slew, load)


# --- OpenSTA's debug print --------------------------------------------------

@pytest.fixture(scope="module", params=sorted(BRANCHES))
def printed(request, tmp_path_factory, models, sample_nets, inverter_nets, typ):
    """metal2_2mm's SPEF at typ for one driver, written here, and Arnoldi's
    drives as OpenSTA prints them."""
    net = {"sg13g2_buf_4": sample_nets, "ogw_inv4": inverter_nets}[request.param][NET]
    folder = tmp_path_factory.mktemp("arnoldi")
    paths = spef.write([sample.ladder(models, net, typ, SECTIONS)], folder, "Written by tests/test_arnoldi.py")
    drives, messages = arnoldi.opensta_drives(paths[0], paths[1], kit_file(typ.liberty), SLEW_NS, typ,
                                              folder / "sta")
    return net, paths[0], drives, messages, folder / "sta" / "sta.log"


def _pin_range(liberty_path, edge):
    """The receiver pin's (min, max) capacitance of an edge, F."""
    pin = liberty.read(liberty_path).named("cell", RECEIVER)[0].named("pin", "A")[0]
    scale = write.liberty_units(liberty_path).capacitance
    return tuple(float(value) * scale for value in pin.attributes[f"{edge}_capacitance_range"])


def test_opensta_takes_our_branch_and_resistance(printed, models, typ):
    net, spef_path, drives, messages, _ = printed
    library = kit_file(typ.liberty)
    wire = spef.read_spef(spef_path).total_capacitance
    assert messages == () and len(drives) == 4

    # One drive per output edge at each of min and max, told apart by the table slew
    loads = {"rise": [], "fall": []}
    for shown in drives:
        assert shown.slew / PS == pytest.approx(SLEW_NS * 1e3, rel=1e-6)
        ours = {edge: arnoldi.arc_drive(typ, net.driver, edge, SLEW_NS, shown.load) for edge in arnoldi.EDGES}
        edges = [edge for edge, drive in ours.items() if abs(drive.table_slew / shown.table_slew - 1) < 1e-6]
        assert len(edges) == 1, (shown, ours)
        edge, drive = edges[0], ours[edges[0]]
        loads[edge].append(shown.load)

        assert shown.branch == drive.branch == BRANCHES[net.driver.cell][edge]
        assert shown.resistance == pytest.approx(drive.resistance, rel=1e-6)
        if drive.branch == arnoldi.FALLBACK:
            # Float rounding sends OpenSTA either to the minimum ramp or to
            # its ramp search, which stops about 2% past it at the same slew
            assert shown.ceff == shown.load and shown.ceff_time == 0
            assert drive.minimum_ramp * (1 - 1e-5) <= shown.ramp <= drive.minimum_ramp * 1.03
        else:
            assert shown.iterations == arnoldi.ITERATIONS and shown.ceff < shown.load

    # Ctot is the SPEF's wire C and the receiver's pin at min and at max.
    # Ours takes the pin's capacitance attribute, 0.15 to 0.19 fF below the
    # max, as the lumped runs and the report take it, and must give the
    # branch of OpenSTA's path.
    load = sample.ladder(models, net, typ, SECTIONS).capacitance + liberty.pin_capacitance(library, RECEIVER, "A")
    for edge, shown_loads in loads.items():
        pins = sorted(shown - wire for shown in shown_loads)
        # OpenSTA sums the SPEF's node capacitances in single precision
        assert [pin / FF for pin in pins] == pytest.approx([pin / FF for pin in _pin_range(library, edge)],
                                                            rel=0, abs=1e-4)
        assert 0 < max(shown_loads) - load < 0.2 * FF
        assert arnoldi.arc_drive(typ, net.driver, edge, SLEW_NS, load).branch == BRANCHES[net.driver.cell][edge]


@pytest.mark.parametrize("change, message", [
    ("no resistance unit",  "no resistance_unit line"),
    ("no start line",       "out of place after ctot"),
    ("no end line",         "out of place after (tlohi|step)"),
    ("no section end",      "no section debug closed by section end"),
    ("unknown line",        "unparsed line 'arnoldi: r_unknown 0.5'"),
    ("two iteration lines", "has [25] iteration lines"),
    ("other calculator",    "delay calculator dmp_ceff_elmore, not arnoldi"),
])
def test_debug_print_with_a_line_missing_or_changed_fails(printed, change, message):
    *_, log = printed
    text = log.read_text(encoding="utf-8")
    assert len(arnoldi.parse_debug(text, log)[0]) == 4
    lines = text.splitlines()
    first = {kind: next(position for position, line in enumerate(lines) if line.startswith(start))
             for kind, start in (("unit", "resistance_unit"), ("start", "arnoldi: at r="), ("end", "arnoldi: r "),
                                 ("section", "section end"), ("tlohi", "arnoldi: tlohi"),
                                 ("calculator", "delay_calculator"))}
    if change == "unknown line":
        lines.insert(first["start"], "arnoldi: r_unknown 0.5")
    elif change == "two iteration lines":
        lines[first["tlohi"] + 1:first["tlohi"] + 1] = ["arnoldi: new mvs  s = 0.05"] * 2
    elif change == "other calculator":
        lines[first["calculator"]] = "delay_calculator dmp_ceff_elmore"
    else:
        del lines[first[{"no resistance unit": "unit", "no start line": "start", "no end line": "end",
                         "no section end": "section"}[change]]]
    with pytest.raises(arnoldi.ArnoldiError, match=message):
        arnoldi.parse_debug("\n".join(lines), log)
