# ---------------------------------------------------------------------------
# ogwire/models/model.py
# Per-layer wire model: coefficient file, capacitance, resistance
# ---------------------------------------------------------------------------

import json
import math
from dataclasses import dataclass
from pathlib import Path

from ogwire.kit import stack
from ogwire.units import EPS0, KELVIN, UM, to_af_per_um

GENERATOR = "ogwire fit (ogwire/models/fit.py)"
FORM      = "C = eps0 [a (w/h) + b + c (w/h)^0.25 + d (t/h)^0.5]"

WIDTH_EXPONENT     = 0.25    # p, of the reference paper's equation (4)
THICKNESS_EXPONENT = 0.5     # q
COEFFICIENTS       = ("a", "b", "c", "d")


class ModelError(ValueError):
    """A coefficient file or a geometry the model cannot serve."""


@dataclass(frozen=True)
class LayerModel:
    name:                  str
    coefficients:          tuple    # a, b, c, d
    thickness:             float    # m, nominal
    height:                float    # m, nominal, line bottom above the ground plane
    width_range:           tuple    # m, effective width
    thickness_range:       tuple    # m
    height_range:          tuple    # m
    minimum_width:         float    # m, drawn
    maximum_width:         float    # m, drawn
    sheet_resistance:      float    # Ω/sq, target
    width_delta:           float    # m, target
    tc1:                   float    # 1/K
    reference_temperature: float    # °C, of sheet_resistance and tc1


# --- Model ------------------------------------------------------------------

def terms(u: float, v: float) -> tuple:
    """The four terms of the form at w/h = u and t/h = v."""
    return (u, 1.0, u ** WIDTH_EXPONENT, v ** THICKNESS_EXPONENT)


def _inside(name, value, span, layer):
    low, high = span
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ModelError(f"{layer}: {name} = {value!r} is not a finite length (m)")
    if not low <= value <= high:
        raise ModelError(f"{layer}: {name} = {value / UM:.6g} µm lies outside the fitted range "
                         f"{low / UM:.6g} to {high / UM:.6g} µm; the model does not extrapolate")


def capacitance(model: LayerModel, w: float, t: float | None = None, h: float | None = None) -> float:
    """Line-to-ground capacitance (F/m) at effective width w, thickness t and height h (m).

    t and h default to the layer's nominal values. A geometry outside the
    fitted ranges is refused, and so is a value that is not finite and above
    zero.
    """
    t = model.thickness if t is None else t
    h = model.height if h is None else h
    _inside("w", w, model.width_range, model.name)
    _inside("t", t, model.thickness_range, model.name)
    _inside("h", h, model.height_range, model.name)
    value = EPS0 * sum(k * x for k, x in zip(model.coefficients, terms(w / h, t / h)))
    if not math.isfinite(value) or value <= 0:
        raise ModelError(f"{model.name}: C = {to_af_per_um(value):.6g} aF/µm at w = {w / UM:.6g} µm, "
                         f"t = {t / UM:.6g} µm, h = {h / UM:.6g} µm is not finite and above zero; "
                         f"coefficients a, b, c, d = {', '.join(f'{k:g}' for k in model.coefficients)}")
    return value


def effective_width(model: LayerModel, drawn: float) -> float:
    """Drawn width plus the target line width delta (m)."""
    return drawn + model.width_delta


def resistance(model: LayerModel, drawn: float, temperature: float) -> float:
    """Resistance per unit length (Ω/m) at drawn width (m) and temperature (°C)."""
    width = effective_width(model, drawn)
    if not math.isfinite(width) or width <= 0:
        raise ModelError(f"{model.name}: effective width {width / UM:.6g} µm of drawn {drawn / UM:.6g} µm "
                         "is not above zero")
    if not math.isfinite(temperature) or temperature <= -KELVIN:
        raise ModelError(f"{model.name}: temperature {temperature!r} °C is not finite and above 0 K")
    sheet = model.sheet_resistance * (1.0 + model.tc1 * (temperature - model.reference_temperature))
    if not math.isfinite(sheet) or sheet <= 0:
        raise ModelError(f"{model.name}: sheet resistance {1e3 * sheet:.6g} mΩ/sq at {temperature:g} °C "
                         f"(TC1 {1e6 * model.tc1:g} ppm/K) is not finite and above zero")
    return sheet / width


# --- Coefficient file -------------------------------------------------------

def _number(entry, key, where):
    if not isinstance(entry, dict) or key not in entry:
        raise ModelError(f"{where}: {key} is missing")
    value = entry[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ModelError(f"{where}: {key} = {value!r} is not a finite number")
    return float(value)


def _span(entry, key, where):
    span = entry.get(key) if isinstance(entry, dict) else None
    if not isinstance(span, list) or len(span) != 2:
        raise ModelError(f"{where}: {key} must be [low, high]")
    low, high = (_number({key: value}, key, where) for value in span)
    if not 0 < low < high:
        raise ModelError(f"{where}: {key} = {span}: needs 0 < low < high")
    return low * UM, high * UM


def layer_model(name: str, entry: dict, where: str) -> LayerModel:
    """One layer's model from its entry in the coefficient file."""
    coefficients = entry.get("coefficients") if isinstance(entry, dict) else None
    if not isinstance(coefficients, dict):
        raise ModelError(f"{where}: coefficients are missing")
    unknown = sorted(set(coefficients) - set(COEFFICIENTS))
    if unknown:
        raise ModelError(f"{where}: unknown coefficient {', '.join(unknown)}; the form has {', '.join(COEFFICIENTS)}")
    values = tuple(_number(coefficients, key, f"{where}.coefficients") for key in COEFFICIENTS)

    nominal = entry.get("nominal")
    ranges = entry.get("range")
    drawn = entry.get("drawn")

    # Resistance inputs. TC1 and the width delta may take either sign, but the
    # narrowest line must keep some effective width.
    wire = entry.get("resistance")
    sheet = _number(wire, "sheet_mohm_per_square", f"{where}.resistance")
    kelvin = _number(wire, "reference_kelvin", f"{where}.resistance")
    minimum_width = _number(drawn, "minimum_width_um", f"{where}.drawn") * UM
    width_delta = _number(wire, "width_delta_nm", f"{where}.resistance") * 1e-9
    if sheet <= 0:
        raise ModelError(f"{where}.resistance: sheet_mohm_per_square = {sheet:g} is not above zero")
    if kelvin <= 0:
        raise ModelError(f"{where}.resistance: reference_kelvin = {kelvin:g} is not above 0 K")
    if minimum_width + width_delta <= 0:
        raise ModelError(f"{where}.resistance: width_delta_nm = {width_delta / 1e-9:g} leaves the minimum "
                         f"drawn width {minimum_width / UM:g} µm no effective width")

    model = LayerModel(
        name=name,
        coefficients=values,
        thickness=_number(nominal, "t_um", f"{where}.nominal") * UM,
        height=_number(nominal, "h_um", f"{where}.nominal") * UM,
        width_range=_span(ranges, "w_um", f"{where}.range"),
        thickness_range=_span(ranges, "t_um", f"{where}.range"),
        height_range=_span(ranges, "h_um", f"{where}.range"),
        minimum_width=minimum_width,
        maximum_width=_number(drawn, "maximum_width_um", f"{where}.drawn") * UM,
        sheet_resistance=sheet * 1e-3,
        width_delta=width_delta,
        tc1=_number(wire, "tc1_ppm_per_kelvin", f"{where}.resistance") * 1e-6,
        reference_temperature=kelvin - KELVIN,
    )
    for label, value, span in (("nominal t", model.thickness, model.thickness_range),
                               ("nominal h", model.height, model.height_range)):
        if not span[0] <= value <= span[1]:
            raise ModelError(f"{where}: {label} {value / UM:.6g} µm lies outside its range")
    return model


def read_models(data: dict, where: str = "layers.json") -> dict:
    """Layer name to LayerModel, from a parsed coefficient file."""
    if not isinstance(data, dict) or data.get("generator") != GENERATOR:
        raise ModelError(f"{where}: not a coefficient file of {GENERATOR}")
    if data.get("form") != FORM:
        raise ModelError(f"{where}: form {data.get('form')!r} is not {FORM!r}")
    layers = data.get("layers")
    if not isinstance(layers, dict) or not layers:
        raise ModelError(f"{where}: no layers")
    conductors = stack.CONDUCTORS
    unknown = sorted(set(layers) - set(conductors))
    if unknown:
        raise ModelError(f"{where}: unknown layer {', '.join(unknown)}; the conductors are {', '.join(conductors)}")
    return {name: layer_model(name, entry, f"{where}: {name}") for name, entry in layers.items()}


def load_models(path) -> dict:
    """Layer name to LayerModel, from a coefficient file on disk."""
    path = Path(path)
    try:
        data = json.loads(path.read_text(encoding="utf-8"))
    except FileNotFoundError:
        raise ModelError(f"{path}: coefficient file not found; run ogwire fit") from None
    except json.JSONDecodeError as reason:
        raise ModelError(f"{path}: not JSON ({reason})") from None
    return read_models(data, str(path))
