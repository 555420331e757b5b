# ---------------------------------------------------------------------------
# tests/test_timed_corner.py
# Timed corner on stand-in runs: figures, loads, messages
# ---------------------------------------------------------------------------

import dataclasses
import itertools
import re
from pathlib import Path
from types import SimpleNamespace

import pytest

from ogwire.models import sample, spef
from ogwire.timing import ladder, ngspice, opensta, timed

FASTER, SLOWER = 0.0966, 0.3294    # ns, second and fourth of the typical Liberty's index_1 for sg13g2_buf_4
PIN            = 2.26339           # fF, sg13g2_buf_1 pin A in the typical Liberty
FF             = 1e-15             # F; pytest.approx holds 1e-12 absolute unless told, so F and s go in fF and ps
PS             = 1e-12             # s
SECTIONS       = 40                # where the stand-in delays converge from 20
ORIGIN         = "Written by tests/test_timed_corner.py."
WARNING        = "Warning: metal2_2mm_typ.spef line 24, unknown pin."

# Stand-in delays
RATE    = 2000.0    # Ω, rising far-end delay over the ladder's C, at no slew and no section term
SECTION = 0.04      # far-end delay grows by SECTION / sections: 0.2% at 20 sections, 0.1% at 40
FALL    = 0.9       # falling delay over rising
NEAR    = 0.5       # driver-output delay over far-end, and lumped delay over RATE times the load

# Figure names of timed.figures, those of OpenSTA by the calculator's label
FIGURES = {
    "path":       "path_error_{label}_worst_pct",
    "wire_model": "wire_model_worst_pct",
    "ladder":     "ladder_convergence_worst_pct",
    "lumped":     "lumped_error_{label}_worst_pct",
    "messages":   "sta_messages",
}

BASE = timed.Timing(net="metal2_2mm", corner="typ", slew_ns=SLOWER, edge="rise", calculator="dmp_ceff_elmore",
                    sections=SECTIONS, convergence=0.0001, ngspice_path=300 * PS, ngspice_net=80 * PS,
                    solver_path=300 * PS, ngspice_lumped=250 * PS, sta_path=300 * PS, sta_net=80 * PS,
                    sta_lumped=250 * PS, sta_messages=0)

# The real lumped run, kept before the stand-in takes its place
LUMPED_DELAYS = ladder.lumped_delays


def _timing(**changes):
    return dataclasses.replace(BASE, **changes)


def _both(timings):
    """The timings by the default calculator, and the same by Arnoldi."""
    return timings + [dataclasses.replace(timing, calculator="arnoldi") for timing in timings]


def _figure(timings, sample_nets, kind):
    """The figure of both calculators, which the stand-ins time alike."""
    values = timed.figures(timings, list(sample_nets.values()))
    found = {values[FIGURES[kind].format(label=label)] for label in timed.CALCULATOR_LABELS.values()}
    assert len(found) == 1, found
    return found.pop()


# --- Stand-in runs ----------------------------------------------------------

def _far_end(capacitance, slew_ns, sections):
    """Rising far-end delay (s) of a ladder of capacitance (F)."""
    return RATE * capacitance * (1 + slew_ns) * (1 + SECTION / sections)


@dataclasses.dataclass
class StandIn:
    """ngspice and OpenSTA in place of the runs: ngspice delays in proportion to C,
    OpenSTA's path and lumped cell arc off them by the errors set, keyed by net and slew."""
    path_errors:     dict  = dataclasses.field(default_factory=dict)
    lumped_errors:   dict  = dataclasses.field(default_factory=dict)
    net_messages:    tuple = ()
    lumped_messages: tuple = ()
    loads:           list  = dataclasses.field(default_factory=list)    # (run, net, slew ns, load F)
    calculators:     list  = dataclasses.field(default_factory=list)    # (script, net, slew ns, calculator)

    def far_end_delays(self, wire, slew_ns, folder, *arguments, **keywords):
        rise = _far_end(wire.capacitance, slew_ns, wire.sections)
        return ladder.Delays(rise, FALL * rise, NEAR * rise, NEAR * FALL * rise)

    def lumped_delays(self, driver, label, corner, load, slew_ns, folder, *arguments, **keywords):
        self.loads.append(("ngspice", label.removeprefix("net "), slew_ns, load))
        rise = NEAR * RATE * load * (1 + slew_ns)
        return rise, FALL * rise

    def time_net(self, spef_path, verilog_path, liberty_path, slew_ns, corner, folder, *, calculator):
        read = spef.read_spef(spef_path)
        self.calculators.append(("net", read.name, slew_ns, calculator))
        error = self.path_errors.get((read.name, slew_ns), 0.0)
        edges = {}
        for edge, factor in (("rise", 1.0), ("fall", FALL)):
            path = factor * _far_end(read.capacitance, slew_ns, read.sections)
            edges[edge] = SimpleNamespace(arrival=path * (1 + error), net_delay=(1 - NEAR) * path)
        return SimpleNamespace(**edges, messages=self.net_messages)

    def time_lumped(self, verilog_path, liberty_path, load, slew_ns, folder, *, calculator):
        name = Path(verilog_path).stem.removesuffix("_lumped")
        self.loads.append(("opensta", name, slew_ns, load))
        self.calculators.append(("lumped", name, slew_ns, calculator))
        error = self.lumped_errors.get((name, slew_ns), 0.0)
        rise = NEAR * RATE * load * (1 + slew_ns) * (1 + error)
        return SimpleNamespace(rise=SimpleNamespace(cell_delay=rise), fall=SimpleNamespace(cell_delay=FALL * rise),
                               messages=self.lumped_messages)


@pytest.fixture
def stand_in(stand_in_runs):
    return stand_in_runs(StandIn())


def _time_corner(folder, models, chosen, corner, solver_factor=1.0):
    """timed.time_corner on the stand-in runs, the solver's C solver_factor times the model's."""
    spef_folder = folder / "spef"
    wires = [sample.ladder(models, net, corner, SECTIONS) for net in chosen]
    spef.write(wires, spef_folder, ORIGIN)
    solver_c = {wire.net.name: solver_factor * wire.capacitance for wire in wires}
    return timed.time_corner(models, chosen, corner, solver_c, spef_folder, folder / "runs", workers=1)


# --- Wire model -------------------------------------------------------------

def test_wire_model_figure_against_a_solver_c_one_tenth_above(tmp_path, stand_in, models, sample_nets, typ):
    timings = _time_corner(tmp_path, models, [sample_nets["metal2_2mm"]], typ, solver_factor=1.1)
    assert {(timing.slew_ns, timing.edge) for timing in timings} == set(itertools.product((FASTER, SLOWER),
                                                                                          timed.EDGES))
    for timing in timings:
        assert timing.solver_path / PS == pytest.approx(1.1 * timing.ngspice_path / PS, rel=1e-9)

    # Model ladder against solver ladder: 100 (1 - 1/1.1) = 9.0909%
    assert _figure(timings, sample_nets, "wire_model") == pytest.approx(100 * (1 - 1 / 1.1), rel=1e-9)


def test_each_path_is_timed_by_each_calculator(tmp_path, stand_in, models, sample_nets, typ):
    timings = _time_corner(tmp_path, models, [sample_nets["metal2_2mm"]], typ)
    expected = {(script, "metal2_2mm", slew, calculator) for script in ("net", "lumped")
                for slew in (FASTER, SLOWER) for calculator in opensta.CALCULATORS}
    assert sorted(stand_in.calculators) == sorted(expected)
    assert sorted((timing.slew_ns, timing.edge, timing.calculator) for timing in timings) == sorted(
        itertools.product((FASTER, SLOWER), timed.EDGES, opensta.CALCULATORS))


def test_ladder_figure_is_the_last_change_of_a_falling_delay(tmp_path, stand_in, models, sample_nets, typ):
    timings = _time_corner(tmp_path, models, [sample_nets["metal2_2mm"]], typ)
    assert {timing.sections for timing in timings} == {SECTIONS}
    # 1.002 at 20 sections to 1.001 at 40: a fall of 0.0998%
    assert _figure(timings, sample_nets, "ladder") == pytest.approx(100 * (1 - 1.001 / 1.002), rel=1e-9)


# --- Worst over nets and slews ----------------------------------------------

@pytest.mark.parametrize("order", [1, -1])
@pytest.mark.parametrize("worst_net, worst_slew", [(0, 0), (0, 1), (1, 0), (1, 1)])
def test_path_figure_takes_every_net_and_slew_of_the_corner(tmp_path, stand_in, models, sample_nets, typ, order,
                                                             worst_net, worst_slew):
    chosen = [sample_nets["metal2_2mm"], sample_nets["metal2_4mm"]][::order]
    slews = timed.slews(typ, "sg13g2_buf_4")
    assert slews == (FASTER, SLOWER)
    pairs = [(net.name, slew) for net in chosen for slew in slews]
    stand_in.path_errors = {pair: 0.01 * (index + 1) for index, pair in enumerate(pairs)}
    stand_in.path_errors[(chosen[worst_net].name, slews[worst_slew])] = -0.12

    timings = _time_corner(tmp_path, models, chosen, typ)
    assert {(timing.net, timing.slew_ns, timing.edge) for timing in timings} == {
        (name, slew, edge) for name, slew in pairs for edge in timed.EDGES}
    assert _figure(timings, sample_nets, "path") == pytest.approx(12, rel=1e-9)


@pytest.mark.parametrize("order", [1, -1])
@pytest.mark.parametrize("worst_at", list(itertools.product(("metal2_2mm", "metal2_4mm"), (FASTER, SLOWER))))
def test_path_figure_is_the_worst_of_every_net_and_slew(sample_nets, order, worst_at):
    timings = []
    for index, (name, slew) in enumerate(itertools.product(("metal2_2mm", "metal2_4mm"), (FASTER, SLOWER))):
        error = -0.12 if (name, slew) == worst_at else 0.01 * (index + 1)
        timings.append(_timing(net=name, slew_ns=slew, sta_path=BASE.ngspice_path * (1 + error)))
    assert _figure(_both(timings[::order]), sample_nets, "path") == pytest.approx(12, rel=1e-9)


# --- Lumped load ------------------------------------------------------------

@pytest.mark.parametrize("errors", [(-0.12, 0.03), (0.03, -0.12)])
def test_lumped_figure_is_the_greatest_magnitude_of_either_sign(sample_nets, errors):
    timings = [_timing(net=name, sta_lumped=BASE.ngspice_lumped * (1 + error))
               for name, error in zip(("metal2_2mm", "metal2_4mm"), errors)]
    assert _figure(_both(timings), sample_nets, "lumped") == pytest.approx(12, rel=1e-9)


def test_lumped_errors_reach_the_figure(tmp_path, stand_in, models, sample_nets, typ):
    stand_in.lumped_errors = {("metal2_4mm", SLOWER): -0.08, ("metal2_2mm", FASTER): 0.05}
    timings = _time_corner(tmp_path, models, [sample_nets["metal2_2mm"], sample_nets["metal2_4mm"]], typ)
    assert _figure(timings, sample_nets, "lumped") == pytest.approx(8, rel=1e-9)


def test_lumped_load_is_the_wire_and_the_receiver_pin(tmp_path, stand_in, models, sample_nets, typ):
    chosen = [sample_nets["metal2_2mm"], sample_nets["topmetal2_5mm"]]
    timings = _time_corner(tmp_path, models, chosen, typ)
    wires = {net.name: sample.ladder(models, net, typ, SECTIONS).capacitance for net in chosen}
    runs = {(run, name, slew) for run, name, slew, _ in stand_in.loads}
    assert runs == {(run, net.name, slew) for run in ("ngspice", "opensta") for net in chosen
                    for slew in (FASTER, SLOWER)}
    for run, name, slew, load in stand_in.loads:
        assert (load - wires[name]) / FF == pytest.approx(PIN, rel=1e-6)

    # Each timing carries its net's load, which the report's Arnoldi drive reads
    assert len(timings) == 16
    for timing in timings:
        assert (timing.load - wires[timing.net]) / FF == pytest.approx(PIN, rel=1e-6)


def test_lumped_deck_carries_the_receiver_pin(tmp_path, monkeypatch, stand_in, models, sample_nets, typ):
    decks = []

    def run(deck_text, folder, name, timeout_s=ngspice.TIMEOUT, *, expected):
        decks.append(deck_text)
        return {"near_rise": 280 * PS, "near_fall": 240 * PS, "near_end_rise": typ.vdd, "near_end_fall": 0.0}

    monkeypatch.setattr(ladder, "lumped_delays", LUMPED_DELAYS)
    monkeypatch.setattr(ngspice, "run", run)
    net = sample_nets["metal2_2mm"]
    wire = sample.ladder(models, net, typ, SECTIONS)
    simulation = timed.simulate(models, net, typ, SLOWER, wire.capacitance, tmp_path)

    assert len(decks) == 1
    load = float(re.search(r"^Cload\s+near\s+0\s+(\S+)$", decks[0], re.M)[1])
    assert (load - wire.capacitance) / FF == pytest.approx(PIN, rel=1e-6)
    assert (simulation.load - wire.capacitance) / FF == pytest.approx(PIN, rel=1e-6)
    assert simulation.lumped == (280 * PS, 240 * PS)


# --- Messages ---------------------------------------------------------------

def test_warnings_of_both_opensta_runs_are_counted(tmp_path, stand_in, models, sample_nets, typ):
    counts = {}
    for net_count, lumped_count in ((0, 0), (1, 0), (0, 1), (1, 1)):
        stand_in.net_messages = (WARNING,) * net_count
        stand_in.lumped_messages = (WARNING,) * lumped_count
        timings = _time_corner(tmp_path / f"net{net_count}_lumped{lumped_count}", models,
                               [sample_nets["metal2_2mm"]], typ)
        counts[(net_count, lumped_count)] = _figure(timings, sample_nets, "messages")
    assert counts[(0, 0)] == 0
    assert counts[(1, 0)] >= 1
    assert counts[(0, 1)] == counts[(1, 0)]
    assert counts[(1, 1)] == counts[(1, 0)] + counts[(0, 1)]


# --- Stale SPEF -------------------------------------------------------------

@pytest.mark.parametrize("total, symbol", [("resistance", "R"), ("capacitance", "C")])
@pytest.mark.parametrize("factor, stale", [(1 + 1.1e-6, True), (1 - 1.1e-6, True),
                                           (1 + 0.9e-6, False), (1 - 0.9e-6, False)])
def test_spef_with_one_total_off_the_ladder(tmp_path, models, sample_nets, typ, total, symbol, factor, stale):
    wire = sample.ladder(models, sample_nets["metal2_2mm"], typ, SECTIONS)
    spef.write([dataclasses.replace(wire, **{total: getattr(wire, total) * factor})], tmp_path, ORIGIN)
    if stale:
        with pytest.raises(timed.TimedError, match=rf"total {symbol} .* of the layer model at typ; run ogwire write"):
            timed._spef(wire, tmp_path)
    else:
        assert timed._spef(wire, tmp_path) == spef.spef_path(tmp_path, wire)
