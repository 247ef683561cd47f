"""Bandgap predictions against their simulations"""

import json

import pytest

from conftest import ROOT
from minshunt.blocks.bandgap.report import cases, run_report, write_report

SIZING = ROOT / "designs/bandgap/sizing.json"
COMMITTED = ROOT / "designs/bandgap/predicted.md"
NAMES = [case.name for case in cases(json.loads(SIZING.read_text()))]


@pytest.fixture(scope="module")
def report(tmp_path_factory):
    folder = tmp_path_factory.mktemp("report")
    print(f"simulating the predictions of {SIZING.name} in {folder}")
    found, missing, digest = run_report(SIZING, folder / "runs", config=str(ROOT / "signoff/bandgap.toml"),
                                        netlist=ROOT / "designs/bandgap/bandgap.spice")
    return {case.name: case for case in found}, write_report(found, missing, folder / "predicted.md", "test", digest)


@pytest.mark.parametrize("name", NAMES)
def test_bandgap_prediction_against_simulation(report, name):
    case = report[0][name]
    print(f"{name} at {case.where}: predicted {case.predicted:.5g}, simulated {case.simulated:.5g} {case.unit}, {case.agreement}")
    assert case.within


def test_committed_bandgap_report_is_the_fresh_one(report):
    def table(text):
        return [line for line in text.splitlines() if line.startswith("|")]
    fresh, committed = table(report[1].read_text()), table(COMMITTED.read_text())
    print(f"{len(fresh)} table lines written, {len(committed)} committed")
    assert fresh == committed
