"""Limiter datasheet"""

import math
import re
import shutil
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from minshunt.blocks.limiter.crossings import scratch_config
from minshunt.errors import MinshuntError
from minshunt.signoff_report import Place, Report, place_of
from minshunt.spec import Spec
from minshunt.spice import read_figures, signoff_sim

CONFIG = "signoff/limiter.toml"
LIMITS = "signoff/limiter.limits.toml"
SIGNOFF = "build/signoff/limiter"
TEMPCO = "designs/limiter/tempco.md"
DECKS = "benches/limiter/datasheet"
TYPICAL = Place("tt", 27.0, "1k")

# Agreement of a curve with the figure that signoff reported: volts absolute, the rest relative
VOLT_WINDOW = 1e-3
RATIO_WINDOW = 0.01

PORTS = (
    ("VREC", "rectifier output, the block's supply and the node that it clamps"),
    ("VREF", "reference input, 1.2 V from an ideal source in release 1"),
    ("VSS", "ground and substrate"),
)
DESCRIPTION = (
    "The limiter clamps the rectifier output `VREC` of a passive 13.56 MHz tag or a 6.78 MHz power receiver "
    "at 2.4 V. A 1:1 `res_xhigh_po` divider compares `VREC` with the 1.2 V reference in a 5 V error amplifier, "
    "which turns on an `nfet_g5v0d10v5` shunt from `VREC` to `VSS`. Two MIM capacitors couple fast changes of "
    "`VREC` to the shunt gate, so the loop is a proportional-integral controller that stays stable from "
    "1 kOhm to 10 kOhm of source resistance."
)

# Display units: the scale and name for each unit of the limits file
SCALES = {"V": ((1.0, "V"), (1e-3, "mV")), "A": ((1e-6, "uA"),), "deg": ((1.0, "deg"),), "um2": ((1.0, "um2"),)}


def _display(row):
    """The scale and unit that a row is shown in: mV for voltages of limits under 1 V."""
    choices = SCALES.get(row.unit)
    if not choices:
        raise MinshuntError(f"the row {row.name} has the unit '{row.unit}', which the datasheet can't show")
    bound = min(abs(limit) for limit in (row.low, row.high) if math.isfinite(limit))
    return choices[-1] if bound < 1 and len(choices) > 1 else choices[0]


def _margin_display(row):
    """Margins of voltage rows in mV, the rest as their row."""
    return (1e-3, "mV") if row.unit == "V" else _display(row)


def _show(value, scale, unit, digits=5):
    return f"{value / scale:.{digits}g} {unit}"


def margin(row, value):
    """Distance of a value inside the row's limits to the nearer one, negative outside."""
    return min(value - row.low, row.high - value)


def nearest_limit(row, values):
    """The first of the values with the least margin."""
    worst = values[0]
    for value in values[1:]:
        if margin(row, value.value) < margin(row, worst.value):
            worst = value
    return worst


def _limit_words(row, scale, unit):
    if math.isfinite(row.low) and math.isfinite(row.high):
        return f"{row.low / scale:g} to {row.high / scale:g} {unit}"
    if math.isfinite(row.low):
        return f"at least {row.low / scale:g} {unit}"
    return f"at most {row.high / scale:g} {unit}"


@dataclass(frozen=True)
class Summary:
    row: object
    least: float
    greatest: float
    worst: float
    where: str
    status: str


def summarize(report, spec):
    """Each row of the specification with its range of values and the one nearest a limit.

    The pick is held against the report's own worst figure, so that a report whose figures and
    values disagree fails."""
    found = []
    for row in spec.rows.values():
        values = report.row_values(row.name)
        worst = nearest_limit(row, values)
        figure = report.figure(row.name)
        if not math.isclose(worst.value, figure, rel_tol=1e-9, abs_tol=1e-15):
            raise MinshuntError(f"the report's figure of {row.name}, {figure:.6g}, is not its worst value, {worst.value:.6g}")
        if row.stretch:
            status = f"{report.stretch(row.name)} (stretch)"
        else:
            status = {"pass": "met", "fail": "unmet"}.get(report.status(row.name))
            if status is None:
                raise MinshuntError(f"the report's item {row.name} has the status '{report.status(row.name)}'")
        found.append(Summary(row, min(value.value for value in values), max(value.value for value in values), worst.value,
                             worst.where, status))
    return found


def spec_table(summaries):
    lines = ["| row | limit | worst | where | margin | range | status |", "|---|---|---|---|---|---|---|"]
    for summary in summaries:
        row = summary.row
        scale, unit = _display(row)
        lines.append(f"| {row.name}: {row.about} | {_limit_words(row, scale, unit)} | {_show(summary.worst, scale, unit)} | "
                     f"{summary.where} | {_show(margin(row, summary.worst), *_margin_display(row), 3)} | "
                     f"{summary.least / scale:.5g} to {summary.greatest / scale:.5g} {unit} | {summary.status} |")
    return lines


# Curves

@dataclass(frozen=True)
class Curve:
    bench: str
    place: Place
    name: str
    data: dict
    figures: dict


_RUN = re.compile(r"^(?P<corner>\w+?)_rs_(?P<rs>[^_]+)_temp_(?P<temp>-?[\d.]+)$")


def read_curve(path):
    """{column: values} of a wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise MinshuntError(f"the curve {path} is missing")
    lines = path.read_text().split("\n")
    names = lines[0].split()
    rows = [line.split() for line in lines[1:] if line.strip()]
    if not names or len(rows) < 2:
        raise MinshuntError(f"the curve {path} holds no data")
    try:
        table = np.array(rows, dtype=float)
    except ValueError:
        raise MinshuntError(f"the curve {path} has a line that is not numbers") from None
    if table.ndim != 2 or table.shape[1] != len(names):
        raise MinshuntError(f"the curve {path} has rows of another length than its {len(names)} names")
    if not np.isfinite(table).all():
        raise MinshuntError(f"the curve {path} holds a value that is not finite")
    return {name: table[:, index] for index, name in enumerate(names)}


def read_runs(out, bench, names, printed=("points",)):
    """The curves that a signoff sim run of a datasheet bench wrote, one for each place and file name."""
    folder = Path(out) / "spec" / f"datasheet_{bench}"
    runs = sorted(path for path in folder.glob("*") if path.is_dir()) if folder.is_dir() else []
    if not runs:
        raise MinshuntError(f"signoff sim left no runs of datasheet_{bench} in {out}")
    curves = []
    for run in runs:
        match = _RUN.match(run.name)
        if not match:
            raise MinshuntError(f"the run folder {run} names no corner, rs and temperature")
        place = Place(match["corner"], float(match["temp"]), match["rs"])
        log = run / "run.log"
        figures = read_figures(log.read_text(), list(printed)) if log.is_file() else {}
        if not figures:
            raise MinshuntError(f"the run {run} left no log")
        for name in names:
            curves.append(Curve(bench, place, name, read_curve(run / f"{name}.txt"), figures))
    return curves


def curve_config(config, out):
    """The sign-off configuration with the datasheet decks added as benches."""
    benches = []
    for bench in ("clamp", "step", "ask", "loop"):
        benches += ["", "[[bench]]", f'name = "datasheet_{bench}"', f'deck = "{DECKS}/{bench}.spice"']
    return scratch_config(config, out, benches, "Datasheet curves of the limiter, written by minshunt report limiter")


def worst_place(report, spec, row):
    """Where a row's value lies nearest its limits."""
    worst = nearest_limit(spec.row(row), report.row_values(row))
    if worst.place is None:
        raise MinshuntError(f"the worst value of {row} has no place: {worst.where}")
    return worst.place


def curve_runs(report, spec):
    """(bench, corners, places) of each signoff sim call: every corner for the clamp, the worst places for the rest."""
    clamp = spec.row("clamp_5v5")
    temperatures = ",".join(f"{value:g}" for value in clamp.temperatures)
    resistances = ",".join(f"{value / 1e3:g}k" for value in clamp.rs)
    corners = ",".join(corner.name for corner in spec.corners)
    calls = [("clamp", corners, [("temp", temperatures), ("rs", resistances)])]
    for bench, row in (("step", "step_overshoot"), ("ask", "ask_overshoot")):
        place = worst_place(report, spec, row)
        calls.append((bench, place.corner, [("temp", f"{place.temp:g}"), ("rs", place.rs)]))
    for place in dict.fromkeys((worst_place(report, spec, "phase_margin"), TYPICAL)):
        calls.append(("loop", place.corner, [("temp", f"{place.temp:g}"), ("rs", place.rs)]))
    return calls


FILES = {"clamp": ("clamp", "clamp_low"), "step": ("step_high", "step_low"), "ask": ("ask",), "loop": ("loop_low", "loop_high")}
PRINTED = {"clamp": ("points",), "step": ("points", "tstart", "tsettled", "tstop"), "ask": ("points", "tstart", "tsettled", "tstop"),
           "loop": ("points",)}


def run_curves(report, spec, folder, config=CONFIG, jobs=2):
    """Run the datasheet decks with signoff sim on the extracted netlist. Returns the curves and each command."""
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    scratch = curve_config(config, folder / "limiter.toml")
    calls = curve_runs(report, spec)

    def run(numbered):
        number, (bench, corners, at) = numbered
        command, out = signoff_sim(scratch, f"datasheet_{bench}", corners, folder / f"{number}_{bench}", at=at,
                                   jobs=jobs if bench == "clamp" else 1)
        return " ".join(command), read_runs(out, bench, FILES[bench], PRINTED[bench])

    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        return list(pool.map(run, enumerate(calls)))


# Held points

@dataclass(frozen=True)
class Held:
    plot: str
    place: Place
    point: str
    row: str
    index: int
    curve: float
    signoff: float
    unit: str
    relative: bool = False

    @property
    def window(self):
        return f"{RATIO_WINDOW * 100:g}%" if self.relative else f"{VOLT_WINDOW * 1e3:g} mV"

    @property
    def within(self):
        if self.relative:
            return abs(self.curve - self.signoff) <= RATIO_WINDOW * abs(self.signoff)
        return abs(self.curve - self.signoff) <= VOLT_WINDOW


def _pick(values, index, count, what):
    """The value that a run printed in place index of count, where signoff keeps one of equal values."""
    if len(values) == count:
        return values[index]
    if len(values) == 1:
        return values[0]
    raise MinshuntError(f"the sign-off values hold {len(values)} values of {what}, not {count} or one")


def _at(curve, column, scale_name, target):
    scale = curve.data[scale_name]
    found = np.flatnonzero(np.abs(scale - target) < 1e-6)
    if not found.size:
        raise MinshuntError(f"the {curve.name} curve at {curve.place.where} has no point at {target:g}")
    return float(curve.data[column][found[0]])


def window_mean(time, values, start, stop):
    """Mean over [start, stop] by the trapezoid rule, with the ends interpolated, as ngspice's avg measure takes it."""
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    samples = np.interp(points, time, values)
    return float(np.sum((samples[1:] + samples[:-1]) / 2 * np.diff(points)) / (stop - start))


def transient_figures(curve, start, stop, window):
    """Settled mean over the last window and the peak above it after start."""
    time, vrec = curve.data["time"], curve.data["v(vrec)"]
    # ngspice prints the window to six digits, so an end that close is the run's own
    if time[-1] < stop * (1 - 1e-5):
        raise MinshuntError(f"the {curve.name} curve at {curve.place.where} ends at {time[-1]:g} s, before {stop:g} s")
    stop = min(stop, float(time[-1]))
    settled = window_mean(time, vrec, stop - window, stop)
    peak = float(vrec[time >= start].max())
    return settled, peak - settled


def phase_margin(curve):
    """180 degrees plus the phase where the gain first falls through 0 dB, both interpolated linearly in frequency."""
    frequency, gain, phase = curve.data["frequency"], curve.data["gain_db"], curve.data["phase_deg"]
    falls = np.flatnonzero((gain[:-1] > 0) & (gain[1:] <= 0))
    if not falls.size:
        raise MinshuntError(f"the {curve.name} curve at {curve.place.where} never falls through 0 dB")
    index = falls[0]
    fraction = gain[index] / (gain[index] - gain[index + 1])
    crossing = frequency[index] + fraction * (frequency[index + 1] - frequency[index])
    return float(crossing), 180 + float(np.interp(crossing, frequency[index:index + 2], phase[index:index + 2]))


def hold(report, curve):
    """The points of one curve held against the sign-off figures at its place. A transient deck prints
    the start of its peak search and its settled window (tstart, tsettled, tstop)."""
    place, found = curve.place, []

    def held(plot, point, row, index, count, value, unit, relative=False):
        signoff = _pick(report.at(row, place), index, count, f"{row} at {place.where}")
        found.append(Held(plot, place, point, row, index, value, signoff, unit, relative))

    if curve.name == "clamp_low":
        return found
    if curve.bench == "clamp":
        plot = f"clamp_{place.corner}.png"
        held(plot, "VREC with the source at 3.0 V", "clamp_3v0", 0, 1, _at(curve, "v(vrec)", "v(src)", 3.0), "V")
        held(plot, "VREC with the source at 5.5 V", "clamp_5v5", 0, 1, _at(curve, "v(vrec)", "v(src)", 5.5), "V")
        vrec = curve.data["v(vrec)"]
        held(plot, "rise from 3.0 V to 5.5 V", "rise", 0, 1, float(vrec.max() - vrec.min()), "V", relative=True)
    elif curve.bench in ("step", "ask"):
        index = 1 if curve.name == "step_low" else 0
        count = 2 if curve.bench == "step" else 1
        timing = {name: curve.figures[name][0] for name in ("tstart", "tsettled", "tstop")}
        settled, overshoot = transient_figures(curve, timing["tstart"], timing["tstop"], timing["tstop"] - timing["tsettled"])
        words = {"step_high": "step to 5.5 V", "step_low": "step to 3.0 V", "ask": "return of the carrier"}[curve.name]
        held(f"{curve.bench}.png", f"overshoot, {words}", f"{curve.bench}_overshoot", index, count, overshoot, "V")
        held(f"{curve.bench}.png", f"settled VREC, {words}", f"{curve.bench}_settled", index, count, settled, "V")
    elif curve.bench == "loop":
        index = 1 if curve.name == "loop_high" else 0
        source = "5.5 V" if index else "3.0 V"
        held("loop.png", f"phase margin, source at {source}", "phase_margin", index, 2, phase_margin(curve)[1], "deg", relative=True)
    else:
        raise MinshuntError(f"no points are held on a {curve.bench} curve")
    return found


def held_table(held):
    lines = ["| plot | where | point | row and run | curve | sign-off | window | within |", "|---|---|---|---|---|---|---|---|"]
    for point in held:
        lines.append(f"| {point.plot} | {point.place.where} | {point.point} | {point.row} {point.index + 1} | {point.curve:.6g} {point.unit} | "
                     f"{point.signoff:.6g} {point.unit} | {point.window} | {'yes' if point.within else 'no'} |")
    return lines


# Plots

COLOURS = {-25.0: "tab:blue", 27.0: "tab:green", 125.0: "tab:red"}


def _figure(rows, columns, height=3.6):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(rows, columns, figsize=(5.2 * columns, height * rows), squeeze=False)
    return plt, figure, axes


def _save(plt, figure, path, description):
    figure.tight_layout()
    figure.savefig(path, dpi=90, metadata={"Software": "minshunt report limiter", "Description": description})
    plt.close(figure)


def _colour(temperature):
    return COLOURS.get(temperature, "tab:grey")


def plot_clamp(curves, corner, path, description, row):
    """VREC against the source at one corner, from 0 V and over the source's range."""
    plt, figure, axes = _figure(1, 2)
    whole, zoom = axes[0]
    upper = sorted((curve for curve in curves if curve.name == "clamp"), key=lambda curve: (curve.place.temp, -len(curve.place.rs)))
    lower = {curve.place: curve for curve in curves if curve.name == "clamp_low"}
    for curve in upper:
        if curve.place not in lower:
            raise MinshuntError(f"the clamp curve at {curve.place.where} has no sweep from 0 V")
        below = lower[curve.place].data
        source = np.concatenate((below["v(src)"][:-1], curve.data["v(src)"]))
        vrec = np.concatenate((below["v(vrec)"][:-1], curve.data["v(vrec)"]))
        style = "-" if curve.place.rs == "1k" else "--"
        label = f"{curve.place.temp:g} C, {curve.place.rs}ohm"
        colour = _colour(curve.place.temp)
        whole.plot(source, vrec, style, color=colour, label=label)
        zoom.plot(curve.data["v(src)"], curve.data["v(vrec)"] * 1e3, style, color=colour, label=label)
    for limit in (row.low, row.high):
        whole.axhline(limit, color="black", linewidth=0.6, linestyle=":")
    whole.set(xlabel="open-circuit source (V)", ylabel="VREC (V)", title=f"Clamp at {corner}, 0 to 5.5 V")
    zoom.set(xlabel="open-circuit source (V)", ylabel="VREC (mV)", title=f"Clamp at {corner}, 3.0 to 5.5 V")
    zoom.legend(fontsize=7)
    for axis in (whole, zoom):
        axis.grid(alpha=0.3)
    _save(plt, figure, path, description)


def plot_transient(curves, path, description, title, zoom, zoom_title):
    """VREC of each run over the whole run, and over the zoom window (start, stop in s) near the clamp."""
    plt, figure, axes = _figure(1, 2)
    whole, near = axes[0]
    low, high = math.inf, -math.inf
    for curve in curves:
        time, vrec = curve.data["time"], curve.data["v(vrec)"]
        label = {"step_high": "step to 5.5 V", "step_low": "step to 3.0 V", "ask": "VREC"}[curve.name]
        whole.plot(time * 1e6, vrec, label=label)
        if curve.name == "ask":
            whole.plot(time * 1e6, curve.data["v(src)"], color="tab:grey", linewidth=0.8, label="open-circuit source")
        kept = (time >= zoom[0]) & (time <= zoom[1])
        near.plot(time[kept] * 1e6, vrec[kept], label=label)
        low, high = min(low, float(vrec[-1]) - 0.15), max(high, float(vrec[kept].max()) + 0.03)

    # Keep the step's rise from the rail out of the zoom, so that its overshoot shows
    if curves[0].bench == "step":
        near.set_ylim(low, high)
    place = curves[0].place
    whole.set(xlabel="time (us)", ylabel="V", title=f"{title} at {place.words}")
    near.set(xlabel="time (us)", ylabel="VREC (V)", title=zoom_title)
    for axis in (whole, near):
        axis.grid(alpha=0.3)
        axis.legend(fontsize=7)
    _save(plt, figure, path, description)


def plot_loop(curves, path, description):
    plt, figure, axes = _figure(2, 1, height=3.0)
    gain, phase = axes[0][0], axes[1][0]
    for curve in curves:
        source = "5.5 V" if curve.name == "loop_high" else "3.0 V"
        label = f"{curve.place.words}, source {source}"
        gain.semilogx(curve.data["frequency"], curve.data["gain_db"], label=label)
        phase.semilogx(curve.data["frequency"], curve.data["phase_deg"], label=label)
    gain.axhline(0, color="black", linewidth=0.6)
    phase.axhline(-180, color="black", linewidth=0.6, linestyle=":")
    gain.set(ylabel="loop gain (dB)", title="Return ratio at the VREC pin")
    phase.set(xlabel="frequency (Hz)", ylabel="phase (deg)")
    for axis in (gain, phase):
        axis.grid(alpha=0.3, which="both")
    gain.legend(fontsize=7)
    _save(plt, figure, path, description)


def draw_plots(results, spec, folder, tree):
    """One clamp plot for each corner, the step and re-arm responses and the loop gain. Returns {plot: command}."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    curves = [(command, curve) for command, found in results for curve in found]
    made = {}

    def describe(command):
        return f"Written by minshunt report limiter on {tree} from the run '{command}'"

    for corner in spec.corners:
        chosen = [(command, curve) for command, curve in curves if curve.bench == "clamp" and curve.place.corner == corner.name]
        if not chosen:
            raise MinshuntError(f"no clamp curve was run at {corner.name}")
        plot_clamp([curve for _, curve in chosen], corner.name, folder / f"clamp_{corner.name}.png", describe(chosen[0][0]),
                   spec.row("clamp_5v5"))
        made[f"clamp_{corner.name}.png"] = chosen[0][0]
    for bench, title in (("step", "Steps of the source"), ("ask", "Re-arm after a one-bit pause")):
        chosen = [(command, curve) for command, curve in curves if curve.bench == bench]
        if not chosen:
            raise MinshuntError(f"no {bench} curve was run")
        start = chosen[0][1].figures["tstart"][0]
        zoom, words = ((0, 120e-6), "near the clamp") if bench == "step" else ((start - 5e-6, start + 40e-6), "around the pause")
        plot_transient([curve for _, curve in chosen], folder / f"{bench}.png", describe(chosen[0][0]), title, zoom, words)
        made[f"{bench}.png"] = chosen[0][0]
    chosen = [(command, curve) for command, curve in curves if curve.bench == "loop"]
    commands = " and ".join(dict.fromkeys(command for command, _ in chosen))
    plot_loop([curve for _, curve in chosen], folder / "loop.png", describe(commands))
    made["loop.png"] = commands
    return made


# The datasheet

def tempco_table(path=TEMPCO):
    """The header sentence and table lines of tempco.md, which the datasheet repeats."""
    path = Path(path)
    if not path.is_file():
        raise MinshuntError(f"the resistor-coefficient report {path} is missing; run 'minshunt tempco limiter'")
    lines = path.read_text().splitlines()
    table = [line for line in lines if line.startswith("|")]
    written = re.search(r"^Written by `minshunt tempco limiter` on (the tree of commit \w+[^,]*),", "\n".join(lines), re.M)
    if len(table) < 3 or not written:
        raise MinshuntError(f"{path} has no table or no line that names its run")
    return written[1], table


def _conditions(spec):
    clamp = spec.row("clamp_5v5")
    corner = spec.corners[0]
    temperatures = ", ".join(f"{value:g} C" for value in clamp.temperatures)
    resistances = " and ".join(f"{value / 1e3:g} kOhm" for value in clamp.rs)
    return [
        "| condition | value |", "|---|---|",
        f"| open-circuit source | 3.0 V to {corner.vdd:g} V, and steps from 0 V to {corner.vdd:g} V and to 3.0 V |",
        f"| source resistance | {resistances} |",
        f"| storage capacitor at VREC | {corner.cload * 1e9:g} nF |",
        f"| reference at VREF | {corner.vref:g} V, ideal |",
        f"| temperature | {temperatures} |",
        "| carrier pause | one bit at 424 kbit/s, source at 0 V |",
        "| mismatch | 40 samples with fixed seeds at each corner and temperature, 1 kOhm |",
    ]


def _corners(spec):
    lines = ["| corner | transistors | resistors | capacitors |", "|---|---|---|---|"]
    for corner in spec.corners:
        lines.append(f"| {corner.name} | {corner.process} | {corner.res} | {corner.cap} |")
    return lines


def write_datasheet(out, report, spec, held, plots, tree, tempco=TEMPCO):
    """datasheet.md beside its plots folder, from the report, the held points and the plot commands."""
    out = Path(out)
    written, table = tempco_table(tempco)
    summaries = summarize(report, spec)
    lines = [
        "# Limiter datasheet",
        "",
        f"Written by `minshunt report limiter` on {tree}, from `{SIGNOFF}/report.json` and `spec/values.csv` of",
        f"`signoff run {CONFIG}` (signoff {report.version}) and from `signoff sim` runs of the decks in `{DECKS}/`",
        "on the extracted netlist of the same build. Do not edit.",
        "",
        f"Sign-off: verdict {report.verdict}, inputs {report.digest()}.",
        "",
        DESCRIPTION,
        "",
        "## Ports",
        "",
        "| port | function |",
        "|---|---|",
    ]
    lines += [f"| `{name}` | {words} |" for name, words in PORTS]
    lines += ["", "## Operating conditions", ""] + _conditions(spec)
    lines += ["", "Each row holds at every corner below, on the netlist extracted from the layout with its resistance and",
              "capacitance.", ""] + _corners(spec)
    lines += [
        "", "## Specification", "",
        "The worst figure of each row is the one nearest a limit, and its margin is the distance to that limit.",
        "The mismatch rows give the mean plus and minus 3 sigma of their samples.",
        "",
    ] + spec_table(summaries)
    lines += [
        "", "## With the resistors' temperature coefficients", "",
        "ngspice drops the tc1 and tc2 of the kit's `res_xhigh_po` card, so the figures above hold the resistors' values",
        f"at 27 C at every temperature. The table below is copied from `{TEMPCO}`. Its runs of the schematic netlist",
        "at tt and 1 kOhm give the figures with the card's coefficients (card column) beside those without (kit column),",
        f"and were made by `minshunt tempco limiter` on {written}.",
        "",
    ] + table
    lines += ["", "## Curves", "",
              "Each curve is a `signoff sim` run of a deck that repeats a sign-off bench and writes its waveform. The points",
              "in the last table are read from the curves and held against the figures that `signoff` reported at the",
              f"same place, within {VOLT_WINDOW * 1e3:g} mV for voltages and {RATIO_WINDOW * 100:g}% for the rise and the phase margin.",
              "The clamp deck sweeps the source over its range exactly as the `dc` bench does, then from 0 V to 3.0 V.", ""]
    for corner in spec.corners:
        name = f"clamp_{corner.name}.png"
        lines += [f"### Clamp voltage at {corner.name}", "", f"![Clamp voltage at {corner.name}](plots/{name})", "",
                  f"Run: `{plots[name]}`", ""]
    for name, title in (("step.png", "Steps of the source"), ("ask.png", "Re-arm after a one-bit pause"), ("loop.png", "Loop gain")):
        lines += [f"### {title}", "", f"![{title}](plots/{name})", "", f"Run: `{plots[name]}`", ""]
    lines += ["## Points held against the sign-off figures", ""] + held_table(held)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(lines) + "\n")
    return out


def _table_after(text, heading):
    lines = text.splitlines()
    if heading not in lines:
        return None
    found = []
    for line in lines[lines.index(heading) + 1:]:
        if line.startswith("#"):
            break
        if line.startswith("|"):
            found.append(line)
    return found


def check_datasheet(path, report, spec, root=".", tempco=TEMPCO):
    """The problems of a datasheet against a sign-off report and the current build; none when it is current."""
    path = Path(path)
    if not path.is_file():
        return [f"the datasheet {path} is missing"]
    text = path.read_text()
    problems = report.stale_inputs(root)
    if f"inputs {report.digest()}." not in text:
        problems.append(f"the datasheet names no run with the inputs {report.digest()} of the report")
    if f"verdict {report.verdict}," not in text:
        problems.append(f"the datasheet does not give the report's verdict {report.verdict}")

    # Specification table
    expected = spec_table(summarize(report, spec))
    written = _table_after(text, "## Specification")
    if written is None:
        problems.append("the datasheet has no specification section")
    else:
        for line in expected:
            if line not in written:
                problems.append(f"the datasheet's specification table lacks '{line}'")
        problems += [f"the datasheet's specification table holds '{line}', which the report does not give"
                     for line in written if line not in expected]

    # Resistor coefficients
    _, table = tempco_table(Path(root) / tempco)
    written = _table_after(text, "## With the resistors' temperature coefficients")
    if written != table:
        problems.append(f"the datasheet's resistor-coefficient table is not that of {tempco}")

    # Held points
    written = _table_after(text, "## Points held against the sign-off figures")
    held_plots = set()
    if not written or len(written) < 3:
        problems.append("the datasheet holds no points against the sign-off figures")
        written = []
    for line in written[2:]:
        problems += _check_held(line, report)
        held_plots.add(line.split("|")[1].strip())

    # Plots: one clamp plot a corner, and the transients and the loop
    shown = set(re.findall(r"!\[[^]]*\]\(plots/([^)]+)\)", text))
    needed = {f"clamp_{corner.name}.png" for corner in spec.corners} | {"step.png", "ask.png", "loop.png"}
    for name in sorted(needed - shown):
        problems.append(f"the datasheet shows no plot {name}")
    for name in sorted(needed - held_plots):
        problems.append(f"the datasheet holds no point of the plot {name}")
    for name in sorted(shown):
        if not (path.parent / "plots" / name).is_file():
            problems.append(f"the plot {path.parent / 'plots' / name} is missing")
    return problems


_HELD = re.compile(r"^\| (?P<plot>\S+) \| (?P<where>[^|]+) \| (?P<point>[^|]+) \| (?P<row>\w+) (?P<run>\d+) \| "
                   r"(?P<curve>\S+) (?P<unit>\S+) \| (?P<signoff>\S+) \S+ \| (?P<window>1 mV|1%) \| (?P<within>yes|no) \|$")


def _check_held(line, report):
    match = _HELD.match(line)
    if not match:
        return [f"the held point '{line}' can't be read"]
    place = place_of(match["where"].strip())
    if place is None:
        return [f"the held point '{line}' names no place"]
    values = report.at(match["row"], place)
    index = int(match["run"]) - 1
    if index >= len(values) and len(values) != 1:
        return [f"the held point '{line}' names run {index + 1} of {len(values)}"]
    signoff = values[index] if len(values) > 1 else values[0]
    problems = []
    if f"{signoff:.6g}" != match["signoff"]:
        problems.append(f"the held point '{line}' gives {match['signoff']} where the report gives {signoff:.6g}")
    point = Held(match["plot"], place, match["point"], match["row"], index, float(match["curve"]), signoff, match["unit"],
                 match["window"].endswith("%"))
    if not point.within or match["within"] != "yes":
        problems.append(f"the held point '{line}' lies outside {point.window} of the sign-off figure")
    return problems


def signed_off_report(signoff=SIGNOFF, root="."):
    """The report of a whole sign-off run that passed on the current build."""
    report = Report(signoff)
    if report.verdict != "PASS":
        raise MinshuntError(f"the sign-off run of {signoff} ended in {report.verdict}, not PASS; the datasheet is written from a pass")
    stale = report.stale_inputs(root)
    if stale:
        raise MinshuntError(f"the sign-off report of {signoff} is not of the current build: {'; '.join(stale)}")
    return report


def build_datasheet(out, folder, tree, jobs=2, config=CONFIG, limits=LIMITS, signoff=SIGNOFF):
    """Run the curves, hold them against the sign-off figures, and write the datasheet and its plots."""
    report, spec = signed_off_report(signoff), Spec(limits)
    results = run_curves(report, spec, folder, config, jobs)
    held = [point for _, curves in results for curve in curves for point in hold(report, curve)]
    missed = [point for point in held if not point.within]
    if missed:
        raise MinshuntError("curves disagree with the sign-off figures: " + "; ".join(
            f"{point.point} at {point.place.where}, {point.curve:.6g} against {point.signoff:.6g} {point.unit}" for point in missed))
    plots = draw_plots(results, spec, Path(out).parent / "plots", tree)
    write_datasheet(out, report, spec, held, plots, tree)
    problems = check_datasheet(out, report, spec)
    if problems:
        raise MinshuntError(f"the datasheet {out} fails its own check: {'; '.join(problems)}")
    return Path(out), held
