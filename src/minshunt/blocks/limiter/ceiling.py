"""Time-step ceiling of the limiter's transient benches"""

import shutil
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from minshunt.blocks.limiter.datasheet import TYPICAL, nearest_limit
from minshunt.errors import MinshuntError
from minshunt.signoff_report import Place, Report
from minshunt.spec import Spec
from minshunt.spice import ceilings_of, nanoseconds, read_figures, run_deck_timed, signoff_sim, with_ceiling

CEILINGS = (50e-9, 100e-9, 250e-9, 500e-9)
TOLERANCE = 0.5e-3

# Each transient bench, the row whose worst places it is studied at, and the figures it prints
BENCHES = {"step": ("step_overshoot", ("overshoot", "vfinal")), "ask": ("ask_overshoot", ("overshoot", "vfinal"))}


def places(report, spec):
    """{bench: places}: the worst place of the bench's overshoot row at each source resistance, then tt, 27 C, 1 kOhm."""
    found = {}
    for bench, (row, _) in BENCHES.items():
        chosen = []
        for rs in spec.row(row).rs:
            name = f"{rs / 1e3:g}k"
            values = [value for value in report.row_values(row) if value.place and value.place.rs == name]
            if not values:
                raise MinshuntError(f"the sign-off report has no value of {row} at rs={name}")
            chosen.append(nearest_limit(spec.row(row), values).place)
        found[bench] = list(dict.fromkeys(chosen + [TYPICAL]))
    return found


@dataclass(frozen=True)
class Run:
    bench: str
    place: Place
    ceiling: float
    figures: dict
    cpu: float


def repeats(runs, signed, committed):
    """Stop unless the run at the committed ceiling printed what signoff sim printed for the same deck."""
    found = [run for run in runs if abs(run.ceiling - committed) <= 1e-6 * committed]
    if not found:
        raise MinshuntError(f"the committed ceiling of {nanoseconds(committed)} is not among those studied")
    run = found[0]
    if deviation(run, Run(run.bench, run.place, committed, signed, 0.0)) > 1e-6:
        raise MinshuntError(f"the {run.bench} deck at {run.place.where} run again at {nanoseconds(committed)} printed "
                            f"{run.figures}, signoff sim {signed}")


def study_place(config, bench, place, folder, ceilings=CEILINGS):
    """signoff sim writes the bench's deck at one place, and the same deck then runs at each ceiling. The run
    at the committed ceiling must repeat what signoff sim printed."""
    names = BENCHES[bench][1]
    folder = Path(folder)
    at = [("temp", f"{place.temp:g}")] + ([("rs", place.rs)] if place.rs else [])
    _, out = signoff_sim(config, bench, place.corner, folder / "signoff", at=at)
    decks = sorted((out / "spec" / bench).glob("*/run.sp"))
    if len(decks) != 1:
        raise MinshuntError(f"signoff sim left {len(decks)} decks of {bench} in {out}, not one")
    committed = set(ceilings_of(decks[0].read_text()))
    if len(committed) != 1:
        raise MinshuntError(f"the {bench} deck runs with {len(committed)} ceilings, not one")
    signed = read_figures((decks[0].parent / "run.log").read_text(), names)
    runs = []
    for ceiling in ceilings:
        here = folder / nanoseconds(ceiling)
        here.mkdir(parents=True, exist_ok=True)
        for file in decks[0].parent.iterdir():
            if file.suffix == ".spice":
                shutil.copyfile(file, here / file.name)
        (here / "run.sp").write_text(with_ceiling(decks[0].read_text(), ceiling))
        text, cpu = run_deck_timed(here / "run.sp", here / "init")
        runs.append(Run(bench, place, ceiling, read_figures(text, names), cpu))
    repeats(runs, signed, committed.pop())
    return runs


def deviation(run, reference):
    """The largest difference of any figure of a run from the same figure of the reference run."""
    if set(run.figures) != set(reference.figures):
        raise MinshuntError(f"the {run.bench} run at {nanoseconds(run.ceiling)} prints {sorted(run.figures)}, "
                            f"the reference {sorted(reference.figures)}")
    largest = 0.0
    for name, values in run.figures.items():
        if len(values) != len(reference.figures[name]):
            raise MinshuntError(f"the {run.bench} run at {nanoseconds(run.ceiling)} printed {name} {len(values)} times, "
                                f"the reference {len(reference.figures[name])} times")
        largest = max([largest] + [abs(value - other) for value, other in zip(values, reference.figures[name])])
    return largest


def choose(runs, tolerance=TOLERANCE):
    """The largest ceiling at which every figure of every case lies within tolerance of the run at the smallest ceiling,
    and {(bench, place, ceiling): deviation}."""
    cases = {}
    for run in runs:
        cases.setdefault((run.bench, run.place), {})
        if run.ceiling in cases[(run.bench, run.place)]:
            raise MinshuntError(f"two {run.bench} runs at {run.place.where} with the ceiling {nanoseconds(run.ceiling)}")
        cases[(run.bench, run.place)][run.ceiling] = run
    if not cases:
        raise MinshuntError("no runs to choose a ceiling from")
    ceilings = sorted({run.ceiling for run in runs})
    deviations = {}
    for (bench, place), by_ceiling in cases.items():
        missing = [nanoseconds(ceiling) for ceiling in ceilings if ceiling not in by_ceiling]
        if missing:
            raise MinshuntError(f"the {bench} case at {place.where} has no run at {', '.join(missing)}")
        for ceiling, run in by_ceiling.items():
            deviations[(bench, place, ceiling)] = deviation(run, by_ceiling[ceilings[0]])
    kept = [ceiling for ceiling in ceilings
            if all(value <= tolerance for (_, _, at), value in deviations.items() if at == ceiling)]
    return max(kept), deviations


def study(config, limits, report_folder, folder, jobs=2, ceilings=CEILINGS):
    """Every bench at each of its places and ceilings. Returns the runs, the chosen ceiling and the deviations."""
    chosen = places(Report(report_folder), Spec(limits))
    cases = [(bench, place) for bench, found in chosen.items() for place in found]
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)

    def run(case):
        bench, place = case
        return study_place(config, bench, place, folder / bench / place.where.replace(" ", "_").replace("=", ""), ceilings)

    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        runs = [run for found in pool.map(run, cases) for run in found]
    ceiling, deviations = choose(runs)
    return runs, ceiling, deviations


def table(runs, ceiling, deviations, tolerance=TOLERANCE):
    """The study as a Markdown table, in mV and CPU seconds."""
    lines = ["| bench | place | ceiling | overshoot (mV) | vfinal (V) | largest change (mV) | ngspice CPU |",
             "|---|---|---|---|---|---|---|"]
    for run in runs:
        overshoot = " / ".join(f"{value * 1e3:.3f}" for value in run.figures["overshoot"])
        vfinal = " / ".join(f"{value:.6f}" for value in run.figures["vfinal"])
        change = deviations[(run.bench, run.place, run.ceiling)] * 1e3
        lines.append(f"| `{run.bench}` | {run.place.words} | {nanoseconds(run.ceiling)}s | {overshoot} | {vfinal} | "
                     f"{change:.3f} | {run.cpu:.1f} s |")
    lines += ["", f"The largest ceiling with every figure within {tolerance * 1e3:g} mV of the run at "
              f"{nanoseconds(min(run.ceiling for run in runs))}s is {nanoseconds(ceiling)}s."]
    return lines
