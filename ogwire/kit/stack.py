# ---------------------------------------------------------------------------
# ogwire/kit/stack.py
# SG13G2 layer stack assembled from the kit, every value cited
# ---------------------------------------------------------------------------

import json
import math
from dataclasses import dataclass
from pathlib import Path

from ogwire.kit import resolution
from ogwire.kit.itf import conductors, default_itf, read_itf
from ogwire.kit import KIT, StackError, sha256
from ogwire.kit.layout_rules import default_layout_rules, read_layout_rules
from ogwire.kit.process_spec import PLATE_PARAMETERS, default_process_spec, read_process_spec, spec_row
from ogwire.units import UM

GENERATOR = "ogwire stack"
SUBSTRATE = "substrate"


def __getattr__(name):
    # Read CONDUCTORS from the kit's ITF on access, so that an import needs no kit
    if name == "CONDUCTORS":
        return conductors(read_itf(default_itf()))
    raise AttributeError(f"module {__name__!r} has no attribute {name!r}")


# --- Stack file -------------------------------------------------------------

def _quantity(value, unit, source):
    return {"value": round(float(value), 9) + 0.0, "unit": unit, "source": source}


def _ground_plane(layout, reading, title):
    trench = layout.wires[layout.diffusion][1]
    if reading == "itf":
        lowest = layout.dielectrics[0]
        return f"ground plane under {layout.cite(lowest)} (ITF reading)"
    return (f"ground plane at the silicon surface under the STI, the top of {layout.cite(trench)} "
            f"({title}, section 1.1, cross-section; section 2.16, {resolution.STI})")


def build_stack(itf_path=None, spec_path=None, readings=None, rules_path=None) -> dict:
    """The resolved stack: process specification and layout rules first, the ITF for the rest."""
    itf_path = Path(itf_path) if itf_path else default_itf()
    spec_path = Path(spec_path) if spec_path else default_process_spec()
    rules_path = Path(rules_path) if rules_path else default_layout_rules()
    records = read_itf(itf_path)
    spec = read_process_spec(spec_path)
    rules = read_layout_rules(rules_path)
    layout = resolution.Layout(records, itf_path.name)
    title = spec["title"]

    slots = resolution.section_216_slots(layout, spec)
    resolution.compare(layout, slots, resolution.Geometry(layout, resolution.itf_thickness(layout), []))
    questions = resolution.QUESTIONS
    found = list(questions) + sorted({s.question for s in slots if s.question and s.question not in questions})
    readings = resolution.choose_readings(readings, found)
    geometry, source = resolution.resolve(layout, slots, readings)
    ground = _ground_plane(layout, readings["ground_plane"], title)

    # Dielectrics
    dielectrics = []
    below = 0.0
    for record in layout.dielectrics:
        if record.index in geometry.gone:
            continue
        top = geometry.top[record.index]
        dielectrics.append({
            "name":      record.name,
            "record":    layout.cite(record),
            "bottom":    _quantity(below, "µm", ground if not dielectrics else dielectrics[-1]["top"]["source"]),
            "top":       _quantity(top, "µm", "sum of " + resolution.records_summed(layout, geometry.summed[record.index]) + " as resolved"),
            "thickness": _quantity(geometry.thickness[record.index], "µm", source[record.index]),
            "er":        _quantity(record.params["ER"], "1", layout.cite(record)),
        })
        below = top

    # Conductors
    wires = {}
    for name, (record, base) in sorted(layout.wires.items(), key=lambda item: layout.position(item[1][1])):
        if base.index in geometry.gone:
            bottom = _quantity(0.0, "µm", ground)
        else:
            bottom = _quantity(geometry.top[base.index], "µm",
                               f"top of {layout.cite(base)}: sum of "
                               + resolution.records_summed(layout, geometry.summed[base.index]) + " as resolved")
        entry = {
            "record":    layout.cite(record),
            "routing":   "yes" if name in layout.routing else "no",
            "bottom":    bottom,
            "thickness": _quantity(geometry.thickness[name], "µm", source[name]),
        }
        # Widths of a metal from the layout rules, the ITF's kept beside them
        widths = (("WMIN", "minimum_width"), ("SMIN", "minimum_spacing"))
        if name in layout.routing:
            if name not in rules["metals"]:
                raise StackError(f"{rules['path']}: the layout rules give no widths for {name}")
            metal = rules["metals"][name]
            for key, field in widths:
                entry[field] = metal[field]
                entry["itf_" + field] = _quantity(record.params[key], "µm", f"{layout.cite(record)} {key}")
            entry["maximum_width"] = metal["maximum_width_without_slits"]
        else:
            for key, field in widths:
                if key in record.params:
                    entry[field] = _quantity(record.params[key], "µm", f"{layout.cite(record)} {key}")
        if name in layout.routing:
            suffix = resolution.spec_suffix(name)
            entry["sheet_resistance"] = _columns(spec, "RS" + suffix, "mΩ", "mΩ/sq")
            entry["width_delta"] = _columns(spec, "DW" + suffix, "nm", "nm")
            entry["tc1"] = _columns(spec, "TC1RS" + suffix, "ppm/K", "ppm/K", ("target",))
            reference = spec["4"]["T0"]
            entry["tc1_reference"] = _quantity(reference["value"], reference["unit"], reference["source"])
        wires[name] = entry

    # Plates of section 2.17
    plates = []
    for parameter in PLATE_PARAMETERS:
        row = spec["2.17"][parameter]
        names = [SUBSTRATE if n.lower() == SUBSTRATE else n for n in row["layers"]]
        for n in names:
            if n != SUBSTRATE and n not in layout.wires:
                raise StackError(f"{spec['path']}: section 2.17 {parameter} names {n}, not a conductor of {layout.name}")
        lower, upper = sorted(names, key=lambda n: -1 if n == SUBSTRATE else layout.position(layout.wires[n][1]))
        plates.append({"name": parameter, "upper": upper, "lower": lower,
                       **{column: row[column] for column in ("min", "target", "max")}})

    # Comparisons of section 2.16 with the ITF
    comparisons = []
    for slot in slots:
        comparisons.append({
            "parameter":    slot.parameter,
            "measure":      slot.measure,
            "kind":         slot.kind,
            "layers":       list(slot.layers),
            "record":       layout.cite(slot.target) if slot.kind == "record" else "",
            "affects":      slot.affects,
            "question":     slot.question,
            "process_spec": _quantity(slot.spec, "µm", slot.spec_source),
            "itf":          _quantity(slot.itf, "µm", slot.itf_source),
            "difference":   _quantity(100.0 * (slot.itf - slot.spec) / slot.spec, "%",
                                      f"ITF against {slot.spec_source}"),
        })

    questions = {}
    trench = layout.wires[layout.diffusion][1]
    for question in found:
        asked = [s for s in slots if s.question == question]
        parameters = [s.parameter for s in asked]
        sections = {}
        for slot in asked:
            sections.setdefault(slot.section, []).append(slot.parameter)
        summary = "; ".join(f"{s.parameter} ({s.measure}) {s.itf:.3g} against {s.spec:.3g} µm" for s in asked)
        if question == "ground_plane":
            summary = (f"ground plane under {layout.cite(trench)}, against the silicon surface "
                       f"at its top (section 1.1)")
        questions[question] = {
            "parameters": parameters,
            "summary":    summary,
            "itf": (_ground_plane(layout, "itf", title) if question == "ground_plane"
                    else "ITF value of " + ", ".join(parameters)),
            "process_spec": (_ground_plane(layout, "process_spec", title) if question == "ground_plane"
                             else "; ".join(f"{title}, section {section}, " + ", ".join(names)
                                            for section, names in sections.items())),
        }

    return {
        "generator":      GENERATOR,
        "sources": {
            "itf":          {"path": str(itf_path), "sha256": sha256(itf_path), "title": f"{KIT} {itf_path.name}"},
            "process_spec": {"path": str(spec_path), "sha256": sha256(spec_path),
                             "title": title, "revision": spec["revision"]},
            "layout_rules": {"path": str(rules_path), "sha256": sha256(rules_path),
                             "title": rules["title"], "revision": rules["revision"]},
        },
        "readings":       readings,
        "questions":      questions,
        "routing_layers": list(layout.routing),
        "dielectrics":    dielectrics,
        "conductors":     wires,
        "plates":         plates,
        "comparisons":    comparisons,
    }


def _columns(spec, parameter, unit, stack_unit, columns=("min", "target", "max")):
    row = spec_row(spec, "2.13", parameter, unit, columns)
    return {column: {**row[column], "unit": stack_unit} for column in columns}


# --- Stack file I/O ---------------------------------------------------------

TOP_KEYS = ("generator", "sources", "readings", "dielectrics", "conductors", "plates", "comparisons")


def _check_leaves(node, path="stack"):
    if isinstance(node, dict):
        if "value" in node:
            keys = set(node)
            if keys != {"value", "unit", "source"}:
                raise StackError(f"{path}: value needs exactly value, unit and source, has {sorted(keys)}")
            value, unit, source = node["value"], node["unit"], node["source"]
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise StackError(f"{path}.value: {value!r} is not a finite number")
            if not isinstance(unit, str) or not unit:
                raise StackError(f"{path}.unit: missing")
            if not isinstance(source, str) or not source.strip():
                raise StackError(f"{path}.source: missing")
            return
        for key, child in node.items():
            _check_leaves(child, f"{path}.{key}")
    elif isinstance(node, list):
        for position, child in enumerate(node):
            _check_leaves(child, f"{path}[{position}]")
    elif isinstance(node, bool) or isinstance(node, (int, float)):
        raise StackError(f"{path}: number {node!r} without unit and source")


def check_stack(stack):
    """Every numeric leaf carries value, unit and source."""
    if not isinstance(stack, dict):
        raise StackError("stack: not a JSON object")
    for key in TOP_KEYS:
        if key not in stack:
            raise StackError(f"stack.{key}: missing")
    if stack["generator"] != GENERATOR:
        raise StackError(f"stack.generator: '{stack['generator']}', expected '{GENERATOR}'")
    _check_leaves(stack)


def write_stack(stack, path):
    check_stack(stack)
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(stack, indent=2, ensure_ascii=False) + "\n", encoding="utf-8")


def load_stack(path) -> dict:
    path = Path(path)
    if not path.is_file():
        raise StackError(f"stack file not found: {path.absolute()}; "
                         "run `ogwire stack` from the project root to make it")
    try:
        stack = json.loads(path.read_text(encoding="utf-8"))
    except json.JSONDecodeError as error:
        raise StackError(f"{path}: not JSON: {error}") from None
    try:
        check_stack(stack)
    except StackError as error:
        raise StackError(f"{path}: {error}") from None
    return stack


# --- Profiles for the solver ------------------------------------------------

@dataclass(frozen=True)
class Profile:
    h:       float                                # m, line bottom above the ground plane
    t:       float                                # m
    slabs:   tuple[tuple[float, float], ...]      # (z_top m, er) from the ground plane up
    sources: tuple[str, ...]


def _conductor(stack, layer):
    if layer not in stack["conductors"]:
        raise StackError(f"no conductor '{layer}' in the stack; it has {', '.join(stack['conductors'])}")
    return stack["conductors"][layer]


def _profile(stack, layer, surface, surface_source):
    entry = _conductor(stack, layer)
    bottom = entry["bottom"]["value"]
    if bottom <= surface + 1e-9:
        raise StackError(f"{layer} bottom {bottom:g} µm is not above the plane at {surface:g} µm")
    slabs, sources = [], [entry["record"], surface_source]
    for dielectric in stack["dielectrics"]:
        top = dielectric["top"]["value"]
        if top <= surface + 1e-9:
            continue
        slabs.append(((top - surface) * UM, dielectric["er"]["value"]))
        sources.append(dielectric["record"])
    if not slabs:
        raise StackError(f"no dielectric above the plane at {surface:g} µm")
    slabs[-1] = (math.inf, slabs[-1][1])
    return Profile(h=(bottom - surface) * UM, t=entry["thickness"]["value"] * UM,
                   slabs=tuple(slabs), sources=tuple(sources))


def line_profile(stack, layer) -> Profile:
    """A line on `layer` over the stack's ground plane."""
    ground = stack["dielectrics"][0]["bottom"]["source"]
    return _profile(stack, layer, 0.0, ground)


def plate_profile(stack, upper, lower) -> Profile:
    """A line on `upper` over a ground plane at the top surface of `lower`."""
    if lower == SUBSTRATE:
        return line_profile(stack, upper)
    entry = _conductor(stack, lower)
    surface = entry["bottom"]["value"] + entry["thickness"]["value"]
    return _profile(stack, upper, surface, f"ground plane at the top of {entry['record']}")


def plate_pairs(stack) -> list[dict]:
    """Section 2.17 rows as name, upper, lower, min, target, max (aF/µm²), source."""
    return [{"name": plate["name"], "upper": plate["upper"], "lower": plate["lower"],
             "min": plate["min"]["value"], "target": plate["target"]["value"], "max": plate["max"]["value"],
             "source": plate["target"]["source"]}
            for plate in stack["plates"]]


def stretch(profile: Profile, t: float, h: float) -> Profile:
    """The profile with the line at height h and thickness t (m).

    Dielectric interfaces below the line scale with h, those beside it with
    t, and those above it move with the line's top, so each dielectric keeps
    its place relative to the line.
    """
    for name, value in (("t", t), ("h", h)):
        if not math.isfinite(value) or value <= 0:
            raise StackError(f"{name} = {value!r}: must be a finite length above zero (m)")
    top, new_top = profile.h + profile.t, h + t
    slabs = []
    for z, er in profile.slabs:
        if z <= profile.h:
            z = z * h / profile.h
        elif z <= top:
            z = h + (z - profile.h) * t / profile.t
        else:
            z = z + new_top - top
        slabs.append((z, er))
    return Profile(h=h, t=t, slabs=tuple(slabs), sources=profile.sources)
