"""Limiter predictions against simulation"""

import json
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from minshunt.blocks.limiter.loopbreak import loop_breaks
from minshunt.report import RATIO, Case, Run, first, greatest, layout_area, record_at, signoff_section, simulate_cases, spread, where, worst, write_predictions

CONFIG = "signoff/limiter.toml"
TYPICAL = ("tt", 27.0)

# The clamp agrees within a window in volts, the other figures within RATIO
CLAMP_WINDOW = 0.020


def cases(sizing):
    """Each prediction of sizing.json that the report simulates: at tt and 27 C, and where it is worst."""
    loop, quiescent = sizing["loop"], sizing["quiescent"]
    found = []
    typical = record_at(loop, *TYPICAL, rs=1e3)

    # Clamp and rise
    for figure in ("clamp_3v0", "clamp_5v5"):
        far = greatest(loop, lambda record: abs(record[figure] - sizing["design"]["clamp_target"]))
        for label, record in (("typical", typical), ("worst", far)):
            found.append(Case(f"{figure}:{label}", figure, where(record), record[figure],
                              Run("dc", record["corner"], record["temp"], record["rs"]), first(f"v{figure}"), "V", window=CLAMP_WINDOW))
    for label, record in (("typical", typical), ("worst", worst(loop, "rise", "greatest"))):
        found.append(Case(f"rise:{label}", "rise", where(record), record["rise"],
                          Run("dc", record["corner"], record["temp"], record["rs"]), first("rise"), "V"))

    # Quiescent current, simulated without the card's coefficients
    for label, record in (("typical", record_at(quiescent, *TYPICAL)), ("worst", worst(quiescent, "iq", "greatest"))):
        found.append(Case(f"iq:{label}", "iq", where(record), record["iq"], Run("iq", record["corner"], record["temp"]), first("iq"), "A"))

    # Loop: crossover and margin at each source voltage
    for index, source in enumerate(("3v0", "5v5")):
        least_margin = worst(loop, f"margin_deg_{source}", "least")
        for label, record in (("typical", typical), ("typical_10k", record_at(loop, *TYPICAL, rs=1e4)), ("worst", least_margin)):
            run = Run("stb", record["corner"], record["temp"], record["rs"])
            found.append(Case(f"crossover_{source}:{label}", f"crossover_{source}", where(record), record[f"crossover_hz_{source}"],
                              run, first("fcross", index), "Hz"))
            found.append(Case(f"margin_{source}:{label}", f"margin_{source}", where(record), record[f"margin_deg_{source}"],
                              run, first("pm", index), "deg"))

    # Step overshoot where the coupling alone stops VREC
    for label, record in (("typical", typical), ("worst", worst(loop, "overshoot", "greatest"))):
        found.append(Case(f"overshoot:{label}", "overshoot", where(record), record["overshoot"],
                          Run("step", record["corner"], record["temp"], record["rs"]), first("overshoot"), "V"))

    # 3 sigma of the clamp over 40 samples at tt, 27 C and 1 kOhm
    mismatch = sizing["mismatch"]["three_sigma"]
    for figure in ("clamp_3v0", "clamp_5v5"):
        found.append(Case(f"three_sigma_{figure}:typical", f"three_sigma_{figure}", "tt 27 C 1kohm, 40 samples", mismatch,
                          Run("dc", "tt", 27.0, 1e3, samples=40), spread(f"{figure}_mc"), "V"))
    return found


def run_report(sizing_path, folder, config=CONFIG, gds="build/gds/limiter.gds", netlist="designs/limiter/limiter.spice", jobs=2):
    """Simulate every case of sizing.json, the area and the loop breaks. Returns the cases and the breaks."""
    sizing = json.loads(Path(sizing_path).read_text())
    folder = Path(folder)
    found = cases(sizing)
    simulate_cases(found, folder, config, jobs)

    # Loop breaks side by side
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        breaks = [pool.submit(loop_breaks, netlist, folder / f"break_{name}", rs=rs, source=source)
                  for name, rs, source in (("1k_5v5", 1e3, 5.5), ("10k_3v0", 1e4, 3.0))]
        breaks = [future.result() for future in breaks]

    area = sizing["area"]["total"]
    found.append(Case("area:layout", "area", "layout bounding box", area, None, None, "um2", simulated=layout_area(gds)))
    return found, breaks


# The sign-off row of each predicted figure, and which printed value of a run it is
SIGNOFF_ROWS = {
    "clamp_3v0": ("clamp_3v0", 0), "clamp_5v5": ("clamp_5v5", 0), "rise": ("rise", 0), "iq": ("quiescent", 0),
    "margin_3v0": ("phase_margin", 0), "margin_5v5": ("phase_margin", 1), "overshoot": ("step_overshoot", 0),
    "three_sigma_clamp_3v0": ("clamp_3v0_mc", None), "three_sigma_clamp_5v5": ("clamp_5v5_mc", None), "area": ("area", 0),
}


def write_report(found, breaks, out, tree, report=None):
    """predicted.md from the cases and the loop breaks, and with a sign-off report, the extracted figures beside them."""
    intro = [
        "# Limiter predictions against simulation",
        "",
        f"Written by `minshunt report limiter` on {tree}, from `designs/limiter/sizing.json`.",
        "Each simulation is a `signoff sim --schematic` run of the bench on the committed schematic netlist,",
        "and the area is the bounding box of the layout that `make layout` built. A case is within when the",
        f"simulation lies within a factor of {RATIO:g} of the prediction, or within {CLAMP_WINDOW * 1e3:g} mV for the clamp.",
    ]

    # Loop breaks
    section = [
        "## Loop broken at the pin and at the shunt gate",
        "",
        "The `stb` bench breaks the loop at the `VREC` pin. A copy of the schematic netlist with the shunt gate",
        "split gives the loop gain at the gate, at tt and 27 C.",
        "",
        "| conditions | pin crossover | gate crossover | pin margin | gate margin |",
        "|---|---|---|---|---|",
    ]
    for label, found_break in zip(("1 kohm, source 5.5 V", "10 kohm, source 3.0 V"), breaks):
        section.append(f"| {label} | {found_break.pin_crossover / 1e3:.1f} kHz | {found_break.gate_crossover / 1e3:.1f} kHz | "
                       f"{found_break.pin_margin:.1f} deg | {found_break.gate_margin:.1f} deg |")
    sections = [section]

    # Sign-off figures beside the cases
    if report is not None:
        sections.append(signoff_section(found, report, SIGNOFF_ROWS, [
            f"The sign-off column is read from `build/signoff/limiter/report.json` of the run with the inputs {report.digest()},",
            "on the netlist extracted from the layout. signoff does not judge the crossover, so it has no figure there.",
        ]))
    return write_predictions(out, intro, found, sections)
