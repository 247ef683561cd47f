"""Bandgap predictions against simulation"""

import hashlib
import json
import math
import re
import shutil
import time
from concurrent.futures import ThreadPoolExecutor, as_completed
from pathlib import Path

from minshunt.blocks.bandgap.loopbreak import loop_break
from minshunt.errors import MinshuntError
from minshunt.report import RATIO, SIGNOFF_HEADING, Case, Run, first, signoff_section, simulate_cases, spread, where, worst, write_predictions
from minshunt.signoff_report import Report

CONFIG = "signoff/bandgap.toml"
SIZING = "designs/bandgap/sizing.json"
NETLIST = "designs/bandgap/bandgap.spice"
PREDICTED = "designs/bandgap/predicted.md"
SIGNOFF = "build/signoff/bandgap"
TYPICAL = ("tt", 27.0)
SAMPLES = 40

# VREF agrees within a window in volts, the other figures within RATIO
VREF_WINDOW = 0.010

# Figures of each record of sizing.json that the report reads
TEMPCO_KEYS = ("vref_27", "vref_least", "vref_greatest", "drift")
PLACE_KEYS = ("iq_2v0", "iq_2v46", "iq_2v0_coefficients", "iq_2v46_coefficients", "vmin", "line", "psrr_13m56", "psrr_least",
              "crossover_hz", "margin_deg")

# The dc bench's figure of each supply current prediction, and the worst record of each place figure
SUPPLY = {"iq_2v0": "iq_2v0", "iq_2v46": "iq_2v46", "iq_2v0_coefficients": "iq_2v0", "iq_2v46_coefficients": "iq_2v46"}
WORST = {"vmin": "greatest", "line": "greatest", "psrr_13m56": "least", "psrr_least": "least"}
UNITS = {"vmin": "V", "line": "V", "psrr_13m56": "dB", "psrr_least": "dB"}
BENCHES = {"vmin": "dc", "line": "dc", "psrr_13m56": "ac", "psrr_least": "ac"}

_DIGEST = re.compile(r"whose sha256 digest begins `([0-9a-f]{16})`")
_INPUTS = re.compile(r"the inputs ([0-9a-f]{16})")


# Sizing

def digest(data):
    return hashlib.sha256(data).hexdigest()[:16]


def read_sizing(path=SIZING):
    """The sizing record and the digest of the bytes that it was read from."""
    path = Path(path)
    if not path.is_file():
        raise MinshuntError(f"the sizing {path} is missing; run 'minshunt size bandgap'")
    data = path.read_bytes()
    try:
        sizing = json.loads(data)
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise MinshuntError(f"the sizing {path} can't be read: {error}") from None
    if not isinstance(sizing, dict):
        raise MinshuntError(f"the sizing {path} holds no record")
    return sizing, digest(data)


def number(record, key, what):
    """A finite number of a record of sizing.json. The error names what is missing, for the caller to name the file."""
    value = record.get(key) if isinstance(record, dict) else None
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise MinshuntError(f"no prediction {key} {what}")
    return float(value)


def section(sizing, name, kind):
    found = sizing.get(name)
    if not isinstance(found, kind) or not found:
        raise MinshuntError(f"no {name} section")
    return found


def records(sizing, name, keys, temperature=True):
    """The records of a list section, each with its corner, its temperature where asked and every key."""
    found = section(sizing, name, list)
    for index, record in enumerate(found):
        if not isinstance(record, dict) or not isinstance(record.get("corner"), str):
            raise MinshuntError(f"no corner in {name}[{index}]")
        place = f"in {name}[{index}] at {record['corner']}"
        if temperature:
            number(record, "temp", place)
            place = f"in {name}[{index}] at {where(record)}"
        for key in keys:
            number(record, key, place)
    return found


def typical(places):
    for record in places:
        if (record["corner"], record["temp"]) == TYPICAL:
            return record
    raise MinshuntError(f"no prediction at {TYPICAL[0]} {TYPICAL[1]:g} C in places")


# Cases

def vref_cases(sizing):
    """VREF at 27 C, its extremes and its drift at each corner, and its 3 sigma at tt."""
    found = []
    sweep = section(section(sizing, "tempco_sweep", dict), "temperatures", list)
    if not all(isinstance(value, (int, float)) and not isinstance(value, bool) for value in sweep):
        raise MinshuntError("no number for each temperature of tempco_sweep")
    span = f"{min(sweep):g} C to {max(sweep):g} C"
    for record in records(sizing, "tempco", TEMPCO_KEYS, temperature=False):
        corner = record["corner"]
        found.append(Case(f"vref_27:{corner}", "vref_27", f"{corner} 27 C", record["vref_27"], Run("ac", corner, 27.0),
                          first("vref_op"), "V", window=VREF_WINDOW))
        for figure in ("vref_least", "vref_greatest"):
            found.append(Case(f"{figure}:{corner}", figure, f"{corner} {span}", record[figure], Run("tempco", corner, 27.0),
                              first(figure), "V", window=VREF_WINDOW))
        found.append(Case(f"drift:{corner}", "drift", f"{corner} {span}", record["drift"], Run("tempco", corner, 27.0),
                          first("drift"), "V"))

    # 3 sigma over the samples, from the spread of the highest and the lowest VREF of each
    three_sigma = number(section(sizing, "mismatch", dict), "three_sigma", "in mismatch")
    run = Run("tempco", "tt", 27.0, samples=SAMPLES)
    for label, row in (("highest", "vref_greatest"), ("lowest", "vref_least")):
        found.append(Case(f"three_sigma:{label}", f"three_sigma_{label}", f"tt {span}, {SAMPLES} samples", three_sigma, run,
                          spread(row), "V"))
    return found


def place_cases(sizing):
    """Supply current, headroom, line and rejection at tt and 27 C, and where each is worst."""
    places = records(sizing, "places", PLACE_KEYS)
    found = []

    # Supply current, with and without the card's coefficients, against the same run
    for figure, printed in SUPPLY.items():
        for label, record in (("typical", typical(places)), ("worst", worst(places, figure, "greatest"))):
            found.append(Case(f"{figure}:{label}", figure, where(record), record[figure], Run("dc", record["corner"], record["temp"]),
                              first(printed), "A"))

    # Headroom, line and rejection
    for figure, pick in WORST.items():
        for label, record in (("typical", typical(places)), ("worst", worst(places, figure, pick))):
            found.append(Case(f"{figure}:{label}", figure, where(record), record[figure],
                              Run(BENCHES[figure], record["corner"], record["temp"]), first(figure), UNITS[figure]))
    return found


def loop_cases(sizing):
    """Crossover and margin at tt and 27 C and where the margin is least, simulated by the loop break."""
    places = records(sizing, "places", PLACE_KEYS)
    found = []
    for label, record in (("typical", typical(places)), ("worst", worst(places, "margin_deg", "least"))):
        run = Run("loop", record["corner"], record["temp"])
        found.append(Case(f"crossover:{label}", "crossover", where(record), record["crossover_hz"], run, None, "Hz"))
        found.append(Case(f"margin:{label}", "margin", where(record), record["margin_deg"], run, None, "deg"))
    return found


def cases(sizing):
    """Every case that a run simulates: the signoff sim cases, then the loop-break cases."""
    return vref_cases(sizing) + place_cases(sizing) + loop_cases(sizing)


def unsimulated(sizing):
    """The predictions that no run gives, each with the reason."""
    design = section(sizing, "design", dict)
    found = [(Case("tail_current:typical", "tail_current", "tt 27 C", number(design, "tail_current", "in design"), None, None, "A"),
              "No bench prints the tail current.")]
    for key, words in (("tail_current_coefficients", "with"), ("tail_current_no_coefficients", "without")):
        table = section(design, key, dict)
        for temperature in table:
            value = number(table, temperature, f"in design {key}")
            found.append((Case(f"{key}:{temperature}", key, f"tt {temperature} C", value, None, None, "A"),
                          f"No bench prints the tail current, {words} the card's coefficients."))

    # Mismatch parts
    mismatch = section(sizing, "mismatch", dict)
    for key in mismatch:
        if key.startswith("three_sigma_"):
            found.append((Case(f"{key}:typical", key, "tt 27 C", number(mismatch, key, "in mismatch"), None, None, "V"),
                          "signoff sim draws the mismatch of every device at once."))

    # Area
    area = number(section(sizing, "area", dict), "total", "in area")
    found.append((Case("area:estimate", "area", "whole bandgap", area, None, None, "um2"), "No bench simulates an area; tests/test_bandgap_layout.py holds the estimate within 20% of the layout's bounding box."))
    return found


# Runs

def run_loops(found, netlist, guess, folder, jobs):
    """Break the loop at each place of the loop cases, and read the crossover and margin of each case."""
    runs = list({case.run.key: case.run for case in found}.values())
    results = {}
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {pool.submit(loop_break, netlist, Path(folder) / run.key, guess, run.corner, run.temp): run for run in runs}
        for future in as_completed(futures):
            run = futures[future]
            results[run.key] = future.result()
            print(f"minshunt: loop broken at {run.corner} {run.temp:g} C: crossover {results[run.key][0] / 1e3:.1f} kHz, "
                  f"margin {results[run.key][1]:.1f} deg")
    for case in found:
        crossover, margin = results[case.run.key]
        case.simulated = crossover if case.figure == "crossover" else margin


def run_report(sizing_path=SIZING, folder="build/report/bandgap/predictions", config=CONFIG, netlist=NETLIST, jobs=2):
    """Simulate every case of sizing.json. Returns the cases, the predictions with no simulation and the sizing digest."""
    sizing, found_digest = read_sizing(sizing_path)
    try:
        found, missing = cases(sizing), unsimulated(sizing)
        guess = section(sizing, "guess", dict)
    except MinshuntError as error:
        raise MinshuntError(f"{sizing_path} has {error}") from None
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)

    # One bench at a time, so that the progress shows
    groups = [("tempco", "tempco bench", lambda run: run.bench == "tempco" and not run.samples),
              ("ac", "ac bench", lambda run: run.bench == "ac"), ("dc", "dc bench", lambda run: run.bench == "dc"),
              ("mismatch", f"tempco bench over {SAMPLES} mismatch samples", lambda run: run.samples)]
    for name, label, picks in groups:
        group = [case for case in found if picks(case.run)]
        places = ", ".join(dict.fromkeys(f"{case.run.corner} {case.run.temp:g} C" for case in group))
        print(f"minshunt: running the {label} at {places}")
        start = time.monotonic()
        simulate_cases(group, folder / name, config, jobs)
        print(f"minshunt: {label} done in {time.monotonic() - start:.0f} s")

    # Loop breaks
    loops = [case for case in found if case.run.bench == "loop"]
    print(f"minshunt: breaking the loop at the gate of MN5 at {len({case.run.key for case in loops})} places")
    run_loops(loops, netlist, guess, folder / "loop", jobs)
    return found, missing, found_digest


# Sign-off figures

# The sign-off row of each simulated figure, and which printed value of a run it is
SIGNOFF_ROWS = {
    "iq_2v0": ("supply_low", 0), "iq_2v46": ("supply_high", 0), "vmin": ("headroom", 0), "line": ("line", 0),
    "psrr_13m56": ("psrr_carrier", 0), "psrr_least": ("psrr_worst", 0),
    "three_sigma_highest": ("vref_greatest", None), "three_sigma_lowest": ("vref_least", None),
}


def signed_off(signoff=SIGNOFF, root="."):
    """The report of a whole sign-off run that passed on the current build, or None and the reason."""
    if not (Path(signoff) / "report.json").is_file():
        return None, f"{signoff} holds no sign-off run"
    report = Report(signoff)
    if report.verdict != "PASS":
        return None, f"the sign-off run in {signoff} ended in {report.verdict}"
    stale = report.stale_inputs(root)
    if stale:
        return None, f"the sign-off run in {signoff} is not of the current build: {'; '.join(stale)}"
    return report, None


# Report

def write_report(found, missing, out, tree, sizing_digest, report=None):
    """predicted.md from the simulated cases and the predictions that no run gives, with a sign-off report's figures beside them."""
    intro = [
        "# Bandgap predictions against simulation",
        "",
        f"Written by `minshunt report bandgap` on {tree}, from `designs/bandgap/sizing.json`,",
        f"whose sha256 digest begins `{sizing_digest}`. `minshunt report bandgap --check` compares that digest with the",
        "current file. Each simulation is a `signoff sim --schematic` run of a bench of `signoff/bandgap.toml` on the",
        "schematic netlist, except the crossover and margin. Those come from an ngspice run of the same netlist with",
        "the loop broken at the gate of MN5, at the process corner with typical resistors and capacitors. A case is",
        f"within when the simulation lies within a factor of {RATIO:g} of the prediction, or within {VREF_WINDOW * 1e3:g} mV for VREF.",
        "",
        "ngspice drops the temperature coefficients of the `res_xhigh_po` card, so every run is without them. A",
        "supply current predicted with the coefficients is held against the same run as the one without them, and its",
        "ratio shows how far the coefficients move the prediction from what ngspice gives.",
    ]

    # Misses
    outside = [case.name for case in found if not case.within]
    if outside:
        names = [f"`{name}`" for name in outside]
        listed = names[0] if len(names) == 1 else ", ".join(names[:-1]) + " and " + names[-1]
        misses = [f"{len(outside)} of {len(found)} cases lie outside, and you find them marked no in the table. They are {listed}."]
    else:
        misses = [f"All {len(found)} cases lie within."]
    intro += [""] + misses

    # Predictions that no run gives
    section_lines = [
        "## Predictions with no simulation",
        "",
        "The runs give no figure for these predictions of `designs/bandgap/sizing.json`.",
        "",
        "| prediction | where | predicted | reason |",
        "|---|---|---|---|",
    ]
    section_lines += [f"| {case.name} | {case.where} | {case.predicted:.4g} {case.unit} | {reason} |" for case, reason in missing]
    sections = [section_lines]

    # Sign-off figures beside the cases
    if report is not None:
        sections.append(signoff_section(found, report, SIGNOFF_ROWS, [
            f"The sign-off column is read from `build/signoff/bandgap/report.json` of the run with the inputs {report.digest()},",
            "on the schematic netlist. signoff does not judge the VREF of a single run, the supply current with the card's",
            "coefficients, the crossover or the margin, so it has no figure there.",
        ]))
    else:
        sections.append(["There is no sign-off section, since no whole sign-off run of the current build has passed."])
    return write_predictions(out, intro, found, sections)


def build_predictions(out=PREDICTED, folder="build/report/bandgap/predictions", tree="an unnamed tree", jobs=2, sizing=SIZING,
                      signoff=SIGNOFF):
    """Run every case and write predicted.md. Returns its path and the cases."""
    report, reason = signed_off(signoff)
    if report is None:
        print(f"minshunt: the report leaves out the sign-off figures, since {reason}")
    found, missing, sizing_digest = run_report(sizing, folder, jobs=jobs)
    return write_report(found, missing, out, tree, sizing_digest, report), found


def check_predictions(path=PREDICTED, sizing=SIZING, signoff=SIGNOFF):
    """The problems of predicted.md against the current sizing.json and sign-off run; none when it is current."""
    path = Path(path)
    if not path.is_file():
        return [f"{path} is missing; run 'minshunt report bandgap'"]
    text = path.read_text()
    _, current = read_sizing(sizing)
    problems = []
    recorded = _DIGEST.search(text)
    if recorded is None:
        problems.append(f"{path} records no digest of the sizing that it was written from")
    elif recorded[1] != current:
        problems.append(f"{path} was written from a sizing.json whose digest begins {recorded[1]}, "
                        f"but {sizing} now begins {current}; run 'minshunt report bandgap'")

    # A sign-off section names its run, which must be the current one
    if SIGNOFF_HEADING in text:
        named = _INPUTS.search(text.split(SIGNOFF_HEADING, 1)[1])
        report, reason = signed_off(signoff)
        if report is None:
            problems.append(f"{path} holds sign-off figures, but {reason}")
        elif named is None or named[1] != report.digest():
            problems.append(f"{path} names no sign-off run with the inputs {report.digest()} of {signoff}")
    return problems
