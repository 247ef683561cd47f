"""Limiter predictions held against simulation"""

import json
from pathlib import Path

import pytest

from minshunt.blocks.limiter.report import SIGNOFF_HEADING, Case, Run, _spread, cases, layout_area, run_report, signoff_figure, write_report
from minshunt.errors import MinshuntError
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


# The agreement rule, just inside and just past its bounds
@pytest.mark.parametrize("figure, predicted, simulated, within", [
    ("rise", 1.0, 1.49, True), ("rise", 1.0, 1.51, False), ("rise", 1.0, 0.67, True), ("rise", 1.0, 0.66, False),
    ("rise", 1.0, -1.0, False), ("rise", 0.0, 0.0, True), ("rise", 0.0, 1e-6, False),
    ("clamp_5v5", 2.40, 2.419, True), ("clamp_5v5", 2.40, 2.421, False), ("clamp_5v5", 2.40, 2.379, False),
])
def test_agreement_rule(figure, predicted, simulated, within):
    case = Case("x", figure, "here", predicted, None, None, "V", simulated=simulated)
    assert case.within is within


def test_a_mismatch_run_without_its_pair_fails():
    with pytest.raises(MinshuntError, match="no pair of clamp_5v5_mc"):
        _spread("clamp_5v5_mc")({"clamp_5v5_mc": [2.39]})
    with pytest.raises(MinshuntError, match="no pair of clamp_5v5_mc"):
        _spread("clamp_5v5_mc")({})


def test_a_missing_layout_fails(tmp_path):
    with pytest.raises(MinshuntError, match="is missing"):
        layout_area(tmp_path / "limiter.gds")


def test_run_names_its_conditions():
    assert Run("dc", "ss", -25.0, 1e4).key == "dc_ss_rs_10k_temp_-25"
    assert Run("iq", "ff", 125.0).key == "iq_ff_temp_125"
    assert Run("dc", "tt", 27.0, 1e3, samples=40).key == "dc_tt_rs_1k_temp_27_mc40"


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
    value = signoff_figure(found[name], Report(FIXTURE))
    print(f"{name} at {found[name].where}: sign-off {value}")
    assert value == (None if figure is None else pytest.approx(figure, rel=1e-9, abs=1e-15))


def test_signoff_figure_of_the_area():
    case = Case("area:layout", "area", "layout bounding box", 22044, None, None, "um2", simulated=29191.4)
    assert signoff_figure(case, Report(FIXTURE)) == pytest.approx(29191.371)


def test_signoff_figure_without_its_place_fails():
    case = Case("clamp_5v5:x", "clamp_5v5", "ss 85 C", 2.4, Run("dc", "ss", 85.0, 1e3), None, "V")
    with pytest.raises(MinshuntError, match="nothing for clamp_5v5 at ss rs=1k temp=85"):
        signoff_figure(case, Report(FIXTURE))
