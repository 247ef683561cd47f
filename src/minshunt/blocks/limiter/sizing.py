"""Limiter sizing"""

import math
from dataclasses import dataclass

from scipy.optimize import brentq

from minshunt.blocks.limiter.loop import Loop
from minshunt.errors import MinshuntError
from minshunt.kit import cards
from minshunt.kit import devices as kit
from minshunt.report import greatest, least
from minshunt.spec import number, read_toml

NFET = kit.NFET_5V
PFET = kit.PFET_5V

# Amplifier groups that the mismatch budget grows, and their devices
GROUPS = {"pair": ("M1", "M2"), "load": ("M3", "M4", "M5", "M6"), "sink": ("M7", "M8")}
MODEL = {"pair": NFET, "load": PFET, "sink": NFET, "bias": NFET, "shunt": NFET}

# Fingers of one device past which the sizing gives up
MOST_FINGERS = 400


@dataclass(frozen=True)
class Device:
    model: str
    length: float
    finger_width: float
    fingers: int

    @property
    def width(self):
        return self.finger_width * self.fingers

    @property
    def area(self):
        return self.width * self.length

    def more(self, count=1):
        return Device(self.model, self.length, self.finger_width, self.fingers + count)


def grow_cheapest(devices, sigma_of, target, grow, cost):
    """Grow the group that lowers the variance most for its cost, one step at a time, until 3 sigma meets target.

    grow(group, device) gives the grown device, or None where the group may not grow, and
    cost(group, device, grown) what the step adds. Returns the devices and their sigma, or None
    and the last sigma when no group can grow."""
    while True:
        sigma = sigma_of(devices)
        if 3 * sigma <= target:
            return devices, sigma
        best = None
        for group, device in devices.items():
            grown = grow(group, device)
            if grown is None:
                continue
            trial = dict(devices, **{group: grown})
            gain = (sigma**2 - sigma_of(trial) ** 2) / cost(group, device, grown)
            if best is None or gain > best[0]:
                best = (gain, trial)
        if best is None:
            return None, sigma
        devices = best[1]


class Choices:
    """The designer's choices, or another file of tables of numbers, checked as they are read."""

    def __init__(self, path, kind="choices file"):
        self.path = path
        self.tables = read_toml(path, kind)

    def get(self, section, key, positive=True):
        table = self.tables.get(section)
        if not isinstance(table, dict):
            raise MinshuntError(f"{self.path}: section [{section}] is missing")
        return number(table, key, f"{self.path} [{section}]", positive)


class Conditions:
    def __init__(self, path):
        tables = read_toml(path, "conditions file")
        where = str(path)
        self.source_low = number(tables.get("source"), "low", f"{where} [source]")
        self.hold = number(tables.get("quiescent"), "hold", f"{where} [quiescent]")
        self.bit_rate = number(tables.get("pause"), "bit_rate", f"{where} [pause]")
        self.run = number(tables.get("transient"), "run", f"{where} [transient]")
        self.window = number(tables.get("transient"), "window", f"{where} [transient]")
        self.ceiling = number(tables.get("transient"), "ceiling", f"{where} [transient]")


def _over(what, value, limit, unit, where, scale=1.0):
    raise MinshuntError(f"{what} of {value * scale:.4g} {unit} {where} is past the limit of {limit * scale:.4g} {unit} "
                        f"by {(value - limit) * scale:.3g} {unit}")


class Sizer:
    """Sizes the limiter from its specification, conditions, choices and the device tables."""

    def __init__(self, spec, conditions, choices, tables):
        self.spec = spec
        self.conditions = conditions
        self.choices = choices
        self.tables = tables
        self.resistor = cards.xhigh_po()
        self.mim = cards.mim()

        # Limits and conditions of the specification
        self.clamp_low = spec.row("clamp_5v5").low
        self.clamp_high = spec.row("clamp_5v5").high
        self.overshoot_max = spec.row("step_overshoot").high
        self.rise_max = spec.row("rise").high
        self.iq_max = spec.row("quiescent").high
        self.margin_min = spec.row("phase_margin").low
        self.area_max = spec.row("area").high
        self.mismatch_rows = (spec.row("clamp_3v0_mc"), spec.row("clamp_5v5_mc"))
        self.temperatures = spec.row("quiescent").temperatures
        self.rs_values = spec.row("phase_margin").rs
        if not self.temperatures or not self.rs_values:
            raise MinshuntError(f"{spec.path}: the quiescent and phase_margin rows must list their temperatures and rs")
        self.corners = spec.corners
        if any(corner.vref is None or corner.cload is None for corner in self.corners):
            raise MinshuntError(f"{spec.path}: every corner of the limiter must give vref and cload in its params")
        vrefs = {corner.vref for corner in self.corners}
        if len(vrefs) != 1:
            raise MinshuntError(f"{spec.path}: the corners give different references {sorted(vrefs)}")
        self.vref = vrefs.pop()
        self.clamp = 2 * self.vref
        self.vdd = greatest(self.corners, lambda corner: corner.vdd).vdd
        if not self.clamp_low < self.clamp < self.clamp_high:
            raise MinshuntError(f"the clamp of twice the reference, {self.clamp:g} V, lies outside {self.clamp_low:g} to {self.clamp_high:g} V")

    # Resistors
    def leg(self, segments, width, length, corner, temperature, card):
        return segments * self.resistor.segment(width, length, corner.res, temperature if card else None)

    def _lowest_resistance(self, width, length):
        """The corner and temperature of least resistance with the card's coefficients."""
        return least(((corner, temperature) for corner in self.corners for temperature in self.temperatures),
                     lambda pair: self.resistor.segment(width, length, pair[0].res, pair[1]))

    # Transistors
    def point(self, device, corner, temperature, current, vds, vsb=0.0):
        """Operating point of a whole device carrying current."""
        table = self.tables.table(device.model, corner.process)
        line = table.line(temperature, device.length, device.finger_width, min(vds, 2.5), vsb)
        vgs = line.vgs_for_density(current / device.width)
        return line.at(vgs).times(device.fingers)

    def diode(self, device, corner, temperature, current, vsb=0.0):
        """A diode-connected device: VDS equals VGS."""
        vds = 1.0
        for _ in range(4):
            point = self.point(device, corner, temperature, current, vds, vsb)
            vds = point.vgs
        return point

    def start(self, section, current):
        """A device at the gm/ID of its choice at tt and 27 C, in whole fingers."""
        model = MODEL[section]
        length = self.choices.get(section, "length")
        finger_width = self.choices.get(section, "finger_width")
        gm_id = self.choices.get(section, "gm_id")
        table = self.tables.table(model, "tt")
        line = table.line(27.0, length, finger_width, 1.0, 0.0)
        density = line.at(line.vgs_for_gm_id(gm_id)).density
        fingers = max(1, math.ceil(current / density / finger_width - 1e-9))
        return Device(model, length, finger_width, fingers)

    def typical(self):
        for corner in self.corners:
            if corner.process == "tt":
                return corner
        raise MinshuntError(f"{self.spec.path}: no corner has the tt process")

    # Divider
    def size_divider(self):
        width = self.choices.get("divider", "width")
        length = self.choices.get("divider", "segment_length")
        current = self.choices.get("divider", "current")
        kit.xhigh_po(width)
        corner, temperature = self._lowest_resistance(width, length)
        needed = self.conditions.hold / (2 * current)
        segments = math.ceil(needed / self.resistor.segment(width, length, corner.res, temperature) - 1e-9)
        self.divider = {"width": width, "segment_length": length, "segments": segments}
        self.divider_worst = (corner.name, temperature)

    def divider_current(self, corner, temperature, voltage, card):
        divider = self.divider
        return voltage / (2 * self.leg(divider["segments"], divider["width"], divider["segment_length"], corner, temperature, card))

    # Bias branch and tail
    def size_bias(self, current):
        width = self.choices.get("bias", "resistor_width")
        length = self.choices.get("bias", "segment_length")
        kit.xhigh_po(width)
        self.mb = self.start("bias", current)
        corner, temperature = self._lowest_resistance(width, length)
        vgs = self.diode(self.mb, corner, temperature, current).vgs
        needed = (self.conditions.hold - vgs) / current
        segments = math.ceil(needed / self.resistor.segment(width, length, corner.res, temperature) - 1e-9)
        self.bias_resistor = {"width": width, "segment_length": length, "segments": segments}

    def bias_current(self, corner, temperature, voltage, card):
        """Current of the bias branch from VREC at voltage: I R + VGS(I) = voltage."""
        table = self.bias_resistor
        resistance = self.leg(table["segments"], table["width"], table["segment_length"], corner, temperature, card)
        return brentq(lambda current: current * resistance + self.diode(self.mb, corner, temperature, current).vgs - voltage,
                      1e-12, voltage / resistance, xtol=1e-15)

    # Shunt
    def size_shunt(self):
        length = self.choices.get("shunt", "length")
        finger_width = self.choices.get("shunt", "finger_width")
        headroom = self.choices.get("shunt", "headroom")
        margin = self.choices.get("shunt", "margin")
        alpha = self.choices.get("loop", "alpha")
        overshoot_margin = self.choices.get("loop", "overshoot_margin")
        rs_least = min(self.rs_values)
        full = (self.vdd - self.clamp_low) / rs_least
        peak = self.clamp + self.overshoot_max
        peak_current = (self.vdd - peak) / rs_least
        gate_top = self.clamp_low - headroom
        gate_peak = alpha * peak / overshoot_margin

        # Grow the shunt until its weakest corner carries the full current under the amplifier's
        # reach and the peak current under the coupled gate voltage
        shunt = Device(NFET, length, finger_width, 1)
        while True:
            full_ok = self._weakest_current(shunt, gate_top, self.clamp_low) >= margin * full
            peak_ok = self._weakest_current(shunt, gate_peak, peak) >= peak_current
            if full_ok and peak_ok:
                break
            if shunt.fingers >= MOST_FINGERS:
                raise MinshuntError(f"no shunt of up to {MOST_FINGERS} fingers carries {peak_current * 1e3:.3g} mA "
                                    f"at a gate of {gate_peak:.3g} V at its weakest corner")
            shunt = shunt.more()
        self.shunt = shunt
        self.peak = peak
        self.peak_current = peak_current
        self.full_current = full

    def _weakest_current(self, device, vgs, vds):
        currents = []
        for corner in self.corners:
            for temperature in self.temperatures:
                line = self.tables.table(device.model, corner.process).line(temperature, device.length, device.finger_width, min(vds, 2.5), 0.0)
                currents.append(line.at(vgs).times(device.fingers).id)
        return least(currents, lambda current: current)

    def weakest_gate(self, current, vds):
        """Highest gate voltage that the shunt needs for current over the corners and temperatures, with where."""
        found = []
        for corner in self.corners:
            for temperature in self.temperatures:
                found.append((self.point(self.shunt, corner, temperature, current, vds).vgs, corner.name, temperature))
        return greatest(found, lambda item: item[0])

    # Amplifier
    def size_amplifier(self):
        typical = self.typical()
        self.tail = self.bias_current(typical, 27.0, self.clamp, card=False)
        side = self.tail / 2
        self.devices = {
            "pair": self.start("pair", side),
            "load": self.start("load", side),
            "sink": self.start("sink", side),
        }
        target = self.choices.get("mismatch", "target")

        # Add a finger to the group that lowers the clamp's variance most for its added gate area
        devices, sigma = grow_cheapest(self.devices, self.clamp_sigma, target,
                                       lambda group, device: None if device.fingers >= MOST_FINGERS else device.more(),
                                       lambda group, device, grown: device.finger_width * device.length * len(GROUPS[group]))
        if devices is None:
            raise MinshuntError(f"3 sigma of the clamp stays at {3 * sigma * 1e3:.3g} mV with every amplifier device at "
                                f"{MOST_FINGERS} fingers, over the target of {target * 1e3:.3g} mV")
        self.devices = devices
        self.sigma = self.clamp_sigma(self.devices)

    def amplifier_points(self, devices, corner, temperature, tail, vg=None):
        """Operating points of the amplifier at the clamp, VB equal to VREF."""
        side = tail / 2
        vg = self.clamp / 2 if vg is None else vg
        load = self.diode(devices["load"], corner, temperature, side)
        sink = self.diode(devices["sink"], corner, temperature, side)
        vsb = 0.3
        for _ in range(3):
            pair = self.point(devices["pair"], corner, temperature, side, max(self.clamp - load.vgs - vsb, 0.05), vsb)
            vsb = max(self.vref - pair.vgs, 0.0)
        pair = self.point(devices["pair"], corner, temperature, side, max(self.clamp - load.vgs - vsb, 0.05), min(vsb, 0.6))
        out_load = self.point(devices["load"], corner, temperature, side, self.clamp - vg)
        out_sink = self.point(devices["sink"], corner, temperature, side, vg)
        return {"pair": pair, "load": load, "sink": sink, "out_load": out_load, "out_sink": out_sink, "tail_node": vsb}

    def clamp_sigma(self, devices):
        """Sigma of the clamp from the divider and the amplifier's threshold mismatch, at tt and 27 C."""
        points = self.amplifier_points(devices, self.typical(), 27.0, self.tail)
        sigma_n = cards.vth_mismatch(NFET)
        sigma_p = cards.vth_mismatch(PFET)
        pair = sigma_n / math.sqrt(devices["pair"].area)
        load = sigma_p / math.sqrt(devices["load"].area)
        sink = sigma_n / math.sqrt(devices["sink"].area)
        gm = points["pair"].gm
        offset = 2 * pair**2 + (points["load"].gm / gm) ** 2 * 4 * load**2 + (points["sink"].gm / gm) ** 2 * 2 * sink**2
        divider = self.divider
        leg = self.resistor.sigma(divider["width"], divider["segment_length"]) / math.sqrt(divider["segments"])
        return math.sqrt((2 * math.sqrt(offset)) ** 2 + (self.clamp * leg / math.sqrt(2)) ** 2)

    def sigma_parts(self):
        points = self.amplifier_points(self.devices, self.typical(), 27.0, self.tail)
        devices = self.devices
        gm = points["pair"].gm
        parts = {
            "pair": 2 * math.sqrt(2) * cards.vth_mismatch(NFET) / math.sqrt(devices["pair"].area),
            "load": 2 * points["load"].gm / gm * 2 * cards.vth_mismatch(PFET) / math.sqrt(devices["load"].area),
            "sink": 2 * points["sink"].gm / gm * math.sqrt(2) * cards.vth_mismatch(NFET) / math.sqrt(devices["sink"].area),
        }
        divider = self.divider
        leg = self.resistor.sigma(divider["width"], divider["segment_length"]) / math.sqrt(divider["segments"])
        parts["divider"] = self.clamp * leg / math.sqrt(2)
        return parts

    # Loop capacitors
    def size_loop(self):
        alpha = self.choices.get("loop", "alpha")
        alpha_max = self.choices.get("loop", "alpha_max")
        zero_ratio = self.choices.get("loop", "zero_ratio")
        side = self.choices.get("loop", "unit_side")
        typical = self.typical()
        at_clamp = self.point(self.shunt, typical, 27.0, self.full_current, self.clamp)
        gate = max(at_clamp.cgd, 0.0)
        gate_rest = at_clamp.cgg - gate

        # The alpha that the overshoot row needs at the weakest corner, and its ceiling
        needed, where, temperature = self.weakest_gate(self.peak_current, self.peak)
        least_alpha = needed / self.peak
        if least_alpha > alpha_max:
            raise MinshuntError(f"the overshoot row needs a gate coupling of {least_alpha:.3g} at {where} {temperature:g} C, "
                                f"past the ceiling of {alpha_max:g} by {least_alpha - alpha_max:.3g}")
        self.least_alpha = (least_alpha, where, temperature)

        # Coupling capacitor from the integral zero at the smallest shunt current, at every
        # corner, temperature and capacitor corner
        coupling = 0.0
        for corner in self.corners:
            for temperature in self.temperatures:
                for card in (False, True):
                    gm_amp = self.amplifier_gm(corner, temperature, card)
                    smallest = (self.conditions.source_low - self.clamp_high) / max(self.rs_values)
                    shunt = self.point(self.shunt, corner, temperature, smallest, self.clamp)
                    crossover = alpha * shunt.gm / corner.cload
                    for cap in cards.CAP_CORNERS:
                        scale = self.mim.area[cap] / self.mim.area["nom"]
                        coupling = max(coupling, (zero_ratio * 0.5 * gm_amp / crossover - gate) / scale)

        # Units of both banks at one side, which the floorplan needs: the coupling bank from the zero,
        # then the most gate units that keep alpha at or above the choice
        unit = self.mim.capacitance(side, side)
        cff_units = max(1, math.ceil(coupling / unit - 1e-9))
        cf = cff_units * unit + gate
        cg_units = math.floor((cf * (1 - alpha) / alpha - gate_rest) / unit + 1e-9)
        if cg_units < 1:
            raise MinshuntError(f"a gate bank of one {side:g} um unit leaves the coupling under {alpha:g}")
        self.caps = {"CFF": {"w": side, "l": side, "units": cff_units}, "CG": {"w": side, "l": side, "units": cg_units}}

    def capacitance(self, name, cap="nom"):
        table = self.caps[name]
        return table["units"] * self.mim.capacitance(table["w"], table["l"], cap)

    def amplifier_gm(self, corner, temperature, card, voltage=None):
        tail = self.bias_current(corner, temperature, self.clamp if voltage is None else voltage, card)
        return self.amplifier_points(self.devices, corner, temperature, tail)["pair"].gm

    def capacitor_area(self):
        space = kit.MIM_SPACE
        return sum(table["units"] * (table["w"] + space) * (table["l"] + space) for table in self.caps.values())

    def run(self):
        self.size_divider()
        self.size_shunt()

        # Lower the tail current until the loop capacitors fit their area
        budget = self.choices.get("area", "capacitors")
        current = self.choices.get("bias", "current")
        while True:
            self.size_bias(current)
            self.size_amplifier()
            self.size_loop()
            if self.capacitor_area() <= budget:
                break
            if current < 0.1 * self.choices.get("bias", "current"):
                _over("loop capacitor area", self.capacitor_area(), budget, "um2", "at a tenth of the chosen bias current")
            current *= 0.9
        self.bias_design_current = current
        return self

    # Predictions
    def loop(self, corner, temperature, rs, source, card):
        """The loop model at one corner, temperature, source resistance and source voltage."""
        current = (source - self.clamp) / rs
        if current <= 0:
            raise MinshuntError(f"a source of {source:g} V through {rs:g} ohm does not reach the clamp")
        shunt = self.point(self.shunt, corner, temperature, current, self.clamp)
        tail = self.bias_current(corner, temperature, self.clamp, card)
        points = self.amplifier_points(self.devices, corner, temperature, tail, vg=shunt.vgs)
        gate = max(shunt.cgd, 0.0)
        cf = self.capacitance("CFF", corner.cap) + gate
        c0 = self.capacitance("CG", corner.cap) + shunt.cgg - gate
        load, sink = points["load"], points["sink"]
        divider = 1 / (2 * self.leg(self.divider["segments"], self.divider["width"], self.divider["segment_length"], corner, temperature, card))
        return Loop(gm_shunt=shunt.gm, g_vrec=shunt.gds + divider, rs=rs, cload=corner.cload, cf=cf, c0=c0,
                    gm_amp=points["pair"].gm, g_out=points["out_load"].gds + points["out_sink"].gds,
                    mirror_out=load.gm / (2 * load.cgg), mirror_in=load.gm / (2 * load.cgg),
                    mirror_sink=sink.gm / (2 * sink.cgg)), shunt

    def _current(self, device, corner, temperature, vgs, vds, vsb=0.0):
        line = self.tables.table(device.model, corner.process).line(temperature, device.length, device.finger_width, min(vds, 2.5), vsb)
        return line.at(vgs).times(device.fingers).id

    def input_error(self, corner, temperature, tail, vg):
        """VB minus VREF that holds the amplifier's output at vg, from the mirrors' drain voltages."""
        side = tail / 2
        points = self.amplifier_points(self.devices, corner, temperature, tail, vg=vg)
        load, sink = self.devices["load"], self.devices["sink"]
        vsg, vgs = points["load"].vgs, points["sink"].vgs
        mirrored = side * self._current(load, corner, temperature, vsg, self.clamp - vgs) / self._current(load, corner, temperature, vsg, vsg)
        sunk = mirrored * self._current(sink, corner, temperature, vgs, vg) / self._current(sink, corner, temperature, vgs, vgs)
        sourced = side * self._current(load, corner, temperature, vsg, self.clamp - vg) / self._current(load, corner, temperature, vsg, vsg)
        return (sunk - sourced) / points["pair"].gm

    def clamp_at(self, corner, temperature, rs, source, card=False):
        """Clamp voltage: twice VREF and the input error that holds the gate where the shunt takes the current."""
        current = (source - self.clamp) / rs
        shunt = self.point(self.shunt, corner, temperature, current, self.clamp)
        tail = self.bias_current(corner, temperature, self.clamp, card)
        return self.clamp + 2 * self.input_error(corner, temperature, tail, shunt.vgs)

    def overshoot(self, corner, temperature, rs):
        """Peak of a start-up step where the coupled gate first carries the source's current, over the clamp."""
        cff = self.capacitance("CFF", corner.cap)
        cg = self.capacitance("CG", corner.cap)

        def excess(peak):
            shunt = self.point(self.shunt, corner, temperature, (self.vdd - peak) / rs, peak)
            alpha = (cff + max(shunt.cgd, 0.0)) / (cff + cg + shunt.cgg)
            return alpha * peak - shunt.vgs

        low, high = self.clamp / 2, self.vdd - 1e-3
        if excess(low) >= 0:
            return 0.0
        peak = brentq(excess, low, high, xtol=1e-6)
        return max(peak - self.clamp_at(corner, temperature, rs, self.vdd), 0.0)

    def quiescent(self, corner, temperature, card):
        """Current from VREC at the hold voltage: divider, bias branch, tail and its mirror, and shunt leakage."""
        hold = self.conditions.hold
        divider = self.divider_current(corner, temperature, hold, card)
        bias = self.bias_current(corner, temperature, hold, card)
        line = self.tables.table(NFET, corner.process).line(temperature, self.shunt.length, self.shunt.finger_width, min(hold, 2.5), 0.0)
        leakage = line.at(0.0).times(self.shunt.fingers).id
        return {"total": divider + 3 * bias + leakage, "divider": divider, "bias": bias, "amplifier": 2 * bias, "shunt_leakage": leakage}

    def area_estimate(self):
        """Drawn area of the devices, with their generators' own overhead, and the wiring of the choices."""
        def mos(device, ring=2.0):
            return (device.fingers * (device.length + 0.95) + 0.95 + ring) * (device.finger_width + 1.0 + ring)

        def resistor(table, count):
            return count * (table["width"] + 0.48) * (table["segment_length"] + 2 * 2.7)

        parts = {
            "divider": resistor(self.divider, 2 * self.divider["segments"] + 2),
            "bias_resistor": resistor(self.bias_resistor, self.bias_resistor["segments"]),
            "capacitors": self.capacitor_area(),
            "shunt_and_rings": mos(self.shunt, ring=12.0),
            "amplifier": 2 * mos(self.mb) + sum(len(GROUPS[group]) * mos(device) for group, device in self.devices.items()),
            "wiring": self.choices.get("area", "wiring"),
        }
        parts["total"] = sum(parts.values())
        return parts

    def predictions(self):
        rows = []
        for corner in self.corners:
            for temperature in self.temperatures:
                for rs in self.rs_values:
                    record = {"corner": corner.name, "temp": temperature, "rs": rs}
                    low = self.clamp_at(corner, temperature, rs, self.conditions.source_low)
                    high = self.clamp_at(corner, temperature, rs, self.vdd)
                    record.update(clamp_3v0=low, clamp_5v5=high, rise=high - low, overshoot=self.overshoot(corner, temperature, rs))
                    for source, name in ((self.conditions.source_low, "3v0"), (self.vdd, "5v5")):
                        for card in (False, True):
                            loop, _ = self.loop(corner, temperature, rs, source, card)
                            suffix = "_card" if card else ""
                            record[f"crossover_hz_{name}{suffix}"] = loop.crossover() / (2 * math.pi)
                            record[f"zero_hz_{name}{suffix}"] = loop.zero / (2 * math.pi)
                            record[f"margin_deg_{name}{suffix}"] = loop.margin()
                            record[f"gm_amp_{name}{suffix}"] = loop.gm_amp
                    rows.append(record)
        quiescent = []
        for corner in self.corners:
            for temperature in self.temperatures:
                plain = self.quiescent(corner, temperature, card=False)
                card = self.quiescent(corner, temperature, card=True)
                quiescent.append({"corner": corner.name, "temp": temperature, "iq": plain["total"], "iq_card": card["total"],
                                  **{f"{part}": value for part, value in plain.items() if part != "total"}})
        return rows, quiescent

    # Sizes and predictions for sizing.json
    def sizes(self):
        mos = {}
        named = {"MB": self.mb, "MT": self.mb, "MS": self.shunt}
        for group, names in GROUPS.items():
            named.update({name: self.devices[group] for name in names})
        for name in ("MB", "MT", "M1", "M2", "M3", "M4", "M5", "M6", "M7", "M8", "MS"):
            device = named[name]
            table = {"kind": "pfet" if device.model == PFET else "nfet", "w": round(device.width, 6), "l": device.length}
            if device.fingers > 1:
                table["nf"] = device.fingers
            mos[name] = table
        return {"divider": dict(self.divider), "bias_resistor": dict(self.bias_resistor), "mos": mos,
                "cap": {name: dict(table) for name, table in self.caps.items()}}

    def check(self, loop, quiescent):
        """Stop with the limit that the sized limiter misses, where and by how much."""
        for record in loop:
            where = f"at {record['corner']} {record['temp']:g} C and {record['rs']:g} ohm"
            for name in ("clamp_3v0", "clamp_5v5"):
                if record[name] > self.clamp_high:
                    _over(f"predicted {name}", record[name], self.clamp_high, "V", where)
                if record[name] < self.clamp_low:
                    _over(f"predicted {name}", record[name], self.clamp_low, "V", where)
            if record["rise"] > self.rise_max:
                _over("predicted rise", record["rise"], self.rise_max, "mV", where, 1e3)
            if record["overshoot"] > self.overshoot_max:
                _over("predicted overshoot", record["overshoot"], self.overshoot_max, "V", where)
            for name in ("margin_deg_3v0", "margin_deg_5v5", "margin_deg_3v0_card", "margin_deg_5v5_card"):
                if record[name] < self.margin_min:
                    _over(f"predicted {name}", record[name], self.margin_min, "deg", where)
        for record in quiescent:
            where = f"at {record['corner']} {record['temp']:g} C"
            for name in ("iq", "iq_card"):
                if record[name] > self.iq_max:
                    _over(f"predicted quiescent current ({name})", record[name], self.iq_max, "uA", where, 1e6)
        for row in self.mismatch_rows:
            spread = 3 * self.sigma
            if self.clamp + spread > row.high or self.clamp - spread < row.low:
                _over(f"predicted clamp plus 3 sigma for {row.name}", self.clamp + spread, row.high, "V", "at tt and 27 C")
        area = self.area_estimate()["total"]
        if area > self.area_max:
            _over("area estimate", area, self.area_max, "um2", "of the whole limiter")

    def record(self):
        """Everything that sizing.json holds."""
        loop, quiescent = self.predictions()
        self.check(loop, quiescent)
        typical = self.typical()
        least_alpha, where, temperature = self.least_alpha
        alpha = self.loop(typical, 27.0, max(self.rs_values), self.conditions.source_low, card=False)[0].alpha
        design = {
            "clamp_target": self.clamp,
            "divider_current_worst": {"value": self.choices.get("divider", "current"), "corner": self.divider_worst[0], "temp": self.divider_worst[1]},
            "bias_current_worst": self.bias_design_current,
            "tail_current_tt": self.tail,
            "shunt_full_current": self.full_current,
            "shunt_peak_current": self.peak_current,
            "alpha": alpha,
            "least_alpha": {"value": least_alpha, "corner": where, "temp": temperature},
            "cff": self.capacitance("CFF"),
            "cg": self.capacitance("CG"),
        }
        parts = self.sigma_parts()
        mismatch = {"three_sigma": 3 * self.sigma, **{f"three_sigma_{name}": 3 * value for name, value in parts.items()}}
        return {"devices": self.sizes(), "design": design, "loop": loop, "quiescent": quiescent,
                "mismatch": mismatch, "area": self.area_estimate()}


def rounded(value):
    """A record with every float to six significant figures, as sizing.json holds it."""
    if isinstance(value, float):
        return float(f"{value:.6g}")
    if isinstance(value, dict):
        return {key: rounded(item) for key, item in value.items()}
    if isinstance(value, list):
        return [rounded(item) for item in value]
    return value


def size_limiter(limits, conditions, choices, tables):
    """The sized limiter and its predictions, ready for sizing.json."""
    from minshunt.spec import Spec

    sizer = Sizer(Spec(limits), Conditions(conditions), Choices(choices), tables).run()
    record = sizer.record()
    record = {"generator": "written by minshunt size limiter; do not edit",
              "inputs": {"limits": str(limits), "conditions": str(conditions), "choices": str(choices)}, **record}
    return rounded(record)
