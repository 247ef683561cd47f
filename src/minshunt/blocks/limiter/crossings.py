"""Limiter at the crossings of the specification's ranges"""

import re
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from minshunt.errors import MinshuntError
from minshunt.spec import Spec
from minshunt.spice import ceilings_of, nanoseconds, read_figures, signoff_sim, single_log

# Crossings that the ranges allow beyond the locked corners: transistors against resistors and
# capacitors, and the hot and cold ends with the source held at the low end of its range
CROSSINGS = (
    ("ss_cold_low_rc", "ss", 5.5, -25.0, "low", "low", "ss transistors at -25 C with low resistance and capacitance"),
    ("ff_hot_high_rc", "ff", 5.5, 125.0, "high", "high", "ff transistors at 125 C with high resistance and capacitance"),
    ("ss_cold_3v0", "ss", 3.0, -25.0, "high", "high", "ss at -25 C with the source held at 3.0 V"),
    ("ff_hot_3v0", "ff", 3.0, 125.0, "low", "low", "ff at 125 C with the source held at 3.0 V"),
)
RS = ("1k", "10k")
BENCHES = {"dc": ["vclamp_3v0", "vclamp_5v5", "rise"], "iq": ["iq"], "step": ["overshoot", "vfinal"],
           "ask": ["overshoot", "vfinal"], "stb": ["pm"]}
KEPT = re.compile(r"^\[\[(rebuilt|fault)\]\]")
TRANSIENTS = ("step", "ask")


@dataclass(frozen=True)
class Case:
    corner: str
    bench: str
    temp: float
    rs: str = None

    @property
    def key(self):
        return f"{self.corner}_{self.bench}" + (f"_{self.rs}" if self.rs else "")


def scratch_config(config, out, added, title):
    """A copy of the sign-off configuration with the added lines, and without its rebuilt views and
    faults, which a design run has no use for."""
    text = Path(config).read_text()
    kept, skipping = [], False
    for line in text.splitlines():
        if line.startswith("["):
            skipping = bool(KEPT.match(line))
        if not skipping:
            kept.append(line)
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(f"# {title}\n" + "\n".join(kept) + "\n" + "\n".join(added) + "\n")
    return out


def crossing_config(config, out):
    """The sign-off configuration with the crossings added as corners."""
    corners = []
    for name, process, vdd, temperature, res, cap, _ in CROSSINGS:
        corners += ["", "[[corner]]", f'name = "{name}"', f'process = "{process}"', f"vdd = {vdd:g}", f"temp = {temperature:g}",
                    f'res = "{res}"', f'cap = "{cap}"', 'params = {vref = 1.2, cload = "1n"}']
    return scratch_config(config, out, corners, "Crossings of the limiter, a design run's configuration written by minshunt crossings limiter")


def corners_of(config):
    """The corners that a configuration and the files it includes name."""
    path = Path(config)
    try:
        tables = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise MinshuntError(f"the configuration {path} can't be read: {error}") from None
    names = [corner.get("name") for corner in tables.get("corner", [])]
    include = tables.get("include")
    if include:
        names += [corner.name for corner in Spec(include).corners]
    return names


def run_case(config, case, folder):
    """One bench at one crossing with signoff sim on the extracted netlist. Returns the command and the figures."""
    if case.corner not in corners_of(config):
        raise MinshuntError(f"the configuration {config} has no corner {case.corner}")
    at = [("temp", f"{case.temp:g}")] + ([("rs", case.rs)] if case.rs else [])
    command, out = signoff_sim(config, case.bench, case.corner, Path(folder) / case.key, at=at)
    text = single_log(out, case.bench)
    try:
        figures = read_figures(text, BENCHES[case.bench])
    except MinshuntError as error:
        raise MinshuntError(f"the {case.bench} bench at {case.key}: {error}") from None
    return " ".join(command), figures


def cases():
    found = []
    for name, _, _, temperature, _, _, _ in CROSSINGS:
        for bench in BENCHES:
            for rs in ((None,) if bench == "iq" else RS):
                found.append(Case(name, bench, temperature, rs))
    return found


def check_ceiling(ceiling, benches="benches/limiter"):
    """Stop unless every transient of the committed bench decks runs with the ceiling of the conditions."""
    for bench in TRANSIENTS:
        deck = Path(benches) / f"{bench}.spice"
        if not deck.is_file():
            raise MinshuntError(f"the bench deck {deck} is missing")
        found = ceilings_of(deck.read_text())
        if not found or any(abs(value - ceiling) > 1e-6 * ceiling for value in found):
            shown = ", ".join(nanoseconds(value) for value in found) or "none"
            raise MinshuntError(f"{deck} runs with the ceilings {shown}, not the {nanoseconds(ceiling)} of the conditions; "
                                f"run 'make update'")


def run_crossings(config, folder, ceiling, jobs=2):
    check_ceiling(ceiling)
    folder = Path(folder)
    scratch = crossing_config(config, folder / "limiter.toml")
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        return scratch, list(zip(cases(), pool.map(lambda case: run_case(scratch, case, folder / "runs"), cases())))


def _limits(spec):
    """{bench.figure: (low, high)} of the locked rows that are not stretch or mismatch rows."""
    found = {}
    for row in spec.rows.values():
        if row.name.endswith("_mc") or row.name == "rise_paper" or "." not in row.figure:
            continue
        found[row.figure] = (row.low, row.high)
    return found


def write_crossings(results, limits, out, ceiling, tree="an unnamed tree"):
    """doc/limiter_crossings.rst from the runs: each case with its command and figures, and each row it misses."""
    bounds = _limits(Spec(limits))
    described = {name: words for name, *_, words in CROSSINGS}
    lines = [
        "Limiter at the crossings",
        "========================",
        "",
        "The locked corners pair ss transistors with high resistance and capacitance and ff with low.",
        "These runs pair them the other way, and hold the source at the low end of its range at the hot",
        "and cold ends. Each case ran one bench once with ``signoff sim`` on the extracted netlist, from",
        f"the scratch configuration that ``minshunt crossings limiter`` wrote on {tree}. This is a",
        f"design run, not a sign-off. The transients ran with a time-step ceiling of {nanoseconds(ceiling)}s, as",
        "the conditions of the limiter give it.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Crossing",
        "     - Bench",
        "     - rs",
        "     - Figures",
        "     - Rows missed",
    ]
    misses = []
    for case, (command, figures) in results:
        shown = ", ".join(f"{name} {' / '.join(f'{value:.5g}' for value in values)}" for name, values in figures.items())
        missed = []
        for name, values in figures.items():
            low, high = bounds.get(f"{case.bench}.{name}", (None, None))
            if low is None:
                continue
            for value in values:
                if not low <= value <= high:
                    missed.append(f"{case.bench}.{name} {value:.5g}")
        misses += [(case, text) for text in missed]
        lines += [f"   * - {described[case.corner]}", f"     - ``{case.bench}``", f"     - {case.rs or '-'}", f"     - {shown}",
                  f"     - {', '.join(missed) or 'none'}"]
    lines += ["", "Each case ran as:", "", ".. code-block:: sh", ""]
    lines += [f"   {command}" for _, (command, _) in results]
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    Path(out).write_text("\n".join(lines) + "\n")
    return Path(out), misses
