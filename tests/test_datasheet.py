"""Limiter datasheet against the sign-off report"""

import hashlib
import json
import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from minshunt.blocks.limiter import datasheet
from minshunt.blocks.limiter.datasheet import Curve, Held, check_datasheet, hold, margin, phase_margin, read_curve, read_runs, summarize
from minshunt.errors import MinshuntError
from minshunt.signoff_report import SECTIONS, Place, Report, read_values
from minshunt.spec import Row, Spec

ROOT = Path(__file__).resolve().parents[1]
FIXTURE = ROOT / "tests/fixtures/signoff_limiter"
LIMITS = ROOT / "signoff/limiter.limits.toml"
TEMPCO = ROOT / "designs/limiter/tempco.md"
WORST = Place("ff", -25.0, "10k")


@pytest.fixture
def signoff(tmp_path):
    """A copy of the fixture's sign-off output, whose inputs are files of the copy's own build."""
    folder = tmp_path / "signoff"
    shutil.copytree(FIXTURE, folder, ignore=shutil.ignore_patterns("README.md"))
    data = json.loads((folder / "report.json").read_text())
    for number, path in enumerate(sorted(data["inputs"])):
        file = (tmp_path / "root" / path).resolve()
        file.parent.mkdir(parents=True, exist_ok=True)
        file.write_text(f"input {number}\n")
    data["inputs"] = {path: hashlib.sha256((tmp_path / "root" / path).read_bytes()).hexdigest() for path in data["inputs"]}
    (folder / "report.json").write_text(json.dumps(data))
    (tmp_path / "root/designs/limiter").mkdir(parents=True, exist_ok=True)
    shutil.copyfile(TEMPCO, tmp_path / "root/designs/limiter/tempco.md")
    return folder


def edit_report(folder, change):
    data = json.loads((folder / "report.json").read_text())
    change(data)
    (folder / "report.json").write_text(json.dumps(data))


def edit_values(folder, row, where, value, run=0):
    path = folder / "spec/values.csv"
    lines = path.read_text().splitlines()
    hits = [index for index, line in enumerate(lines) if line.startswith(f"{row},{where},")]
    fields = lines[hits[run]].split(",")
    fields[2] = repr(value)
    lines[hits[run]] = ",".join(fields)
    path.write_text("\n".join(lines) + "\n")


# Synthetic curves whose held points equal the report's figures

def write_curve(path, names, columns):
    path.parent.mkdir(parents=True, exist_ok=True)
    rows = ["".join(f" {value:.10e}" for value in row) for row in zip(*columns)]
    path.write_text(" ".join(names) + "\n" + "\n".join(rows) + "\n")


def clamp_columns(at_low, at_high, rise):
    """Sweeps from 0 V to 3.0 V and over 3.0 V to 5.5 V, whose VREC follows the source up to the clamp, then
    runs from at_low to at_high with one point in between that makes the rise."""
    below = np.round(np.arange(0, 61) * 0.05, 10)
    source = np.round(3.0 + np.arange(0, 51) * 0.05, 10)
    vrec = at_low + (at_high - at_low) * (source - 3.0) / 2.5
    vrec[25] = min(at_low, at_high) + rise
    return (below, np.minimum(below, at_low)), (source, vrec)


def clamp_files(report, place):
    (below, under), (source, vrec) = clamp_columns(report.at("clamp_3v0", place)[0], report.at("clamp_5v5", place)[0],
                                                   report.at("rise", place)[0])
    names = ["v-sweep", "v(src)", "v(vrec)"]
    return {"clamp": (names, [source, source, vrec]), "clamp_low": (names, [below, below, under])}


def transient_columns(settled, overshoot, start=1e-6, stop=200e-6):
    time = np.concatenate(([0, start], np.linspace(start + 1e-6, stop, 400)))
    vrec = np.full(time.shape, settled)
    vrec[:2] = 0
    vrec[2:5] = [settled - 0.1, settled + overshoot, settled + overshoot / 2]
    return time, time * 0 + 5.5, vrec


def loop_columns(margin_deg, crossing=1e5):
    frequency = np.logspace(1, 9, 321)
    gain = -20 * np.log10(frequency / crossing)
    return frequency, gain, np.full(frequency.shape, margin_deg - 180)


def run_folder(out, bench, place):
    return Path(out) / "spec" / f"datasheet_{bench}" / f"{place.corner}_rs_{place.rs}_temp_{place.temp:g}.0"


def write_run(out, bench, place, files, printed):
    folder = run_folder(out, bench, place)
    folder.mkdir(parents=True, exist_ok=True)
    for name, (names, columns) in files.items():
        write_curve(folder / f"{name}.txt", names, columns)
    (folder / "run.log").write_text("".join(f"{name} = {value:.10e}\n" for name, value in printed.items()))


def synthetic_results(report, spec, out):
    """Runs of every datasheet deck, as signoff sim leaves them, with curves built from the report's own figures."""
    results = []
    clamp = spec.row("clamp_5v5")
    for corner in spec.corners:
        for temperature in clamp.temperatures:
            for rs in ("1k", "10k"):
                place = Place(corner.name, temperature, rs)
                write_run(out / "clamp", "clamp", place, clamp_files(report, place), {"points": 51})
    results.append(("signoff sim clamp", read_runs(out / "clamp", "clamp", ["clamp", "clamp_low"])))
    timing = {"points": 402, "tstart": 1e-6, "tsettled": 180e-6, "tstop": 200e-6}
    for bench, names in (("step", ("step_high", "step_low")), ("ask", ("ask",))):
        place = datasheet.worst_place(report, spec, f"{bench}_overshoot")
        overshoots, settled = report.at(f"{bench}_overshoot", place), report.at(f"{bench}_settled", place)
        files = {}
        for index, name in enumerate(names):
            pick = min(index, len(overshoots) - 1), min(index, len(settled) - 1)
            files[name] = (["time", "v(src)", "v(vrec)"], transient_columns(settled[pick[1]], overshoots[pick[0]]))
        write_run(out / bench, bench, place, files, timing)
        results.append((f"signoff sim {bench}", read_runs(out / bench, bench, names, timing)))
    for place in (WORST, datasheet.TYPICAL):
        margins = report.at("phase_margin", place)
        files = {name: (["frequency", "gain_db", "phase_deg"], loop_columns(value)) for name, value in zip(("loop_low", "loop_high"), margins)}
        write_run(out / f"loop_{place.corner}", "loop", place, files, {"points": 321})
        results.append((f"signoff sim loop {place.corner}", read_runs(out / f"loop_{place.corner}", "loop", ["loop_low", "loop_high"])))
    return results


@pytest.fixture
def written(signoff, tmp_path):
    """A datasheet written from the synthetic curves of the fixture's report."""
    report, spec = Report(signoff), Spec(LIMITS)
    results = synthetic_results(report, spec, tmp_path / "runs")
    held = [point for _, curves in results for curve in curves for point in hold(report, curve)]
    out = tmp_path / "root/designs/limiter/datasheet.md"
    plots = datasheet.draw_plots(results, spec, out.parent / "plots", "a test tree")
    datasheet.write_datasheet(out, report, spec, held, plots, "a test tree", tempco=tmp_path / "root/designs/limiter/tempco.md")
    print(f"wrote {out} with {len(held)} held points")
    return out, held


def check(out, signoff, tmp_path):
    return check_datasheet(out, Report(signoff), Spec(LIMITS), root=tmp_path / "root", tempco="designs/limiter/tempco.md")


# The datasheet against its report

def test_written_datasheet_passes_its_check(written, signoff, tmp_path):
    out, held = written
    assert all(point.within for point in held)
    assert len(held) == 18 * 3 + 4 + 2 + 4
    problems = check(out, signoff, tmp_path)
    print("\n".join(problems))
    assert problems == []


def test_a_figure_that_disagrees_with_the_report_fails(written, signoff, tmp_path):
    out, _ = written
    edit_values(signoff, "quiescent", "ff temp=125", 1.2808139784e-06)
    edit_report(signoff, lambda data: data["figures"].update({"spec.quiescent": 1.2808139784e-06}))
    problems = check(out, signoff, tmp_path)
    print("\n".join(problems))
    assert any("quiescent" in problem for problem in problems)


def test_a_held_point_that_disagrees_with_the_report_fails(written, signoff, tmp_path):
    out, _ = written
    edit_values(signoff, "phase_margin", "tt rs=1k temp=27", 100.5, run=1)
    problems = check(out, signoff, tmp_path)
    print("\n".join(problems))
    assert any("100.5" in problem for problem in problems)


def test_a_report_figure_that_is_not_its_worst_value_fails(signoff):
    edit_report(signoff, lambda data: data["figures"].update({"spec.rise": 0.0030}))
    with pytest.raises(MinshuntError, match="not its worst value"):
        summarize(Report(signoff), Spec(LIMITS))


@pytest.mark.parametrize("section", SECTIONS)
def test_a_missing_report_section_fails(signoff, section):
    edit_report(signoff, lambda data: data.pop(section))
    with pytest.raises(MinshuntError, match=f"no {section} section"):
        Report(signoff)


def test_a_report_without_the_spec_check_fails(signoff):
    edit_report(signoff, lambda data: data["checks"].pop("spec"))
    with pytest.raises(MinshuntError, match="no spec check"):
        Report(signoff)


def test_a_partial_run_fails(signoff):
    edit_report(signoff, lambda data: data.update({"not_run": ["faults"]}))
    with pytest.raises(MinshuntError, match="left out faults"):
        Report(signoff)


def test_a_missing_or_garbled_report_fails(signoff):
    (signoff / "report.json").write_text("{\"verdict\": ")
    with pytest.raises(MinshuntError, match="can't be read"):
        Report(signoff)
    (signoff / "report.json").unlink()
    with pytest.raises(MinshuntError, match="is missing"):
        Report(signoff)


@pytest.mark.parametrize("line, message", [
    ("clamp_3v0,tt rs=1k temp=27,2.40o,V,layout", "no number"),
    ("clamp_3v0,tt rs=1k temp=27,nan,V,layout", "not finite"),
    ("clamp_3v0,tt rs=1k temp=27,2.4", "fields"),
])
def test_garbled_values_fail(signoff, line, message):
    path = signoff / "spec/values.csv"
    path.write_text(path.read_text() + line + "\n")
    with pytest.raises(MinshuntError, match=message):
        read_values(path)


def test_missing_values_fail(signoff):
    (signoff / "spec/values.csv").unlink()
    with pytest.raises(MinshuntError, match="missing"):
        Report(signoff)


def test_a_report_whose_inputs_differ_from_the_build_fails(written, signoff, tmp_path):
    out, _ = written
    (tmp_path / "root/build/gds/limiter.gds").write_text("another layout\n")
    (tmp_path / "root/designs/limiter/limiter.va").unlink()
    problems = check(out, signoff, tmp_path)
    print("\n".join(problems))
    assert "build/gds/limiter.gds differs from the one that the run read" in problems
    assert "designs/limiter/limiter.va is missing" in problems


def test_a_datasheet_of_another_run_fails(written, signoff, tmp_path):
    out, _ = written
    text = out.read_text().replace(Report(signoff).digest(), "0123456789abcdef")
    out.write_text(text)
    problems = check(out, signoff, tmp_path)
    print("\n".join(problems))
    assert any("names no run with the inputs" in problem for problem in problems)


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_a_missing_corner_plot_fails(written, signoff, tmp_path, corner):
    out, _ = written
    (out.parent / f"plots/clamp_{corner}.png").unlink()
    problems = check(out, signoff, tmp_path)
    print("\n".join(problems))
    assert problems == [f"the plot {out.parent / 'plots' / f'clamp_{corner}.png'} is missing"]


def test_a_corner_that_the_datasheet_does_not_show_fails(written, signoff, tmp_path):
    out, _ = written
    out.write_text(out.read_text().replace("(plots/clamp_ss.png)", "(plots/clamp_tt.png)"))
    problems = check(out, signoff, tmp_path)
    print("\n".join(problems))
    assert "the datasheet shows no plot clamp_ss.png" in problems


def test_a_plot_is_written_for_every_corner_of_the_specification(written):
    out, _ = written
    names = sorted(path.name for path in (out.parent / "plots").glob("*.png"))
    corners = [corner.name for corner in Spec(LIMITS).corners]
    print(f"plots {names} for corners {corners}")
    assert names == sorted([f"clamp_{corner}.png" for corner in corners] + ["step.png", "ask.png", "loop.png"])


def test_a_tempco_table_that_differs_fails(written, signoff, tmp_path):
    out, _ = written
    path = tmp_path / "root/designs/limiter/tempco.md"
    path.write_text(path.read_text().replace("| rise | 27 C |", "| rise | 28 C |"))
    problems = check(out, signoff, tmp_path)
    print("\n".join(problems))
    assert problems == ["the datasheet's resistor-coefficient table is not that of designs/limiter/tempco.md"]


def test_a_failed_sign_off_writes_no_datasheet(signoff, tmp_path, monkeypatch):
    edit_report(signoff, lambda data: data.update({"verdict": "FAIL"}))
    monkeypatch.chdir(tmp_path / "root")
    with pytest.raises(MinshuntError, match="ended in FAIL"):
        datasheet.signed_off_report(signoff)


# The pick of the worst value and its margin

WINDOW = Row("clamp", "dc.vclamp", 2.34, 2.46, (), ())
CEILING = Row("rise", "dc.rise", -math.inf, 0.03, (), ())
FLOOR = Row("pm", "stb.pm", 45, math.inf, (), ())


@pytest.mark.parametrize("row, value, inside", [
    (WINDOW, 2.4599, True), (WINDOW, 2.4601, False), (WINDOW, 2.3401, True), (WINDOW, 2.3399, False),
    (CEILING, 0.0299, True), (CEILING, 0.0301, False), (FLOOR, 45.01, True), (FLOOR, 44.99, False),
])
def test_margin_just_inside_and_past_each_limit(row, value, inside):
    assert (margin(row, value) > 0) == inside


@pytest.mark.parametrize("values, worst", [
    ([2.399, 2.4025], 2.4025), ([2.4025, 2.399], 2.4025), ([2.345, 2.45], 2.345), ([2.45, 2.345], 2.345),
])
def test_worst_of_a_window_in_both_orders(signoff, values, worst):
    path = signoff / "spec/values.csv"
    lines = [line for line in path.read_text().splitlines() if not line.startswith("clamp_3v0,")]
    lines[1:1] = [f"clamp_3v0,tt rs=1k temp={index},{value},V,layout" for index, value in enumerate(values)]
    path.write_text("\n".join(lines) + "\n")
    edit_report(signoff, lambda data: data["figures"].update({"spec.clamp_3v0": worst}))
    found = {summary.row.name: summary for summary in summarize(Report(signoff), Spec(LIMITS))}
    assert found["clamp_3v0"].worst == worst


@pytest.mark.parametrize("order", [1, -1])
def test_worst_place_of_a_floor_in_both_orders(signoff, order):
    path = signoff / "spec/values.csv"
    lines = path.read_text().splitlines()
    kept = [line for line in lines if not line.startswith("phase_margin,")]
    margins = [line for line in lines if line.startswith("phase_margin,")][::order]
    path.write_text("\n".join(kept + margins) + "\n")
    assert datasheet.worst_place(Report(signoff), Spec(LIMITS), "phase_margin") == WORST


# Points of a curve held against the report

def clamp_curve(report, place, at=None):
    names, (_, source, vrec) = clamp_files(report, place)["clamp"]
    return Curve("clamp", at or place, "clamp", {"v(src)": source, "v(vrec)": vrec}, {"points": [51]})


def test_clamp_curve_holds_at_its_own_place(signoff):
    report = Report(signoff)
    for point in hold(report, clamp_curve(report, datasheet.TYPICAL)):
        print(f"{point.point}: {point.curve:.6g} against {point.signoff:.6g}")
        assert point.within


@pytest.mark.parametrize("run, labelled", [
    (Place("ss", 125.0, "1k"), Place("tt", 125.0, "1k")),
    (Place("tt", 125.0, "1k"), Place("ss", 125.0, "1k")),
    (Place("tt", 27.0, "10k"), Place("tt", 27.0, "1k")),
    (Place("tt", 27.0, "1k"), Place("tt", 27.0, "10k")),
    (Place("tt", 125.0, "1k"), Place("tt", 27.0, "1k")),
    (Place("tt", 27.0, "1k"), Place("tt", -25.0, "1k")),
], ids=["ss-as-tt", "tt-as-ss", "10k-as-1k", "1k-as-10k", "125C-as-27C", "27C-as-minus25C"])
def test_clamp_hold_catches_a_swap(signoff, run, labelled):
    report = Report(signoff)
    held = hold(report, clamp_curve(report, run, at=labelled))
    for point in held:
        print(f"{point.point}, run at {run.where} and held at {labelled.where}: {point.curve:.6g} against {point.signoff:.6g}")
    assert not all(point.within for point in held)


@pytest.mark.parametrize("offset, within", [(0.99e-3, True), (1.01e-3, False), (-0.99e-3, True), (-1.01e-3, False)])
def test_volt_window_just_inside_and_past(offset, within):
    assert Held("p", WORST, "x", "clamp_3v0", 0, 2.4 + offset, 2.4, "V").within == within


@pytest.mark.parametrize("curve, within", [(76.9853 * 1.0099, True), (76.9853 * 1.0101, False), (76.9853 * 0.9899, False)])
def test_ratio_window_just_inside_and_past(curve, within):
    assert Held("p", WORST, "x", "phase_margin", 0, curve, 76.9853, "deg", relative=True).within == within


def transient_curve(bench, name, settled, overshoot, place=WORST):
    time, source, vrec = transient_columns(settled, overshoot)
    return Curve(bench, place, name, {"time": time, "v(src)": source, "v(vrec)": vrec},
                 {"tstart": [1e-6], "tsettled": [180e-6], "tstop": [200e-6]})


def test_step_runs_hold_in_their_order_and_fail_swapped(signoff):
    report = Report(signoff)
    overshoots, settled = report.at("step_overshoot", WORST), report.at("step_settled", WORST)
    print(f"step overshoots {overshoots} and settled {settled} at {WORST.where}")
    high = transient_curve("step", "step_high", settled[0], overshoots[0])
    low = transient_curve("step", "step_low", settled[1], overshoots[1])
    assert all(point.within for curve in (high, low) for point in hold(report, curve))
    swapped = transient_curve("step", "step_high", settled[1], overshoots[1])
    assert not all(point.within for point in hold(report, swapped))


def test_loop_runs_hold_in_their_order_and_fail_swapped(signoff):
    report = Report(signoff)
    margins = report.at("phase_margin", WORST)
    frequency, gain, phase = loop_columns(margins[0])
    low = Curve("loop", WORST, "loop_low", {"frequency": frequency, "gain_db": gain, "phase_deg": phase}, {})
    assert all(point.within for point in hold(report, low))
    swapped = Curve("loop", WORST, "loop_high", low.data, {})
    assert not any(point.within for point in hold(report, swapped))


def test_window_mean_and_phase_margin_against_hand_figures():
    # A ramp from 0 to 1 V over 0 to 1 s has a mean of 0.5 V over [0.5, 1] of 0.75 V
    time = np.linspace(0, 1, 11)
    assert datasheet.window_mean(time, time, 0.5, 1.0) == pytest.approx(0.75, abs=1e-12)
    assert datasheet.window_mean(time, time, 0.25, 0.75) == pytest.approx(0.5, abs=1e-12)

    # Gain 20 dB at 1 kHz and -20 dB at 3 kHz crosses at 2 kHz, where the phase is halfway
    data = {"frequency": np.array([1e3, 3e3]), "gain_db": np.array([20.0, -20.0]), "phase_deg": np.array([-90.0, -130.0])}
    crossing, degrees = phase_margin(Curve("loop", WORST, "loop_low", data, {}))
    assert crossing == pytest.approx(2e3)
    assert degrees == pytest.approx(70.0)


def test_a_loop_that_never_crosses_fails():
    data = {"frequency": np.array([1e3, 3e3]), "gain_db": np.array([20.0, 10.0]), "phase_deg": np.array([-90.0, -130.0])}
    with pytest.raises(MinshuntError, match="never falls through 0 dB"):
        phase_margin(Curve("loop", WORST, "loop_low", data, {}))


def test_a_transient_cut_short_fails(signoff):
    curve = transient_curve("ask", "ask", 2.4, 0.1)
    curve.figures["tstop"] = [250e-6]
    with pytest.raises(MinshuntError, match="before"):
        hold(Report(signoff), curve)


# Curve files

@pytest.mark.parametrize("text, message", [
    ("time v(vrec)\n", "no data"),
    ("time v(vrec)\n 0 1\n 1e-6 x\n", "not numbers"),
    ("time v(vrec)\n 0 1\n 1e-6 2 3\n", "not numbers|another length"),
    ("time v(vrec)\n 0 1\n 1e-6 nan\n", "not finite"),
])
def test_garbled_curves_fail(tmp_path, text, message):
    path = tmp_path / "curve.txt"
    path.write_text(text)
    with pytest.raises(MinshuntError, match=message):
        read_curve(path)


def test_missing_curve_or_run_fails(tmp_path):
    with pytest.raises(MinshuntError, match="missing"):
        read_curve(tmp_path / "none.txt")
    with pytest.raises(MinshuntError, match="left no runs"):
        read_runs(tmp_path, "clamp", ["clamp"])
    folder = run_folder(tmp_path, "clamp", WORST)
    folder.mkdir(parents=True)
    with pytest.raises(MinshuntError, match="left no log"):
        read_runs(tmp_path, "clamp", ["clamp"])
    (folder / "run.log").write_text("nothing printed\n")
    with pytest.raises(MinshuntError, match="no value printed for points"):
        read_runs(tmp_path, "clamp", ["clamp"])
