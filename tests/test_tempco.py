"""Linear replacement of res_xhigh_po with the card's coefficients, and the crossings run"""

import json
import os
import subprocess
import sys
from pathlib import Path

import pytest

from conftest import copy_package
from minshunt.blocks.limiter import crossings
from minshunt.blocks.limiter.tempco import linear_netlist, reference_coefficients, replacement_figures
from minshunt.errors import MinshuntError
from minshunt.spec import Spec

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff/limiter.limits.toml"

# The card's resistance at -25 C and 125 C over that at 27 C, worked by hand from tc1 = -1.47e-3
# - 5e-7 * 2000 = -2.47e-3 and tc2 = 2.7e-6 about tnom 25 C:
#   f(27) = 1 - 0.00494 + 0.0000108 = 0.9950708
#   f(-25) = 1 + 0.1235 + 0.00675 = 1.13025, over f(27) 1.135849
#   f(125) = 1 - 0.247 + 0.027 = 0.780, over f(27) 0.783864
HAND = {-25.0: 1.135849, 125.0: 0.783864}

SCRIPT = """
from minshunt.blocks.limiter.tempco import replacement_figures
from minshunt.spec import Spec
found = replacement_figures(Spec({limits!r}).corner("tt"), {folder!r})
print("ratios", found["kit"], found[27.0] / found["kit"], found[-25.0] / found[27.0], found[125.0] / found[27.0])
"""


def _ratios(found):
    return found[27.0] / found["kit"], {temperature: found[temperature] / found[27.0] for temperature in HAND}


def _check(at_27, ratios):
    assert at_27 == pytest.approx(1.0, abs=0.01)
    for temperature, ratio in HAND.items():
        assert ratios[temperature] == pytest.approx(ratio, rel=0.01), temperature


def test_replacement_matches_the_kit_and_the_card(tmp_path):
    found = replacement_figures(Spec(LIMITS).corner("tt"), tmp_path)
    at_27, ratios = _ratios(found)
    print(f"kit {found['kit']:.6g} ohm; linear at 27 C over kit {at_27:.6f}; over 27 C: {ratios}; by hand {HAND}")
    _check(at_27, ratios)


@pytest.mark.parametrize("patch", ["tempco_tc1_sign.patch", "tempco_wrong_temperature.patch"])
def test_a_wrong_replacement_is_caught(tmp_path, patch):
    source = copy_package(tmp_path, patch)
    done = subprocess.run([sys.executable, "-c", SCRIPT.format(limits=str(LIMITS), folder=str(tmp_path / "runs"))],
                          cwd=ROOT, capture_output=True, text=True, env=dict(os.environ, PYTHONPATH=str(source)))
    print(done.stdout + done.stderr[-500:])
    assert done.returncode == 0
    _, at_27, cold, hot = map(float, done.stdout.split("ratios", 1)[1].split()[:4])
    with pytest.raises(AssertionError):
        _check(at_27, {-25.0: cold, 125.0: hot})


def test_reference_coefficients_keep_the_resistance_at_the_reference():
    tc1, tc2 = reference_coefficients(-2.47e-3, 2.7e-6, 25.0)
    for temperature, ratio in HAND.items():
        delta = temperature - 27.0
        assert 1 + tc1 * delta + tc2 * delta**2 == pytest.approx(ratio, rel=1e-5)


def test_replacement_of_a_netlist_without_xhigh_po_fails():
    with pytest.raises(MinshuntError, match="no res_xhigh_po segment"):
        linear_netlist("XM1 D G S B sky130_fd_pr__nfet_g5v0d10v5 L=1 W=1\n", {}, (0.0, 0.0))
    with pytest.raises(MinshuntError, match="no kit resistance of a 0p69 segment 45 um long"):
        linear_netlist("XRA1 a b VSS sky130_fd_pr__res_xhigh_po_0p69 L=45 mult=1 m=1\n", {("0p69", "50"): 1.0}, (0.0, 0.0))


def test_committed_tempco_report_names_both_columns():
    text = (ROOT / "designs/limiter/tempco.md").read_text()
    sizing = json.loads((ROOT / "designs/limiter/sizing.json").read_text())
    hot = next(record for record in sizing["quiescent"] if record["corner"] == "tt" and record["temp"] == 125.0)
    print(text.splitlines()[0])
    assert "| quiescent current at 2.0 V | 125 C |" in text
    assert f"{hot['iq_card'] * 1e6:.4g} uA" in text


# Crossings command: a configuration without the corner, and a bench that prints no figure
def test_crossing_on_a_configuration_without_the_corner_fails(tmp_path):
    config = tmp_path / "limiter.toml"
    config.write_text((ROOT / "signoff/limiter.toml").read_text().replace("signoff/limiter.limits.toml", str(LIMITS)))
    case = crossings.Case("ss_cold_low_rc", "iq", -25.0)
    with pytest.raises(MinshuntError, match="has no corner ss_cold_low_rc"):
        crossings.run_case(config, case, tmp_path / "runs")


def test_crossing_bench_that_prints_no_figure_fails(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    scratch = crossings.crossing_config(ROOT / "signoff/limiter.toml", tmp_path / "limiter.toml")
    monkeypatch.setitem(crossings.BENCHES, "iq", ["iq", "iq_at_3v0"])
    with pytest.raises(MinshuntError, match="the iq bench at ss_cold_low_rc_iq: no value printed for iq_at_3v0"):
        crossings.run_case(scratch, crossings.Case("ss_cold_low_rc", "iq", -25.0), tmp_path / "runs")


def test_scratch_configuration_adds_every_crossing(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    scratch = crossings.crossing_config(ROOT / "signoff/limiter.toml", tmp_path / "limiter.toml")
    names = crossings.corners_of(scratch)
    print(names)
    assert names[:4] == [name for name, *_ in crossings.CROSSINGS] and {"tt", "ss", "ff"} <= set(names)
    assert "[[fault]]" not in scratch.read_text() and "[[rebuilt]]" not in scratch.read_text()
