"""Bandgap sizing"""

import math
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

from minshunt.blocks.bandgap import circuit, core
from minshunt.blocks.bandgap.smallsignal import Model
from minshunt.blocks.limiter.sizing import Choices, Device, grow_cheapest, rounded
from minshunt.errors import MinshuntError
from minshunt.kit import cards
from minshunt.kit import devices as kit
from minshunt.report import greatest, least

NFET = kit.NFET_5V
PFET = kit.PFET_5V

# Fingers of one device past which the sizing gives up
MOST_FINGERS = 400

# Mismatch parts of VREF, in the order the record lists them
PARTS = ("R1", "R2A", "R2B", "Q1", "Q2", "pair", "mirror")


class Conditions(Choices):
    """The bench conditions that the limits give only in words."""

    def __init__(self, path):
        super().__init__(path, "conditions file")


def _over(what, value, limit, unit, where, scale=1.0):
    raise MinshuntError(f"{what} of {value * scale:.4g} {unit} {where} is past the limit of {limit * scale:.4g} {unit} "
                        f"by {abs(value - limit) * scale:.3g} {unit}")


@dataclass(frozen=True)
class Resistor:
    width: float
    segment_length: float
    segments: int


class Sizer:
    """Sizes the bandgap from its specification, conditions, choices, the device tables and the kit's pnp."""

    def __init__(self, spec, conditions, choices, tables, folder):
        self.spec = spec
        self.conditions = conditions
        self.choices = choices
        self.tables = tables
        self.folder = Path(folder)
        self.resistor = cards.high_po()
        self.xhigh = cards.xhigh_po()
        self.mim = cards.mim()
        self.pnp = kit.PNP_LARGE
        self.pnp_mismatch = cards.pnp_mismatch(self.pnp)

        # Limits of the specification
        self.vref_low = spec.row("vref_least").low
        self.vref_high = spec.row("vref_greatest").high
        self.drift_max = spec.row("drift").high
        self.line_max = spec.row("line").high
        self.headroom_max = spec.row("headroom").high
        self.supply_max = min(spec.row("supply_low").high, spec.row("supply_high").high)
        self.carrier_min = spec.row("psrr_carrier").low
        self.band_min = spec.row("psrr_worst").low
        self.area_max = spec.row("area").high
        self.temperatures = spec.row("supply_low").temperatures
        if not self.temperatures:
            raise MinshuntError(f"{spec.path}: the supply_low row must list its temperatures")
        self.corners = spec.corners
        self.vdd = greatest(self.corners, lambda corner: corner.vdd).vdd
        self.sweep = np.arange(conditions.get("tempco", "low", positive=False), conditions.get("tempco", "high") + 1e-9, 5.0)
        self.pnp_tables = {}

    def typical(self):
        for corner in self.corners:
            if corner.process == "tt":
                return corner
        raise MinshuntError(f"{self.spec.path}: no corner has the tt process")

    def table(self, corner):
        if corner.name not in self.pnp_tables:
            self.pnp_tables[corner.name] = core.pnp_table(self.pnp, corner, self.folder / f"pnp_{corner.name}")
        return self.pnp_tables[corner.name]

    # Core
    def chain(self, resistor, corner, temperature):
        return resistor.segments * self.resistor.segment(resistor.width, resistor.segment_length, corner.res, temperature, corner.process)

    def parts(self, corner, temperature, ratio=None, r1=None, r2=None, **changes):
        r1 = r1 or self.r1
        r2 = r2 or self.r2
        resistance = self.chain(r2, corner, temperature)
        found = core.Parts(self.chain(r1, corner, temperature), resistance, resistance, ratio or self.ratio)
        return replace(found, **changes)

    def sweep_vref(self, corner, **changes):
        table = self.table(corner)
        return np.array([core.solve(table, self.parts(corner, temperature, **changes), temperature).vref for temperature in self.sweep])

    def size_core(self, ratio):
        """R1 from the branch current, then the R2 segment count of least drift at tt."""
        width = self.choices.get("core", "resistor_width")
        current = self.choices.get("core", "branch_current")
        segments = int(self.choices.get("core", "r1_segments"))
        typical = self.typical()
        r1 = core.thermal_voltage(27.0) * math.log(ratio) / current

        # Segment length whose chain of R1 segments gives R1 at 27 C, on a 10 nm grid
        per = r1 / segments
        low, high = kit.HIGH_PO_MIN_L, kit.HIGH_PO_MAX_L
        if not self.resistor.segment(width, low, typical.res, 27.0) <= per <= self.resistor.segment(width, high, typical.res, 27.0):
            raise MinshuntError(f"R1 of {r1 / 1e3:.4g} kohm in {segments} segments needs a segment outside {low:g} to {high:g} um")
        for _ in range(60):
            middle = (low + high) / 2
            if self.resistor.segment(width, middle, typical.res, 27.0) < per:
                low = middle
            else:
                high = middle
        length = round(low, 2)
        r1_chain = Resistor(width, length, segments)

        # R2 segments: near the ratio that the core's first-order zero drift asks for, the count of least drift
        best = None
        guess = segments * 7.3 * math.log(24) / math.log(ratio)
        for count in range(max(1, int(guess * 0.7)), int(guess * 1.3) + 2):
            vref = self.sweep_vref(typical, ratio=ratio, r1=r1_chain, r2=Resistor(width, length, count))
            drift = float(vref.max() - vref.min())
            if best is None or drift < best[0]:
                best = (drift, count)
        return r1_chain, Resistor(width, length, best[1])

    # Transistors
    def point(self, device, corner, temperature, current, vds, vsb=0.0):
        table = self.tables.table(device.model, corner.process)
        line = table.line(temperature, device.length, device.finger_width, min(max(vds, 0.05), 2.5), min(max(vsb, 0.0), 0.6))
        vgs = line.vgs_for_density(current / device.width)
        return line.at(vgs).times(device.fingers)

    def start(self, section, model, current):
        length = self.choices.get(section, "length")
        finger_width = self.choices.get(section, "finger_width")
        gm_id = self.choices.get(section, "gm_id")
        line = self.tables.table(model, "tt").line(27.0, length, finger_width, 1.0, 0.0)
        density = line.at(line.vgs_for_gm_id(gm_id)).density
        return Device(model, length, finger_width, max(1, math.ceil(current / density / finger_width - 1e-9)))

    def units(self, count):
        return Device(PFET, self.choices.get("unit", "length"), self.choices.get("unit", "finger_width"), count)

    def size_amplifier(self):
        tail = self.choices.get("amplifier", "tail_current")
        unit = self.choices.get("amplifier", "unit_current")
        branch = self.choices.get("core", "branch_current")
        counts = {"MP7": 2 * branch / unit, "step": unit / (tail / 2)}
        if abs(counts["MP7"] - round(counts["MP7"])) > 1e-6 or round(counts["MP7"]) < 1:
            raise MinshuntError(f"MP7 takes {counts['MP7']:.4g} units of {unit:g} A, not a whole number")
        self.output_units = round(counts["MP7"])
        self.tail = None
        self.fixed = self.read_fixed()

        # MN5 runs at the mirror's density, so its finger count is the mirror's times this step
        step = counts["step"]
        if step > 1:
            raise MinshuntError(f"the unit current {unit:g} A is over half the tail, so MN5 would outgrow the mirror")
        self.step = step
        self.devices = {group: self._whole(group, self.start(group, model, tail / 2)) for group, model in (("pair", PFET), ("mirror", NFET))}
        target = self.choices.get("mismatch", "target")

        # Add the fingers that lower the variance of VREF most for the gate area they add
        def grow(group, device):
            grown = self._whole(group, device.more())
            return None if grown.fingers > MOST_FINGERS else grown

        devices, sigma = grow_cheapest(self.devices, self.sigma, target, grow, lambda group, device, grown: grown.area - device.area)
        if devices is None:
            raise MinshuntError(f"3 sigma of VREF stays at {3 * sigma * 1e3:.3g} mV with the pair and mirror at "
                                f"{MOST_FINGERS} fingers, over the target of {target * 1e3:.3g} mV")
        self.devices = devices
        self.devices["stage"] = self.stage(self.devices["mirror"])
        self.size_tail()

    def read_fixed(self):
        """Start-up and READY transistors as the choices give them: width, length and fingers, each finger a table width."""
        found = {}
        for section in ("startup", "ready"):
            table = self.choices.tables.get(section)
            if not isinstance(table, dict):
                raise MinshuntError(f"{self.choices.path}: section [{section}] is missing")
            for key, value in table.items():
                if not isinstance(value, list):
                    continue
                where = f"{self.choices.path} [{section}] {key}"
                numbers = all(isinstance(item, (int, float)) and not isinstance(item, bool) for item in value)
                if len(value) != 3 or not numbers or int(value[2]) != value[2] or value[2] < 1:
                    raise MinshuntError(f"{where}: give width, length and a whole number of fingers, not {value!r}")
                found[key] = (float(value[0]), float(value[1]), int(value[2]), where)
        named = {}
        used = set()
        for name in circuit.MOS_NETS:
            if not name.startswith(("MS", "MR")):
                continue
            key = name if name in found else {"MSIP": "inverter_p", "MSIN": "inverter_n"}.get(name)
            if key is None:
                key = "switch_p" if circuit.kind(name) == "pfet" else "switch_n"
            if key not in found:
                raise MinshuntError(f"{self.choices.path}: no size for {name} ({key})")
            width, length, fingers, where = found[key]
            model = PFET if circuit.kind(name) == "pfet" else NFET
            grid = self.tables.table(model, "tt").grid
            finger = width / fingers
            if not any(abs(finger - table_width) < 1e-9 for table_width in grid.widths):
                raise MinshuntError(f"{where}: finger width {finger:g} um is not a table width {list(grid.widths)}")
            if not any(abs(length - table_length) < 1e-9 for table_length in grid.lengths):
                raise MinshuntError(f"{where}: length {length:g} um is not a table length {list(grid.lengths)}")
            used.add(key)
            named[name] = Device(model, length, finger, fingers)
        unused = sorted(set(found) - used)
        if unused:
            raise MinshuntError(f"{self.choices.path}: no transistor takes the sizes {', '.join(unused)}")
        return named

    def tail_resistance(self, corner, temperature, coefficients=False):
        """The tail chain in ohms. ngspice drops the card's temperature coefficients, so they apply only on request."""
        tail = self.tail
        return tail.segments * self.xhigh.segment(tail.width, tail.segment_length, corner.res, temperature if coefficients else None)

    def size_tail(self):
        """Segments of the tail chain that give the tail current at tt, 27 C and the nominal supply."""
        width = self.choices.get("tail", "width")
        length = self.choices.get("tail", "segment_length")
        try:
            kit.xhigh_po(width)
        except MinshuntError as error:
            raise MinshuntError(f"{self.choices.path} [tail]: {error}") from None
        current = self.choices.get("amplifier", "tail_current")
        typical = self.typical()
        self.tail = Resistor(width, length, 1)
        _, nodes, _, _, _ = self.amplifier_points(self.devices, typical, 27.0, tail_current=current)
        segment = self.xhigh.segment(width, length, typical.res)
        segments = max(2, round((self.vdd - nodes["T"]) / current / segment))
        self.tail = Resistor(width, length, segments)

    def stage(self, mirror):
        """MN5 at the mirror's density."""
        return Device(NFET, mirror.length, mirror.finger_width, round(mirror.fingers * self.step))

    def _whole(self, group, device):
        """The device grown to whole units of its common-centroid array, and for the mirror to a whole MN5."""
        units = self.choices.get(group, "units")
        if units != int(units):
            raise MinshuntError(f"{self.choices.path} [{group}] units must be a whole number, not {units:g}")
        fingers = device.fingers
        while fingers % int(units) or (group == "mirror" and abs(fingers * self.step - round(fingers * self.step)) > 1e-6):
            fingers += 1
        return Device(device.model, device.length, device.finger_width, fingers)

    # Mismatch
    def sensitivities(self, corner=None, temperature=27.0):
        """Change of VREF for a unit relative change of each resistor and pnp, and for 1 V at the amplifier's input."""
        corner = corner or self.typical()
        table = self.table(corner)
        base = core.solve(table, self.parts(corner, temperature), temperature).vref
        step = 1e-4
        found = {}
        for name, changes in (("R1", {"r1": None}), ("R2A", {"r2a": None}), ("R2B", {"r2b": None}),
                              ("Q1", {"single_scale": 1 + step}), ("Q2", {"array_scale": 1 + step}), ("offset", {"offset": step})):
            parts = self.parts(corner, temperature)
            if name.startswith("R"):
                key = {"R1": "r1", "R2A": "r2a", "R2B": "r2b"}[name]
                parts = replace(parts, **{key: getattr(parts, key) * (1 + step)})
            else:
                parts = replace(parts, **changes)
            found[name] = (core.solve(table, parts, temperature).vref - base) / step
        return found

    def amplifier_points(self, devices, corner, temperature, vrec=None, tail_current=None, coefficients=False):
        """Operating points of the amplifier with the core at its solution.

        The tail current is the drop across the tail chain, solved with the pair's gate-source voltage,
        unless tail_current fixes it."""
        vrec = self.vdd if vrec is None else vrec
        solution = core.solve(self.table(corner), self.parts(corner, temperature), temperature)
        branch = solution.current_array
        unit = (solution.current_single + solution.current_array) / self.output_units
        diode = self.diode(self.units(1), corner, temperature, unit)
        top = vrec - diode.vgs
        tail = tail_current or self.choices.get("amplifier", "tail_current")
        resistance = None if tail_current or self.tail is None else self.tail_resistance(corner, temperature, coefficients)
        pair = mirror = None
        source = solution.node + 0.8
        for _ in range(8):
            mirror = self.diode(devices["mirror"], corner, temperature, tail / 2)
            pair = self.point(devices["pair"], corner, temperature, tail / 2, source - mirror.vgs)
            source = solution.node + pair.vgs
            if resistance is not None:
                tail = max(vrec - source, 1e-3) / resistance
        points = {
            "MP1": pair, "MP2": pair, "MN3": mirror,
            "MN4": self.point(devices["mirror"], corner, temperature, tail / 2, mirror.vgs),
            "MN5": self.point(self.stage(devices["mirror"]), corner, temperature, unit, top),
            "MP6": diode,
            "MP7": self.point(self.units(self.output_units), corner, temperature, solution.current_single + branch, vrec - solution.vref),
        }
        nodes = {"VREF": solution.vref, "A": solution.node, "B": solution.node, "C": solution.node - branch * self.chain(self.r1, corner, temperature),
                 "T": source, "X0": mirror.vgs, "X1": mirror.vgs, "Y": top}
        if self.tail is not None:
            # start-up off and READY high: the logic nodes at the rails, the kick tap one segment above T
            kick = self.choices.get("startup", "kick_segments") / self.tail.segments
            nodes.update({"K": source + kick * (vrec - source), "S": vrec, "SB": 0.0, "H": vrec, "HB": 0.0, "D": vrec, "DB": 0.0, "READY": vrec})
        return points, nodes, solution, tail, unit

    def diode(self, device, corner, temperature, current):
        vds = 1.0
        for _ in range(4):
            found = self.point(device, corner, temperature, current, vds)
            vds = found.vgs
        return found

    def offset_sigma(self, devices):
        """Sigma of the amplifier's input offset from the pair's and the mirror's threshold mismatch."""
        points = self.amplifier_points(devices, self.typical(), 27.0)[0]
        pair = math.sqrt(2) * cards.vth_mismatch(PFET) / math.sqrt(devices["pair"].area)
        mirror = math.sqrt(2) * cards.vth_mismatch(NFET) / math.sqrt(devices["mirror"].area) * points["MN3"].gm / points["MP1"].gm
        return pair, mirror

    def sigma_parts(self, devices=None):
        devices = devices or self.devices
        gains = self.sensitivities()
        r1 = self.resistor.sigma(self.r1.width, self.r1.segment_length) / math.sqrt(self.r1.segments)
        r2 = self.resistor.sigma(self.r2.width, self.r2.segment_length) / math.sqrt(self.r2.segments)
        pnp = self.pnp_mismatch
        # The gain's mismatch moves VBE through the emitter's share of the collector current
        beta = self.choices_beta()
        single = math.hypot(pnp.saturation, pnp.gain / (1 + beta))
        array = single / math.sqrt(self.ratio)
        pair, mirror = self.offset_sigma(devices)
        return {"R1": abs(gains["R1"]) * r1, "R2A": abs(gains["R2A"]) * r2, "R2B": abs(gains["R2B"]) * r2,
                "Q1": abs(gains["Q1"]) * single, "Q2": abs(gains["Q2"]) * array,
                "pair": abs(gains["offset"]) * pair, "mirror": abs(gains["offset"]) * mirror}

    def choices_beta(self):
        # the kit's pnp gain is near 16; the gain term is a small share of the pnp's part
        return 16.0

    def sigma(self, devices=None):
        return math.sqrt(sum(value**2 for value in self.sigma_parts(devices).values()))

    # Loop
    def model(self, corner, temperature, cc_units, vrec=None):
        points, nodes, solution, _, _ = self.amplifier_points(self.devices, corner, temperature, vrec)
        nets = {"MP1": ("X0", "A", "T"), "MP2": ("X1", "B", "T"), "MN3": ("X0", "X0", "VSS"), "MN4": ("X1", "X0", "VSS"),
                "MN5": ("Y", "X1", "VSS"), "MP6": ("Y", "Y", "VREC"), "MP7": ("VREF", "Y", "VREC")}
        caps = {
            ("X1", "VSS"): cc_units * self.capacitance("cc_side", corner),
            ("VREF", "B"): self.choices.get("loop", "cfb_units") * self.capacitance("cfb_side", corner),
            ("Y", "VREC"): self.capacitance("cy_side", corner),
            ("VREF", "VSS"): self.capacitance("cref_side", corner),
        }
        vt = core.thermal_voltage(temperature)
        return Model(r2a=self.chain(self.r2, corner, temperature), r2b=self.chain(self.r2, corner, temperature),
                     tail=self.tail_resistance(corner, temperature),
                     r1=self.chain(self.r1, corner, temperature), g_single=solution.current_single / vt,
                     g_array=solution.current_array / vt,
                     points={name: (*nets[name], points[name]) for name in nets}, caps=caps)

    def capacitance(self, key, corner):
        side = self.choices.get("loop", key)
        return self.mim.capacitance(side, side, corner.cap)

    def size_loop(self):
        """The fewest Miller units that hold the phase margin at every corner and temperature."""
        target = self.choices.get("loop", "margin")
        for units in range(1, 41):
            worst = least(((corner, temperature) for corner in self.corners for temperature in self.temperatures),
                          lambda pair: self._margin(self.model(pair[0], pair[1], units)))
            margin = self._margin(self.model(worst[0], worst[1], units))
            if margin >= target:
                self.cc_units = units
                return
        raise MinshuntError(f"no Miller bank of up to 40 units holds a phase margin of {target:g} deg")

    @staticmethod
    def _margin(model):
        margin = model.margin()[1]
        return -math.inf if math.isnan(margin) else margin

    def run(self):
        # Each ratio with its resistors and amplifier, then the one of least 3 sigma that meets the target
        target = self.choices.get("mismatch", "target")
        ratios = self.choices.tables.get("core", {}).get("ratios")
        if not isinstance(ratios, list) or not ratios or not all(isinstance(value, int) and value >= 2 for value in ratios):
            raise MinshuntError(f"{self.choices.path} [core]: ratios must be a list of whole numbers of 2 or more")
        tried = []
        for ratio in sorted(ratios):
            self.ratio = ratio
            self.r1, self.r2 = self.size_core(ratio)
            try:
                self.size_amplifier()
            except MinshuntError as error:
                tried.append((math.inf, ratio, str(error)))
                continue
            area = sum(device.area for device in self.devices.values())
            tried.append((area, ratio, None))
        usable = [item for item in tried if item[2] is None]
        if not usable:
            raise MinshuntError("; ".join(f"ratio 1:{ratio}: {error}" for _, ratio, error in tried))
        _, self.ratio, _ = least(usable, lambda item: item[0])
        self.r1, self.r2 = self.size_core(self.ratio)
        self.size_amplifier()
        self.size_loop()
        self.tried = tried
        return self

    # Predictions
    def supply(self, corner, temperature, vrec, coefficients=False):
        """Current drawn from VREC: both branches, the output mirror's diode and the tail."""
        _, _, solution, tail, unit = self.amplifier_points(self.devices, corner, temperature, vrec, coefficients=coefficients)
        return solution.current_single + solution.current_array + unit + tail

    def headroom(self, corner, temperature):
        """Lowest VREC that leaves the output devices their saturation voltage and the tail half its current."""
        saturation = self.choices.get("headroom", "saturation")
        points, nodes, _, tail, _ = self.amplifier_points(self.devices, corner, temperature)
        half = nodes["T"] + tail / 2 * self.tail_resistance(corner, temperature)
        return max(half, nodes["VREF"] + saturation, points["MP6"].vgs + saturation)

    def predictions(self):
        band = np.logspace(math.log10(self.conditions.get("ac", "low")), math.log10(self.conditions.get("ac", "high")),
                           int(self.conditions.get("ac", "points") * math.log10(self.conditions.get("ac", "high") / self.conditions.get("ac", "low"))) + 1)
        carrier = self.conditions.get("ac", "carrier")
        span = self.conditions.get("line", "high") - self.conditions.get("line", "low")
        tempco, places = [], []
        for corner in self.corners:
            vref = self.sweep_vref(corner)
            tempco.append({"corner": corner.name, "vref_27": float(np.interp(27.0, self.sweep, vref)), "vref_least": float(vref.min()),
                           "vref_greatest": float(vref.max()), "drift": float(vref.max() - vref.min())})
            for temperature in self.temperatures:
                model = self.model(corner, temperature, self.cc_units)
                crossover, margin = model.margin()
                gains = np.abs(model.supply_gain(np.concatenate(([band[0], carrier], band))))
                places.append({
                    "corner": corner.name, "temp": temperature,
                    "iq_2v0": self.supply(corner, temperature, self.conditions.get("hold", "low")),
                    "iq_2v46": self.supply(corner, temperature, self.conditions.get("hold", "high")),
                    "iq_2v0_coefficients": self.supply(corner, temperature, self.conditions.get("hold", "low"), True),
                    "iq_2v46_coefficients": self.supply(corner, temperature, self.conditions.get("hold", "high"), True),
                    "vmin": self.headroom(corner, temperature),
                    "line": float(gains[0] * span),
                    "psrr_13m56": float(-20 * math.log10(gains[1])),
                    "psrr_least": float(-20 * math.log10(gains[2:].max())),
                    "crossover_hz": crossover, "margin_deg": margin,
                })
        return tempco, places

    def area_estimate(self):
        """Drawn area of the devices with their generators' overhead, and the wiring and gaps that the utilization leaves."""
        def mos(device, ring=2.0):
            return (device.fingers * (device.length + 0.95) + 0.95 + ring) * (device.finger_width + 1.0 + ring)

        def chain(resistor, count):
            return count * resistor.segments * (resistor.width + 0.48) * (resistor.segment_length + 2 * 2.7)

        pitch = self.choices.get("area", "pnp_pitch")
        side = math.ceil(math.sqrt(self.ratio + 1)) + 2
        space = kit.MIM_SPACE
        caps = self.cc_units * (self.choices.get("loop", "cc_side") + space) ** 2
        caps += self.choices.get("loop", "cfb_units") * (self.choices.get("loop", "cfb_side") + space) ** 2
        caps += sum((self.choices.get("loop", key) + space) ** 2 for key in ("cy_side", "cref_side"))
        caps += (self.choices.get("startup", "cs_side") + space) ** 2
        caps += sum((self.choices.get("ready", key) + space) ** 2 for key in ("cd_side", "cr_side"))
        core = {"pnp_array": (side * pitch) ** 2, "resistors": chain(self.r1, 1) + chain(self.r2, 2) + chain(self.tail, 1)}
        parts = core | {
            # The capacitors lie on the third and fourth metal over the core; only what does not fit there adds area
            "capacitors": max(0.0, caps - sum(core.values())),
            "amplifier": 2 * mos(self.devices["pair"]) + 2 * mos(self.devices["mirror"]) + mos(self.devices["stage"])
                         + mos(self.units(1)) + mos(self.units(self.output_units)),
            "start-up and ready": sum(mos(device) for device in self.fixed.values()),
        }
        utilization = self.choices.get("area", "utilization")
        if utilization >= 1:
            raise MinshuntError(f"{self.choices.path} [area] utilization must be under 1, not {utilization:g}")
        parts["wiring"] = sum(parts.values()) * (1 / utilization - 1)
        parts["total"] = sum(parts.values())
        return parts

    def check(self, tempco, places, sigma, area):
        """Stop with the limit that a prediction misses, where and by how much."""
        for record in tempco:
            where = f"at {record['corner']} from -25 C to 125 C"
            if record["vref_least"] - 3 * sigma < self.vref_low:
                _over("predicted lowest VREF less 3 sigma", record["vref_least"] - 3 * sigma, self.vref_low, "V", where)
            if record["vref_greatest"] + 3 * sigma > self.vref_high:
                _over("predicted highest VREF plus 3 sigma", record["vref_greatest"] + 3 * sigma, self.vref_high, "V", where)
            if record["drift"] > self.drift_max:
                _over("predicted drift", record["drift"], self.drift_max, "mV", where, 1e3)
        for record in places:
            where = f"at {record['corner']} {record['temp']:g} C"
            for name in ("iq_2v0", "iq_2v46"):
                if record[name] > self.supply_max:
                    _over(f"predicted supply current ({name})", record[name], self.supply_max, "uA", where, 1e6)
            if record["vmin"] > self.headroom_max:
                _over("predicted headroom", record["vmin"], self.headroom_max, "V", where)
            if record["line"] > self.line_max:
                _over("predicted line", record["line"], self.line_max, "mV", where, 1e3)
            if record["psrr_13m56"] < self.carrier_min:
                _over("predicted rejection at the carrier", record["psrr_13m56"], self.carrier_min, "dB", where)
            if record["psrr_least"] < self.band_min:
                _over("predicted least rejection over the band", record["psrr_least"], self.band_min, "dB", where)
        if area > self.area_max:
            _over("area estimate", area, self.area_max, "um2", "of the whole bandgap")

    def sizes(self):
        def mos(device):
            table = {"kind": "pfet" if device.model == PFET else "nfet", "w": round(device.width, 6), "l": device.length}
            if device.fingers > 1:
                table["nf"] = device.fingers
            return table

        devices = self.devices
        named = {"MP1": devices["pair"], "MP2": devices["pair"], "MN3": devices["mirror"], "MN4": devices["mirror"],
                 "MN5": devices["stage"], "MP6": self.units(1), "MP7": self.units(self.output_units), **self.fixed}
        caps = {"CC": {"w": self.choices.get("loop", "cc_side"), "l": self.choices.get("loop", "cc_side"), "units": self.cc_units}}
        for name, section, key, units in (("CFB", "loop", "cfb_side", int(self.choices.get("loop", "cfb_units"))),
                                          ("CY", "loop", "cy_side", 1), ("CREF", "loop", "cref_side", 1),
                                          ("CS", "startup", "cs_side", 1), ("CD", "ready", "cd_side", 1), ("CR", "ready", "cr_side", 1)):
            side = self.choices.get(section, key)
            caps[name] = {"w": side, "l": side, "units": units}
        resistor = {name: {"width": value.width, "segment_length": value.segment_length, "segments": value.segments}
                    for name, value in (("R1", self.r1), ("R2", self.r2))}
        kick = self.choices.get("startup", "kick_segments")
        if kick != int(kick):
            raise MinshuntError(f"{self.choices.path} [startup]: kick_segments must be a whole number, not {kick:g}")
        tail = {"width": self.tail.width, "segment_length": self.tail.segment_length, "segments": self.tail.segments,
                "kick_segments": int(kick)}
        # READY's sensing tap, counted in segments from VREF
        tap = round(self.choices.get("ready", "tap") * self.r2.segments)
        return {"core": {"ratio": self.ratio, "pnp": self.pnp}, "resistor": resistor, "tail": tail, "ready": {"tap": tap},
                "mos": {name: mos(device) for name, device in named.items()}, "cap": caps}

    def record(self):
        # the sizes must load as the netlist reads them before any prediction is made
        circuit.check_sizes(self.sizes(), f"the sizes from {self.choices.path}")
        tempco, places = self.predictions()
        parts = self.sigma_parts()
        sigma = math.sqrt(sum(value**2 for value in parts.values()))
        area = self.area_estimate()
        self.check(tempco, places, sigma, area["total"])
        typical = self.typical()
        _, nodes, solution, tail, unit = self.amplifier_points(self.devices, typical, 27.0)
        design = {
            "ratio": self.ratio,
            "ratios_tried": [{"ratio": ratio, "amplifier_gate_area": area_tried if error is None else None, "error": error}
                             for area_tried, ratio, error in self.tried],
            "r1_ohm": self.chain(self.r1, typical, 27.0),
            "r2_ohm": self.chain(self.r2, typical, 27.0),
            "branch_current": solution.current_array,
            "tail_current": tail,
            "tail_ohm": self.tail_resistance(typical, 27.0),
            "tail_current_coefficients": {f"{temperature:g}": self.amplifier_points(self.devices, typical, temperature, coefficients=True)[3]
                                          for temperature in self.temperatures},
            "tail_current_no_coefficients": {f"{temperature:g}": self.amplifier_points(self.devices, typical, temperature)[3]
                                             for temperature in self.temperatures},
            "unit_current": unit,
            "cc": self.cc_units * self.capacitance("cc_side", typical),
            "resistor_coefficients": "R1 and R2 are res_high_po, which follows its card in ngspice. The tail chain is res_xhigh_po, "
                                     "whose coefficients ngspice drops: the tail current and supply current are given with and without them",
        }
        mismatch = {"three_sigma": 3 * sigma, **{f"three_sigma_{name}": 3 * value for name, value in parts.items()}}
        sweep = {"temperatures": [float(value) for value in self.sweep], "vref_tt": [float(value) for value in self.sweep_vref(typical)]}
        return {"devices": self.sizes(), "design": design, "guess": nodes, "tempco": tempco, "tempco_sweep": sweep, "places": places,
                "mismatch": mismatch, "area": area}


def size_bandgap(limits, conditions, choices, tables, folder="build/size/bandgap"):
    """The sized bandgap and its predictions, ready for sizing.json."""
    from minshunt.spec import Spec

    sizer = Sizer(Spec(limits), Conditions(conditions), Choices(choices), tables, folder).run()
    record = sizer.record()
    record = {"generator": "written by minshunt size bandgap; do not edit",
              "inputs": {"limits": str(limits), "conditions": str(conditions), "choices": str(choices)}, **record}
    return rounded(record)
