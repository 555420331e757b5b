# ---------------------------------------------------------------------------
# ogwire/reports/spef.py
# Sample-net report: ladder sections, SPEF totals, OpenSTA output
# ---------------------------------------------------------------------------

from ogwire import nets
from ogwire.reports import table
from ogwire.units import UM

FF = 1e-15


# --- Sections ---------------------------------------------------------------

def sections_section(convergences, slew_ns, corner):
    rows = []
    for result in convergences:
        for step in result.steps:
            changes = ("", "") if step.change_rise is None else (f"{100 * step.change_rise:.3f}",
                                                                 f"{100 * step.change_fall:.3f}")
            rows.append((result.net, str(step.sections), f"{step.far_rise * 1e12:.2f}",
                         f"{step.far_fall * 1e12:.2f}", *changes,
                         "yes" if step.sections == result.sections else "no"))
    text = (f"Each net's ladder was simulated in ngspice at the {corner.name} corner, driven by its driver cell "
            f"from a ramp of {slew_ns:g} ns (20% to 80%) into its receiver cell, first with 20 sections and then "
            "with twice as many until both edges' far-end delays moved less than 0.2%. The delay runs from "
            "input 50% to far end 50%, by input edge.\n\n")
    return text + table(("Net", "Sections", "Far rise (ps)", "Far fall (ps)", "Rise change %", "Fall change %",
                         "Reached"), rows) + "\n"


# --- Totals -----------------------------------------------------------------

def totals_section(readbacks, solved):
    rows = []
    for item in readbacks:
        ladder = item.ladder
        expected = solved[ladder.net.name].c * ladder.net.length
        rows.append((ladder.net.name, ladder.net.driver.cell, ladder.corner.name, str(ladder.sections),
                     f"{ladder.resistance:.4f}", f"{item.spef.resistance:.4f}", f"{item.sta.resistance:.4f}",
                     f"{item.spef.capacitance / FF:.3f}", f"{item.sta.wire_capacitance / FF:.3f}",
                     f"{expected / FF:.3f}", f"{100 * (item.sta.wire_capacitance / expected - 1):+.3f}",
                     str(len(item.sta.messages))))
    text = ("Ladder R is the total R of the ladder that wrote the file, the layer model's sheet resistance at the "
            "corner's temperature over W + dW times the length. Each file was read back twice, by ogwire's own "
            "SPEF reader, whose R is the sum of the file's `*RES` entries, and by OpenSTA with the corner's Liberty "
            "and the two-cell netlist. OpenSTA's R is the one that its Elmore delay from driver to receiver "
            "implies, R (C/2 + Cpin), which holds for any number of equal sections. The solver's C is its "
            "capacitance per length for the net's cross-section, on three meshes, times the length. The error is "
            "OpenSTA's wire C against it.\n\n")
    header = ("Net", "Driver", "Corner", "Sections", "Ladder R (Ω)", "SPEF R (Ω)", "OpenSTA R (Ω)",
              "SPEF C (fF)", "OpenSTA C (fF)", "Solver C (fF)", "C error %", "OpenSTA messages")
    return text + table(header, rows) + "\n"


def _driver(cell):
    timed_as = "" if cell.timed_as == cell.cell else f" (timed as {cell.timed_as})"
    return f"{cell.cell}/{cell.output}{timed_as}"


def nets_section(written, left, models):
    rows = [(net.name, net.layer, f"{net.width / UM:g}", f"{(net.width + models[net.layer].width_delta) / UM:g}",
             f"{net.length / UM:g}", _driver(net.driver),
             f"{net.receiver.cell}/{net.receiver.input}") for net in written]
    text = "The sample nets are those of `decks/nets.toml`.\n\n"
    header = ("Net", "Layer", "Drawn width (µm)", "W + dW (µm)", "Length (µm)", "Driver", "Receiver")
    text += table(header, rows) + "\n"
    if left:
        text += ("\nLeft out, on a layer that is not written: "
                 + ", ".join(f"{net.name} ({net.layer})" for net in nets.wires(left)) + ".\n")
    return text


# --- Report -----------------------------------------------------------------

def format_report(header, written, left, models, convergences, slew_ns, corner, readbacks, solved, log_item,
                  seconds):
    log = log_item.sta.log.read_text(encoding="utf-8").rstrip("\n")
    return "\n".join([
        header, "",
        "## 1. Nets", "", nets_section(written, left, models),
        "## 2. Ladder sections", "", sections_section(convergences, slew_ns, corner),
        "## 3. Total R and C", "", totals_section(readbacks, solved),
        "## 4. OpenSTA output", "",
        f"OpenSTA's output for {log_item.ladder.net.name} at the {log_item.ladder.corner.name} corner, as "
        "`sta/read_spef.tcl` prints it, is below.", "",
        "```", log, "```", "",
        "## 5. Run", "",
        f"The sample-net part of the run (section counts, SPEF files, readback and solves) took {seconds:.1f} s.",
        "",
    ])
