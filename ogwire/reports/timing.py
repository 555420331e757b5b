# ---------------------------------------------------------------------------
# ogwire/reports/timing.py
# Timed-net report: paths, net arcs, wire model, lumped load
# ---------------------------------------------------------------------------

from ogwire.reports import table
from ogwire.timing import timed

PS = 1e-12

WORST = (
    ("path error",       lambda timing: timing.path_error),
    ("wire-model delay", lambda timing: timing.wire_model_error),
    ("ladder change",    lambda timing: timing.convergence),
    ("net arc error",    lambda timing: timing.net_error),
    ("lumped cell",      lambda timing: timing.lumped_error),
    ("path less cell",   lambda timing: timing.path_error_less_cell),
)


def _where(timing):
    return f"{timing.net} {timing.slew_ns:g} ns {timing.edge}"


# --- Console ----------------------------------------------------------------

def corner_lines(corner, timings) -> str:
    lines = [f"{corner.name}: {len(timings)} paths"]
    for name, error in WORST:
        timing, value = timed.worst(timings, error)
        lines.append(f"  worst {name:<17} {100 * value:+8.3f}%  {_where(timing)}")
    return "\n".join(lines)


# --- Report -----------------------------------------------------------------

def paths_section(corner, timings):
    rows = [(timing.net, f"{timing.slew_ns:g}", timing.edge, str(timing.sections),
             f"{timing.ngspice_path / PS:.2f}", f"{timing.sta_path / PS:.2f}", f"{100 * timing.path_error:+.2f}",
             f"{timing.ngspice_net / PS:.2f}", f"{timing.sta_net / PS:.2f}", f"{100 * timing.net_error:+.2f}",
             f"{100 * timing.wire_model_error:+.3f}",
             f"{timing.ngspice_lumped / PS:.2f}", f"{timing.sta_lumped / PS:.2f}",
             f"{100 * timing.lumped_error:+.2f}", f"{100 * timing.path_error_less_cell:+.2f}")
            for timing in timings]
    header = ("Net", "Slew (ns)", "Edge", "Sections", "ngspice path (ps)", "OpenSTA path (ps)", "Path error %",
              "ngspice net (ps)", "OpenSTA net (ps)", "Net error %", "Wire model %", "ngspice lumped (ps)",
              "OpenSTA lumped (ps)", "Lumped error %", "Path less cell %")
    text = (f"The paths at the {corner.name} corner ({corner.mos}, {corner.vdd:g} V, {corner.temperature:g} °C) "
            "are listed below.\n\n")
    return text + table(header, rows) + "\n"


def worst_section(corners, timings):
    rows = []
    for corner in corners:
        for name, error in WORST:
            timing, value = timed.worst(timings[corner.name], error)
            rows.append((corner.name, name, f"{100 * value:+.3f}", _where(timing)))
    text = "The worst of each figure at each corner, with the path that gave it, is listed below.\n\n"
    return text + table(("Corner", "Figure", "Worst %", "Path"), rows) + "\n"


def format_report(header, written, left, corners, timings, seconds, total_seconds):
    sections = [
        header, "",
        "## 1. Method", "",
        "Each net's driver cell is driven by a linear ramp whose 20% to 80% time is a slew index of the "
        "corner's shipped Liberty, and drives the net's ladder into its receiver cell in ngspice. The ladder "
        "starts at 20 π sections and doubles until both edges' far-end delays move less than 0.2%. The path "
        "delay runs from input 50% to the receiver pin's 50%, and the net delay from the driver output's 50% "
        "to the receiver pin's 50%, by input edge. OpenSTA reads the corner's Liberty, the two-cell netlist "
        "and the net's SPEF of that corner, and times the path with the Arnoldi delay calculator "
        "(sta/time_net.tcl).", "",
        "The wire-model figure compares the ngspice path with the model ladder against the same path with "
        f"the solver's capacitance, over the greater of that delay and {timed.WIRE_FLOOR / PS:g} ps. The "
        "lumped figure drives one capacitor equal to the net's total C plus the receiver's pin capacitance, "
        "in ngspice and in OpenSTA (sta/time_lumped.tcl), with no wire resistance.", "",
        "Nets timed: " + ", ".join(net.name for net in written) + "."
        + ("" if not left else " Left out, on a layer that is not written: "
           + ", ".join(f"{net.name} ({net.layer})" for net in left) + "."), "",
        "## 2. Worst figures", "", worst_section(corners, timings),
    ]
    for number, corner in enumerate(corners, 3):
        sections += [f"## {number}. Corner {corner.name}", "", paths_section(corner, timings[corner.name])]
    rows = [(corner.name, f"{seconds[corner.name]:.1f}") for corner in corners]
    sections += [f"## {len(corners) + 3}. Run time", "",
                 f"The whole command took {total_seconds:.1f} s. Each corner's runs took the time below.", "",
                 table(("Corner", "Seconds"), rows), ""]
    return "\n".join(sections)
