"""Bandgap netlist and bench decks"""

import numpy as np

from minshunt.blocks.bandgap.sizing import Conditions
from minshunt.errors import MinshuntError
from minshunt.spec import Spec
from minshunt.templates import render

BENCHES = ("tempco", "dc", "start", "restart", "step", "ac")

# Steps of the temperature sweep to choose from, C
TEMPERATURE_STEPS = (75.0, 50.0, 30.0, 25.0, 15.0, 10.0, 5.0)

# Averaging window of a settled VREF, s
SETTLED = 2e-6

# Nets that the operating points start from. The pnp nodes and the tail follow VBE, so a guess
# made at 27 C pushes a solve at -25 C into the zero-current state; the amplifier's output and
# the logic levels hold over the whole range.
NODESET_NETS = ("VREF", "X1", "Y", "S", "SB", "H", "HB", "D", "DB", "READY")


def temperature_step(sweep, vref, low, high, error):
    """The largest step whose sampling can miss the highest or lowest VREF by no more than error.

    Near an extreme VREF is a parabola, which a step h misses by at most its curvature times h^2/8."""
    sweep = np.asarray(sweep, dtype=float)
    vref = np.asarray(vref, dtype=float)
    if len(sweep) != len(vref):
        raise MinshuntError(f"the predicted sweep has {len(sweep)} temperatures and {len(vref)} values of VREF")
    if len(sweep) < 3:
        raise MinshuntError("the temperature step needs three or more predicted points")
    spacing = float(sweep[1] - sweep[0])
    if spacing == 0 or not np.allclose(np.diff(sweep), spacing):
        raise MinshuntError("the predicted sweep's temperatures must move in even steps")
    curvature = float(np.max(np.abs(np.diff(vref, 2)))) / spacing**2
    for step in TEMPERATURE_STEPS:
        count = (high - low) / step
        if abs(count - round(count)) < 1e-9 and curvature * step**2 / 8 <= error:
            return step, curvature * step**2 / 8
    raise MinshuntError(f"no temperature step of {min(TEMPERATURE_STEPS):g} C or more keeps the sweep's error under {error * 1e3:g} mV")


def values(sizing, conditions, spec):
    """Every value that the bench templates take."""
    missing = [net for net in NODESET_NETS if net not in sizing["guess"]]
    if missing:
        raise MinshuntError(f"the sizing's guess has no {', '.join(missing)}")
    guess = {net: sizing["guess"][net] for net in NODESET_NETS}
    typical = next(record for record in sizing["tempco"] if record["corner"] == "tt")
    get = conditions.get
    low, high = get("tempco", "low", positive=False), get("tempco", "high")
    sweep = np.array(sizing["tempco_sweep"]["temperatures"])
    step, _ = temperature_step(sweep, sizing["tempco_sweep"]["vref_tt"], low, high, get("tempco", "error"))
    nominal = get("supply", "nominal")
    bottom = get("headroom", "bottom")
    increment = get("headroom", "step")
    common = {"guess": guess, "predicted": f"{typical['vref_27']:.4g}", "window": get("confirm", "window"), "nominal": nominal,
              "ceiling": get("transient", "ceiling")}
    hold_low, hold_high = get("hold", "low"), get("hold", "high")
    down_points = round((nominal - bottom) / increment)
    if abs(down_points * increment - (nominal - hold_low)) > 1e-9 and round((nominal - hold_low) / increment) > down_points:
        raise MinshuntError(f"the dc sweep down to {bottom:g} V does not reach the hold of {hold_low:g} V")
    pause = get("restart", "before")
    bit = 1 / get("restart", "bit_rate")
    after = get("start", "after")
    hold = get("step", "hold")
    up = 10e-6
    down = up + hold
    back = down + hold
    ramp = back + hold
    fall = get("release", "time")
    return {
        "tempco": dict(common, low=f"{low:g}", high=f"{high:g}", step=f"{step:g}"),
        "dc": dict(common, bottom=bottom, top=get("line", "high"), step=increment, line_low=get("line", "low"),
                   level=spec.row("headroom").high, window_headroom=get("headroom", "window"),
                   low_index=round((nominal - hold_low) / increment), high_index=round((hold_high - bottom) / increment)),
        "start": dict(common, after=f"{after:g}", threshold=get("start", "threshold"), window=f"{SETTLED:g}"),
        "restart": dict(common, supply=get("restart", "source"), rs=get("restart", "rs"), cload=get("restart", "cload"),
                        pause=pause, edge=10e-9, bit=bit, run=pause + bit + after, threshold=get("start", "threshold"),
                        window=SETTLED),
        "step": dict(common, low=get("step", "low"), high=get("step", "high"), edge=get("step", "edge"), up=up, down=down,
                     back=back, ramp=ramp, fall=fall, bottom=get("release", "bottom"), run=ramp + fall + 10e-6,
                     window=get("step", "window"), window_time=SETTLED),
        "ac": dict(common, low=f"{get('ac', 'low'):g}", high=f"{get('ac', 'high'):g}", points=int(get("ac", "points")),
                   carrier=f"{get('ac', 'carrier'):g}"),
    }


def render_bench(name, value):
    return render(f"bandgap/{name}.spice.j2", **value)
