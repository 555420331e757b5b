# ---------------------------------------------------------------------------
# ogwire/reports/timing.py
# Timed-net report: paths, net arcs, wire model, lumped load
# ---------------------------------------------------------------------------

from ogwire import nets
from ogwire.reports import table
from ogwire.timing import arnoldi, follower, index_points, opensta, timed

PS = 1e-12
PF = 1e-12

# Figures of ngspice alone, the same for every delay calculator
NGSPICE_WORST = (
    ("wire-model delay", lambda timing: timing.wire_model_error),
    ("ladder change",    lambda timing: timing.convergence),
)

# Figures of OpenSTA, one per delay calculator
STA_TITLES = {
    "path_error":     "path error",
    "net_arc_error":  "net arc error",
    "lumped_error":   "lumped cell",
    "path_less_cell": "path less cell",
}
STA_WORST = tuple((STA_TITLES[figure], error) for figure, error in timed.STA_FIGURES.items())

TITLES = {"dmp_ceff_elmore": "default (dmp_ceff_elmore)", "arnoldi": "Arnoldi"}
SHORT  = {"dmp_ceff_elmore": "default",                   "arnoldi": "Arnoldi"}


def _where(timing):
    return f"{timing.net} {timing.slew_ns:g} ns {timing.edge}"


def _of(timings, calculator):
    return [timing for timing in timings if timing.calculator == calculator]


def _drive(corner, driver, timing):
    """(rslew/rdelay, branch) of Arnoldi's driver model on a timing's arc, at its slew and lumped load."""
    if timing.load is None:
        raise timed.TimedError(f"{_where(timing)} at {corner.name}: no load recorded, so Arnoldi's driver model "
                               "cannot be computed")
    drive = arnoldi.arc_drive(corner, driver, timing.edge, timing.slew_ns, timing.load)
    return f"{drive.ratio:.4f}", drive.branch


def _paths(timings):
    """(net, slew, edge) to {calculator: timing}, in the order first seen."""
    paths = {}
    for timing in timings:
        paths.setdefault((timing.net, timing.slew_ns, timing.edge), {})[timing.calculator] = timing
    for key, by_calculator in paths.items():
        if sorted(by_calculator) != sorted(opensta.CALCULATORS):
            raise timed.TimedError(f"{' '.join(map(str, key))}: timed by {', '.join(by_calculator)}, not by "
                                   f"each of {', '.join(opensta.CALCULATORS)}")
    return paths


# --- Console ----------------------------------------------------------------

def corner_lines(corner, driver, timings) -> str:
    lines = [f"{corner.name}: {driver}, {len(_paths(timings))} paths"]
    for name, error in NGSPICE_WORST:
        timing, value = timed.worst(timings, error)
        lines.append(f"  worst {name:<17} {'':<16} {100 * value:+8.3f}%  {_where(timing)}")
    for calculator in opensta.CALCULATORS:
        for name, error in STA_WORST:
            timing, value = timed.worst(_of(timings, calculator), error)
            lines.append(f"  worst {name:<17} {calculator:<16} {100 * value:+8.3f}%  {_where(timing)}")
    return "\n".join(lines)


def index_line(corner, points) -> str:
    point = index_points.worst(points)
    return (f"{corner.name}: {point.cell} at {len(points)} grid points of its Liberty, worst "
            f"{100 * point.error:+.3f}% at {point.slew_ns:g} ns, {point.load / PF:g} pF, {point.edge}")


# --- Report -----------------------------------------------------------------

def paths_section(corner, timings, driver):
    first, second = opensta.CALCULATORS
    paths = _paths(timings)
    path_rows, arc_rows = [], []
    for by_calculator in paths.values():
        one, two = by_calculator[first], by_calculator[second]
        path_rows.append((
            one.net, f"{one.slew_ns:g}", one.edge, str(one.sections), f"{one.ngspice_path / PS:.2f}",
            f"{one.sta_path / PS:.2f}", f"{100 * one.path_error:+.2f}", f"{100 * one.path_error_less_cell:+.2f}",
            f"{two.sta_path / PS:.2f}", f"{100 * two.path_error:+.2f}", f"{100 * two.path_error_less_cell:+.2f}",
            *_drive(corner, driver, two), f"{100 * one.wire_model_error:+.3f}"))
        arc_rows.append((
            one.net, f"{one.slew_ns:g}", one.edge, f"{one.ngspice_net / PS:.2f}",
            f"{one.sta_net / PS:.2f}", f"{100 * one.net_error:+.2f}",
            f"{two.sta_net / PS:.2f}", f"{100 * two.net_error:+.2f}",
            f"{one.ngspice_lumped / PS:.2f}", f"{one.sta_lumped / PS:.2f}", f"{100 * one.lumped_error:+.2f}",
            f"{two.sta_lumped / PS:.2f}", f"{100 * two.lumped_error:+.2f}"))
    path_header = ("Net", "Slew (ns)", "Edge", "Sections", "ngspice path (ps)",
                   *(f"{SHORT[name]} {column}" for name in (first, second)
                     for column in ("path (ps)", "path error %", "path less cell %")),
                   f"{SHORT[second]} rslew/rdelay", f"{SHORT[second]} branch", "Wire model %")
    arc_header = ("Net", "Slew (ns)", "Edge", "ngspice net (ps)",
                  *(f"{SHORT[name]} {column}" for name in (first, second) for column in ("net (ps)", "net error %")),
                  "ngspice lumped (ps)",
                  *(f"{SHORT[name]} {column}" for name in (first, second)
                    for column in ("lumped (ps)", "lumped error %")))
    where = f"the {corner.name} corner ({corner.mos}, {corner.vdd:g} V, {corner.temperature:g} °C)"
    return (f"The paths at {where} are listed below, OpenSTA's by the default calculator and by Arnoldi, with "
            "the ratio and branch of Arnoldi's driver model on each.\n\n"
            + table(path_header, path_rows) + "\n\n"
            + f"The net arcs and the lumped loads at {where} are listed below.\n\n"
            + table(arc_header, arc_rows) + "\n")


def worst_section(corners, timings, driver):
    second = opensta.CALCULATORS[1]
    ngspice_rows, sta_rows = [], []
    for corner in corners:
        for name, error in NGSPICE_WORST:
            timing, value = timed.worst(timings[corner.name], error)
            ngspice_rows.append((corner.name, name, f"{100 * value:+.3f}", _where(timing)))
        for name, error in STA_WORST:
            row, chosen = [corner.name, name], {}
            for calculator in opensta.CALCULATORS:
                chosen[calculator], value = timed.worst(_of(timings[corner.name], calculator), error)
                row += [f"{100 * value:+.3f}", _where(chosen[calculator])]
            row += ["–", "–"] if name == STA_TITLES["lumped_error"] else _drive(corner, driver, chosen[second])
            sta_rows.append(row)
    sta_header = ("Corner", "Figure", *(f"{TITLES[name]} {column}" for name in opensta.CALCULATORS
                                        for column in ("worst %", "path")),
                  f"{TITLES[second]} rslew/rdelay", f"{TITLES[second]} branch")
    return ("The worst of each ngspice figure at each corner, with the path that gave it, is listed below.\n\n"
            + table(("Corner", "Figure", "Worst %", "Path"), ngspice_rows) + "\n\n"
            + "The worst of each OpenSTA figure at each corner is listed below, by each delay calculator side "
            "by side, with the ratio and branch of Arnoldi's driver model on the path that gave Arnoldi's worst. "
            "The lumped load carries no wire, so Arnoldi times it as a plain capacitor and takes no driver "
            "model there.\n\n" + table(sta_header, sta_rows) + "\n")


def nets_section(written, corners, timings):
    first, second = opensta.CALCULATORS
    rows = []
    for net in written:
        for corner in corners:
            ours = [timing for timing in timings[corner.name] if timing.net == net.name]
            if not ours:
                raise timed.TimedError(f"net {net.name} at {corner.name}: no timing")
            row = [net.name, net.layer, corner.name]
            for name in ("path_error", "path_less_cell"):
                chosen = {}
                for calculator in (first, second):
                    chosen[calculator], value = timed.worst(_of(ours, calculator), timed.STA_FIGURES[name])
                    row.append(f"{100 * value:+.2f}")
                row += _drive(corner, net.driver, chosen[second])
            row.append(f"{100 * timed.worst(ours, dict(NGSPICE_WORST)['wire-model delay'])[1]:+.3f}")
            rows.append(row)
    header = ("Net", "Layer", "Corner",
              *(column for title in ("path error", "path less cell")
                for column in (*(f"{SHORT[calculator]} {title} %" for calculator in (first, second)),
                               f"{SHORT[second]} {title} rslew/rdelay", f"{SHORT[second]} {title} branch")),
              "Wire model %")
    return ("The worst of each net at each corner, over both slews and both edges, is listed below by each "
            "delay calculator, with the ratio and branch of Arnoldi's driver model on the path that gave "
            "Arnoldi's worst.\n\n" + table(header, rows) + "\n")


def index_section(corners, points):
    rows = [(corner.name, f"{point.slew_ns:g}", f"{point.load / PF:g}", point.edge, f"{point.table / PS:.2f}",
             f"{point.ngspice / PS:.2f}", f"{100 * point.error:+.2f}")
            for corner in corners for point in points[corner.name]]
    cells = sorted({point.cell for corner in corners for point in points[corner.name]})
    text = (f"The shipped Liberty's delay of the cell that times {', '.join(cells)}, at its own grid points with "
            "no interpolation, is listed below against ngspice on the driver's netlist, the driver alone into a "
            "capacitor equal to the index load.\n\n")
    header = ("Corner", "Slew (ns)", "Load (pF)", "Output edge", "Liberty (ps)", "ngspice (ps)", "Error %")
    return text + table(header, rows) + "\n"


def _worst_paths(chosen, error):
    """The worst timing of chosen by error, its value, and the paths that share that value."""
    timing, value = timed.worst(chosen, error)
    tied = [other for other in chosen if abs(error(other)) == abs(value)]
    if len(tied) == 1:
        return timing, value, _where(timing)
    if len(tied) == len(chosen):
        return timing, value, f"all {len(chosen)} paths, first {_where(timing)}"
    return timing, value, "; ".join(_where(other) for other in tied)


def kit_cell_section(corners, timings):
    rows = []
    for corner in corners:
        ours = _of(timings[corner.name], opensta.CALCULATORS[0])
        for edge in timed.EDGES:
            chosen = [timing for timing in ours if timing.edge == edge]
            timing, value, where = _worst_paths(chosen, lambda t: t.kit_cell_error)
            rows.append((corner.name, edge, f"{timing.ngspice_path / PS:.2f}", f"{timing.kit_path / PS:.2f}",
                         f"{100 * value:+.3f}", where))
    header = ("Corner", "Output edge", "Own cell path (ps)", "Kit cell path (ps)", "Worst %", "Path")
    return ("The driver of our own and the kit's netlist of the Liberty cell that times it drive the same "
            "ladder from the same input at each corner. The worst difference of the path delay over the nets "
            "and slews is listed below for each output edge, with the path that gave it. Where several paths "
            "give the same difference, the row names them all, and its delays are those of the first.\n\n"
            + table(header, rows) + "\n")


def driver_sections(number, driver, written, corners, timings, points):
    """The report's sections for one driver cell, numbered under number."""
    ours = [net for net in written if net.driver.cell == driver]
    cell = ours[0].driver
    held = any(timing.kit_path is not None for corner in corners for timing in timings[corner.name])
    parts = [("Worst figures", worst_section(corners, timings, cell)),
             ("Worst by net", nets_section(ours, corners, timings))]
    if held:
        parts.append(("Against the kit cell", kit_cell_section(corners, timings)))
    parts += [(f"Corner {corner.name}", paths_section(corner, timings[corner.name], cell)) for corner in corners]
    parts.append(("Liberty at its grid points", index_section(corners, points)))
    timed_as = "" if cell.timed_as == cell.cell else f", timed by OpenSTA as {cell.timed_as}"
    lines = [f"## {number}. Driver {driver}", "",
             f"Driver {driver} (pins {cell.input} to {cell.output}{timed_as}) drives "
             + ", ".join(net.name for net in ours) + ".", ""]
    for index, (title, text) in enumerate(parts, 1):
        lines += [f"### {number}.{index} {title}", "", text]
    return lines


# --- Emitter follower -------------------------------------------------------

MA = 1e-3
FF = 1e-15


def follower_line(corner, result, settings) -> str:
    """One console line of the follower's worst figures at a corner."""
    values = follower.figures(result, settings)
    hand = ("no hand calculation" if result.hand is None else
            f"hand rise {100 * result.hand.rise_error:+.2f}%, fall {100 * result.hand.fall_error:+.2f}%")
    return (f"{corner.name}: {result.stage.name}, {values['paths']} paths, worst wire model "
            f"{values['wire_model_worst_pct']:.3f}%, peak IC {values['ic_peak_per_emitter_worst_ma']:.3f} mA per "
            f"emitter, peak VCE {values['vce_peak_worst_v']:.4f} V, ringing {values['ringing_worst_pct']:.3f}%, "
            f"{hand}")


def _follower_bias(corners, settings, results, limits):
    rows = []
    for corner in corners:
        result = results[corner.name]
        point, stage = result.bias, result.stage
        rows.append((corner.name, corner.hbt, f"{corner.vdd:g}", f"{settings.rail:g}", str(stage.emitters),
                     f"{stage.tail / MA:g}", f"{point.out_low:.4f}", f"{corner.vdd - point.out_low:.4f}",
                     f"{point.gm * 1e3:.2f}", f"{point.beta:.0f}", f"{point.base_resistance:.2f}",
                     f"{point.output_resistance:.2f}", f"{point.input_capacitance / FF:.3f}"))
    header = ("Corner", "HBT section", "Supply (V)", "Rail (V)", "Emitters", "Tail (mA)", "Output low (V)",
              "VCE at rest (V)", "gm (mS)", "β", "rb (Ω)", "Output resistance (Ω)", "Like-stage input (fF)")
    return (f"{settings.cell} is the kit's npn13G2 with its collector on the supply and an ideal tail current to "
            f"a rail of {settings.rail:g} V, which also takes the substrate terminal. Its input swings from the "
            f"supply down by {settings.swing:g} V. Each ladder ends in a capacitor equal to the input of a like "
            "stage, taken from its admittance at mid swing at "
            f"{settings.frequency / 1e9:g} GHz with its emitter on its tail alone. The operating point of a like "
            "stage with its input low is listed below at each corner. The output resistance is 1/gm plus the base "
            "resistance rb = rbx + rbi of the corner's model card over β + 1. The limits of the SG13G2 Process "
            f"Specification, section 3.1, for an emitter of {limits['emitter_um'][0]:g} × "
            f"{limits['emitter_um'][1]:g} µm² are NPN13G2_BVCEO of at least {limits['bvceo']:g} V and "
            f"NPN13G2_ICMAX of {limits['icmax'] / MA:g} mA.\n\n" + table(header, rows) + "\n")


def _follower_worst(corners, results, limits):
    rows = []
    for corner in corners:
        result = results[corner.name]
        chosen, emitters = list(result.timings), result.stage.emitters
        for name, figure, text in (
                ("wire-model delay", lambda t: t.wire_model_error, lambda v: f"{100 * v:+.3f}%"),
                ("ladder change", lambda t: t.convergence, lambda v: f"{100 * v:.3f}%"),
                ("peak collector current", lambda t: t.ic_peak,
                 lambda v: f"{v / MA:.3f} mA, {v / MA / emitters:.3f} mA per emitter "
                           f"(at most {limits['icmax'] / MA:g})"),
                ("peak collector-emitter voltage", lambda t: t.vce_peak,
                 lambda v: f"{v:.4f} V (at most {limits['bvceo']:g})"),
                ("ringing", lambda t: t.ringing, lambda v: f"{100 * v:.3f}% of the swing")):
            timing, value = follower.worst(chosen, figure)
            where = (_where(timing) if name in ("wire-model delay", "ladder change")
                     else f"{timing.net} {timing.slew_ns:g} ns")
            rows.append((corner.name, name, text(value), where))
    return ("The worst of each figure at each corner is listed below with the path that gave it. A peak or a "
            "ringing belongs to a run of both edges.\n\n"
            + table(("Corner", "Figure", "Worst", "Path"), rows) + "\n")


def _follower_paths(corner, result):
    rows = [(timing.net, f"{timing.slew_ns:g}", timing.edge, str(timing.sections), f"{timing.path / PS:.2f}",
             f"{timing.near / PS:.2f}", f"{timing.solver_path / PS:.2f}", f"{100 * timing.wire_model_error:+.3f}",
             f"{timing.ic_peak / MA:.3f}", f"{timing.vce_peak:.4f}", f"{100 * timing.ringing:.3f}")
            for timing in result.timings]
    header = ("Net", "Slew (ns)", "Edge", "Sections", "ngspice path (ps)", "Driver output (ps)",
              "Solver path (ps)", "Wire model %", "Peak IC (mA)", "Peak VCE (V)", "Ringing %")
    where = f"the {corner.name} corner ({corner.hbt}, {corner.vdd:g} V, {corner.temperature:g} °C)"
    return (f"The paths at {where} are listed below. The follower does not invert, so each edge is the input's "
            "and the output's.\n\n" + table(header, rows) + "\n")


def _follower_hand(corners, settings, results):
    rows = []
    for corner in corners:
        point = results[corner.name].hand
        rows.append((corner.name, f"{point.output_resistance:.2f}", f"{point.capacitance / FF:.2f}",
                     f"{point.wire / PS:.3f}", f"{point.rise / PS:.2f}", f"{point.simulated_rise / PS:.2f}",
                     f"{100 * point.rise_error:+.2f}", f"{point.fall / PS:.2f}", f"{point.simulated_fall / PS:.2f}",
                     f"{100 * point.fall_error:+.2f}"))
    header = ("Corner", "Output resistance (Ω)", "Total C (fF)", "Wire Elmore (ps)", "Rise by hand (ps)",
              "Rise ngspice (ps)", "Rise difference %", "Fall by hand (ps)", "Fall ngspice (ps)",
              "Fall difference %")
    ramp = settings.hand_slew / follower.ladder.RAMP_FRACTION
    return (f"Both edges of {settings.hand_net} at {settings.hand_slew:g} ns were calculated by hand "
            "(ogwire/timing/follower.py, hand). The rising edge is one pole, the output resistance times the total "
            f"C, driven by the input ramp of {ramp * 1e3:.1f} ps from 0% to 100%. The falling edge is the tail "
            "current discharging the total C by half the swing from the ramp's start, less half the ramp. The "
            "wire's Elmore delay R (C/2 + Cload) adds to each. They are listed below against the ngspice path "
            "with the model ladder.\n\n" + table(header, rows) + "\n")


def _follower_sizing(corners, settings, sizing, limits):
    rows = []
    for corner in corners:
        for emitters, peak in sizing[corner.name]:
            per_emitter = peak / emitters
            rows.append((corner.name, str(emitters), f"{peak / MA:.3f}", f"{per_emitter / MA:.3f}",
                         "yes" if per_emitter <= limits["icmax"] else "no"))
    header = ("Corner", "Emitters", "Peak IC (mA)", "Per emitter (mA)", f"Within {limits['icmax'] / MA:g} mA")
    return (f"The emitter count was chosen on the fastest edge, {settings.hand_net} at {settings.hand_slew:g} ns, "
            "where the load takes the most current. Each count below drives a like stage of its own size, at the "
            "section count of that path.\n\n" + table(header, rows) + "\n")


def follower_sections(number, corners, settings, results, sizing, limits):
    """The report's sections for the emitter follower, numbered under number."""
    parts = [("Operating point", _follower_bias(corners, settings, results, limits)),
             ("Worst figures", _follower_worst(corners, results, limits)),
             ("Hand calculation", _follower_hand(corners, settings, results)),
             ("Emitter count", _follower_sizing(corners, settings, sizing, limits))]
    parts += [(f"Corner {corner.name}", _follower_paths(corner, results[corner.name])) for corner in corners]
    lines = [f"## {number}. Driver {settings.cell}", "",
             f"Driver {settings.cell} drives {', '.join(settings.nets)} at "
             f"{' ns and '.join(f'{slew:g}' for slew in settings.slews_ns)} ns. "
             "It has no timing view, so ngspice alone times it, and the wire-model figure ties each wire to a "
             "delay.", ""]
    for index, (title, text) in enumerate(parts, 1):
        lines += [f"### {number}.{index} {title}", "", text]
    return lines


def format_report(header, written, left, corners, timings, points, seconds, total_seconds, follower_part=None):
    """timings, points and seconds are keyed by driver cell, then by corner name. follower_part is
    (settings, results, sizing, limits), results and sizing keyed by corner name, with the follower's
    seconds in seconds under its cell."""
    sections = [
        header, "",
        "## 1. Method", "",
        "Each net's driver cell is driven by a linear ramp whose 20% to 80% time is a slew index of the "
        "corner's shipped Liberty, and drives the net's ladder into its receiver cell in ngspice. The ladder "
        "starts at 20 π sections and doubles until both edges' far-end delays move less than 0.2%. The path "
        "delay runs from input 50% to the receiver pin's 50%, and the net delay from the driver output's 50% "
        "to the receiver pin's 50%. Each is listed by its edge at the driver output, which is the input's "
        "edge for a buffer and the other one for an inverter. OpenSTA reads the corner's Liberty, the "
        "two-cell netlist and the net's SPEF of that corner for that driver, and times each path twice "
        "(sta/time_net.tcl), with its default delay calculator, dmp_ceff_elmore, which the flow uses, and "
        "with Arnoldi.", "",
        "The wire-model figure compares the ngspice path with the model ladder against the same path with "
        f"the solver's capacitance, over the greater of that delay and {timed.WIRE_FLOOR / PS:g} ps. The "
        "lumped figure drives one capacitor equal to the net's total C plus the receiver's pin capacitance, "
        "in ngspice and in OpenSTA (sta/time_lumped.tcl), with no wire resistance. The path less cell "
        "figure takes OpenSTA's lumped cell error, by the same calculator, out of its path. The grid-point "
        "figure drives the same cell into each index load of its Liberty at the two slews, and sets the "
        "table's own entry beside ngspice. A driver of our own also drives each model ladder with the "
        "kit's netlist of its Liberty cell in its place.", "",
        "Beside each Arnoldi path stands the driver model that Arnoldi takes for the driver's Liberty arc, "
        "computed from the corner's tables at the path's slew and lumped load (ogwire/timing/arnoldi.py). The "
        "delay resistance rdelay is the slope of the delay table from half that load to the whole, and the "
        "slew resistance rslew is the slew table at the whole load over ln 4 times the load. Where rslew is "
        "below rdelay, Arnoldi drives the net through rslew and takes the whole load as Ceff with no "
        "iteration (branch fallback). Otherwise it drives through rdelay and iterates Ceff (branch ceff).", "",
        "Nets timed with the CMOS drivers: " + (", ".join(net.name for net in nets.wires(written)) or "none") + "."
        + ("" if not left else " Left out, on a layer that is not written: "
           + ", ".join(f"{net.name} ({net.layer})" for net in nets.wires(left)) + "."), "",
    ]
    if follower_part is not None:
        sections += ["The emitter follower has no timing view. It is timed in ngspice alone, against the ladder "
                     "built from the solver's capacitance and against a hand calculation, in its own section.", ""]
    number = 2
    for driver in timings:
        sections += driver_sections(number, driver, written, corners, timings[driver], points[driver])
        number += 1
    if follower_part is not None:
        sections += follower_sections(number, corners, *follower_part)
        number += 1
    rows = [(corner.name, driver, f"{seconds[driver][corner.name]:.1f}") for corner in corners
            for driver in seconds]
    sections += [f"## {number}. Run time", "",
                 f"The whole command took {total_seconds:.1f} s. Each driver's runs at each corner took the "
                 "time below.", "",
                 table(("Corner", "Driver", "Seconds"), rows), ""]
    return "\n".join(sections)
