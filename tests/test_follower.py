# ---------------------------------------------------------------------------
# tests/test_follower.py
# Emitter follower: settings, cell, runs, hand figures, bench
# ---------------------------------------------------------------------------

import dataclasses
import math
import re
import tomllib
from pathlib import Path
from types import SimpleNamespace

import numpy
import pytest

from ogwire import nets
from ogwire.bench import follower as follower_bench
from ogwire.kit import process_spec
from ogwire.models import sample
from ogwire.timing import follower, ladder, ngspice
from ogwire.timing.follower import FollowerError

ROOT         = Path(__file__).parents[1]
CASES        = Path(__file__).parent / "cases"
HEADER       = Path(__file__).parent / "fixtures" / "signoff" / "header_slow.spice"
COMMITTED    = ROOT / "models" / "layers.json"
LISTING      = ROOT / "models" / "layers.toml"
LIMITS       = ROOT / "signoff" / "follower.limits.toml"
CELL         = nets.DECKS / "cells" / "ogw_follower.spice"
STUCK        = CASES / "follower_no_operating_point.spice"
INPUT_CHARGE = CASES / "follower_input_charge.spice"
HBT_LINE     = ".lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_wcs\n"
OP_FAILED    = "Error: Transient op failed, timestep too small"
SLEW         = 0.0186    # ns, the hand calculation's slew
SWING        = 0.3       # V, of the committed settings
SECTIONS     = 40
FF           = 1e-15     # F; pytest.approx holds 1e-12 absolute unless told, so F and s go in fF and ps
PS           = 1e-12     # s


def _limit_rows():
    return {row["name"]: row for row in tomllib.loads(LIMITS.read_text(encoding="utf-8"))["spec"]}


# --- Settings ---------------------------------------------------------------

def _settings_file(tmp_path, *changes):
    """The committed settings with each (old, new) of changes made."""
    text = follower.SETTINGS.read_text(encoding="utf-8")
    for old, new in changes:
        assert text.count(old) == 1
        text = text.replace(old, new)
    path = tmp_path / "follower.toml"
    path.write_text(text, encoding="utf-8")
    return path


def test_committed_settings_read():
    settings = follower.read_settings()
    assert (settings.cell, settings.netlist) == ("ogw_follower", CELL)
    assert (settings.swing, settings.rail, settings.frequency) == (0.3, -1.2, 1e9)
    assert settings.slews_ns == (0.0186, 0.0966)
    assert settings.nets == ("metal2_2mm", "metal2_4mm", "topmetal2_1mm", "topmetal2_5mm")
    assert (settings.hand_net, settings.hand_slew) == ("topmetal2_5mm", 0.0186)


def test_missing_settings_file_fails(tmp_path):
    with pytest.raises(FollowerError, match="follower.toml: not found"):
        follower.read_settings(tmp_path / "follower.toml")


@pytest.mark.parametrize("old, new, message", [
    ("[follower]", "[follower", "not TOML"),
    ("frequency = 1e9\n", "", r"\[follower\] frequency missing"),
    ("frequency = 1e9\n", "frequency = 1e9\nsupply    = 1.2\n", r"\[follower\] unknown key supply"),
    ("[hand]", "[extra]\nkey = 1\n\n[hand]", r"holds a \[follower\] and a \[hand\] table and nothing else"),
    ("rail      = -1.2", "rail      = 0", "rail = 0 V is not a negative rail"),
    ("rail      = -1.2", "rail      = 1.2", "rail = 1.2 V is not a negative rail"),
    ("swing     = 0.3", "swing     = 0", "swing = 0 is not above 0"),
    ("slews_ns  = [0.0186, 0.0966]", "slews_ns  = [0.0186, 0.0186]", "names a slew more than once"),
    ('nets      = ["metal2_2mm", "metal2_4mm"', 'nets      = ["metal2_2mm", "metal2_2mm"',
     "names a net more than once"),
    ('net     = "topmetal2_5mm"', 'net     = "topmetal1_5mm"',
     r"\[hand\]: net 'topmetal1_5mm' is not one of the follower's nets"),
    ("slew_ns = 0.0186", "slew_ns = 0.3294", r"\[hand\]: slew_ns = 0.3294 is not one of the follower's slews"),
    ('netlist   = "cells/ogw_follower.spice"', 'netlist   = "cells/ogw_nofollower.spice"',
     "netlist .*ogw_nofollower.spice is not a file"),
], ids=["not_toml", "missing_key", "unknown_key", "extra_table", "rail_zero", "rail_positive", "swing_zero",
        "slew_twice", "net_twice", "hand_net", "hand_slew", "netlist_missing"])
def test_garbled_settings_fail(tmp_path, old, new, message):
    with pytest.raises(FollowerError, match=message):
        follower.read_settings(_settings_file(tmp_path, (old, new)))


def test_rail_just_below_zero_reads(tmp_path):
    settings = follower.read_settings(_settings_file(tmp_path, ("rail      = -1.2", "rail      = -0.01")))
    assert settings.rail == -0.01


@pytest.mark.parametrize("changes", [
    [('netlist   = "cells/ogw_follower.spice"', 'netlist   = ["cells/ogw_follower.spice"]')],
    [('cell      = "ogw_follower"', 'cell      = ["ogw_follower", "ogw_follower"]')],
    [('nets      = ["metal2_2mm", "metal2_4mm", "topmetal2_1mm", "topmetal2_5mm"]', 'nets      = "metal2"'),
     ('net     = "topmetal2_5mm"', 'net     = "metal2"')],
], ids=["netlist_list", "cell_list", "nets_name"])
def test_a_name_or_a_list_out_of_place_is_refused(tmp_path, changes):
    with pytest.raises(FollowerError):
        follower.read_settings(_settings_file(tmp_path, *changes))


# --- Cell -------------------------------------------------------------------

def _cell(tmp_path, old, new):
    text = CELL.read_text(encoding="utf-8")
    assert text.count(old) == 1
    path = tmp_path / "cell.spice"
    path.write_text(text.replace(old, new), encoding="utf-8")
    return path


def test_committed_cell_reads():
    stage = follower.read_stage(CELL, "ogw_follower")
    assert (stage.emitters, stage.tail, stage.transistor) == (2, 1e-3, "Xnpn")
    assert stage.line == ".subckt ogw_follower OUT IN VCC VEE nx=2 tail=1e-3"
    assert stage.path == CELL


@pytest.mark.parametrize("old, new, message", [
    ("OUT IN VCC VEE nx", "IN OUT VCC VEE nx", "ports IN OUT VCC VEE; the follower has OUT IN VCC VEE"),
    ("OUT IN VCC VEE nx", "OUT IN VCC nx", "ports OUT IN VCC; the follower has OUT IN VCC VEE"),
    ("nx=2", "nx=0", "nx=0 is not a whole count of 1 to 10 emitters"),
    ("nx=2", "nx=11", "nx=11 is not a whole count of 1 to 10 emitters"),
    ("tail=1e-3", "tail=0", "tail=0 is not a positive current"),
    ("tail=1e-3", "tail=1m", "tail=1m is not a plain number"),
    ("tail=1e-3", "tail=1e-3 area=2", "parameters area, nx, tail; the follower takes nx and tail"),
    ("Nx={nx}", "Nx={nx} m=2", "the npn13G2 takes Nx={nx} and nothing else"),
    ("Xnpn  VCC IN OUT VEE", "Xnpn  VCC IN VEE VEE", "collector, base, emitter and substrate must be VCC IN OUT VEE"),
    ("Itail", "Xnpn2 VCC IN OUT VEE npn13G2 Nx={nx}\nItail", "has 2 npn13G2 and 1 current sources"),
    ("Itail OUT VEE {tail}\n", "", "has 1 npn13G2 and 0 current sources"),
    (".ends ogw_follower\n", "", "subcircuit ogw_follower has no .ends"),
], ids=["port_order", "port_missing", "nx_0", "nx_11", "tail_zero", "tail_scaled", "extra_parameter",
        "multiplier", "emitter_node", "second_npn", "no_tail", "no_ends"])
def test_garbled_cell_is_refused(tmp_path, old, new, message):
    with pytest.raises(FollowerError, match=re.escape(message)):
        follower.read_stage(_cell(tmp_path, old, new), "ogw_follower")


@pytest.mark.parametrize("emitters", [1, 10])
def test_nx_at_either_end_of_the_model_range_reads(tmp_path, emitters):
    assert follower.read_stage(_cell(tmp_path, "nx=2", f"nx={emitters}"), "ogw_follower").emitters == emitters


def test_cell_of_another_name_is_not_found():
    with pytest.raises(FollowerError, match="no subcircuit ogw_nofollower"):
        follower.read_stage(CELL, "ogw_nofollower")


def test_cell_reads_through_an_include(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(f"* The cells of bench timed_follower\n.include {CELL}\n", encoding="utf-8")
    stage = follower.read_stage(netlist, "ogw_follower")
    assert (stage.path, stage.emitters) == (CELL, 2)


def test_missing_include_fails(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* The cells of bench timed_follower\n.include ogw_nofollower.spice\n", encoding="utf-8")
    with pytest.raises(FollowerError, match="included .*ogw_nofollower.spice is not a file"):
        follower.read_stage(netlist, "ogw_follower")


# --- Process specification --------------------------------------------------

def test_device_limits_of_section_31():
    limits = follower.device_limits()
    assert limits["bvceo"] == 1.4
    assert limits["icmax"] / 1e-3 == pytest.approx(3.5, rel=1e-9)
    assert limits["emitter_um"] == (0.07, 0.9)


def test_limit_rows_are_the_device_limits():
    rows, limits = _limit_rows(), follower.device_limits()
    assert (rows["timed_follower_vce_peak_v"]["max"], rows["timed_follower_vce_peak_v"]["unit"]) == (1.4, "V")
    assert rows["timed_follower_vce_peak_v"]["max"] == pytest.approx(limits["bvceo"], rel=1e-9)
    row = rows["timed_follower_ic_peak_per_emitter_ma"]
    assert (row["max"], row["unit"]) == (3.5, "mA")
    assert row["max"] == pytest.approx(limits["icmax"] / 1e-3, rel=1e-9)


def test_specification_without_section_31_fails(tmp_path, without_page):
    # The contents page names 3.1 too, but with a leader of dots, which the pattern does not take
    heading = re.compile(r"^3\.1\s+npn13g2\s*$", re.M)
    path = without_page(process_spec.default_process_spec(), heading, tmp_path / "no_31.pdf")
    with pytest.raises(FollowerError, match=re.escape("section 3.1 (npn13g2) not found")):
        follower.device_limits(path)


# --- HBT corner library -----------------------------------------------------

def test_every_corner_section_is_in_the_kit(corners):
    for corner in corners.values():
        follower.check_corner(corner)


def test_corner_of_a_section_not_in_the_kit_fails(typ):
    with pytest.raises(FollowerError, match="corner typ: HBT section hbt_nokit is not in the kit's cornerHBT.lib"):
        follower.check_corner(dataclasses.replace(typ, hbt="hbt_nokit"))


def test_missing_hbt_library_fails(tmp_path):
    with pytest.raises(FollowerError, match="HBT corner library: .*cornerHBT.lib"):
        follower.hbt_sections(tmp_path / "cornerHBT.lib")


def _signoff_files(tmp_path, old=HBT_LINE, new=HBT_LINE, netlist_text=f".include {CELL}\n"):
    """signoff's slow header with old replaced by new, and a cell netlist."""
    text = HEADER.read_text(encoding="utf-8")
    assert text.count(old) == 1
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text(text.replace(old, new), encoding="utf-8")
    netlist.write_text("* The cells of bench timed_follower\n" + netlist_text, encoding="utf-8")
    return header, netlist


def test_signoff_header_of_the_corner_section_passes(tmp_path, corners):
    header, netlist = _signoff_files(tmp_path)
    devices = follower.signoff_devices(header, netlist, corners["slow"], "wcs", "ogw_follower")
    assert devices == ladder.Devices(f".include {header.resolve()}", f".include {netlist.resolve()}")


def test_signoff_header_without_the_hbt_library_fails(tmp_path, corners):
    header, netlist = _signoff_files(tmp_path, new="")
    with pytest.raises(FollowerError, match="loads HBT sections none, not hbt_wcs alone"):
        follower.signoff_devices(header, netlist, corners["slow"], "wcs", "ogw_follower")


def test_signoff_header_of_another_section_fails(tmp_path, typ):
    header, netlist = _signoff_files(tmp_path)
    with pytest.raises(FollowerError, match="loads HBT sections hbt_wcs, not hbt_typ alone"):
        follower.signoff_devices(header, netlist, typ, "typ", "ogw_follower")


def test_signoff_hbt_corner_that_differs_fails(tmp_path, typ):
    header, netlist = _signoff_files(tmp_path, new=HBT_LINE.replace("hbt_wcs", "hbt_typ"))
    follower.signoff_devices(header, netlist, typ, "typ", "ogw_follower")
    with pytest.raises(FollowerError, match="HBT corner 'bcs' at typ is section hbt_bcs; corners.toml gives hbt_typ"):
        follower.signoff_devices(header, netlist, typ, "bcs", "ogw_follower")


def test_signoff_netlist_without_the_follower_fails(tmp_path, corners):
    header, netlist = _signoff_files(tmp_path, netlist_text=f".include {nets.DECKS / 'cells' / 'ogw_inv4.spice'}\n")
    with pytest.raises(FollowerError, match="no subcircuit ogw_follower"):
        follower.signoff_devices(header, netlist, corners["slow"], "wcs", "ogw_follower")


# --- ngspice at typ ---------------------------------------------------------

@pytest.fixture(scope="module")
def settings():
    return follower.read_settings()


@pytest.fixture(scope="module")
def stage(settings):
    return follower.read_stage(settings.netlist, settings.cell)


@pytest.fixture(scope="module")
def devices(typ, settings):
    return follower.kit_devices(typ, settings)


@pytest.fixture(scope="module")
def wires(models, typ, settings):
    """The follower's nets at typ, 40 sections each, by name."""
    chosen = follower.follower_nets(settings, nets.read_nets())
    return {net.name: sample.ladder(models, net, typ, SECTIONS) for net in chosen}


@pytest.fixture(scope="module")
def like_stage(tmp_path_factory, typ, settings, stage, devices):
    return follower.bias(stage, typ, settings, devices, tmp_path_factory.mktemp("like_stage"))


@pytest.fixture(scope="module")
def hand_point(tmp_path_factory, wires, settings, stage, devices, like_stage):
    """topmetal2_5mm at the faster slew into the like stage."""
    return follower.far_end(wires["topmetal2_5mm"], SLEW, tmp_path_factory.mktemp("hand_point"), stage, settings,
                            like_stage.input_capacitance, devices)


@pytest.fixture(scope="module")
def long_line(tmp_path_factory, wires, settings, stage, devices, like_stage):
    """metal2_4mm at the faster slew into the like stage."""
    return follower.far_end(wires["metal2_4mm"], SLEW, tmp_path_factory.mktemp("long_line"), stage, settings,
                            like_stage.input_capacitance, devices)


def _simulation(run, wire, slew_ns=SLEW):
    """A Simulation of one run, its model and solver ladders alike."""
    convergence = ladder.Convergence(wire.net.name, wire.corner.name, slew_ns, wire.sections, (), run)
    return follower.Simulation(wire.net.name, wire.corner.name, slew_ns, convergence, run, wire.capacitance,
                               wire.capacitance, wire.resistance)


def test_peak_collector_current_by_hand(hand_point, wires, like_stage, stage, settings):
    ramp = SLEW * 1e-9 / ladder.RAMP_FRACTION
    total = wires["topmetal2_5mm"].capacitance + like_stage.input_capacitance
    hand = stage.tail + total * settings.swing / ramp
    assert hand_point.ic_peak / 1e-3 == pytest.approx(hand / 1e-3, rel=0.15)


def test_peak_collector_emitter_voltage_is_the_supply_over_the_low_output(hand_point, like_stage, typ):
    assert hand_point.vce_peak == pytest.approx(typ.vdd - like_stage.out_low, rel=0.01)


def test_input_capacitance_against_the_input_charge(tmp_path, like_stage, typ, settings, stage, devices):
    # The base current goes on creeping for tens of ns after the step, so the
    # window closes once the electrical transient has settled
    step_start, step_rise, window = 1e-9, 10e-12, 2e-9
    deck = ladder.fill_template(INPUT_CHARGE, {
        "driver":     stage.name,
        "corner":     typ.name,
        "models":     devices.models,
        "cells":      devices.cells,
        "vdd":        f"{typ.vdd:g}",
        "rail":       f"{settings.rail:g}",
        "low":        f"{typ.vdd - settings.swing:g}",
        "high":       f"{typ.vdd:g}",
        "step_start": f"{step_start:g}",
        "step_end":   f"{step_start + step_rise:g}",
        "stop":       f"{step_start + window:g}",
        "time_step":  "1e-12",
    })
    values = ngspice.run(deck, tmp_path, "input_charge", expected=("charge", "settled"))

    # Charge less the resting base current
    charge = -(values["charge"] - values["settled"] * window)
    assert charge / settings.swing / FF == pytest.approx(like_stage.input_capacitance / FF, rel=0.10)


def test_ringing_is_the_greatest_excursion_of_the_waveform(tmp_path, wires, settings, stage, devices):
    # 2 nH into 200 fF is 100 Ω against the follower's 31 Ω, so the edge rings
    deck = follower.far_end_deck(wires["topmetal2_5mm"], SLEW, stage, settings, 200e-15, devices)

    # Inductor in place of the ladder
    series = ".subckt ladder_topmetal2_5mm near far\nLseries near far 2e-9\n.ends ladder_topmetal2_5mm"
    deck, replaced = re.subn(r"^\.subckt ladder_topmetal2_5mm near far$.*?^\.ends ladder_topmetal2_5mm$", series,
                             deck, flags=re.M | re.S)
    assert replaced == 1
    deck = deck.replace("\n.endc\n", "\nset wr_singlescale\nwrdata waves.txt v(far) v(near)\n.endc\n")

    # Run and its figures
    values = ngspice.run(deck, tmp_path, "ringing", expected=follower.RUN_MEASUREMENTS)
    run = follower.read_run(values, settings.swing, tmp_path / "ringing.spice")

    # Excursions from the waveform
    rise_start, fall_start = map(float, re.search(r"^meas tran far_over .* from=(\S+) to=(\S+)$", deck, re.M).groups())
    fall_close = float(re.search(r"^meas tran far_under .* to=(\S+)$", deck, re.M)[1])
    time, far, near = numpy.loadtxt(tmp_path / "waves.txt", unpack=True)
    high, low_end = numpy.interp(fall_start, time, far), numpy.interp(fall_close, time, far)
    rising = (time >= rise_start) & (time <= fall_start)
    falling = (time >= fall_start) & (time <= fall_close)
    excursions = (far[rising].max() - high, low_end - far[falling].min(),
                  near[rising].max() - high, low_end - near[falling].min())
    assert abs(run.ringing - max(excursions) / (high - far[0])) <= 0.01

    # The collector-emitter voltage is taken at the emitter, which rings less than the far end here
    supply = float(re.search(r"^Vcc vcc 0 (\S+)$", deck, re.M)[1])
    assert run.vce_peak == pytest.approx(supply - near.min(), abs=1e-3)
    assert supply - far.min() > run.vce_peak + 0.01
    assert 100 * run.ringing > _limit_rows()["timed_follower_ringing_pct"]["max"]


def test_base_resistance_is_the_model_cards_at_two_emitters(like_stage, stage):
    # rbx and rbi of the kit's model card, 6.93 Ω and 22 Ω at four emitters, scale as (4/Nx)^0.95
    hand = (6.93 + 22.0) * (4 / stage.emitters) ** 0.95
    assert like_stage.base_resistance == pytest.approx(hand, rel=0.01)


def test_long_line_rise_by_hand(long_line, wires, like_stage):
    wire, load = wires["metal2_4mm"], like_stage.input_capacitance
    output = 1 / like_stage.gm + like_stage.base_resistance / (like_stage.beta + 1)
    hand = (0.38 * wire.resistance * wire.capacitance + wire.resistance * load
            + 0.69 * output * (wire.capacitance + load))
    assert long_line.far_rise / PS == pytest.approx(hand / PS, rel=0.15)


def test_follower_does_not_invert(hand_point, wires, like_stage, stage, settings):
    result = follower.hand(_simulation(hand_point, wires["topmetal2_5mm"]), like_stage, stage, settings)
    assert result.fall > 3 * result.rise
    assert hand_point.far_fall > 3 * hand_point.far_rise


def test_hand_calculation_at_its_point_is_within_the_rows(hand_point, wires, like_stage, stage, settings):
    result = follower.hand(_simulation(hand_point, wires["topmetal2_5mm"]), like_stage, stage, settings)
    rows = _limit_rows()
    assert 100 * abs(result.rise_error) <= rows["timed_follower_hand_rise_pct"]["max"]
    assert 100 * abs(result.fall_error) <= rows["timed_follower_hand_fall_pct"]["max"]


# --- Operating point --------------------------------------------------------

@pytest.fixture(scope="module")
def stuck(settings):
    """The settings and stage of the follower whose tail has no operating point."""
    return dataclasses.replace(settings, netlist=STUCK), follower.read_stage(STUCK, settings.cell)


def test_case_without_an_operating_point_reads_as_a_follower(stuck):
    _, stage = stuck
    assert (stage.emitters, stage.tail) == (2, 1.0)


def test_bias_without_an_operating_point_fails(tmp_path, stuck, typ):
    settings, stage = stuck
    with pytest.raises(ngspice.NgspiceError) as failure:
        follower.bias(stage, typ, settings, follower.kit_devices(typ, settings), tmp_path)
    assert str(tmp_path / "stage.spice") in str(failure.value)
    assert OP_FAILED in str(failure.value)


def test_far_end_without_an_operating_point_fails(tmp_path, stuck, typ, wires):
    settings, stage = stuck
    with pytest.raises(ngspice.NgspiceError) as failure:
        follower.far_end(wires["topmetal2_5mm"], SLEW, tmp_path, stage, settings, 3.7e-15,
                         follower.kit_devices(typ, settings))
    assert str(tmp_path / "far_end.spice") in str(failure.value)
    assert OP_FAILED in str(failure.value)


# --- Run figures ------------------------------------------------------------

def _values(**changes):
    """Measurements of a settled run without overshoot."""
    values = {"out_low": 0.05, "out_high": 0.35, "out_low_end": 0.05, "far_rise": 14e-12, "far_fall": 63e-12,
              "near_rise": 12e-12, "near_fall": 62e-12, "ic_peak": 5.3e-3, "vce_peak": 1.15,
              "far_over": 0.35, "far_under": 0.05, "near_over": 0.35, "near_under": 0.05}
    values.update(changes)
    return values


def test_settled_run_reads():
    run = follower.read_run(_values(), SWING, "run.spice")
    assert (run.far_rise, run.far_fall, run.ic_peak, run.out_low, run.out_high) == (14e-12, 63e-12, 5.3e-3, 0.05, 0.35)
    assert run.ringing == pytest.approx(0, abs=1e-12)


@pytest.mark.parametrize("short, settled", [(0.0105, False), (0.0095, True)])
def test_output_swing_short_of_the_input_swing_by_1_percent_fails(short, settled):
    values = _values(out_high=0.05 + SWING * (1 - short), far_over=0.05 + SWING * (1 - short))
    if settled:
        follower.read_run(values, SWING, "run.spice")
    else:
        with pytest.raises(FollowerError, match="run.spice: far end at .* not settled within 1%"):
            follower.read_run(values, SWING, "run.spice")


@pytest.mark.parametrize("off, settled", [(0.0105, False), (-0.0105, False), (0.0095, True), (-0.0095, True)])
def test_low_at_the_close_1_percent_of_the_swing_off_fails(off, settled):
    low_end = 0.05 + off * SWING
    values = _values(out_low_end=low_end, far_under=min(low_end, 0.05), near_under=min(low_end, 0.05))
    if settled:
        follower.read_run(values, SWING, "run.spice")
    else:
        with pytest.raises(FollowerError, match="not settled within 1%"):
            follower.read_run(values, SWING, "run.spice")


@pytest.mark.parametrize("key", ["far_rise", "far_fall", "near_rise", "near_fall", "ic_peak", "vce_peak"])
@pytest.mark.parametrize("value", [0.0, -1e-12])
def test_non_positive_figure_fails(key, value):
    with pytest.raises(FollowerError, match=f"{key} = .* is not above zero"):
        follower.read_run(_values(**{key: value}), SWING, "run.spice")


@pytest.mark.parametrize("far_over, near_under, greatest", [
    (0.35 + 0.03, 0.05 - 0.015, 0.03),     # far end's rise overshoots most
    (0.35 + 0.015, 0.05 - 0.03, 0.03),     # near end's fall overshoots most
])
def test_ringing_is_the_greatest_of_the_four_excursions(far_over, near_under, greatest):
    run = follower.read_run(_values(far_over=far_over, near_under=near_under), SWING, "run.spice")
    assert run.ringing == pytest.approx(greatest / SWING, rel=1e-6)


# --- Worst and figures ------------------------------------------------------

def _timing(**changes):
    values = dict(net="topmetal2_5mm", corner="typ", slew_ns=SLEW, edge="rise", sections=SECTIONS, convergence=0.001,
                  path=14e-12, near=12e-12, solver_path=14e-12, ic_peak=5.3e-3, vce_peak=1.15, ringing=0.001)
    values.update(changes)
    return follower.Timing(**values)


def test_worst_takes_the_greatest_magnitude_in_both_orders():
    small = _timing(path=42e-12, solver_path=40e-12)
    large = _timing(net="metal2_4mm", path=36e-12, solver_path=40e-12)
    for order in ([small, large], [large, small]):
        timing, value = follower.worst(order, lambda item: item.wire_model_error)
        assert timing is large
        assert value == pytest.approx(-0.10, rel=1e-6)


def test_worst_takes_the_first_of_equals():
    first, second = _timing(ic_peak=5e-3), _timing(net="metal2_4mm", ic_peak=5e-3)
    assert follower.worst([first, second], lambda item: item.ic_peak)[0] is first
    assert follower.worst([second, first], lambda item: item.ic_peak)[0] is second


def test_worst_refuses_nan():
    with pytest.raises(FollowerError, match="error nan is not a number"):
        follower.worst([_timing(), _timing(ic_peak=math.nan)], lambda item: item.ic_peak)


def test_figures_without_a_result_keep_the_coverage_rows(settings):
    assert follower.figures(None, settings) == {"paths": 0, "timed_nets": 0,
                                                **{f"timed_{name}": 0 for name in settings.nets}}


def test_peak_current_per_emitter_divides_by_the_emitters(stage, settings):
    timings = (_timing(ic_peak=4e-3), _timing(edge="fall", ic_peak=5.3e-3))
    hand = follower.Hand("topmetal2_5mm", SLEW, 26.0, 500e-15, 2.5e-12, 14e-12, 60e-12, 14e-12, 60e-12)
    per_emitter = {}
    for emitters in (1, 2):
        result = follower.Corner("typ", dataclasses.replace(stage, emitters=emitters), None, (), timings, hand)
        per_emitter[emitters] = follower.figures(result, settings)["ic_peak_per_emitter_worst_ma"]
    assert per_emitter[1] == pytest.approx(5.3, rel=1e-6)
    assert per_emitter[2] == pytest.approx(2.65, rel=1e-6)


# --- Ramp delay -------------------------------------------------------------

def _integrated(tau, ramp):
    """(delay, crossing time) of dy/dt = (x - y)/tau under a 0 to 1 ramp, by forward Euler."""
    step = min(tau, ramp) / 20000
    time, output = 0.0, 0.0
    while True:
        drive = min(time / ramp, 1.0)
        following = output + step * (drive - output) / tau
        if following >= 0.5:
            crossing = time + step * (0.5 - output) / (following - output)
            return crossing - ramp / 2, crossing
        time, output = time + step, following


def test_ramp_delay_of_a_short_tau_is_tau():
    assert follower.ramp_delay(1e-12, 1e-9) / PS == pytest.approx(1.0, rel=1e-3)


def test_ramp_delay_of_a_long_tau_is_ln_2_tau():
    assert follower.ramp_delay(1e-9, 1e-12) / PS == pytest.approx(math.log(2) * 1000, rel=1e-3)


@pytest.mark.parametrize("tau, inside", [(6e-12, True), (60e-12, False)])
def test_ramp_delay_against_integration(tau, inside):
    ramp = 30e-12
    delay, crossing = _integrated(tau, ramp)
    assert (crossing < ramp) is inside
    assert follower.ramp_delay(tau, ramp) / PS == pytest.approx(delay / PS, rel=1e-3)


@pytest.mark.parametrize("tau, ramp", [(0.0, 30e-12), (10e-12, 0.0)])
def test_ramp_delay_of_nothing_fails(tau, ramp):
    with pytest.raises(FollowerError, match="both must be above zero"):
        follower.ramp_delay(tau, ramp)


# --- Hand calculation -------------------------------------------------------

# Round numbers, 26 Ω of output
BIAS = follower.Bias(gm=0.04, beta=99.0, collector=1e-3, base_resistance=100.0, out_low=0.05,
                     input_capacitance=4e-15)


def _synthetic(capacitance=496e-15, resistance=10.0, slew_ns=0.018, far_rise=15e-12, far_fall=62e-12):
    run = follower.Run(far_rise, far_fall, far_rise, far_fall, 5e-3, 1.15, 0.001, 0.05, 0.35)
    convergence = ladder.Convergence("topmetal2_5mm", "typ", slew_ns, SECTIONS, (), run)
    return follower.Simulation("topmetal2_5mm", "typ", slew_ns, convergence, run, capacitance, capacitance, resistance)


def test_hand_delays_by_formula(stage, settings):
    result = follower.hand(_synthetic(), BIAS, stage, settings)
    ramp = 30e-12
    wire = 10.0 * (496e-15 / 2 + 4e-15)
    assert result.output_resistance == pytest.approx(26.0, rel=1e-9)
    assert result.wire / PS == pytest.approx(2.52, rel=1e-6)
    assert result.rise / PS == pytest.approx((follower.ramp_delay(26.0 * 500e-15, ramp) + wire) / PS, rel=1e-6)
    assert result.fall / PS == pytest.approx((500e-15 * 0.3 / 2 / 1e-3 - ramp / 2 + wire) / PS, rel=1e-6)


def test_swapped_edge_misses_the_hand_rows(stage, settings):
    hand = follower.hand(_synthetic(), BIAS, stage, settings)
    swapped = follower.hand(_synthetic(far_rise=hand.fall, far_fall=hand.rise), BIAS, stage, settings)
    assert 100 * abs(swapped.rise_error) > 15
    assert 100 * abs(swapped.fall_error) > 15


def test_fall_not_limited_by_the_tail_fails(stage, settings):
    # 100 fF swings 0.3 V at 1 mA in 30 ps, against a ramp of 161 ps
    with pytest.raises(FollowerError, match="faster than the ramp falls"):
        follower.hand(_synthetic(capacitance=96e-15, slew_ns=0.0966), BIAS, stage, settings)


def test_fall_not_limited_by_the_tail_fails_behind_a_long_wire(stage, settings):
    with pytest.raises(FollowerError, match="faster than the ramp falls"):
        follower.hand(_synthetic(capacitance=96e-15, resistance=2000.0, slew_ns=0.0966), BIAS, stage, settings)


# --- Bench ------------------------------------------------------------------

def _environment(tmp_path, header, netlist, **changes):
    environment = {"SIGNOFF_CORNER": "slow", "SIGNOFF_PROCESS": "ss", "SIGNOFF_VDD": "1.08",
                   "SIGNOFF_TEMP": "125", "SIGNOFF_HBT": "wcs", "SIGNOFF_HEADER": str(header),
                   "SIGNOFF_NETLIST": str(netlist), "SIGNOFF_DIR": str(tmp_path / "runs")}
    environment.update(changes)
    return {key: value for key, value in environment.items() if value is not None}


def _no_runs(monkeypatch):
    def started(*arguments, **keywords):
        raise AssertionError("a run started")
    monkeypatch.setattr(follower, "time_corner", started)
    monkeypatch.setattr(ngspice, "run", started)
    return started


def _bench(environment, solve):
    return follower_bench.figures(environment, models_path=COMMITTED, listing_path=LISTING, solve=solve)


def test_bench_with_signoff_set_reaches_the_runs(tmp_path, monkeypatch, corners):
    # Stand-ins for the stack, solver and runs
    calls = []
    monkeypatch.setattr(follower, "time_corner", lambda *arguments: calls.append(arguments))
    monkeypatch.setattr(follower_bench.stack, "load_stack", lambda path: {})
    header, netlist = _signoff_files(tmp_path)
    solve = lambda data, models, written, workers, runs=None: {net.name: SimpleNamespace(c=100e-12) for net in written}
    _bench(_environment(tmp_path, header, netlist), solve)
    arguments, = calls
    assert arguments[2] == corners["slow"]
    assert arguments[6].models == f".include {header.resolve()}"


@pytest.mark.parametrize("hbt, message", [
    (None, "signoff did not set SIGNOFF_HBT"),
    ("typ", "signoff's HBT corner 'typ' at slow is section hbt_typ; corners.toml gives hbt_wcs"),
], ids=["unset", "other"])
def test_bench_of_another_hbt_corner_fails_before_any_run(tmp_path, monkeypatch, hbt, message):
    started = _no_runs(monkeypatch)
    header, netlist = _signoff_files(tmp_path)
    with pytest.raises(FollowerError, match=re.escape(message)):
        _bench(_environment(tmp_path, header, netlist, SIGNOFF_HBT=hbt), started)


def test_bench_of_a_header_with_no_kit_section_fails_before_any_run(tmp_path, monkeypatch):
    started = _no_runs(monkeypatch)
    header, netlist = _signoff_files(tmp_path, new=HBT_LINE.replace("hbt_wcs", "hbt_nokit"))
    with pytest.raises(FollowerError, match="loads HBT sections hbt_nokit, not hbt_wcs alone"):
        _bench(_environment(tmp_path, header, netlist), started)


# --- Corner -----------------------------------------------------------------

def test_run_that_rests_away_from_the_like_stage_fails(monkeypatch, tmp_path, models, typ, settings, stage):
    bias = follower.Bias(gm=0.032, beta=731, collector=1e-3, base_resistance=55.9, out_low=0.0555,
                         input_capacitance=3.67e-15)
    chosen = follower.follower_nets(settings, nets.read_nets())
    monkeypatch.setattr(follower, "bias", lambda *arguments, **keywords: bias)

    def simulated(models, chosen, corner, settings, solver_c, folder, stage, load, devices, workers=None):
        simulations = []
        for net in chosen:
            for slew in settings.slews_ns:
                # 1% of the 0.3 V swing is 3 mV; the solver's run rests 3.5 mV high on the last net
                low = 0.0555 + (3.5e-3 if net is chosen[-1] and slew == settings.slews_ns[-1] else 2.5e-3)
                run = follower.Run(14e-12, 63e-12, 12e-12, 62e-12, 5.3e-3, 1.15, 0.001, 0.0555, 0.3555)
                simulation = _simulation(run, sample.ladder(models, net, corner, SECTIONS), slew)
                simulations.append(dataclasses.replace(simulation, solver=dataclasses.replace(run, out_low=low)))
        return simulations
    monkeypatch.setattr(follower, "simulate_all", simulated)

    with pytest.raises(FollowerError, match=r"net topmetal2_5mm at typ, 0.0966 ns, solver ladder: output low "
                                            r"0.059 V against the like stage's 0.0555 V"):
        follower.time_corner(models, chosen, typ, settings, stage, {}, None, tmp_path)
