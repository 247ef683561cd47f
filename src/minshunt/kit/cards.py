"""Kit model cards read by the sizing"""

import re
from dataclasses import dataclass
from functools import cache

from minshunt.errors import MinshuntError
from minshunt.kit import kit_file
from minshunt.kit.devices import HIGH_PO, NFET_5V, PFET_5V, XHIGH_PO

CONTINUOUS = "libs.tech/combined/continuous"
NUMBER = r"([-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)"

# Resistor and capacitor corners, as the limits file names them
RES_CORNERS = ("low", "nom", "high")
CAP_CORNERS = ("low", "nom", "high")


def _text(name):
    return kit_file(f"{CONTINUOUS}/{name}").read_text()


def _find(pattern, text, what, source):
    match = re.search(pattern, text)
    if not match:
        raise MinshuntError(f"the kit's {source} has no {what} in the form the sizing reads")
    return [float(group) for group in match.groups()]


def _corner_value(name, what, source):
    """A parameter of a corner file, written as base + corner_factor * step, at the corner."""
    base, step = _find(rf"{name}\s*=\s*\{{{NUMBER}\s*\+\s*corner_factor\s*\*\s*{NUMBER}\}}", _text(source), what, source)
    return base + step


def _subckt(models, name, source):
    """The card of a subcircuit of a model file, and where it starts."""
    start = models.find(f".subckt  {name} ")
    end = models.find(f".ends {name}", start)
    if start < 0 or end < 0:
        raise MinshuntError(f"the kit's {source} has no {name} subcircuit")
    return models[start:end], start


@dataclass(frozen=True)
class XhighPo:
    """The res_xhigh_po card: sheet resistance by corner, geometry terms and temperature coefficients."""

    sheet: dict
    length_offset: float
    width_offset: float
    crowding: float
    crowding_width: float
    head_numerator: float
    head_width: float
    tc1_base: float
    tc1_slope: float
    tc2: float
    tnom: float
    head_tc1: float
    head_tc2: float
    mismatch: float

    def body(self, width, length, corner="nom"):
        """Body resistance of one segment at tnom, in ohms."""
        effective = width - self.width_offset - self.crowding * max(self.crowding_width - width, 0.0)
        return self.sheet[corner] * (length - self.length_offset) / effective

    def head(self, width):
        return self.head_numerator / (width - self.width_offset - self.crowding * max(self.crowding_width - width, 0.0) + self.head_width)

    def tc(self, corner="nom"):
        return self.tc1_base + self.tc1_slope * self.sheet[corner], self.tc2

    def segment(self, width, length, corner="nom", temperature=None):
        """One segment with both heads, in ohms. With a temperature, the card's coefficients apply to the body and heads."""
        body = self.body(width, length, corner)
        head = self.head(width)
        if temperature is None:
            return body + 2 * head
        delta = temperature - self.tnom
        tc1, tc2 = self.tc(corner)
        return body * (1 + tc1 * delta + tc2 * delta**2) + 2 * head * (1 + self.head_tc1 * delta + self.head_tc2 * delta**2)

    def sigma(self, width, length):
        """Relative sigma of one segment's body resistance."""
        return self.mismatch / (width * length) ** 0.5


@dataclass(frozen=True)
class Mim:
    """cap_mim_m3_1: capacitance per area and the edge growth, by corner."""

    area: dict
    growth: dict

    def capacitance(self, width, length, corner="nom"):
        return self.area[corner] * (width + self.growth[corner]) * (length + self.growth[corner])


@cache
def xhigh_po():
    sheet = {corner: _corner_value("sw_sky130_fd_pr__res_xhigh_po_rs", "xhigh_po sheet resistance", f"parameters_res_{corner}.spice")
             for corner in RES_CORNERS}

    source = "models_resistors.spice"
    card, _ = _subckt(_text(source), XHIGH_PO, source)
    length_offset, = _find(rf"leff\s*=\s*\{{l-{NUMBER}\}}", card, "effective length", source)
    width_offset, = _find(rf"weff\s*=\s*\{{w-{NUMBER}\+2\*sw_polycd\}}", card, "effective width", source)
    crowding, crowding_width = _find(rf"rbody0\s*=\s*\{{sw_sky130_fd_pr__res_xhigh_po_rs\*leff/\(weff-{NUMBER}\*max\({NUMBER}-w,0\)\)\}}",
                                     card, "body resistance", source)
    head_numerator, _, _, head_width = _find(rf"rhead0\s*=\s*\{{{NUMBER}/\(weff-{NUMBER}\*max\({NUMBER}-w,0\)\+{NUMBER}\)\}}",
                                             card, "head resistance", source)
    tc1_base, tc1_slope, tc2, tnom = _find(rf"\.model resbody r tc1\s*=\s*\{{{NUMBER}-{NUMBER}\*sw_sky130_fd_pr__res_xhigh_po_rs\}}\s*"
                                           rf"tc2\s*=\s*{NUMBER}\s*tnom\s*=\s*{NUMBER}", card, "body temperature coefficients", source)
    head_tc1, head_tc2, _ = _find(rf"\.model reshead r tc1\s*=\s*{NUMBER}\s*tc2\s*=\s*{NUMBER}\s*tnom\s*=\s*{NUMBER}",
                                  card, "head temperature coefficients", source)
    mismatch = global_mismatch("sw_mm_sky130_fd_pr__res_xhigh_po")
    return XhighPo(sheet, length_offset, width_offset, crowding, crowding_width, head_numerator, head_width,
                   tc1_base, -tc1_slope, tc2, tnom, head_tc1, head_tc2, mismatch)


@cache
def mim():
    area = {corner: _corner_value("sw_cap_mim_ca", "MIM capacitance", f"parameters_cap_{corner}.spice") for corner in CAP_CORNERS}
    growth = {corner: _corner_value("sw_cap_mim_dw", "MIM edge growth", f"parameters_cap_{corner}.spice") * 1e6 for corner in CAP_CORNERS}
    return Mim(area, growth)


@cache
def global_mismatch(name):
    """A mismatch coefficient of the kit's global model parameters."""
    value, = _find(rf"\+\s*{re.escape(name)}\s*=\s*{NUMBER}", _text("models_global.spice"), name, "models_global.spice")
    return value


def vth_mismatch(model):
    """Threshold mismatch of one device, in V um."""
    if model not in (NFET_5V, PFET_5V):
        raise MinshuntError(f"{model} has no threshold mismatch coefficient that the sizing reads")
    return global_mismatch(f"sw_mm_vth0_{model}")


@dataclass(frozen=True)
class HighPo:
    """The res_high_po card: sheet resistance by corner, width and length terms, head and temperature coefficients."""

    sheet: dict
    polycd: dict
    width_offset: float
    polycd_scale: float
    narrow: float
    narrow_width: float
    length_offset: float
    head_sheet: float
    head_width: float
    tc1: float
    tc2: float
    tnom: float
    mismatch: float

    def effective_width(self, width, process="tt"):
        return width + self.width_offset + self.polycd[process] * self.polycd_scale - self.narrow * max(self.narrow_width - width, 0.0)

    def body(self, width, length, corner="nom", process="tt"):
        """Body resistance of one segment at tnom, in ohms."""
        return self.sheet[corner] * (length + self.length_offset) / self.effective_width(width, process)

    def head(self, width, process="tt"):
        return self.head_sheet / (self.effective_width(width, process) + self.head_width)

    def segment(self, width, length, corner="nom", temperature=None, process="tt"):
        """One segment with its head, in ohms. With a temperature, the card's coefficients apply to the body."""
        body = self.body(width, length, corner, process)
        if temperature is not None:
            delta = temperature - self.tnom
            body *= 1 + self.tc1 * delta + self.tc2 * delta**2
        return body + self.head(width, process)

    def sigma(self, width, length):
        """Relative sigma of one segment's body resistance."""
        return self.mismatch / (width * length) ** 0.5


@cache
def high_po():
    sheet = {corner: _corner_value("sw_sky130_fd_pr__res_high_po_rs", "high_po sheet resistance", f"parameters_res_{corner}.spice")
             for corner in RES_CORNERS}
    polycd = {process: _corner_value("sw_polycd", "poly CD", f"parameters_fet_{process}.spice") for process in ("tt", "ss", "ff")}

    source = "models_resistors.spice"
    models = _text(source)
    card, start = _subckt(models, HIGH_PO, source)
    width_offset, polycd_scale = _find(rf"rbody_dw\s*=\s*\{{{NUMBER}\+sw_polycd\*{NUMBER}\}}", card, "body width offset", source)
    head_sheet, = _find(rf"rhead_ps\s*=\s*{NUMBER}", card, "head sheet resistance", source)
    narrow, narrow_width = _find(rf"weff\s*=\s*\{{w\+rbody_dw-{NUMBER}\*max\({NUMBER}-w,0\)\+2\*sw_polycd\}}", card, "effective width", source)
    length_offset, = _find(rf"leff\s*=\s*\{{l\+{NUMBER}\}}", card, "effective length", source)
    head_width, = _find(rf"rhead r0 rb rhead_model w\s*=\s*\{{weff\+{NUMBER}\}}", card, "head width", source)
    tnom, = _find(rf"tc2sky130_fd_pr__res_generic_pobody\}}\s*tnom\s*=\s*{NUMBER}", card, "body tnom", source)
    general = models[:start]
    tc1, = _find(rf"tc1sky130_fd_pr__res_generic_pobody\s*=\s*{NUMBER}", general, "body tc1", source)
    tc2, = _find(rf"tc2sky130_fd_pr__res_generic_pobody\s*=\s*{NUMBER}", general, "body tc2", source)
    mismatch = global_mismatch("sw_mm_sky130_fd_pr__res_high_po")
    return HighPo(sheet, polycd, width_offset, polycd_scale, narrow, narrow_width, length_offset, head_sheet, head_width,
                  tc1, tc2, tnom, mismatch)


@dataclass(frozen=True)
class PnpMismatch:
    """Relative sigma of a pnp's saturation current and gain, for one device."""

    saturation: float
    gain: float


@cache
def pnp_mismatch(model):
    """The mismatch of a pnp from its subcircuit's scale factors on the kit's global coefficients."""
    source = "models_bjt.spice"
    card, _ = _subckt(_text(source), model, source)
    found = {}
    for part in ("bf", "is"):
        match = re.search(rf"mm_{part}\s*=\s*\{{(?:{NUMBER}\*)?(sw_mm_\w+_{part})\*", card)
        if not match:
            raise MinshuntError(f"the kit's {source} has no mm_{part} of {model} in the form the sizing reads")
        scale = float(match[1]) if match[1] else 1.0
        found[part] = scale * global_mismatch(match[2])
    return PnpMismatch(found["is"], found["bf"])
