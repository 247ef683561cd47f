"""ngspice runs under the kit's start-up file"""

import os
import subprocess
import sys
from pathlib import Path

import pytest

from conftest import copy_package
from minshunt.spice import read_figures, run_deck

DECK = Path(__file__).parent / "cases/five_fingers.spice"

# Five 2 um fingers at L 1 um, tt, 27 C, VGS 0.8 V, VDS 1.5 V, as printed by the run of this file
# on commit 3e75922
FIVE_FINGERS = 1.680119e-6


def _currents(text):
    figures = read_figures(text, ["five_fingers", "one_finger"])
    five, one = figures["five_fingers"][0], figures["one_finger"][0]
    print(f"five fingers {five:.7g} A, one finger {one:.7g} A, ratio {five / one:.5f}")
    return five, one


def _binned_by_finger(five, one):
    return five == pytest.approx(5 * one, rel=1e-4) and five == pytest.approx(FIVE_FINGERS, rel=1e-3)


def test_run_deck_bins_a_multi_finger_device_by_its_finger_width(tmp_path):
    print(f"running {DECK.name} through run_deck")
    assert _binned_by_finger(*_currents(run_deck(DECK, tmp_path / "run")))


def test_a_start_up_folder_named_relative_to_the_caller_is_read(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    print(f"running {DECK.name} through run_deck with the start-up file in ./init, away from the deck's folder")
    assert _binned_by_finger(*_currents(run_deck(DECK, "init")))


def test_run_without_the_kit_start_up_file_is_caught(tmp_path):
    copy = copy_package(tmp_path / "copy", "spiceinit_dropped.patch")
    script = ("import minshunt\n"
              f"assert minshunt.__file__.startswith({str(copy)!r}), minshunt.__file__\n"
              "from minshunt.spice import run_deck\n"
              f"print(run_deck({str(DECK)!r}, {str(tmp_path / 'run')!r}))\n")
    print(f"running {DECK.name} through the patched copy in {copy}")
    done = subprocess.run([sys.executable, "-c", script], env=dict(os.environ, PYTHONPATH=str(copy)),
                          capture_output=True, text=True, check=True)
    assert not _binned_by_finger(*_currents(done.stdout))
