"""Bench decks run by hand at tt"""

from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from minshunt.errors import MinshuntError
from minshunt.spice import read_figures, run_deck

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches/limiter"

# Figures each deck must print, and how many values of each
FIGURES = {
    "dc": {"vclamp_3v0": 1, "vclamp_5v5": 1, "rise": 1},
    "iq": {"iq": 1},
    "step": {"overshoot": 2, "vfinal": 2},
    "ask": {"overshoot": 1, "vfinal": 1},
    "stb": {"pm": 2},
}


@pytest.fixture(scope="module")
def outputs(tmp_path_factory):
    folder = tmp_path_factory.mktemp("benches")
    print(f"running {len(FIGURES)} bench decks at tt in {folder}")
    with ThreadPoolExecutor(max_workers=2) as pool:
        texts = pool.map(lambda name: run_deck(BENCHES / f"{name}.spice", folder / name), FIGURES)
        return dict(zip(FIGURES, texts))


@pytest.mark.parametrize("bench", FIGURES)
def test_deck_prints_its_figures(outputs, bench):
    figures = read_figures(outputs[bench], FIGURES[bench])
    for name, count in FIGURES[bench].items():
        # a meas line and a print line both carry vfinal
        assert len(figures[name]) >= count, name
    print(bench, {name: values[-1] for name, values in figures.items()})


def test_tt_figures_are_plausible(outputs):
    dc = read_figures(outputs["dc"], ["vclamp_3v0", "vclamp_5v5", "rise"])
    assert 2.3 < dc["vclamp_3v0"][0] < 2.5 and 2.3 < dc["vclamp_5v5"][0] < 2.5
    assert dc["rise"][0] >= 0
    assert 0 < read_figures(outputs["iq"], ["iq"])["iq"][0] < 10e-6
    assert all(0 < pm < 180 for pm in read_figures(outputs["stb"], ["pm"])["pm"])


def test_missing_figure_fails():
    with pytest.raises(MinshuntError, match="no value printed for rise"):
        read_figures("vclamp_3v0 = 2.4\nvclamp_5v5 = 2.41\n", ["vclamp_3v0", "vclamp_5v5", "rise"])


def test_garbled_figure_fails():
    with pytest.raises(MinshuntError, match="has no number"):
        read_figures("iq = 9.1e-07x\n", ["iq"])


def test_non_finite_figure_fails():
    with pytest.raises(MinshuntError, match="not finite"):
        read_figures("pm = nan\n", ["pm"])


def test_empty_output_fails():
    with pytest.raises(MinshuntError, match="no value printed"):
        read_figures("", ["iq"])


def test_missing_deck_fails(tmp_path):
    with pytest.raises(MinshuntError, match="is missing"):
        run_deck(tmp_path / "absent.spice", tmp_path / "run")


def _dc_deck_with_divider_offset(tmp_path, offset):
    stand_in = (Path(__file__).parent / "cases/limiter_divider_offset.spice.in").read_text().replace("OFFSET", f"{offset:g}")
    (tmp_path / "limiter.spice").write_text(stand_in)
    deck = (BENCHES / "dc.spice").read_text().replace("../../designs/limiter/limiter.spice", "limiter.spice")
    (tmp_path / "dc.spice").write_text(deck)
    return tmp_path / "dc.spice"


def test_dc_keeps_a_sweep_within_the_divider_bound(tmp_path):
    print("dc deck on a stand-in whose divider is 0.09 V off")
    text = run_deck(_dc_deck_with_divider_offset(tmp_path, 0.09), tmp_path / "run")
    assert "solving each step on its own" not in text
    figures = read_figures(text, ["vclamp_3v0", "vclamp_5v5", "rise"])
    assert figures["vclamp_3v0"][0] == pytest.approx(3.0 * 2 / 3, rel=1e-3)
    assert figures["vclamp_5v5"][0] == pytest.approx(5.5 * 2 / 3, rel=1e-3)


def test_dc_fails_when_no_step_meets_the_divider(tmp_path):
    print("dc deck on a stand-in whose divider is 0.11 V off")
    with pytest.raises(MinshuntError, match="no physical operating point"):
        run_deck(_dc_deck_with_divider_offset(tmp_path, 0.11), tmp_path / "run")
