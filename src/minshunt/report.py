"""Predictions against simulation"""

import shutil
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, replace
from pathlib import Path

import klayout.db as db

from minshunt.errors import MinshuntError
from minshunt.signoff_report import Place, read_values
from minshunt.spice import read_figures, signoff_sim, single_log

SIGNOFF_HEADING = "## Predictions against the sign-off figures"

# Allowed disagreement of a case without a window
RATIO = 1.5


@dataclass(frozen=True)
class Run:
    bench: str
    corner: str
    temp: float
    rs: float = None
    samples: int = 0

    @property
    def key(self):
        rs = "" if self.rs is None else f"_rs_{ohms(self.rs)}"
        return f"{self.bench}_{self.corner}{rs}_temp_{self.temp:g}" + (f"_mc{self.samples}" if self.samples else "")


@dataclass
class Case:
    """A prediction, the run that simulates it and the reading of its figure from that run.

    A case with a window, in volts, is within when the simulation lies that close to the prediction;
    a case without one, when it lies within a factor of RATIO."""
    name: str
    figure: str
    where: str
    predicted: float
    run: Run
    read: object
    unit: str
    simulated: float = None
    window: float = None

    @property
    def within(self):
        if self.window is not None:
            return abs(self.simulated - self.predicted) <= self.window
        if self.predicted == 0 and self.simulated == 0:
            return True
        if self.predicted <= 0 or self.simulated <= 0:
            return False
        return 1 / RATIO <= self.simulated / self.predicted <= RATIO

    @property
    def agreement(self):
        if self.window is not None:
            return f"{(self.simulated - self.predicted) * 1e3:+.1f} mV"
        if self.predicted == 0 and self.simulated == 0:
            return "both zero"
        if self.predicted <= 0 or self.simulated <= 0:
            return "one is zero or negative"
        return f"{self.simulated / self.predicted:.3f}"


def ohms(value):
    return f"{value / 1e3:g}k"


# Records of sizing.json

def least(items, key):
    """The item of least key; items must not be empty."""
    items = list(items)
    if not items:
        raise MinshuntError("a least value is asked for among no items")
    return min(items, key=key)


def greatest(items, key):
    items = list(items)
    if not items:
        raise MinshuntError("a greatest value is asked for among no items")
    return max(items, key=key)


def worst(records, key, pick):
    """The record of greatest (pick='greatest') or least (pick='least') key."""
    if pick == "greatest":
        return greatest(records, lambda record: record[key])
    if pick == "least":
        return least(records, lambda record: record[key])
    raise MinshuntError(f"a worst case is the greatest or the least, not {pick!r}")


def where(record):
    rs = f" {ohms(record['rs'])}ohm" if "rs" in record else ""
    return f"{record['corner']} {record['temp']:g} C{rs}"


def record_at(records, corner, temp, rs=None):
    for record in records:
        if record["corner"] == corner and record["temp"] == temp and (rs is None or record.get("rs") == rs):
            return record
    raise MinshuntError(f"sizing.json predicts nothing at {corner} {temp:g} C")


# Readings of a run

def first(name, index=0):
    """A reading of the printed value of a figure, the first unless index is given."""
    def read(text):
        return read_figures(text, [name])[name][index]
    return read


def spread(name):
    """3 sigma of a mismatch row, half the span of its mean -3 sigma and mean +3 sigma."""
    def read(values):
        found = values.get(name)
        if not found or len(found) != 2:
            raise MinshuntError(f"the mismatch run gave no pair of {name} values")
        return (max(found) - min(found)) / 2
    return read


# Runs

def simulate(run, folder, config, jobs):
    """Run one bench at one corner on the schematic with signoff sim; its run log, or the mismatch row values."""
    at = [("temp", f"{run.temp:g}")] + ([("rs", ohms(run.rs))] if run.rs is not None else [])
    _, out = signoff_sim(config, run.bench, run.corner, folder / run.key, at=at, samples=run.samples, schematic=True, jobs=jobs)
    if run.samples:
        table = out / "spec" / "values.csv"
        if not table.is_file():
            raise MinshuntError(f"signoff sim wrote no {table}")
        values = {}
        for value in read_values(table):
            values.setdefault(value.row, []).append(value.value)
        return values
    return single_log(out, run.bench)


def simulate_cases(found, folder, config, jobs):
    """Run every distinct run of the cases in a fresh folder, and read the simulated figure of each case."""
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    runs = list({case.run.key: case.run for case in found}.values())
    print(f"minshunt: report runs {len(runs)} benches on the schematic in {folder}")

    # Single runs side by side, then the mismatch runs on every core
    single = [run for run in runs if not run.samples]
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        results = dict(zip((run.key for run in single), pool.map(lambda run: simulate(run, folder, config, 1), single)))
    for run in runs:
        if run.samples:
            results[run.key] = simulate(run, folder, config, jobs)

    # Read each case
    for case in found:
        try:
            case.simulated = case.read(results[case.run.key])
        except MinshuntError as error:
            raise MinshuntError(f"{case.name} can't be read from the run {case.run.key}: {error}") from None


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


# Sign-off figures

def signoff_figure(case, report, rows):
    """The figure that signoff reported for a case on the extracted netlist, or None for one that it does not judge.

    rows gives the sign-off row of each judged figure and which printed value of a run it is, or None for a
    mismatch row. A mismatch row's values are its mean -3 sigma and mean +3 sigma, so its 3 sigma is half their span."""
    if case.figure not in rows:
        return None
    row, index = rows[case.figure]
    if case.run is None:
        values = [value.value for value in report.row_values(row)]
    else:
        rs = ohms(case.run.rs) if case.run.rs is not None else None
        values = report.at(row, Place(case.run.corner, case.run.temp, rs))
    if index is None:
        if len(values) != 2:
            raise MinshuntError(f"the sign-off values of {row} at {case.where} are not a pair")
        return (max(values) - min(values)) / 2
    return values[index] if len(values) > 1 else values[0]


def signoff_table(found, report, rows):
    """Each case beside the figure that signoff reported at the same place."""
    lines = ["| case | where | predicted | schematic | sign-off | sign-off / predicted |", "|---|---|---|---|---|---|"]
    for case in found:
        figure = signoff_figure(case, report, rows)
        if figure is None:
            lines.append(f"| {case.name} | {case.where} | {case.predicted:.4g} {case.unit} | {case.simulated:.4g} {case.unit} | "
                         "not a sign-off figure | |")
            continue
        compared = replace(case, simulated=figure)
        lines.append(f"| {case.name} | {case.where} | {case.predicted:.4g} {case.unit} | {case.simulated:.4g} {case.unit} | "
                     f"{figure:.4g} {case.unit} | {compared.agreement} |")
    return lines


def signoff_section(found, report, rows, note):
    """The sign-off section: its heading, the block's note and the sign-off table."""
    return [SIGNOFF_HEADING, ""] + note + [""] + signoff_table(found, report, rows)


# Report

def case_table(found):
    """Each case beside its simulation."""
    lines = ["| case | where | predicted | simulated | simulated / predicted | within |", "|---|---|---|---|---|---|"]
    for case in found:
        lines.append(f"| {case.name} | {case.where} | {case.predicted:.4g} {case.unit} | {case.simulated:.4g} {case.unit} | "
                     f"{case.agreement} | {'yes' if case.within else 'no'} |")
    return lines


def write_predictions(out, intro, found, sections=()):
    """A report of the block's intro, the table of the cases and the block's own sections, a blank line between each."""
    lines = intro + [""] + case_table(found)
    for section in sections:
        lines += [""] + section
    Path(out).write_text("\n".join(lines) + "\n")
    return Path(out)
