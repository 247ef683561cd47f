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
