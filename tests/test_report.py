"""Limiter predictions held against simulation"""

import json
from pathlib import Path

import pytest

from minshunt.blocks.limiter.report import CLAMP_WINDOW, SIGNOFF_ROWS, cases, run_report, write_report
from minshunt.errors import MinshuntError
from minshunt.report import SIGNOFF_HEADING, Case, Run, signoff_figure
from minshunt.signoff_report import Report

ROOT = Path(__file__).resolve().parents[1]
FIXTURE = ROOT / "tests/fixtures/signoff_limiter"
SIZING = ROOT / "designs/limiter/sizing.json"
COMMITTED = ROOT / "designs/limiter/predicted.md"

# Every case of the report, by name
NAMES = [
    "clamp_3v0:typical", "clamp_3v0:worst", "clamp_5v5:typical", "clamp_5v5:worst", "rise:typical", "rise:worst",
    "iq:typical", "iq:worst",
    "crossover_3v0:typical", "margin_3v0:typical", "crossover_3v0:typical_10k", "margin_3v0:typical_10k",
    "crossover_3v0:worst", "margin_3v0:worst",
    "crossover_5v5:typical", "margin_5v5:typical", "crossover_5v5:typical_10k", "margin_5v5:typical_10k",
    "crossover_5v5:worst", "margin_5v5:worst",
    "overshoot:typical", "overshoot:worst",
    "three_sigma_clamp_3v0:typical", "three_sigma_clamp_5v5:typical", "area:layout",
]


@pytest.fixture(scope="module")
def report(tmp_path_factory):
    folder = tmp_path_factory.mktemp("report")
    print(f"simulating the predictions of {SIZING.name} in {folder}")
    found, breaks = run_report(SIZING, folder / "runs", config=str(ROOT / "signoff/limiter.toml"),
                               gds=ROOT / "build/gds/limiter.gds", netlist=ROOT / "designs/limiter/limiter.spice")
    return {case.name: case for case in found}, breaks, write_report(found, breaks, folder / "predicted.md", "test")


def test_every_case_is_named():
    assert [case.name for case in cases(json.loads(SIZING.read_text()))] + ["area:layout"] == NAMES


@pytest.mark.parametrize("name", NAMES)
def test_prediction_against_simulation(report, name):
    case = report[0][name]
    print(f"{name} at {case.where}: predicted {case.predicted:.5g}, simulated {case.simulated:.5g} {case.unit}, {case.agreement}")
    assert case.within


def test_committed_report_is_the_fresh_one(report):
    # The sign-off table needs a sign-off run, which follows the tests, so only the simulated tables are compared
    def table(text):
        return [line for line in text.split(SIGNOFF_HEADING)[0].splitlines() if line.startswith("|")]
    fresh, committed = table(report[2].read_text()), table(COMMITTED.read_text())
    print(f"{len(fresh)} table lines written, {len(committed)} committed")
    assert fresh == committed


def test_only_the_clamp_has_a_window():
    windows = {case.name: case.window for case in cases(json.loads(SIZING.read_text()))}
    print(f"windows: {windows}")
    assert CLAMP_WINDOW == 0.020
    assert windows == {name: CLAMP_WINDOW if name.startswith("clamp") else None for name in NAMES[:-1]}


# The sign-off figure of a case, at the place of its run
@pytest.mark.parametrize("name, figure", [
    ("clamp_5v5:worst", 2.4064506899),
    ("iq:worst", 1.1808139784e-06),
    ("margin_3v0:worst", 76.9853),
    ("margin_5v5:worst", 92.9908),
    ("overshoot:typical", 0.0),
    ("three_sigma_clamp_3v0:typical", (2.4161612739644216 - 2.3865629247955784) / 2),
    ("crossover_3v0:typical", None),
])
def test_signoff_figure_of_a_case(name, figure):
    found = {case.name: case for case in cases(json.loads(SIZING.read_text()))}
    value = signoff_figure(found[name], Report(FIXTURE), SIGNOFF_ROWS)
    print(f"{name} at {found[name].where}: sign-off {value}")
    assert value == (None if figure is None else pytest.approx(figure, rel=1e-9, abs=1e-15))


def test_signoff_figure_of_the_area():
    case = Case("area:layout", "area", "layout bounding box", 22044, None, None, "um2", simulated=29191.4)
    assert signoff_figure(case, Report(FIXTURE), SIGNOFF_ROWS) == pytest.approx(29191.371)


def test_signoff_figure_without_its_place_fails():
    case = Case("clamp_5v5:x", "clamp_5v5", "ss 85 C", 2.4, Run("dc", "ss", 85.0, 1e3), None, "V")
    with pytest.raises(MinshuntError, match="nothing for clamp_5v5 at ss rs=1k temp=85"):
        signoff_figure(case, Report(FIXTURE), SIGNOFF_ROWS)
