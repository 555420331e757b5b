# ---------------------------------------------------------------------------
# ogwire/kit/resolution.py
# Stack heights from the ITF and section 2.16 readings
# ---------------------------------------------------------------------------

import math
import re
from dataclasses import dataclass

from ogwire.kit.itf import cite, conductors
from ogwire.kit import StackError
from ogwire.kit.process_spec import spec_row

QUESTIONS   = ("ground_plane", "tild1", "topmetal2_cover")
READINGS    = ("process_spec", "itf")
RULE        = "process_spec"
AGREEMENT   = 0.02                    # fraction; a larger difference is a question
STI         = "TSTI"
PASSIVATION = ("TPASS1", "TPASS2")


# --- Layout -----------------------------------------------------------------

def spec_suffix(layer):
    """Name of a metal in the specification's parameters: Metal1 -> MET1, TopMetal2 -> TM2."""
    for pattern, replacement in ((r"^Metal(\d+)$", r"MET\1"), (r"^TopMetal(\d+)$", r"TM\1")):
        if re.match(pattern, layer):
            return re.sub(pattern, replacement, layer)
    return layer.upper()


class Layout:
    """The ITF's records as a stack: dielectrics bottom to top, conductors on them."""

    def __init__(self, records, itf_name):
        self.name = itf_name
        self.dielectrics = [r for r in reversed(records) if r.kind == "DIELECTRIC"]
        self.wires = {}                       # name -> (record, base dielectric record)
        listed = [r for r in reversed(records) if r.kind in ("DIELECTRIC", "CONDUCTOR")]
        for position, record in enumerate(listed):
            if record.kind != "CONDUCTOR":
                continue
            if record.name in self.wires:
                raise StackError(f"{itf_name}:{record.line_number}: conductor {record.name} listed twice")
            below = listed[position - 1] if position else None
            if below is None or below.kind != "DIELECTRIC":
                raise StackError(f"{itf_name}:{record.line_number}: conductor {record.name} "
                                 "does not sit on a dielectric")
            self.wires[record.name] = (record, below)

        diffusion = [name for name, (r, _) in self.wires.items() if r.params.get("LAYER_TYPE") == "DIFFUSION"]
        if len(diffusion) != 1:
            raise StackError(f"{itf_name}: expected one DIFFUSION conductor, found {diffusion}")
        self.diffusion = diffusion[0]
        self.routing = conductors(records)
        if not self.routing:
            raise StackError(f"{itf_name}: no routing conductors")
        for layer in self.routing:
            for key in ("WMIN", "SMIN"):
                if key not in self.wires[layer][0].params:
                    record = self.wires[layer][0]
                    raise StackError(f"{itf_name}:{record.line_number}: {layer} has no {key}")

    def cite(self, record):
        return cite(record, self.name)

    def position(self, record):
        return next(i for i, r in enumerate(self.dielectrics) if r is record)

    def silicon(self, ground_plane):
        """Dielectric records taken as silicon under the chosen ground plane."""
        if ground_plane == "itf":
            return []
        base = self.wires[self.diffusion][1]
        return self.dielectrics[:self.position(base) + 1]

    def embedding(self, layer):
        """The dielectric record listed directly above a conductor."""
        base = self.wires[layer][1]
        above = self.position(base) + 1
        if above >= len(self.dielectrics):
            raise StackError(f"{self.name}: nothing above conductor {layer}")
        return self.dielectrics[above]

    def wrap(self, layer, thickness):
        """Dielectric records a conductor reaches into, from its base up."""
        reached, total = [], 0.0
        for record in self.dielectrics[self.position(self.wires[layer][1]) + 1:]:
            reached.append(record)
            total += thickness[record.index]
            if total >= thickness[layer] - 1e-9:
                return reached
        raise StackError(f"{self.name}: conductor {layer} reaches above the topmost record")


class Geometry:
    """Heights (µm) of one set of record and conductor thicknesses."""

    def __init__(self, layout, thickness, silicon):
        self.layout = layout
        self.thickness = thickness                       # record index or conductor name -> µm
        self.gone = {r.index for r in silicon}
        self.top = {}
        self.summed = {}                                 # record index -> records summed to its top
        z, summed = 0.0, []
        for record in layout.dielectrics:
            if record.index in self.gone:
                self.top[record.index] = 0.0
                self.summed[record.index] = []
                continue
            z += thickness[record.index]
            summed = summed + [record]
            self.top[record.index] = z
            self.summed[record.index] = summed

    def bottom_of(self, layer):
        return self.top[self.layout.wires[layer][1].index]

    def top_of(self, layer):
        return self.bottom_of(layer) + self.thickness[layer]


@dataclass
class Slot:
    """One process specification value and the ITF quantity it sets."""
    parameter:   str
    kind:        str                 # conductor, record, between, over
    target:      object              # record or conductor name that the value sets
    measure:     str
    layers:      tuple               # conductors named (lower, upper) or (layer,)
    affects:     str                 # routing conductor whose line moves most
    spec:        float = math.nan    # µm
    itf:         float = math.nan    # µm
    itf_source:  str = ""
    question:    str = ""
    section:     str = "2.16"
    spec_source: str = ""

    def value(self, geometry):
        layout = geometry.layout
        if self.kind == "conductor":
            return geometry.thickness[self.target]
        if self.kind == "record":
            return geometry.thickness[self.target.index]
        if self.kind == "between":
            lower, upper = self.layers
            return geometry.bottom_of(upper) - geometry.top_of(lower)
        layer = self.layers[0]
        reached = layout.wrap(layer, geometry.thickness)
        return geometry.top[reached[-1].index] - geometry.top_of(layer)


def section_216_slots(layout, spec):
    """Every section 2.16 value that has an ITF counterpart."""
    title = spec["title"]
    slots = []

    # Conductor thicknesses
    for layer, (record, _) in layout.wires.items():
        parameter = "T" + spec_suffix(layer)
        if parameter not in spec["2.16"]:
            if layer in layout.routing:
                raise StackError(f"{spec['path']}: section 2.16 has no {parameter} for {layer}")
            continue
        slots.append(Slot(parameter, "conductor", layer, f"{layer} thickness", (layer,),
                           layer if layer in layout.routing else layout.routing[0]))

    # Isolator thicknesses between two conductors
    spans = {}
    for parameter, row in spec["2.16"].items():
        if "between" not in row:
            continue
        names = row["between"]
        if not all(name in layout.wires for name in names):
            raise StackError(f"{spec['path']}: section 2.16 {parameter} is between {names[0]} and "
                             f"{names[1]}, not both conductors of {layout.name}")
        lower, upper = sorted(names, key=lambda n: layout.position(layout.wires[n][1]))
        spans[(lower, upper)] = parameter
        slots.append(Slot(parameter, "between", layout.wires[upper][1], f"{lower} to {upper}",
                           (lower, upper), upper if upper in layout.routing else layout.routing[0]))
    for lower, upper in zip(layout.routing, layout.routing[1:]):
        if (lower, upper) not in spans:
            raise StackError(f"{spec['path']}: section 2.16 gives no isolator thickness between {lower} and {upper}")
    if (layout.diffusion, layout.routing[0]) not in spans:
        raise StackError(f"{spec['path']}: section 2.16 gives no isolator thickness between "
                         f"{layout.diffusion} and {layout.routing[0]}")

    # Field oxide, then the passivation over the top conductor
    top = layout.routing[-1]
    slots.append(Slot(STI, "record", layout.embedding(layout.diffusion), "field oxide (STI) thickness",
                       (layout.diffusion,), layout.routing[0]))
    slots.append(Slot(PASSIVATION[0], "over", None, f"oxide over {top}", (top,), top,
                       question="topmetal2_cover"))
    slots.append(Slot(PASSIVATION[1], "record", None, f"nitride over the {top} oxide", (top,), top,
                       question="topmetal2_cover"))

    for slot in slots:
        row = spec_row(spec, "2.16", slot.parameter, "nm")
        slot.spec = row["target"]["value"] / 1000.0
        slot.spec_source = f"{title}, section 2.16, {slot.parameter}"
        if slot.spec <= 0:
            raise StackError(f"{spec['path']}: section 2.16 {slot.parameter} is not above zero")
    return slots + section_11_slots(layout, spec, spans)


def section_11_slots(layout, spec, spans):
    """Activ level with the field oxide, and ILD0's nitride, from section 1.1.

    Fig. 1.1.2 stacks ILD0's 640 nm on the 400 nm field oxide, and the
    remark under it splits ILD0 into 590 nm oxide on 50 nm nitride. TILD0
    runs from Activ to Metal1, so Activ's top is the field oxide's top.
    """
    title = spec["title"]
    diffusion, first = layout.diffusion, layout.routing[0]
    field = layout.embedding(diffusion)
    sti = spec_row(spec, "2.16", STI, "nm")["target"]["value"]
    activ = Slot(STI, "conductor", diffusion, f"{diffusion} thickness, level with the field oxide",
                 (diffusion,), first, spec=sti / 1000.0,
                 spec_source=f"{title}, section 2.16, {STI}, with {diffusion} level with the field oxide "
                             "(section 1.1, Fig. 1.1.2)")

    # ILD0 is every record from the field oxide up to Metal1's base
    ild0 = layout.dielectrics[layout.position(field) + 1:layout.position(layout.wires[first][1]) + 1]
    if len(ild0) != 2 or ild0[0].params["ER"] <= ild0[1].params["ER"]:
        names = ", ".join(layout.cite(r) for r in ild0)
        raise StackError(f"{layout.name}: expected nitride under oxide between {diffusion} and {first}, found {names}")
    layers = spec["1.1"]["ILD0"]
    total = spec_row(spec, "2.16", spans[(diffusion, first)], "nm")["target"]["value"]
    if abs(layers["oxide"]["value"] + layers["nitride"]["value"] - total) > 0.5:
        raise StackError(f"{spec['path']}: section 1.1 ILD0 oxide and nitride do not add up to "
                         f"{spans[(diffusion, first)]} of section 2.16 ({total:g} nm)")
    nitride = Slot("ILD0 nitride", "record", ild0[0], f"nitride under the {first} oxide", (diffusion,), first,
                   spec=layers["nitride"]["value"] / 1000.0, section="1.1",
                   spec_source=layers["nitride"]["source"])
    return [activ, nitride]


def itf_thickness(layout):
    thickness = {r.index: r.params["THICKNESS"] for r in layout.dielectrics}
    thickness.update({name: record.params["THICKNESS"] for name, (record, _) in layout.wires.items()})
    return thickness


def cover_records(layout, thickness):
    """(oxide record holding the top conductor's top, the record above it)."""
    top = layout.routing[-1]
    reached = layout.wrap(top, thickness)[-1]
    above = layout.position(reached) + 1
    if above >= len(layout.dielectrics) - 1:
        raise StackError(f"{layout.name}: no passivation record between {top} and the topmost record")
    return reached, layout.dielectrics[above]


def records_summed(layout, records, less=None):
    text = ", ".join(f"{r.index} {r.name}" for r in records)
    text = f"{layout.name} records {text}" if records else "no records"
    if less:
        text += f" less record {less.index} {less.name}"
    return text


def compare(layout, slots, geometry):
    """ITF value of every slot, its difference and its question."""
    cover, nitride = cover_records(layout, geometry.thickness)
    for slot in slots:
        if slot.parameter == PASSIVATION[0]:
            slot.target = cover
        if slot.parameter == PASSIVATION[1]:
            slot.target = nitride
        slot.itf = slot.value(geometry)

        if slot.kind == "conductor":
            slot.itf_source = layout.cite(layout.wires[slot.target][0])
        elif slot.kind == "record":
            slot.itf_source = layout.cite(slot.target)
        else:
            layer = slot.layers[0]
            first = layout.position(layout.wires[layer][1]) + 1
            last = layout.position(slot.target if slot.kind == "between" else cover)
            slot.itf_source = records_summed(layout, layout.dielectrics[first:last + 1],
                                              layout.wires[layer][0])

        name = slot.parameter.lower().replace(" ", "_")
        if not slot.question and (disagrees(slot.spec, slot.itf) or name in QUESTIONS):
            slot.question = name


def disagrees(spec, itf):
    """True where the ITF lies more than AGREEMENT from the specification."""
    return abs(itf - spec) > AGREEMENT * abs(spec)


def choose_readings(readings, questions):
    chosen = {question: RULE for question in questions}
    for question, reading in (readings or {}).items():
        if question not in chosen:
            raise StackError(f"unknown question '{question}'; the questions are {', '.join(chosen)}")
        if reading not in READINGS:
            raise StackError(f"question '{question}': reading '{reading}' is not one of {', '.join(READINGS)}")
        chosen[question] = reading
    return chosen


def resolve(layout, slots, readings):
    """Thicknesses after the readings, with the source of each."""
    thickness = itf_thickness(layout)
    source = {r.index: layout.cite(r) for r in layout.dielectrics}
    source.update({name: layout.cite(record) for name, (record, _) in layout.wires.items()})
    silicon = layout.silicon(readings["ground_plane"])
    set_by = {}

    def chosen(slot):
        use_itf = slot.question and readings.get(slot.question) == "itf"
        if use_itf:
            return slot.itf, f"{slot.itf_source} (ITF reading of {slot.question})"
        return slot.spec, slot.spec_source

    def claim(key, slot):
        if key in set_by:
            raise StackError(f"{layout.name}: {slot.parameter} and {set_by[key]} both set {key}")
        set_by[key] = slot.parameter

    # Thicknesses first, then the spans measured across them
    for slot in (s for s in slots if s.kind in ("conductor", "record")):
        key = slot.target if slot.kind == "conductor" else slot.target.index
        claim(key, slot)
        thickness[key], source[key] = chosen(slot)

    for slot in (s for s in slots if s.kind in ("between", "over")):
        geometry = Geometry(layout, thickness, silicon)
        value, cited = chosen(slot)
        record = slot.target
        claim(record.index, slot)
        thickness[record.index] += value - slot.value(geometry)
        if thickness[record.index] <= 0:
            raise StackError(f"{layout.cite(record)}: {slot.parameter} leaves it {thickness[record.index]:g} µm thick")
        source[record.index] = f"{layout.cite(record)}, set so that {slot.measure} equals {cited}"

    return Geometry(layout, thickness, silicon), source
