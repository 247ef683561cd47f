"""Bandgap predictions against simulation"""

import copy
import json
from pathlib import Path

import pytest

from minshunt.blocks.bandgap.report import SIGNOFF_ROWS, VREF_WINDOW, cases, read_sizing, run_report, unsimulated, write_report
from minshunt.cli import main
from minshunt.errors import MinshuntError
from minshunt.spec import Spec


def place(corner, temp, scale=1.0):
    return {"corner": corner, "temp": temp, "iq_2v0": 5.8e-7 * scale, "iq_2v46": 6.7e-7 * scale, "iq_2v0_coefficients": 5.8e-7 * scale,
            "iq_2v46_coefficients": 6.8e-7 * scale, "vmin": 1.95 * scale, "line": 2.4e-3 * scale, "psrr_13m56": 49.0 / scale,
            "psrr_least": 24.0 / scale, "crossover_hz": 7.4e4 * scale, "margin_deg": 66.0 / scale}


# A small sizing record with every prediction that the report reads
SIZING = {
    "design": {"tail_current": 2.05e-7, "tail_current_coefficients": {"27": 2.06e-7}, "tail_current_no_coefficients": {"27": 2.05e-7}},
    "guess": {"VREF": 1.248},
    "tempco": [{"corner": "tt", "vref_27": 1.248, "vref_least": 1.244, "vref_greatest": 1.2485, "drift": 4.2e-3}],
    "tempco_sweep": {"temperatures": [-25.0, 27.0, 125.0]},
    "places": [place("tt", 27.0), place("tt", 125.0, 1.2)],
    "mismatch": {"three_sigma": 0.0147, "three_sigma_R1": 0.0033},
    "area": {"total": 39670.0},
}


def named(sizing=SIZING):
    return {case.name: case for case in cases(sizing)}


# The ratio rule on a bandgap case, just inside and just past 1.5 each way
@pytest.mark.parametrize("name", ["iq_2v0:typical", "margin:worst"])
@pytest.mark.parametrize("factor, within", [(1.49, True), (1.51, False), (1 / 1.49, True), (1 / 1.51, False)])
def test_ratio_rule(name, factor, within):
    case = named()[name]
    case.simulated = case.predicted * factor
    print(f"{name}: {case.simulated:.4g} against {case.predicted:.4g} {case.unit}, {case.agreement}")
    assert case.window is None
    assert case.within == within


# The VREF window, just inside and just past 10 mV each way
@pytest.mark.parametrize("offset, within", [(0.0099, True), (0.0101, False), (-0.0099, True), (-0.0101, False)])
def test_vref_window(offset, within):
    case = named()["vref_27:tt"]
    case.simulated = case.predicted + offset
    print(f"vref_27:tt: {case.simulated:.4f} V against {case.predicted:.4f} V, {case.agreement}")
    assert case.window == VREF_WINDOW == 0.010
    assert case.within == within


def test_only_vref_has_a_window():
    windows = {name for name, case in named().items() if case.window is not None}
    print(f"cases with a window: {sorted(windows)}")
    assert windows == {"vref_27:tt", "vref_least:tt", "vref_greatest:tt"}


# A missing prediction stops the report before any run
@pytest.mark.parametrize("section, index, key, message", [
    ("places", 1, "iq_2v46_coefficients", r"has no prediction iq_2v46_coefficients in places\[1\] at tt 125 C"),
    ("tempco", 0, "drift", r"has no prediction drift in tempco\[0\] at tt"),
    ("mismatch", None, "three_sigma", "has no prediction three_sigma in mismatch"),
    ("design", None, "tail_current", "has no prediction tail_current in design"),
])
def test_a_missing_prediction_fails(tmp_path, section, index, key, message):
    sizing = copy.deepcopy(SIZING)
    del (sizing[section][index] if index is not None else sizing[section])[key]
    path = tmp_path / "sizing.json"
    path.write_text(json.dumps(sizing))
    with pytest.raises(MinshuntError, match=message) as error:
        run_report(path, tmp_path / "runs")
    print(error.value)
    assert not (tmp_path / "runs").exists()


@pytest.mark.parametrize("text, message", [
    ('{"places": [', "can't be read"), ("[1, 2]", "holds no record"),
    (json.dumps(dict(SIZING, places=3)), "has no places section"),
    (json.dumps(dict(SIZING, places=[{"temp": 27.0}])), r"has no corner in places\[0\]"),
    (json.dumps(dict(SIZING, places=[dict(place("tt", 27.0), vmin="high")])), r"has no prediction vmin in places\[0\] at tt 27 C"),
])
def test_a_garbled_sizing_fails(tmp_path, text, message):
    path = tmp_path / "sizing.json"
    path.write_text(text)
    with pytest.raises(MinshuntError, match=message) as error:
        run_report(path, tmp_path / "runs")
    print(error.value)


def written(folder, sizing):
    """designs/bandgap/ in folder with a sizing.json and a predicted.md written from it, every case simulated as predicted."""
    design = folder / "designs/bandgap"
    design.mkdir(parents=True, exist_ok=True)
    path = design / "sizing.json"
    path.write_text(json.dumps(sizing, indent=1) + "\n")
    record, digest = read_sizing(path)
    found = cases(record)
    for case in found:
        case.simulated = case.predicted
    write_report(found, unsimulated(record), design / "predicted.md", "a test tree", digest)
    return design


def test_check_passes_on_the_predictions_of_the_current_sizing(tmp_path, monkeypatch, capsys):
    written(tmp_path, SIZING)
    monkeypatch.chdir(tmp_path)
    status = main(["report", "bandgap", "--check"])
    print(capsys.readouterr().out)
    assert status == 0


def test_check_fails_on_the_predictions_of_another_sizing(tmp_path, monkeypatch, capsys):
    design = written(tmp_path, SIZING)
    resized = copy.deepcopy(SIZING)
    resized["places"][0]["iq_2v0"] *= 1.1
    (design / "sizing.json").write_text(json.dumps(resized, indent=1) + "\n")
    monkeypatch.chdir(tmp_path)
    status = main(["report", "bandgap", "--check"])
    output = capsys.readouterr()
    print(output.out + output.err)
    assert status == 2
    assert "designs/bandgap/predicted.md was written from a sizing.json whose digest begins" in output.out
    assert "designs/bandgap/predicted.md is missing or not that of the current designs/bandgap/sizing.json" in output.err


def test_check_fails_without_predictions(tmp_path, monkeypatch, capsys):
    design = written(tmp_path, SIZING)
    (design / "predicted.md").unlink()
    monkeypatch.chdir(tmp_path)
    status = main(["report", "bandgap", "--check"])
    output = capsys.readouterr()
    print(output.out + output.err)
    assert status == 2
    assert "designs/bandgap/predicted.md is missing; run 'minshunt report bandgap'" in output.out


def test_the_bandgap_has_no_datasheet_yet(capsys):
    status = main(["report", "bandgap", "--only", "datasheet"])
    error = capsys.readouterr().err
    print(error)
    assert status == 2
    assert "the bandgap has no datasheet yet" in error


def test_each_sign_off_row_is_a_row_of_the_specification():
    spec = Spec(Path(__file__).resolve().parents[1] / "signoff/bandgap.limits.toml")
    for figure, (row, _) in SIGNOFF_ROWS.items():
        print(f"{figure}: sign-off row {row}, {spec.row(row).figure}")
    figures = {case.figure for case in cases(SIZING)}
    assert set(SIGNOFF_ROWS) <= figures
