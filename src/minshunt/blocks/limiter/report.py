"""Limiter predictions against simulation"""

import csv
import json
import shutil
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from minshunt.blocks.limiter.loopbreak import loop_breaks
from minshunt.blocks.limiter.sizing import greatest, least
from minshunt.errors import MinshuntError
from minshunt.signoff_report import Place
from minshunt.spice import read_figures, signoff_sim, single_log

CONFIG = "signoff/limiter.toml"
SIGNOFF_HEADING = "## Predictions against the sign-off figures"
TYPICAL = ("tt", 27.0)

# Allowed disagreement: a ratio for most figures, volts for the clamp
RATIO = 1.5
CLAMP_WINDOW = 0.020


@dataclass(frozen=True)
class Run:
    bench: str
    corner: str
    temp: float
    rs: float = None
    samples: int = 0

    @property
    def key(self):
        rs = "" if self.rs is None else f"_rs_{_ohms(self.rs)}"
        return f"{self.bench}_{self.corner}{rs}_temp_{self.temp:g}" + (f"_mc{self.samples}" if self.samples else "")


@dataclass
class Case:
    name: str
    figure: str
    where: str
    predicted: float
    run: Run
    read: object
    unit: str
    simulated: float = None

    @property
    def within(self):
        if self.figure.startswith("clamp"):
            return abs(self.simulated - self.predicted) <= CLAMP_WINDOW
        if self.predicted == 0 and self.simulated == 0:
            return True
        if self.predicted <= 0 or self.simulated <= 0:
            return False
        return 1 / RATIO <= self.simulated / self.predicted <= RATIO

    @property
    def agreement(self):
        if self.figure.startswith("clamp"):
            return f"{(self.simulated - self.predicted) * 1e3:+.1f} mV"
        if self.predicted == 0 and self.simulated == 0:
            return "both zero"
        if self.predicted <= 0 or self.simulated <= 0:
            return "one is zero or negative"
        return f"{self.simulated / self.predicted:.3f}"


def _ohms(value):
    return f"{value / 1e3:g}k"


def worst(records, key, pick):
    """The record of greatest (pick='greatest') or least (pick='least') key."""
    if pick == "greatest":
        return greatest(records, lambda record: record[key])
    if pick == "least":
        return least(records, lambda record: record[key])
    raise MinshuntError(f"a worst case is the greatest or the least, not {pick!r}")


def _where(record):
    rs = f" {_ohms(record['rs'])}ohm" if "rs" in record else ""
    return f"{record['corner']} {record['temp']:g} C{rs}"


def _at(records, corner, temp, rs=None):
    for record in records:
        if record["corner"] == corner and record["temp"] == temp and (rs is None or record.get("rs") == rs):
            return record
    raise MinshuntError(f"sizing.json predicts nothing at {corner} {temp:g} C")


def _first(name, index=0):
    def read(text):
        return read_figures(text, [name])[name][index]
    return read


def _spread(name):
    """3 sigma of a mismatch row, half the span of its mean -3 sigma and mean +3 sigma."""
    def read(values):
        found = values.get(name)
        if not found or len(found) != 2:
            raise MinshuntError(f"the mismatch run gave no pair of {name} values")
        return (max(found) - min(found)) / 2
    return read


def cases(sizing):
    """Each prediction of sizing.json that the report simulates: at tt and 27 C, and where it is worst."""
    loop, quiescent = sizing["loop"], sizing["quiescent"]
    found = []
    typical = _at(loop, *TYPICAL, rs=1e3)

    # Clamp and rise
    for figure in ("clamp_3v0", "clamp_5v5"):
        far = greatest(loop, lambda record: abs(record[figure] - sizing["design"]["clamp_target"]))
        for label, record in (("typical", typical), ("worst", far)):
            found.append(Case(f"{figure}:{label}", figure, _where(record), record[figure],
                              Run("dc", record["corner"], record["temp"], record["rs"]), _first(f"v{figure}"), "V"))
    for label, record in (("typical", typical), ("worst", worst(loop, "rise", "greatest"))):
        found.append(Case(f"rise:{label}", "rise", _where(record), record["rise"],
                          Run("dc", record["corner"], record["temp"], record["rs"]), _first("rise"), "V"))

    # Quiescent current, simulated without the card's coefficients
    for label, record in (("typical", _at(quiescent, *TYPICAL)), ("worst", worst(quiescent, "iq", "greatest"))):
        found.append(Case(f"iq:{label}", "iq", _where(record), record["iq"], Run("iq", record["corner"], record["temp"]), _first("iq"), "A"))

    # Loop: crossover and margin at each source voltage
    for index, source in enumerate(("3v0", "5v5")):
        least_margin = worst(loop, f"margin_deg_{source}", "least")
        for label, record in (("typical", typical), ("typical_10k", _at(loop, *TYPICAL, rs=1e4)), ("worst", least_margin)):
            run = Run("stb", record["corner"], record["temp"], record["rs"])
            found.append(Case(f"crossover_{source}:{label}", f"crossover_{source}", _where(record), record[f"crossover_hz_{source}"],
                              run, _first("fcross", index), "Hz"))
            found.append(Case(f"margin_{source}:{label}", f"margin_{source}", _where(record), record[f"margin_deg_{source}"],
                              run, _first("pm", index), "deg"))

    # Step overshoot where the coupling alone stops VREC
    for label, record in (("typical", typical), ("worst", worst(loop, "overshoot", "greatest"))):
        found.append(Case(f"overshoot:{label}", "overshoot", _where(record), record["overshoot"],
                          Run("step", record["corner"], record["temp"], record["rs"]), _first("overshoot"), "V"))

    # 3 sigma of the clamp over 40 samples at tt, 27 C and 1 kOhm
    mismatch = sizing["mismatch"]["three_sigma"]
    for figure in ("clamp_3v0", "clamp_5v5"):
        found.append(Case(f"three_sigma_{figure}:typical", f"three_sigma_{figure}", "tt 27 C 1kohm, 40 samples", mismatch,
                          Run("dc", "tt", 27.0, 1e3, samples=40), _spread(f"{figure}_mc"), "V"))
    return found


def _simulate(run, folder, config, jobs):
    """Run one bench at one corner on the schematic with signoff sim; its run log, or the mismatch row values."""
    at = [("temp", f"{run.temp:g}")] + ([("rs", _ohms(run.rs))] if run.rs is not None else [])
    _, out = signoff_sim(config, run.bench, run.corner, folder / run.key, at=at, samples=run.samples, schematic=True, jobs=jobs)
    if run.samples:
        values = {}
        table = out / "spec" / "values.csv"
        if not table.is_file():
            raise MinshuntError(f"signoff sim wrote no {table}")
        for row in list(csv.reader(table.read_text().splitlines()))[1:]:
            values.setdefault(row[0], []).append(float(row[2]))
        return values
    return single_log(out, run.bench)


def layout_area(gds):
    gds = Path(gds)
    if not gds.is_file():
        raise MinshuntError(f"the layout {gds} is missing; run 'make layout' first")
    layout = db.Layout()
    layout.read(str(gds))
    tops = layout.top_cells()
    if len(tops) != 1:
        raise MinshuntError(f"{gds} has {len(tops)} top cells, not one")
    box = tops[0].dbbox()
    return box.width() * box.height()


def run_report(sizing_path, folder, config=CONFIG, gds="build/gds/limiter.gds", netlist="designs/limiter/limiter.spice", jobs=2):
    """Simulate every case of sizing.json, the area and the loop breaks. Returns the cases and the breaks."""
    sizing = json.loads(Path(sizing_path).read_text())
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    found = cases(sizing)
    runs = list({case.run.key: case.run for case in found}.values())
    print(f"minshunt: report runs {len(runs)} benches on the schematic in {folder}")

    # Single runs side by side, then the mismatch run on every core
    single = [run for run in runs if not run.samples]
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        results = dict(zip((run.key for run in single), pool.map(lambda run: _simulate(run, folder, config, 1), single)))
        breaks = [pool.submit(loop_breaks, netlist, folder / f"break_{name}", rs=rs, source=source)
                  for name, rs, source in (("1k_5v5", 1e3, 5.5), ("10k_3v0", 1e4, 3.0))]
        breaks = [future.result() for future in breaks]
    for run in runs:
        if run.samples:
            results[run.key] = _simulate(run, folder, config, jobs)
    for case in found:
        case.simulated = case.read(results[case.run.key])

    area = sizing["area"]["total"]
    found.append(Case("area:layout", "area", "layout bounding box", area, None, None, "um2", simulated=layout_area(gds)))
    return found, breaks


# The sign-off row of each predicted figure, and which printed value of a run it is
SIGNOFF_ROWS = {
    "clamp_3v0": ("clamp_3v0", 0), "clamp_5v5": ("clamp_5v5", 0), "rise": ("rise", 0), "iq": ("quiescent", 0),
    "margin_3v0": ("phase_margin", 0), "margin_5v5": ("phase_margin", 1), "overshoot": ("step_overshoot", 0),
    "three_sigma_clamp_3v0": ("clamp_3v0_mc", None), "three_sigma_clamp_5v5": ("clamp_5v5_mc", None), "area": ("area", 0),
}


def signoff_figure(case, report):
    """The figure that signoff reported for a case on the extracted netlist, or None for one that it does not judge.

    A mismatch row's values are its mean -3 sigma and mean +3 sigma, so its 3 sigma is half their span."""
    if case.figure not in SIGNOFF_ROWS:
        return None
    row, index = SIGNOFF_ROWS[case.figure]
    if case.run is None:
        values = [value.value for value in report.row_values(row)]
    else:
        rs = _ohms(case.run.rs) if case.run.rs is not None else None
        values = report.at(row, Place(case.run.corner, case.run.temp, rs))
    if index is None:
        if len(values) != 2:
            raise MinshuntError(f"the sign-off values of {row} at {case.where} are not a pair")
        return (max(values) - min(values)) / 2
    return values[index] if len(values) > 1 else values[0]


def signoff_table(found, report):
    """Each case beside the figure that signoff reported at the same place."""
    lines = ["| case | where | predicted | schematic | sign-off | sign-off / predicted |", "|---|---|---|---|---|---|"]
    for case in found:
        figure = signoff_figure(case, report)
        if figure is None:
            lines.append(f"| {case.name} | {case.where} | {case.predicted:.4g} {case.unit} | {case.simulated:.4g} {case.unit} | "
                         "not a sign-off figure | |")
            continue
        compared = Case(case.name, case.figure, case.where, case.predicted, case.run, case.read, case.unit, figure)
        lines.append(f"| {case.name} | {case.where} | {case.predicted:.4g} {case.unit} | {case.simulated:.4g} {case.unit} | "
                     f"{figure:.4g} {case.unit} | {compared.agreement} |")
    return lines


def write_report(found, breaks, out, tree, report=None):
    """predicted.md from the cases and the loop breaks, and with a sign-off report, the extracted figures beside them."""
    lines = [
        "# Limiter predictions against simulation",
        "",
        f"Written by `minshunt report limiter` on {tree}, from `designs/limiter/sizing.json`.",
        "Each simulation is a `signoff sim --schematic` run of the bench on the committed schematic netlist,",
        "and the area is the bounding box of the layout that `make layout` built. A case is within when the",
        f"simulation lies within a factor of {RATIO:g} of the prediction, or within {CLAMP_WINDOW * 1e3:g} mV for the clamp.",
        "",
        "| case | where | predicted | simulated | simulated / predicted | within |",
        "|---|---|---|---|---|---|",
    ]
    for case in found:
        lines.append(f"| {case.name} | {case.where} | {case.predicted:.4g} {case.unit} | {case.simulated:.4g} {case.unit} | "
                     f"{case.agreement} | {'yes' if case.within else 'no'} |")
    lines += [
        "",
        "## Loop broken at the pin and at the shunt gate",
        "",
        "The `stb` bench breaks the loop at the `VREC` pin. A copy of the schematic netlist with the shunt gate",
        "split gives the loop gain at the gate, at tt and 27 C.",
        "",
        "| conditions | pin crossover | gate crossover | pin margin | gate margin |",
        "|---|---|---|---|---|",
    ]
    for label, found_break in zip(("1 kohm, source 5.5 V", "10 kohm, source 3.0 V"), breaks):
        lines.append(f"| {label} | {found_break.pin_crossover / 1e3:.1f} kHz | {found_break.gate_crossover / 1e3:.1f} kHz | "
                     f"{found_break.pin_margin:.1f} deg | {found_break.gate_margin:.1f} deg |")
    if report is not None:
        lines += [
            "",
            SIGNOFF_HEADING,
            "",
            f"The sign-off column is read from `build/signoff/limiter/report.json` of the run with the inputs {report.digest()},",
            "on the netlist extracted from the layout. signoff does not judge the crossover, so it has no figure there.",
            "",
        ] + signoff_table(found, report)
    Path(out).write_text("\n".join(lines) + "\n")
    return Path(out)
